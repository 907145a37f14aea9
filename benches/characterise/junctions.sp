* drain junctions of the thick-oxide devices, the p-well to deep n-well junction, and an off nfet
* kit at the corner, as signoff composes it, written in by the runner
KIT
.temp TEMPERATURE

* Each figure is the difference of two junctions that differ only in area, or
* only in perimeter, divided by the difference in size. Whatever does not scale
* with the junction drops out, such as the drain current at the gate edge,
* BSIM4's own 1e-14 A for a drain without area, and gmin. BSIM4 takes the gate
* width off pd, so the perimeter pairs start far beyond the 10 um gate. We lower
* gmin all the same, so that at -40 C the part common to a pair stays small
* beside the difference.
.option gmin=1e-18
.param small=1e6 large=1e8
.csparam small={small}
.csparam large={large}
Vhigh high 0 3.3

* nfet_g5v0d10v5 drain, n+ to p-well, read at the body
Vnfet_area_small nfet_area_small 0 0
Vnfet_area_large nfet_area_large 0 0
Vnfet_perimeter_small nfet_perimeter_small 0 0
Vnfet_perimeter_large nfet_perimeter_large 0 0
xnfet_area_small high 0 0 nfet_area_small sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad={small} pd=0
xnfet_area_large high 0 0 nfet_area_large sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad={large} pd=0
xnfet_perimeter_small high 0 0 nfet_perimeter_small sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=0 pd={small}
xnfet_perimeter_large high 0 0 nfet_perimeter_large sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=0 pd={large}

* pfet_g5v0d10v5 drain, p+ to n-well, read at the body
Vpfet_area_small pfet_area_small 0 3.3
Vpfet_area_large pfet_area_large 0 3.3
Vpfet_perimeter_small pfet_perimeter_small 0 3.3
Vpfet_perimeter_large pfet_perimeter_large 0 3.3
xpfet_area_small 0 high high pfet_area_small sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad={small} pd=0
xpfet_area_large 0 high high pfet_area_large sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad={large} pd=0
xpfet_perimeter_small 0 high high pfet_perimeter_small sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=0 pd={small}
xpfet_perimeter_large 0 high high pfet_perimeter_large sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=0 pd={large}

* p-well to deep n-well at 3.3 V, read at the p-well. ngspice drops a kit
* diode of zero area, so the perimeter pair keeps 1 um2 each.
Vpw2dn_area_small pw2dn_area_small 0 0
Vpw2dn_area_large pw2dn_area_large 0 0
Vpw2dn_perimeter_small pw2dn_perimeter_small 0 0
Vpw2dn_perimeter_large pw2dn_perimeter_large 0 0
xpw2dn_area_small pw2dn_area_small high sky130_fd_pr__model__parasitic__diode_pw2dn area={small} perim=0
xpw2dn_area_large pw2dn_area_large high sky130_fd_pr__model__parasitic__diode_pw2dn area={large} perim=0
xpw2dn_perimeter_small pw2dn_perimeter_small high sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim={small}
xpw2dn_perimeter_large pw2dn_perimeter_large high sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim={large}

* p-well to deep n-well capacitance at 1.0 V and 2.5 V
Vdnw_1v0 dnw_1v0 0 1.0
Vdnw_2v5 dnw_2v5 0 2.5
Vcap_1v0_area_small cap_1v0_area_small 0 0 ac 1
Vcap_1v0_area_large cap_1v0_area_large 0 0 ac 1
Vcap_1v0_perimeter_small cap_1v0_perimeter_small 0 0 ac 1
Vcap_1v0_perimeter_large cap_1v0_perimeter_large 0 0 ac 1
Vcap_2v5_area_small cap_2v5_area_small 0 0 ac 1
Vcap_2v5_area_large cap_2v5_area_large 0 0 ac 1
Vcap_2v5_perimeter_small cap_2v5_perimeter_small 0 0 ac 1
Vcap_2v5_perimeter_large cap_2v5_perimeter_large 0 0 ac 1
xcap_1v0_area_small cap_1v0_area_small dnw_1v0 sky130_fd_pr__model__parasitic__diode_pw2dn area={small} perim=0
xcap_1v0_area_large cap_1v0_area_large dnw_1v0 sky130_fd_pr__model__parasitic__diode_pw2dn area={large} perim=0
xcap_1v0_perimeter_small cap_1v0_perimeter_small dnw_1v0 sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim={small}
xcap_1v0_perimeter_large cap_1v0_perimeter_large dnw_1v0 sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim={large}
xcap_2v5_area_small cap_2v5_area_small dnw_2v5 sky130_fd_pr__model__parasitic__diode_pw2dn area={small} perim=0
xcap_2v5_area_large cap_2v5_area_large dnw_2v5 sky130_fd_pr__model__parasitic__diode_pw2dn area={large} perim=0
xcap_2v5_perimeter_small cap_2v5_perimeter_small dnw_2v5 sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim={small}
xcap_2v5_perimeter_large cap_2v5_perimeter_large dnw_2v5 sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim={large}

* nfet_g5v0d10v5 off at 3.3 V, read at its source so that its drain junction
* stays out
Voff_source off_source 0 0
xoff high 0 off_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1

.control
set num_threads=1
set numdgt=10

* leakage, each positive for a reverse-biased junction
op
let nfet_drain_a_per_um2 = (i(Vnfet_area_large) - i(Vnfet_area_small)) / (large - small)
let nfet_drain_a_per_um = (i(Vnfet_perimeter_large) - i(Vnfet_perimeter_small)) / (large - small)
let pfet_drain_a_per_um2 = -(i(Vpfet_area_large) - i(Vpfet_area_small)) / (large - small)
let pfet_drain_a_per_um = -(i(Vpfet_perimeter_large) - i(Vpfet_perimeter_small)) / (large - small)
let pw2dn_a_per_um2 = (i(Vpw2dn_area_large) - i(Vpw2dn_area_small)) / (large - small)
let pw2dn_a_per_um = (i(Vpw2dn_perimeter_large) - i(Vpw2dn_perimeter_small)) / (large - small)
let nfet_off_current_a = i(Voff_source)
print nfet_drain_a_per_um2
print nfet_drain_a_per_um
print pfet_drain_a_per_um2
print pfet_drain_a_per_um
print pw2dn_a_per_um2
print pw2dn_a_per_um
print nfet_off_current_a

* capacitance
ac lin 1 100k 100k
let scale = -1 / (2 * pi * real(frequency) * (large - small))
let pw2dn_1v0_f_per_um2 = imag(i(Vcap_1v0_area_large) - i(Vcap_1v0_area_small)) * scale
let pw2dn_1v0_f_per_um = imag(i(Vcap_1v0_perimeter_large) - i(Vcap_1v0_perimeter_small)) * scale
let pw2dn_2v5_f_per_um2 = imag(i(Vcap_2v5_area_large) - i(Vcap_2v5_area_small)) * scale
let pw2dn_2v5_f_per_um = imag(i(Vcap_2v5_perimeter_large) - i(Vcap_2v5_perimeter_small)) * scale
print pw2dn_1v0_f_per_um2
print pw2dn_1v0_f_per_um
print pw2dn_2v5_f_per_um2
print pw2dn_2v5_f_per_um
.endc
.end
