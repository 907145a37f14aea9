* rms_detector as a second-order lowpass of natural frequency omega in rad/s
* and quality factor quality, for testing the settling and envelope measures
* of the burst deck. The input current drives 1 Mohm beside a series LC, and
* OUT gives gain times the current that the capacitor's voltage stands for.
.subckt rms_detector IN OUT IBIAS VDD VSS gain=1 omega=20k quality=2
Vsense IN VSS 0
Fdrive VSS drive Vsense 1
Rdrive drive VSS 1meg
Lstate drive state {quality * 1meg / omega}
Cstate state VSS {1 / (quality * omega * 1meg)}
Gout VDD OUT state VSS {gain / 1meg}
Rbias IBIAS VSS 1meg
.ends rms_detector
