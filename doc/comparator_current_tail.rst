Comparator with a current-source tail
=====================================

The quantizer's comparator keeps the StrongARM latch with VIN and its tap on the gates of the
input pair, and sets the pair's current with a current source from a shared bias line, so that
the current no longer follows the tap (spry-flash architecture, section Comparator). Taps 1 to 7
use a native nfet_03v3_nvt pair and taps 8 to 31 an nfet_01v8_lvt pair. A third cell with a
pfet_01v8_lvt pair and its tail to VDD was drawn for the lowest taps and compared, and not
taken. This note covers the schematics, the hand equations that size them, and the study that
compares them at schematic level. The layouts of the two nfet cells and the bias line, and their
extracted figures, are in Layout of the current-tail comparators and Comparator benches.

Circuit
-------

While CLK is low, the precharge switches hold the integration nodes (XA, XB) and the latch
outputs (OA, OB) at VDD. When CLK rises, the tail switch M0 joins the pair's common source
(TAIL) to the current source MT, the pair discharges XA and XB, the latch's nfets turn on once
XA and XB have fallen by their threshold, and the latch regenerates. Two inverters carry each
output to the NAND SR latch, which holds T and TB through the reset phase, as in the first
comparator (Comparator, Circuit). The pfet-pair cell is the same circuit mirrored about the
supplies, with one inverter per side and an inverter that makes its own inverted clock, so that
it too evaluates while CLK is high.

.. list-table:: Ports of comparator_lvt, comparator_native and comparator_plvt
   :header-rows: 1

   * - port
     - direction
     - description
   * - VIN
     - input
     - analogue input, gate of M1
   * - VREF
     - input
     - ladder tap, gate of M2
   * - CLK
     - input
     - evaluates while high, resets while low
   * - BIAS
     - input
     - gate of the tail source: IBIAS for an nfet pair, BIASP for a pfet pair
   * - T, TB
     - output
     - T is 1 when VIN was above VREF at the last decision
   * - VDD, VSS
     - supply
     - 1.8 V and ground

The bias line (comparator_bias, ports IBIAS, BIASP, VDD, VSS) is an nfet_01v8 diode on the
IBIAS pin with a 2 x 2 MiM array to VSS, and an equal nfet output that feeds a pfet diode on
BIASP with its own MiM array to VDD. The tail current is IBIAS times the width of MT over the
diode's, both at L = 0.5 um.

Two things differ from the device table of spry-flash architecture (section Comparator):

- The switch M0 sits above the source MT. With MT on top, MT's own source moved by some
  0.2 V at every edge, and the gate charge of 31 tail sources pumped the shared bias line down
  until the tails no longer conducted. Below the switch, MT keeps its channel in reset (in
  triode at zero drain voltage) and its gate draws almost no charge.
- MT is drawn at L = 0.5 um, not 1 um. The charge MT holds on the node between the two devices
  empties into the tail node when M0 closes, and that jolt starts the pair with a current far
  above the tail current and kicks both inputs. The charge grows with W L, which at 1 um and the
  same saturation voltage is four times larger. The tail current's spread with the tail node's
  level, which the longer device would have reduced, only moves gm/Id a little.

We reached both in exploratory decks that are not kept in the repository. The study below was
run on the cells as they stand.

Sizes
-----

``spryflash.sizing.strongarm.design`` sizes each flavour for the taps it serves, checking both
ends and the middle of its range (``python -m spryflash.sizing.strongarm`` prints the sizes and
the hand figures below):

1. The latch's input pair is sized so that its share of offset, referred through the integration
   gain at the worst tap, is 30% of the 3 mV target, and its output pair to 20%.
2. The input pair is the smallest on the grid whose offset meets 3 mV at every checked tap, with
   the threshold sigma read from the kit's model text (``spryflash.sizing.kit.threshold_sigma``,
   which applies each flavour's own scaling, such as 1.37 (0.026 x 10 / W + 0.974) for the
   native device).
3. The tail current is the smallest multiple of IBIAS, in steps of two, that decides within
   1.5 ns at every corner with IBIAS at 7 uA.
4. The switch drops 50 mV at the tail current at ss, and the precharge switches settle their
   nodes in a tenth of the reset phase.

