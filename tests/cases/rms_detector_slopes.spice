* an rms_detector whose IN is a stack of two ideal junctions of emission
* coefficient n, for testing the exponent bench's measures
.subckt rms_detector IN OUT IBIAS VDD VSS n=2.2
Dupper IN MID junction
Dlower MID VSS junction
.model junction D(IS=1e-15 N={n})
Rbias IBIAS VSS 1meg
Rout OUT VSS 1meg
.ends rms_detector
