* rms_detector reading of a full-wave rectified sine, long form

Vdd vdd 0 {vdd}
Vss vss 0 0
Vout out 0 {vout}
Vfeed feed 0 {vdd}
Ibias feed ibias {ibias}
Bin feed in I = {irms} * sqrt(2) * abs(sin(2 * pi * {fin} * time))
xdut in out ibias vdd vss rms_detector

* island junctions
* rastercells.junctions writes these lines from the layouts' island tables.
.include ../island_junction.spice
Dxdut_x1_mi1 xdut.x1.mid vdd island_pw2dn area=110.27 pj=57.79
Dxdut_x1_mr1 xdut.x1.rmid vdd island_pw2dn area=110.27 pj=57.79
Dxdut_x2_mu xdut.x2.s2 vdd island_pw2dn area=32.87 pj=25.75
Dxdut_x2_ml2 xdut.x2.s2 vdd island_pw2dn area=32.87 pj=25.75
Dxdut_x2_mc xdut.x2.s2 vdd island_pw2dn area=32.87 pj=25.75
Dxdut_x2_ma xdut.x2.s1 vdd island_pw2dn area=32.87 pj=25.75
Dxdut_x2_ml1 xdut.x2.s1 vdd island_pw2dn area=32.87 pj=25.75
Dxdut_x3_mq1 xdut.x3.mid vdd island_pw2dn area=110.27 pj=57.79

.csparam irms = {irms}

.control
set num_threads=1
tran 1u 1.2m

* reading over the sixth window
* The mean comes from the integral, because meas avg ran 0.5% high on a
* rectified sine sampled every microsecond.
meas tran charge integ i(Vout) from=1.0m to=1.2m
meas tran highest max i(Vout) from=1.0m to=1.2m
meas tran lowest min i(Vout) from=1.0m to=1.2m
meas tran vdd_charge integ i(Vdd) from=1.0m to=1.2m

* A dead output would make the logarithm fail, so floor it at 1 fA.
let reading = charge / 200u
let reading = reading * (reading gt 1e-15) + 1e-15 * (reading le 1e-15)
let gain_db = 20 * log10(reading / irms)
let error_db = abs(gain_db)
let supply_ua = (-vdd_charge / 200u + @Ibias[dc]) * 1e6
let ripple_pct = (highest - lowest) / reading * 100
print error_db
print gain_db
print supply_ua
print ripple_pct
.endc
.end
