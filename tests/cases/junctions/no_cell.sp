* island junction cases: a deck that instances no cell with islands

Vdd vdd 0 3.3
Xdevice vdd vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1.5 m=1

.control
op
.endc
.end
