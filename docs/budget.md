# Sign-off time budget

The detector's sign-off must stay under 100 core-minutes, so that CI ends
within its hour also on a machine of two cores. Every bench run is one ngspice
process on one core, so the cost of a bench is its number of runs times the
seconds of one run. This document counts both for the sign-off as it stands
and projects the benches that are still to come.

## The sign-off as it stands

`/usr/bin/time signoff run signoff/rms_detector.toml` on the tree of
2026-12-23 with the pulse and burst benches took 278 s of wall time on 8 cores
and 1,320 s of processor time (1,241 s user and 79 s system), 22.0
core-minutes. The spec check took 125 s and the faults check 152 s of the wall
time. The same run before the two benches took 268 s and 1,217 s.

We counted the runs of each bench in that run's folders and timed one run of
each at tt or tt_cold by running signoff's own run folder again with
`ngspice -b run.sp` on an otherwise idle machine (2026-12-23). The pulse and burst
runs were timed the same way from the folders of a `signoff sim` of the two
benches on the same day, at tt with 30 nA and 300 nA and with 10 nA and
300 nA. The benches on
the extracted cells load about 340 transistors, those on the schematic 48.

| bench | netlist | runs | seconds per run | core-seconds |
|---|---|---|---|---|
| dc | extracted cells | 378 | 2.05 | 775 |
| exponent | extracted cells | 7 | 2.79 | 20 |
| log_stack | extracted log_square | 7 | 0.58 | 4 |
| lowpass2 | extracted lowpass2 | 28 | 1.64 | 46 |
| root_exp | extracted root_exp | 84 | 0.55 | 46 |
| sine | detector schematic | 75 | 0.55 | 41 |
| ripple | extracted cells | 7 | 3.80 | 27 |
| square | extracted cells | 14 | 4.00 | 56 |
| pulse, a pulse train and a sine in one run | detector schematic | 14 | 1.02 | 14 |
| burst, a sine and a pulse burst in one run | detector schematic | 14 | 1.57 | 22 |
| all benches | | 628 | | 1,051 |

The sine bench's 75 runs are its 28 readings at 10 kHz, 7 at 20 kHz for the
ripple row and the 40 mismatch samples at tt. One sine run of 1.2 ms on the
schematic takes 0.55 s, and the same 1.2 ms on the extracted cells, the ripple
bench, takes 3.80 s. The dc bench's 378 operating points cost three quarters
of the benches' time, mostly in loading the extracted netlists.

The faults check runs the target row of each entry again on a patched copy,
after `make layouts` and drc, lvs and pex of the copy. The simulations of
the eight entries are 119 runs (63 of root_gain, 28 of reading_error, 14 of
settling_pulse and 7 each of lowpass2_omega0 and output_ripple), about 110
core-seconds. The builds
and layout checks of the copies take the rest of the 1,217 s.

## Projection

The benches below are still to come. We project each from the timed extracted
sine run, 3.80 s for 1.2 ms of the three cells, scaled by its simulated time.
The detector's own layout will hold the same devices, so we take the same
speed for it.

| bench | runs | simulated time per run | projected core-seconds |
|---|---|---|---|
| pulse on the extracted detector instead of the schematic | 14 | 2 × 1.2 ms | 106, 92 more |
| burst on the extracted detector instead of the schematic | 14 | 2 × 2.6 ms | 230, 208 more |
| settling fault entry on the extracted detector | 14 | 2 × 2.6 ms | 230, 208 more |
| psrr, with and without the supply ripple | 7 | 2 × 1.2 ms | 53 |
| line step | 7 | 2.4 ms | 53 |
| start-up | 7 | 1.2 ms | 27 |
| sine readings and mismatch samples on the extracted detector instead of the schematic | 75 | 1.2 ms | 244 more |
| ground bounce | 7 | see below | about 4,200 |

The ground bounce bench is the one that does not fit. A chain of eight
sky130_fd_sc_hd__inv_1 clocked at 10 MHz, alone in ngspice, took 2.66 s for
20 us (a run of 2026-12-23). Over a whole 200 us window that is about 27 s,
and with the detector's 340 transistors solved at every one of the chain's time
steps, about 22 times as many devices, it comes to about 600 s a corner. This
is an estimate from device counts and not a run of the bench.

Without the ground bounce bench, the projected sign-off is 22.0 plus about
15 core-minutes, 37 core-minutes in all. With the bounce bench as the
specification's ground_bounce row words it, it reaches about 107
core-minutes, over the budget. The bounce bench must therefore run the
clocked chain over a small part of the window, or against a lighter
netlist of the detector, and its issue has to show its own timed run.
On two cores the sign-off without the bounce bench would take about 18
minutes of wall time, inside CI's hour with the unit tests and the builds.
