* island junction cases: a cell with islands and no schematic

Vdd vdd 0 3.3
x9 vdd 0 iso1 gate1 iso2 gate2 dnw_ring_islands

.control
op
.endc
.end
