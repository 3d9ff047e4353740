.subckt bondpadgatedriver in trim0 trim1 trim2 ibias gate vddl vssl vddh vssh

XCORE in trim0 trim1 trim2 ibias q qb vddl vssl vddh vssh core
XDRV q gate vddh vssh driver

* DUMMY LOAD ON QB
* the first driver stage copied, so both latch nodes see the same load
XDN qbd qb vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDP qbd qb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CDW qbd vssh 5f

.ends

.include core.spice
.include driver.spice
