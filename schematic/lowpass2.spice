* lowpass2: second-order log-domain lowpass on two MiM capacitors, every
* translinear nfet body-tied in its own isolated p-well, tails mirrored from
* IBIAS

* A kit device of several fingers gives mult beside m, because the kit
* scales its mismatch by 1/sqrt(W*L*mult) and m leaves mult at 1.

.subckt lowpass2 IN OUT SHIFTED IBIAS VDD VSS

* node 2: input, level shift and feedback
XMU VDD IN S2 S2 sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 m=1
XML2 G2 G2 S2 S2 sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 m=1
XMC FB OUT S2 S2 sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 m=1

* node 1: coupling device and level shift to the output
XMA VDD G2 S1 S1 sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 m=1
XML1 OUT OUT S1 S1 sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 m=1

* capacitors
XC1 S1 VSS sky130_fd_pr__cap_mim_m3_1 W=15.805 L=15.805 m=6 mult=6
XC2 S2 VSS sky130_fd_pr__cap_mim_m3_1 W=15.805 L=15.805 m=23 mult=23

* bias mirror, IBIAS in sixteen units
XMN0 IB0 IB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 m=64 mult=64
XMN1 NB IB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 m=4 mult=4
XMN2 PK IB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 m=4 mult=4
XMN3 PL IB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 m=4 mult=4
XMNT1 S1 IB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 m=8 mult=8
XMNT2 S2 IB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 m=4 mult=4

* MN1's drain held at MN0's voltage, so that the level shift currents match
* the tails on the filter's low nodes. IBIAS drops through MX on its way to
* MN0, and MKN carries a sixteenth of MX's current from the same gate.
XMX IBIAS IBIAS IB0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=16 mult=16
XMKN PB IBIAS NB VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=1

* Level shift currents, cascoded so that every mirror device sees the
* reference's drain voltage. Each output also drops through a pfet diode, so
* that a level shift gives out before MC loses its drain voltage and node 2
* cannot latch at the top. SHIFTED, one pfet diode above OUT, biases
* root_exp's cascode.
XMP0 A0 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=4 mult=4
XMP1 A1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=4 mult=4
XMP2 A2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=4 mult=4
XMK0 PB PL A0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=2 mult=2
XMK1 SHIFTED PL A1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=2 mult=2
XMK2 E2 PL A2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=2 mult=2
XMD1 OUT OUT SHIFTED VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1
XMD2 G2 G2 E2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1

* cascode gate biases
XMKL PL PL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 m=1
XMKB PK PK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 m=1

* feedback copy, twice MC's current out of node 2
XMPC0 AC0 FB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=1
XMPC1 AC1 FB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=2 mult=2
XMKC0 FB PK AC0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=2 mult=2
XMKC1 NC PK AC1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=4 mult=4
XMNC0 NC NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 m=2 mult=2
XMNC1 S2 NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 m=2 mult=2

.ends lowpass2
