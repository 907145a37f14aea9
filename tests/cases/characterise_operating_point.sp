* nfet_g5v0d10v5 diode-connected at 10 nA and 1% either side, for the slope factor and gm/Id
* kit at the corner, as signoff composes it, written in by the runner
KIT
.temp TEMPERATURE
.option gmin=1e-18 reltol=1e-7 vntol=1e-10 abstol=1e-18

Ilow 0 low 9.9n
Imiddle 0 middle 10n
Ihigh 0 high 10.1n
xlow low low 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=WIDTH l=LENGTH
xmiddle middle middle 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=WIDTH l=LENGTH
xhigh high high 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=WIDTH l=LENGTH

.control
set num_threads=1
set numdgt=10
op
let low_a = @Ilow[dc]
let middle_a = @Imiddle[dc]
let high_a = @Ihigh[dc]
let low_v = v(low)
let high_v = v(high)
let gm = @m.xmiddle.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds = @m.xmiddle.msky130_fd_pr__nfet_g5v0d10v5[gds]
let id = @m.xmiddle.msky130_fd_pr__nfet_g5v0d10v5[id]
print low_a
print middle_a
print high_a
print low_v
print high_v
print gm
print gds
print id
.endc
.end
