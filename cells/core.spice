.subckt core in trim0 trim1 trim2 ibias q qb vddl vssl vddh vssh

XTRIM in delayed trim0 trim1 trim2 ibias vddl vssl trim_delay
XEDGE delayed set reset level levelb hi lo vddl vssl edge_detector
XSHIFT set reset level levelb q qb hi lo vddl vssl vddh vssh level_shifter

.ends

.include trim_delay.spice
.include edge_detector.spice
.include level_shifter.spice
