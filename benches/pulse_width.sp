* pulse_width: one low or high input pulse of a given width (ns, 50 % to 50 %) at trim code 0
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

.param width=10 high=0
VL vddl 0 {vdd}
VH vddh 0 {vddh}
VSH vssh 0 0
VBUF vbuf 0 {vdd}
IBIAS vddl ibias 10u

* The edge at 2 ns sets the latch to the idle level, which is high for a low pulse (high=0)
* and low for a high pulse (high=1).
VSRC src 0 pwl(0 {vdd*high} 2n {vdd*high} 2.1n {vdd*(1-high)} 15n {vdd*(1-high)} 15.1n {vdd*high}
+ {15n+width*1n} {vdd*high} {15.1n+width*1n} {vdd*(1-high)})
XIN src in vbuf input_driver
XDUT in 0 0 0 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 50n 0 20p
wrdata pulse_width.txt v(in) v(cap) v(vddl) v(vddh)
.endc
.end
