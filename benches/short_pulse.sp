* short_pulse: a 10 ns low input pulse at trim code 0
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VSH vssh 0 0
VBUF vbuf 0 {vdd}
IBIAS vddl ibias 10u

* the pulse at 2 ns only sets the latch
VSRC src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 6n 0 6.1n {vdd} 15n {vdd} 15.1n 0 25.1n 0 25.2n {vdd})
XIN src in vbuf input_driver
XDUT in 0 0 0 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 40n 0 20p
wrdata short_pulse.txt v(in) v(cap) v(vddl) v(vddh)
.endc
.end
