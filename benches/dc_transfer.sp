* rms_detector static transfer at one DC input current

Vdd vdd 0 {vdd}
Vss vss 0 0
Vout out 0 {vout}
Ibias feed ibias {ibias}
Vfeed feed 0 {vdd}
Iin feed in {idc}

* The deck wires the three cells as the detector's schematic does, so that
* signoff simulates their extracted netlists until the detector has a layout
* of its own. A unit test holds the two wirings equal.
x1 in ref vss vdd vss log_square
x2 in filtered shifted ibias vdd vss lowpass2
x3 filtered shifted out vdd vss root_exp

* island junctions
* rastercells.junctions writes these lines from the layouts' island tables.
.include island_junction.spice
Dx1_mi1 x1.mid vdd island_pw2dn area=110.27 pj=57.79
Dx1_mr1 x1.rmid vdd island_pw2dn area=110.27 pj=57.79
Dx2_mu x2.s2 vdd island_pw2dn area=32.87 pj=25.75
Dx2_ml2 x2.s2 vdd island_pw2dn area=32.87 pj=25.75
Dx2_mc x2.s2 vdd island_pw2dn area=32.87 pj=25.75
Dx2_ma x2.s1 vdd island_pw2dn area=32.87 pj=25.75
Dx2_ml1 x2.s1 vdd island_pw2dn area=32.87 pj=25.75
Dx3_mq1 x3.mid vdd island_pw2dn area=110.27 pj=57.79

.control
set num_threads=1
op

* A dead output would make the logarithm fail, so floor it at 1 fA.
let reading = i(Vout)
let reading = reading * (reading gt 1e-15) + 1e-15 * (reading le 1e-15)
let input = @Iin[dc]
let dc_gain_db = 20 * log10(reading / input)
let dc_error_db = abs(dc_gain_db)
let supply_ua = (-i(Vdd) + @Ibias[dc]) * 1e6
print dc_error_db
print dc_gain_db
print supply_ua
.endc
.end
