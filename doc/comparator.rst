Comparator
==========

Every tap of the quantizer has the same clocked comparator: a StrongARM latch with an
nfet_01v8_lvt input pair, two inverters on each latch output, and a NAND SR latch that holds
the decision for the encoder while the latch resets. The cell exists in two pair widths.
``comparator_wide`` serves taps 1 to 3, where the pair works deepest in weak inversion, and
``comparator_narrow`` serves taps 4 to 31.

Circuit
-------

While CLK is low, M7 to M10 precharge both latch outputs (OA, OB) and both integration nodes
(XA, XB) to VDD. When CLK rises, the tail M0 closes, the pair discharges XA and XB at a rate
set by VIN and VREF, and the cross-coupled M3 to M6 regenerate once XA and XB have fallen
far enough for M3 and M4 to conduct. The output on the side with the higher gate voltage
falls to ground.

.. list-table:: Ports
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
   * - T
     - output
     - 1 when VIN was above VREF at the last decision
   * - TB
     - output
     - complement of T
   * - VDD
     - supply
     - 1.8 V
   * - VSS
     - supply
     - ground and substrate

OA falls when VIN is above VREF. Two inverters carry OA to SA and OB to SB, and the NAND
latch sets T when SA falls. Both latch outputs are precharged high, so the SR latch holds its
state through every reset phase.

The inverters are there because a NAND input loads the latch output by an amount that
depends on the state the SR latch holds. With the NAND inputs taken straight from OA and OB,
the latch at tap 16 (0.95 V, tt, schematic level) repeated its previous decision at both
+1 mV and -1 mV. With the inverters in place it decided right from both starting states:

.. list-table:: SR latch state against a 1 mV decision (``python -m spryflash.studies.sr_state``, commit 5cd097d, narrow and wide pairs alike)
   :header-rows: 1

   * - SR inputs
     - T before
     - overdrive
     - T after
   * - direct
     - 0
     - +1 mV
     - 0 (wrong)
   * - direct
     - 1
     - -1 mV
     - 1 (wrong)
   * - buffered
     - 0 / 1
     - +1 mV
     - 1 / 1
   * - buffered
     - 0 / 1
     - -1 mV
     - 0 / 0

The study uses an ideal reference and ideal input sources and the schematic netlist, not the
extracted one. The decisions at taps 1, 16 and 31 on the extracted cells, with the reference
fed through 2 kOhm and 3 pF, belong to the comparator bench, which is not written yet.

Sizes
-----

The sizes come from ``spryflash.sizing.comparator.design``. The pair width of the narrow cell
is the smallest that keeps the offset sigma within 3 mV at its worst tap (tap 31) with the
latch's share referred through the integration gain. The wide cell takes the width that
brings the decision time at tap 1, ss, -40 C within 10% of the best the equations can reach.
Finger widths lie on a 0.01 um grid so that every finger of the layout is centred on the
5 nm grid.

.. list-table:: Devices (W is fingers times finger width, in um)
   :header-rows: 1

   * - device
     - flavour
     - narrow
     - wide
   * - M1, M2 input pair
     - nfet_01v8_lvt
     - 10 x 2.15 / 0.5
     - 8 x 3.25 / 0.5
   * - M0 tail
     - nfet_01v8
     - 2 x 0.75 / 0.15
     - 10 x 1.15 / 0.15
   * - M3, M4 latch
     - nfet_01v8
     - 2 x 0.5 / 0.15
     - 2 x 0.42 / 0.15
   * - M5, M6 latch
     - pfet_01v8
     - 2 x 0.75 / 0.15
     - 2 x 0.5 / 0.15
   * - M7 to M10 precharge
     - pfet_01v8
     - 2 x 0.5 / 0.15
     - 2 x 0.5 / 0.15
   * - inverters and NAND gates
     - nfet_01v8, pfet_01v8
     - 1.0 / 0.15 each
     - 1.0 / 0.15 each

The narrow pair is wider than the 13/0.5 of spry-flash architecture (section Comparator),
because a 13/0.5 pair alone already gives
3.03 mV with the kit's A_VT of 5.456 mV um (per device, so sqrt(2) A_VT / sqrt(WL) for the
pair), which leaves nothing for the latch within the 3 mV target. The small narrow tail
limits the pair current at the upper taps, which keeps gm/Id at 7.5 /V at tap 31 instead of
about 2 /V and so holds both the latch's offset share and the integration noise down there.

