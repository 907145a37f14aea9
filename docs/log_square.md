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
| MI1 | 10 | 1 | 6 | IN | IN | MID |
| MI2 | 10 | 1 | 6 | MID | MID | VSS |
| MR1 | 10 | 1 | 6 | REF | REF | RMID |
| MR2 | 10 | 1 | 6 | RMID | RMID | VSS |
| MB1 | 8 | 8 | 1 | IBIAS | IBIAS | VSS |
| MB2 | 8 | 8 | 1 | PBIAS | IBIAS | VSS |
| MP1 (pfet) | 8 | 8 | 1 | PBIAS | PBIAS | VDD |
| MP2 (pfet) | 8 | 8 | 1 | REF | PBIAS | VDD |

IBIAS flows into the diode MB1, MB2 copies it into the pfet diode MP1, and MP2
feeds the copy into the reference stack. schematic/log_square.spice is the
hand-written netlist that LVS holds the layout to.

## Sizing

The stack devices must stay in weak inversion up to the 949 nA peak of a 300 nA
rms pulse, so that the drop stays logarithmic. We chose W/L = 60 (six fingers of
W = 10 um and L = 1 um) and checked it with the log_stack bench, which sweeps Iin
and measures the slope of one junction's drop against ln Iin over the bottom
decade (3 nA to 30 nA) and the top decade (120 nA to 1.2 uA). In weak inversion
the two slopes agree. In moderate inversion the top one would grow. The slope
factor n comes out between 2.14 and 2.18, and the top decade's slope lies within
1.8% of the bottom one's at every corner, so the device is still in weak
inversion at 1.2 uA. A gate area of 60 um² gives a threshold spread of about
1.1 mV per device from the combined library's 8.2 mV·um/√(WL), which is about
0.16 dB of input-referred offset between the two stacks.

The mirror devices have W = L = 8 um, for 64 um² of gate each. Taking the same
library figures (12 mV·um/√(WL) for the pfet) and the stack's slope factor for
both, the current spread of a mirror pair comes to about 2.6% for the nfets and
3.8% for the pfets, one sigma. The mirror output devices work at a larger
drain voltage than their diodes, so the reference stack receives 6% to 8% more
than IBIAS at every corner. That is the log_reference figure below. It is a gain
error that a detector built from this cell has to budget or cancel.

## Layout

The deep n-well ring holds three columns of isolated p-wells. The input stack is
on the left with MI2 at the bottom, the nfet mirror is in the middle and the
reference stack is on the right. The pfet mirror runs along the top in the
interior's n-well. Local wiring is met1, and each net that leaves a column is
met2. A p-tap guard ring tied to VSS encloses the deep n-well ring. IN and IBIAS
leave on met2 to the left, REF on met2 to the right, and VDD and VSS are the
rings' met1.

Each isolated p-well couples to the deep n-well, and so to VDD. The extracted
netlist carries this as a linear capacitance, 15.5 fF for the island of MI1 (net
MID), which is about a third of the kit junction's capacitance for the same
area and perimeter (see the island comparison in the primitives document). The
kit's junction model gives no reverse current, and extraction draws no junction
diode, so island leakage is not simulated.

## Sign-off

The rows below are in signoff/rms_detector.toml. Each holds at all seven corners
of the specification on the extracted netlist. The figures come from the whole
run `signoff run signoff/rms_detector.toml` of 2026-12-22 with signoff 1.6c,
which ended SIGNOFF OPEN with only the detector's rows open.

| row | figure | limit | least | greatest | worst corner |
|---|---|---|---|---|---|
| log_slope | log_stack.slope_ratio | 1.98 to 2.02 | 1.999999 | 2.000003 | tt_cold |
| log_reference | log_stack.ref_error_db | at most 1 dB | 0.491 | 0.692 | ff_hot |
| log_weak_inversion | log_stack.n_change_pct | at most 5% | 0.26 | 1.75 | ss_cold |
| log_slope_factor (stretch) | log_stack.junction_n | 1.5 to 3 | 2.141 | 2.182 | |

The cell passes drc, lvs and pex, and its area with both rings is 1595.8 um².
The log_slope row catches a lost body tie. In a plain ngspice run of the
schematic at tt with MI1's body moved to VSS, the same bench gave a slope ratio
of 2.26.

Two faults guard the cell. gate_short straps MP2's gate to its drain in the layout
generator only, and lvs fails. well_spacing_cut draws the first island of the deep
n-well ring 1 um wider, which narrows the n-well strip beside MI2 to 0.6 um, and
drc fails on nwell.1.
