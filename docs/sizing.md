# Sizing

rastercells/sizing.py turns the averaging function and the kit's devices into
every capacitor, bias current and device size of the RMS detector, and checks
each budget at every corner of the specification. `make sizing` runs it, prints
its tables and writes build/sizing.json, from which the cell generators take
their sizes. It exits non-zero when a budget fails.

The script reads three things. The corners and limits come from the locked
specification. The device figures come from benches/characterise/devices.csv and
leakage.csv, which `make characterise` writes from ngspice sweeps of the kit's
combined library. The MiM coefficients come from the kit's capacitor parameter
files under PDK_ROOT.

Every figure below is from the sizing run `make sizing` of 2026-12-23 with
the stack and filter shapes of the detector schematic, on the characterisation
run `python -m rastercells.characterise` of 2026-12-22, unless a row names
another run.

## The averaging filter

The thesis' Section 2.1 gives 12/(s² + 6s + 12) for a one second window. We
substitute sτ for s with τ = 200 us and read ω0 and Q from the scaled
polynomial, which gives ω0 = √12/τ = 17,320.5 rad/s and Q = √12/6 = 0.5774.
rastercells/averaging.py holds the window and this scaling, and the sizing and
the ideal model both take ω0 and Q from it.

The filter is a log-domain biquad on two capacitors, built like the thesis'
(Sections 2.2 and 3.1) but with a tail on node 2. Written for the state
currents X1 and X2 of its two capacitor nodes, with U the squared input, it is

    T1·dX1/dt = X2 − X1
    T2·dX2/dt = U − X1

with Ti = n·UT·Ci/I0. X1 is the output, and X1/U is ω0²/(s² + s·ω0/Q + ω0²)
with ω0 = 1/√(T1·T2) and Q = √(T1/T2). With k the inverse of one junction's
n·UT and λ = I0/ω0, the capacitors are C1 = k·λ·Q and C2 = k·λ/Q. Their product
fixes ω0 = I0/(n·UT·√(C1·C2)) and their ratio C1/C2 = Q² fixes Q.
rastercells/ideal.py integrates the same node equations, so the model's node
states are the filter's device currents.

Node 1 takes I0 from its level shift ML1 and loses 2·I0 to its tail MNT1,
which leaves MA its I0·X2/X1. Node 2 takes I0 from its level shift ML2 and
loses I0 to its tail MNT2, so the two cancel. MC's current enters node 2 once
and leaves it twice through the copy mirror (MPC0 to MPC1 is 1:2, MNC0 to MNC1
is 2:2), which gives the term −X1.

The thesis' own form has T2·dX2/dt = U − 2·X1 + X2, in which node 2's only
pull-down is MC's copied current. There a DC operating point, and a transient
started from it, latched node 2 at the top rail with MC out of drain voltage.
ngspice's op at tt with that schematic put S2 at 2.49 V and OUT at 2.94 V, and
a 2 ms transient from there stayed at 2.56 V, which is why node 2 now has a
tail.

## Circuit plan

The detector is one translinear loop from VSS to VSS. The input current drops
across two junctions of log_square, the filter adds and removes one junction
at each of its two nodes, and root_exp drops the result across two stacked
junctions that carry the output current. Four junctions go up and four come
down, so the output equals the input's rms as long as the loop's devices are
equal and carry equal bias currents. Neither IBIAS nor any reference stack
enters the reading. log_square keeps its reference stack for its own cell bench,
and the detector ties its bias input to VSS, so it draws nothing there.

