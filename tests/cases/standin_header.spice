* stand-in header: no kit models, the corner lines that a bench reads
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
.param standin_dvbe=0 standin_supply=0.2
