# root_exp

root_exp halves the filter's output level and exponentiates it. Its input is
a voltage of 2·n·UT·ln(I) plus a constant, the log of a squared and averaged
current. It drives the gate of the upper device of two stacked, body-tied
nfet_g5v0d10v5 devices, MQ1 over the diode MQ2. Both carry the same current,
so each drops half the input, and that current is the square root of the
average. A cascoded pfet mirror copies it to OUT.

Each stack device sits in its own isolated p-well with its body tied to its
source. With MQ1's body on the substrate, MQ2's drop would raise MQ1's
threshold and the stack would take the input in units of (1 + n)·UT instead of
2·n·UT. The output would then follow the average to a power of about 0.31
rather than 0.5.

## Ports

| port | direction | normal level | function |
|---|---|---|---|
| IN | voltage in | about 0.7 V to 1.8 V | the filter's output level, 2·n·UT·ln(I) plus a constant |
| CASCODE | voltage in | one pfet gate voltage above IN | gate bias of MQC, lowpass2's SHIFTED |
| OUT | current out | 10 nA to 1 uA | the reading, into a load held between 1.0 V and 2.3 V |
| VDD | supply | 3.3 V | deep n-well, n-well and pfet sources |
| VSS | ground | 0 V | guard ring and the stack |

## Circuit

| device | W (um) | L (um) | m | drain | gate | source | body |
|---|---|---|---|---|---|---|---|
| MQ1 | 2 | 1.5 | 13 | D1 | IN | MID | MID |
| MQ2 | 2 | 1.5 | 13 | MID | MID | VSS | VSS |
| MQC | 0.42 | 2 | 1 | PO | CASCODE | D1 | VSS |
| MQB | 2 | 1.5 | 4 | PK | MID | VSS | VSS |
| MKB (pfet) | 0.42 | 20 | 1 | PK | PK | VDD | VDD |
| MPO0 (pfet) | 8 | 8 | 8 | A0 | PO | VDD | VDD |
| MPO1 (pfet) | 8 | 8 | 8 | A1 | PO | VDD | VDD |
| MKO0 (pfet) | 8 | 8 | 4 | PO | PK | A0 | VDD |
| MKO1 (pfet) | 8 | 8 | 4 | OUT | PK | A1 | VDD |

The stack devices have the shape of log_square's, so that the stacks that take
the log and give it back match. schematic/root_exp.spice is the hand-written
netlist that LVS holds the layout to, and the generator takes every size from
build/sizing.json.

At these currents the drain current of a pfet_g5v0d10v5 rises by about 10% for
each volt of drain voltage, so a plain mirror with OUT at 1.65 V gave 0.7 to
1.0 dB too much and an exponent of 0.490 to 0.492 at five corners, in plain ngspice runs
of root_exp's bench on the schematic (2026-12-23). With OUT at 1.0 V it gave up
to 1.4 dB and 0.487. The output mirror
is therefore cascoded. MQB copies 4/13 of the stack current into the narrow
diode MKB, whose gate voltage holds the drains of MPO0 and MPO1 at the same
voltage, about a tenth of a volt below VDD, for any output current. The
cascode of the reference side, MKO0, drives the mirror's gate.

MQ1's partner in log_square, MI1, is a diode, so its drain sits at its gate.
Without a cascode MQ1's drain would sit one pfet gate voltage below VDD, and
the drain voltage would raise its current. With the first stacks of L = 1 um
root_gain gave 0.23 to 0.50 dB at 100 nA in the whole run of 2026-12-23 before
the cascode, and the design review's R12a gives 0.70 dB at ff_hot with 10 nA
for log_square and root_exp alone. MQC holds it about one junction
above MQ1's gate instead. Its gate, CASCODE, is lowpass2's SHIFTED, which sits
one pfet diode above the filter's output and comes from the level shift
current that IBIAS sets, so the cascode neither follows VDD nor depends on the
output it carries. MQC is narrow, so that its own gate voltage keeps MQ1's
drain low.

## Layout

The devices of the stack and the cascode bias sit in a band along the bottom
of the deep n-well's interior. On the left the nfets sit in two rows of
islands, MQ2 and MQB below and MQ1 and its cascode MQC above, with MKB over
the stack in the interior's n-well, and the output cascodes MKO0 and MKO1
follow on the right. The output mirror, drawn as the mirror_root_exp_output
variant draws it, fills the top. The nets that join the band to the mirror run
on met2 in a channel between them. IN enters on met2 from the left and reaches
MQ1's gate within a few microns, CASCODE enters on the channel's top track
from the left, and OUT leaves on met2 to the right. A p-tap guard ring tied to VSS encloses the
deep n-well ring.

## Sign-off

The rows below are in signoff/rms_detector.toml. Each holds at all seven
corners of the specification on the extracted netlist. The figures come from
the whole run `signoff run signoff/rms_detector.toml` under `make test` of
2026-12-23 (signoff 1.6c), which ended SIGNOFF OPEN with only the detector's
rows open.

| row | figure | limit | least | greatest | worst corner |
|---|---|---|---|---|---|
| root_exponent | root_exp.exponent | 0.49 to 0.51 | 0.4963 | 0.4982 | ff_hot with OUT at 1.0 V |
| root_gain | root_exp.gain_db | −0.2 to 0.2 dB | −0.125 | 0.175 | ff_hot at 3.6 V with OUT at 1.0 V |

The cell passes drc, lvs, pex and the ring check. Its area with both rings is
7,108.6 um², and pex gives it 1,060 fF of wiring (`signoff run --only
drc,lvs,pex`, 2026-12-23), most of it the deep n-well between VDD and VSS.

benches/root_exp.sp drives IN from a stack of two body-tied kit devices of the
cell's stack size and sweeps the stack's current from 5 nA to 1.2 uA, with OUT
held at vout. CASCODE comes from a pfet diode of MD1's size, fed with I0 and
standing on a buffered copy of IN, as lowpass2 gives it. The exponent is the
change of ln I(OUT) from 10 nA to 1 uA over the change of IN, in units of n·UT
of the bench stack's lower junction. The exponent row runs with OUT at 1.0 V,
1.65 V and 2.3 V. The gain is I(OUT) against the stack's current at 10, 30,
100 and 300 nA, and the bench prints the one farthest from 0 dB with its sign.
The gain row holds it within root_exp's 0.2 dB share of the static error, at
VDD of 3.0, 3.3 and 3.6 V and the same three OUT. A dead output is floored at
1 fA, so it prints a number. Tests run the bench on a copy of its own stack
whose current goes to OUT times 1, 2 and 0.5, with a gain that rises or falls
with the level, and on one whose output is dead. With MQ1's body on VSS the
bench gives an exponent of 0.428 and a gain of −16.8 dB on the schematic at
tt (the bench in ngspice on a patched copy of the schematic, through the
tests' deck runner, 2026-12-23).

We ran the bench once outside CI at the crossings, ss at −40 °C with the
resistor and cap corners low and ff at 85 °C and 3.0 V with them high, with OUT
at 1.0 V, 1.65 V and 2.3 V, on the schematic (`signoff sim`, 2026-12-23). The
exponent stayed between 0.4962 and 0.4982 and the gain between −0.098 dB and
0.132 dB.

The fault mirror_double_width draws MPO1 and its cascode MKO1 at twice their
width in the layout generator and in the schematic. In the same whole run it
was caught by root_gain, and a run of the patched copy gave 5.96 to 6.20 dB at
all 63 points (`signoff sim` of its bench, 2026-12-23).
