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
| IN | current in | 0 to 1 uA | the rectified input, flowing into the pin. The benches drive it from an ideal current source, and capacitance at IN makes a pulse train read low. |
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
is lower, and the log node recovers after each gap. The pulse bench holds
it to the crest_error row, as the next section but one describes.

## Readings of a rectified sine and a square wave

benches/sine.sp feeds IN with a full-wave rectified sine of irms at fin and
holds OUT at vout. The reading is the mean of I(OUT) over the sixth 200 us
window, taken from the integral of I(OUT), because ngspice's meas avg read a
sampled rectified sine 0.5% high (the sine deck on the stand-in of its tests,
2026-12-23). The bench prints error_db, the magnitude of
20·log10(reading/irms), gain_db with its sign, supply_ua, the mean current from
VDD over the window plus IBIAS, and ripple_pct, the peak-to-peak I(OUT) over
the window as a share of the reading. A dead output is floored at 1 fA, so
that it fails its row rather than voiding the run. benches/ripple.sp is the
same stimulus and ripple figure, and benches/square.sp drives a unipolar square
of 50% duty, crest factor 1.41, with edges of 0.1 us and prints error_db,
gain_db and ripple_pct. Tests run the three decks on stand-ins that pass the
input straight to the output, where the reading of a sine is 2·√2/π of its rms
and its ripple π/2, and the reading of the square 1/√2 of its rms.

Every detector bench carries the p-well to deep n-well junction of each
island off the supplies, eight elements generated from the layouts' island
tables, as the Island junctions document describes. `make bench` runs long
forms of the sine and square benches at six levels from 10 nA to 300 nA and
five frequencies from 1 kHz to 20 kHz, on the schematic at tt, into the
tables and plots of results/.

## Pulse trains and bursts

benches/pulse.sp reads a 10% duty pulse train of irms at fin, crest factor
3.16, against a rectified sine of the same RMS value. Both inputs run in one
ngspice run, the pulse train first and then, after `alterparam` and `reset`,
the sine, so that both readings come from the same devices and the same
mismatch sample. Each reading is the mean of I(OUT) over the sixth window. The
pulse edges take 0.1 us each and the top is shortened by two thirds of an
edge, so that the train's RMS value equals irms. The bench prints
crest_error_db as a magnitude, crest_db with its sign, and the gain of each
reading.

benches/burst.sp drives a rectified sine burst and then, in the same run, a
10% duty pulse burst, each after five windows at 0 A. A burst lasts six
windows and is followed by two windows at 0 A. The sine burst starts and
stops on zero crossings. The burst's own reading is the mean of I(OUT) over
its last window. The settling figure is the last time in the burst that
I(OUT) lies outside 1 dB of that reading, counted from the burst's start in
windows. An output that never stays inside the band gives the whole burst, six
windows, so a broken detector fails its row instead of voiding the run. The
envelope is the mean of I(OUT) over the one input period that ends 0.25,
0.5, 1 and 1.5 windows after the burst starts and after it stops, printed as a
share of the burst's reading. Its sixteen stretch rows at tt feed the model
comparison, which holds them to the ideal detector.

| row | figure | limit | conditions | least | greatest | worst point |
|---|---|---|---|---|---|---|
| crest_error | pulse.crest_error_db | at most 1 dB | 30 and 300 nA at 10 kHz | 0.050 dB | 0.371 dB | ff_cold, 300 nA |
| settling_sine | burst.settle_sine_windows | at most 1.5 windows | 10 and 300 nA at 20 kHz | 0.596 | 0.841 | ss_hot, 10 nA |
| settling_pulse | burst.settle_pulse_windows | at most 1.5 windows | 10 and 300 nA at 20 kHz | 0.532 | 0.764 | ss_cold, 10 nA |

The figures are from the detector schematic in `signoff run
signoff/rms_detector.toml` of 2026-12-23, the run that the Sign-off time
budget document times. The ideal detector settles a sine burst in 0.74
windows and a pulse burst in 0.59 (`make ideal`, 2026-12-23). The pulse train reads low against the sine
at every corner, by 0.05 to 0.07 dB at 30 nA and 0.30 to 0.37 dB at 300 nA.
At 10 nA rms, which the row does not name, the pulse peaks at 31.6 nA and
spends much of each pulse recharging the log node after its gap, so the pulse
train fails the crest_error limit once IN carries the capacitance of an
ordinary source. On the extracted cells a 10 nA rms pulse train at 20 kHz
fails it with no capacitance at IN.
At 300 nA the pulse peaks at 949 nA, where the stack's slope factor is lower
than over the range that the squaring_exponent row measures.

