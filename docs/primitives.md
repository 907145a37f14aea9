# Primitives

The primitives are the layouts that every cell is built from. Each is a Python
function in rastercells/primitives/ that draws a gdstk cell and returns it with
its SPICE subcircuit and its pins on metal. All lengths are in um on the 0.005 um
grid, and a value off the grid or below the kit's rule raises a TechError that
names the rule. Rule names are those of the Periphery Rules in the SkyWater
SKY130 PDK documentation, and the kit is sky130. The pictures are drawn from the
built GDS by `make pictures` with the kit's KLayout layer colours.

## MOS transistor

`mos(device, w, l, fingers=1, body="tap")` draws a thick-oxide transistor with
its fingers side by side. Sources and drains alternate, starting and ending with
a source, and meet on met1 buses. The gates join in a poly bar with the gate pad
at its left end, and the body tap runs below the source bus.

| argument | unit | meaning |
|---|---|---|
| device | | nfet_g5v0d10v5 or pfet_g5v0d10v5 |
| w | um | width of one finger, at least 0.42 (difftap.2) |
| l | um | gate length, at least 0.5 (hvpoly.13) |
| fingers | | whole number of fingers, at least 1 |
| body | | "tap" brings the body out as port B, "source" ties it to the source |

The netlist holds one device with `m` equal to the number of fingers. A finger so
wide that its diffusion lies beyond the latch-up distance from the body tap is
refused, and needs more fingers instead.

| port | net |
|---|---|
| D | drain bus |
| G | gate pad |
| S | source bus |
| B | body tap, with body = "tap" only |

`footprint()` gives the bounding box of the device, and `island()` the box that an
isolated p-well must give an nfet, both with the same arguments.
`junctions()` gives the area and perimeter of the source and drain diffusion,
without the edges under the gates, as a netlist's as, ad, ps and pd carry them.

## Matched pair

`matched_pair(device, w, l, fingers=1, units=1, rows=1)` draws two equal
thick-oxide devices with a common source. Each device is a number of equal
units, and a unit is the transistor above with its body tied to its source. The
units sit in a common-centroid grid. In one row they are interdigitated A B B A,
and the pattern repeats for more units. With more rows the same sequence runs
on from each row into the next, and the slot opposite each unit through the
centre of the grid holds the same device, so two units of each device in two
rows give A B over B A. Where the grid has more slots than units, the spare
slots become dummies in pairs from two opposite corners. One unit of two
fingers in three rows thus gives a dummy and A in the bottom row, B B in the
middle row and A and a dummy in the top row. A number of rows that would leave
a row with dummies only is refused. Each row also has a dummy unit at both ends,
whose gate and drain are tied to its source. Where the number of units is odd,
every unit is drawn as two halves of half the fingers, so the fingers must then
be even.

Gates and drains meet on met2 tracks in a channel above each row. Met1 stubs
rise to the tracks from each unit's gate pad and drain bus, and the tracks of one
net join on a met1 spine left of the array, which carries the port's label.
Sources join on met1 along the bottom of each row and on a spine at the right.
The units of a row keep the implant spacing (n/ psd.2) between them, and one
thick-oxide marker covers the array, for a pfet pair with one n-well under it.

![matched_pair_nfet_g5v0d10v5_w10_l1_f2_u1](images/matched_pair_nfet_g5v0d10v5_w10_l1_f2_u1.png)

The picture shows matched_pair_nfet_g5v0d10v5_w10_l1_f2_u1, with one unit of two
fingers for each device drawn as four half units between two dummies.

| argument | unit | meaning |
|---|---|---|
| device, w, l | | as for the MOS transistor |
| fingers | | whole number of fingers of one unit, at least 1 |
| units | | whole number of units of each device, at least 1 |
| rows | | rows of the grid, at most the number of units or half units in it, with a unit in every row |

The netlist holds one device for each side with `m` equal to units times fingers.
The dummies are left out, because lvs drops a device whose terminals are all
shorted.

