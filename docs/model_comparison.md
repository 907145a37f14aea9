# Model comparison

The model comparison holds the detector's simulated sine and burst figures to
the ODE model of the ideal explicit detector. After the sign-off, it reads the
value of every row and condition that signoff left in spec/values.csv, takes
the values at tt on every netlist present, and compares each with the figure
that the model gives for the same input. A value passes when it lies inside a
band around the model's figure. The bands are wide enough for what the model
leaves out, and narrow enough that a model with its reading doubled, with its
ω0 doubled or halved, or with the rise and fall of its burst envelope
swapped, fails.

## Running it

```
python -m rastercells.comparison build/signoff/rms_detector/spec/values.csv build/ideal.json
```

`python -m rastercells.ideal build/ideal.json` writes the model's figures
first. The comparison prints one line for each condition and a closing line.

| column | contents |
|---|---|
| condition | the row and its where field, such as reading_error tt fin=10k irms=10n |
| netlist | the netlist of the worst value, and how many values there were when more than one |
| measured | the worst value of the condition |
| model | the model's figure for the same input |
| band | the lowest and highest value that agrees with the model |
| verdict | pass or FAIL |

| exit | meaning |
|---|---|
| 0 | every condition lies inside its band |
| 1 | at least one condition lies outside its band |
| 2 | an input is missing, unreadable or garbled, and nothing was judged |

## Conditions

| row | figure | condition at tt | model record | band |
|---|---|---|---|---|
| reading_error | sine.error_db | fin=10k, irms=10n, 30n, 100n and 300n | sine_10k_10n to sine_10k_300n, error_db | the model's figure ± 1 dB |
| ripple | sine.ripple_pct | fin=20k, irms=100n | sine_20k_100n, ripple_pct | 0.25 to 1.21 times the model's figure |
| envelope_sine_rise_025 to envelope_sine_fall_150 | burst.sine_rise_025 to burst.sine_fall_150 | fin=20k, irms=10n and 300n | burst_sine_20k_10n and burst_sine_20k_300n, rising and falling | the envelope band |
| envelope_pulse_rise_025 to envelope_pulse_fall_150 | burst.pulse_rise_025 to burst.pulse_fall_150 | fin=20k, irms=10n and 300n | burst_pulse_20k_10n and burst_pulse_20k_300n, rising and falling | the envelope band |

Each envelope row is the mean of I(OUT) over the input period that ends 0.25,
0.5, 1 or 1.5 windows after the burst starts (rise) or stops (fall), as a
share of the burst's own reading. The model's record holds the same shares
in rising_share and falling_share. It also holds the share taken every
hundredth of a window, from the edge to two windows after it, in rising_curve
and falling_curve, at the times that envelope_curve_windows gives.

A condition with values on both the schematic and the layout is judged on
each value, and the one that lies farthest toward its band's edge decides.
The comparison finds the model's record for a value among the records that
its row names, by the record's frequency and irms.

## Results

In the whole sign-off under `make test` of 2026-12-23, with the island
junctions in every bench, the readings at tt were 0.151, 0.065, 0.037 and
0.146 dB from 10 nA to 300 nA, and the ripple at 20 kHz was 0.2606%, 0.550
of the model's. All five conditions passed. The sections below use the
scratch run of the same day, which had no island junctions and gave nearly
the same figures.

The envelope rows at tt on the schematic, against the model, were these
(`signoff sim` of the burst bench at tt on the schematic, 2026-12-23). All
32 envelope conditions passed.

| edge | 0.25 windows | 0.5 windows | 1 window | 1.5 windows |
|---|---|---|---|---|
| sine rise, 10 nA | 0.072 | 0.550 | 0.936 | 0.997 |
| sine rise, 300 nA | 0.246 | 0.658 | 0.945 | 0.997 |
| sine rise, model | 0.249 | 0.627 | 0.931 | 0.996 |
| sine fall, 10 nA | 0.969 | 0.806 | 0.435 | 0.204 |
| sine fall, 300 nA | 0.950 | 0.763 | 0.381 | 0.155 |
| sine fall, model | 0.956 | 0.772 | 0.361 | 0.085 |
| pulse rise, 10 nA | 0.168 | 0.705 | 0.959 | 1.000 |
| pulse rise, 300 nA | 0.419 | 0.759 | 0.967 | 1.000 |
| pulse rise, model | 0.434 | 0.736 | 0.958 | 1.000 |
| pulse fall, 10 nA | 0.914 | 0.719 | 0.371 | 0.173 |
| pulse fall, 300 nA | 0.884 | 0.672 | 0.318 | 0.123 |
| pulse fall, model | 0.887 | 0.671 | 0.282 | 0.029 |

At 10 nA the rise starts late, because the log node and the filter nodes
recover from 1 ms at 0 A. The falling tail at 1.5 windows lies above the model
at both levels. The ideal linear filter's step response undershoots
slightly, and the model's output is the square root of the positive part of
its output node, so the model's output reaches zero in finite time. A
log-domain circuit whose currents stay positive cannot follow that.

