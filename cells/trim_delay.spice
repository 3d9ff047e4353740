.subckt trim_delay in out trim0 trim1 trim2 ibias vddl vssl

* INPUT INVERTER
XA1 a in vssl vssl sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; drives the routed wire to the starved stage
XA2 a in vddl vddl sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  ; twice the NMOS for equal edges

* STARVED STAGE
XB1 b a starve vssl sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch only, the legs set the current
XB2 b a vddl vddl sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  ; rising edge unstarved
XB3 vssl b vssl vssl sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  ; gate load, sets t(0) near 0.24 ns at tt with the routed core

* MIRROR
* every leg unit is 1/1 um, the same as the reference, so one unit carries about 10 uA
XM0 ibias ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; reference, one unit
XM1 starve ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; base leg, unit 1 of 3
XM2 starve ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; base leg, unit 2 of 3
XM3 starve ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; base leg, unit 3 of 3

* TRIM LEGS
XS0 starve trim0 leg0 vssl sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch, scaled with its leg
XL0 leg0 ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; one unit
XS1 starve trim1 leg1 vssl sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1a leg1 ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two units
XL1b leg1 ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 starve trim2 leg2 vssl sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2a leg2 ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; four units
XL2b leg2 ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2c leg2 ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2d leg2 ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS-LOSS DETECTOR
* One mirror unit holds unbiased low against a pull-up of 0.7 to 2.4 uA. With no current into
* ibias the unit turns off and the bypass shorts starve to vssl, so the falling edge still passes.
XK1 unbiased ibias vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; one unit, matches the reference
XK2 unbiased vssl vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; at most a quarter of a unit, ff at 1.98 V
XK3 biased unbiased vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4 biased unbiased vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XK5 bypass biased vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds the bypass gate at vssl while biased
XK6 bypass biased vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XK7 starve bypass vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, its junction on starve shortens t(code)

* RESTORING INVERTERS
XC1 c b vssl vssl sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; squares up the slow edge of b
XC2 c b vddl vddl sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XD1 out c vssl vssl sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; restores the polarity of in
XD2 out c vddl vddl sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

.ends
