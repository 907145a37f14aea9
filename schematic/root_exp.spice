* root_exp: two stacked body-tied nfets driven from the filter's output level,
* so that the pair halves it, and the cascoded pfet mirror that copies their
* current to OUT

* A kit device of several fingers gives mult beside m, because the kit
* scales its mismatch by 1/sqrt(W*L*mult) and m leaves mult at 1.

.subckt root_exp IN CASCODE OUT VDD VSS

* root stack
XMQ1 D1 IN MID MID sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13 mult=13
XMQ2 MID MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=13 mult=13

* MQ1's drain is cascoded from CASCODE, one pfet diode above IN, so that it
* sits near IN like the drain of MQ1's diode-connected partner in log_square,
* and follows neither VDD nor the output mirror.
XMQC PO CASCODE D1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 m=1

* cascode gate bias, 4/13 of the stack current in a narrow diode
XMQB PK MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=4 mult=4
XMKB PK PK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 m=1

* output mirror
XMPO0 A0 PO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=8 mult=8
XMPO1 A1 PO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=8 mult=8
XMKO0 PO PK A0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=4 mult=4
XMKO1 OUT PK A1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=4 mult=4

.ends root_exp