## Why the bands have their widths

The reading band is the reading budget of the architecture. That budget gives
the detector 1 dB in all for its static loop error, its squaring exponent, the
island junctions and extraction, and the model holds none of these, so a
detector that keeps its budget reads within 1 dB of the model. A reading
twice too large, in the model or in the detector, is 6.02 dB off and fails by
5 dB. Both figures are magnitudes, so a detector that reads low by as much as
the model reads high would pass. The model's error is 0.0002 dB, so this
does not matter while the model stays ideal.

The ripple band is that of an ideal filter between 0.5 and 1.1 times the
model's ω0, squared, because an ideal filter's ripple at 20 kHz goes with ω0
squared. The upper edge is the
fastest filter that lowpass2's ω0 row passes, because the detector's ripple
lay below the model's at every ω0 we ran. The lower edge is far below the
model's, because the detector's input feeds through to OUT and takes about 0.2
percentage points off the model's ripple, as the next section shows. The
schematic's filter runs about 3% above the design's ω0, so at 87% of IBIAS it
sits near 0.9 of the design's ω0, the lower end of the ω0 row. There the
detector gives 0.327 of the model's ripple, and the model with its ω0 doubled
gives 0.142.

We first tried a band of a factor of 2 either side of the model's ripple. It
passes the scratch run at 0.565, but a detector at 90% of IBIAS would fail it
at 0.374, and the extracted filter runs a few percent slower than the
schematic's. It also passes the model with its ω0 halved. That model gives
0.1653% and not a quarter of 0.4738%, because its filter has not settled after
five windows. Over twelve windows it gives 0.1187% (a run of ideal.steady at half ω0,
2026-12-23).

## Why the detector's ripple is lower than the model's

The scratch run's tt ripple of 0.268% at 20 kHz is 0.565 of the model's
0.4738%. The cause is a direct path from IN to lowpass2's OUT through MC's
gate capacitance. Node 2 integrates the input, and MC's gate, which is OUT,
couples to S2, which is MC's source and body. The current through that
capacitance flows through ML1, so OUT moves against S1 by

k = (gm of MU / gm of ML1) · (C of MC / C2)

times the input, in phase with it and flat with frequency. At the 40 kHz of
the rectified 20 kHz sine, the ideal filter lags the input by 173°, so the
feedthrough cancels part of the filtered ripple.

| figure at tt on the schematic | value |
|---|---|
| OUT against IN at 40 kHz | 0.00277, against the ideal filter's 0.00474 |
| S1 against IN at 40 kHz | 0.00513 |
| OUT less S1 against IN, 20 kHz to 80 kHz | 0.00235 to 0.00243, in phase |
| MC's gate to source and body capacitance | 25.5 fF |
| gm of MU and ML1 | 116.3 nS and 109.3 nS |
| k from these and C2's 11.76 pF of MiM | 0.00230 |

The figures come from an AC run of lowpass2 with IN at 1.19 V, the mean log
node of the 100 nA run, and an operating point of the same cell (`signoff
sim` of scratch decks at tt on the schematic, 2026-12-23). The AC run also
put S1's response at 20 kHz and 40 kHz at 1.06 and 1.08 of the ideal filter's,
so the schematic's filter runs about 3% fast.

In the detector's own transient the log node carries the log of the rectified
sine. Its 40 kHz part, against the mean, is twice that of the square, and it
has harmonics that the square lacks, so the feedthrough weighs more. The
40 kHz part of I(OUT) was 0.32 of the model's, and the cusps of the log
voltage at each zero of the input added an 80 kHz part of 0.82 of that size
(a copy of the ripple deck that wrote out I(OUT) at 0.1 us steps, same
configuration and date). The copy's ripple of 0.2678% was the same at the
deck's own 1 us steps, so the time points do not miss the peaks.

We ran the ripple deck at other values of IBIAS, which sets I0 and with it ω0,
and ran the model at the same ratio of ω0 (`signoff sim` of a scratch
configuration holding the ripple deck, `--corner tt --schematic --at fin=20k
--at irms=100n --at ibias=...`, and ideal.steady, 2026-12-23).

| IBIAS | detector | model at the same ω0 | detector against the nominal model |
|---|---|---|---|
| 50 nA | 0.1602% | 0.1653% | 0.338 |
| 70 nA | 0.0637% | 0.2330% | 0.135 |
| 87 nA | 0.1547% | 0.3589% | 0.327 |
| 90 nA | 0.1774% | 0.3840% | 0.374 |
| 100 nA | 0.2678% | 0.4738% | 0.565 |
| 110 nA | 0.3639% | 0.5730% | 0.768 |
| 120 nA | 0.4727% | 0.6815% | 0.998 |
| 140 nA | 0.7328% | 0.9264% | 1.546 |
| 200 nA | 1.7120% | 1.8816% | 3.613 |

