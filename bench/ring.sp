Estrel ring half: BIAS from power-up, windows, picks and flags
* Written by bench/ring_deck.py; change the script, not this deck.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/ring_half.sp
.options method=trap
.param k=14
vk kref 0 {k}

* SUPPLY
vdd vdd 0 pwl(0 0 1n {vdd} 46.000n {1*vdd} 48.000n {1.02*vdd} 56.000n {1.02*vdd} 58.000n {0.98*vdd}
+ 66.000n {0.98*vdd} 68.000n {1*vdd})
vss vss 0 0
xbias vbn vbp vdd vss bias

* REFERENCE
* ck drives gate through 50 ohm and a kit inverter, as REFBUF would: the ring runs while ck is high.
vck ck0 0 pwl(0 0 20.0000n 0 20.0500n {vdd} 25.5000n {vdd} 25.5500n 0 30.0000n 0 30.0500n {vdd}
+ 35.5000n {vdd} 35.5500n 0 40.0000n 0 40.0500n {vdd} 45.5000n {vdd} 45.5500n 0 50.0000n 0
+ 50.0500n {vdd} 55.5000n {vdd} 55.5500n 0 60.0000n 0 60.0500n {vdd} 65.5000n {vdd} 65.5500n 0
+ 70.0000n 0 70.0500n {vdd} 72.2500n {vdd} 72.3000n 0 75.0000n 0 75.0500n {vdd} 77.2500n {vdd}
+ 77.3000n 0 80.0000n 0 80.0500n {vdd} 82.2500n {vdd} 82.3000n 0 85.0000n 0 85.0500n {vdd}
+ 87.2500n {vdd} 87.3000n 0 90.0000n 0 90.0500n {vdd} 92.0000n {vdd} 92.0500n 0 94.8000n 0
+ 94.8500n {vdd} 96.8750n {vdd} 96.9250n 0 99.6750n 0 99.7250n {vdd} 101.8250n {vdd} 101.8750n 0
+ 104.6250n 0 104.6750n {vdd} 106.8500n {vdd} 106.9000n 0 109.6500n 0 109.7000n {vdd} 111.9500n {vdd}
+ 112.0000n 0 114.7500n 0 114.8000n {vdd} 117.1250n {vdd} 117.1750n 0 119.9250n 0 119.9750n {vdd}
+ 122.3750n {vdd} 122.4250n 0 125.1750n 0 125.2250n {vdd} 127.7000n {vdd} 127.7500n 0 130.5000n 0
+ 130.5500n {vdd} 130.9167n {vdd} 130.9667n 0 131.3334n 0 131.3834n {vdd} 131.7501n {vdd} 131.8001n 0
+ 132.1668n 0 132.2168n {vdd} 132.5835n {vdd} 132.6335n 0 133.0002n 0 133.0502n {vdd} 133.4169n {vdd}
+ 133.4669n 0 133.8336n 0 133.8836n {vdd} 134.2503n {vdd} 134.3003n 0 134.6670n 0 134.7170n {vdd}
+ 135.0837n {vdd} 135.1337n 0 145.5004n 0 145.5504n {vdd} 147.7504n {vdd} 147.8004n 0 150.5004n 0
+ 150.5504n {vdd} 180.5004n {vdd} 180.5504n 0)
rck ck0 ck 50
xdrv ck vss vss vdd vdd gate sky130_fd_sc_hd__inv_4

