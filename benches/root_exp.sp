* root_exp exponent and gain against a matched stack

Vdd vdd 0 {vdd}
Vss vss 0 0
Vout out 0 {vout}
Vfeed feed 0 {vdd}
Iin feed in 10n
XS1 in in smid smid sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13
XS2 smid smid 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13
xdut in cascode out vdd vss root_exp

* CASCODE as lowpass2 gives it, a pfet diode of MD1's size above IN at I0. A
* buffer carries the diode's current, so that it stays out of the stack.
Ebuffer base 0 in 0 1
Ishift feed cascode {ibias / 16}
XSHIFT base base cascode vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1

.control
set num_threads=1
dc Iin 10n 1.01u 10n

* input level and one junction's drop of the matched stack
meas dc in_low find v(in) at=10n
meas dc in_high find v(in) at=1u
meas dc mid_low find v(smid) at=10n
meas dc mid_high find v(smid) at=1u
meas dc out_low find i(Vout) at=10n
meas dc out_high find i(Vout) at=1u
meas dc out_30n find i(Vout) at=30n
meas dc out_100n find i(Vout) at=100n
meas dc out_300n find i(Vout) at=300n

* A dead output would make the logarithms fail, so floor it at 1 fA.
let out_low = out_low * (out_low gt 1e-15) + 1e-15 * (out_low le 1e-15)
let out_high = out_high * (out_high gt 1e-15) + 1e-15 * (out_high le 1e-15)
let out_30n = out_30n * (out_30n gt 1e-15) + 1e-15 * (out_30n le 1e-15)
let out_100n = out_100n * (out_100n gt 1e-15) + 1e-15 * (out_100n le 1e-15)
let out_300n = out_300n * (out_300n gt 1e-15) + 1e-15 * (out_300n le 1e-15)

let junction = (mid_high - mid_low) / ln(100)
let exponent = ln(out_high / out_low) * junction / (in_high - in_low)

* gain at each level, and the one farthest from 0 dB with its sign
let gain_10n_db = 20 * log10(out_low / 10n)
let gain_30n_db = 20 * log10(out_30n / 30n)
let gain_100n_db = 20 * log10(out_100n / 100n)
let gain_300n_db = 20 * log10(out_300n / 300n)
let gains = vector(4)
let gains[0] = gain_10n_db
let gains[1] = gain_30n_db
let gains[2] = gain_100n_db
let gains[3] = gain_300n_db
let highest = vecmax(gains)
let lowest = vecmin(gains)
let gain_db = highest * (highest ge -lowest) + lowest * (highest lt -lowest)
print exponent
print gain_db
print gain_10n_db
print gain_300n_db
print junction
.endc
.end