Hand figures
------------

.. list-table:: Figures of the sizing equations (``python -m spryflash.sizing.table``, commit 5cd097d)
   :header-rows: 1

   * - pair
     - corner
     - tap
     - offset sigma (mV)
     - noise (mV rms)
     - decision at 1 mV (ns)
     - energy (fJ)
   * - narrow
     - tt
     - 1 / 16 / 31
     - 2.57 / 2.82 / 2.98
     - 0.25 / 0.33 / 0.36
     - 1.33 / 0.31 / 0.21
     - 164 / 228 / 265
   * - narrow
     - ss
     - 1 / 16 / 31
     - 2.47 / 2.70 / 2.85
     - 0.18 / 0.26 / 0.30
     - 3.27 / 0.35 / 0.21
     - 160 / 223 / 261
   * - narrow
     - ff
     - 1 / 16 / 31
     - 2.75 / 3.02 / 3.18
     - 0.35 / 0.42 / 0.46
     - 0.72 / 0.28 / 0.21
     - 176 / 236 / 273
   * - wide
     - tt
     - 1 / 16 / 31
     - 2.50 / 3.27 / 4.49
     - 0.24 / 0.37 / 0.48
     - 0.89 / 0.13 / 0.08
     - 220 / 338 / 429
   * - wide
     - ss
     - 1 / 16 / 31
     - 2.32 / 3.01 / 4.13
     - 0.17 / 0.29 / 0.40
     - 2.42 / 0.14 / 0.08
     - 203 / 325 / 415
   * - wide
     - ff
     - 1 / 16 / 31
     - 2.80 / 3.66 / 5.01
     - 0.34 / 0.47 / 0.61
     - 0.48 / 0.13 / 0.09
     - 243 / 359 / 452

Each variant is only used at its own taps (wide 1 to 3, narrow 4 to 31); the other taps are
listed to show the trends. Note the following:

- The decision time of the wide cell at tap 1, ss, -40 C is 2.42 ns, over the 1.5 ns target
  and over the 2 ns evaluation phase. In the equations the pair's drain capacitance grows
  as fast as its current, so the decision time levels off at about 2.4 ns and no pair width
  reaches the target. This stays open (plan:comparator_wide_speed) until the comparator
  bench measures the extracted cell and the tail is settled.
- The integration swing in these equations is the fall of XA and XB until M3 and M4 carry
  the pair current, which the fitted device models put at 1.1 to 1.8 V, not the 0.4 V of
  the noise estimate in spry-flash architecture (section Comparator). The larger swing
  gives a larger integration gain and a smaller latch share.
- None of these figures has been compared with a simulation of the extracted cell yet. The
  hand-against-simulation tests for decision time, energy and offset come with the
  comparator bench and the offset Monte Carlo.

Layout
------

The cell is built by ``spryflash.layout.comparator`` only from DevicePair, LogicCell and
GuardRing. The pairs and gates are stacked in one column from the tail at the bottom to the
SR latch at the top. Every port of every primitive is a metal2 line across its cell, and a
channel router joins each line to a vertical metal3 track for its net, A-side nets on the
left and B-side nets on the right, so that XA and XB, and OA and OB, see mirrored wiring.
N-wells of neighbouring pfet pairs are merged across the gap. A p-tap ring on VSS encloses the
whole cell, and every port is labelled on its metal3 track.

.. list-table:: Sign-off of the comparator layouts (``signoff run signoff/flash5.toml``, commit 5cd097d)
   :header-rows: 1

   * - cell
     - DRC
     - LVS
     - extraction
     - area (um2)
   * - comparator_narrow
     - pass
     - pass
     - pass
     - 3660.9
   * - comparator_wide
     - pass
     - pass
     - pass
     - 3300.4

The stacked floorplan is loose: 31 cells of this size would take about 110,000 um2 against the
40,000 um2 of the area stretch row, before the tap capacitors. A tighter floorplan, with the
A-side and B-side gates side by side and shorter tracks, is left for the quantizer layout.
