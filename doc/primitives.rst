Primitive library
=================

Every device of the quantizer, and later of the PLL, is drawn by one of the classes in
``spryflash.primitives``. A class checks its parameters, writes a Magic Tcl script from a
jinja2 template, and writes a SPICE subcircuit and an xschem symbol from the same
parameters, never from the layout. The devices themselves are drawn by the kit's generators
(``sky130::sky130_fd_pr__*_draw``), one device per generator call, each in a Magic cell of its
own. The symbol carries its subcircuit in ``spice_sym_def``, so a schematic built from the
symbols netlists completely.

Classes
-------

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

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
   * - Mirror
     - a simple or low-voltage cascoded current mirror from common-centroid pairs placed as
       subcells, 1:1 or 1:2, with the diode connection and the cascode gate line on metal3
     - IN OUT S B, and VC (cascode gate bias) for the cascoded form
   * - LadderArray
     - res_high_po_5p73 segments in one row, each of three parallel 5.73 x 4 um units (about
       100 Ohm), a dummy segment shorted to the substrate at each end, every tap on its own
       metal2 line, inside a p-tap ring
     - T0 to TN, B
   * - MimArray
     - cap_mim_m3_1 units in a grid with a ring of dummy units on BOT, the top plates joined
       on metal4
     - TOP BOT (top plate first)
   * - PnpCentroid
     - pnp_05v5_W3p40L3p40 at 1:8, the single unit in the middle of a 3 x 3 array, and a
       5 x 5 version with a ring of 16 dummies tied to B
     - E1 E8 B C (C is the substrate)

Each port of a pair, gate or mirror leaves the cell as a conductor that runs across the whole
cell, so a router can reach it from either side. The PNP's collector is the substrate, so a
parent must tie C to VSS.

Parameters are refused with a ParameterError before any file is written: an unknown flavour,
a length under the flavour's minimum (0.15 um, and 0.35 um for pfet_01v8_lvt), a finger
width under 0.42 um, sizes off the 0.01 um grid, a common-centroid pair with an odd finger
count, an unknown style or logic function, a ring box under 1 x 1 um, a mirror ratio that
gives no whole even output finger count, fewer than two ladder segments or a unit under
0.51 um (a shorter unit fails P+poly.1a), a MiM unit outside 2 to 30 um, and a PNP grid other
than 3 or 5.

Signed-off cells
----------------

signoff/primitives.toml holds each class at two sizes at least. netgen refuses a schematic
with no device, so a guard ring is signed off around one kit transistor (nfet_01v8 in a p-tap
ring, pfet_01v8 in an n-well ring), which is how it is used. DRC, LVS (pins and device sizes)
and extraction pass for all 37 cells in ``signoff run signoff/primitives.toml`` at commit
76d0b3f, which ended in SIGNOFF PASS.

.. list-table:: Primitives, sizes and figures (areas and figures from that run; hand checks from ``pytest -s -k "against or matches_hand or follows" tests/test_ladder.py tests/test_mim.py tests/test_pnp.py tests/test_mirror.py`` at the same commit)
   :header-rows: 1
   :widths: 14 30 14 26 16

   * - class
     - cells
     - area (um2)
     - figure at tt / ss_cold / ff_hot
     - hand check at tt
   * - DevicePair
     - nfet_01v8 cc 2 x 1/0.15 and 4 x 2/0.5; nfet_01v8_lvt id 1 x 0.42/0.15 and 3 x 3/1;
       pfet_01v8 id 2 x 0.5/0.15 and 4 x 2.5/0.3; pfet_01v8_lvt cc 2 x 1/0.35 and 4 x 4/0.5
       (fingers per device)
     - 18.8 to 116.9
     - none of its own; the mirrors and the comparator measure pairs
     -
   * - GuardRing
     - p-tap and n-well rings around 3 x 3 and 6 x 4 um
     - 12.9 to 31.5
     - none
     -
   * - LogicCell
     - nand2 with 1 um and 2 um devices, inverter 0.5/1 um
     - 7.1 to 20.6
     - nand2 delay into 8 fF: 68.1 / 79.4 / 60.9 ps (row nand2_delay, at most 150 ps)
     - not compared
   * - Mirror
     - simple and cascoded, nfet_01v8_lvt 1:1 (2 x 1/0.5), nfet_01v8 1:2 (2 x 2/1),
       pfet_01v8_lvt 1:1 (2 x 1/0.5), pfet_01v8 1:2 (2 x 4/1)
     - 39.8 to 265.5
     - cascoded 1:2 ratio error at IN 10 uA, OUT 0.9 V and VC 0.4 V beyond the voltage of IN
       (above it for the nfet, below it for the pfet): nfet 358 / 203 / 718 ppm, pfet
       -134 / -131 / -111 ppm (within 2000 ppm); output resistance from OUT 0.8 to 1.0 V:
       nfet 28.7 / 33.5 / 21.9 MOhm, pfet 82.5 / 110.6 / 51.2 MOhm (at least 10 MOhm)
     - ratio 2 against 2.00076 (nfet) and 1.99974 (pfet); gm ro ro 28.99 against 27.77 MOhm
       (nfet) and 83.71 against 87.70 MOhm (pfet)
   * - LadderArray
     - 8 and 32 segments
     - 1941.6, 6573.7
     - segment 99.78 / 110.51 / 89.86 Ohm (80 to 125 Ohm); sigma of 40 samples at tt
       0.358 Ohm (at most 1.0 Ohm)
     - 100.41 against 99.78 Ohm; 0.365 against 0.381 Ohm over 40 samples
   * - MimArray
     - 2 x 2 and 4 x 4 units of 10 x 10 um
     - 2388.4, 5400.9
     - extracted capacitance a unit: 226.1 / 254.2 / 200.1 fF (190 to 265 fF)
     - area and perimeter 207.6 against 206.0 fF of model; extraction adds about 20 fF a
       unit of wiring
   * - PnpCentroid
     - 3 x 3 and 5 x 5
     - 383.4, 1053.7
     - delta-Vbe error against kT/q ln 8 at 5 uA: 1.50 / 1.38 / 1.76 % (at most 3 %)
     - 53.785 against 54.594 mV

