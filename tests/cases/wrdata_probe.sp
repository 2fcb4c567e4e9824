wrdata layouts against known edges and supply power
vref ref 0 pulse(0 1.8 1n 50p 50p 2.2n 5n)
vout out 0 pulse(0 1.8 1.123n 50p 50p 2.2n 5n)
vsup supply 0 dc 1.8
rload supply 0 1k
.options method=trap
.tran 5p 12n
.control
set num_threads=1
run
wrdata pairs.txt v(ref) v(out) i(vsup)
set wr_singlescale
wrdata single.txt v(ref) v(out) i(vsup)
set wr_vecnames
wrdata single_named.txt v(ref) v(out) i(vsup)
unset wr_singlescale
wrdata pairs_named.txt v(ref) v(out) i(vsup)
.endc
.end