* TARGETS
vheld_p0 held_period0 0 pwl(0 0 74.000n 0 74.050n {vdd} 79.000n {vdd} 79.050n 0 84.000n 0
+ 84.050n {vdd} 103.625n {vdd} 103.675n 0 108.650n 0 108.700n {vdd} 124.175n {vdd} 124.225n 0)
vheld_p1 held_period1 0 pwl(0 0 79.000n 0 79.050n {vdd} 84.000n {vdd} 84.050n 0 124.175n 0
+ 124.225n {vdd})
vheld_p2 held_period2 0 pwl(0 0)
vheld_p3 held_period3 0 pwl(0 0)
vheld_p4 held_period4 0 pwl(0 0)
vheld_t0 held_tap0 0 pwl(0 0 79.000n 0 79.050n {vdd} 84.000n {vdd} 84.050n 0 113.750n 0
+ 113.800n {vdd} 118.925n {vdd} 118.975n 0 124.175n 0 124.225n {vdd})
vheld_t1 held_tap1 0 pwl(0 0 69.000n 0 69.050n {vdd} 74.000n {vdd} 74.050n 0 89.000n 0 89.050n {vdd}
+ 93.800n {vdd} 93.850n 0)
vheld_t2 held_tap2 0 pwl(0 0 74.000n 0 74.050n {vdd} 79.000n {vdd} 79.050n 0 103.625n 0
+ 103.675n {vdd} 108.650n {vdd} 108.700n 0)
vheld_t3 held_tap3 0 pwl(0 0 98.675n 0 98.725n {vdd} 103.625n {vdd} 103.675n 0)
vheld_t4 held_tap4 0 pwl(0 0 93.800n 0 93.850n {vdd} 98.675n {vdd} 98.725n 0 118.925n 0
+ 118.975n {vdd} 124.175n {vdd} 124.225n 0)
vheld_t5 held_tap5 0 pwl(0 0 84.000n 0 84.050n {vdd} 89.000n {vdd} 89.050n 0 108.650n 0
+ 108.700n {vdd} 113.750n {vdd} 113.800n 0)
vlive_p0 live_period0 0 pwl(0 0 74.000n 0 74.050n {vdd} 84.000n {vdd} 84.050n 0 108.650n 0
+ 108.700n {vdd} 124.175n {vdd} 124.225n 0 144.500n 0 144.550n {vdd})
vlive_p1 live_period1 0 pwl(0 0 69.000n 0 69.050n {vdd} 74.000n {vdd} 74.050n 0 103.625n 0
+ 103.675n {vdd} 108.650n {vdd} 108.700n 0 124.175n 0 124.225n {vdd} 144.500n {vdd} 144.550n 0)
vlive_p2 live_period2 0 pwl(0 0)
vlive_p3 live_period3 0 pwl(0 0)
vlive_p4 live_period4 0 pwl(0 0)
vlive_t0 live_tap0 0 pwl(0 0 74.000n 0 74.050n {vdd} 79.000n {vdd} 79.050n 0)
vlive_t1 live_tap1 0 pwl(0 0 93.800n 0 93.850n {vdd} 98.675n {vdd} 98.725n 0 108.650n 0
+ 108.700n {vdd} 113.750n {vdd} 113.800n 0)
vlive_t2 live_tap2 0 pwl(0 0 89.000n 0 89.050n {vdd} 93.800n {vdd} 93.850n 0 118.925n 0
+ 118.975n {vdd} 124.175n {vdd} 124.225n 0)
vlive_t3 live_tap3 0 pwl(0 0 79.000n 0 79.050n {vdd} 84.000n {vdd} 84.050n 0 98.675n 0 98.725n {vdd}
+ 103.625n {vdd} 103.675n 0)
vlive_t4 live_tap4 0 pwl(0 0 84.000n 0 84.050n {vdd} 89.000n {vdd} 89.050n 0 144.500n 0
+ 144.550n {vdd})
vlive_t5 live_tap5 0 pwl(0 0 69.000n 0 69.050n {vdd} 74.000n {vdd} 74.050n 0 103.625n 0
+ 103.675n {vdd} 108.650n {vdd} 108.700n 0 113.750n 0 113.800n {vdd} 118.925n {vdd} 118.975n 0
+ 124.175n 0 124.225n {vdd} 144.500n {vdd} 144.550n 0)

* RING HALF
xhalf gate held_period0 held_period1 held_period2 held_period3 held_period4
+ held_tap0 held_tap1 held_tap2 held_tap3 held_tap4 held_tap5
+ live_period0 live_period1 live_period2 live_period3 live_period4
+ live_tap0 live_tap1 live_tap2 live_tap3 live_tap4 live_tap5
+ pick_held pick_live taps0 taps1 taps2 parity fired
+ count0 count1 count2 count3 count4 overflow posclk vbn vbp vdd vss ring_half
* next-stage loads: a SEL input stage on each pick, a flop input on each registered output
xlh pick_held lh vbn vbp vdd vss ring_inv
xll pick_live ll vbn vbp vdd vss ring_inv
c_taps0 taps0 0 3f
c_taps1 taps1 0 3f
c_taps2 taps2 0 3f
c_parity parity 0 3f
c_fired fired 0 3f
c_count0 count0 0 3f
c_count1 count1 0 3f
c_count2 count2 0 3f
c_count3 count3 0 3f
c_count4 count4 0 3f
c_overflow overflow 0 3f
c_posclk posclk 0 3f

.save v(kref) v(vdd) v(gate) v(xhalf.n0) v(xhalf.n1) v(xhalf.n2) v(pick_held) v(pick_live) v(posclk)
+ v(taps0) v(taps1) v(taps2) v(parity) v(fired) v(overflow)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(vbn) v(vbp)
.tran 20p 185.5n

.control
option klu
run

