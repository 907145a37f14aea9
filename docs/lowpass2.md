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
| SHIFTED | voltage out | one pfet gate voltage above OUT | gate bias of root_exp's cascode |
| IBIAS | current in | 100 nA at 27 °C | PTAT reference current sunk by the cell |
| VDD | supply | 3.3 V | deep n-well, n-well and pfet sources |
| VSS | ground | 0 V | guard ring, capacitors and tails |

## Circuit

Node 1 (S1, capacitor C1) and node 2 (S2, capacitor C2) each sit on the
sources of body-tied nfets, W = 7 um and L = 2 um with one finger, each in its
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
and MN3) and node 2's tail (MNT2), and 2·I0 to node 1's tail (MNT1). IBIAS
reaches MN0 through the diode MX, and MKN, on MX's gate with a sixteenth of
its width, cascodes MN1. MN1's drain then sits at MN0's drain voltage instead
of near VDD. The tails work with their drains on the filter's nodes, down to
0.21 V at ff_hot with 10 nA (an operating point of the detector schematic,
2026-12-23). Before MKN, MN1's current ran 4.8% above node 2's tail and MA's
9% below ML1's (an ngspice operating point of the first assembly at ff_hot with 10 nA and 3.0 V, 2026-12-23). Node 1
therefore keeps I0·X2/X1 − I0, and node 2's level shift and tail cancel. MC's
current enters node 2 once, and the copy mirrors (MPC0 to MPC1 is 1:2, MNC0 to
MNC1 is 2:2) take it out twice, which leaves node 2 with I0·(U − X1)/X2.

The pfet mirrors are cascoded, because a pfet_g5v0d10v5 at these currents
runs about 10% more current for each volt of drain voltage (a plain ngspice
sweep of a W = 8 um, L = 8 um mirror at tt and 6.25 nA, 2026-12-23). The level mirror
MP0 to MP2 has its cascodes MK0 to MK2 on a gate bias from the narrow diode MKL,
and the copy mirror MPC0 to MPC1 has MKC0 and MKC1 on one from MKB. MK0 and
MKC0 drive their mirrors' gates, so MC's drain sits one pfet gate voltage below
VDD. The level shift currents drop through the small diodes MD1 and MD2 on
their way to OUT and G2, and the top of MD1 is the port SHIFTED. They take away the top of those nodes' range, so
that a level shift gives out before MC loses its drain voltage. Without them,
or with the thesis' form of node 2, which has no tail, a DC operating point
latched node 2 at the top rail (see the sizing document).

C1 and C2 are the two capacitors of one MiM array primitive, 6 and 23 units of
cap_mim_m3_1 15.805 um square, inside a ring of dummy units, with the bottom
plate on VSS. schematic/lowpass2.spice is the hand-written netlist that LVS
holds the layout to, and the generator takes every size from build/sizing.json.

## Layout

The deep n-well ring holds three bands of devices. The bias mirror fills the
bottom band. The middle band holds, from the left, the level shift mirror, the
copy mirror, the two cascode gate diodes one above the other and the sink
mirror. The top band is one row of single devices. MX and MKN sit side by side on the
left, each in an island on VSS, then the cascodes and series diodes, and the
five islands of the filter devices on the right.
The mirrors are drawn as their variants in the Primitives document draw them.
Nets run on met1 in channels between the bands and on met2 where they drop from
a device into a channel.

The MiM array sits right of the deep n-well ring, inside the same p-tap guard
ring. It may not lie over the devices, because the Periphery Rules (capm.10)
keep capm off n-well, diffusion, tap, poly, li and met1. S1 and S2 rise in a
column of their own at the right edge of the ring, next to the filter's
islands. S1 lands on TOP1 beside the array, and S2 reaches TOP2 over the top
of the array on met4. IN, OUT, SHIFTED and IBIAS leave on met2 at the left
edge, above the top channel. VDD is the deep n-well ring's met1 and VSS the guard ring's.

IN is the detector's log node, which collapses at every zero crossing of a
rectified input, and OUT is a node of about 9 MΩ, n·UT/I0 at an I0 of
6.25 nA, so we keep the two at least
1.4 um apart on the same or adjacent metals. IN's trunk runs last in the top
channel over a VSS trunk of its whole length, its drop to MU crosses the other
trunks on met3, and its riser and exit lie two columns and two exits from
OUT's. Magic's extraction gave 3.93 fF from IN to OUT before and gives 0.04 fF
now (`signoff extract signoff/rms_detector.toml lowpass2`, 2026-12-23), and the
detector's output ripple at 100 nA rms and 20 kHz on the extracted cells fell
from 2.98% to 3.71% over the seven corners to 0.07% to 0.51% (`signoff run
--only spec` of a scratch configuration with the ripple bench, 2026-12-23).

