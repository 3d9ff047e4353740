.subckt edge_detector in set reset level levelb hi lo vddl vssl

* INPUT SPLIT
* inb through an inverter and inp through an always-on pass gate, so that set and reset
* each start one VDDL stage after in
XI1 inb in vssl vssl sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives an AOI, a chain and a level inverter
XI2 inb in vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI3 inp vddl in vssl sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; same load as inb
XI4 inp vssl in vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STATIC LEVELS
XV1 levelb inp vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, drives a weak pull-down gate only
XV2 levelb inp vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XV3 level inb vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV4 level inb vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* SET DELAY CHAIN
* L = 0.5 um sets the shortest pulse, about 0.58 ns at tt and 0.41 ns at ff_cold
XSD1 sd1 inb vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD2 sd1 inb vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XSD3 sd2 sd1 vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD4 sd2 sd1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XSD5 sd3 sd2 vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD6 sd3 sd2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* SET AOI21
* set = in and not (sd3 and hi): the pulse lasts the chain's time and then until the latch reads high
XSN1 set inb vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; ends the pulse fast
XSN2 set sd3 sn vssl sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.58  ; series pair, twice the width
XSN3 sn hi vssl vssl sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=4.58
XSP1 sp inb vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; charges the 12 um pull-down gate and its wire
XSP2 set sd3 sp vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSP3 set hi sp vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; holds a pulse on, or refreshes, at half strength

* RESET DELAY CHAIN
XRD1 rd1 inp vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; mirror of the set chain
XRD2 rd1 inp vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XRD3 rd2 rd1 vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD4 rd2 rd1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XRD5 rd3 rd2 vssl vssl sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD6 rd3 rd2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* RESET AOI21
XRN1 reset inp vssl vssl sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror of the set AOI
XRN2 reset rd3 rn vssl sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.58
XRN3 rn lo vssl vssl sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=4.58
XRP1 rp inp vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRP2 reset rd3 rp vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRP3 reset lo rp vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
