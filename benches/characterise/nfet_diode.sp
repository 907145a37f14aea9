* nfet_g5v0d10v5 diode-connected with its body on its source, at a forced current
* kit at the corner, as signoff composes it, written in by the runner
KIT
.temp TEMPERATURE

* ngspice puts gmin across every junction. At its default of 1 pS that takes a
* few percent of a 10 pA forced current away from the channel, so we lower it.
* We also tighten the convergence limits. At the defaults the sweep and the
* operating point disagreed by up to 0.2 mV, which spoils a derivative taken
* over steps of about 1 mV.
.option gmin=1e-18 reltol=1e-7 vntol=1e-10 abstol=1e-18

* The B-source forces 10^v(log_current) A for the sweep. Iforce takes the exact
* currents of the table for the operating points and the AC analysis, while
* Vlog rests at -30, or 1e-30 A.
Vlog log_current 0 -30
Bforce 0 gate I = pwr(10, v(log_current))
Iforce 0 gate dc 0
Iac 0 gate dc 0 ac 1
xdevice gate gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=WIDTH l=LENGTH

.control
set num_threads=1
set nobreak
set width=200
set numdgt=10

* sweep
dc Vlog SWEEP_START SWEEP_STOP SWEEP_STEP
print v(log_current) v(gate)

* operating point and capacitance at each current of the table. With 1 A of
* AC current into the gate, the node's admittance is 1 / v(gate).
set curplot = new
set table = $curplot
compose current_a values CURRENTS
let vgs_v = current_a * 0
let cgg_f = current_a * 0
set point = 0
foreach current CURRENTS
  alter Iforce dc = $current
  op
  let {$table}.vgs_v[$point] = v(gate)
  ac lin 1 FREQUENCY FREQUENCY
  let {$table}.cgg_f[$point] = imag(1 / v(gate)) / (2 * pi * real(frequency))
  let next = $point + 1
  set point = "$&next"
end
setplot $table
print current_a vgs_v cgg_f
.endc
.end
