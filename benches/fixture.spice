* input driver and gate load shared by the testbenches

.subckt input_driver src in vdd
XBUF src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
.ends

.subckt gate_load gate cap
CPAD gate 0 1p  ; pad and bond wire estimate
RSER gate cap 5
CSW cap 0 10p  ; switch gate
.ends

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
