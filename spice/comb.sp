.subckt comb set_in clr_in out vdd vss
xlatch set_in clr_in out vdd vss comb_latch

* WIRE LOADS (estimates)
cwset set_in vss 2f
cwclr clr_in vss 2f
.ends
