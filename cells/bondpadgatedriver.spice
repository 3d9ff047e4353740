.subckt bondpadgatedriver in trim0 trim1 trim2 ibias gate vddl vssl vddh vssh

XCORE in trim0 trim1 trim2 ibias q qb vddl vssl vddh vssh core
XDRV q gate vddh vssh driver

* DUMMY LOAD ON QB
* the first driver stage copied, so both latch nodes see the same load
XDN qbd qb vssh vssh sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP qbd qb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
CDW qbd vssh 5f

.ends

.include core.spice
.include driver.spice
