`timescale 1ps/1fs
// Block parameters of the Estrel real-number model, in ps, with plusarg overrides.
package estrel_model_pkg;

  // REFBUF
  real t_in = 150.0;                  // ckref pin to ck
  real t_in_skew = 0.0;               // extra delay of the falling ck edge
  real t_gate = 30.0;                 // ck to gate_h, gate_l
  real t_div = 60.0;                  // ck to clk_half

  // RING HALF, index 0 is H and 1 is L
  real s [2] = '{75.0, 75.0};
  real t_first [2] = '{90.0, 90.0};
  real supply_sensitivity = 1.8;      // d ln t / d ln V of every starved stage
  real t_pick = 120.0;                // tap edge to pick output
  real t_pick_reset = 50.0;           // close to pick reset
  real t_capture = 150.0;             // close to taps, parity, count, fired
  real t_posclk = 350.0;              // close to posclk rising
  real posclk_width = 400.0;
  real t_meta = 8.0;                  // capture flop window around a tap edge
  real t_strobe = 600.0;              // posclk to strobe
  int  count_error [2] = '{0, 0};     // added to counter A at the capture, set by the testbench
  real strobe_width = 300.0;

  // FINE PATH
  real sel_min [2] = '{90.0, 90.0};
  real sel_step [2] = '{75.0, 75.0};
  real mix_min [2] = '{90.0, 90.0};
  real mix_step [2] = '{9.375, 9.375};
  real sel_tap [2][8];                // delay per SEL code, from the two lines above unless fitted
  real mix_code [2][8];               // delay per MIX code
  real t_comb = 80.0;
  real t_drv = 120.0;
  real t_comb_set = 80.0;             // L path sets, output rises
  real t_comb_clear = 80.0;           // H path clears, output falls
  real t_drv_rise = 120.0;
  real t_drv_fall = 120.0;
  real t_select = 250.0;              // ck falling to the DRV select

  // REPLICAS
  real repl1_offset [2] = '{0.0, 0.0};  // replica path less main path and REFBUF to the close
  real repl2_offset [2] = '{0.0, 0.0};
  real tdc_step [2] = '{75.0, 75.0};
  real tdu_step [2] = '{9.375, 9.375};
  real bbpd_offset [2] = '{0.0, 0.0};
  real tdc_threshold [2][8];          // gap at which TDC bit i sets, from tdc_step unless fitted
  real sar_threshold [2][8];          // residual at which F reaches code k (k = 1 to 7)
  real t_tdc = 150.0;                 // close to tdc_q
  real t_sar = 3300.0;                // close to sar_f, after posclk as on transistors

  // SUPPLY
  real vdd_dev = 0.0;                 // relative supply deviation, driven by the testbench

  // SEEDED RANDOM AND ERROR COUNT
  int unsigned seed = 32'd20160203;
  int errors = 0;

  function automatic real get(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  // A per-half figure takes NAME_ps for both halves, then NAME_h_ps or NAME_l_ps.
  function automatic real get_half(input string name, input int half, input real fallback);
    real value;
    value = get({name, "_ps"}, fallback);
    return get({name, half ? "_l_ps" : "_h_ps"}, value);
  endfunction

  function automatic void load();
    int unsigned new_seed;
    t_in = get("t_in_ps", t_in);
    t_in_skew = get("t_in_skew_ps", t_in_skew);
    t_gate = get("t_gate_ps", t_gate);
    t_div = get("t_div_ps", t_div);
    supply_sensitivity = get("supply_sensitivity", supply_sensitivity);
    t_pick = get("t_pick_ps", t_pick);
    t_pick_reset = get("t_pick_reset_ps", t_pick_reset);
    t_capture = get("t_capture_ps", t_capture);
    t_posclk = get("t_posclk_ps", t_posclk);
    posclk_width = get("posclk_width_ps", posclk_width);
    t_meta = get("t_meta_ps", t_meta);
    t_strobe = get("t_strobe_ps", t_strobe);
    strobe_width = get("strobe_width_ps", strobe_width);
    t_comb = get("t_comb_ps", t_comb);
    t_drv = get("t_drv_ps", t_drv);
    t_comb_set = get("t_comb_set_ps", t_comb);
    t_comb_clear = get("t_comb_clear_ps", t_comb);
    t_drv_rise = get("t_drv_rise_ps", t_drv);
    t_drv_fall = get("t_drv_fall_ps", t_drv);
    t_select = get("t_select_ps", t_select);
    t_tdc = get("t_tdc_ps", t_tdc);
    t_sar = get("t_sar_ps", t_sar);
    for (int half = 0; half < 2; half++) begin
      s[half] = get_half("s", half, s[half]);
      t_first[half] = get_half("t_first", half, t_first[half]);
      sel_min[half] = get_half("sel_min", half, sel_min[half]);
      sel_step[half] = get_half("sel_step", half, get_half("s", half, sel_step[half]));
      mix_min[half] = get_half("mix_min", half, mix_min[half]);
      mix_step[half] = get_half("mix_step", half, sel_step[half] / 8.0);
      repl1_offset[half] = get_half("repl1_offset", half, get_half("repl_offset", half, repl1_offset[half]));
      repl2_offset[half] = get_half("repl2_offset", half, get_half("repl_offset", half, repl2_offset[half]));
      tdc_step[half] = get_half("tdc_step", half, sel_step[half]);
      tdu_step[half] = get_half("tdu_step", half, mix_step[half]);
      bbpd_offset[half] = get_half("bbpd_offset", half, bbpd_offset[half]);
      for (int i = 0; i < 8; i++) begin
        tdc_threshold[half][i] = get_half($sformatf("tdc_threshold_%0d", i), half, (i + 1) * tdc_step[half]);
        sar_threshold[half][i] = get_half($sformatf("sar_threshold_%0d", i), half,
                                          i * tdu_step[half] + bbpd_offset[half]);
      end
      for (int code = 0; code < 8; code++) begin
        sel_tap[half][code] = get($sformatf("sel_%s_%0d_ps", half ? "l" : "h", code),
                                  sel_min[half] + code * sel_step[half]);
        mix_code[half][code] = get($sformatf("mix_%s_%0d_ps", half ? "l" : "h", code),
                                   mix_min[half] + code * mix_step[half]);
      end
    end
    if ($value$plusargs("seed=%d", new_seed)) seed = new_seed;
  endfunction

  // Starved stages follow the supply with sensitivity S.
  function automatic real starved_scale();
    return 1.0 - supply_sensitivity * vdd_dev;
  endfunction

  function automatic int unsigned next_random();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return seed;
  endfunction

  function automatic bit coin();
    int unsigned value;
    value = next_random();
    return value[31];
  endfunction

  function automatic void fail(input string message);
    errors++;
    $display("ASSERTION FAILED at %0.1f ps: %s", $realtime, message);
  endfunction

endpackage
