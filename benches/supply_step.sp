* supply_step: 0.5 V steps in 2 ns on VDDH, then on VSSH, with the input static
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

VL vddl 0 {vdd}
VBUF vbuf 0 {vdd}
IBIAS1 vddl ibias1 10u
IBIAS2 vddl ibias2 10u

* steps up and down on each rail, 20 ns apart
VH vddh 0 pwl(0 {vddh} 20n {vddh} 22n {vddh+0.5} 40n {vddh+0.5} 42n {vddh} 60n {vddh} 62n {vddh-0.5} 80n {vddh-0.5} 82n {vddh})
VSH vssh 0 pwl(0 0 100n 0 102n 0.5 120n 0.5 122n 0 140n 0 142n -0.5 160n -0.5 162n 0)

* one edge sets each latch, then the inputs stay put
VSRCH srch 0 pwl(0 0 5n 0 5.1n {vdd})
VSRCL srcl 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
XINH srch inh vbuf input_driver
XINL srcl inl vbuf input_driver
XHIGH inh 0 0 0 ibias1 gateh vddl 0 vddh vssh bondpadgatedriver
XLOW inl 0 0 0 ibias2 gatel vddl 0 vddh vssh bondpadgatedriver
XLOADH gateh caph gate_load
XLOADL gatel capl gate_load

* The monitor's hold node is kept in a raw file under its schematic and its extracted
* name, because wrdata stops on a vector that the view lacks and .save does not.
.save v(caph) v(capl) v(gateh) v(gatel) v(vddh) v(vssh) v(xhigh.q) v(xhigh.qb) v(xlow.q) v(xlow.qb) v(xhigh.xcore.xshift.hold) v(xhigh.xcore.xshift_hold) v(xlow.xcore.xshift.hold) v(xlow.xcore.xshift_hold)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20p 180n 0 100p
wrdata supply_step.txt v(caph) v(capl) v(gateh) v(gatel) v(vddh) v(vssh) v(xhigh.q) v(xhigh.qb) v(xlow.q) v(xlow.qb)
write supply_step_hold.raw
.endc
.end
