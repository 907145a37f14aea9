# log_square

log_square takes the logarithm of the input current and doubles it. The input
current flows into two stacked, diode-connected nfet_g5v0d10v5 devices, and the
voltage at the top of the stack is twice one junction's drop, 2·n·UT·ln(Iin) plus
a constant. A matching reference stack, fed with a copy of IBIAS, gives the
constant back, so the difference of the two stack voltages is 2·n·UT·ln(Iin/IBIAS).
Each stack device sits in its own isolated p-well with its body tied to its
source. With the body on the substrate instead, body effect would make the upper
device's drop (1 + n) times the lower one's rather than equal to it.

## Ports

| port | direction | normal level | function |
|---|---|---|---|
| IN | current in | 3 nA to 1.2 uA | input current, and the input stack's log voltage |
| REF | voltage out | about 0.5 V to 1.7 V | the reference stack's log voltage |
| IBIAS | current in | 100 nA at 27 °C | reference current sunk by the cell |
| VDD | supply | 3.3 V | deep n-well, n-well and pfet sources |
| VSS | ground | 0 V | guard ring and the lower stack devices |

## Circuit

| device | W (um) | L (um) | m | drain | gate | source and body |
|---|---|---|---|---|---|---|
| MI1 | 2 | 1.5 | 13 | IN | IN | MID |
| MI2 | 2 | 1.5 | 13 | MID | MID | VSS |
| MR1 | 2 | 1.5 | 13 | REF | REF | RMID |
| MR2 | 2 | 1.5 | 13 | RMID | RMID | VSS |
| MB1 | 8 | 8 | 1 | IBIAS | IBIAS | VSS |
| MB2 | 8 | 8 | 1 | PBIAS | IBIAS | VSS |
| MP1 (pfet) | 8 | 8 | 1 | PBIAS | PBIAS | VDD |
| MP2 (pfet) | 8 | 8 | 1 | REF | PBIAS | VDD |

IBIAS flows into the diode MB1, MB2 copies it into the pfet diode MP1, and MP2
feeds the copy into the reference stack. schematic/log_square.spice is the
hand-written netlist that LVS holds the layout to. In the detector the
reference stack has no part, and the detector ties this cell's IBIAS to VSS.

## Sizing

The generator takes every size from build/sizing.json, which `make sizing`
writes, and a unit test holds the hand-written schematic to the same sizes.
The sizing document gives the reasons. In short, the stack devices must stay
in weak inversion up to the 949 nA peak of a 300 nA rms pulse, their slope
factor must match the filter device's so that the filter averages the square
of the input, and a larger stack slows the log node's recovery after a 0 A
gap. Thirteen fingers of W = 2 um and L = 1.5 um give an inversion coefficient
of 0.051 and a recovery of 0.93 us against the 1 us budget in `make sizing` of
2026-12-23, and a squaring exponent of 2.005 to 2.008 in the rms_detector
document. The first stacks, three fingers of W = 10 um and L = 1 um, gave an
exponent of 1.934 to 1.938 (`signoff sim` of the exponent bench on the first
assembly, 2026-12-23). The log_stack bench checks the logarithm itself.
It sweeps Iin and measures the slope of one junction's drop against ln Iin
over the bottom decade (3 nA to 30 nA) and the top decade (120 nA to
1.2 uA). Stacks of W = 1.5 um and L = 2 um differed by up to 5.8%, more than
the row allows (`signoff sim` on the schematic, 2026-12-23), which is one
reason the stacks are 1.5 um long.

The mirror devices have W = L = 8 um. Their output devices work at a larger
drain voltage than their diodes, so the reference stack receives 5% to 8% more
than IBIAS at every corner. That is the log_reference figure below. The
reference stack serves this cell's bench, and the detector's reading does not
depend on it.

## Layout

The deep n-well ring holds three columns. The stacks' long narrow devices lie
one above the other in the left column, the input stack at the bottom and
each stack with its lower device below, every device in an isolated p-well of
its own. The nfet mirror fills the middle column in two more islands, and the
pfet mirror the right column in the interior's n-well. Local wiring is met1,
and each net that leaves a column is met2, except IBIAS and PBIAS, which climb
on met1 beside the nfet mirror. A p-tap guard ring tied to VSS encloses the deep n-well ring. IN and IBIAS
leave on met2 to the left, REF on met2 to the right, and VDD and VSS are the
rings' met1.

Each isolated p-well couples to the deep n-well, and so to VDD. The extracted
netlist carries this as a linear capacitance, 9.5 fF for the island of MI1 (net
MID) in `signoff extract` of the three-finger cell. The kit junction of the same
area and perimeter (62.4 um² and 34.8 um) gives 17.7 fF at ff and 85 °C and
26.0 fF at ss and −40 °C at 2.5 V reverse bias, from the characterisation run
of 2026-12-22, so Magic's value is 40% to 55% of it. Extraction draws no
junction diode. Every detector bench adds one for each island off the
supplies, as the Island junctions document describes, and the sizing carries
the island leakage as its own estimate.

## Sign-off

The rows below are in signoff/rms_detector.toml. Each holds at all seven corners
of the specification on the extracted netlist. The figures come from the whole
run `signoff run signoff/rms_detector.toml` of 2026-12-23 with signoff 1.6c
under `make test`, with the stacks at thirteen fingers of W = 2 um and
L = 1.5 um. It ended SIGNOFF OPEN with only the detector's rows open.

| row | figure | limit | least | greatest | worst corner |
|---|---|---|---|---|---|
| log_slope | log_stack.slope_ratio | 1.98 to 2.02 | 2.000 | 2.000 | ff_cold |
| log_reference | log_stack.ref_error_db | at most 1 dB | 0.434 | 0.635 | ff_hot |
| log_weak_inversion | log_stack.n_change_pct | at most 5% | 3.96 | 4.88 | ss_cold |
| log_slope_factor (stretch) | log_stack.junction_n | 1.5 to 3 | 2.232 | 2.256 | |

The cell passes drc, lvs and pex, and its area with both rings is 1,464.2 um².
log_weak_inversion has little margin with these stacks. With the first stacks
of three fingers of W = 10 um and L = 1 um it reached 2.85% in the whole run
under `make test` of 2026-12-22.

We also ran the bench once outside CI at the two crossing corners, with the
present stacks on the schematic (`signoff sim` of a copy of the configuration
with those corners, 2026-12-23). At ss and −40 °C with the resistor and
capacitor corners low, every figure equals the ss_cold one, because the cell
holds no kit resistor or capacitor, and log_weak_inversion is 4.88%. At ff and
85 °C with 3.0 V and the resistor and capacitor corners high, log_reference is
0.511 dB and the other figures equal the ff_hot ones.

The log_slope row catches a lost body tie. In a plain ngspice run of the
schematic at tt with MI1's body moved to VSS, the same bench gave a slope ratio
of 2.26 when the stack had six fingers per device.

Two faults guard the cell. gate_short straps MP2's gate to its drain in the layout
generator only, and lvs fails. well_spacing_cut draws the first island of the deep
n-well ring 1 um wider, which narrows the n-well strip beside MI2 to 0.6 um, and
drc fails on nwell.1.
