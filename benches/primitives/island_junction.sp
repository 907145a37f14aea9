* kit p-well to deep n-well junctions of the dnw_ring_islands islands
.lib CORNER_LIBRARY CORNER
.temp TEMPERATURE
.param vdd=3.3

* Each island's drawn area in um2 and perimeter in um, at the bias of the
* island_isolation bench. The second pair leaves out the perimeter, to set
* the area term alone beside Magic's area capacitance.
Vdnw dnw 0 {vdd}
Viso1 iso1 0 0.5 ac 1
Viso2 iso2 0 0.5 ac 1
Viso1_area iso1_area 0 0.5 ac 1
Viso2_area iso2_area 0 0.5 ac 1
Xjunction1 iso1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=7.00485 perim=10.99
Xjunction2 iso2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=7.00485 perim=10.99
Xjunction1_area iso1_area dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=7.00485 perim=0
Xjunction2_area iso2_area dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=7.00485 perim=0

.control
set num_threads=1
ac lin 1 100k 100k
let iso1_dnw_ff = abs(imag(i(Viso1))) / (2 * pi * 100k) * 1e15
let iso2_dnw_ff = abs(imag(i(Viso2))) / (2 * pi * 100k) * 1e15
let iso1_area_ff = abs(imag(i(Viso1_area))) / (2 * pi * 100k) * 1e15
let iso2_area_ff = abs(imag(i(Viso2_area))) / (2 * pi * 100k) * 1e15
print iso1_dnw_ff
print iso2_dnw_ff
print iso1_area_ff
print iso2_area_ff
.endc
.end
