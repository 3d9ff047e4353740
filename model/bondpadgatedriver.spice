.subckt bondpadgatedriver in trim0 trim1 trim2 ibias gate vddl vssl vddh vssh
NMODEL in trim0 trim1 trim2 ibias gate vddl vssl vddh vssh gatemodel
.ends
