# Primitives

The primitives are the layouts that every cell is built from. Each is a Python
function in rastercells/primitives/ that draws a gdstk cell and returns it with
its SPICE subcircuit and its pins on met1. All lengths are in um on the 0.005 um
grid, and a value off the grid or below the kit's rule raises a TechError that
names the rule. Rule names are those of the Periphery Rules in the SkyWater
SKY130 PDK documentation, and the kit is sky130.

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

## Sign-off

signoff/primitives.toml signs off one variant of each primitive, and the device
of the log stacks as a second nfet. The ring variants hold small nfets, because
signoff's lvs judges only a cell with a device. The guard ring and the log stack
device need no bench of their own, since signoff accepts a cell that only drc,
lvs and pex judge.

| cell | ports | area (um²) | wiring (fF) |
|---|---|---|---|
| nfet_g5v0d10v5_w5_l1_f4_tap | D G S B | 39.57 | 6.97 |
| nfet_g5v0d10v5_w10_l1_f6_source | D G S | 98.86 | 13.24 |
| pfet_g5v0d10v5_w5_l1_f2_tap | D G S B | 24.48 | 7.18 |
| guard_ring_p | D G VSS | 34.52 | 1.50 |
| dnw_ring_islands | VDD VSS ISO1 GATE1 ISO2 GATE2 | 81.84 | 12.54 |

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

### Results

The figures come from the whole run `signoff run signoff/primitives.toml`
of 2026-12-22 (signoff 1.6c), which ended with SIGNOFF PASS. The current errors are at most a
few thousandths of a percent at every corner. The island figures are the same at
every corner, because Magic's capacitances do not change with it.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| nfet_weak_current | nfet_current.weak_error | at most 1% | 1.09e-5 | 3.88e-4 | 2.66e-5 |
| nfet_strong_current | nfet_current.strong_error | at most 1% | 1.61e-9 | 1.43e-9 | 3.85e-8 |
| pfet_weak_current | pfet_current.weak_error | at most 1% | 1.04e-5 | 1.95e-3 | 1.64e-8 |
| pfet_strong_current | pfet_current.strong_error | at most 1% | 4.95e-9 | 4.67e-9 | 1.73e-11 |
| island1_capacitance | island_isolation.iso1_dnw_ff | at least 0.42 fF | 1.266 | 1.266 | 1.266 |
| island2_capacitance | island_isolation.iso2_dnw_ff | at least 0.42 fF | 1.208 | 1.208 | 1.208 |
| island_leakage | island_isolation.island_leak_na | at most 1 nA | 1.7e-40 | 0 | 0 |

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
