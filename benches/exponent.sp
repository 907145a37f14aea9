* rms_detector squaring exponent, the log stack's slope factor against the filter's

Vdd vdd 0 {vdd}
Vss vss 0 0
Vout out 0 {vout}
Vfeed feed 0 {vdd}
Ibias feed ibias {ibias}
Iin feed in 100n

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

Bthermal ut 0 V = 8.617333e-5 * (temper + 273.15)

* A body-tied device of the filter devices' size, with its drain at VDD like
* MU's, gives n_f. The source that feeds its gate is made to equal its drain
* current, so the gate finds the voltage for each test current. It sits outside
* the detector, so that the filter's devices and the stack never share a unit.
Itest 0 gate 6.25n
Bfollow gate 0 I = i(Vdrain)
Vdrain vdd drain 0
XFILTER drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 m=1

.control
set num_threads=1

* stack slope factor from 10 nA to 300 nA, half of the log node's slope
dc Iin 10n 300n 10n
meas dc in_low find v(in) at=10n
meas dc in_high find v(in) at=300n
meas dc ut find v(ut) at=10n
let stack_n = (in_high - in_low) / (2 * ut * ln(30))

* filter device's slope factor from I0/2 to 2·I0
let i0 = @Ibias[dc] / 16
let test_low = i0 / 2
let test_high = i0 * 2
let test_step = i0 / 10
dc Itest $&test_low $&test_high $&test_step

* The slope takes the first and last points with the currents that the
* device carried there, so a sweep that rounding cuts short stays right.
let gate_voltage = v(gate)
let drain_current = i(Vdrain)
let last = length(gate_voltage) - 1
let gate_low = gate_voltage[0]
let gate_high = gate_voltage[last]
let filter_n = (gate_high - gate_low) / (dc1.ut * ln(drain_current[last] / drain_current[0]))

let exponent = 2 * dc1.stack_n / filter_n
let stack_n = dc1.stack_n
print stack_n
print filter_n
print exponent
.endc
.end