A pulse after the 90 us gap has to recharge the log node, the gates on it and
the island junction of MI1 before MI1 carries the pulse. We measured the time
from a pulse's leading edge in the sixth window until MI1 carries 90% of the
peak, on a copy of the log_square schematic with a 0 V source in MI1's drain,
through `signoff sim` of the pulse stimulus at all seven corners (2026-12-23).
At 30 nA it took 0.57 us to 0.87 us, the longest at ss_hot, against the pulse
width of 10 us. The sizing's recovery model gives 0.934 us at ss_hot. At
300 nA it took at most 0.15 us. The same run at tt with a time step of at most
10 ns gave 0.77 us at 30 nA against 0.81 us with the bench's steps.

At 10 nA a burst after 1 ms at 0 A starts late, because the log node and the
filter's nodes have fallen far and recover first. The rising envelope at tt
is 0.07 of the reading a quarter window in, against the model's 0.25, and
catches up by half a window. After a burst the output falls more slowly than
the ideal model's in the last half window, 0.15 to 0.20 of the reading 1.5
windows after the stop against the model's 0.085. The model's linear filter
reaches zero in finite time, which a log-domain filter whose currents stay
positive cannot follow. The late start adds about 0.04 windows to the
settling figure at tt, and the slow fall comes after the burst, where the
settling figure does not look.

`make bench` runs a long form of the burst bench at tt on the schematic at
10 nA and 300 nA, which writes the output's waveform, and draws it beside the
ideal model's into results/. With 0 A in, before the burst, the output sits
at about 0.48 nA, 0.048 of the 10 nA reading (the long burst bench's run of
2026-12-23).

## Sign-off

The rows below are in signoff/rms_detector.toml and hold at all seven
corners. The specification's rows name the detector, so the sine bench holds
it as xdut. Until the detector is drawn, signoff holds its schematic to each
such row in an item of its own, ROW/schematic, and the row's layout item
stays on the pending list. Our own binding rows may have no pending row, so
their decks, like the dc and exponent decks, wire the three cells as the
detector's schematic does, and the rows hold the cells' extracted netlists. A
unit test holds the decks' wiring to the schematic.

| row | figure | limit | conditions | netlist |
|---|---|---|---|---|
| reading_error | sine.error_db | at most 1 dB | 10, 30, 100 and 300 nA at 10 kHz | schematic |
| supply_current | sine.supply_ua | at most 5 uA | the same | schematic |
| mismatch_spread (stretch) | sine.gain_db | 3σ at most 1.5 dB | 40 samples at tt, 100 nA at 10 kHz | schematic |
| ripple (stretch) | sine.ripple_pct | at most 2% | 100 nA at 20 kHz | schematic |
| output_ripple | ripple.ripple_pct | at most 2% | 100 nA at 20 kHz | extracted cells |
| square_error | square.error_db | at most 1 dB | 30 and 300 nA at 10 kHz | extracted cells |
| crest_error | pulse.crest_error_db | at most 1 dB | 30 and 300 nA at 10 kHz | schematic |
| settling_sine | burst.settle_sine_windows | at most 1.5 windows | 10 and 300 nA at 20 kHz | schematic |
| settling_pulse | burst.settle_pulse_windows | at most 1.5 windows | 10 and 300 nA at 20 kHz | schematic |
| envelope rows (stretch) | burst.sine_rise_025 and the others | 0 to 1.1 | tt, 10 and 300 nA at 20 kHz | schematic |
| dc_error | dc.dc_error_db | at most 0.5 dB | 10, 30, 100 and 300 nA, OUT at 1.0, 1.65 and 2.3 V, VDD at 3.0, 3.3 and 3.6 V | extracted cells |
| dc_error_low (stretch) | dc.dc_error_db | at most 0.5 dB | 3 nA, the same OUT and VDD | extracted cells |
| dc_error_high (stretch) | dc.dc_error_db | at most 0.5 dB | 1 uA, the same OUT and VDD | extracted cells |
| squaring_exponent | exponent.exponent | 1.98 to 2.02 | | extracted cells |

The whole run `signoff run signoff/rms_detector.toml` under `make test` of
2026-12-23, with the island junctions in every detector bench, gave the
figures below.

