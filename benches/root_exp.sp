* root_exp exponent and gain against a matched stack

Vdd vdd 0 {vdd}
Vss vss 0 0
Vout out 0 {vout}
Iin vdd in 10n
XS1 in in smid smid sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 m=3
XS2 smid smid 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 m=3
xdut in out vdd vss root_exp

.control
set num_threads=1
dc Iin 5n 1.2u 1n

* input level and one junction's drop of the matched stack
meas dc in_low find v(in) at=10n
meas dc in_high find v(in) at=1u
meas dc mid_low find v(smid) at=10n
meas dc mid_high find v(smid) at=1u
meas dc out_low find i(Vout) at=10n
meas dc out_high find i(Vout) at=1u
meas dc out_reference find i(Vout) at=100n

* A dead output would make the logarithms fail, so floor it at 1 fA.
let out_low = out_low * (out_low gt 1e-15) + 1e-15 * (out_low le 1e-15)
let out_high = out_high * (out_high gt 1e-15) + 1e-15 * (out_high le 1e-15)
let out_reference = out_reference * (out_reference gt 1e-15) + 1e-15 * (out_reference le 1e-15)

let junction = (mid_high - mid_low) / ln(100)
let exponent = ln(out_high / out_low) * junction / (in_high - in_low)
let gain_db = 20 * log10(out_reference / 100n)
print exponent
print gain_db
print junction
.endc
.end
