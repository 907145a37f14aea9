* nfet_g5v0d10v5 diode-connected at 10 nA, its node capacitance from a charge step
* kit at the corner, as signoff composes it, written in by the runner
KIT
.temp TEMPERATURE
.option gmin=1e-18 reltol=1e-7 vntol=1e-10 abstol=1e-18

* The pulse puts peak * (width + rise) on the node within 0.22 ns, which is
* short beside the node's time constant of about 80 ns at 10 nA.
.param peak=100n rise=10p width=200p
.csparam charge={peak * (width + rise)}
Ibias 0 gate 10n
Ipulse 0 gate pulse(0 {peak} 100p {rise} {rise} {width} 1)
xdevice gate gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=WIDTH l=LENGTH

.control
set num_threads=1
set numdgt=10
tran 1p 400p 0 1p
meas tran before find v(gate) at=100p
meas tran after find v(gate) at=320p
let cgg_charge_f = charge / (after - before)
print cgg_charge_f
.endc
.end
