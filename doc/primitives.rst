Primitive library
=================

Every device of the quantizer is drawn by one of the classes in ``spryflash.primitives``. A
class checks its parameters, writes a Magic Tcl script from a jinja2 template, and writes a
SPICE subcircuit and an xschem symbol from the same parameters, never from the layout. The
transistors themselves are drawn by the kit's generators (``sky130::sky130_fd_pr__*_draw``),
one finger per generator call, each in a Magic cell of its own. The symbol carries its
subcircuit in ``spice_sym_def``, so a schematic built from the symbols netlists completely.

Classes
-------

.. list-table::
   :header-rows: 1

   * - class
     - draws
     - ports
   * - DevicePair
     - two transistors A and B in one row of single-finger strips, common centroid (ABBA) or
       interdigitated (ABAB), a dummy finger tied to the body at each end, inside a p-tap
       ring (nfets) or an n-well ring (pfets)
     - DA GA SA DB GB SB B, or DA GA DB GB S B with a common source
   * - GuardRing
     - a closed tap ring whose inner tap edge lies on a given box, drawn by the kit's
       ``sky130::guard_ring``, with a metal1 strap; the n-well ring fills its box with n-well
     - B
   * - LogicCell
     - a static CMOS gate (inv, nand2) from single-finger rows, the pfet row over the nfet
       row, with tap rails for VDD and VSS
     - inputs, Y, VDD, VSS

Each port leaves the cell as a metal2 line that runs across the whole cell (the body of a
pair and the rails of a gate on metal1), so a router can reach it from either side.

Parameters are refused with a ParameterError before any file is written: an unknown flavour,
a length under the flavour's minimum (0.15 um, and 0.35 um for pfet_01v8_lvt), a finger
width under 0.42 um, sizes off the 0.01 um grid, a common-centroid pair with an odd finger
count, an unknown style or logic function, and a ring box under 1 x 1 um.

Signed-off cells
----------------

signoff/primitives.toml holds each class at two sizes. netgen refuses a schematic with no
device, so a guard ring is signed off around one kit transistor (nfet_01v8 in a p-tap ring,
pfet_01v8 in an n-well ring), which is how it is used.

.. list-table:: Cells of signoff/primitives.toml (``signoff run signoff/primitives.toml``, commit 5cd097d: DRC, LVS and extraction pass for all)
   :header-rows: 1

   * - cell
     - what
     - area (um2)
   * - sf_pair_nfet_01v8_ccss_w1_l0p15_f2
     - nfet_01v8 pair, common centroid, 2 x 1/0.15 each
     - 34.0
   * - sf_pair_nfet_01v8_ccss_w2_l0p5_f4
     - nfet_01v8 pair, common centroid, 4 x 2/0.5 each
     - 85.5
   * - sf_pair_nfet_01v8_lvt_ids_w0p42_l0p15_f1
     - nfet_01v8_lvt pair, interdigitated, common source, 1 x 0.42/0.15 each
     - 18.8
   * - sf_pair_nfet_01v8_lvt_ids_w3_l1_f3
     - nfet_01v8_lvt pair, interdigitated, common source, 3 x 3/1 each
     - 101.0
   * - sf_pair_pfet_01v8_idss_w0p5_l0p15_f2
     - pfet_01v8 pair, interdigitated, 2 x 0.5/0.15 each
     - 31.8
   * - sf_pair_pfet_01v8_ids_w2p5_l0p3_f4
     - pfet_01v8 pair, interdigitated, common source, 4 x 2.5/0.3 each
     - 75.7
   * - sf_pair_pfet_01v8_lvt_ccs_w1_l0p35_f2
     - pfet_01v8_lvt pair, common centroid, common source, 2 x 1/0.35 each
     - 37.2
   * - sf_pair_pfet_01v8_lvt_ccss_w4_l0p5_f4
     - pfet_01v8_lvt pair, common centroid, 4 x 4/0.5 each
     - 116.9
   * - sf_ring_ptap_3x3, sf_ring_ptap_6x4
     - p-tap ring around a 3 x 3 and a 6 x 4 um box
     - 12.9, 30.2
   * - sf_ring_nwell_3x3, sf_ring_nwell_6x4
     - n-well ring around a 3 x 3 and a 6 x 4 um box
     - 13.7, 31.5
   * - sf_nand2_n1_p1_l0p15, sf_nand2_n2_p2_l0p15
     - nand2 with 1 um and 2 um devices
     - 15.8, 20.6
   * - sf_inv_n0p5_p1_l0p15
     - inverter, 0.5 um nfet and 1 um pfet
     - 7.1

The own row nand2_delay holds the mean of the rise and fall delay of the 1 um nand2 into 8 fF
(about four of its own inputs) within 150 ps, the SR latch's share of a decision. It was 68.1,
79.4 and 60.9 ps at tt, ss_cold and ff_hot in the run above.

Tests
-----

``tests/test_primitives.py`` covers each refused parameter with a case just past its limit
and shows that no file is written. ``tests/test_layout.py`` builds pairs with Magic and
checks that the kit generator puts each finger's gate and contacts where the class expects
them, since the wiring is computed in Python from that expectation, and that every port is
labelled on metal.