| port | net |
|---|---|
| D1, G1 | drain and gate of the first device |
| D2, G2 | drain and gate of the second device |
| S | common source and bodies |

`footprint()` gives the bounding box of the pair, and `island()` the box that an
isolating n-well must keep out of around an nfet pair, both with the same
arguments.

## Current mirror

`mirror(device, w, l, ratios, fingers=1, rows=None, diode=True)` draws a current
mirror of two or more devices in the array of the matched pair, with one source
rail. `ratios` gives each device's number of units with the reference first, so
(1, 4) gives an output of four times the reference current. Each device's units
lie point-symmetric about the centre of the grid and spread through it in
proportion to the counts. Spare slots of the grid become dummies, in symmetric
pairs from its corners.

The units can be drawn in two ways. Whole units need at most one odd count, and
the device with that count takes the centre slot of a grid with an odd number of
rows and columns. Where a count is odd and the fingers are even, every unit can
instead be drawn as two halves of half the fingers, which makes every count even
and allows any number of rows. A number of rows fills the grid when it is at
most the number of units or half units, is odd where whole units hold an odd
count, and leaves no row with dummies only. Where two or more counts are odd and
the fingers are odd too, the mirror is refused with a message that says what
would place.

Without rows, the candidates are whole units in every number of rows that they
fill, and where a count is odd and the fingers are even, half units in every
number of rows that they fill. The mirror takes the candidate of least area
whose longer side is at most three times its shorter one. On a tie of area it
takes whole units before half units, and then the fewer rows. Where no
candidate keeps the sides that close, it takes the squarest. With rows given,
the mirror takes whole units where they fill that many rows and half units
otherwise, and refuses rows that neither fills with a message that lists the
rows that would. The search may choose half units in a number of rows that
whole units also fill, and giving that number of rows then draws whole units.

![mirror_pfet_g5v0d10v5_w5_l2_f2_1x4](images/mirror_pfet_g5v0d10v5_w5_l2_f2_1x4.png)

The picture shows the 1:4 pfet mirror mirror_pfet_g5v0d10v5_w5_l2_f2_1x4 in two
rows of five slots, each unit drawn as two half units of one finger. The
reference's two halves take the middle column and the eight output halves lie
point-symmetric on both sides of it. No slot is spare, so the only dummies are
those at both ends of every row.

| argument | unit | meaning |
|---|---|---|
| device, w, l | | as for the MOS transistor |
| ratios | | whole numbers of units of at least 1, one for each of two or more devices |
| fingers | | whole number of fingers of one unit, at least 1 |
| rows | | rows of the grid that fill it, as above, or None to search |
| diode | | True ties the reference's gate to its drain |

The netlist holds one device for each count, with `m` equal to its units times
fingers, so that the ratios of `m` are those of the currents.

| port | net |
|---|---|
| D1 | drain of the reference, and with diode the common gate |
| D2, D3 and on | drains of the outputs |
| G | common gate, without diode only |
| S | sources and bodies, VSS for an nfet mirror and VDD for a pfet mirror |

`footprint()` and `island()` work as for the matched pair. The mirror takes
every size as an argument and reads nothing of the detector's sizing. The cells
and the sized variants take the device, w, l, fingers and ratios of a group of
devices from `mirror_sizes()` of the sizing, which refuses a group whose units
differ.

## Guard ring

`guard_ring(inner_width, inner_height, kind="p", net="VSS")` draws a closed
thick-oxide tap ring around the inner area, contacted to li and met1 all the way
round.

| argument | unit | meaning |
|---|---|---|
| inner_width, inner_height | um | the area inside the ring, which what it guards may fill |
| kind | | "p" for a p+ tap ring, "n" for an n+ tap ring in its own n-well |
| net | | name of the ring's single port |

An n ring leaves a hole in its n-well that keeps the thick-oxide n-well spacing
(hvnwell.8), so its inner area has a smallest size.

