.subckt level_shifter set reset level levelb q qb hi lo vddl vssl vddh vssh

* PMOS LATCH
XP1 q qb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; q's rise sets the skew, and at 2 um its drift over temperature cancels
XP2 qb q vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PULSED PULL-DOWNS
* 7.5 to 1 against the latch PMOS, so that the flip at ss_cold (1.62 V on the gate, 5.5 V on
* the PMOS) still fits the core's delay share with the routed wiring
XN1 qb set vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XN2 q reset vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* STATIC PULL-DOWNS
* weak enough that a flipping PMOS wins, strong enough to hold the low node on supply steps
XN3 q levelb vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 qb level vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DOWN-SHIFTER
* It reads the latch back into VDDL for the set and reset logic. Its NMOS take q and qb on
* 5 V gates, which is why it sits in this cell, and their sources are on vssl like the
* monitor's sense device. Both states are static, with no current.
XH1 lo q vssl vssl sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matched pair, equal load on q and qb
XH2 hi qb vssl vssl sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH3 hi lo vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, so the NMOS take over with the latch node near 2.8 V
XH4 lo hi vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD PULL-DOWN
XN5 q hold vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; beats a fully-on latch PMOS

* VDDL MONITOR
* The sense NMOS sits on the substrate with its source on vssl, so a step of vssh leaves its gate drive alone.
XM1 absent vddl vssl vssl sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; releases at 0.95 to 1.07 V of VDDL
XM2 absent present vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper, a few uA

* LEAKER
* Two diodes in series carry 0.3 to 0.8 uA into the sense NMOS while VDDL is up. When VDDL fails they lift absent until the keeper takes over.
* A third diode would leave absent below the hold drive's trip at VDDH 4.5 V and 0 C.
* The long gate of XM5 also couples absent to vddh, so absent follows a fast VDDH ramp.
XM4 leak leak vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 absent absent leak vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD DRIVE
XM6 present absent vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, puts the trip near 1 V
XM7 present absent vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 hold present vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 hold present vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
