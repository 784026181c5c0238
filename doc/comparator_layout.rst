Layout of the current-tail comparators
======================================

comparator_lvt and comparator_native are drawn by ``StrongArm.layout`` in
``spryflash.layout.strongarm`` and the bias line comparator_bias by ``spryflash.layout.bias``,
only from DevicePair, LogicCell, MimArray and GuardRing. The pfet-pair cell comparator_plvt was
not taken by the study (Comparator with a current-source tail, section Boundary) and stays a
schematic.

Floorplan
---------

The pairs stand in one column, bottom to top:

.. list-table:: Centre column of comparator_lvt and comparator_native
   :header-rows: 1

   * - row
     - devices
     - ring
   * - source
     - MT, 2 x 5/0.5 nfet_01v8
     - shared p-tap ring (VSS)
   * - switch
     - M0, 2 x 1/0.15 nfet_01v8
     - shared p-tap ring
   * - pair
     - M1, M2 with a dummy at each end
     - its own ring inside the shared one: p-tap (lvt) or thick-oxide p-tap (native)
   * - latchin
     - M3, M4, nfet_01v8_lvt
     - shared p-tap ring
   * - preint, latchout, preout
     - M9/M10, M5/M6, M7/M8, pfet_01v8
     - shared n-well ring (VDD)

A row inside a shared ring is a DevicePair drawn with ``own_ring=False``: it has no ring of its
own, its lines stop where its own ring would stand, and the dummies' ties reach the shared ring
at the span that every row of the ring is given. The inverters and NAND gates stand in a column
on each side of the n-well ring, A side left and B side mirrored on the right, with the first
inverters above the ring so that their inputs reach the OA and OB columns without crossing a
row. The latch's nets (XA, XB, OA, OB, TAIL, N and CLK) run in metal3 columns over the column of
pairs, mirrored about the centre line. VIN, VREF, BIAS, the gates' nets and the supplies run on
metal3 tracks at both sides; VIN and BIAS share their tracks with OAI and SA, whose stretches lie
above them. A p-tap ring on VSS encloses the cell, and every port is labelled on metal3.

The first drawing loaded OB with 0.5 fF more to VSS than OA (3.57 against 3.05 fF in the
netlist of ``signoff extract`` on the cells of commit e3af6d2): the top line of latchin lay
0.145 um from the shared ring's shield, and its bottom line 0.575 um from the shield of the
pair's own ring. The same distance is now left above the row (3.05 against 3.03 fF, the same
command on the cells of commit 1941cb6), which moved the trip points by +0.3 to +0.6 mV towards
the tap (section Trip points).

Sign-off
--------

.. list-table:: ``signoff run signoff/flash5.toml --only drc,lvs,pex -v``, layouts of commit 1941cb6
   :header-rows: 1

   * - cell
     - DRC
     - LVS
     - extraction
     - area (um2)
     - wiring (fF)
   * - comparator_lvt
     - pass
     - pass
     - pass
     - 1495.8
     - 184.1
   * - comparator_native
     - pass
     - pass
     - pass
     - 1893.8
     - 202.3
   * - comparator_bias
     - pass
     - pass
     - pass
     - 5284.8
     - 240.3

The cells are larger than the 600 um2 target of spry-flash architecture (section Comparator).
The input pair sets the width of the p-tap ring (10 fingers of 5 um at a 1.36 um pitch for the
lvt pair, 1.78 um for the native), every row inside it takes that width, and six tracks stand
at each side. The bias line is one per quantizer; its two 2 x 2 MiM arrays take most of it.

``make check-layout`` judges every placed primitive in the top cell's coordinates: a pair with
its own ring needs a closed ring of its implant inside its own box, a row of a shared ring a
closed ring of its implant around it, a pfet ring n-well inside, and each end dummy against the
innermost ring (Primitives, section Layout check). The faults ring_removed, ring_spacing and
pair_dummy_removed run in ``signoff run signoff/flash5.toml``.

Capacitance of the inner nodes
------------------------------

The extracted netlist (``signoff extract signoff/flash5.toml comparator_lvt
comparator_native``, commit 1941cb6) carries wiring capacitance and, through the drawn
diffusion areas, junction capacitance. The schematic carries neither: the kit's transistor
wrappers default ``ad``, ``as``, ``pd`` and ``ps`` to zero, and the sizing equations book 1 fF
of wiring on each node (``WIRING`` in ``spryflash.sizing.strongarm``).

.. list-table:: Wiring capacitance (fF) and drain or source area of each node, extracted
   :header-rows: 1

   * - node
     - comparator_lvt
     - comparator_native
   * - XA, XB (integration)
     - 16.7, 6.7 um2
     - 18.2, 7.4 um2
   * - OA, OB (latch outputs)
     - 18.4, 1.4 um2
     - 19.3, 2.2 um2
   * - TAIL
     - 22.4, 12.2 um2
     - 23.8, 12.2 um2
   * - N (switch to source)
     - 11.9, 3.5 um2
     - 11.9, 3.5 um2
   * - CLK
     - 25.8
     - 26.5
   * - T, TB
     - 15.9, 15.8
     - 17.9, 17.7

In the extracted netlist of comparator_lvt every A-side node's total is within 0.1 fF of its
B-side node's. The largest difference of a single coupling is 0.05 fF (VIN to XA, 0.98 fF,
against VREF to XB, 0.93 fF), apart from the couplings of T and TB to the SR latch's inner
nodes, which follow the latch's state.

Trip points
-----------

With no mismatch, VIN through 50 Ohm and the tap through its Thevenin resistance and 3 pF
(``python -m spryflash.measure.offset --cell CELL --tap N --bias comparator_bias`` with a tt
header and no mismatch, on the schematic netlist and on the extracted cells), the cells trip at:

