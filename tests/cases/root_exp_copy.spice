* a root_exp that copies the bench stack's current to OUT times gain, for
* testing the bench's measures: a replica of the stack held at IN's voltage
* carries the stack's own current
.subckt root_exp IN OUT VDD VSS gain=1
Ehold TOP VSS IN VSS 1
Vsense TOP COPY 0
XC1 COPY COPY CMID CMID sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 m=3
XC2 CMID CMID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 m=3
Fout VDD OUT Vsense {gain}
.ends root_exp
