* behavioural biquad with the ports of lowpass2, for testing the bench's
* measures: H = omega^2 / (s^2 + s omega / quality + omega^2) from IN to OUT
.subckt lowpass2 IN OUT IBIAS VDD VSS omega=17320.5 quality=0.57735
Rbias IBIAS VSS 1meg
Bstate VSS OUT I = {omega} * 1n * v(Y, VSS)
Cstate OUT VSS 1n
Bslope VSS Y I = {omega} * 1n * (v(IN, VSS) - v(OUT, VSS)) - {omega / quality} * 1n * v(Y, VSS)
Cslope Y VSS 1n
.ends lowpass2
