.subckt bondpadgatedriver in trim0 trim1 trim2 ibias gate vddl vssl vddh vssh

XCORE in trim0 trim1 trim2 ibias q qb vddl vssl vddh vssh core
XDRV q qb gate vddh vssh driver

.ends

.include core.spice
.include driver.spice
