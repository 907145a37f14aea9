* mirror_pfet_g5v0d10v5_w5_l2_f2_1x4 output against four times the reference

* The mirror runs twice at 100 nA, once with its output held at the
* reference's own voltage through a unity-gain copy, so that only the sizes and
* the wiring set the ratio, and once with the output at mid-supply.

* output at the reference's voltage
Vsource_equal source_equal 0 {vdd}
Iref_equal d1_equal 0 100n
Vout_equal d2_equal copy_equal 0
Ecopy_equal copy_equal 0 d1_equal 0 1
xequal d1_equal d2_equal source_equal mirror_pfet_g5v0d10v5_w5_l2_f2_1x4

* output at mid-supply
Vsource_mid source_mid 0 {vdd}
Iref_mid d1_mid 0 100n
Vout_mid d2_mid 0 {vdd / 2}
xmid d1_mid d2_mid source_mid mirror_pfet_g5v0d10v5_w5_l2_f2_1x4

.control
set num_threads=1
op

let ratio_error = abs(100 * (i(Vout_equal) / 100n / 4 - 1))
let ratio_mid_error = abs(100 * (i(Vout_mid) / 100n / 4 - 1))
print ratio_error
print ratio_mid_error
.endc
.end
