.subckt half_clocks posclk strobe vbn vbp vdd vss

* STROBE DELAY
* Twelve starved ring stages give about 0.6 ns at tt and follow the ring step over PVT,
* so the strobe keeps its place after the fine path's delay at every corner.
* Each stage is the ring's own ring_inv, the even count keeps the polarity.
xstage1 posclk delay1 vbn vbp vdd vss ring_inv
xstage2 delay1 delay2 vbn vbp vdd vss ring_inv
xstage3 delay2 delay3 vbn vbp vdd vss ring_inv
xstage4 delay3 delay4 vbn vbp vdd vss ring_inv
xstage5 delay4 delay5 vbn vbp vdd vss ring_inv
xstage6 delay5 delay6 vbn vbp vdd vss ring_inv
xstage7 delay6 delay7 vbn vbp vdd vss ring_inv
xstage8 delay7 delay8 vbn vbp vdd vss ring_inv
xstage9 delay8 delay9 vbn vbp vdd vss ring_inv
xstage10 delay9 delay10 vbn vbp vdd vss ring_inv
xstage11 delay10 delay11 vbn vbp vdd vss ring_inv
xstage12 delay11 strobe vbn vbp vdd vss ring_inv

* WIRE LOADS
* Estimated 2 fF of wire on every internal node
cwire1 delay1 vss 2f
cwire2 delay2 vss 2f
cwire3 delay3 vss 2f
cwire4 delay4 vss 2f
cwire5 delay5 vss 2f
cwire6 delay6 vss 2f
cwire7 delay7 vss 2f
cwire8 delay8 vss 2f
cwire9 delay9 vss 2f
cwire10 delay10 vss 2f
cwire11 delay11 vss 2f

.ends half_clocks
