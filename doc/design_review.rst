Design review cases
===================

These are the cases from the second review of the plan that held for it, each
with what we ran to show it and where it stands.

.. list-table::
   :header-rows: 1

   * - case
     - finding
     - status
   * - 1
     - The isolated p-well to deep n-well junction is only partly in the
       simulated netlist.
     - open in part

Case 1: island junction to the deep n-well
------------------------------------------

The plan trusts the psrr row to show the supply coupling into the isolated
p-wells, whose upper islands are the sources of the log devices. Neither the
kit's Magic extraction nor netgen knows the p-well to deep n-well diode
(sky130_fd_pr__model__parasitic__diode_pw2dn), so a hand-written schematic that
held it would fail LVS. What extraction does give is a linear capacitance from
each island to the deep n-well net, from Magic's p-well over deep n-well overlap
value of 120 aF/um².

We ran the shortest checks that show it. ``signoff extract`` of log_square gives
15.5 fF from the island of MI1 (net MID) to VDD, and the same from the island of
MR1. The island bench of the primitives holds each island of dnw_ring_islands
to at least half of Magic's value, so a deep n-well ring whose islands lose
their well path in the simulated netlist fails the build. The kit junction run
of the primitives document gives about three times Magic's capacitance for the same islands at tt, most
of it from the perimeter, which Magic leaves out. The kit's junction model gives
no reverse current, so the hot leakage of the islands is not in any simulation.

The coupling is therefore in every simulation of the extracted netlist, but at
about a third of the kit junction's value, and without leakage. The psrr and
crest rows of the detector are not built yet and stand on the pending list. The
sizing script has to take the island capacitance from the kit junction, with
area and perimeter, when it budgets the log node's recovery and the supply
coupling, and has to add its own estimate of the island leakage at ff and 85 °C.
