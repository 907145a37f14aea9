# rms_detector

rms_detector is the RMS-to-DC converter. It takes a rectified input current at
IN and gives its RMS value as a current at OUT. It is log_square, lowpass2 and
root_exp wired in series and nothing else, one translinear loop from VSS to
VSS. log_square takes twice the log of the input, lowpass2 averages it and
root_exp halves and exponentiates the result. The loop's bias mirrors live
inside the cells. The detector is assembled in schematic so far, and its
layout is not drawn yet.

## Ports

| port | direction | normal level | function |
|---|---|---|---|
| IN | current in | 0 to 1 uA | the rectified input, flowing into the pin |
| OUT | current out | 10 nA to 300 nA | the reading, into a load held between 1.0 V and 2.3 V |
| IBIAS | current in | 100 nA at 27 °C | PTAT reference current sunk by the block |
| VDD | supply | 3.0 V to 3.6 V | deep n-well, n-well and pfet sources |
| VSS | ground | 0 V | guard rings, capacitors and tails |

## Circuit

| instance | cell | IN | OUT | other pins |
|---|---|---|---|---|
| x1 | log_square | IN | REF, not used | IBIAS on VSS |
| x2 | lowpass2 | IN | FILTERED | SHIFTED, IBIAS |
| x3 | root_exp | FILTERED | OUT | CASCODE on SHIFTED |

log_square's reference stack and its mirror serve only log_square's own cell
bench. In the detector its bias input is tied to VSS, so it draws nothing and
lowpass2's bias diode takes all of IBIAS. Fed from the one IBIAS pin, the
reference would cost 2·IBIAS from VDD (0.2 uA at 27 °C and 0.24 uA at 85 °C),
and log_square's bias diode of one unit beside lowpass2's sixty-four would
take 1.5% of IBIAS from the filter's I0.

SHIFTED is lowpass2's OUT raised by the series diode MD1, one pfet gate
voltage above FILTERED. It biases the gate of root_exp's cascode MQC, which
holds MQ1's drain near FILTERED, about where the drain of its diode-connected
partner in log_square sits. SHIFTED comes from lowpass2's level shift current,
which IBIAS sets, so the cascode has its bias whenever IBIAS flows and cannot
hold the output off at start-up.

The reading depends on the loop's junctions alone. Four junctions go up, two
in log_square and one at each filter node, and four come down, so neither
IBIAS nor the devices' specific current enters it to first order. What is left
is the static loop error of this document, the squaring exponent, and
mismatch.

## Static loop error

The reading budget gives the static loop error at most 0.5 dB, at a DC input
from 10 nA to 300 nA with OUT at 1.0, 1.65 and 2.3 V and VDD at 3.0, 3.3 and
3.6 V. The sizing document splits it into 0.2 dB for root_exp and 0.3 dB for
lowpass2, and each cell's bench holds its share.

The first assembly of the three cells read high everywhere, by up to 1.254 dB
at ff_hot with 10 nA, 3.6 V and OUT at 1.0 V. MQ1 worked with its drain one
pfet gate voltage below VDD against diode-connected partners, and at L = 1 um
that drain raised its current. The filter's OUT also sat above its IN when its
nodes were low, at the hot corners and 10 nA. Four changes bring the error to
0.429 dB at the same point.

- root_exp's cascode MQC holds MQ1's drain at about one junction above its
  gate, from lowpass2's SHIFTED, so it follows neither VDD nor the output.
- The stacks of log_square and root_exp have L = 1.5 um, so a drain voltage
  moves their current less than at L = 1 um.
- Narrower stack devices raise the log node, and with it the filter's nodes
  and the drain voltage of their tails. At 10 nA the log node rose from
  0.562 V to 0.620 V at ff_hot and from 0.631 V to 0.687 V at tt_hot (the
  exponent bench on the schematic, 2026-12-23).
- lowpass2's MN1, which sets the level shift currents, is cascoded by MKN from
  IBIAS, so that it works at its reference's drain voltage rather than near
  VDD. Its current had run 4.8% above node 2's tail (an ngspice operating point of the first assembly at ff_hot with 10 nA and 3.0 V, 2026-12-23).

We tried three other sets of shapes on the way, each on the whole set of cell
rows with `signoff sim` on the schematic (2026-12-23). Stacks of W = 1.5 um and
L = 2 um read 0.401 dB, but their n changed by 5.0% to 5.8% over the log
stack's range and failed log_weak_inversion. Stacks of L = 1 um kept that row
but left root_gain at up to 0.29 dB. Stacks of W = 2 um and L = 1.5 um without
MKN left lowpass2_offset at 0.35 dB. A cascode of MN1 from node 2's G2 cut the
filter's offset further, but the detector then failed to start within 1 ms
at the cold corners with 10 nA, because the cascode's bias came from the
current it set, and we left it out.

| corner | before, 10 nA | before, 300 nA | now, 10 nA | now, 300 nA |
|---|---|---|---|---|
| tt | 0.618 to 0.815 | 0.310 to 0.473 | 0.121 to 0.205 | −0.117 to −0.075 |
| tt_cold | 0.422 to 0.697 | 0.199 to 0.393 | 0.016 to 0.170 | −0.133 to −0.095 |
| tt_hot | 0.896 to 1.065 | 0.382 to 0.526 | 0.273 to 0.343 | −0.122 to −0.075 |
| ss_cold | 0.350 to 0.642 | 0.144 to 0.334 | −0.016 to 0.169 | −0.150 to −0.114 |
| ss_hot | 0.769 to 0.934 | 0.336 to 0.478 | 0.214 to 0.284 | −0.133 to −0.086 |
| ff_cold | 0.494 to 0.759 | 0.255 to 0.454 | 0.045 to 0.177 | −0.117 to −0.078 |
| ff_hot | 1.080 to 1.254 | 0.431 to 0.579 | 0.360 to 0.429 | −0.110 to −0.062 |

