.subckt bias vbn vbp vdd vss

* BETA MULTIPLIER CORE
* Core at L = 1: longer cores load vbc and x enough to stretch start-up past 70 ns.
xm1 vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 x vbc rs vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 vbc x vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xr1 rs vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.4 $ about 4.4 kohm, 36 uA a branch at tt

* START-UP
* A weak pull-up holds st high until vbc rises, and st then pulls x low to start the core.
xs1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 st vbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 x st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* OUTPUT DIODES
* Each diode takes 2 branch currents. Diodes at the starve devices' length, so vbn and vbp
* set a stage current of about 5.3 times the diode current in every ring_inv and ring_nor.
xm5 vbn x vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm7 vbp vbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DECOUPLING
* vbp is decoupled to vdd so that the starving pfets keep their gate drive under supply ripple.
xc1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, holds vbn against gate kickback
xc2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias
