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
`python rules/rings.py build/gds/log_square.gds`. It reads the layer numbers from
the layer table of the tree it sits in, so that the patched copy that signoff
makes for a fault is checked with the copy's own table.

It prints one line for each cell, `log_square: pass` or the cell's name with
each failure. A failure names its place in um in the cell's own coordinates,
with up to three places, the largest pieces first. The few lines that have no
place to give are listed below. A block that the configuration adds with an
empty layout, as it adds rms_detector until the detector is drawn, prints `not
laid out, so not checked`, as signoff only notes such a block. It exits 0 only
when no cell fails.

## What passes

A cell passes when all of the following hold for its single top cell. The p+
tap is the tap with psdm, less n-well, and a closed ring is a piece of it that
closes round a hole. Pieces that touch only at a corner count as apart, so a
ring joined only there is open.

| check | what it takes |
|---|---|
| devices | every MOS gate and every MiM cap inside the hole of a closed ring |
| contacts | licon, li, mcon and met1 along the whole of every closed ring that holds a device, with no stretch of more than two contact pitches bare |
| deep n-well | at least one deep n-well in every analog cell, even one that holds only MiM caps, since each analog cell sits in its own deep n-well ring |
| deep n-well ring | n-well over the whole edge of each deep n-well, one grid either side of it |
| n-taps | at least one contacted n-tap in the band that must be n-well round each deep n-well edge |
| nfets | every gate out of n-well and not over p+ diff inside a deep n-well |
| nesting | each deep n-well with its n-well ring inside the hole of a closed ring |

A cell may hold several closed rings, such as two guarded blocks side by side,
and p+ tap outside them, such as a tap strip, does no harm. Where a device or a
deep n-well lies in no hole, the check looks for a p+ tap piece without a hole
whose bounding box holds it. That piece is an open ring, and the line
`guard ring open` names the part of its bounding frame that has no tap as the
gap. A pfet across the guard ring opens it with its n-well, and the gap then
lies at the pfet. A device that no ring holds or spans is reported outside the
guard ring, or as having no guard ring round it when the cell has neither a
closed nor an open ring.

## Lines without a place

Most lines give the place of the fault. A few have none to give.

| line | what it names instead |
|---|---|
| no MOS gate or MiM cap found | nothing, the cell holds nothing for the rings |
| a missing, empty or unreadable GDS, or one with other than one top cell | the file |
| an unreadable configuration or one without its [library] cells | the configuration |
| the check could not run | the file and the error |
| guard ring open, the p+ tap from ... has no hole | the corners of the tap, since its bounding frame is whole |

## Limits of the check

The check leaves the widths of the rings to DRC and holds the n-well ring only
at the deep n-well edge. It counts MOS gates and MiM caps as devices, and would
not see a resistor or a diode outside the rings. One contacted n-tap is enough
for each deep n-well ring. A gate over p+ diff never counts as an nfet, even out
of n-well, so the check passes a pfet that lost its n-well. A closed ring that
holds no device is not checked for contacts. An open ring is found only where
one piece of tap spans a device or a deep n-well. A ring cut in two places falls
into two pieces, and the check may then report a device or the deep n-well ring
outside the guard ring beside the open ring. With two or more gaps in a ring, or
a ring that is not a rectangle, the place of a gap may lie away from it, though
the verdict stands.

## Tests

tests/cases/ring_layouts.py draws a small cell from our own primitives, an nfet
in an island and a pfet in the n-well inside both rings, and copies of it with
one damage each. The damages cut the guard ring's tap, psdm, li or met1 across
one side, take licons or mcons out of it, strip one whole side of its contacts,
join it only at a kissing corner and cut it with a pfet's n-well. Others place
devices and a second deep n-well outside it, take the n-well ring away or cut it
back to the deep n-well edge from either side, strip the n-taps of their licons,
mcons or met1 or give them psdm, and leave out the deep n-well. Several limits
have a case on each side, such as one and two missing mcons, and the n-well cut
back to one grid from the deep n-well edge and to the edge itself. The legal
cells also include a pfet in its own n-well beside the deep n-well ring, two
guarded blocks of unequal size in both orders and a long contacted tap strip
outside the ring.

tests/test_rings.py writes the cases into a temporary folder, runs the check on
each and holds each reported place to within 0.02 um of the damage. It also
checks two cells of which one is broken, in both orders.

The fault ring_segment_deleted in signoff/rms_detector.toml applies
tests/faults/ring_segment_deleted.patch, which leaves the left side of
log_square's guard ring out, and expects `make check-rings` to print
`guard ring open`.
