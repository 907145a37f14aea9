* behavioural biquad with the ports of lowpass2, for testing the bench's
* measures: H = omega^2 / (s^2 + s omega / quality + omega^2) from IN to OUT,
* with OUT offset at DC by offset plus slope times the volts of IN above 1 V
.subckt lowpass2 IN OUT SHIFTED IBIAS VDD VSS omega=17320.5 quality=0.57735 offset=0 slope=0
Rbias IBIAS VSS 1meg
Rshifted SHIFTED VSS 1meg
Bstate VSS OUT I = {omega} * 1n * v(Y, VSS)
Cstate OUT VSS 1n
Bslope VSS Y I = {omega} * 1n * (v(IN, VSS) + {offset} + {slope} * (v(IN, VSS) - 1) - v(OUT, VSS)) - {omega / quality} * 1n * v(Y, VSS)
Cslope Y VSS 1n
.ends lowpass2