The hand checks run the schematic netlists in ngspice inside the tests and compare with the
formula at one point. Each tolerance (3% for resistance, capacitance and delta-Vbe, 1% for the
mirror ratio, 25% for output resistance and 35% for a 40-sample sigma) is tight enough to
catch a factor of two.

Notes
-----

- A tap capacitor of about 3 pF would be ``MimArray(2, 2, 19.5, 19.5)``, 3.09 pF of model at
  tt and 7558 um2 with its dummy ring. For 31 taps that is about 0.23 mm2, so the quantizer
  will need dummy rings shared between taps.
- signoff's LVS compares a resistor by its two terminals only and does not see its body pin.
  The ladder's test checks instead that every body in the schematic is on B (listed as
  plan:lvs_resistor_body).
- A netlist that uses two mirrors sharing a pair cell repeats that pair's subcircuit, which
  the charge pump's netlist must avoid (plan:mirror_netlists).

Layout check
------------

``make check-layout`` reads the GDS that Magic writes with KLayout and judges every placement
of a primitive in every cell of the sign-off configurations, the cell itself included, against
that primitive's schematic. Each placement is judged in the top cell's coordinates, so its
ring must stand where the placement stands, and two placements of one cell are judged apart.
LVS drops shorted dummies and extraction cannot see a guard ring, so this is the only check of
both.

.. list-table::
   :header-rows: 1

   * - placement
     - the check fails when
   * - DevicePair with its own ring (also inside mirrors, the bias line and the comparators)
     - the number of gates differs from the schematic's devices, a finger is missing from the
       even pitch, one end has more than half a pitch more room to the ring than the other (a
       missing end dummy), no closed tap ring of the right implant lies within the placement's
       own box and encloses the fingers, or a pfet pair's ring is not filled with n-well
   * - DevicePair drawn for a shared ring (its name ends in ``_in`` and the ring's span)
     - the same finger rules, or no closed tap ring of the right implant in the top cell
       encloses the fingers, or a pfet row's ring is not filled with n-well
   * - LadderArray
     - the number of resistor bodies differs from the schematic's, a body is missing from the
       row, one end has more room to the ring than the other, or no closed p-tap ring of its
       own encloses the bodies
   * - MimArray, PnpCentroid
     - the number of units differs from the schematic's, or a grid position is empty
   * - guard rings
     - no closed ring of the right implant of its own encloses the transistor, or an n-well
       ring is not filled with n-well

The right implant is p-tap for every nfet, the thick-oxide native pair included, and n-tap for
every pfet. Where rings are nested, the end dummies are judged against the innermost ring that
encloses the fingers. The ends are named as they lie in the top cell, so a pair placed
mirrored reports its cell's right dummy as the left one. The comparator's input pair stands
inside the shared p-tap ring of the comparator, which does not stand in for its own ring,
because that ring lies outside the pair's box.

A missing or unreadable GDS, a GDS with more than one top cell, a missing schematic, and a GDS
without diffusion or poly make the check fail. The [[fault]] dummy_removed of
signoff/primitives.toml leaves the left end dummy out of the ladder's layout. In the quantizer's
configuration, pair_dummy_removed leaves the right end dummy out of every nfet_01v8_lvt pair,
the comparator's input pair among them, and ring_removed draws the input pairs of both
comparators without their own ring. All three must make the check fail. The fault
ring_spacing cuts a slot through the metal of the input pairs' own rings, which DRC must
catch.
