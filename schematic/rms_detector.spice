* rms_detector: log_square, lowpass2 and root_exp in one translinear loop

.subckt rms_detector IN OUT IBIAS VDD VSS

* log_square's reference stack has no part in the reading. Its bias input is
* tied to VSS, so that it draws nothing and lowpass2's bias diode takes all of
* IBIAS.
x1 IN REF VSS VDD VSS log_square
x2 IN FILTERED SHIFTED IBIAS VDD VSS lowpass2
x3 FILTERED SHIFTED OUT VDD VSS root_exp

.ends rms_detector
