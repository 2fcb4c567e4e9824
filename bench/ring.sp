Estrel ring half: BIAS from power-up, windows, picks and flags
* Written by bench/ring_deck.py; change the script, not this deck.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/refbuf.sp
.include $ROOT/spice/ring_half.sp
.include $ROOT/spice/half_clocks.sp
.include $ROOT/spice/sel.sp
.options method=trap
.param k=14
.param wrap_set={vdd > 1.845 ? 2 : vdd < 1.755 ? 1 : 0}
vk kref 0 {k}

* SUPPLY
vdd vdd 0 pwl(0 0 1n {vdd} 126.000n {1*vdd} 128.000n {1.02*vdd} 136.000n {1.02*vdd}
+ 138.000n {0.98*vdd} 146.000n {0.98*vdd} 148.000n {1*vdd})
vss vss 0 0
xbias vbn vbp vdd vss bias

* REFERENCE
* A 50 ohm source with 50 ps edges and a 20 fF pad drives REFBUF, whose gate_h gates the ring.
vck ck0 0 pwl(0 0 100.0000n 0 100.0500n {vdd} 105.5000n {vdd} 105.5500n 0 110.0000n 0 110.0500n {vdd}
+ 115.5000n {vdd} 115.5500n 0 120.0000n 0 120.0500n {vdd} 125.5000n {vdd} 125.5500n 0 130.0000n 0
+ 130.0500n {vdd} 135.5000n {vdd} 135.5500n 0 140.0000n 0 140.0500n {vdd} 145.5000n {vdd} 145.5500n 0
+ 150.0000n 0 150.0500n {vdd} 152.2500n {vdd} 152.3000n 0 155.0000n 0 155.0500n {vdd} 157.2500n {vdd}
+ 157.3000n 0 160.0000n 0 160.0500n {vdd} 162.2500n {vdd} 162.3000n 0 165.0000n 0 165.0500n {vdd}
+ 167.2500n {vdd} 167.3000n 0 170.0000n 0 170.0500n {vdd} 172.2500n {vdd} 172.3000n 0 175.0000n 0
+ 175.0500n {vdd} 177.2500n {vdd} 177.3000n 0 180.0000n 0 180.0500n {vdd} 182.2500n {vdd} 182.3000n 0
+ 185.0000n 0 185.0500n {vdd} 187.0000n {vdd} 187.0500n 0 189.8000n 0 189.8500n {vdd} 191.8750n {vdd}
+ 191.9250n 0 194.6750n 0 194.7250n {vdd} 196.8250n {vdd} 196.8750n 0 199.6250n 0 199.6750n {vdd}
+ 201.8500n {vdd} 201.9000n 0 204.6500n 0 204.7000n {vdd} 206.9500n {vdd} 207.0000n 0 209.7500n 0
+ 209.8000n {vdd} 212.1250n {vdd} 212.1750n 0 214.9250n 0 214.9750n {vdd} 217.3750n {vdd} 217.4250n 0
+ 220.1750n 0 220.2250n {vdd} 222.7000n {vdd} 222.7500n 0 225.5000n 0 225.5500n {vdd} 228.2500n {vdd}
+ 228.3000n 0 230.5000n 0 230.5500n {vdd} 233.2500n {vdd} 233.3000n 0 235.5000n 0 235.5500n {vdd}
+ 238.2500n {vdd} 238.3000n 0 240.5000n 0 240.5500n {vdd} 243.6000n {vdd} 243.6500n 0 246.7250n 0
+ 246.7750n {vdd} 249.8350n {vdd} 249.8850n 0 252.9600n 0 253.0100n {vdd} 256.0800n {vdd} 256.1300n 0
+ 259.2050n 0 259.2550n {vdd} 262.3350n {vdd} 262.3850n 0 265.4600n 0 265.5100n {vdd} 265.8767n {vdd}
+ 265.9267n 0 266.2934n 0 266.3434n {vdd} 266.7101n {vdd} 266.7601n 0 267.1268n 0 267.1768n {vdd}
+ 267.5435n {vdd} 267.5935n 0 267.9602n 0 268.0102n {vdd} 268.3769n {vdd} 268.4269n 0 268.7936n 0
+ 268.8436n {vdd} 269.2103n {vdd} 269.2603n 0 269.6270n 0 269.6770n {vdd} 270.0437n {vdd} 270.0937n 0
+ 280.4604n 0 280.5104n {vdd} 282.7104n {vdd} 282.7604n 0 285.4604n 0 285.5104n {vdd} 315.4604n {vdd}
+ 315.5104n 0 {wrap_set == 2 ? 320.4604e-9 : wrap_set == 1 ? 320.4604e-9 : 320.4604e-9} 0
+ {wrap_set == 2 ? 320.5104e-9 : wrap_set == 1 ? 320.5104e-9 : 320.5104e-9} {vdd}
+ {wrap_set == 2 ? 323.6266e-9 : wrap_set == 1 ? 323.2675e-9 : 324.7023e-9} {vdd}
+ {wrap_set == 2 ? 323.6766e-9 : wrap_set == 1 ? 323.3175e-9 : 324.7523e-9} 0
+ {wrap_set == 2 ? 325.9266e-9 : wrap_set == 1 ? 326.5675e-9 : 327.0023e-9} 0
+ {wrap_set == 2 ? 325.9766e-9 : wrap_set == 1 ? 326.6175e-9 : 327.0523e-9} {vdd}
+ {wrap_set == 2 ? 329.1078e-9 : wrap_set == 1 ? 329.3896e-9 : 331.2592e-9} {vdd}
+ {wrap_set == 2 ? 329.1578e-9 : wrap_set == 1 ? 329.4396e-9 : 331.3092e-9} 0
+ {wrap_set == 2 ? 331.4078e-9 : wrap_set == 1 ? 332.6896e-9 : 333.5592e-9} 0
+ {wrap_set == 2 ? 331.4578e-9 : wrap_set == 1 ? 332.7396e-9 : 333.6092e-9} {vdd}
+ {wrap_set == 2 ? 334.6040e-9 : wrap_set == 1 ? 335.5267e-9 : 337.8311e-9} {vdd}
+ {wrap_set == 2 ? 334.6540e-9 : wrap_set == 1 ? 335.5767e-9 : 337.8811e-9} 0
+ {wrap_set == 2 ? 336.9040e-9 : wrap_set == 1 ? 338.8267e-9 : 340.1311e-9} 0
+ {wrap_set == 2 ? 336.9540e-9 : wrap_set == 1 ? 338.8767e-9 : 340.1811e-9} {vdd}
+ {wrap_set == 2 ? 340.1152e-9 : wrap_set == 1 ? 341.6788e-9 : 344.4180e-9} {vdd}
+ {wrap_set == 2 ? 340.1652e-9 : wrap_set == 1 ? 341.7288e-9 : 344.4680e-9} 0
+ {wrap_set == 2 ? 342.4152e-9 : wrap_set == 1 ? 344.9788e-9 : 346.7180e-9} 0
+ {wrap_set == 2 ? 342.4652e-9 : wrap_set == 1 ? 345.0288e-9 : 346.7680e-9} {vdd}
+ {wrap_set == 2 ? 345.6414e-9 : wrap_set == 1 ? 347.8459e-9 : 351.0199e-9} {vdd}
+ {wrap_set == 2 ? 345.6914e-9 : wrap_set == 1 ? 347.8959e-9 : 351.0699e-9} 0
+ {wrap_set == 2 ? 347.9414e-9 : wrap_set == 1 ? 351.1459e-9 : 353.3199e-9} 0
+ {wrap_set == 2 ? 347.9914e-9 : wrap_set == 1 ? 351.1959e-9 : 353.3699e-9} {vdd}
+ {wrap_set == 2 ? 351.1826e-9 : wrap_set == 1 ? 354.0280e-9 : 357.6368e-9} {vdd}
+ {wrap_set == 2 ? 351.2326e-9 : wrap_set == 1 ? 354.0780e-9 : 357.6868e-9} 0
+ {wrap_set == 2 ? 353.4826e-9 : wrap_set == 1 ? 357.3280e-9 : 359.9368e-9} 0
+ {wrap_set == 2 ? 353.5326e-9 : wrap_set == 1 ? 357.3780e-9 : 359.9868e-9} {vdd}
+ {wrap_set == 2 ? 356.7388e-9 : wrap_set == 1 ? 360.2251e-9 : 364.2687e-9} {vdd}
+ {wrap_set == 2 ? 356.7888e-9 : wrap_set == 1 ? 360.2751e-9 : 364.3187e-9} 0
+ {wrap_set == 2 ? 359.0388e-9 : wrap_set == 1 ? 363.5251e-9 : 366.5687e-9} 0
+ {wrap_set == 2 ? 359.0888e-9 : wrap_set == 1 ? 363.5751e-9 : 366.6187e-9} {vdd}
+ {wrap_set == 2 ? 362.3100e-9 : wrap_set == 1 ? 366.4372e-9 : 370.9156e-9} {vdd}
+ {wrap_set == 2 ? 362.3600e-9 : wrap_set == 1 ? 366.4872e-9 : 370.9656e-9} 0
+ {wrap_set == 2 ? 364.6100e-9 : wrap_set == 1 ? 369.7372e-9 : 373.2156e-9} 0
+ {wrap_set == 2 ? 364.6600e-9 : wrap_set == 1 ? 369.7872e-9 : 373.2656e-9} {vdd}
+ {wrap_set == 2 ? 369.5430e-9 : wrap_set == 1 ? 372.6643e-9 : 377.5775e-9} {vdd}
+ {wrap_set == 2 ? 369.5930e-9 : wrap_set == 1 ? 372.7143e-9 : 377.6275e-9} 0
+ {wrap_set == 2 ? 371.8430e-9 : wrap_set == 1 ? 375.9643e-9 : 379.8775e-9} 0
+ {wrap_set == 2 ? 371.8930e-9 : wrap_set == 1 ? 376.0143e-9 : 379.9275e-9} {vdd}
+ {wrap_set == 2 ? 376.7910e-9 : wrap_set == 1 ? 378.9064e-9 : 384.2544e-9} {vdd}
+ {wrap_set == 2 ? 376.8410e-9 : wrap_set == 1 ? 378.9564e-9 : 384.3044e-9} 0
+ {wrap_set == 2 ? 379.0910e-9 : wrap_set == 1 ? 382.2064e-9 : 386.5544e-9} 0
+ {wrap_set == 2 ? 379.1410e-9 : wrap_set == 1 ? 382.2564e-9 : 386.6044e-9} {vdd}
+ {wrap_set == 2 ? 384.0540e-9 : wrap_set == 1 ? 385.1635e-9 : 390.9463e-9} {vdd}
+ {wrap_set == 2 ? 384.1040e-9 : wrap_set == 1 ? 385.2135e-9 : 390.9963e-9} 0
+ {wrap_set == 2 ? 386.3540e-9 : wrap_set == 1 ? 388.4635e-9 : 393.2463e-9} 0
+ {wrap_set == 2 ? 386.4040e-9 : wrap_set == 1 ? 388.5135e-9 : 393.2963e-9} {vdd}
+ {wrap_set == 2 ? 391.3320e-9 : wrap_set == 1 ? 391.4356e-9 : 397.6532e-9} {vdd}
+ {wrap_set == 2 ? 391.3820e-9 : wrap_set == 1 ? 391.4856e-9 : 397.7032e-9} 0
+ {wrap_set == 2 ? 393.6320e-9 : wrap_set == 1 ? 394.7356e-9 : 399.9532e-9} 0
+ {wrap_set == 2 ? 393.6820e-9 : wrap_set == 1 ? 394.7856e-9 : 400.0032e-9} {vdd}
+ {wrap_set == 2 ? 398.6250e-9 : wrap_set == 1 ? 397.7227e-9 : 404.3751e-9} {vdd}
+ {wrap_set == 2 ? 398.6750e-9 : wrap_set == 1 ? 397.7727e-9 : 404.4251e-9} 0
+ {wrap_set == 2 ? 400.9250e-9 : wrap_set == 1 ? 401.0227e-9 : 406.6751e-9} 0
+ {wrap_set == 2 ? 400.9750e-9 : wrap_set == 1 ? 401.0727e-9 : 406.7251e-9} {vdd}
+ {wrap_set == 2 ? 405.9330e-9 : wrap_set == 1 ? 404.0248e-9 : 411.1120e-9} {vdd}
+ {wrap_set == 2 ? 405.9830e-9 : wrap_set == 1 ? 404.0748e-9 : 411.1620e-9} 0
+ {wrap_set == 2 ? 408.2330e-9 : wrap_set == 1 ? 407.3248e-9 : 413.4120e-9} 0
+ {wrap_set == 2 ? 408.2830e-9 : wrap_set == 1 ? 407.3748e-9 : 413.4620e-9} {vdd}
+ {wrap_set == 2 ? 413.2560e-9 : wrap_set == 1 ? 410.3419e-9 : 417.8639e-9} {vdd}
+ {wrap_set == 2 ? 413.3060e-9 : wrap_set == 1 ? 410.3919e-9 : 417.9139e-9} 0
+ {wrap_set == 2 ? 415.5560e-9 : wrap_set == 1 ? 413.6419e-9 : 420.1639e-9} 0
+ {wrap_set == 2 ? 415.6060e-9 : wrap_set == 1 ? 413.6919e-9 : 420.2139e-9} {vdd}
+ {wrap_set == 2 ? 420.5940e-9 : wrap_set == 1 ? 416.6740e-9 : 424.6308e-9} {vdd}
+ {wrap_set == 2 ? 420.6440e-9 : wrap_set == 1 ? 416.7240e-9 : 424.6808e-9} 0)
rck ck0 ckref 50
cpad ckref 0 20f
vrun run_src 0 pwl(0 0 5n 0 5.05n {vdd})
rrun run_src run_in 200
xbrun run_in vss vss vdd vdd run sky130_fd_sc_hd__buf_1
cwrun run vss 17f
xref ckref vdd run ck ckb clk_half gate gate_l vdd vss refbuf
* REFBUF holds the clock wires. ck carries about 41 fF of other pins (TDC heads, main DRV,
* DRV copies) and ckb about 22 fF, as kit inverter inputs of the same capacitance. gate_l
* carries the L half gate pin load.
xlck1 ck vss vss vdd vdd lck1 sky130_fd_sc_hd__inv_16
xlck2 ck vss vss vdd vdd lck2 sky130_fd_sc_hd__inv_4
xlckb1 ckb vss vss vdd vdd lckb1 sky130_fd_sc_hd__inv_8
xlckb2 ckb vss vss vdd vdd lckb2 sky130_fd_sc_hd__inv_2
xlgl1 gate_l vss vss vdd vdd lgl1 sky130_fd_sc_hd__inv_8
xlgl2 gate_l vss vss vdd vdd lgl2 sky130_fd_sc_hd__inv_4
xlclk clk_half vss vss vdd vdd lclk sky130_fd_sc_hd__clkbuf_16

