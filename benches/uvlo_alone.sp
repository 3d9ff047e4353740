* uvlo_alone: the lockout alone, VDDH swept slowly from the corner's level down to 2 V and back
.include ../cells/uvlo.spice

VSH vssh 0 0
VH vddh 0 pwl(0 {vddh} 1u {vddh} 21u 2 22u 2 42u {vddh} 43u {vddh})
XUV ok vddh vssh uvlo

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 43u 0 10n
wrdata uvlo_alone.txt v(vddh) v(ok)
.endc
.end
