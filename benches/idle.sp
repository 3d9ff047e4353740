* idle: supply currents with the input static high and then low, the latch settled
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VSH vssh 0 0
VBUF vbuf 0 {vdd}
IBIAS vddl ibias 10u

VSRC src 0 pwl(0 0 2n 0 2.1n {vdd} 300n {vdd} 300.1n 0)
XIN src in vbuf input_driver
XDUT in 0 0 0 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 600n 0 2n
wrdata idle.txt v(in) v(cap) v(vddl) v(vddh) i(vh) i(vl)
.endc
.end
