.subckt level_shifter set reset level levelb q qb vddh vssh

* PMOS LATCH
XP1 q qb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; charges the driver input in about 0.2 ns
XP2 qb q vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULSED PULL-DOWNS
* 8 to 1 against the latch PMOS, enough to flip it with 1.62 V on the gate at ss_cold
XN1 qb set vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XN2 q reset vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* STATIC PULL-DOWNS
* weak enough that a flipping PMOS wins, strong enough to hold the low node on supply steps
XN3 q levelb vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 qb level vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