## Deep n-well ring

`dnw_ring(inner_width, inner_height, islands=(), net="VDD")` draws a deep n-well
under the interior with an n-well ring and n-taps round its edge. The interior is
n-well except for the islands, each an isolated p-well over the deep n-well.

| argument | unit | meaning |
|---|---|---|
| inner_width, inner_height | um | the interior, kept far enough inside the deep n-well edge (nwell.6) |
| islands | um | boxes (x0, y0, x1, y1) of isolated p-well in the interior |
| net | | name of the ring's port |

Each island is at least the thick-oxide n-well spacing across (hvnwell.8), and two
islands keep the n-well width between them along x or y (nwell.1). Magic's
latch-up rule wants an n-tap within 15 um of every pfet, so a wide interior
needs n-taps of its own.

## MiM capacitor array

`mim_array(side, units, columns=None)` draws square cap_mim_m3_1 units on one
met3 bottom plate, inside a ring of dummy units one unit wide. Each top plate is
contacted by via3 to a small met4 pad at its centre. The channels between the
rows carry the met4 buses of the first capacitor and of the second in turn, and
a stub joins each pad to its capacitor's bus above or below. The first
capacitor's buses run left to a met4 spine and the second's run right to
another. Positions that no capacitor takes become dummies like those of the
ring, whose top plate is tied to the bottom plate by a via3 in the gap beside
it, so that lvs drops them as shorted devices. We keep the met4 pads small
because Magic counts met4 over capm as met4 to met3 capacitance, which the top
plate in fact shields.

The units of two capacitors fill positions in pairs that are point-symmetric
about the centre of the array, and the capacitors take the pairs in even turns,
so that each spreads through the array with its centroid at the centre. A
capacitor with an odd count takes the centre position, which the grid has only
with an odd number of rows and columns. Without columns, one capacitor takes the
grid nearest to square, and two take the grid of fewest positions, and of those
the squarest, that keeps both centroids at the centre with its longer side at
most three times its shorter one. When both counts are odd, the smaller
capacitor takes the centre and the other's centroid lies a fraction of a pitch
off it.

![mim_array_s5_u4](images/mim_array_s5_u4.png)

The picture shows mim_array_s5_u4, four units of 5 um inside a ring of twelve
dummies.

| argument | unit | meaning |
|---|---|---|
| side | um | side of every unit, at least 1 (capm.1) and from 2 to 30, the range of the kit's Magic device generator |
| units | | whole number of units of one capacitor, or a list of two such numbers for two capacitors |
| columns | | columns inside the dummy ring, by default chosen as above |

The kit's models state no range of W and L, so we take the device generator's.
The netlist holds one sky130_fd_pr__cap_mim_m3_1 for each capacitor, top plate
first, with W and L equal to the side and m equal to its units. The top plates of
more than two capacitors cannot all be joined on met4 alone, so a third is refused.

| port | net |
|---|---|
| TOP, or TOP1 and TOP2 | met4 spine of the top plates, the first capacitor's on the left and the second's on the right |
| BOTTOM | met3 bottom plate |

`footprint()` gives the bounding box of the array with the same arguments, and
`placement()` the position of each capacitor's units inside the ring.

## Sign-off

signoff/primitives.toml signs off sixteen variants. The transistor has three,
the matched pair two and the ring primitives one each, the ring variants holding
small nfets because signoff's lvs judges only a cell with a device. The mirror
has a generic 1:1 nfet and 1:4 pfet mirror and the five mirrors that the sizing
asks of lowpass2 and root_exp, read from build/sizing.json. The MiM array has a
small variant and the array of lowpass2's two capacitors. Each passes drc, lvs
and pex, and a variant with no bench of its own is judged by those three alone.

The figures below are from the whole run `signoff run signoff/primitives.toml`
under `make test` of 2026-12-23 (signoff 1.6c), which ended with SIGNOFF PASS.

