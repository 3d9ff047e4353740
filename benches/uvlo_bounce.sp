* uvlo_bounce: 2 nH on every supply pin and on the gate, with the input high at a steady 4.5 V and on a slow VDDH ramp through the release, and the function pattern at 4.5 V
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

* Each supply pair is decoupled at the package, outside its bond wires.
.subckt bonded src pvddh cap
VL pvddl 0 {vdd}
CL pvddl pdl 100p
RL pdl 0 0.2
CH pvddh pdh 100p
RH pdh 0 0.2
LVDDL pvddl vddl 2n
LVSSL 0 vssl 2n
LVDDH pvddh vddh 2n
LVSSH 0 vssh 2n
LGATE gate pin 2n
VBUF vbuf 0 {vdd}
IBIAS pvddl ibias 10u
XIN src in vbuf input_driver
XDUT in vssl vssl vssl ibias gate vddl vssl vddh vssh bondpadgatedriver
XLOAD pin cap gate_load
.ends

VSRCH srch 0 {vdd}

* STEADY
VHS pvddhs 0 4.5
XSTEADY srch pvddhs caps bonded

* RAMP
* from well inside the lockout, 0.2 V/us through the release
VHR pvddhr 0 pwl(0 2.5 1u 2.5 11u 4.5)
XRAMP srch pvddhr capr bonded

* FUNCTION PATTERN
VHP pvddhp 0 4.5
VSRCP srcp 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd}
+ 180n {vdd} 180.1n 0 210n 0 210.1n {vdd}
+ 380n {vdd} 380.1n 0 410n 0 410.1n {vdd}
+ 580n {vdd} 580.1n 0 610n 0 610.1n {vdd}
+ 650n {vdd} 650.1n 0 670n 0 670.1n {vdd}
+ 700n {vdd} 700.1n 0 710n 0 710.1n {vdd}
+ 730n {vdd} 730.1n 0 780n 0 780.1n {vdd})
XPATTERN srcp pvddhp capp bonded

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20p 12u 0 0.5n
wrdata uvlo_bounce.txt v(caps) v(capr) v(pvddhr) v(capp) v(xpattern.in) v(xpattern.vddl) v(xpattern.vddh) v(xramp.vddh) v(xramp.vssh)
.endc
.end
