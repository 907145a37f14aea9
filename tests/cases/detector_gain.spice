* the detector's three cells as stand-ins for testing the dc bench's
* measures: IN takes the input current through 1 Mohm, lowpass2 copies IN to
* its OUT, and root_exp gives OUT gain times the input current and draws a
* fixed current from VDD
.subckt log_square IN REF IBIAS VDD VSS
Rin IN VSS 1meg
.ends log_square
.subckt lowpass2 IN OUT SHIFTED IBIAS VDD VSS
Ecopy OUT VSS IN VSS 1
Rbias IBIAS VSS 1meg
Rshifted SHIFTED VSS 1meg
.ends lowpass2
.subckt root_exp IN CASCODE OUT VDD VSS gain=1 supply=1u
Gout VDD OUT IN VSS {gain / 1meg}
Isupply VDD VSS {supply}
.ends root_exp
