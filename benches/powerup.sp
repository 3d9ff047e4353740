* powerup: VDDH ramps from 0 in 1 us, with VDDL present or late, and the input static high or low
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

VL vddl 0 {vdd}
VBUF vbuf 0 {vdd}
VSH vssh 0 0
IBIAS1 vddl ibias1 10u
IBIAS2 vddl ibias2 10u
VH vddh 0 pwl(0 0 10n 0 1010n {vddh})

* LATE VDDL
* a separate supply, at 0 V through the VDDH ramp, feeds this instance, its buffer and its bias
VLD vddld 0 pwl(0 0 1200n 0 2200n {vdd})
IBIAS3 vddld ibias3 pwl(0 0 1200n 0 2200n 10u)  ; a bias block on the same supply
IBIAS4 vddld ibias4 pwl(0 0 1200n 0 2200n 10u)

VSRCH srch 0 {vdd}
VSRCL srcl 0 0
XINH srch inh vbuf input_driver
XINL srcl inl vbuf input_driver
XIND srcl ind vddld input_driver
XINDH vddld indh vddld input_driver  ; a controller on the late supply holds in high
XHIGH inh 0 0 0 ibias1 gateh vddl 0 vddh vssh bondpadgatedriver
XLOW inl 0 0 0 ibias2 gatel vddl 0 vddh vssh bondpadgatedriver
XLATE ind 0 0 0 ibias3 gated vddld 0 vddh vssh bondpadgatedriver
XLATEH indh 0 0 0 ibias4 gatedh vddld 0 vddh vssh bondpadgatedriver
XLOADH gateh caph gate_load
XLOADL gatel capl gate_load
XLOADD gated capd gate_load
XLOADDH gatedh capdh gate_load

* The monitor's hold node is kept in a raw file under its schematic and its extracted
* name, because wrdata stops on a vector that the view lacks and .save does not.
.save v(caph) v(capl) v(capd) v(capdh) v(gateh) v(gatel) v(gated) v(vddh) v(vddld) v(xlate.xcore.xshift.hold) v(xlate.xcore.xshift_hold)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 100p 2.5u 0 1n
wrdata powerup.txt v(caph) v(capl) v(capd) v(capdh) v(gateh) v(gatel) v(gated) v(vddh) v(vddld)
write powerup_hold.raw
.endc
.end