.. list-table:: Devices (fingers x finger width / length, um)
   :header-rows: 1

   * - device
     - comparator_lvt
     - comparator_native
     - comparator_plvt
   * - M1, M2 input pair
     - 4 x 5 / 0.5 nfet_01v8_lvt
     - 4 x 5 / 0.9 nfet_03v3_nvt
     - 12 x 5 / 0.5 pfet_01v8_lvt
   * - MT tail source (two halves)
     - 2 x 5 / 0.5, 10 x IBIAS
     - 2 x 5 / 0.5, 10 x IBIAS
     - 6 x 5.34 / 0.5 pfet, 16 x IBIAS
   * - M0 tail switch (two halves)
     - 2 x 1 / 0.15
     - 2 x 1 / 0.15
     - 2 x 4.75 / 0.15 pfet
   * - M3, M4 latch, on the integration nodes
     - 2 x 1 / 0.3 nfet_01v8_lvt
     - 2 x 2.25 / 0.3 nfet_01v8_lvt
     - 6 x 4.5 / 0.35 pfet_01v8_lvt
   * - M5, M6 latch
     - 2 x 1 / 0.3 pfet_01v8
     - 2 x 1 / 0.3 pfet_01v8
     - 2 x 1.25 / 0.3 nfet_01v8
   * - M7 to M10 precharge
     - 2 x 0.5 / 0.15 pfet_01v8
     - 2 x 0.5 / 0.15 pfet_01v8
     - 2 x 0.5 / 0.15 nfet_01v8

The latch's input devices are low-threshold, because with standard devices the integration
nodes of the pfet cell never fell far enough to turn them on, and in the nfet cells the
integration went on past the point where the pair leaves saturation at the upper taps. The
native pair is drawn at 0.9 um, the longest the kit models, because at 0.5 um its
drain-induced barrier lowering (0.30 against 0.09 in the fitted model) limits the integration
gain to about 3.

Hand equations
--------------

All voltages are taken from the comparator's own rail, so one set of equations serves both
polarities. The devices follow the fitted EKV model of ``spryflash.sizing.kit``, with the body
effect fitted on its own from a sweep at 0.6 V of source-to-bulk bias (the subthreshold slope
factor had over-stated it two- to threefold).

- **Operating point.** The tail node settles where the pair carries what the switch over the
  source passes, which is the tail current while the source stays saturated and less at the
  lowest taps of the lvt pair.
- **Integration gain.** Both integration nodes fall at the pair current over their capacitance,
  and their difference grows at the pair's transconductance and decays through its output
  conductance, d(A)/d(fall) = (gm - gds A) / I_D, with the tail node following. The latch's
  input devices turn on after the nodes have fallen by their constant-current threshold (with
  body effect), and they regenerate while the outputs fall by the output devices' threshold, so
  their mismatch is referred through the gain halfway along that second fall. The output
  devices' mismatch is referred through that gain times the input devices' own gain over the
  output fall.
- **Offset.** The pair's threshold sigma and the two latch terms over their gains, in quadrature.
- **Noise.** Integration noise 4 kT gamma / (C_X A), the precharge kT/C left on both
  integration nodes, 2 kT / C_X / A^2 (design review finding 17), and the latch's 2 kT / C_O
  over the output gain squared.
- **Decision time.** The middle node filling, the integration and output falls at the pair
  current, regeneration at the latch's transconductance from the output gain times 1 mV to
  VDD / 2, and two inverter delays.
