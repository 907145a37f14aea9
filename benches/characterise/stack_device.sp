* diode-connected body-tied nfet_g5v0d10v5 of the log stacks
.lib CORNER_LIBRARY CORNER
.temp TEMPERATURE
.option reltol=1e-6 abstol=1e-16

Idiode 0 gate 1n
Xdevice gate gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 m=6
Bthermal ut 0 V = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1
foreach current 3e-9 3e-8 1.2e-7 1.2e-6 3e-6
  alter Idiode dc = $current
  op
  echo "vgs $current" $&v(gate)
end
echo "ut" $&v(ut)
.endc
.end
