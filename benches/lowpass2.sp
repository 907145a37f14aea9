* lowpass2 corner frequency and quality factor

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vin in 0 dc 1.4 ac 1
xdut in out shifted ibias vdd vss lowpass2
Bthermal ut 0 V = 8.617333e-5 * (temper + 273.15)

* A body-tied device of the filter devices' size gives the slope factor n. It
* sits outside the cell, so that a filter whose devices lost their body ties
* cannot take its own n with it.
Islope vdd slope 6.25n
XSLOPE slope slope 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 m=1

* A copy of log_square's stack gives the lowest and highest IN that the
* detector gives at this corner, at 10 nA and 300 nA.
Istack vdd stack 10n
XL1 stack stack lmid lmid sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13
XL2 lmid lmid 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13

* MiM units of the filter's size and counts, each measured by its own AC current
Vplate1 plate1 0 dc 0 ac 1
XC1 plate1 0 sky130_fd_pr__cap_mim_m3_1 W=15.805 L=15.805 m=6
Vplate2 plate2 0 dc 0 ac 1
XC2 plate2 0 sky130_fd_pr__cap_mim_m3_1 W=15.805 L=15.805 m=23

.control
set num_threads=1

* DC level of OUT against IN, and I0
op
let offset_mv = (v(out) - v(in)) * 1000
let ibias_value = @Ibias[dc]
let i0 = ibias_value / 16

* slope factor from 3 nA to 12 nA, around I0
dc Islope 3n 12n 0.25n
meas dc slope_low find v(slope) at=3n
meas dc slope_high find v(slope) at=12n
meas dc ut find v(ut) at=3n
let n = (slope_high - slope_low) / (ut * ln(4))

* DC level of OUT against IN over the detector's range of IN
dc Istack 10n 300n 10n
meas dc in_lowest find v(stack) at=10n
meas dc in_highest find v(stack) at=300n
* The sweep stops half a step past the top, so that rounding keeps its last point.
let in_step = (in_highest - in_lowest) / 40
let in_stop = in_highest + in_step / 2
dc Vin $&in_lowest $&in_stop $&in_step
let offset = v(out) - v(in)
let offset_highest = vecmax(offset)
let offset_lowest = vecmin(offset)
let offset_worst = offset_highest * (offset_highest ge -offset_lowest) + offset_lowest * (offset_highest lt -offset_lowest)

* response from IN to OUT
ac dec 50 1 1g
let response = v(out) / v(in)
let phase = cph(response)
let gain = abs(response) / abs(response[0])
meas ac corner_hz when phase=-1.5707963
meas ac q find gain when phase=-1.5707963
let omega0 = 2 * pi * corner_hz

* capacitors at this corner
let plate1_f = abs(imag(i(Vplate1))) / (2 * pi * frequency)
let plate2_f = abs(imag(i(Vplate2))) / (2 * pi * frequency)
meas ac c1 find plate1_f at=1k
meas ac c2 find plate2_f at=1k

* The sizing's estimate of each node's island and wiring capacitance adds to
* the MiM capacitance in the filter's ω0.
let c1_node = c1 + 247.2f
let c2_node = c2 + 390.7f
let omega0_design = op1.i0 / (dc1.n * dc1.ut * sqrt(c1_node * c2_node))
let omega0_ratio = omega0 / omega0_design
let n = dc1.n
let offset_mv = op1.offset_mv

* The offset reaches the reading halved by root_exp's stack, whose n is
* matched to the filter's.
let offset_worst_mv = dc3.offset_worst * 1000
let offset_db = abs(dc3.offset_worst) * 20 / ln(10) / (2 * dc1.n * dc1.ut)
let in_lowest = dc2.in_lowest
let in_highest = dc2.in_highest
print omega0
print omega0_design
print omega0_ratio
print q
print n
print c1
print c2
print offset_mv
print offset_worst_mv
print offset_db
print in_lowest
print in_highest
.endc
.end