- **Energy.** Both integration nodes and one output from VDD, the losing output's dip, the tail
  node (with two thirds of the pair's gate capacitance) recharged through the pair during reset
  to where its charging current has slowed to a slope voltage over the reset phase, the middle
  node, the clock load, the buffers, the SR latch and the comparator's share of the bias line.

.. list-table:: Hand figures at the checked taps (``python -m spryflash.sizing.strongarm``; IBIAS 10 uA except the last time)
   :header-rows: 1

   * - cell and corner
     - taps
     - gm/Id (1/V)
     - gain
     - offset (mV)
     - noise (mV rms)
     - decision at 1 mV, 10 / 7 uA (ns)
     - energy (fJ)
   * - lvt tt
     - 8 / 20 / 31
     - 15.3 / 14.7 / 14.6
     - 14.5 / 13.9 / 13.0
     - 2.54 / 2.55 / 2.56
     - 0.30 / 0.31 / 0.32
     - 0.83 / 1.07 at tap 8
     - 267 / 323 / 375
   * - lvt ss
     - 8 / 20 / 31
     - 18.5 / 17.3 / 17.2
     - 19.2 / 18.0 / 5.4
     - 2.50 / 2.50 / 3.07
     - 0.23 / 0.24 / 0.46
     - 1.04 / 1.30 at tap 8
     - 261 / 318 / 370
   * - lvt ff
     - 8 / 20 / 31
     - 12.3 / 12.0 / 11.9
     - 9.8 / 9.5 / 9.5
     - 2.66 / 2.68 / 2.68
     - 0.43 / 0.44 / 0.44
     - 0.65 / 0.84 at tap 8
     - 275 / 330 / 381
   * - native tt
     - 1 / 4 / 7
     - 11.6
     - 7.5
     - 2.96
     - 0.44
     - 0.88 / 1.22
     - 327 / 336 / 345
   * - native ss
     - 1 / 4 / 7
     - 14.0
     - 10.1
     - 2.89
     - 0.33
     - 1.01 / 1.41
     - 322 / 331 / 340
   * - native ff
     - 1 / 4 / 7
     - 9.2
     - 4.9
     - 3.19
     - 0.64
     - 0.73 / 1.01
     - 335 / 343 / 351
   * - plvt tt
     - 1 / 4 / 7
     - 9.6
     - 5.9
     - 2.99
     - 0.40
     - 1.52 / 2.07
     - 1118 / 1080 / 1042

The equations put the native cell's noise at 0.64 mV rms at ff, 125 C, over the 0.6 mV target
and within the 1.0 mV of the specification. Its integration gain is limited by the pair's output
conductance, and a lower tail current that would raise gm/Id costs the decision time that the
tail was sized for. The noise bench, which holds this figure against simulation, is not written
yet.

Study
-----

``python -m spryflash.studies.current_tail`` runs every candidate at schematic level on one
bench: the comparator bench of the project (``spryflash.benches.decks.comparator_bench``) with
VIN through 50 Ohm and each tap through its Thevenin resistance of the 100 Ohm ladder and 3 pF,
the bias line fed by IBIAS at 10 uA and at 7 uA, at tt (27 C), ss_cold (ss, -40 C), ff_hot
(ff, 125 C) and ss_hot (ss, 125 C). The bare-tail cells of the first comparator run alongside
for reference. It measures the right decisions at +1 and -1 mV, the decision time, the energy
per decision with the clock and the bias share (IBIAS times VDD over the period, divided among
31 comparators), and the decision instant of a 0.3 V/ns ramp, at taps 1, 4 to 10, 16 and 31.
The latch gain is the threshold step of 10 mV on one latch input device over the move of the
trip point it causes, found by the project's offset search. Offset is 40 fixed-seed samples at
tt at the lowest and highest tap of each flavour. All figures below come from one run of
952 jobs on three processes (62 min wall, 186 min of runs), on the sources of the commit that
adds this note; ``--replay`` prints its tables from the saved run.

.. list-table:: Slowest decision at 1 mV over the four corners, IBIAS 7 uA (ps)
   :header-rows: 1

   * - cell
     - 1
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 16
     - 31
   * - lvt
     - none
     - 1649
     - 1364
     - 1161
     - 1017
     - 962
     - 957
     - 978
     - 949
     - 1118
   * - native
     - 913
     - 1032
     - 1063
     - 1009
     - 993
     - 989
     - 991
     - 997
     - 1086
     - 1713
   * - plvt
     - 1505
     - 1454
     - 1424
     - 1421
     - 1428
     - 1437
     - 1449
     - 1465
     - 1766
     - none

.. list-table:: Energy per decision at tt, IBIAS 10 uA (fJ)
   :header-rows: 1

   * - cell
     - 1
     - 4
     - 7
     - 8
     - 10
     - 16
     - 31
   * - lvt
     - 205
     - 247
     - 266
     - 273
     - 271
     - 300
     - 415
   * - native
     - 323
     - 316
     - 321
     - 324
     - 331
     - 356
     - 455
   * - plvt
     - 617
     - 613
     - 608
     - 606
     - 601
     - 566
     - 233
   * - bare narrow (first comparator)
     - 206
     - 225
     - 227
     - 234
     - 247
     - 290
     - 405

.. list-table:: Latch gain at tt, IBIAS 10 uA, and its least value over the corners and both currents
   :header-rows: 1

   * - cell
     - 1
     - 4
     - 7
     - 10
     - 16
     - 31
   * - lvt
     - 27.8 (23.4)
     - 24.5 (20.7)
     - 21.8 (18.4)
     - 20.2 (16.5)
     - 17.1 (13.5)
     - 11.1 (7.8)
   * - native
     - 7.3 (5.6)
     - 6.7 (5.0)
     - 6.0 (4.4)
     - 5.3 (3.7)
     - 3.8 (2.5)
     - 0.5 (0.4)
   * - plvt
     - 9.2 (7.7)
     - 10.7 (9.2)
     - 12.1 (10.6)
     - 13.7 (12.0)
     - 15.9 (14.4)
     - no decision

.. list-table:: Offset over 40 samples at tt (mV)
   :header-rows: 1

   * - cell and tap
     - sigma
     - mean
     - hand
   * - native, tap 1
     - 3.37
     - -0.52
     - 2.96
   * - native, tap 7
     - 3.44
     - +1.73
     - 2.96
   * - lvt, tap 8
     - 2.71
     - +0.06
     - 2.54
   * - lvt, tap 31
     - 2.81
     - -0.35
     - 2.56
   * - plvt, tap 1
     - 2.32
     - +0.78
     - 2.99
   * - plvt, tap 7
     - 2.30
     - +0.62
     - 2.99

The samples are recorded in doc/current_tail_offset.csv, generated by the study.

Boundary
--------

The boundary is placed on speed, each flavour at its slowest corner with IBIAS at 7 uA (design
review finding 26): it is the division of the bench taps that makes the slowest decision on
either side least. Every division from tap 6 to tap 10 gives 1118 ps, set by the lvt pair at
tap 31 at ff_hot, so the study keeps the boundary the sizing assumed, tap 7 with the native pair
up to it. Below tap 7 the lvt pair slows quickly as its tail source runs out of headroom
(1161 ps at tap 6 and 1649 ps at tap 4, ss_cold), and above tap 10 the native pair's latch gain
falls (3.7 at tap 10, 2.5 at tap 16), which raises its latch's share of offset. The native
cell was taken over the pfet cell for the lowest taps because the pfet cell draws 600 fJ per
decision at tt, twice the native's, is slower (1.43 to 1.51 ns against 0.91 to 1.06 ns at the
slowest corner), and its pair of 60 um per device kicks more; its offset is lower (2.3 mV).