* TARGETS AND LIVE PICK ENABLE
vheld_period0 held_period0_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 164.000n {vdd} 164.050n 0
+ 188.800n 0 188.850n {vdd} 198.625n {vdd} 198.675n 0 213.925n 0 213.975n {vdd})
rheld_period0 held_period0_src held_period0_in 200
xbheld_period0 held_period0_in vss vss vdd vdd held_period0 sky130_fd_sc_hd__buf_1
cwheld_period0 held_period0 vss 20f
vheld_period1 held_period1_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0)
rheld_period1 held_period1_src held_period1_in 200
xbheld_period1 held_period1_in vss vss vdd vdd held_period1 sky130_fd_sc_hd__buf_1
cwheld_period1 held_period1 vss 20f
vheld_period2 held_period2_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0)
rheld_period2 held_period2_src held_period2_in 200
xbheld_period2 held_period2_in vss vss vdd vdd held_period2 sky130_fd_sc_hd__buf_1
cwheld_period2 held_period2 vss 20f
vheld_period3 held_period3_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0)
rheld_period3 held_period3_src held_period3_in 200
xbheld_period3 held_period3_in vss vss vdd vdd held_period3 sky130_fd_sc_hd__buf_1
cwheld_period3 held_period3 vss 20f
vheld_period4 held_period4_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0)
rheld_period4 held_period4_src held_period4_in 200
xbheld_period4 held_period4_in vss vss vdd vdd held_period4 sky130_fd_sc_hd__buf_1
cwheld_period4 held_period4 vss 20f
vheld_tap0 held_tap0_src 0 pwl(0 0 159.000n 0 159.050n {vdd} 164.000n {vdd} 164.050n 0 174.000n 0
+ 174.050n {vdd} 184.000n {vdd} 184.050n 0 193.675n 0 193.725n {vdd} 198.625n {vdd} 198.675n 0
+ 208.750n 0 208.800n {vdd} 213.925n {vdd} 213.975n 0 219.175n 0 219.225n {vdd})
rheld_tap0 held_tap0_src held_tap0_in 200
xbheld_tap0 held_tap0_in vss vss vdd vdd held_tap0 sky130_fd_sc_hd__buf_1
cwheld_tap0 held_tap0 vss 20f
vheld_tap1 held_tap1_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0 169.000n 0
+ 169.050n {vdd} 174.000n {vdd} 174.050n 0 184.000n 0 184.050n {vdd} 193.675n {vdd} 193.725n 0
+ 213.925n 0 213.975n {vdd} 219.175n {vdd} 219.225n 0)
rheld_tap1 held_tap1_src held_tap1_in 200
xbheld_tap1 held_tap1_in vss vss vdd vdd held_tap1 sky130_fd_sc_hd__buf_1
cwheld_tap1 held_tap1 vss 20f
vheld_tap2 held_tap2_src 0 pwl(0 0 154.000n 0 154.050n {vdd} 159.000n {vdd} 159.050n 0 164.000n 0
+ 164.050n {vdd} 169.000n {vdd} 169.050n 0 198.625n 0 198.675n {vdd} 208.750n {vdd} 208.800n 0)
rheld_tap2 held_tap2_src held_tap2_in 200
xbheld_tap2 held_tap2_in vss vss vdd vdd held_tap2 sky130_fd_sc_hd__buf_1
cwheld_tap2 held_tap2 vss 20f
vheld_tap3 held_tap3_src 0 pwl(0 0 154.000n 0 154.050n {vdd} 164.000n {vdd} 164.050n 0 179.000n 0
+ 179.050n {vdd} 184.000n {vdd} 184.050n 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0
+ 198.625n 0 198.675n {vdd} 203.650n {vdd} 203.700n 0 208.750n 0 208.800n {vdd})
rheld_tap3 held_tap3_src held_tap3_in 200
xbheld_tap3 held_tap3_in vss vss vdd vdd held_tap3 sky130_fd_sc_hd__buf_1
cwheld_tap3 held_tap3 vss 20f
vheld_tap4 held_tap4_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0 159.000n 0
+ 159.050n {vdd} 164.000n {vdd} 164.050n 0 169.000n 0 169.050n {vdd} 174.000n {vdd} 174.050n 0
+ 179.000n 0 179.050n {vdd} 188.800n {vdd} 188.850n 0 208.750n 0 208.800n {vdd} 213.925n {vdd}
+ 213.975n 0 219.175n 0 219.225n {vdd})
rheld_tap4 held_tap4_src held_tap4_in 200
xbheld_tap4 held_tap4_in vss vss vdd vdd held_tap4 sky130_fd_sc_hd__buf_1
cwheld_tap4 held_tap4 vss 20f
vheld_tap5 held_tap5_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0)
rheld_tap5 held_tap5_src held_tap5_in 200
xbheld_tap5 held_tap5_in vss vss vdd vdd held_tap5 sky130_fd_sc_hd__buf_1
cwheld_tap5 held_tap5 vss 20f
vlive_period0 live_period0_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0
+ 159.000n 0 159.050n {vdd} 164.000n {vdd} 164.050n 0 169.000n 0 169.050n {vdd} 174.000n {vdd}
+ 174.050n 0 179.000n 0 179.050n {vdd} 184.000n {vdd} 184.050n 0 188.800n 0 188.850n {vdd}
+ 193.675n {vdd} 193.725n 0 198.625n 0 198.675n {vdd} 203.650n {vdd} 203.700n 0 213.925n 0
+ 213.975n {vdd})
rlive_period0 live_period0_src live_period0_in 200
xblive_period0 live_period0_in vss vss vdd vdd live_period0 sky130_fd_sc_hd__buf_1
cwlive_period0 live_period0 vss 20f
vlive_period1 live_period1_src 0 pwl(0 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0)
rlive_period1 live_period1_src live_period1_in 200
xblive_period1 live_period1_in vss vss vdd vdd live_period1 sky130_fd_sc_hd__buf_1
cwlive_period1 live_period1 vss 20f
vlive_period2 live_period2_src 0 pwl(0 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0)
rlive_period2 live_period2_src live_period2_in 200
xblive_period2 live_period2_in vss vss vdd vdd live_period2 sky130_fd_sc_hd__buf_1
cwlive_period2 live_period2 vss 20f
vlive_period3 live_period3_src 0 pwl(0 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0)
rlive_period3 live_period3_src live_period3_in 200
xblive_period3 live_period3_in vss vss vdd vdd live_period3 sky130_fd_sc_hd__buf_1
cwlive_period3 live_period3 vss 20f
vlive_period4 live_period4_src 0 pwl(0 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0)
rlive_period4 live_period4_src live_period4_in 200
xblive_period4 live_period4_in vss vss vdd vdd live_period4 sky130_fd_sc_hd__buf_1
cwlive_period4 live_period4 vss 20f
vlive_tap0 live_tap0_src 0 pwl(0 0 154.000n 0 154.050n {vdd} 164.000n {vdd} 164.050n 0 193.675n 0
+ 193.725n {vdd} 198.625n {vdd} 198.675n 0)
rlive_tap0 live_tap0_src live_tap0_in 200
xblive_tap0 live_tap0_in vss vss vdd vdd live_tap0 sky130_fd_sc_hd__buf_1
cwlive_tap0 live_tap0 vss 20f
vlive_tap1 live_tap1_src 0 pwl(0 0 164.000n 0 164.050n {vdd} 169.000n {vdd} 169.050n 0 179.000n 0
+ 179.050n {vdd} 184.000n {vdd} 184.050n 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0
+ 203.650n 0 203.700n {vdd} 208.750n {vdd} 208.800n 0 279.460n 0 279.510n {vdd})
rlive_tap1 live_tap1_src live_tap1_in 200
xblive_tap1 live_tap1_in vss vss vdd vdd live_tap1 sky130_fd_sc_hd__buf_1
cwlive_tap1 live_tap1 vss 20f
vlive_tap2 live_tap2_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0 169.000n 0
+ 169.050n {vdd} 179.000n {vdd} 179.050n 0 184.000n 0 184.050n {vdd} 188.800n {vdd} 188.850n 0
+ 198.625n 0 198.675n {vdd} 203.650n {vdd} 203.700n 0 208.750n 0 208.800n {vdd} 279.460n {vdd}
+ 279.510n 0)
rlive_tap2 live_tap2_src live_tap2_in 200
xblive_tap2 live_tap2_in vss vss vdd vdd live_tap2 sky130_fd_sc_hd__buf_1
cwlive_tap2 live_tap2 vss 20f
vlive_tap3 live_tap3_src 0 pwl(0 0 154.000n 0 154.050n {vdd} 159.000n {vdd} 159.050n 0 164.000n 0
+ 164.050n {vdd} 174.000n {vdd} 174.050n 0 184.000n 0 184.050n {vdd} 188.800n {vdd} 188.850n 0
+ 213.925n 0 213.975n {vdd} 219.175n {vdd} 219.225n 0 279.460n 0 279.510n {vdd})
rlive_tap3 live_tap3_src live_tap3_in 200
xblive_tap3 live_tap3_in vss vss vdd vdd live_tap3 sky130_fd_sc_hd__buf_1
cwlive_tap3 live_tap3 vss 20f
vlive_tap4 live_tap4_src 0 pwl(0 0 154.000n 0 154.050n {vdd} 159.000n {vdd} 159.050n 0 179.000n 0
+ 179.050n {vdd} 184.000n {vdd} 184.050n 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0
+ 203.650n 0 203.700n {vdd} 208.750n {vdd} 208.800n 0)
rlive_tap4 live_tap4_src live_tap4_in 200
xblive_tap4 live_tap4_in vss vss vdd vdd live_tap4 sky130_fd_sc_hd__buf_1
cwlive_tap4 live_tap4 vss 20f
vlive_tap5 live_tap5_src 0 pwl(0 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0)
rlive_tap5 live_tap5_src live_tap5_in 200
xblive_tap5 live_tap5_in vss vss vdd vdd live_tap5 sky130_fd_sc_hd__buf_1
cwlive_tap5 live_tap5 vss 20f
vrepl_en repl_en_src 0 pwl(0 0 5n 0 5.05n {vdd} 166.000n {vdd} 166.050n 0 176.000n 0 176.050n {vdd})
rrepl_en repl_en_src repl_en_in 200
xbrepl_en repl_en_in vss vss vdd vdd repl_en sky130_fd_sc_hd__buf_1
cwrepl_en repl_en vss 33f

