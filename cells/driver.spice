.subckt driver q qb gate vddh vssh

* The stages are skewed towards the gate's rising edge, which takes the skew of the
* equal-depth edge detector back into the trim window, so the null sits at codes 1 to 3.

* STAGE 1
XN1 n1 q vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 6.2 um pair, light load on the latch
XP1 n1 q vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98

* STAGE 2
XN2 n2 n1 vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58  ; taper of about 4, NMOS wide for the falling edge after extraction
XP2 n2 n1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=19 l=0.5 nf=2 ad=2.755 as=5.51 pd=19.58 ps=39.16

* STAGE 3
XN3 n3 n2 vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74  ; taper of about 4, wide NMOS to centre the trim window
XP3 n3 n2 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=52 l=0.5 nf=5 ad=9.048 as=9.048 pd=64.14 ps=64.14

* OUTPUT STAGE
XN4 gate n3 vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06  ; 11 pF in under 1 ns
XP4 gate n3 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86  ; keeps the slow-corner falling delay at code 0 under 2.5 ns

* DUMMY LOAD ON QB
* the first stage copied, so both latch nodes see the same load
XDN qbd qb vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP qbd qb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98

.ends
