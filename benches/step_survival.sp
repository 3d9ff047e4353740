* step_survival: a step up and a step down on VDDH or on VSSH, with the input static
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

.param edge=2n vddh_up=0 vddh_down=0 vssh_up=0 vssh_down=0
VL vddl 0 {vdd}
VBUF vbuf 0 {vdd}
IBIAS1 vddl ibias1 10u
IBIAS2 vddl ibias2 10u

* up at 20 ns and back at 40 ns, down at 60 ns and back at 80 ns, on the rail whose amplitudes are set
VH vddh 0 pwl(0 {vddh} 20n {vddh} {20n+edge} {vddh+vddh_up} 40n {vddh+vddh_up} {40n+edge} {vddh}
+ 60n {vddh} {60n+edge} {vddh-vddh_down} 80n {vddh-vddh_down} {80n+edge} {vddh})
VSH vssh 0 pwl(0 0 20n 0 {20n+edge} {vssh_up} 40n {vssh_up} {40n+edge} 0
+ 60n 0 {60n+edge} {-vssh_down} 80n {-vssh_down} {80n+edge} 0)

* one edge sets each latch, then the inputs stay put
VSRCH srch 0 pwl(0 0 5n 0 5.1n {vdd})
VSRCL srcl 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
XINH srch inh vbuf input_driver
XINL srcl inl vbuf input_driver
XHIGH inh 0 0 0 ibias1 gateh vddl 0 vddh vssh bondpadgatedriver
XLOW inl 0 0 0 ibias2 gatel vddl 0 vddh vssh bondpadgatedriver
XLOADH gateh caph gate_load
XLOADL gatel capl gate_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 100n 0 20p
wrdata step_survival.txt v(vddh) v(vssh) v(xhigh.q) v(xhigh.qb) v(xlow.q) v(xlow.qb)
.endc
.end