The table gives dc.dc_gain_db in dB over the nine combinations of VDD and
OUT at each corner and level, from `signoff sim signoff/rms_detector.toml dc
--schematic` of 2026-12-23, before on the first assembly and now on this
schematic. At 3 nA the hot corners read high, up to 2.71 dB at ff_hot,
where junction leakage reaches several percent of the input, and at 1 uA the
reading is 0.15 to 0.30 dB low. The stretch rows dc_error_low and
dc_error_high record both.

## Squaring exponent

log_square gives 2·n_s·UT·ln(Iin) with its stack's slope factor n_s, and the
filter's input device exponentiates it with its own n_f, so the filter
averages the input to the power p = 2·n_s/n_f. A pulse of duty d then reads
d^(1/p − 1/2) of its RMS value. A DC input cannot show p, so the
squaring_exponent row holds it by itself to 2 ± 0.02, which keeps a 10% pulse
within 0.1 dB.

The slope factor of nfet_g5v0d10v5 falls as the current per micron of width
rises, and rises as the fingers get narrower. The first stacks, three fingers
of W = 10 um and L = 1 um, ran at a higher current density than the filter's
two fingers of W = 5 um and L = 2 um, and p was 1.934 to 1.938 (`signoff sim`
of the exponent bench on the first assembly, 2026-12-23). The stacks now
have thirteen fingers of W = 2 um and L = 1.5 um, and the filter's devices one
finger of W = 7 um, which gives p = 2.005 to 2.008 over the seven corners
(`signoff sim signoff/rms_detector.toml exponent --schematic`, 2026-12-23).

benches/exponent.sp takes n_s from the detector's own log node, half its
slope against ln Iin from 10 nA to 300 nA in units of UT. It takes n_f from a
body-tied device of the filter devices' size in the bench, with its drain at
VDD like MU's, as its gate voltage's slope from I0/2 to 2·I0. A source that
follows the device's drain current feeds its gate, so the gate finds the
voltage for each test current. Each slope factor comes from its own device, so
a stack or filter device that changes its n moves p. Tests run the bench on
ideal junctions of known n, and on copies of the schematic in which the filter
device has L = 1 um (p = 2.028 at tt) or the stack has L = 0.5 um (1.933) or
its first shape. At W = 2 um the stack's n moves little with length, and L =
1 um, 2 um and 4 um gave 2.002, 2.000 and 1.997 at tt. These figures are from
the bench in ngspice on patched copies of the schematic, through the tests'
deck runner (2026-12-23).

A rough transient of the schematic at tt, a 10% pulse train of 300 nA rms at
10 kHz against a rectified sine of the same RMS value and both read over the
sixth window, gave −0.572 dB on the first assembly and −0.341 dB now (`signoff
sim` of a scratch bench, 2026-12-23). The rest of that gap is not the
exponent over 10 nA to 300 nA. The pulse peaks at 949 nA, where the stack's n
is lower, and the log node recovers after each gap. The pulse bench will hold
it to the crest_error row.

## Sign-off

The rows below are in signoff/rms_detector.toml. Until the detector is drawn,
both of its decks wire the three cells as its schematic does, so that each row
holds their extracted netlists at all seven corners. A unit test holds the
decks' wiring to the schematic. signoff fails a row whose cell has no layout,
even where its schematic meets it, so the decks cannot hold the detector's
own schematic until its layout exists.

| row | figure | limit | conditions |
|---|---|---|---|
| dc_error | dc.dc_error_db | at most 0.5 dB | 10, 30, 100 and 300 nA, OUT at 1.0, 1.65 and 2.3 V, VDD at 3.0, 3.3 and 3.6 V |
| dc_error_low (stretch) | dc.dc_error_db | at most 0.5 dB | 3 nA, the same OUT and VDD |
| dc_error_high (stretch) | dc.dc_error_db | at most 0.5 dB | 1 uA, the same OUT and VDD |
| squaring_exponent | exponent.exponent | 1.98 to 2.02 | |

In the whole run `signoff run signoff/rms_detector.toml` under `make test` of
2026-12-23, on the extracted cells, dc_error gave 0.001 to 0.430 dB with the
worst at ff_hot with 10 nA, 3.6 V and OUT at 1.0 V, and squaring_exponent
2.0048 to 2.0085 with the worst at ss_hot. dc_error_low missed its 0.5 dB at
2.71 dB, and dc_error_high gave 0.150 to 0.298 dB.

benches/dc_transfer.sp drives IN with a DC current, holds OUT at vout and
prints dc_gain_db, the signed 20·log10 of I(OUT) against the input, its
magnitude dc_error_db and supply_ua, the current from VDD and IBIAS together.
The input and IBIAS come from a supply of their own, so that their currents
stay out of VDD's. A dead output is floored at 1 fA. Tests run it on a
stand-in of known gain and supply current.

We ran the dc and exponent benches once outside CI at the crossings, ss at
−40 °C with the resistor and cap corners low and ff at 85 °C and 3.0 V with
them high, at 10 nA and 300 nA with OUT at 1.0, 1.65 and 2.3 V (`signoff sim`
of a copy of the configuration with those corners, 2026-12-23). dc_error was
at most 0.138 dB and 0.378 dB, and the exponent 2.006 and 2.005. The cell rows
held there too, root_gain within −0.098 and 0.132 dB and lowpass2_offset at
most 0.252 dB.