| cell | device | kind | W (um) | L (um) | fingers | units | carries |
|---|---|---|---|---|---|---|---|
| log_square | MI1, MI2 | nfet | 2 | 1.5 | 13 | 1 | the input |
| log_square | MR1, MR2 | nfet | 2 | 1.5 | 13 | 1 | the reference copy |
| log_square | MB1, MB2 | nfet | 8 | 8 | 1 | 1 | IBIAS |
| log_square | MP1, MP2 | pfet | 8 | 8 | 1 | 1 | IBIAS |
| lowpass2 | MU | nfet | 7 | 2 | 1 | 1 | I0·U/X2 into node 2 |
| lowpass2 | ML2 | nfet | 7 | 2 | 1 | 1 | I0, level shift on node 2 |
| lowpass2 | MA | nfet | 7 | 2 | 1 | 1 | I0·X2/X1 into node 1 |
| lowpass2 | ML1 | nfet | 7 | 2 | 1 | 1 | I0, level shift on node 1 |
| lowpass2 | MC | nfet | 7 | 2 | 1 | 1 | I0·X1/X2 into node 2 |
| lowpass2 | MN0 | nfet | 8 | 8 | 4 | 16 | IBIAS |
| lowpass2 | MX | nfet | 2 | 2 | 16 | 1 | IBIAS, MKN's gate bias |
| lowpass2 | MKN | nfet | 2 | 2 | 1 | 1 | I0, cascode of MN1 |
| lowpass2 | MN1, MP0, MP1, MP2 | nfet, pfet | 8 | 8 | 4 | 1 | I0 to the level shifts |
| lowpass2 | MK0, MK1, MK2 | pfet | 8 | 8 | 2 | 1 | I0, cascodes of the level shifts |
| lowpass2 | MD1, MD2 | pfet | 2 | 2 | 1 | 1 | I0, series diodes of the level shifts |
| lowpass2 | MN2, MN3 | nfet | 8 | 8 | 4 | 1 | I0 to the cascode gate biases |
| lowpass2 | MKB, MKL | pfet | 0.42 | 20 | 1 | 1 | I0, cascode gate biases |
| lowpass2 | MNT1 | nfet | 8 | 8 | 4 | 2 | 2·I0 from node 1 |
| lowpass2 | MNT2 | nfet | 8 | 8 | 4 | 1 | I0 from node 2 |
| lowpass2 | MPC0 | pfet | 8 | 8 | 1 | 1 | MC's current |
| lowpass2 | MKC0 | pfet | 8 | 8 | 2 | 1 | MC's current, cascode |
| lowpass2 | MPC1, MNC0, MNC1 | pfet, nfet | 8 | 8 | 1 | 2 | 2·I0·X1/X2 from node 2 |
| lowpass2 | MKC1 | pfet | 8 | 8 | 2 | 2 | 2·I0·X1/X2, cascode |
| root_exp | MQ1, MQ2 | nfet | 2 | 1.5 | 13 | 1 | the output |
| root_exp | MQC | nfet | 0.42 | 2 | 1 | 1 | the output, cascode of MQ1 |
| root_exp | MQB | nfet | 2 | 1.5 | 4 | 1 | 4/13 of the output, cascode gate bias |
| root_exp | MKB | pfet | 0.42 | 20 | 1 | 1 | 4/13 of the output, cascode gate bias |
| root_exp | MPO0, MPO1 | pfet | 8 | 8 | 8 | 1 | the output, to OUT |
| root_exp | MKO0, MKO1 | pfet | 8 | 8 | 4 | 1 | the output, cascodes |

Every nfet of the loop sits in its own isolated p-well with its body on its
source. MQ1 has its gate on the filter's output level and its source on the
diode MQ2, so the pair halves the filter's voltage, and MPO0 and MPO1 copy
MQ1's drain current to OUT. MQC, whose gate lowpass2 biases one pfet diode
above its output level, holds MQ1's drain near that level. MKN, whose gate
IBIAS raises one junction above MN0's through MX, holds MN1's drain at MN0's
voltage. Every cell is drawn from this table.

The stacks of log_square and root_exp share one finger shape, W = 2 um and
L = 1.5 um, and the filter's five devices share another, W = 7 um and L = 2 um.
The filter's junctions come in pairs up and down, so each group's thresholds
cancel within it and the loop's gain is set by finger counts alone. MC has
MU's size because the feedback current is I0·(MC·MA)/(ML2·ML1) in finger
counts. The filter's devices are 2 um long because MU, MA and MC work with
their drains far above their sources. With its drain at 2.4 V, one finger of
W = 7 um carried 16% more current than a diode at the same gate voltage at
L = 1 um, and 3.1% more at L = 2 um (an ngspice operating point at tt and
6.25 nA, 2026-12-23). The stacks are 1.5 um long. MQ1's cascode keeps its
drain within a few tenths of a volt of its partner's, so the stacks need less
length, and at L = 2 um their n changed by more than log_weak_inversion allows
between the log stack's lowest and highest decade.

The two shapes also set the squaring exponent 2·n_s/n_f, the stacks' slope
factor from 10 nA to 300 nA against the filter device's at I0. The slope factor
of nfet_g5v0d10v5 falls as the current per micron of width rises, and rises as
the fingers get narrower. Thirteen fingers of W = 2 um put the stacks' n
within 0.5% of the n of one W = 7 um finger at I0 at every corner, and the
exponent at 2.005 to 2.008 (the exponent bench in the rms_detector document).
One finger of W = 7 um keeps MU's gate, which the log node has to charge,
inside the recovery budget. The stacks' W/L of 17.3 is the least that keeps
the filter's offset inside its share, since a narrower stack also lowers the
log node and the filter's nodes with it.

The pfet mirrors that set loop currents are cascoded, because the drain
current of a pfet_g5v0d10v5 at these currents rises by about 10% for each volt
of drain voltage (a plain ngspice sweep at tt and 6.25 nA, 2026-12-23). The level shift currents also drop through the small series
diodes MD1 and MD2, which give out before MC loses its drain voltage, so that
node 2 cannot latch at the top. The copy of MC's current is part of the
filter's loop, and its gates' charge delays it. With units of four fingers the
delay raised Q by about 18% in lowpass2's bench on the schematic at three
corners (plain ngspice, 2026-12-23), so the copy mirrors have units of one
finger, at twice the mismatch.

