* brownout: VDDL collapses in 100 ns with the input high, stays at 0 V for 3 us and returns in 1 us
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

VH vddh 0 {vddh}
VSH vssh 0 0
VL vddl 0 pwl(0 {vdd} 300n {vdd} 400n 0 3400n 0 4400n {vdd})
IBIAS vddl ibias pwl(0 10u 300n 10u 400n 0 3400n 0 4400n 10u)  ; a bias block on the same supply

* The controller shares VDDL, so its high output follows the supply. The edge at 2 ns sets the latch.
VSRC src 0 pwl(0 0 2n 0 2.1n {vdd} 300n {vdd} 400n 0 3400n 0 4400n {vdd})
XIN src in vddl input_driver
XDUT in 0 0 0 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.save i(vh) v(xdut.q) v(in) v(cap) v(vddl) v(vddh) v(xdut.xcore.xshift.hold) v(xdut.xcore.xshift_hold)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 4.7u 0 2n
wrdata brownout.txt v(in) v(cap) v(vddl) v(vddh) i(vh) v(xdut.q)
write brownout_hold.raw
.endc
.end
