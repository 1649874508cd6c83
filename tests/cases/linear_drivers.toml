# Linear drivers of `varcx reduce` and its linear ngspice reference: the case of finding R1 of
# the design review (victim driver 2 kohm, aggressors 1 kohm)
[victim]
resistance_ohm = 2000.0
hold_ohm = 2000.0
ramp_ps = 20.0

[aggressor]
resistance_ohm = 1000.0
ramp_ps = 20.0