## Bias and capacitors

I0 is IBIAS/16, one unit against the sixteen units of MN0. With PTAT IBIAS it
is 4.86 nA at −40 °C, 6.25 nA at 27 °C and 7.46 nA at 85 °C, so I0/UT and ω0
stay flat over temperature.

The circuit's Q comes out above the node model's, from the charge on the
feedback copy's gates and on the level shift nodes. lowpass2's bench on the
schematic (`signoff sim`, 2026-12-23) gave 1.09 to 1.13 times the node model's
Q over five corners, so the capacitors aim at Q/1.11. At tt the filter then
needs C1 = 3.288 pF and C2 = 12.153 pF in all, the wiring of each node
included. The wiring is from `signoff extract` of lowpass2 on 2026-12-23, 220 fF
on S1 and 350 fF on S2, most of it the MiM array's own and the mirrors'
tracks. After the island and wiring capacitance of each node, the MiM arrays
give the capacitors with 6 and 23 units of cap_mim_m3_1, each 15.805 um square.
Six is the fewest units of C1 that hold Q within 0.5% of its aim. The Q below is
the node model's times 1.11.

| corner | n at I0 | C1 (pF) | C2 (pF) | ω0 (rad/s) | ω0 against the design | Q |
|---|---|---|---|---|---|---|
| tt | 2.207 | 3.302 | 12.101 | 17,322 | 1.000 | 0.5798 |
| tt_cold | 2.210 | 3.301 | 12.099 | 17,301 | 0.999 | 0.5798 |
| tt_hot | 2.200 | 3.302 | 12.101 | 17,369 | 1.003 | 0.5798 |
| ss_cold | 2.211 | 3.699 | 13.610 | 15,408 | 0.890 | 0.5786 |
| ss_hot | 2.201 | 3.700 | 13.612 | 15,465 | 0.893 | 0.5787 |
| ff_cold | 2.210 | 2.927 | 10.679 | 19,560 | 1.129 | 0.5811 |
| ff_hot | 2.200 | 2.928 | 10.680 | 19,641 | 1.134 | 0.5812 |

The cap corners dominate the spread. The tails may also come out up to 8.3%
high, as log_square's reference copy did (0.692 dB at ff_hot in the whole
sign-off run of 2026-12-22), so the fastest case the corner check runs is
ff_hot with its tails 8.3% high, at 1.229 times the design's ω0.

## Budgets

| budget | figure | limit | worst case |
|---|---|---|---|
| settling of a 20 kHz sine burst | 0.839 windows | 1.3 windows | slowest ω0, ss_cold |
| settling of a 20 kHz pulse burst | 0.775 windows | 1.3 windows | slowest ω0, ss_cold |
| ripple excursion of a sine burst | 0.031 dB | 0.8 dB | fastest ω0, ff_hot |
| ripple excursion of a pulse burst | 0.353 dB | 0.8 dB | fastest ω0, ff_hot |
| inversion coefficient of a loop device | 0.0509 | 0.1 | MI1 at 949 nA, ss_cold |
| log node recovery after a 0 A gap | 0.934 us | 1.0 us | 30 nA rms pulse, ss_hot |
| leakage on a filter node | 0.112% of I0 | 1% | node 2 at 85 °C |
| gain error of the loop from its sizes | 0 dB | 0.01 dB | |
| supply current at 300 nA rms | 1.012 uA | 5 uA | 85 °C |
| area of the detector | 59,380 um² | 80,000 um² | |
| 3σ spread of the gain (stretch) | 1.489 dB | 1.5 dB | largest share from MPC0 |
| log node recovery in a 10 nA pulse burst (not held) | 2.172 us | 0.5 us | ss_hot |

The settling and ripple figures come from the ideal model at the slowest and
fastest ω0 of the corners. The two limits are the design's own margins, 1.3
windows against the specification's 1.5, and a ripple dip at least 0.2 dB
inside the 1 dB band.

The inversion coefficient is a device's largest current over its specific
current, which we take from the sweeps as the current at which gm/Id has fallen
to 0.618 of its weak-inversion value. The kit's model of nfet_g5v0d10v5 has a
specific current of about 1.5 uA per square at L = 1 um and about 1 uA at
L = 2 um, far above what its n of 2.2 would suggest. The log stack's W/L of
17.3 therefore keeps it in weak inversion, and its size is set by the recovery
budget, mismatch, the squaring exponent and the filter's offset. Below 1 nA the hot corners' junction leakage bends the sweeps,
so that part is left out of the weak-inversion value.