* RING HALF
xhalf gate repl_en held_period0 held_period1 held_period2 held_period3 held_period4
+ held_tap0 held_tap1 held_tap2 held_tap3 held_tap4 held_tap5
+ live_period0 live_period1 live_period2 live_period3 live_period4
+ live_tap0 live_tap1 live_tap2 live_tap3 live_tap4 live_tap5
+ pick_held pick_live taps0 taps1 taps2 parity fired
+ count0 count1 count2 count3 count4 overflow posclk vbn vbp vdd vss ring_half
xclocks posclk strobe vbn vbp vdd vss half_clocks

* NEXT STAGES
* The held pick drives the main SEL and the live pick REPL2's SEL copy, each at D = 0 from
* a kit buffer, over 70 um of wire.
xdlo vss vss vss vdd vdd dlo sky130_fd_sc_hd__buf_1
cw_pick_held pick_held vss 9f
cw_pick_live pick_live vss 9f
xsh pick_held dlo dlo dlo tah tbh vbn vbp vdd vss sel
xsl1 pick_live dlo dlo dlo tal1 tbl1 vbn vbp vdd vss sel_repl_a
c_tah tah 0 5f
c_tbh tbh 0 5f
c_tal1 tal1 0 5f
c_tbl1 tbl1 0 5f
* posclk and strobe enter the core logic through a clkbuf_16 and a clkbuf_8.
xlpos posclk vss vss vdd vdd lpos sky130_fd_sc_hd__clkbuf_16
xlstb strobe vss vss vdd vdd lstb sky130_fd_sc_hd__clkbuf_8
* Every output to the core logic runs about 150 um (20 fF), as in estrel_core.
cw_posclk posclk vss 20f
cw_strobe strobe vss 20f
cw_taps0 taps0 vss 20f
cw_taps1 taps1 vss 20f
cw_taps2 taps2 vss 20f
cw_parity parity vss 20f
cw_fired fired vss 20f
cw_count0 count0 vss 20f
cw_count1 count1 vss 20f
cw_count2 count2 vss 20f
cw_count3 count3 vss 20f
cw_count4 count4 vss 20f
cw_overflow overflow vss 20f

