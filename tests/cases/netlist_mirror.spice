.subckt mirror IN OUT VSS
XREF IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 m=2
XOUT OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 m=4
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XLOAD OUT IN VSS load
.ends mirror