.. list-table:: Trip point (mV from the tap), tt, IBIAS 10 uA
   :header-rows: 1

   * - netlist
     - native 1
     - native 7
     - lvt 8
     - lvt 16
     - lvt 31
   * - schematic
     - +0.05
     - +2.29
     - +0.44
     - +2.20
     - +0.05
   * - extracted, first drawing (commit 131d840)
     - -1.12
     - -0.54
     - none
     - -0.73
     - -0.93
   * - extracted, latch row with equal shields (commit 1941cb6)
     - -0.54
     - +0.05
     - none
     - -0.44
     - -0.63

At tap 8 the lvt cell did not decide within the search's four cycles at the probe on the tap
itself, 1.2 to 1.5 mV from the trip point that the search had bracketed, so that tap has no
figure.

Extracted against schematic
---------------------------

The comparator bench on the extracted cells (``signoff run signoff/flash5.toml -v`` at commit
f0373c5, whose cells are those of commit 1941cb6) against the same bench on the schematics
(Comparator benches, section Figures on the schematics):

.. list-table:: Comparator bench, taps 1 / 7 / 8 / 16 / 31
   :header-rows: 1

   * - corner and IBIAS
     - right decisions of 4
     - decision time (ps)
     - energy (fJ), average
   * - tt, 10 uA, schematic
     - 4 / 2 / 4 / 2 / 4
     - 719 / 731 / 815 / 639 / 842
     - 328.5
   * - tt, 10 uA, extracted
     - 2 / 2 / 2 / 2 / 2
     - 1767 / 1702 / 5937 / 1671 / 1875
     - 684.3
   * - tt, 7 uA, extracted
     - 2 / 2 / 2 / 2 / 2
     - 6022 / 6033 / 4000 / 5926 / 5943
     - 496.6
   * - ss_cold, 10 uA, extracted
     - 2 / 3 / 2 / 2 / 2
     - 1713 / 1694 / 4000 / 1577 / 1735
     - 690.2
   * - ss_cold, 7 uA, extracted
     - 0 / 0 / 2 / 1 / 0
     - 2069 / 1944 / 4000 / 2035 / 2094
     - 615.3
   * - ff_hot, 10 uA, extracted
     - 2 / 1 / 2 / 2 / 2
     - 1861 / 1798 / 5854 / 1818 / 2045
     - 710.9
   * - ff_hot, 7 uA, extracted
     - 2 / 2 / 2 / 2 / 2
     - 4000 / 4000 / 4000 / 6058 / 4000
     - 495.0

A preset 4000 ps is a cycle that never decided, and a figure over 4000 ps one that decided
only in a later cycle. The schematic study put the slowest decision at 1118 ps and the energy
at about 330 fJ (Comparator with a current-source tail, section Results against the targets).

After extraction the cells take twice as long, and the rows of decisions, decision time and
energy all miss by far:

- The integration and output nodes each carry 16 to 19 fF of wiring and the drains' junctions
  (6.7 um2 of drain on each integration node), where the sizing booked 1 fF of wiring and the
  schematic no junction at all. The tail current of 100 uA must pull all four nodes down
  before the latch fires, so the decision time grows with their sum.
- T is read 1.9 ns after the clock edge. The extracted cells reach SA or SB 1.6 to 2.0 ns after
  the edge with 10 uA, so T has often not settled, and with 7 uA most cycles at ss_cold and
  ff_hot do not decide within the 2 ns phase.
- The energy counts the charge of every node that the decision empties. To split it, the
  study's bench (taps 1, 4 and 7 of the native cell and 8, 16 and 31 of the lvt cell, tt,
  10 uA, cells of commit e3af6d2) was run on the extracted netlist with and without its wiring
  capacitors, through ``bench_deck`` and ``parse_bench`` of ``spryflash.studies.current_tail``
  called from a short script that is not kept in the repository: 490 to 750 fJ with them, 324 to 465 fJ without, and 272 to 411 fJ on the
  schematic. The wiring thus adds about 170 to 290 fJ and the junctions about 50 fJ; even a
  layout with no wiring capacitance would miss 280 fJ.

Attempts
--------

.. list-table:: Attempts on the extracted cells, CI corners, IBIAS 10 and 7 uA unless named
   :header-rows: 1

   * - attempt
     - decisions of 20
     - slowest decision (ps)
     - energy at tt (fJ)
   * - first drawing, cells of commit 131d840 (``signoff run signoff/flash5.toml``)
     - 8 to 10
     - 4000 to 6029
     - 642.0 (10 uA), 493.1 (7 uA)
   * - latch row with equal shields, commit 1941cb6 (``signoff run signoff/flash5.toml``)
     - 3 to 11
     - 4000 to 6058
     - 684.3 (10 uA), 496.6 (7 uA)
   * - twice the tail current, IBIAS 20 uA standing in for a 20:1 mirror at 10 uA
       (``signoff sim -j 7 signoff/flash5.toml comparator --corner tt,ss_cold,ff_hot --at
       ibias=10u,7u,20u``, commit 1941cb6)
     - 16 at each corner, taps 7 and 8 deciding 2 of 4
     - 1652 (ff_hot), 1835 (tt), 5857 (ss_cold, tap 8)
     - 774.4

Twice the current brings the taps other than 8 to 1.12 to 1.62 ns, but the energy rises with
it (774 against 684 fJ at tt; where the extra charge goes was not split), and tap 8 and the
boundary tap 7 still fail. The plan has to choose between a sizing redone with the
extracted capacitances (a larger tail current and its energy, or smaller nodes through devices
that share their drains), moving the flavour boundary off tap 8, and a different energy target.