| cell | ports | area (um²) | wiring (fF) |
|---|---|---|---|
| nfet_g5v0d10v5_w5_l1_f4_tap | D G S B | 39.57 | 6.97 |
| nfet_g5v0d10v5_w10_l1_f6_source | D G S | 98.86 | 13.24 |
| pfet_g5v0d10v5_w5_l1_f2_tap | D G S B | 24.48 | 7.18 |
| guard_ring_p | D G VSS | 34.52 | 1.50 |
| dnw_ring_islands | VDD VSS ISO1 GATE1 ISO2 GATE2 | 81.84 | 12.54 |
| matched_pair_nfet_g5v0d10v5_w10_l1_f2_u1 | D1 G1 D2 G2 S | 206.34 | 19.03 |
| matched_pair_pfet_g5v0d10v5_w5_l1_f1_u2_rows2 | D1 G1 D2 G2 S | 196.69 | 35.61 |
| mirror_nfet_g5v0d10v5_w5_l1_f2_1x1 | D1 D2 S | 110.10 | 9.67 |
| mirror_pfet_g5v0d10v5_w5_l2_f2_1x4 | D1 D2 S | 378.60 | 70.92 |
| mirror_lowpass2_bias (MN0, MN1, MN2, MN3, MNT1, MNT2) | D1 to D6, S | 12994.43 | 556.38 |
| mirror_lowpass2_level (MP0, MP1, MP2) | D1 D2 D3 G S | 2519.19 | 356.21 |
| mirror_lowpass2_copy (MPC0, MPC1) | D1 D2 G S | 985.13 | 133.02 |
| mirror_lowpass2_sink (MNC0, MNC1) | D1 D2 S | 831.63 | 33.28 |
| mirror_root_exp_output (MPO0, MPO1) | D1 D2 G S | 4653.38 | 609.94 |
| mim_array_s5_u4 | TOP BOTTOM | 534.20 | 24.75 |
| mim_array_lowpass2 | TOP1 TOP2 BOTTOM | 17451.78 | 449.06 |

Every bench runs on the extracted netlists at three corners, all at 3.3 V.

| corner | process | temperature | resistors and capacitors |
|---|---|---|---|
| tt | tt | 27 °C | typical |
| ss | ss | −40 °C | high |
| ff | ff | 85 °C | low |

### Transistor benches

benches/primitives/nfet_current.sp and pfet_current.sp place the extracted
primitive beside the kit's own device with the same W, L and m, at the same bias,
and print the drain current error of the primitive in percent as a magnitude.
VDS is 1.65 V, and the source sits 0.5 V off the body so that a body tied to the
source moves the current. The weak-inversion point has a fixed VGS of 0.85 V for
the nfet and 1.08 V for the pfet, which gives about 100 nA a finger at tt. The
strong-inversion point has the gate at the far rail, 2.8 V from the source.

At the fixed VGS the weak-inversion current moves with the corner. It is 359 nA
and 192 nA at tt, 10.3 nA and 1.03 nA at ss, and 3.16 uA and 2.84 uA at ff for
the nfet and the pfet. We ran the nfet bench on copies of the extracted netlist
with one damage each, at all three corners. One lost finger gave an error of 25%,
a gate 20 nm longer 3.2% to 4.3% at the weak-inversion point, fingers 0.1 um
narrower 1.9% to 2.7%, and the body tied to the source 11% or more. The pfet
bench caught the same damages, but narrower fingers showed at the weak-inversion
point only at ff, and at the strong-inversion point with 2.0% at every corner.

### Island bench

benches/primitives/island_isolation.sp drives one island at a time with 1 V of
AC at 100 kHz around 0.5 V, holds the deep n-well at vdd and the guard ring at
0 V, and prints the island's capacitance to the deep n-well in fF from the
current in the deep n-well's source. It then puts 1 V from the first island to
the second and prints the DC current into the second in nA.

