* root_exp: two stacked body-tied nfets driven from the filter's output level,
* so that the pair halves it, and the cascoded pfet mirror that copies their
* current to OUT

.subckt root_exp IN OUT VDD VSS

* root stack
XMQ1 PO IN MID MID sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 m=3
XMQ2 MID MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 m=3

* cascode gate bias, a third of the stack current in a narrow diode
XMQB PK MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 m=1
XMKB PK PK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 m=1

* output mirror
XMPO0 A0 PO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=8
XMPO1 A1 PO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=8
XMKO0 PO PK A0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=4
XMKO1 OUT PK A1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=4

.ends root_exp
