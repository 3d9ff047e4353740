.subckt bondpadgatedriver in trim0 trim1 trim2 ibias gate vddl vssl vddh vssh

XCORE in trim0 trim1 trim2 ibias q qb vddl vssl vddh vssh core
XUV ok vddh vssh uvlo
XDRV q qb ok gate vddh vssh driver

.ends

.include core.spice
.include driver.spice
.include uvlo.spice
