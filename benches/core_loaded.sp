* core_loaded: in to q inside the whole macro on both edges at one trim code, code 0 unless set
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

* the first falling edge only sets the latch
VSRC src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
XIN src in vbuf input_driver
XDUT in trim0 trim1 trim2 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 30n 0 20p
wrdata core_loaded.txt v(in) v(xdut.q) v(vddl) v(vddh)
.endc
.end
