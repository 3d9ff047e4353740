* core_delay: in to q on both edges at one trim code, code 0 unless set, each latch node loaded by a first driver stage
.include ../cells/core.spice
.include fixture.spice

.subckt stage_load in vddh vssh
XN out in vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP out in vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
CW out vssh 5f
.ends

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
XDUT in trim0 trim1 trim2 ibias q qb vddl 0 vddh vssh core
XLQ q vddh vssh stage_load
XLQB qb vddh vssh stage_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 30n 0 20p
wrdata core_delay.txt v(in) v(q) v(vddl) v(vddh)
.endc
.end
