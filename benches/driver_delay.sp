* driver_delay: the driver into the gate load, driven by a latch node's waveform recorded in core_delay
.include ../cells/driver.spice
.include fixture.spice

VH vddh 0 {vddh}
VSH vssh 0 0
.include latch_node.spice
XDRV q vssh vddh gate vddh vssh driver  ; ok tied high, the lockout released
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 30n 0 20p
wrdata driver_delay.txt v(q) v(cap) v(vddh)
.endc
.end