Results against the targets
---------------------------

.. list-table:: Comparator targets of spry-flash architecture (section Comparator) at schematic level
   :header-rows: 1

   * - target
     - value
     - study
   * - offset sigma at the flavour-end taps, tt
     - 3 mV
     - missed at the native taps: 3.37 and 3.44 mV; lvt 2.71 and 2.81 mV; the specification's
       4 mV is met
   * - decision time at 1 mV, every tap, every corner, IBIAS 7 uA
     - 1.5 ns
     - met at schematic level: 1118 ps at worst over the served taps (lvt at tap 31, ff_hot),
       1063 ps at the native taps; extraction still to come
   * - energy per decision, average over the taps, tt
     - 280 fJ, extracted
     - missed already at schematic level: about 330 fJ on average (native about 319, lvt about 332
       interpolated over taps 8 to 31); the tail node, emptied with the integration nodes on
       every decision and filled through the pair from VDD during reset, takes about a third
   * - spread of the decision instant over taps 1, 16 and 31, tt
     - 20 ps
     - missed: 178, 269 and 209 ps, a spread of 91 ps; within the lvt taps the instant runs from
       364 ps at tap 8 to 209 ps at tap 31, and at the boundary it steps by 201 ps
   * - right decisions at +1 and -1 mV
     - every tap
     - missed where the cell's own kickback moves the trip point past 1 mV: native at taps 4 to 7
       and lvt at taps 10 and 16 decide 2 of 4 at tt with IBIAS 10 uA; the kickback with all 31
       comparators on one VIN is the ladder kickback note's subject

The aperture step at the boundary is systematic, so a fixed extra clock delay for the native
taps would cancel most of it, as spry-flash architecture (section Comparator) foresees.

Hand against simulation
-----------------------

Each kind of hand figure is held at one point against simulation by a test, within bounds that a
factor of two breaks (tests/test_current_tail.py). At lvt tap 16, tt, the hand gm/Id is 14.7 /V
against 16.4 /V in a replica of the integration phase, the hand integration gain 14.0 against a
latch gain of 17.1, the decision time 740 ps against 712 ps and the energy 305 fJ against
299 fJ. The offset sigma is held within 25% of the recorded samples at native tap 1 (2.96 mV
against 3.37 mV) and lvt tap 31 (2.56 mV against 2.81 mV). The equations are least accurate
for the pfet cell, whose fitted model errs by up to 57%: its gain comes out at 5.9 against 9.2
to 15.9 simulated, its offset at 2.99 mV against 2.3 mV and its energy at 1118 fJ against 617 fJ
at tap 1, tt.

What is not run yet
-------------------

- A layout of the pfet cell, which the study did not take.
- The noise bench (.noise replica, trnoise, probability of one).
- The crossings of the specification's ranges (make crossings).
- The bias line's own check with 31 comparators; the ladder kickback study runs all 31 on it.
