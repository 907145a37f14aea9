* p-well to deep n-well junction of an isolated p-well island

* The coefficients are those of the kit's
* sky130_fd_pr__model__parasitic__diode_pw2dn. Its reverse knee current of zero
* makes that diode conduct microamps at reverse bias in ngspice, so this model
* leaves out ikr, ik, rs and the breakdown.
* Elements give the area in um2 and the perimeter in um, as the kit's subcircuit
* takes them, so cj is per um2 and cjsw per um. Both follow the process corner
* through the kit's sw_pw_dnw_cj and sw_func_pw_dnw_cj, which the kit's
* corner section sets.
.model island_pw2dn d
+ cj = {sw_pw_dnw_cj * 1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010 * 1e-6 * sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ tlevc = 1
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ eg = 1.17
+ xti = 3.0
+ tref = 30