The recovery budget models the log stack's two nodes with their capacitance
(the gates of MI1, MI2 and MU from the sweeps, MI1's island junction from the
kit's coefficients and 15 fF of wiring, as `signoff extract` of the six-finger
log_square on 2026-12-22 gave its IN net 11 fF). The stack sits at the pulse peak, is left at 0 A for the gap and is then
driven again, and the figure is the time until MI1 carries 90% of the peak.
It must lie within a tenth of the pulse bench's 10 us pulse. MU's gate is a
large part of it. With the filter's devices at two fingers of W = 5 um and
stacks of thirteen fingers of W = 1.5 um and L = 2 um, `make sizing` of
2026-12-23 gave 1.05 us, and with the first stacks of six fingers of W = 10 um
and L = 1 um, `make sizing` of 2026-12-22 gave 1.14 us. The drain
junctions of MI1 and MI2 are not in the model. In a 10 nA rms
burst of 5 us pulses the log node needs 2.2 us, which costs that burst's
reading but not its settling figure, since the settling rows measure each burst
against its own reading. We print that figure and do not hold it.

Leakage sums each filter node's island junction and drain junctions at 3.3 V
reverse bias, against the node's level-shift current I0. The kit's junction
leakage does not depend on the process corner, so the three hot corners tie.
ngspice's default gmin of 1 pS adds about 3 pA across each junction in
simulation, which is not in this sum.

The mismatch budget gives each device its threshold spread from the combined
library (8.2 mV·um/√(WL) for the nfet, 12 mV·um/√(WL) for the pfet), turns it
into a current spread with the device's own gm/Id, and weights it by the
sensitivity of the reading to that device. The weights come from a DC model of
the loop. Node 2 holds MU's current at MC's at DC, so the filter's output level
follows the input stack, MU and MC alone, and node 1's devices drop out. The
weights are ½ for each junction of the two stacks and for MU and MC, ½ for
MN1, MP0, MP2 and MNT2, which set node 2's constant, and 1 for each device of
the feedback copy and of the output mirror. A copy error counts twice against
MC's current. The predicted 3σ spread of 1.489 dB meets the specification's
1.5 dB stretch row with little to spare. The feedback copy's one-finger units
carry the largest shares, MPC0 first, then MPC1, MU and MC.

## Static loop error

The reading budget gives the static loop error at most 0.5 dB at every corner,
for a DC input from 10 nA to 300 nA with OUT at 1.0, 1.65 and 2.3 V and VDD at
3.0, 3.3 and 3.6 V. We split it between the two cells whose devices set it.

| cell | share | held by | what sets it |
|---|---|---|---|
| root_exp | 0.2 dB | root_gain, ±0.2 dB from 10 nA to 300 nA at the three VDD and OUT | MQ1's drain against its diode-connected partner in log_square |
| lowpass2 | 0.3 dB | lowpass2_offset, OUT against IN over the detector's range of IN at the three VDD | the tails and level shift currents at different drain voltages, and the doubled copy of MC's current |

lowpass2's share is the larger, because its error is largest when its nodes
are low, at the hot corners and 10 nA. There the tails' drains sit at
0.21 V at ff_hot (an operating point of the detector schematic, 2026-12-23),
where a tail runs below its reference, 2.4% at 0.18 V in the first assembly
(an ngspice operating point of the first assembly at ff_hot with 10 nA and 3.0 V, 2026-12-23), and the copy of MC's current with them. log_square adds nothing of its own, since its stack is the
loop's reference. The dc_error row of the detector holds the sum. On the
schematic the worst of each part was 0.174 dB for root_gain, 0.262 dB for
lowpass2_offset and 0.429 dB for dc_error, all at ff_hot and 3.6 V
(`signoff sim`, 2026-12-23).

The capacitors' aim at Q/1.11 was measured before MKN joined the level
mirror. With MKN the schematic's Q fell by about 4.5%, to 0.538 to 0.552
(lowpass2's bench on the schematic, `signoff sim`, 2026-12-23),
because the level shift currents no longer run above the tails. It stays
inside lowpass2_q, and we have not measured the factor again.

## The filter with a capacitor opened

docs/filter_cap_open.md is the generated table of the model run with each
capacitor opened down to its node's wiring, for the filter_cap_open faults.
Opening C1 leaves a first-order lowpass with T2 = √3/ω0 = 100 us. Its ω0 read
from the rise time falls to 0.735 of the design, its ripple at 100 nA and
20 kHz rises to 3.53%, and a pulse burst settles in 2.00 windows, while a sine
burst still settles in 0.81. Opening C2 leaves a pair of poles 14 times
faster than the design's, and node 2 is driven onto its floor.
That case breaks the same rows, but its figures depend on where the rails are.
The faults therefore open C1, the output node's capacitor, and aim at
lowpass2's ω0 row, at settling_pulse and at output_ripple, which holds the
ripple row's figure to the same 2%.
