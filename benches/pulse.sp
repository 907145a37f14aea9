* rms_detector reading of a 10% duty pulse train against a rectified sine of equal rms

Vdd vdd 0 {vdd}
Vss vss 0 0
Vout out 0 {vout}
Vfeed feed 0 {vdd}
Ibias feed ibias {ibias}

* inputs
* The first run drives the pulse train and the second the rectified sine, by
* switching the two sources' scale between runs. The pulse edges take 0.1 us
* each, and the top is shortened by two thirds of an edge, so that the pulse
* train's rms equals irms.
.param pulse_on = 1
Ipulse feed in pulse(0 {pulse_on * irms / sqrt(0.1)} 0 0.1u 0.1u {0.1 / fin - 0.2u / 3} {1 / fin})
Bsine feed in I = {(1 - pulse_on) * irms * sqrt(2)} * abs(sin(2 * pi * {fin} * time))

xdut in out ibias vdd vss rms_detector

* island junctions
* rastercells.junctions writes these lines from the layouts' island tables.
.include island_junction.spice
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
let window = 200u

* A dead output would make the logarithm fail, so each reading is floored at
* 1 fA. The pulse train's gain is kept in a variable, because reset starts a
* new plot that does not hold the first run's vectors.

* pulse train
tran 1u 1.2m
meas tran charge integ i(Vout) from=1.0m to=1.2m
let reading = charge / window
let reading = reading * (reading gt 1e-15) + 1e-15 * (reading le 1e-15)
let pulse_gain_db = 20 * log10(reading / irms)
print pulse_gain_db
set pulse_gain = "$&pulse_gain_db"

* rectified sine of the same rms
alterparam pulse_on = 0
reset
tran 1u 1.2m
meas tran charge integ i(Vout) from=1.0m to=1.2m
let reading = charge / window
let reading = reading * (reading gt 1e-15) + 1e-15 * (reading le 1e-15)
let sine_gain_db = 20 * log10(reading / irms)
print sine_gain_db

* crest factor error
let crest_db = $pulse_gain - sine_gain_db
let crest_error_db = abs(crest_db)
print crest_db
print crest_error_db
.endc
.end