* SCHEDULE
compose wopen values 20.0500n 30.0500n 40.0500n 50.0500n 60.0500n 70.0500n 75.0500n 80.0500n 85.0500n 90.0500n 94.8500n 99.7250n 104.6750n 109.7000n 114.8000n 119.9750n 125.2250n 130.5500n 131.3834n 132.2168n 133.0502n 133.8836n 134.7170n 145.5504n 150.5504n
compose wclose values 25.5500n 35.5500n 45.5500n 55.5500n 65.5500n 72.3000n 77.3000n 82.3000n 87.3000n 92.0500n 96.9250n 101.8750n 106.9000n 112.0000n 117.1750n 122.4250n 127.7500n 130.9667n 131.8001n 132.6335n 133.4669n 134.3003n 135.1337n 147.8004n 180.5504n
compose wkind values 0 1 1 2 3 4 4 4 4 5 5 5 5 5 5 5 5 6 6 6 6 6 6 7 8
* target transition of each pick, 0 where none
compose theld values 0 0 0 0 0 2 9 13 6 8 11 10 3 6 7 11 13 0 0 0 0 0 0 13 0
compose tlive values 0 0 0 0 0 12 7 10 5 3 2 4 12 8 6 9 12 0 0 0 0 0 0 11 0
let nwin = 25

* LEVELS
let vnom = v(vdd)[length(v(vdd))-1]
let vh = vnom/2
let big = 1e9
let kpick = v(kref)[0]

* FIGURES GATHERED OVER THE WINDOWS
let a_max = -1
let p_min = big
let p_prev = -1
let p_drops = 0
let p_list_n = 0
let ovf_err = 0
let pick_n = 0
let pick_err = 0
let d_sum = 0
let d_min = big
let d_max = -1
let tosc_nom = -1
let tfirst_nom = -1
let tosc_plus = -1
let tosc_minus = -1

let i = 0
while i lt nwin
  let to = wopen[i]
  let tc = wclose[i]
  let kind = wkind[i]
  let tstart = to - 0.2n

  * window edges at the ring half's gate pin
  let tg = -1
  meas tran tg when v(gate)=vh fall=1 td=$&tstart
  let tgc = -1
  meas tran tgc when v(gate)=vh rise=1 td=$&tg

  * ring period and first edge
  if (kind = 1) | (kind = 2) | (kind = 3)
    let r2 = -1
    let r7 = -1
    let r1 = -1
    meas tran r1 when v(xhalf.n0)=vh rise=1 td=$&tg
    meas tran r2 when v(xhalf.n0)=vh rise=2 td=$&tg
    meas tran r7 when v(xhalf.n0)=vh rise=7 td=$&tg
    let tosc = (r7 - r2)/5
    if (r2 lt 0) | (r7 lt 0) | (r7 gt tgc)
      let tosc = -1
    end
    if (kind = 1) & (i = 1)
      let tosc_nom = tosc
      let tfirst_nom = r1 - tg
    end
    if kind = 2
      let tosc_plus = tosc
    end
    if kind = 3
      let tosc_minus = tosc
    end
  end

  * captured outputs, read just after posclk
  let tpc = -1
  meas tran tpc when v(posclk)=vh rise=1 td=$&tgc
  let ts = tpc + 0.1n
  let q0 = 0
  let q1 = 0
  let q2 = 0
  let q3 = 0
  let q4 = 0
  let n0 = 0
  let n1 = 0
  let n2 = 0
  let par = 0
  let ovf = 0
  meas tran q0 find v(count0) at=$&ts
  meas tran q1 find v(count1) at=$&ts
  meas tran q2 find v(count2) at=$&ts
  meas tran q3 find v(count3) at=$&ts
  meas tran q4 find v(count4) at=$&ts
  meas tran n0 find v(taps0) at=$&ts
  meas tran n1 find v(taps1) at=$&ts
  meas tran n2 find v(taps2) at=$&ts
  meas tran par find v(parity) at=$&ts
  meas tran ovf find v(overflow) at=$&ts
  let acount = (q0 gt vh) + 2*(q1 gt vh) + 4*(q2 gt vh) + 8*(q3 gt vh) + 16*(q4 gt vh)
  let code = 4*(n0 gt vh) + 2*(n1 gt vh) + (n2 gt vh)
  let pb = (par gt vh)
  let ovb = (ovf gt vh)

  * position from count, taps and parity
  let c = 0
  if code = 6
    let c = 1
  end
  if code = 4
    let c = 2
  end
  if code = 5
    let c = 3
  end
  if code = 1
    let c = 4
  end
  if code = 3
    let c = 5
  end
  if code = 2
    let c = 6
  end
  let pos = -1
  if (c ge 3) & (c le 5)
    let pos = 6*(acount - 1) + c
  end
  if (c = 6) | (c = 1) | (c = 2)
    let bcount = acount
    if pb ne (acount - 2*floor(acount/2))
      let bcount = acount - 1
    end
    let pos = 6*bcount + c
    if c = 6
      let pos = 6*bcount
    end
  end
  if tpc lt 0
    let pos = -1
  end
  echo "window $&i kind $&kind count $&acount taps $&code parity $&pb overflow $&ovb position $&pos"

  * counter headroom and reach
  if kind = 1
    if acount gt a_max
      let a_max = acount
    end
  end
  if (kind = 4) | (kind = 7)
    if (pos lt p_min)
      let p_min = pos
    end
  end

  * window stepped across a period boundary: the raw position must never fall
  if kind = 5
    if (p_prev ge 0) & (pos lt p_prev)
      let p_drops = p_drops + 1
    end
    let p_prev = pos
  end

  * overflow: never in range, always for the reference stopped high
  if (kind = 1) | (kind = 4) | (kind = 5) | (kind = 6) | (kind = 7)
    if ovb = 1
      let ovf_err = ovf_err + 1
    end
  end
  if kind = 8
    let tov = -1
    meas tran tov when v(overflow)=vh rise=1 td=$&tg
    if (tov lt 0) | (tov gt tgc)
      let ovf_err = ovf_err + 1
    end
  end

  * picks: the first pick edge must follow transition t by the pick delay
  let j = 0
  while j lt 2
    let tt = theld[i]
    if j = 1
      let tt = tlive[i]
    end
    if tt gt 0
      let m = tt - 3*floor((tt - 1)/3)
      let kc = ceil(tt/3)
      let ttr = -1
      if m = 1
        meas tran ttr when v(xhalf.n0)=vh cross=$&kc td=$&tg
      end
      if m = 2
        meas tran ttr when v(xhalf.n1)=vh cross=$&kc td=$&tg
      end
      if m = 3
        meas tran ttr when v(xhalf.n2)=vh cross=$&kc td=$&tg
      end
      let tp = -1
      if j = 0
        meas tran tp when v(pick_held)=vh rise=1 td=$&tg
      end
      if j = 1
        meas tran tp when v(pick_live)=vh rise=1 td=$&tg
      end
      let dly = tp - ttr
      let pick_n = pick_n + 1
      if (ttr lt 0) | (tp lt 0) | (tp gt tgc + 0.5n) | (dly lt 0)
        let pick_err = pick_err + 1
        echo "pick miss: window $&i pick $&j target $&tt"
      else
        let d_sum = d_sum + dly
        if dly lt d_min
          let d_min = dly
        end
        if dly gt d_max
          let d_max = dly
        end
      end
    end
    let j = j + 1
  end
  let i = i + 1
