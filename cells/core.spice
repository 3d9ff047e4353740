.subckt core in trim0 trim1 trim2 ibias q qb vddl vssl vddh vssh

XTRIM in delayed trim0 trim1 trim2 ibias vddl vssl trim_delay
XEDGE delayed set reset level levelb vddl vssl edge_detector
XSHIFT set reset level levelb q qb vddl vssl vddh vssh level_shifter

* ESTIMATED WIRE LOAD
CW1 delayed vssl 3f
CW2 set vssl 5f  ; long run to the pulsed pull-down
CW3 reset vssl 5f
CW4 level vssl 4f
CW5 levelb vssl 4f
CW6 q vssh 3f
CW7 qb vssh 3f

.ends

.include trim_delay.spice
.include edge_detector.spice
.include level_shifter.spice
