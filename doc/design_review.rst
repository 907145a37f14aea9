Design review cases
===================

The first review of the plan raised findings R1 to R10, a second review
raised R11 and the cases numbered from 1, a review of the island junction fix
raised R11a to R11e, and a third review of the assembled loop raised R12 with
R12a to R12c. Each row says in our words what the finding is,
what we ran to show where it stands, and what will close it where it is still
open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1

   * - finding
     - what we found
     - status
     - shown by
   * - R1
     - A 10% pulse burst through the ideal 200 us filter dips close to the 1 dB
       band, and with a constant IBIAS the cold corners run fast enough to
       break it.
     - closed on the schematic, open for the layout
     - The sizing's corner check runs the ideal model at the slowest and
       fastest ω0 over the corners, the fastest with its tails 8.3% high. The
       pulse burst settles in 0.777 windows at the slowest and dips 0.361 dB at
       the fastest, against 1.3 windows and 0.8 dB (`make sizing`,
       2026-12-22). The burst bench on the detector schematic settled a
       20 kHz pulse burst in 0.532 to 0.764 windows and a sine burst in 0.596
       to 0.841 at the seven corners (``signoff run`` of 2026-12-23). The
       layout items of settling_sine and settling_pulse stay pending until
       the detector is drawn.
   * - R2
     - The log stack could leave weak inversion at the 949 nA pulse peak, while
       a large stack recovers slowly after a 0 A gap.
     - open at 10 nA rms and for the layout
     - The sizing holds every loop device to an inversion coefficient of 0.1
       from the kit's own sweeps and the log node's recovery to a tenth of the
       pulse bench's pulse. With the stacks at thirteen fingers of W = 2 um
       and L = 1.5 um for the squaring exponent (R12c), MI1 reaches 0.051 at
       ss_cold and the recovery 0.934 us against 1 us (`make sizing`,
       2026-12-23). On the detector schematic the crest_error row gave 0.050
       to 0.371 dB at the seven corners (``signoff run`` of 2026-12-23), and
       MI1 reached 90% of a 30 nA pulse 0.57 to 0.87 us after its edge
       (``signoff sim`` of a copy with a 0 V source in MI1's drain, the same
       day). The row's layout item stays pending until the detector is drawn.
       At 10 nA rms, which the row does not name, a pulse train from a source
       with capacitance at IN fails it, as the Pulse trains and bursts
       section of the rms_detector document says.
   * - R3
     - A filter capacitor on the source of a substrate-bodied nfet integrates
       with UT instead of n·UT.
     - closed in the cells, open in the detector
     - Every nfet of the loop sits in its own island with its body on its
       source. lowpass2_omega0 holds ω0 to I0/(n·UT·√(C1·C2)) with n from a
       body-tied device of the filter's size in the bench, so that a filter
       that lost its body ties cannot bring its own n. In the whole sign-off
       under ``make test`` of 2026-12-23 it gave 0.974 to 0.997 at the seven
       corners, and root_exponent gave 0.4955 to 0.4974. On the schematic at
       tt, the same benches gave an ω0 ratio of 1.467 with the five filter
       devices' bodies on VSS and an exponent of 0.432 with MQ1's body on VSS
       (``signoff sim`` on copies, 2026-12-23). The reading rows come with
       the detector.
   * - R4
     - signoff measures no stretch row under a fault, so a fault aimed at the
       ripple row can never be caught.
     - closed
     - The binding output_ripple row holds the ripple of a 100 nA, 20 kHz
       rectified sine to 2% on the extracted cells, 0.068% to 0.434% at the
       seven corners, and filter_cap_open_ripple is caught by it at 2.17% to
       3.63% (the whole sign-off under ``make test``, 2026-12-23). The row
       first failed at 2.98% to 3.71%, from 3.93 fF between IN and OUT in
       lowpass2's wiring, and passed once the routing kept the two apart.
   * - R5
     - Opening one filter capacitor may leave a first-order filter that still
       settles, and opening the other may latch the state.
     - closed
     - The filter's node 2 now has a tail, which removes the latch that the
       thesis' form showed at the top rail, and C1/C2 = Q². The capacitor
       study (``make study``, 2026-12-23) names C1. Opened, it leaves a
       first-order lowpass of 100 us whose ω0 read from the rise time is
       0.735 of the design, with 3.53% ripple and a pulse burst settling in
       2.00 windows, while a sine burst still settles in 0.81. The
       filter_cap_open_settling entry opens C1 in schematic and layout and is
       caught by lowpass2_omega0, 3.39 to 3.89 at all seven corners in the
       whole sign-off of 2026-12-23. The ripple entry is caught by
       output_ripple (R4). The filter_cap_open_settling_pulse entry is caught
       by settling_pulse's schematic item. Run once before it went in, the
       patched schematic settled a 300 nA pulse burst in 1.503 to 2.00
       windows or never at every corner, while a sine burst still settled in
       0.69 to 0.95 windows (``signoff sim`` of a patched copy, 2026-12-23).
   * - R6
     - The model comparison needs figures at tt, rising and falling envelope
       samples, and an end to each burst.
     - closed
     - ``make test`` runs the comparison after the sign-off. It reads
       spec/values.csv at tt and holds the sine readings at every level to the
       ideal model within 1 dB and the 20 kHz ripple within 0.25 to 1.21 times
       the model's. Tests on patched copies of the model show that a doubled
       reading and a doubled or halved ω0 fail. In the whole sign-off of
       2026-12-23 the readings were within 0.151 dB of the model's and the
       ripple 0.261% against 0.474%. The burst bench ends each burst and
       prints the envelope 0.25, 0.5, 1 and 1.5 windows after it starts and
       after it stops, and the comparison holds these at tt to the model
       within 0.5 windows in time. In the whole sign-off under ``make test``
       of 2026-12-23 the farthest sample lay 0.29 windows away. Tests show
       that the model with its ω0 doubled or halved, the model with rise and
       fall swapped, and a missing sample fail. A detector that lags the
       model by 0.4 windows on both edges still passes, and stays in as a
       listed miss.
   * - R7
     - A fault or cell may join the configuration only where its target passes.
     - kept
     - The sizing change dropped only unbuilt:sizing and unbuilt:model:ideal.
       The primitives change lists the matched pair, mirror and MiM array
       variants only with drc, lvs and pex passing, and enters
       ring_segment_deleted only with the ring check passing on log_square.
       It drops exactly five rows, those of the three primitives, of the ring
       check and of that fault. lowpass2 and root_exp joined the detector's
       configuration with drc, lvs, pex, the ring check and their cell rows
       passing, and mirror_double_width and filter_cap_open_settling with
       root_gain and lowpass2_omega0 passing. That change drops exactly
       unbuilt:cell:lowpass2, unbuilt:cell:root_exp and
       unbuilt:fault:mirror_double_width.
   * - R8
     - The whole sign-off must fit CI's hour, also on two cores.
     - open
     - The detector's sign-off with the sine, ripple and square benches and
       seven faults took 268 s of wall time and 20.3 core-minutes
       (``signoff run`` under ``/usr/bin/time``, 2026-12-23). One 1.2 ms sine
       run on the extracted cells takes 3.80 s and on the schematic 0.55 s.
       The budget document counts runs times seconds for every bench and
       projects the benches still to come at 36 core-minutes in all, but a
       ground bounce bench clocked over a whole window would add about 70, so
       that bench has to be cut down.
   * - R9 (not adopted)
     - The legacy mismatch file would need very large devices.
     - budgeted, stretch row missed by 0.04 dB
     - With the combined library's σVth the sizing predicts a 3σ gain spread
       of 1.489 dB against the 1.5 dB stretch row (``make sizing``,
       2026-12-23). The feedback copy mirror, whose units have one finger so
       that its delay does not raise the filter's Q, carries the largest
       share. The 40 samples of the sine bench on the schematic first gave a
       standard deviation of 0.931 dB, because an instance with m = 13 took
       one draw of a single finger's mismatch in the kit's model. With mult
       beside m in the schematics they gave 0.514 dB, 3σ = 1.542 dB, which
       signoff judges met as the mean plus 3σ, 1.440 dB (the whole sign-off
       under ``make test``, 2026-12-23).
   * - R10 (not adopted)
     - The slope factor of 2.2 looked inflated against the model's NFACTOR.
     - closed
     - The characterisation run of 2026-12-22 gives n between 2.156 and 2.181
       for the filter device at I0 over the seven corners, and log_stack gives
       2.154 to 2.181 after extraction in the whole sign-off run of
       2026-12-22 under `make test`.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1

   * - finding
     - what we found
     - status
     - shown by
   * - R11
     - No netlist held the p-well to deep n-well junction of the islands.
     - closed on the schematic and the extracted cells
     - Every detector bench (dc, exponent, sine, ripple, square and the long
       forms) holds one element of our own junction model for each island
       off the supplies, eight in all, written by ``make junctions`` from the
       island tables that ``make layouts`` writes from each generator's
       island list. Unit tests hold every deck's lines to the generator and
       every table to the isolated p-wells of its GDS, and fail on a deck or
       GDS copy with one island changed. The whole sign-off of 2026-12-23
       ran every reading row with them. The Island junctions document gives
       the elements.
   * - R11a
     - The kit's pw2dn subcircuit, with its reverse knee current of zero,
       breaks the log stack's operating point in ngspice.
     - closed
     - Our model island_pw2dn takes the kit's capacitance, grading, potential,
       temperature and saturation current terms and its corner parameters,
       and leaves out ikr, ik, rs and the breakdown. With 10 nA DC at the
       input, MID moved by at most 16.4 uV at tt and 27 °C and 35.7 uV at ff
       and 85 °C over the operating point and a 200 us transient, against a
       1 mV bound, while the kit's subcircuit in their place pulled MID to
       0.7 mV at both (tests of 2026-12-23). The review's 0.765 V on MID was
       measured on the first log stack and does not hold for today's.
   * - R11b
     - Island nets of the table do not exist under those names in the
       hierarchical schematic, and an island on a port takes the parent's net.
     - closed
     - The elements sit at the top of each deck on hierarchical names such as
       xdut.x1.mid, an island on a cell port takes the parent's net, and
       islands on VDD or VSS get none, each with its own unit test. A name
       that reaches no node makes a floating node without an error, so a test
       holds every element's anode below 1.5 V at the operating point of the
       schematic.
   * - R11c
     - A command bench loses signoff's corner parameters, probe renaming and
       measure checks.
     - closed
     - The benches stay plain decks. signoff keeps a deck's own .model line
       and inlines an .include given relative to the deck's folder, which we
       saw in ``signoff sim`` run folders of 2026-12-23.
   * - R11d
     - Under a layout fault only nets labelled in the top cell keep their
       names, so a deck that names an island net can lose its element.
     - open for the detector layout
     - The cells label none of MID, RMID, S1 and S2. Today's faults change the
       schematic and the layout alike and LVS still matches, so the names
       stay. In the filter_cap_open_ripple copy of 2026-12-23 the extracted
       lowpass2 held s1 and s2. The detector layout must label every island
       net that a deck names.
   * - R11e
     - A unit mistake in an element's area or perimeter passes without a
       warning.
     - closed
     - A test holds the element of MI1's island at 2.9 V reverse to a hand
       calculation from the kit's coefficients within 10%, 37.03 fF against
       37.03 fF simulated at tt (tests/test_junctions.py, 2026-12-23), and
       three planted lines with twice the area,
       a unit prefix and no perimeter each fail it. Our model and the kit's
       subcircuit gave the same capacitance within 0.01 fF at tt, ss and ff
       at −40, 27 and 85 °C, 28.20 fF to 45.15 fF. Magic's linear capacitance
       stays in the extracted netlist beside the elements, so the island's
       capacitance is overstated by its 40% to 60%.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1

   * - finding
     - what we found
     - status
     - shown by
   * - R12
     - The three cells wired in series read high at every corner, by up to
       1.254 dB at ff_hot with 10 nA DC in, 3.6 V and OUT at 1.0 V, which
       spends the whole reading budget before extraction.
     - closed on the schematic
     - The detector schematic joins the configuration with the dc bench and
       its binding dc_error row, 0.5 dB from 10 nA to 300 nA at every corner,
       OUT at 1.0, 1.65 and 2.3 V and VDD at 3.0, 3.3 and 3.6 V. The first
       assembly missed it at 137 of 252 points. With the changes of R12a to
       R12c it gave at most 0.429 dB, at ff_hot with 10 nA, 3.6 V and OUT at
       1.0 V (``signoff sim`` on the schematic, 2026-12-23). The row moves to
       the extracted detector when its layout is drawn. The rms_detector
       document lists the three other sets of shapes we tried.
   * - R12a
     - root_exp is the larger source. MQ1's drain sat one pfet gate voltage
       below VDD against diode-connected partners, and root_gain was held at
       100 nA only.
     - closed
     - The new cascode MQC, biased from lowpass2's SHIFTED, holds MQ1's
       drain about one junction above its gate, and the stacks are 1.5 um
       long. The sizing document gives root_exp 0.2 dB of the static error,
       and root_gain now takes the gain farthest from 0 dB of 10, 30, 100 and
       300 nA at the three VDD and OUT, within ±0.2 dB. On the schematic it
       gave −0.125 to 0.174 dB, against 0.23 to 0.50 dB at 100 nA before
       (``signoff sim``, 2026-12-23). lowpass2's share is 0.3 dB, and its
       offset row is now binding over the detector's range of IN at each
       corner. MN1, which sets the level shift currents, is cascoded by MKN
       from IBIAS, and the row gave 0.040 to 0.262 dB.
   * - R12b
     - The error grew with VDD, because the drains of MQ1, MU and MA follow
       VDD while their partners are diodes.
     - closed
     - dc_error, root_gain and lowpass2_offset run at 3.0, 3.3 and 3.6 V.
       MQ1's drain no longer follows VDD. At ff_hot with 10 nA and OUT at
       1.0 V the reading now moves from 0.378 dB at 3.0 V to 0.429 dB at 3.6 V,
       against 1.10 to 1.25 dB on the first assembly (``signoff sim`` of the
       dc bench on the schematic, 2026-12-23). What remains is mostly MU's and MA's
       drains and the body effect of MD1, which sets SHIFTED.
   * - R12c
     - Nothing held the squaring exponent 2·n_s/n_f, and the stacks' n was
       2% to 3% below the filter devices'.
     - closed
     - The squaring_exponent row holds 2·n_s/n_f to 2 ± 0.02 at every
       corner, n_s from the detector's own log node over 10 nA to 300 nA and
       n_f from a body-tied device of the filter's size with its drain at
       VDD, from I0/2 to 2·I0. It gave 1.934 to 1.938 on the first assembly
       and 2.005 to 2.008 with the stacks at thirteen fingers of W = 2 um and
       L = 1.5 um and the filter's devices at one finger of W = 7 um
       (``signoff sim``, 2026-12-23). Tests show that a filter device with
       L = 1 um and a stack with L = 0.5 um fail it. A 10% pulse of 300 nA rms
       read 0.572 dB below a sine at tt on the first assembly and 0.341 dB
       below now, in a rough transient. The crest_error row holds the rest
       with the pulse bench.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1

   * - case
     - finding
     - status
   * - 1
     - The isolated p-well to deep n-well junction is only partly in the
       simulated netlist.
     - closed by R11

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
of it from the perimeter, which Magic leaves out. Extraction draws no
junction diode, so the hot leakage of the islands is not in any simulation.

The coupling is therefore in every simulation of the extracted netlist, but at
40% to 60% of the kit junction's value, and without leakage. The psrr and
crest rows of the detector are not built yet and stand on the pending list. The
sizing now takes each island's capacitance from the kit junction's area and
perimeter coefficients when it budgets the log node's recovery and the filter
nodes, and adds its own estimate of the island leakage at 85 °C, 0.13% of I0 on
the worse filter node. Every detector bench now holds the junction elements of
R11 beside Magic's capacitance.
