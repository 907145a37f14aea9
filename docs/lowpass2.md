# lowpass2

lowpass2 averages the squared input. It is a second-order log-domain lowpass
whose two capacitor voltages are the logs of its state currents, so a voltage
of 2·n·UT·ln(Iin) at IN gives at OUT the log of the squared input filtered by
ω0²/(s² + s·ω0/Q + ω0²), with ω0 = 17,321 rad/s and Q = 0.577 for the 200 us
window. The sizing document gives the node equations, the synthesis of the two
capacitors and the reasons for every size.

## Ports

| port | direction | normal level | function |
|---|---|---|---|
| IN | voltage in | about 0.8 V to 2.0 V | the log of the squared input, from log_square |
| OUT | voltage out | about 0.8 V to 2.0 V | the log of the average, to root_exp |
| IBIAS | current in | 100 nA at 27 °C | PTAT reference current sunk by the cell |
| VDD | supply | 3.3 V | deep n-well, n-well and pfet sources |
| VSS | ground | 0 V | guard ring, capacitors and tails |

## Circuit

Node 1 (S1, capacitor C1) and node 2 (S2, capacitor C2) each sit on the
sources of body-tied nfets, W = 5 um and L = 2 um with two fingers, each in its
own isolated p-well with its body on its source.

| device | drain | gate | source and body | carries |
|---|---|---|---|---|
| MU | VDD | IN | S2 | I0·U/X2 into node 2 |
| ML2 | G2 | G2 | S2 | I0, level shift from node 2 |
| MC | FB | OUT | S2 | I0·X1/X2 into node 2 |
| MA | VDD | G2 | S1 | I0·X2/X1 into node 1 |
| ML1 | OUT | OUT | S1 | I0, level shift from node 1 to OUT |

The bias mirror takes IBIAS into sixteen units of MN0 and gives I0 = IBIAS/16
in one unit each to the level shifts (MN1), the two cascode gate biases (MN2
and MN3) and node 2's tail (MNT2), and 2·I0 to node 1's tail (MNT1). Node 1
therefore keeps I0·X2/X1 − I0, and node 2's level shift and tail cancel. MC's
current enters node 2 once, and the copy mirrors (MPC0 to MPC1 is 1:2, MNC0 to
MNC1 is 2:2) take it out twice, which leaves node 2 with I0·(U − X1)/X2.

The pfet mirrors are cascoded, because a pfet_g5v0d10v5 at these currents
runs about 10% more current for each volt of drain voltage. The level mirror
MP0 to MP2 has its cascodes MK0 to MK2 on a gate bias from the narrow diode MKL,
and the copy mirror MPC0 to MPC1 has MKC0 and MKC1 on one from MKB. MK0 and
MKC0 drive their mirrors' gates, so MC's drain sits one pfet gate voltage below
VDD. The level shift currents drop through the small diodes MD1 and MD2 on
their way to OUT and G2. They take away the top of those nodes' range, so
that a level shift gives out before MC loses its drain voltage. Without them,
or with the thesis' form of node 2, which has no tail, a DC operating point
latched node 2 at the top rail (see the sizing document).

C1 and C2 are the two capacitors of one MiM array primitive, 6 and 23 units of
cap_mim_m3_1 15.785 um square, inside a ring of dummy units, with the bottom
plate on VSS. schematic/lowpass2.spice is the hand-written netlist that LVS
holds the layout to, and the generator takes every size from build/sizing.json.

## Layout

## Sign-off
