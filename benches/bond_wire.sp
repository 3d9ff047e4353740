* bond_wire: the function pattern with a bond wire on every supply pin and on the gate pin
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

.param lbond=2n
.param cpackage=100p rpackage=0.2

* PACKAGE
* Each supply pair is decoupled at the package, outside its bond wires.
VL pvddl 0 {vdd}
VH pvddh 0 {vddh}
CL pvddl pdl {cpackage}
RL pdl 0 {rpackage}
CH pvddh pdh {cpackage}
RH pdh 0 {rpackage}

* BOND WIRES
LVDDL pvddl vddl {lbond}
LVSSL 0 vssl {lbond}
LVDDH pvddh vddh {lbond}
LVSSH 0 vssh {lbond}
LGATE gate pin {lbond}

VBUF vbuf 0 {vdd}
IBIAS pvddl ibias 10u

VSRC src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd}
+ 180n {vdd} 180.1n 0 210n 0 210.1n {vdd}
+ 380n {vdd} 380.1n 0 410n 0 410.1n {vdd}
+ 580n {vdd} 580.1n 0 610n 0 610.1n {vdd}
+ 650n {vdd} 650.1n 0 670n 0 670.1n {vdd}
+ 700n {vdd} 700.1n 0 710n 0 710.1n {vdd}
+ 730n {vdd} 730.1n 0 780n 0 780.1n {vdd})
XIN src in vbuf input_driver
XDUT in vssl vssl vssl ibias gate vddl vssl vddh vssh bondpadgatedriver
XLOAD pin cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20p 800n 0 100p
wrdata bond_wire.txt v(in) v(cap) v(vddl) v(vddh) v(vssh) v(vssl)
.endc
.end
