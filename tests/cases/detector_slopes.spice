* the detector's three cells as stand-ins for testing the exponent bench's
* measures: log_square's input is a stack of two ideal junctions of emission
* coefficient n, and the other two cells only close the loop
.subckt log_square IN REF IBIAS VDD VSS n=2.2
Dupper IN MID junction
Dlower MID VSS junction
.model junction D(IS=1e-15 N={n})
.ends log_square
.subckt lowpass2 IN OUT SHIFTED IBIAS VDD VSS
Rbias IBIAS VSS 1meg
Rout OUT VSS 1meg
Rshifted SHIFTED VSS 1meg
.ends lowpass2
.subckt root_exp IN CASCODE OUT VDD VSS
Rout OUT VSS 1meg
.ends root_exp
