* island junction cases: the detector's schematic under xdut

Vdd vdd 0 3.3
Vss vss 0 0
Vout out 0 1.65
Iin vdd in 10n
Ibias vdd ibias 100n
xdut in out ibias vdd vss rms_detector

.control
op
.endc
.end
