* driver_alone: the driver into the gate load, fed by a copy of the latch's output devices
.include ../cells/driver.spice
.include fixture.spice

VH vddh 0 {vddh}
VSH vssh 0 0

* LATCH COPY
* the latch PMOS pulls q up and the pulsed pull-down pulls it down, each driven by 0.2 ns edges
VPG pg 0 pwl(0 {vddh} 8n {vddh} 8.2n 0 20n 0 20.2n {vddh})
VNG ng 0 pwl(0 {vdd} 7.6n {vdd} 7.8n 0 20.2n 0 20.4n {vdd})
XSP q pg vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN q ng vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XDRV q qb vddh gate vddh vssh driver  ; ok tied high, the lockout released
* qb held high, as when q is low
VQB qb 0 {vddh}
XLOAD gate cap gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 35n 0 20p
wrdata driver_alone.txt v(q) v(cap) v(vddh)
.endc
.end
