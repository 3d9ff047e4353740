* vssh_offset: rising and falling edges with 10 ns low and high pulses, VSSH held away from VSSL
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

.param offset=0
VL vddl 0 {vdd}
VSH vssh 0 {offset}
VH vddh vssh {vddh}  ; the 5 V domain moves with its ground
VBUF vbuf 0 {vdd}
IBIAS vddl ibias 10u

* the first falling edge only sets the latch, then a 10 ns low and a 10 ns high pulse
VSRC src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
XIN src in vbuf input_driver
XDUT in 0 0 0 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 65n 0 20p
wrdata vssh_offset.txt v(in) v(cap) v(vddl) v(vddh) v(vssh)
.endc
.end
