closed-loop figures from ngspice sources with known answers
* ckdll trails ckref by 12 ps on both edges, lock rises in the fourth cycle after 6.3 ns, 1 mA from vdd
vref ckref 0 pulse(0 1.8 1n 50p 50p 2.2n 5n)
vout ckdll 0 pulse(0 1.8 1.012n 50p 50p 2.2n 5n)
vlock lock 0 pwl(0 0 23.5n 0 23.6n 1.8)
vvdd vdd 0 dc 1.8
rload vdd 0 1.8k
.options method=trap
.tran 5p 70n
.control
set num_threads=1
run
wrdata loop.txt v(ckref) v(ckdll) v(lock) i(vvdd)
.endc
.end