The lower bound on each island's capacitance is half of Magic's p-well to deep
n-well overlap capacitance of 120 aF/um² over the island's drawn area of
2.01 um by 3.485 um. An island whose p-well has no path to the deep n-well in
the extracted netlist falls far below it. Run alone with
`signoff sim signoff/primitives.toml island_isolation --corner tt`, the bench
printed 1.266 fF for ISO1, 1.208 fF for ISO2 and 1.7e-40 nA between them.

### Mirror benches

benches/primitives/mirror_ratio.sp feeds 100 nA into the reference of the 1:4
pfet mirror and prints the output's error against four times that current, in
percent as a magnitude. benches/primitives/bias_mirror.sp does the same for
lowpass2's bias mirror, whose outputs MN1, MN2, MN3 and MNT2 should each carry a
sixteenth of the current into MN0 and MNT1 an eighth. Each mirror runs twice in its deck. In the
first copy unity-gain sources hold the outputs at the reference's own voltage,
so that only the sizes and the wiring set the ratio, and the binding rows allow
1%. In the second the outputs sit at mid-supply, and stretch rows record the
error that the output conductance adds. A swapped output or a wrong unit count
moves the first figure by a whole ratio.

### MiM bench

benches/primitives/mim_capacitance.sp drives one top plate of lowpass2's array at
a time with 1 V of AC at 1 MHz, holds the other plates at 0 V, and prints each top
plate's capacitance in pF and their ratio. The bounds are the MiM capacitance
that the sizing asks of each plate within 18%, since the cap corners move the
plates by 11% and the array's own wiring adds up to 3%, and their ratio within
3%, since the array's wiring differs between the plates. The filter's Q, which
the ratio sets together with the nodes' own capacitance, is held by lowpass2's
cell row.
A test holds the bounds to build/sizing.json, so a new sizing that moves the
capacitors fails until the rows follow it.

### Results

The figures come from the same whole run. The transistor current errors are at
most a few thousandths of a percent at every corner, and the mirrors with their
outputs at the reference's voltage copy to within 1e-5%. At mid-supply the
L = 2 um pfet mirror gives up to 9.6% more current, against 1.9% for the
L = 8 um bias mirror. The island figures are the same at every corner, because
Magic's capacitances do not change with it. The MiM plates follow the kit's cap
corners. At tt TOP1 lies 2.9% above the 3.032 pF that the sizing asks of it and
TOP2 0.6% above its 11.738 pF, from the array's own wiring, so the plate ratio
is 2.2% below the sizing's 3.871. lowpass2's extracted nodes carry about 194 fF
and 261 fF of wiring and islands besides (`signoff extract`, 2026-12-23), and
the sizing allows 220 fF and 350 fF.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| nfet_weak_current | nfet_current.weak_error | at most 1% | 1.09e-5 | 3.88e-4 | 2.66e-5 |
| nfet_strong_current | nfet_current.strong_error | at most 1% | 1.61e-9 | 1.43e-9 | 3.85e-8 |
| pfet_weak_current | pfet_current.weak_error | at most 1% | 1.04e-5 | 1.95e-3 | 1.64e-8 |
| pfet_strong_current | pfet_current.strong_error | at most 1% | 4.95e-9 | 4.67e-9 | 1.73e-11 |
| island1_capacitance | island_isolation.iso1_dnw_ff | at least 0.42 fF | 1.266 | 1.266 | 1.266 |
| island2_capacitance | island_isolation.iso2_dnw_ff | at least 0.42 fF | 1.208 | 1.208 | 1.208 |
| island_leakage | island_isolation.island_leak_na | at most 1 nA | 1.7e-40 | 0 | 0 |
| mirror_ratio | mirror_ratio.ratio_error | at most 1% | 7.53e-9 | 1.10e-8 | 7.53e-9 |
| mirror_ratio_mid (stretch) | mirror_ratio.ratio_mid_error | at most 10% | 8.575 | 9.537 | 9.595 |
| bias_mirror_level | bias_mirror.level_error | at most 1% | 4.28e-6 | 1.27e-6 | 4.72e-6 |
| bias_mirror_copy_bias | bias_mirror.copy_bias_error | at most 1% | 4.28e-6 | 1.50e-6 | 4.72e-6 |
| bias_mirror_shift_bias | bias_mirror.shift_bias_error | at most 1% | 4.28e-6 | 1.50e-6 | 4.72e-6 |
| bias_mirror_tail | bias_mirror.tail_error | at most 1% | 3.61e-6 | 1.94e-6 | 3.39e-6 |
| bias_mirror_second_tail | bias_mirror.second_tail_error | at most 1% | 4.28e-6 | 1.05e-6 | 4.72e-6 |
| bias_mirror_level_mid (stretch) | bias_mirror.level_mid_error | at most 10% | 1.646 | 1.521 | 1.939 |
| bias_mirror_tail_mid (stretch) | bias_mirror.tail_mid_error | at most 10% | 1.646 | 1.521 | 1.939 |
| mim_top1_capacitance | mim_capacitance.top1_pf | 2.49 to 3.58 pF | 3.119 | 3.510 | 2.752 |
| mim_top2_capacitance | mim_capacitance.top2_pf | 9.63 to 13.85 pF | 11.814 | 13.313 | 10.406 |
| mim_plate_ratio | mim_capacitance.plate_ratio | 3.76 to 3.99 | 3.788 | 3.793 | 3.782 |

