# Ring check

Every analog cell of the detector sits inside its own deep n-well ring, and a
closed p-tap guard ring tied to VSS encloses that. The rings keep the substrate
noise of the digital logic next door away from the islands and the n-well.
Extraction cannot see substrate coupling, so neither DRC, LVS nor any bench
would notice a broken ring. rules/rings.py is our own rule check for it, written
in KLayout Python.

## Running it

`make check-rings` builds the layouts and checks every cell that
signoff/rms_detector.toml lists. `make test` runs it after the unit tests and
before the sign-off. The check also takes GDS files directly, as in
`python rules/rings.py build/gds/log_square.gds`.

It prints one line for each cell, `log_square: pass` or the cell's name with
each failure and its place in um in the cell's own coordinates. It exits 0 only
when every cell passes.

## What passes

A cell passes when all of the following hold for its single top cell.

| check | what it takes |
|---|---|
| guard ring | p+ tap (tap with psdm, out of n-well) that closes round a hole |
| contacts | licon, li, mcon and met1 along the whole guard ring, with no stretch of more than two contact pitches bare |
| devices | every MOS gate and every MiM cap inside the guard ring's hole |
| deep n-well ring | n-well over the whole edge of each deep n-well, one grid either side of it |
| n-taps | at least one contacted n-tap in the band that must be n-well round the deep n-well edge |
| nfets | every gate out of n-well and not over p+ diff inside a deep n-well |
| nesting | each deep n-well with its n-well ring inside the guard ring's hole |

The guard ring is the p+ tap shape with the largest bounding box, since a body
tap never spans a cell. When that shape has no hole, the check reports the ring
open and names the part of its bounding frame that has no tap as the gap. A
missing, empty or unreadable GDS, a file with more than one top cell and an
unreadable configuration each fail with a line that names the file.

## Limits of the check

The check leaves the widths of the rings to DRC and holds the n-well ring only
at the deep n-well edge. It counts MOS gates and MiM caps as devices, and would
not see a resistor or a diode outside the rings. One contacted n-tap is enough
for the deep n-well ring. With two or more gaps in a guard ring, or a ring that
is not a rectangle, the place it reports may lie away from the gap, though the
verdict stands.

## Tests

tests/cases/ring_layouts.py draws a small cell from our own primitives, an nfet
in an island and a pfet in the n-well inside both rings, and copies of it with
one damage each. The damages include a one-grid gap on each side of the guard
ring, a device just outside it, a deep n-well without its n-well ring, an n-well
ring cut by one grid, an nfet outside the deep n-well and the guard ring's
contacts removed. tests/test_rings.py writes them into a temporary folder, runs
the check on each and holds each reported place to within 0.02 um of the damage.
It also checks two cells of which one is broken, in both orders.

The fault ring_segment_deleted in signoff/rms_detector.toml applies
tests/faults/ring_segment_deleted.patch, which leaves the left side of
log_square's guard ring out, and expects `make check-rings` to print
`guard ring open`.
