* rms_detector as a first-order lowpass of time constant tau, for testing the
* settling and envelope measures of the burst deck. OUT gives gain times the
* input current through the lowpass.
.subckt rms_detector IN OUT IBIAS VDD VSS gain=1 tau=40u
Vsense IN VSS 0
Fstate VSS state Vsense 1
Rstate state VSS 1meg
Cstate state VSS {tau / 1meg}
Gout VDD OUT state VSS {gain / 1meg}
Rbias IBIAS VSS 1meg
.ends rms_detector