.save v(kref) v(vdd) v(gate) v(gate_l) v(xhalf.n0) v(xhalf.n1) v(xhalf.n2) v(pick_held) v(pick_live)
+ v(posclk) v(strobe) v(xhalf.xpl.pclk) v(taps0) v(taps1) v(taps2) v(parity) v(fired) v(overflow)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(vbn) v(vbp) v(xhalf.capclk)
.tran 20p 426.931n 0 0.2n

.control
option klu
run
set wr_singlescale
set wr_vecnames
wrdata ring_wave.txt v(vdd) v(gate) v(xhalf.n0) v(posclk) v(count0) v(count1) v(count2) v(count3) v(count4) v(taps0) v(taps1) v(taps2) v(xhalf.n1) v(xhalf.n2) v(xhalf.capclk) v(parity)

* SCHEDULE
compose wopen values 100.0500n 110.0500n 120.0500n 130.0500n 140.0500n 150.0500n 155.0500n 160.0500n 165.0500n 170.0500n 175.0500n 180.0500n 185.0500n 189.8500n 194.7250n 199.6750n 204.7000n 209.8000n 214.9750n 220.2250n 225.5500n 230.5500n 235.5500n 240.5500n 246.7750n 253.0100n 259.2550n 265.5100n 266.3434n 267.1768n 268.0102n 268.8436n 269.6770n 280.5104n 285.5104n
compose wclose values 105.5500n 115.5500n 125.5500n 135.5500n 145.5500n 152.3000n 157.3000n 162.3000n 167.3000n 172.3000n 177.3000n 182.3000n 187.0500n 191.9250n 196.8750n 201.9000n 207.0000n 212.1750n 217.4250n 222.7500n 228.3000n 233.3000n 238.3000n 243.6500n 249.8850n 256.1300n 262.3850n 265.9267n 266.7601n 267.5935n 268.4269n 269.2603n 270.0937n 282.7604n 315.5104n
compose wkind values 0 1 1 2 3 4 4 4 4 9 9 4 5 5 5 5 5 5 5 5 10 10 10 11 11 11 11 6 6 6 6 6 6 7 8
* target transition of each pick, 0 where none or where the live pick is off
compose theld values 0 0 0 0 0 2 9 13 6 8 4 7 8 11 10 3 6 7 11 13 0 0 0 0 0 0 0 0 0 0 0 0 0 13 0
compose tlive values 0 0 0 0 0 12 7 10 5 0 0 14 3 2 4 12 8 6 9 12 0 0 0 0 0 0 0 0 0 0 0 0 0 11 0
let nwin = 35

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
let idle_err = 0
let h_first = -1
let gap_err = 0
let dh_sum = 0
let dh_n = 0
let dl_sum = 0
let dl_n = 0
let lidle_n = 0
let skew_h = big
let skew_l = big
let strobe_max = -1
let strobe_margin = big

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
  if (kind = 4) | (kind = 7) | (kind = 9)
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
  if (kind = 1) | (kind = 4) | (kind = 5) | (kind = 6) | (kind = 7) | (kind = 9) | (kind = 10)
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

  * live pick off: pick_live and the live tap mux must stay still
  if kind = 9
    let lmax = 0
    meas tran lmax max v(pick_live) from=$&tg to=$&tgc
    if lmax gt 0.1*vnom
      let idle_err = idle_err + 1
      echo "live pick moved while off: window $&i"
    end
    let lclk = -1
    meas tran lclk when v(xhalf.xpl.pclk)=vh cross=1 td=$&tg
    if (lclk gt 0) & (lclk lt tgc)
      let idle_err = idle_err + 1
      echo "live tap mux toggled while off: window $&i"
    end
    let lidle_n = lidle_n + 1
  end

  * gate width against the reference phase, both halves
  if kind = 4
    let gskew = (tgc - tg) - (tc - to)
    if gskew lt skew_h
      let skew_h = gskew
    end
    let tgl = -1
    let tglc = -1
    meas tran tgl when v(gate_l)=vh fall=1 td=$&tgc
    meas tran tglc when v(gate_l)=vh rise=1 td=$&tgl
    if (tgl gt 0) & (tglc gt 0)
      let gskew = (tglc - tgl) - (wopen[i + 1] - tc)
      if gskew lt skew_l
        let skew_l = gskew
      end
    end
  end

  * a window after a 2.25 ns gated time must read as the one after a long gated time
  if kind = 10
    if h_first lt 0
      let h_first = pos
    else
      if (pos lt 0) | (abs(pos - h_first) gt 1)
        let gap_err = gap_err + 1
        echo "position after a short gated time: window $&i"
      end
    end
  end

  * strobe after the close, and its margin to the next window at 200 MHz, 55%
  if kind = 10
    let tsb = -1
    meas tran tsb when v(strobe)=vh rise=1 td=$&tgc
    let tgn = -1
    meas tran tgn when v(gate)=vh fall=1 td=$&tgc
    if (tsb gt 0) & (tgn gt 0)
      if (tsb - tgc) gt strobe_max
        let strobe_max = tsb - tgc
      end
      if (tgn - tsb) lt strobe_margin
        let strobe_margin = tgn - tsb
      end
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
        let dly_ps = dly*1e12
        echo "pick: window $&i pick $&j target $&tt delay_ps $&dly_ps"
        let d_sum = d_sum + dly
        if j = 0
          let dh_sum = dh_sum + dly
          let dh_n = dh_n + 1
        else
          let dl_sum = dl_sum + dly
          let dl_n = dl_n + 1
        end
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
let d_mean = -1
let step = tosc_nom/6
let pick_far = 0
if pick_n gt pick_err
  let d_mean = d_sum/(pick_n - pick_err)
  if ((d_max - d_mean) gt 0.75*step) | ((d_mean - d_min) gt 0.75*step)
    let pick_far = 1
  end
