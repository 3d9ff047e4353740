* power: 1 MHz, 50 % duty, trim code 4, into the gate load
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VSH vssh 0 0
VBUF vbuf 0 {vdd}
IBIAS vddl ibias 10u  ; drawn from VDDL, so its power is counted

VSRC src 0 pulse(0 {vdd} 50n 100p 100p 499.9n 1u)
XIN src in vbuf input_driver
XDUT in 0 0 vddl ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 100p 2.05u 0 0.5n
wrdata power.txt v(in) v(cap) v(vddl) v(vddh) v(vssh) i(vl) i(vh) i(vsh)
.endc
.end
