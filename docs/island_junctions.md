# Island junctions

Every nfet of the translinear loop sits in an isolated p-well over the deep
n-well, which is tied to VDD. Each island is therefore a p-well to deep n-well
junction on its own net. Magic extracts only a linear capacitance for it, and
netgen knows no such diode, so neither the extracted netlist nor a schematic
holds the junction. Every detector bench deck therefore carries one diode
element for each island whose net is neither VDD nor VSS. The elements sit at
the top level of the deck and reach the island nets through hierarchical names,
which signoff maps onto the extracted nets. They use a diode model of our own,
built from the kit junction's coefficients. Magic's linear capacitance stays in
the extracted netlist beside them.

## Elements

The detector's cells have eight islands off the supplies. A deck that wires the
three cells as x1, x2 and x3 carries the elements below. A deck that instances
the detector as xdut carries the same elements with xdut in front of each
name and net, for example Dxdut_x1_mi1 on xdut.x1.mid.

| element | cell | device | anode | area (um²) | perimeter (um) |
|---|---|---|---|---|---|
| Dx1_mi1 | log_square | MI1 | x1.mid | 110.27 | 57.79 |
| Dx1_mr1 | log_square | MR1 | x1.rmid | 110.27 | 57.79 |
| Dx2_mu | lowpass2 | MU | x2.s2 | 32.87 | 25.75 |
| Dx2_ml2 | lowpass2 | ML2 | x2.s2 | 32.87 | 25.75 |
| Dx2_mc | lowpass2 | MC | x2.s2 | 32.87 | 25.75 |
| Dx2_ma | lowpass2 | MA | x2.s1 | 32.87 | 25.75 |
| Dx2_ml1 | lowpass2 | ML1 | x2.s1 | 32.87 | 25.75 |
| Dx3_mq1 | root_exp | MQ1 | x3.mid | 110.27 | 57.79 |

The cathode of every element is the deck's vdd, the net that reaches the
cell's VDD port and with it the deep n-well ring. The other islands of the
cells (the lower stack devices, the mirrors, MX, MKN, MQC and MQB) are on VSS
and get no element.

## Model

benches/island_junction.spice defines the model island_pw2dn. Its coefficients
are those of the kit's sky130_fd_pr__model__parasitic__diode_pw2dn.

| parameter | value | role |
|---|---|---|
| cj | sw_pw_dnw_cj · 1e-12 | bottom capacitance per um², 3.824e-16 F at tt |
| mj, pb | 0.33982, 0.58758 V | bottom grading and potential |
| cjsw | 3.743e-16 · sw_func_pw_dnw_cj | sidewall capacitance per um |
| mjsw, php | 0.23357, 0.5348 V | sidewall grading and potential |
| tlevc, cta, ctp, tpb, tphp | 1, 0.0016157, 0.0008, 0.0025003, 0.001675 | temperature terms of the capacitances and potentials |
| js, jsw | 1.4693e-17 A, 7.41e-18 A | saturation current per um² and per um |
| n, eg, xti, tref | 1.0791, 1.17 eV, 3.0, 30 °C | current and its temperature terms |

The kit's sw_pw_dnw_cj and sw_func_pw_dnw_cj come from its corner section, so
the model follows the process corner and needs the kit loaded. The kit's
diode also has ikr, ik, rs and a breakdown, which the model leaves out. Its
reverse knee current ikr is zero, and in ngspice that breaks the operating
point of the log node (see the figures below).

Elements give the area in um² and the perimeter in um, as the kit's
subcircuit takes them. An area written with a unit prefix, such as 110.27p,
scales the bottom capacitance by 1e-12 without any warning, so a unit test
holds one island's capacitance to a hand calculation.

## Generating and checking the lines

`make layouts` writes an island table build/islands/CELL.csv for every cell
whose generator draws isolated p-wells, from the same island list that the
generator draws. Each row gives the island's devices, its net, its box in the
cell's GDS coordinates in um, its area in um² and its perimeter in um.

`make junctions` runs `python -m rastercells.junctions build/islands` over the
decks listed in the Makefile's DETECTOR_DECKS. For each deck it reads the
top-level cell instances and walks the detector's schematic hierarchy for an
rms_detector instance. An island on a cell port takes the parent's net, up to
the deck. Each island whose net then is neither the deck net on the cell's VDD
port nor the one on its VSS port gets an element, with its cathode on the VDD
net. The block goes after the deck's cell instances, with an include of the
model relative to the deck's folder, so a deck in benches/long would include
../island_junction.spice. A deck that instances no cell with such an island,
a cell without a table, and a missing or garbled table all fail the run.

With `--check` the generator rewrites nothing and exits 1, naming each deck
whose block differs from what it would write or is missing. The unit tests run
the check on the committed decks against tables built from the source, and
hold every table to the isolated p-wells of its cell's GDS, the deep n-well
that no n-well covers. They show that the check fails on a deck with one
element's area changed, removed or added, and that the comparison fails on a
GDS with one island moved by 5 nm or filled, and on a table with one row
missing.

A hierarchical name that reaches no node makes a new node, which the
element's leakage pulls up to VDD without an error. A unit test therefore
holds the anode of every element of the sine deck below 1.5 V at the operating
point on the schematics. The run `signoff sim signoff/rms_detector.toml dc
--corner tt --at idc=10n` of 2026-12-23 simulated the dc deck's eight elements
on the extracted cells without a warning, and the extracted netlists of the
three cells held mid, rmid, s1 and s2 by name.

## Measured figures

The figures below come from the run `.venv/bin/python -m pytest
tests/test_junctions.py -rP -k "hand_calculation or follows_the_kit or
operating_point"` of 2026-12-23, which prints them.

Dx1_mi1 at 0.4 V with its cathode at 3.3 V, 2.9 V reverse, has a bottom term of
3.824e-16 F/um² · 110.27 um² · (1 + 2.9/0.58758)^−0.33982 = 23.02 fF and a
sidewall term of 3.743e-16 F/um · 57.79 um · (1 + 2.9/0.5348)^−0.23357 =
14.01 fF at tt and 27 °C. The hand calculation gives 37.03 fF and an ac
analysis of the element gives 37.03 fF. The test allows 10%, so a factor of
2, a unit prefix or a dropped perimeter (14.01 fF) fails it, and three planted
lines show that each does.

The same ac run puts the kit's own subcircuit of the same size beside the
element. Both gave the same capacitance to 0.01 fF at every point, and the
test allows 3%.

| process | −40 °C (fF) | 27 °C (fF) | 85 °C (fF) |
|---|---|---|---|
| tt | 35.76 | 37.03 | 37.28 |
| ss | 43.31 | 44.85 | 45.15 |
| ff | 28.20 | 29.20 | 29.39 |

The sine deck on the three schematics, with its input held at 10 nA DC, gave
the log node MID below. The elements moved it by at most 36 uV at the
operating point and along a 200 us transient. The kit's subcircuit in place
of the elements collapsed it at the operating point. The tests allow 1 mV for
our model and require more than 100 mV for the kit's.

| corner | MID without elements (V) | MID with our model (V) | largest change along 200 us (uV) | MID with the kit's diode (V) |
|---|---|---|---|---|
| tt, 27 °C | 0.4811 | 0.4811 | 16.4 | 0.0007 |
| ff, 85 °C | 0.3102 | 0.3102 | 35.7 | 0.0007 |
