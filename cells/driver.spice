.subckt driver q qb ok gate vddh vssh

* ok is the undervoltage lockout's output, high while VDDH can drive the switch. The first
* stage is a NAND of q and ok, so a low ok holds the gate low whatever the latch holds.

* The stages are skewed towards the gate's rising edge, which takes the skew of the
* equal-depth edge detector back into the trim window, so the null sits at codes 2 to 4.

* STAGE 1, NAND OF Q AND OK
XN1 n1 q s1 vssh sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 9.4 um pair, light load on the latch
XN1L s1 ok vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; nearly 3 times XN1, so the series device costs the rising edge little; ok is static
XP1 n1 q vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38  ; wide, so n1's rise no longer slows the gate's falling edge at ss alone
XP1L n1 ok vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holds n1 high while locked out, a static job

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
* the first stage copied, lockout devices included, so both latch nodes see the same load
XDN qbd qb sd vssh sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDNL sd ok vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDP qbd qb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
XDPL qbd ok vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
