* duty: one 1 MHz period at each input duty, for the model
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

.param bit0=0 bit1=0 bit2=0 stop=10u
VL vddl 0 {vdd}
VH vddh 0 {vddh}
VSH vssh 0 0
VBUF vbuf 0 {vdd}
IBIAS vddl ibias 10u
VT0 trim0 0 {bit0*vdd}
VT1 trim1 0 {bit1*vdd}
VT2 trim2 0 {bit2*vdd}

.include pwm.spice
XIN src in vbuf input_driver
XDUT in trim0 trim1 trim2 ibias gate vddl 0 vddh vssh bondpadgatedriver
XLOAD gate cap gate_load

.tran 20p {stop} 0 50p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata duty.txt v(in) v(cap) v(vddl) v(vddh)
.endc
.end