## Sign-off
The rows below are in signoff/rms_detector.toml. Each binding row holds at all
seven corners of the specification on the extracted netlist. The figures come
from the whole run `signoff run signoff/rms_detector.toml` under `make test` of
2026-12-23 (signoff 1.6c), which ended SIGNOFF OPEN with only the detector's
rows open.

| row | figure | limit | least | greatest | worst corner |
|---|---|---|---|---|---|
| lowpass2_omega0 | lowpass2.omega0_ratio | 0.9 to 1.1 | 0.957 | 0.982 | ff_cold |
| lowpass2_q | lowpass2.q | 0.5196 to 0.6351 | 0.562 | 0.583 | ss_hot |
| lowpass2_offset | lowpass2.offset_db | at most 0.3 dB | 0.040 | 0.262 | ff_hot at 3.6 V |

Before IN was moved away from OUT, Q was 0.561 to 0.581 and the other figures
were the same to the table's digits (the whole run under `make test` of the
same day before the change).

The cell passes drc, lvs, pex and the ring check. Its area with both rings is
48,471 um², and pex gives it 6,798 fF of wiring (`signoff run --only
drc,lvs,pex`, 2026-12-23), of which about 5 pF is the deep n-well between VDD
and VSS.

lowpass2_offset holds the cell to its 0.3 dB share of the detector's static
error. The bench takes the lowest and highest IN that the detector gives at
the corner from a copy of log_square's stack at 10 nA and 300 nA, sweeps IN
over that range and takes the largest offset of OUT against IN. It prints it
as the reading error it causes, 20·log10(e) times the offset over 2·n·UT, and
runs at VDD of 3.0, 3.3 and 3.6 V. Tests run it on a behavioural biquad with a
known offset that rises or falls with IN. offset_mv, OUT against IN at 1.4 V,
is printed for the record.

benches/lowpass2.sp holds IN at 1.4 V with 1 V of AC on it and runs an AC
analysis from 1 Hz to 1 GHz. ω0 is the frequency at which OUT lags IN by 90°,
and Q is the gain there over the gain at 1 Hz, which is exact for a biquad and
gives a number for any response with two poles, so a broken filter prints a
figure out of band rather than a failed measure. The row compares ω0 with
I0/(n·UT·√(C1·C2)). I0 is the corner's IBIAS over 16, n is the slope of a
body-tied device of the filter devices' size from 3 nA to 12 nA, and C1 and C2
are MiM units of the filter's size and count at the corner, each with the
sizing's estimate of its node's island and wiring capacitance added. The slope
device sits in the bench rather than in the cell, so that a filter whose
devices lost their body ties cannot bring its own n. With the five devices'
bodies on VSS the bench gave a ratio of 1.467 on the schematic at tt. A test
runs the bench on a behavioural biquad of known ω0 and Q.

A latched filter fails the rows as well, since the AC analysis starts from
the operating point. In transients of the schematic started from two states
at the top rail and one at the bottom, node 2 came back to its operating point
within 10 ms at tt, ss_cold and ff_hot (plain ngspice, 2026-12-23).

We ran the bench once outside CI at the crossings, ss at −40 °C with the
resistor and cap corners low and ff at 85 °C and 3.0 V with them high, from a
copy of the configuration with those corners, on the schematic (`signoff sim`,
2026-12-23). The ω0 ratio was 1.030 and 1.044, Q 0.553 and 0.536, and
lowpass2_offset 0.040 dB and 0.252 dB. The schematic has no wiring, so its ω0
ratio lies above the extracted one.

The fault filter_cap_open_settling opens C1 by ending the met4 strap from S1 at
its landing in the layout generator and putting C1's top plate on a net of its
own in the schematic. In the same whole run it was caught by lowpass2_omega0,
and a run of the patched copy gave 3.24 to 3.72 at all seven corners
(`signoff sim` of its bench, 2026-12-23). The opened
plate has no DC path, so the patch also gives every node of the copy's
configuration a 1000 TΩ shunt. signoff reads the patched configuration in the
fault's copy, since a probe fault that changed only a scratch configuration's
shunt to 1 kΩ was caught by log_slope (`signoff run --only faults`,
2026-12-23), so the unpatched sign-off runs without the shunt. In a copy
patched without it (`signoff run --only faults` of a scratch configuration,
2026-12-23), ngspice found no operating point at any corner and stopped at a
singular matrix on the opened plate.
