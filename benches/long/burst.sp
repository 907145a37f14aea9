* rms_detector settling and envelope of rectified sine and 10% duty pulse bursts, long form

Vdd vdd 0 {vdd}
Vss vss 0 0
Vout out 0 {vout}
Vfeed feed 0 {vdd}
Ibias feed ibias {ibias}

* bursts
* The input is 0 A for five windows, then a burst of six windows, then 0 A for
* two more. The first run drives a sine burst and the second a pulse burst, by
* switching the sources' scale between runs. The sine burst starts and stops
* on zero crossings. The pulse edges take 0.1 us each, and the top is
* shortened by two thirds of an edge, so that the pulses' rms equals irms.
.param sine_on = 1
.param burst_start = 1m
.param burst_stop = 2.2m
Bsine feed in I = {sine_on * irms * sqrt(2)} * abs(sin(2 * pi * {fin} * time)) * (time >= {burst_start}) * (time < {burst_stop})
Ipulse feed in pulse(0 {(1 - sine_on) * irms / sqrt(0.1)} {burst_start} 0.1u 0.1u {0.1 / fin - 0.2u / 3} {1 / fin} {floor((burst_stop - burst_start) * fin + 0.5)})

xdut in out ibias vdd vss rms_detector

* island junctions
* rastercells.junctions writes these lines from the layouts' island tables.
.include ../island_junction.spice
Dxdut_x1_mi1 xdut.x1.mid vdd island_pw2dn area=110.27 pj=57.79
Dxdut_x1_mr1 xdut.x1.rmid vdd island_pw2dn area=110.27 pj=57.79
Dxdut_x2_mu xdut.x2.s2 vdd island_pw2dn area=32.87 pj=25.75
Dxdut_x2_ml2 xdut.x2.s2 vdd island_pw2dn area=32.87 pj=25.75
Dxdut_x2_mc xdut.x2.s2 vdd island_pw2dn area=32.87 pj=25.75
Dxdut_x2_ma xdut.x2.s1 vdd island_pw2dn area=32.87 pj=25.75
Dxdut_x2_ml1 xdut.x2.s1 vdd island_pw2dn area=32.87 pj=25.75
Dxdut_x3_mq1 xdut.x3.mid vdd island_pw2dn area=110.27 pj=57.79

.csparam irms = {irms}
.csparam fin = {fin}
.csparam burst_start = {burst_start}
.csparam burst_stop = {burst_stop}

.control
set num_threads=1
let window = 200u
let band = 10 ^ (1 / 20)
let period = 1 / fin
let reading_start = burst_stop - window
let run_end = burst_stop + 2 * window

* sine burst
tran 1u $&run_end

* output for the long form's plot, written into the run's folder
wrdata sine_output.txt i(Vout)

* burst's own reading over its last window
meas tran burst_charge integ i(Vout) from=$&reading_start to=$&burst_stop
let reading = burst_charge / window
let reading = reading * (reading gt 1e-15) + 1e-15 * (reading le 1e-15)
let sine_burst_gain_db = 20 * log10(reading / irms)
print sine_burst_gain_db

* settling
let output = i(Vout)
let during = (time ge burst_start) and (time le burst_stop)
let outside = ((output gt reading * band) or (output lt reading / band)) and during
let settle = (vecmax(outside * time) - burst_start) / window
let settle_sine_windows = settle * (settle gt 0)
print settle_sine_windows

* envelope at hundredths of a window after the start and the stop
foreach offset 025 050 100 150
  let to = burst_start + $offset / 100 * window
  let from = to - period
  meas tran charge integ i(Vout) from=$&from to=$&to
  let sine_rise_$offset = charge / period / reading
  print sine_rise_$offset
  let to = burst_stop + $offset / 100 * window
  let from = to - period
  meas tran charge integ i(Vout) from=$&from to=$&to
  let sine_fall_$offset = charge / period / reading
  print sine_fall_$offset
end

alterparam sine_on = 0
reset

* pulse burst
tran 1u $&run_end

* output for the long form's plot
wrdata pulse_output.txt i(Vout)

* burst's own reading over its last window
meas tran burst_charge integ i(Vout) from=$&reading_start to=$&burst_stop
let reading = burst_charge / window
let reading = reading * (reading gt 1e-15) + 1e-15 * (reading le 1e-15)
let pulse_burst_gain_db = 20 * log10(reading / irms)
print pulse_burst_gain_db

* settling
let output = i(Vout)
let during = (time ge burst_start) and (time le burst_stop)
let outside = ((output gt reading * band) or (output lt reading / band)) and during
let settle = (vecmax(outside * time) - burst_start) / window
let settle_pulse_windows = settle * (settle gt 0)
print settle_pulse_windows

* envelope at hundredths of a window after the start and the stop
foreach offset 025 050 100 150
  let to = burst_start + $offset / 100 * window
  let from = to - period
  meas tran charge integ i(Vout) from=$&from to=$&to
  let pulse_rise_$offset = charge / period / reading
  print pulse_rise_$offset
  let to = burst_stop + $offset / 100 * window
  let from = to - period
  meas tran charge integ i(Vout) from=$&from to=$&to
  let pulse_fall_$offset = charge / period / reading
  print pulse_fall_$offset
end
.endc
.end
