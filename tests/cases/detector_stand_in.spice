* rms_detector as a stand-in for testing the measures of the decks that hold
* it: IN sinks the input current through a 0 V source, OUT gives gain times
* that current with no averaging, IBIAS takes its current through 1 Mohm, and
* VDD feeds the output and a fixed current
.subckt rms_detector IN OUT IBIAS VDD VSS gain=1 supply=1u
Vsense IN VSS 0
Fout VDD OUT Vsense {gain}
Rbias IBIAS VSS 1meg
Isupply VDD VSS {supply}
.ends rms_detector
