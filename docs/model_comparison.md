# Model comparison

The model comparison holds the detector's simulated sine figures to the ODE
model of the ideal explicit detector. After the sign-off, it reads the value
of every row and condition that signoff left in spec/values.csv, takes the
values at tt on every netlist present, and compares each with the figure that
the model gives for the same input. A value passes when it lies inside a band
around the model's figure. The bands are wide enough for what the model leaves
out, and narrow enough that a model with its reading doubled, or with its ω0
doubled or halved, fails.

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

## What the bands catch

| case | figure | against the model | verdict |
|---|---|---|---|
| the scratch run | readings 0.042 dB to 0.153 dB, ripple 0.2678% | ripple 0.565 | pass |
| the model with its reading doubled | model readings 6.0204 dB | 5.87 dB to 5.98 dB off | fail |
| the model with its ω0 doubled | model ripple 1.8816% | 0.142 | fail |
| the model with its ω0 halved | model ripple 0.1653% | 1.620 | fail |
| the detector at twice its IBIAS | ripple 1.712% | 3.613 | fail |
| the detector at half its IBIAS | ripple 0.1602% | 0.338 | pass, a listed miss |

The comparison cannot tell a detector at half its ω0 by its ripple, since an
admissible one at 87% of IBIAS gives nearly the same figure. lowpass2's ω0 row
holds that filter to its design instead. The table's comparisons are from
`python -m rastercells.comparison` on the scratch values and on the patched
models' ideal.json, and from the tests on the IBIAS runs' ripple, all of
2026-12-23.

## Inputs it refuses

The comparison exits with 2 and a plain message when values.csv or ideal.json
is missing or cannot be read, when values.csv lacks its header, when a line
has other than five fields, and when a line of a compared row has a value that
is not a finite number, a where field that does not parse, another unit, no
netlist or a negative value. It does the same when a compared row is missing
altogether, when a condition has no value at tt, when a tt value has a
condition that the model has no record for, and when a model record or one of
its figures is missing or not a number. Values at the other corners are read
and checked but not judged.

## Tests

tests/test_comparison.py applies each deliberate test bug of tests/cases to a
copy of the package, runs the copy's model and shows that the comparison fails
against the scratch values. The other tests cover each refused input, a value
just inside and just past each edge of both bands, two unequal values for one
condition in both orders and on either netlist, and the band arithmetic at the
20 kHz ripple against a hand calculation. The detector at half its IBIAS
stays in as a listed miss.
