* log_square stack slope and reference crossing

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Iin vdd in 1n
xdut in ref ibias vdd vss log_square
Bthermal ut 0 V = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1
dc Iin 1n 1.3u 1n

* slopes against ln Iin
meas dc in_low find v(in) at=3n
meas dc in_high find v(in) at=1.2u
meas dc mid_low find v(xdut.mid) at=3n
meas dc mid_decade find v(xdut.mid) at=30n
meas dc mid_top find v(xdut.mid) at=120n
meas dc mid_high find v(xdut.mid) at=1.2u
let slope_ratio = (in_high - in_low) / (mid_high - mid_low)
print slope_ratio

* slope factor of one junction, bottom and top decades
meas dc ut find v(ut) at=3n
let junction_n = (mid_decade - mid_low) / (ut * ln(10))
let junction_n_top = (mid_high - mid_top) / (ut * ln(10))
let n_change_pct = abs(junction_n_top / junction_n - 1) * 100
print junction_n
print junction_n_top
print n_change_pct

* reference stack against IBIAS
meas dc in_cross when v(in)=v(ref)
let ref_error_db = abs(20 * log10(in_cross / @Ibias[dc]))
print ref_error_db
.endc
.end
