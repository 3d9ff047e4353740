* uvlo: VDDH ramped up in 1 us, then swept slowly down to 2 V and back, with the input high and at 1 MHz, and the lockout alone at 5.5 V and under dips to 2.5 V
.include ../cells/bondpadgatedriver.spice
.include fixture.spice

VL vddl 0 {vdd}
VSH vssh 0 0
VBUF vbuf 0 {vdd}
IBIAS1 vddl ibias1 10u
IBIAS2 vddl ibias2 10u

* RAMP AND SWEEP
* The sweep takes 20 us each way, so it moves at most 0.1 V within the filter's time.
VH vddh 0 pwl(0 0 10n 0 1010n {vddh} 3u {vddh} 23u 2 24u 2 44u {vddh} 46u {vddh})

* INPUT HIGH
VSRCH srch 0 {vdd}
XINH srch inh vbuf input_driver
XHIGH inh 0 0 0 ibias1 gateh vddl 0 vddh vssh bondpadgatedriver
XLOADH gateh caph gate_load

* INPUT AT 1 MHZ
VSRCT srct 0 pulse(0 {vdd} 100n 100p 100p 500n 1u)
XINT srct int vbuf input_driver
XTOGGLE int 0 0 0 ibias2 gatet vddl 0 vddh vssh bondpadgatedriver
XLOADT gatet capt gate_load

* LOCKOUT ALONE AT 5.5 V
VHQ vddhq 0 5.5
XQUIET okq vddhq vssh uvlo

* LOCKOUT ALONE UNDER DIPS
* 12 dips from the corner's VDDH to 2.5 V, 60 to 800 ns long, 3.5 us apart
VHD vddhd 0 pwl(0 {vddh} 2000n {vddh} 2002n 2.5 2062n 2.5
+ 2064n {vddh} 5500n {vddh} 5502n 2.5 5602n 2.5
+ 5604n {vddh} 9000n {vddh} 9002n 2.5 9142n 2.5
+ 9144n {vddh} 12500n {vddh} 12502n 2.5 12682n 2.5
+ 12684n {vddh} 16000n {vddh} 16002n 2.5 16222n 2.5
+ 16224n {vddh} 19500n {vddh} 19502n 2.5 19762n 2.5
+ 19764n {vddh} 23000n {vddh} 23002n 2.5 23302n 2.5
+ 23304n {vddh} 26500n {vddh} 26502n 2.5 26852n 2.5
+ 26854n {vddh} 30000n {vddh} 30002n 2.5 30402n 2.5
+ 30404n {vddh} 33500n {vddh} 33502n 2.5 34002n 2.5
+ 34004n {vddh} 37000n {vddh} 37002n 2.5 37602n 2.5
+ 37604n {vddh} 40500n {vddh} 40502n 2.5 41302n 2.5
+ 41304n {vddh})
XDIPS okd vddhd vssh uvlo

* Gear integration: with the trapezoidal rule one mismatch sample at ss_cold stopped on a
* time step too small as the dipped lockout released after its 800 ns dip.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 46u 0 10n
wrdata uvlo.txt v(vddh) v(caph) v(capt) v(int) v(vddl) i(vhq) v(vddhd) v(okd)
.endc
.end
