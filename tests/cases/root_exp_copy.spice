* a root_exp that copies the bench stack's current to OUT times gain, for
* testing the bench's measures: a replica of the stack held at IN's voltage
* carries the stack's own current, and the gain rises by tilt decibels for
* each decade of current above 100 nA
.subckt root_exp IN CASCODE OUT VDD VSS gain=1 tilt=0
Ehold TOP VSS IN VSS 1
Vsense TOP COPY 0
XC1 COPY COPY CMID CMID sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13
XC2 CMID CMID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13
Bout VDD OUT I = {gain} * i(Vsense) * pow(10, {tilt} / 20 * log10(max(i(Vsense), 1e-18) / 100n))
.ends root_exp
