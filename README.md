# rastercells

rastercells is a Python library of layout primitives for SKY130 thick-oxide analog
design. It draws the 5 V devices nfet_g5v0d10v5 and pfet_g5v0d10v5 with gdstk and
writes each cell's SPICE netlist beside its layout. The primitives are the
transistor with its fingers and body tie, the matched pair, the common-centroid
current mirror, the MiM capacitor array, the tap guard ring and the deep n-well
ring with isolated p-well islands. The Primitives document in docs/ describes
each with its arguments, ports and sign-off.

The first block built from them is a log-domain RMS-to-DC converter that runs
from 3.3 V. It takes a rectified input current at IN and gives its RMS value as a
current at OUT. The log_square stage takes twice the log of the input, lowpass2
averages it in a second-order log-domain lowpass, and root_exp halves and
exponentiates the result. The squared signal never exists as a current, so the
input range is not halved. The three cells are built, each with a document of
its own in docs/, and pass drc, lvs, pex and their own cell rows. The detector
that joins them is assembled in schematic and held to its static loop error,
its squaring exponent, its reading and supply current with a rectified sine,
its output ripple, its reading of a square wave and of a 10% duty pulse train
at 30 nA and 300 nA rms (at 10 nA rms it fails the crest row, as the
rms_detector document says), and its settling after sine and pulse bursts,
with the junction of every isolated p-well in each of its benches. Its layout
and its supply benches are still to come, so its sign-off stays open. The
sizing script gives every capacitor, current and device size of the detector
from the averaging function and the kit's devices, and an ODE model of the
ideal detector gives the readings that the benches will be held to.

## Tools

| tool | use |
|---|---|
| Python 3 | the library, the build and the unit tests |
| ngspice | the benches |
| Magic, Netgen | extraction and LVS |
| KLayout | design rule checks |
| SkyWater sky130A kit under PDK_ROOT | models, rules and tool set-up |
| signoff | the project's sign-off |

The last line of a `signoff run` is its verdict. Only SIGNOFF PASS is a sign-off.
SIGNOFF OPEN means that everything that fails is on the pending list,
signoff/pending, which lists what is not met yet.

## Building and testing

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from source into build/ and runs the sign-off |
| `make test` | runs the sizing, the ideal model, the unit tests, the ring check, the whole sign-off and the model comparison |
| `make sizing` | sizes the detector, checks its budgets and writes build/sizing.json |
| `make check-rings` | checks that every cell of the detector sits in a closed guard ring and a deep n-well ring |
| `make pictures` | draws the pictures of the Primitives document from the built layouts with KLayout |
| `make ideal` | runs the ideal detector for every condition of the specification into build/ideal.json |
| `make comparison` | holds the sign-off's sine readings, ripple and burst envelopes at tt to the ideal detector |
| `make junctions` | rewrites the island junction lines of the detector's benches from the layouts' island tables |
| `make bench` | runs the long forms of the sine and square benches at tt and rewrites the tables and plots in results/ |
| `make characterise` | sweeps the kit's devices at every corner and rewrites the tables in benches/characterise |
| `make study` | runs the filter with each capacitor opened and rewrites docs/filter_cap_open.md |

Every command first makes the virtual environment .venv and installs the Python
packages into it, at the versions that pyproject.toml pins. The layouts take
their sizes from build/sizing.json, so a build runs the sizing first when its
inputs have changed. The sign-off runs signoff/primitives.toml and
signoff/rms_detector.toml, keeps each run's output in build/logs/ and prints its
last line.

pip's klayout is the Python module from the package registry, 0.30.14, while the
klayout program that signoff runs is the one of the machine image, 0.30.8, and
the machine's own Python carries 0.30.12 of the module. They are separate builds
that nothing keeps in step. The module only reads and draws layouts in the unit
tests, the ring check and `make pictures`. Every design rule check of the
sign-off runs in the program, so the module's version moves none of its figures.

## Repository

| path | contents |
|---|---|
| rastercells/ | the package: tech.py (layers, devices and rules), netlist.py, draw.py, registry.py, build.py, variants.py, units.py, averaging.py, sizing.py, ideal.py, comparison.py, junctions.py, long_forms.py, characterise.py, capacitor_study.py |
| rastercells/primitives/ | the layout primitives |
| rastercells/cells/ | the detector's cells |
| rastercells/views/ | hand-over views |
| schematic/ | hand-written SPICE of every cell, the LVS reference |
| benches/ | ngspice decks that the sign-off runs with the island junction model, in long/ the long forms that `make bench` runs, and in characterise/ the device sweeps with their generated tables |
| results/ | the tables and plots of `make bench` |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| rules/ | our own rule checks, so far the ring check |
| docs/ | design notes, with the pictures that `make pictures` draws in docs/images/ |
| doc/ | the design review cases |
| tests/ | unit tests, with cases/ (inputs we wrote), fixtures/ (files from elsewhere) and faults/ (deliberate test bugs) |
| build/ | everything generated, never committed |
