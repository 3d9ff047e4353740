* distortion: a 20 ns low input pulse at one trim code
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

.param bit0=0 bit1=0 bit2=0
VL vddl 0 {vdd}
VH vddh 0 {vddh}
VSH vssh 0 0
VBUF vbuf 0 {vdd}
IBIAS vddl ibias 10u
VT0 trim0 0 {bit0*vdd}
VT1 trim1 0 {bit1*vdd}
VT2 trim2 0 {bit2*vdd}

* the pulse at 2 ns only sets the latch
VSRC src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 6n 0 6.1n {vdd} 20n {vdd} 20.1n 0 40.1n 0 40.2n {vdd})
XIN src in vbuf input_driver
XDUT in trim0 trim1 trim2 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 60n 0 20p
wrdata distortion.txt v(in) v(cap) v(vddl) v(vddh)
.endc
.end
