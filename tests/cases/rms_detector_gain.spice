* an rms_detector that gives OUT gain times its input current and draws a
* fixed current from VDD, for testing the dc bench's measures
.subckt rms_detector IN OUT IBIAS VDD VSS gain=1 supply=1u
Vsense IN VSS 0
Fout VDD OUT Vsense {gain}
Rbias IBIAS VSS 1meg
Isupply VDD VSS {supply}
.ends rms_detector