| row | least | greatest | worst point |
|---|---|---|---|
| reading_error | 0.0001 dB | 0.375 dB | ff_hot, 10 nA |
| supply_current | 0.151 uA | 0.885 uA | ff_hot, 300 nA |
| mismatch_spread | | 1.440 dB | met by signoff at tt, the mean plus 3σ, see below |
| ripple | 0.196% | 0.772% | ff_cold |
| output_ripple | 0.068% | 0.434% | tt_cold |
| square_error | 0.005 dB | 0.264 dB | ss_cold, 300 nA |
| dc_error | 0.0005 dB | 0.436 dB | ff_hot, 10 nA, 3.6 V, OUT at 1.0 V |
| dc_error_low | 0.025 dB | 2.717 dB | missed at ff_hot, 3 nA, 3.6 V, OUT at 1.0 V |
| dc_error_high | 0.143 dB | 0.293 dB | ss_hot, 1 uA, 3.0 V, OUT at 2.3 V |
| squaring_exponent | 2.0047 | 2.0083 | ss_hot |

Every kit device of several fingers in the schematics gives mult beside m.
The kit scales each device's threshold and MiM mismatch by 1/√(W·L·mult),
and ngspice's m leaves mult at 1, so without it thirteen fingers would share
one draw of a single finger's spread. The nominal figures do not depend on
mult, and LVS still matches. The 40 mismatch samples of the same run gave a
mean gain of −0.102 dB and a standard deviation of 0.514 dB, so 3σ is
1.542 dB, and the samples ran from −1.429 dB to 1.210 dB. signoff judges the
stretch row met at 1.440 dB, the mean plus 3σ, and prints the mean minus 3σ,
−1.644 dB, beside it. By the specification's words, 3σ at most 1.5 dB, the
row is missed by 0.04 dB, so the detector's matching stays open. The 40
samples take 22 core-seconds, as the Sign-off time budget document counts. Before mult was given, the same samples gave a
standard deviation of 0.931 dB (the whole run under `make test` of the same
day before the change).

The model comparison holds the tt readings and the 20 kHz ripple of this run
to the ideal detector, as the Model comparison document describes. The
readings were 0.151, 0.065, 0.037 and 0.146 dB from 10 nA to 300 nA, and the
ripple 0.261% against the model's 0.474%.
The comparison also holds the burst envelopes at tt to the model, in time
rather than in share. In the whole sign-off under `make test` of 2026-12-23
with the burst bench, all 37 conditions passed, and the envelope sample
farthest from the model, the 10 nA pulse fall 1.5 windows after the stop,
lay 0.29 windows away against a band of 0.5.

The filter_cap_open_ripple fault, the opened filter capacitor, was caught by
output_ripple at 2.17% to 3.63% at all seven corners, and the second
mirror_double_width entry by reading_error's schematic item at 5.57 to
6.20 dB, in the same run.

The filter_cap_open_settling_pulse entry applies the same opened capacitor to
the pulse burst, and settling_pulse's schematic item caught it. We ran the
patched schematic once before the entry went in (`signoff sim` of the burst
bench on a patched copy, 2026-12-23). At 300 nA the pulse burst settled in
2.00 windows at the three tt corners, 1.503 at ss_cold, 1.75 at ss_hot and
never at ff_cold and ff_hot, where it printed 6, so the row is out of band at
every corner. At 10 nA it settled in 1.03 to 1.28 windows, except 1.51 at
ff_cold. The sine burst still settled in 0.69 to 0.95 windows, as the
capacitor study predicts. The ss_cold figure at 300 nA lies only 0.003
windows past the row's limit.

We ran the dc and exponent benches once outside CI at the crossings, ss at
−40 °C with the resistor and cap corners low and ff at 85 °C and 3.0 V with
them high, at 10 nA and 300 nA with OUT at 1.0, 1.65 and 2.3 V (`signoff sim`
of a copy of the configuration with those corners, 2026-12-23). dc_error was
at most 0.138 dB and 0.378 dB, and the exponent 2.006 and 2.005. The cell rows
held there too, root_gain within −0.098 and 0.132 dB and lowpass2_offset at
most 0.252 dB.

We ran the sine, ripple and square benches once at the same two crossings
too (`signoff run --only spec` of a scratch configuration with those corners,
2026-12-23). At 10 nA and 100 nA the reading was within
0.093 dB at the cold crossing and 0.350 dB at the hot one, the supply current
at most 0.429 uA, the ripple of the schematic at most 0.654% and that of the
extracted cells at most 0.608%, both at 20 kHz and 100 nA at the cold
crossing. square_error was at most 0.270 dB.

The pulse and burst benches ran once at the same two crossings too (`signoff
sim` of a scratch configuration with those corners, 2026-12-23).
settling_sine was at most 0.841 windows and settling_pulse at most 0.658, both
at the hot crossing with 10 nA, and crest_error at most 0.370 dB at the cold
crossing with 300 nA. Nothing failed.
