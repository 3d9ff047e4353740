* bias_open: the function pattern with nothing driving ibias
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VSH vssh 0 0
VBUF vbuf 0 {vdd}

VSRC src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd}
+ 180n {vdd} 180.1n 0 210n 0 210.1n {vdd}
+ 380n {vdd} 380.1n 0 410n 0 410.1n {vdd}
+ 580n {vdd} 580.1n 0 610n 0 610.1n {vdd}
+ 650n {vdd} 650.1n 0 670n 0 670.1n {vdd}
+ 700n {vdd} 700.1n 0 710n 0 710.1n {vdd}
+ 730n {vdd} 730.1n 0 780n 0 780.1n {vdd})
XIN src in vbuf input_driver
XDUT in 0 0 0 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 50p 800n 0 200p
wrdata bias_open.txt v(in) v(cap) v(vddl) v(vddh)
.endc
.end
