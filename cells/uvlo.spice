.subckt uvlo ok vddh vssh

* The assert is the sense NMOS's gate voltage at the tap scaled up by the divider, plus the
* diode on top, so it needs no reference. The sense NMOS runs near the current density at
* which its gate voltage does not move with temperature, which keeps the assert within
* about 0.15 V from 0 to 85 C.
* The divider's poly sits over the isolated p-well, so its substrate is vssh. Each resistor
* is one snake device, because ngspice can take the kit's poly model to a false solution of
* hundreds of volts on a node joined only by resistors.

* DIVIDER
XPD a a vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; mirror master for the comparator's load
XCT vddh tap vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; speeds the tap on a VDDH ramp, against 9 Mohm and the capacitance on the tap
XRT a tap vssh sky130_fd_pr__res_xhigh_po_0p35 l=592  ; 2 kohm/sq poly, 9 Mohm in all for 0.6 uA at 5.5 V
XRB tap h vssh sky130_fd_pr__res_xhigh_po_0p35 l=622
XRH h vssh vssh sky130_fd_pr__res_xhigh_po_0p35 l=118  ; shorted while locked out, which raises the release by about 0.45 V
XNH h uv vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLAMPS
* The kit's 2 kohm/sq poly turns negative beyond about 7 V per um of length, so a node
* joined only by it has a false DC solution kilovolts away. An off MOS holds each divider
* node within a junction drop of the rail on that side. The kit's diodes were tried first,
* but their series resistance comes out in nanohms with the area in um2, and the rounding
* across it moved the tap by 0.2 V.
XJA a vssh vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; XPD's drain holds a from above
XJTN tap vssh vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJTP tap vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJH h vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; XNH's drain holds h from below

* COMPARATOR
* d rises on the load's quarter of the divider current alone, so it is slow to assert
* by itself. Release is the sense device pulling d down, and is fast.
XNS d tap ns vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; two in series make 0.42/40 um, about 6 uA per square at the trip, near the density where the gate voltage holds over temperature
XNS2 ns tap vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL d a vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; a quarter of the divider current

* SHAPER
XNA e d vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; trips near the NMOS threshold, early in d's slow rise
XPA e d vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE vssh e vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; holds e low on a fast VDDH ramp, while d still lags
XNB d2 e vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB d2 e vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FILTER
* A slow pull-down and a fast pull-up, so only the assertion is delayed. The capacitor
* also starts the lockout asserted on a VDDH ramp.
XPF f d2 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF f d2 vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; a few uA into the filter capacitor
XCF vssh f vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; filter capacitor, about 150 fF: at 5/5 um the extracted lockout asserted on a 140 ns dip at ff_cold

* OUTPUT
XNC uv f vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC uv f vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO ok uv vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO ok uv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives the four lockout gates in the driver

.ends