end

* A pick on the wrong transition moves its delay by a step or more from the mean of the others.
let d_mean = d_sum/(pick_n - pick_err)
let step = tosc_nom/6
let pick_far = 0
if ((d_max - d_mean) gt 0.75*step) | ((d_mean - d_min) gt 0.75*step)
  let pick_far = 1
end

* FIGURES
let t_osc_ps = tosc_nom*1e12
let t_first_ps = tfirst_nom*1e12
let step_ps = step*1e12
let supply_sensitivity = ln(tosc_plus/tosc_minus)/ln((1 + 0.02)/(1 - 0.02))
let pick_delay_ps = d_mean*1e12
let pick_delay_max_ps = d_max*1e12
let pick_delay_spread_ps = (d_max - d_min)*1e12
let pick_errors = pick_err + pick_far
let positions_200m45 = p_min
let periods_100m55 = a_max
let headroom_counts = 31 - a_max
let reach_counts = p_min - (kpick + 2)
let overflow_errors = ovf_err
let raw_position_drops = p_drops
if (tosc_nom gt 0) & (tfirst_nom gt 0)
  echo "t_osc_ps = $&t_osc_ps"
  echo "t_first_ps = $&t_first_ps"
  echo "step_ps = $&step_ps"
end
if (tosc_plus gt 0) & (tosc_minus gt 0)
  echo "supply_sensitivity = $&supply_sensitivity"
end
if pick_n gt pick_err
  echo "pick_delay_ps = $&pick_delay_ps"
  echo "pick_delay_max_ps = $&pick_delay_max_ps"
  echo "pick_delay_spread_ps = $&pick_delay_spread_ps"
end
echo "pick_errors = $&pick_errors"
if p_min lt big
  echo "positions_200m45 = $&positions_200m45"
  echo "reach_counts = $&reach_counts"
end
if a_max ge 0
  echo "periods_100m55 = $&periods_100m55"
  echo "headroom_counts = $&headroom_counts"
end
echo "overflow_errors = $&overflow_errors"
echo "raw_position_drops = $&raw_position_drops"
.endc
.end
