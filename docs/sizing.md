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

Every figure below is from the sizing run `make sizing` of 2026-12-22 on the
characterisation run `python -m rastercells.characterise` of the same day,
unless a row names another run.

## The averaging filter

The thesis' Section 2.1 gives 12/(s² + 6s + 12) for a one second window. We
substitute sτ for s with τ = 200 us and read ω0 and Q from the scaled
polynomial, which gives ω0 = √12/τ = 17,320.5 rad/s and Q = √12/6 = 0.5774.

The filter is the thesis' log-domain biquad (Sections 2.2 and 3.1) on two
capacitors. Written for the state currents X1 and X2 of its two capacitor
nodes, with U the squared input, it is

    T1·dX1/dt = X2 − X1
    T2·dX2/dt = U − 2·X1 + X2

with Ti = n·UT·Ci/I0. X1 is the output, and X1/U is ω0²/(s² + s·ω0/Q + ω0²).
The thesis' equations 20 and 21 give C1 and C2 once k is the inverse of one
junction's n·UT and λ is I0/ω0. Their product fixes ω0 = I0/(n·UT·√(C1·C2)) and
their ratio, 4.79, fixes Q. rastercells/ideal.py integrates the same node
equations, so the model's node states are the filter's device currents.

## Circuit plan

The detector is one translinear loop from VSS to VSS. The input current drops
across two junctions of log_square, the filter adds and removes one junction
at each of its two nodes, and root_exp drops the result across two stacked
junctions that carry the output current. Four junctions go up and four come
down, so the output equals the input's rms as long as the loop's devices are
equal and carry equal bias currents. Neither IBIAS nor any reference stack
enters the reading. log_square keeps its reference stack for its own cell bench.

| cell | device | kind | W (um) | L (um) | fingers | units | carries |
|---|---|---|---|---|---|---|---|
| log_square | MI1, MI2 | nfet | 10 | 1 | 3 | 1 | the input |
| log_square | MR1, MR2 | nfet | 10 | 1 | 3 | 1 | the reference copy |
| log_square | MB1, MB2 | nfet | 8 | 8 | 1 | 1 | IBIAS |
| log_square | MP1, MP2 | pfet | 8 | 8 | 1 | 1 | IBIAS |
| lowpass2 | MU | nfet | 10 | 1 | 2 | 1 | I0·U/X2 into node 2 |
| lowpass2 | ML2 | nfet | 10 | 1 | 2 | 1 | I0, level shift on node 2 |
| lowpass2 | MA | nfet | 10 | 1 | 2 | 1 | I0·X2/X1 into node 1 |
| lowpass2 | ML1 | nfet | 10 | 1 | 2 | 1 | I0, level shift on node 1 |
| lowpass2 | MC | nfet | 10 | 1 | 2 | 1 | I0·X1/X2 into node 2 |
| lowpass2 | MN0 | nfet | 8 | 8 | 4 | 16 | IBIAS |
| lowpass2 | MN1, MP0, MP1, MP2 | nfet, pfet | 8 | 8 | 4 | 1 | I0 to the level shifts |
| lowpass2 | MNT | nfet | 8 | 8 | 4 | 2 | 2·I0 from node 1 |
| lowpass2 | MPC0 | pfet | 8 | 8 | 4 | 1 | MC's current |
| lowpass2 | MPC1, MNC0, MNC1 | pfet, nfet | 8 | 8 | 4 | 3 | 3·I0·X1/X2 from node 2 |
| root_exp | MQ1, MQ2 | nfet | 10 | 1 | 3 | 1 | the output |
| root_exp | MPO0, MPO1 | pfet | 8 | 8 | 8 | 1 | the output, to OUT |

Every nfet of the loop sits in its own isolated p-well with its body on its
source. MQ1 has its gate on the filter's output level and its source on the
diode MQ2, so the pair halves the filter's voltage, and MPO0 and MPO1 copy
MQ1's drain current to OUT. log_square is drawn from this table. lowpass2 and
root_exp are drawn in their own change, which may revise their rows here.

All loop devices share one finger shape, W = 10 um and L = 1 um, so that their
thresholds match and the loop's gain is set by finger counts alone. The counts
balance (3·3·2·2 up, 2·2·3·3 down), and MC has MU's size because the feedback
current is I0·(MC·MA)/(ML2·ML1) in finger counts.

## Bias and capacitors

I0 is IBIAS/16, one unit against the sixteen units of MN0. With PTAT IBIAS it
is 4.86 nA at −40 °C, 6.25 nA at 27 °C and 7.46 nA at 85 °C, so I0/UT and ω0
stay flat over temperature. At tt the filter needs C1 = 2.932 pF and
C2 = 14.049 pF in all. After the island and wiring capacitance of each node,
the MiM arrays give them with 8 and 39 units of cap_mim_m3_1, each 13.205 um
square. Eight is the fewest units of C1 that hold Q within 0.5% of 0.5774.