We ran the three new benches once outside CI at the crossings, ss at −40 °C with
the resistor and cap corners low and ff at 85 °C and 3.0 V with them high, from
a copy of the configuration with only those two corners (`signoff sim`,
2026-12-22). Every row held. The mirrors' binding errors stayed below 1e-5%, the
1:4 mirror at mid-supply gave 9.54% at the cold crossing and 7.97% at the hot
one, and the MiM plates gave the same figures as at ff and ss, since only the
cap corner moves them. The MiM deck uses no supply, so its hot crossing ran at
3.3 V. After lowpass2's bias mirror and MiM array changed, we ran their two
benches at the crossings again (`signoff sim`, 2026-12-23). The bias mirror's
binding errors stayed below 5e-6%, its outputs at mid-supply were 1.52% and
1.79% off, and the MiM plates again gave the ss and ff figures.

Magic extracts no junction between the islands and the deep n-well, only
capacitance, so the island current shows a resistive path between the islands
but no junction leakage.

### Island capacitance against the kit junction

benches/primitives/island_junction.sh runs the kit's p-well to deep n-well
junction, sky130_fd_pr__model__parasitic__diode_pw2dn, in a plain ngspice deck
with each island's area of 7.005 um² and perimeter of 10.99 um, at the bench's
reverse bias of 2.8 V. It also runs the junction with no perimeter, to give the
area term alone. The kit gives the diode's area in um² and its perimeter in um.
The figures below are from a run of the script on 2026-12-22. Its tests hold the
tt figure to a calculation from the model's own junction parameters.

| island | Magic (fF) | kit, tt 27 °C (fF) | kit, ss −40 °C (fF) | kit, ff 85 °C (fF) |
|---|---|---|---|---|
| ISO1 | 1.266 | 4.160 | 4.899 | 3.301 |
| ISO2 | 1.208 | 4.160 | 4.899 | 3.301 |
| area term of either | 0.841 | 1.477 | 1.709 | 1.174 |

Magic's extracted capacitance is 29% to 30% of the kit junction's at tt and 27 °C,
and 37% to 38% at ff and 85 °C. Magic has no perimeter term for this junction,
which is most of the kit's figure, and its area capacitance is 57% of the kit's
area term at tt and 72% at ff. A design that needs the island capacitance should
take it from the kit junction, not from the extracted netlist.
