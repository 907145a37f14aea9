* mirror_lowpass2_bias outputs against IBIAS/16 and IBIAS/8

* The mirror runs twice with 100 nA into its reference, once with every output
* held at the reference's own voltage through unity-gain copies, so that only
* the sizes and the wiring set the ratios, and once with them at mid-supply.

* outputs at the reference's voltage
Vsource_equal source_equal 0 0
Vsupply_equal supply_equal 0 {vdd}
Iref_equal supply_equal d1_equal 100n
Vlevel_equal d2_equal level_equal 0
Elevel_equal level_equal 0 d1_equal 0 1
Vcopy_equal d3_equal copy_equal 0
Ecopy_equal copy_equal 0 d1_equal 0 1
Vshift_equal d4_equal shift_equal 0
Eshift_equal shift_equal 0 d1_equal 0 1
Vtail_equal d5_equal tail_equal 0
Etail_equal tail_equal 0 d1_equal 0 1
Vsecond_equal d6_equal second_equal 0
Esecond_equal second_equal 0 d1_equal 0 1
xequal d1_equal d2_equal d3_equal d4_equal d5_equal d6_equal source_equal mirror_lowpass2_bias

* outputs at mid-supply
Vsource_mid source_mid 0 0
Vsupply_mid supply_mid 0 {vdd}
Iref_mid supply_mid d1_mid 100n
Vlevel_mid d2_mid 0 {vdd / 2}
Vcopy_mid d3_mid 0 {vdd / 2}
Vshift_mid d4_mid 0 {vdd / 2}
Vtail_mid d5_mid 0 {vdd / 2}
Vsecond_mid d6_mid 0 {vdd / 2}
xmid d1_mid d2_mid d3_mid d4_mid d5_mid d6_mid source_mid mirror_lowpass2_bias

.control
set num_threads=1
op

* The outputs pull their current out of the holding sources, which ngspice
* counts as negative.
let level_error = abs(100 * (-i(Vlevel_equal) * 16 / 100n - 1))
let copy_bias_error = abs(100 * (-i(Vcopy_equal) * 16 / 100n - 1))
let shift_bias_error = abs(100 * (-i(Vshift_equal) * 16 / 100n - 1))
let tail_error = abs(100 * (-i(Vtail_equal) * 8 / 100n - 1))
let second_tail_error = abs(100 * (-i(Vsecond_equal) * 16 / 100n - 1))
let level_mid_error = abs(100 * (-i(Vlevel_mid) * 16 / 100n - 1))
let tail_mid_error = abs(100 * (-i(Vtail_mid) * 8 / 100n - 1))
print level_error
print copy_bias_error
print shift_bias_error
print tail_error
print second_tail_error
print level_mid_error
print tail_mid_error
.endc
.end