From 80% to 140% of IBIAS the detector's ripple is the model's at the same ω0
less 0.18 to 0.21 points. Near 70% the two parts cancel, and at half of IBIAS
the unsettled window dominates both.

## The envelope band

The envelope band is a band in time. A sample passes when the model's
envelope on the same edge comes within 0.01 of the measured share at some
time no more than 0.5 windows before or after the sample. A band in share
would not do, because the envelope is steep early on. The 10 nA pulse rise at
0.25 windows lies 0.27 below the model's share there, while the model with
its ω0 doubled or halved moves that share by 0.27 up or 0.19 down.

The farthest measured sample lies 0.29 windows from the model, the 10 nA
pulse fall at 1.5 windows in the tail that the model cannot follow. The
farthest sample of the model with its ω0 doubled lies 0.90 windows away. The
time band sits midway between the two by ratio, so the detector lies inside
by a factor of 1.7 and that model outside by a factor of 1.8. A filter at
either edge of lowpass2's ω0 row moves a sample by at most 0.13 windows, so
the band also holds such a filter on top of the tail. It does not hold one at
the low edge of the Q row on top of the tail, which moves the falling sample
at 1.5 windows by a further 0.26 windows (runs of the model at 0.9 and 1.1
times ω0 and at Q of 0.5196 and 0.6351, 2026-12-23).

Of two values for one condition, the one farther from the model in time
decides. The share tolerance is for the flat ends of the envelope, where
time says little. A filter at the top of the Q row peaks at 1.009 of its
reading on the rise, against the model's 1.002, and the tolerance holds that.

The time band is the same at every sample, so it says little at 0.25 and 0.5
windows, where it spans most of the model's rise or fall. A detector whose
envelope lags the model's by 0.4 windows on both edges passes it, and stays
in as a listed miss.

## What the bands catch

| case | figure | against the model | verdict |
|---|---|---|---|
| the scratch run | readings 0.042 dB to 0.153 dB, ripple 0.2678% | ripple 0.565 | pass |
| the model with its reading doubled | model readings 6.0204 dB | 5.87 dB to 5.98 dB off | fail |
| the model with its ω0 doubled | model ripple 1.8816% | 0.142 | fail |
| the model with its ω0 halved | model ripple 0.1653% | 1.620 | fail |
| the burst run's envelopes | 32 conditions | farthest 0.29 windows | pass |
| the model with its ω0 doubled | 6 envelope conditions, the sine fall at 1.5 windows and the pulse fall at 1 and 1.5 windows | up to 0.90 windows | fail |
| the model with its ω0 halved | 17 envelope conditions | its rise never reaches the shares measured at 1.5 windows | fail |
| the model with rise and fall swapped | 23 envelope conditions | up to 1.43 windows | fail |
| the burst run with one envelope sample left out | no value for that condition | | exit 2 |
| a detector lagging the model by 0.4 windows | every envelope sample | 0.4 windows | pass, a listed miss |
| the detector at twice its IBIAS | ripple 1.712% | 3.613 | fail |
| the detector at half its IBIAS | ripple 0.1602% | 0.338 | pass, a listed miss |

The comparison cannot tell a detector at half its ω0 by its ripple, since an
admissible one at 87% of IBIAS gives nearly the same figure. lowpass2's ω0 row
holds that filter to its design instead. The table's comparisons are from
`python -m rastercells.comparison` on the scratch values and on the patched
models' ideal.json, and from the tests on the IBIAS runs' ripple, all of
2026-12-23. The envelope rows are from the same command on the burst run's
values and on the patched models' ideal.json, and from the tests for the
left-out sample and the lagging detector, of the same day.

## Inputs it refuses

The comparison exits with 2 and a plain message when values.csv or ideal.json
is missing or cannot be read, when values.csv lacks its header, when a line
has other than five fields, and when a line of a compared row has a value that
is not a finite number, a where field that does not parse, another unit, no
netlist or a negative value. An envelope row has no unit. It does the same
when a compared row is missing altogether, when a condition has no value at
tt, when a tt value has a condition that the model has no record for, and
when a model record or one of its figures is missing or not a number. An
envelope record's shares and curve must be lists of numbers of the right
length, and the curve's times must rise, start at the edge or before it, and
reach the envelope band of the last sample. Values at the other corners are
read and checked but not judged.

## Tests

tests/test_comparison.py applies each deliberate test bug of tests/cases to a
copy of the package, runs the copy's model and shows that the comparison fails
against the scratch values. The scratch run held no burst bench, so the tests
give it the burst run's envelope rows. The other tests cover each refused
input, a value just inside and just past each edge of every band, two unequal
values for one condition in both orders and on either netlist, and the band
arithmetic at the 20 kHz ripple and on an exponential envelope against hand
calculations. The detector at half its IBIAS and the lagging detector stay in
as listed misses.
