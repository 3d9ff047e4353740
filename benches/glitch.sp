* glitch: single input pulses of 0.05 to 3 ns, high on a low input and then low on a high input, 25 ns apart
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VSH vssh 0 0
VBUF vbuf 0 {vdd}
IBIAS vddl ibias 10u

* 50 ps edges at the buffer's source, widths taken between the 50 % points
VSRC src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0
+ 10n 0 10.05n {vdd} 10.1n 0
+ 35n 0 35.05n {vdd} 35.1n {vdd} 35.15n 0
+ 60n 0 60.05n {vdd} 60.15n {vdd} 60.2n 0
+ 85n 0 85.05n {vdd} 85.2n {vdd} 85.25n 0
+ 110n 0 110.05n {vdd} 110.25n {vdd} 110.3n 0
+ 135n 0 135.05n {vdd} 135.3n {vdd} 135.35n 0
+ 160n 0 160.05n {vdd} 160.4n {vdd} 160.45n 0
+ 185n 0 185.05n {vdd} 185.5n {vdd} 185.55n 0
+ 210n 0 210.05n {vdd} 210.6n {vdd} 210.65n 0
+ 235n 0 235.05n {vdd} 235.8n {vdd} 235.85n 0
+ 260n 0 260.05n {vdd} 261n {vdd} 261.05n 0
+ 285n 0 285.05n {vdd} 286.3n {vdd} 286.35n 0
+ 310n 0 310.05n {vdd} 311.6n {vdd} 311.65n 0
+ 335n 0 335.05n {vdd} 337n {vdd} 337.05n 0
+ 360n 0 360.05n {vdd} 363n {vdd} 363.05n 0
+ 385n 0 385.05n {vdd}
+ 410n {vdd} 410.05n 0 410.1n {vdd}
+ 435n {vdd} 435.05n 0 435.1n 0 435.15n {vdd}
+ 460n {vdd} 460.05n 0 460.15n 0 460.2n {vdd}
+ 485n {vdd} 485.05n 0 485.2n 0 485.25n {vdd}
+ 510n {vdd} 510.05n 0 510.25n 0 510.3n {vdd}
+ 535n {vdd} 535.05n 0 535.3n 0 535.35n {vdd}
+ 560n {vdd} 560.05n 0 560.4n 0 560.45n {vdd}
+ 585n {vdd} 585.05n 0 585.5n 0 585.55n {vdd}
+ 610n {vdd} 610.05n 0 610.6n 0 610.65n {vdd}
+ 635n {vdd} 635.05n 0 635.8n 0 635.85n {vdd}
+ 660n {vdd} 660.05n 0 661n 0 661.05n {vdd}
+ 685n {vdd} 685.05n 0 686.3n 0 686.35n {vdd}
+ 710n {vdd} 710.05n 0 711.6n 0 711.65n {vdd}
+ 735n {vdd} 735.05n 0 737n 0 737.05n {vdd}
+ 760n {vdd} 760.05n 0 763n 0 763.05n {vdd})
XIN src in vbuf input_driver
XDUT in 0 0 0 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 50p 785n 0 200p
wrdata glitch.txt v(src) v(in) v(cap) v(vddl) v(vddh)
.endc
.end
