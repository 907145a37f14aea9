* nfet_g5v0d10v5_w5_l1_f4_tap drain current against the kit device

* The source sits 0.5 V above the body, so that a body tied to the source
* after extraction moves the current.
Vbody body 0 0
Vsource source 0 0.5
Vweak_gate weak_gate 0 {0.5 + 0.85}
Vstrong_gate strong_gate 0 {vdd}

* weak inversion, about 100 nA a finger
Vweak_dut weak_dut 0 {0.5 + 1.65}
Vweak_ref weak_ref 0 {0.5 + 1.65}
xweak_dut weak_dut weak_gate source body nfet_g5v0d10v5_w5_l1_f4_tap
xweak_ref weak_ref weak_gate source body sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 m=4

* strong inversion
Vstrong_dut strong_dut 0 {0.5 + 1.65}
Vstrong_ref strong_ref 0 {0.5 + 1.65}
xstrong_dut strong_dut strong_gate source body nfet_g5v0d10v5_w5_l1_f4_tap
xstrong_ref strong_ref strong_gate source body sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 m=4

.control
set num_threads=1
op

let weak_current_na = -i(Vweak_ref) * 1e9
let strong_current_ua = -i(Vstrong_ref) * 1e6
let weak_error = abs(100 * (i(Vweak_dut) - i(Vweak_ref)) / i(Vweak_ref))
let strong_error = abs(100 * (i(Vstrong_dut) - i(Vstrong_ref)) / i(Vstrong_ref))
print weak_current_na
print strong_current_ua
print weak_error
print strong_error
.endc
.end
