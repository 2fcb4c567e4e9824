import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import model_fit  # noqa: E402


# Deck outputs of a made-up corner, in seconds, with every value distinct.
FINE = {
    "sel_l_0": 96e-12, "sel_h_7": 621e-12, "mix_l_0": 101e-12, "mix_h_7": 171e-12,
    "comb_set": 80e-12, "comb_clr": 100e-12, "drv_rise": 240e-12, "drv_fall": 260e-12,
    "in_rise": 100e-12, "in_fall": 130e-12, "div": 235e-12, "gate": 48e-12,
}
RING = {
    "step": 70e-12, "t_first": 118e-12, "pick_delay": 200e-12, "pick_reset": 150e-12,
    "posclk_delay": 1100e-12, "strobe_delay": 600e-12,
}
SUPPLY = {"period": 420e-12, "period_up": 420e-12 / 1.02 ** 1.5}


def fake(monkeypatch, fine=FINE, ring=RING, supply=SUPPLY):
    decks = {"fine": fine, "ring": ring, "supply": supply}
    monkeypatch.setattr(model_fit, "simulate", lambda name, text, workdir: dict(decks[name]))


def test_figures_reads_name_value_lines():
    text = "noise\nstep = 6.9E-11\nbad = abc\nnan_value = nan\n  t_first =  1.2e-10  \n"
    assert model_fit.figures(text) == {"step": 6.9e-11, "t_first": 1.2e-10}


def test_fit_gives_known_values(monkeypatch, tmp_path):
    fake(monkeypatch)
    values = model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)
    assert values["sel_min_ps"] == pytest.approx(96.0)
    assert values["sel_step_ps"] == pytest.approx(75.0)
    assert values["mix_min_ps"] == pytest.approx(101.0)
    assert values["mix_step_ps"] == pytest.approx(10.0)
    assert values["t_comb_ps"] == pytest.approx(90.0)
    assert values["t_drv_ps"] == pytest.approx(250.0)
    assert values["t_in_ps"] == pytest.approx(100.0)
    assert values["t_in_skew_ps"] == pytest.approx(30.0)
    assert values["s_ps"] == pytest.approx(70.0)
    assert values["t_pick_ps"] == pytest.approx(200.0)
    assert values["t_posclk_ps"] == pytest.approx(1100.0)
    assert values["t_capture_ps"] == pytest.approx(550.0)
    assert values["supply_sensitivity"] == pytest.approx(1.5)


def test_skew_keeps_its_sign(monkeypatch, tmp_path):
    fake(monkeypatch, fine=dict(FINE, in_rise=130e-12, in_fall=100e-12))
    values = model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)
    assert values["t_in_skew_ps"] == pytest.approx(-30.0)
    assert values["t_in_ps"] == pytest.approx(130.0)


def test_slower_at_higher_supply_gives_negative_sensitivity(monkeypatch, tmp_path):
    fake(monkeypatch, supply={"period": 420e-12, "period_up": 430e-12})
    values = model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)
    assert values["supply_sensitivity"] == pytest.approx(-math.log(430 / 420) / math.log(1.02))


@pytest.mark.parametrize("deck, name", [("fine", "sel_h_7"), ("ring", "pick_delay"), ("supply", "period_up")])
def test_missing_figure_fails(monkeypatch, tmp_path, deck, name):
    outputs = {"fine": dict(FINE), "ring": dict(RING), "supply": dict(SUPPLY)}
    del outputs[deck][name]
    fake(monkeypatch, **outputs)
    with pytest.raises(model_fit.FitError, match=name):
        model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)


def test_negative_delay_fails(monkeypatch, tmp_path):
    fake(monkeypatch, ring=dict(RING, pick_delay=-50e-12))
    with pytest.raises(model_fit.FitError, match="t_pick_ps"):
        model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)


def test_missing_include_fails(tmp_path):
    with pytest.raises(model_fit.FitError, match="fine deck failed"):
        model_fit.fit(tmp_path / "no_header.spice", tmp_path / "no_cells.spice", 1.8, tmp_path)
