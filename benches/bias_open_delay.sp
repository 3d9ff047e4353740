* bias_open_delay: one rising and one falling edge at trim code 0 with nothing driving ibias
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VSH vssh 0 0
VBUF vbuf 0 {vdd}

* the first falling edge only sets the latch
VSRC src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0)
XIN src in vbuf input_driver
XDUT in 0 0 0 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 60n 0 20p
wrdata bias_open_delay.txt v(in) v(cap) v(vddl) v(vddh)
.endc
.end
