* log_square: input and reference stacks of two body-tied thick-oxide nfets
* each, with the reference current mirrored from IBIAS

* A kit device of several fingers gives mult beside m, because the kit
* scales its mismatch by 1/sqrt(W*L*mult) and m leaves mult at 1.

.subckt log_square IN REF IBIAS VDD VSS

* input stack
XMI1 IN IN MID MID sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13 mult=13
XMI2 MID MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13 mult=13

* reference stack
XMR1 REF REF RMID RMID sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13 mult=13
XMR2 RMID RMID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13 mult=13

* reference mirror
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 m=1
XMB2 PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 m=1
XMP1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=1
XMP2 REF PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=1

.ends log_square
