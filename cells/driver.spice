.subckt driver in out vddh vssh

* STAGE 1
XN1 n1 in vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 5.5 um pair, light load on the latch
XP1 n1 in vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STAGE 2
XN2 n2 n1 vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; taper of 4
XP2 n2 n1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* STAGE 3
XN3 n3 n2 vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=4 ad=3.625 as=5.438 pd=26.16 ps=39.24  ; taper of 4
XP3 n3 n2 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* OUTPUT STAGE
XN4 out n3 vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  ; 11 pF in about 1 ns
XP4 out n3 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=280 l=0.5 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7  ; puts the null of the drawn core at code 2 to 3, where the steps are finer

* ESTIMATED WIRE LOAD
CW1 n1 vssh 5f
CW2 n2 vssh 15f
CW3 n3 vssh 40f  ; gate bus along the output fingers
CW4 out vssh 100f  ; output bus to the pad

.ends
