* dnw_ring_islands island capacitance to the deep n-well and island leakage

* Each copy of the ring drives one island with 1 V of AC and holds the rest
* at their DC levels, so that the current in its deep n-well source is that
* island's alone. Each island's nfet has its gate at the island's level.
Vfirst_vdd first_vdd 0 {vdd}
Vfirst_vss first_vss 0 0
Vfirst_iso1 first_iso1 0 0.5 ac 1
Vfirst_gate1 first_gate1 0 0.5
Vfirst_iso2 first_iso2 0 0.5
Vfirst_gate2 first_gate2 0 0.5
xfirst first_vdd first_vss first_iso1 first_gate1 first_iso2 first_gate2 dnw_ring_islands

Vsecond_vdd second_vdd 0 {vdd}
Vsecond_vss second_vss 0 0
Vsecond_iso1 second_iso1 0 0.5
Vsecond_gate1 second_gate1 0 0.5
Vsecond_iso2 second_iso2 0 0.5 ac 1
Vsecond_gate2 second_gate2 0 0.5
xsecond second_vdd second_vss second_iso1 second_gate1 second_iso2 second_gate2 dnw_ring_islands

* 1 V from the first island to the second
Vleak_vdd leak_vdd 0 {vdd}
Vleak_vss leak_vss 0 0
Vleak_iso1 leak_iso1 0 1
Vleak_gate1 leak_gate1 0 1
Vleak_iso2 leak_iso2 0 0
Vleak_gate2 leak_gate2 0 0
xleak leak_vdd leak_vss leak_iso1 leak_gate1 leak_iso2 leak_gate2 dnw_ring_islands

.control
set num_threads=1
ac lin 1 100k 100k
let iso1_dnw_ff = abs(imag(i(Vfirst_vdd))) / (2 * pi * 100k) * 1e15
let iso2_dnw_ff = abs(imag(i(Vsecond_vdd))) / (2 * pi * 100k) * 1e15
print iso1_dnw_ff
print iso2_dnw_ff

op
let island_leak_na = abs(i(Vleak_iso2) + i(Vleak_gate2)) * 1e9
print island_leak_na
.endc
.end