end

* FIGURES
let t_osc_ps = tosc_nom*1e12
let t_first_ps = tfirst_nom*1e12
let step_ps = step*1e12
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
  let supply_sensitivity = ln(tosc_plus/tosc_minus)/ln((1 + 0.02)/(1 - 0.02))
  echo "supply_sensitivity = $&supply_sensitivity"
end
if pick_n gt pick_err
  echo "pick_delay_ps = $&pick_delay_ps"
  echo "pick_delay_max_ps = $&pick_delay_max_ps"
  echo "pick_delay_spread_ps = $&pick_delay_spread_ps"
end
if (dh_n gt 0) & (dl_n gt 0)
  let pick_held_ps = dh_sum/dh_n*1e12
  let pick_live_ps = dl_sum/dl_n*1e12
  let pick_live_held_ps = pick_live_ps - pick_held_ps
  echo "pick_held_ps = $&pick_held_ps"
  echo "pick_live_ps = $&pick_live_ps"
  echo "pick_live_held_ps = $&pick_live_held_ps"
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
if h_first ge 0
  let short_gap_errors = gap_err
  echo "short_gap_errors = $&short_gap_errors"
end
if lidle_n gt 0
  let live_idle_errors = idle_err
  echo "live_idle_errors = $&live_idle_errors"
end
if skew_h lt big
  let gate_skew_h_ps = skew_h*1e12
  echo "gate_skew_h_ps = $&gate_skew_h_ps"
end
if skew_l lt big
  let gate_skew_l_ps = skew_l*1e12
  echo "gate_skew_l_ps = $&gate_skew_l_ps"
end
if strobe_max gt 0
  let strobe_delay_ps = strobe_max*1e12
  let strobe_margin_ps = strobe_margin*1e12
  echo "strobe_delay_ps = $&strobe_delay_ps"
  echo "strobe_margin_ps = $&strobe_margin_ps"
end
echo "raw_position_drops = $&raw_position_drops"
.endc
.end