| corner | n at I0 | C1 (pF) | C2 (pF) | ω0 (rad/s) | ω0 against the design | Q |
|---|---|---|---|---|---|---|
| tt | 2.174 | 2.940 | 14.016 | 17,317 | 1.000 | 0.5796 |
| tt_cold | 2.180 | 2.939 | 14.014 | 17,274 | 0.997 | 0.5794 |
| tt_hot | 2.162 | 2.940 | 14.017 | 17,407 | 1.005 | 0.5796 |
| ss_cold | 2.181 | 3.320 | 15.847 | 15,273 | 0.882 | 0.5790 |
| ss_hot | 2.167 | 3.322 | 15.850 | 15,368 | 0.887 | 0.5792 |
| ff_cold | 2.178 | 2.581 | 12.297 | 19,691 | 1.137 | 0.5799 |
| ff_hot | 2.156 | 2.583 | 12.299 | 19,882 | 1.148 | 0.5800 |

The cap corners dominate the spread. The tails may also come out up to 8.3%
high, as log_square's reference copy did (0.692 dB at ff_hot in the whole
sign-off run of 2026-12-22), so the fastest case the corner check runs is
ff_hot with its tails 8.3% high, at 1.243 times the design's ω0.

## Budgets

| budget | figure | limit | worst case |
|---|---|---|---|
| settling of a 20 kHz sine burst | 0.844 windows | 1.3 windows | slowest ω0, ss_cold |
| settling of a 20 kHz pulse burst | 0.777 windows | 1.3 windows | slowest ω0, ss_cold |
| ripple excursion of a sine burst | 0.032 dB | 0.8 dB | fastest ω0, ff_hot |
| ripple excursion of a pulse burst | 0.361 dB | 0.8 dB | fastest ω0, ff_hot |
| inversion coefficient of a loop device | 0.0247 | 0.1 | MI1 at 949 nA, ss_cold |
| log node recovery after a 0 A gap | 0.904 us | 1.0 us | 30 nA rms pulse, ss_hot |
| leakage on a filter node | 0.131% of I0 | 1% | node 2 at 85 °C |
| gain error of the loop from its sizes | 0 dB | 0.01 dB | |
| supply current at 300 nA rms | 1.160 uA | 5 uA | 85 °C |
| area of the detector | 57,656 um² | 80,000 um² | |
| 3σ spread of the gain (stretch) | 1.741 dB | 1.5 dB | largest share from MC |
| log node recovery in a 10 nA pulse burst (not held) | 2.143 us | 0.5 us | ss_hot |

The settling and ripple figures come from the ideal model at the slowest and
fastest ω0 of the corners. The two limits are the design's own margins, 1.3
windows against the specification's 1.5, and a ripple dip at least 0.2 dB
inside the 1 dB band.

The inversion coefficient is a device's largest current over its specific
current, which we take from the sweeps as the current at which gm/Id has fallen
to 0.618 of its weak-inversion value. The kit's model of nfet_g5v0d10v5 has a
specific current of about 1.5 uA per square at L = 1 um, far above what its
n of 2.2 would suggest. The log stack would therefore stay in weak inversion
with a W/L of 5 to 8, and its size is set by the recovery budget and by
mismatch instead. Below 1 nA the hot corners' junction leakage bends the sweeps,
so that part is left out of the weak-inversion value.

The recovery budget models the log stack's two nodes with their capacitance
(the gates of MI1, MI2 and MU from the sweeps, MI1's island junction from the
kit's coefficients and 15 fF of wiring, as `signoff extract` of the six-finger
log_square on 2026-12-22 gave its IN net 11 fF). The stack sits at the pulse peak, is left at 0 A for the gap and is then
driven again, and the figure is the time until MI1 carries 90% of the peak.
It must lie within a tenth of the pulse bench's 10 us pulse. A sizing run with
six fingers per stack device gave 1.14 us, which is why the stack now has
three. The drain junctions of MI1 and MI2 are not in the model. In a 10 nA rms
burst of 5 us pulses the log node needs 2.1 us, which costs that burst's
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
the loop. They are ½ for each loop junction, 1 for the level shift and tail
mirrors and for MC, and 1.5 for the feedback copy mirror, whose error the
filter's coupling of 2 amplifies. The predicted 3σ spread of 1.741 dB misses
the specification's 1.5 dB stretch row. MC, MPC0 and the four other filter
devices carry most of it, and MC must keep MU's size, which the recovery budget
holds small.

## The filter with a capacitor opened

docs/filter_cap_open.md is the generated table of the model run with each
capacitor opened down to its node's wiring, for the filter_cap_open faults.
Opening C1 leaves a first-order lowpass with T2 = 126 us. Its ω0 read from the
rise time falls to 0.573 of the design, its ripple at 100 nA and 20 kHz rises
to 3.15%, and a pulse burst settles in 1.75 windows, while a sine burst still
settles in 1.05. Opening C2 sends node 2 between its rails, which breaks every
row but leaves figures that depend on where the rails are. The faults
therefore open C1, the output node's capacitor, and aim at lowpass2's ω0 row,
at settling_pulse and at output_ripple, which holds the ripple row's figure to
the same 2%.
