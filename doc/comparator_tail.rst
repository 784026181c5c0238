Comparator tail
===============

The comparator keeps its bare tail switch. M0 is an nfet_01v8 driven by CLK, 2 x 0.75/0.15
in the narrow cell and 4 x 2.88/0.15 in the wide cell, with the pairs at 4 x 5.5/0.5 and
6 x 4.34/0.5. We compared it at schematic level with a tail limited by a mirror and with four
changes aimed at the trip shift that the reference tap's kickback causes. None of them is
taken into the design. The kickback shift is better met on the ladder, by a larger capacitor
on the upper taps.

Variants
--------

.. list-table:: Variants of the comparator netlist (``spryflash.studies.tail``)
   :header-rows: 1
   :widths: 22 64 14

   * - variant
     - change from the built cell
     - cells
   * - bare
     - none
     - both
   * - limited_60, limited_100, limited_200
     - the source of M0 goes to the output of a Mirror (nfet_01v8, 2.0/0.5 fingers, 2 in and
       16 out, so a 4/0.5 diode and a 32/0.5 output) whose diode is fed 7.5, 12.5 or 25 uA
       by an ideal source, for 60, 100 or 200 uA through the pair
     - both
   * - pair_13
     - a 4 x 3.25/0.5 pair (13 um, the pair of the architecture) in place of 4 x 5.5/0.5
     - narrow
   * - no_precharge
     - M9 and M10 on X and Y removed
     - both
   * - cascode
     - an nfet_01v8 cascode between each pair drain and X or Y, gate at VDD, with the pair's
       finger width and count at L = 0.15
     - both
   * - clock_compensation
     - 5 fF from VIN and from VREF to CLKB, which an inverter of 1/1 um makes from CLK
     - both

The tail current of 100 uA is the one at which the sizing equations give the pair at taps 16
and 31 the gm/Id that the bare switch gives it at tap 4 (15 /V at tt), and 60 and 200 uA
bracket it. The bias current is not counted in the energy below. A diode in every cell would
add 1.8 V x I/8 x 4 ns per decision, which is 54, 90 and 180 fJ for the three currents, so
a mirror tail would take its gate voltage from one diode shared over a decoupled bias line.

Measurement
-----------

Every figure comes from ngspice at schematic level with the kit's combined library, sections
tt, ss and ff at 27, -40 and 125 C. Decisions, decision time, energy and aperture come from
the comparator bench template (``spryflash/benches/templates/comparator.sp.j2``) rendered
with the settings of ``benches/comparator_narrow.sp`` for one tap at a time. The reference
input is fed through 2 kOhm and 3 pF, and the energy includes the charge that a clock driver
would draw.

The trip point is the input minus the tap at which the last of 8 constant decisions turns
from 0 to 1, found by bisection to 0.125 mV within 16 mV either side of the tap (64 mV where
that misses). VIN is ideal, so the trip point is the kickback shift. With an ideal tap every
variant trips within the search resolution of zero (wide cell at tap 1 and narrow cell at
tap 16, tt).

Noise and offset at tap 31 are ``noise_rms`` and ``offset_sigma`` of
``spryflash.sizing.comparator``. The equations see the tail only through the pair's
operating point, so a limited tail is entered as a bare switch that lets the pair carry the
same current at tap 31, found from the fitted device models of the switch over the mirror.

Results
-------

Each cell lists the wide cell at tap 1, then the narrow cell at taps 1, 4, 16 and 31. The
narrow cell at tap 1 is there for reference only. A decision time of "none" means that at
least one of the four cycles did not decide within the 2 ns evaluation phase, and a trip
point marked * was taken there and means little. An aperture of "out" lies outside the
bench's search range of -300 to 1700 ps.

.. list-table:: tt, 27 C (``python -m spryflash.studies.tail``)
   :header-rows: 1
   :widths: 16 17 12 18 18 19

   * - variant
     - trip point (mV)
     - right decisions of 4
     - decision time at 1 mV (ps)
     - energy per decision (fJ)
     - aperture (ps)
   * - bare
     - 0.2 / -0.1 / 0.3 / 2.6 / 6.6
     - 4/4/4/3/2
     - 606 / 1000 / 591 / 343 / 311
     - 287 / 201 / 220 / 297 / 404
     - 235 / 477 / 259 / 116 / 91
   * - limited_60
     - -0.4 / -0.4 / -0.1 / 1.6 / 3.1
     - 4/4/4/3/3
     - 1715 / 1635 / 1051 / 766 / 1244
     - 262 / 176 / 212 / 280 / 338
     - 988 / 864 / 561 / 280 / 194
   * - limited_100
     - -0.2 / -0.4 / 0.2 / 2.2 / 4.8
     - 4/4/4/3/2
     - 1312 / 1440 / 899 / 503 / 554
     - 279 / 187 / 217 / 293 / 392
     - 775 / 760 / 462 / 213 / 155
   * - limited_200
     - 0.1 / -0.2 / 0.2 / 2.4 / 5.9
     - 4/4/4/3/2
     - 1039 / 1280 / 785 / 435 / 410
     - 287 / 195 / 219 / 296 / 404
     - 573 / 661 / 384 / 165 / 120
   * - pair_13
     - n/a / -0.4 / -0.1 / 1.2 / 3.4
     - n/a/4/4/4/2
     - n/a / 1131 / 611 / 357 / 309
     - n/a / 163 / 173 / 223 / 274
     - n/a / 508 / 236 / 86 / 63
   * - no_precharge
     - 1.1 / 0.7 / 1.1 / 4.2 / 10.4
     - 4/4/4/2/2
     - 470 / 731 / 498 / 304 / 262
     - 249 / 167 / 186 / 257 / 364
     - 156 / 362 / 200 / 81 / 48
   * - cascode
     - -0.3 / -0.6* / -0.2 / 1.9 / 5.6
     - 3/3/4/3/2
     - 1353 / none / 1098 / 488 / 411
     - 456 / 240 / 380 / 466 / 576
     - 503 / 826 / 428 / 160 / 117
   * - clock_compensation
     - -1.2 / -1.6 / -1.2 / 1.3 / 5.6
     - 2/2/2/4/2
     - 624 / 974 / 616 / 368 / 345
     - 322 / 235 / 255 / 353 / 456
     - 255 / 501 / 273 / 126 / 100

.. list-table:: ss, -40 C (``python -m spryflash.studies.tail``)
   :header-rows: 1
   :widths: 16 17 12 18 18 19

   * - variant
     - trip point (mV)
     - right decisions of 4
     - decision time at 1 mV (ps)
     - energy per decision (fJ)
     - aperture (ps)
   * - bare
     - -0.4 / 2.2* / -0.1 / 2.2 / 6.3
     - 3/2/4/3/2
     - 1864 / none / 946 / 368 / 333
     - 234 / 105 / 193 / 272 / 382
     - out / out / 416 / 118 / 90
   * - limited_60
     - 21.3* / 20.9* / -0.4 / 1.3 / 2.9
     - 2/2/4/4/2
     - none / none / 1573 / 1016 / 1709
     - 165 / 85 / 176 / 268 / 318
     - out / out / 829 / 283 / 190
   * - limited_100
     - 10.4* / 15.3* / -0.2 / 1.8 / 4.7
     - 2/2/4/3/2
     - none / none / 1367 / 583 / 603
     - 173 / 89 / 185 / 270 / 372
     - out / out / 678 / 214 / 150
   * - limited_200
     - 2.3* / 10.4* / -0.2 / 2.1 / 5.8
     - 2/2/4/3/2
     - none / none / 1208 / 463 / 442
     - 186 / 93 / 190 / 272 / 381
     - out / out / 578 / 166 / 117
   * - pair_13
     - n/a / 13.9* / -0.3 / 0.9 / 3.2
     - n/a/2/4/4/2
     - n/a / none / 1074 / 393 / 354
     - n/a / 73 / 153 / 204 / 260
     - n/a / out / 417 / 87 / 63
   * - no_precharge
     - 0.6 / 0.1 / 0.8 / 3.8 / 10.4
     - 4/4/4/2/2
     - 1172 / 1672 / 711 / 357 / 279
     - 208 / 117 / 156 / 228 / 332
     - 615 / 1168 / 284 / 79 / 46
   * - cascode
     - 20.4* / 35.3* / -0.6 / 1.7 / 5.6
     - 2/2/3/3/2
     - none / none / 1898 / 569 / 432
     - 205 / 102 / 268 / 435 / 544
     - out / out / 908 / 164 / 116
   * - clock_compensation
     - -1.9 / 1.7* / -1.6 / 0.8 / 5.2
     - 2/2/2/4/2
     - 1725 / none / 928 / 371 / 375
     - 268 / 154 / 227 / 327 / 433
     - out / out / 439 / 128 / 100

.. list-table:: ff, 125 C (``python -m spryflash.studies.tail``)
   :header-rows: 1
   :widths: 16 17 12 18 18 19

   * - variant
     - trip point (mV)
     - right decisions of 4
     - decision time at 1 mV (ps)
     - energy per decision (fJ)
     - aperture (ps)
   * - bare
     - 0.3 / 0.3 / 0.7 / 3.1 / 6.9
     - 4/4/4/3/2
     - 333 / 600 / 448 / 319 / 290
     - 338 / 245 / 263 / 338 / 449
     - 121 / 273 / 203 / 118 / 93
   * - limited_60
     - -0.1 / -0.2 / 0.2 / 1.7 / 2.9
     - 4/4/4/3/3
     - 1143 / 1044 / 811 / 619 / 817
     - 322 / 233 / 253 / 312 / 370
     - 694 / 572 / 440 / 271 / 195
   * - limited_100
     - 0.3 / 0.1 / 0.4 / 2.4 / 4.9
     - 4/4/4/3/2
     - 863 / 906 / 687 / 456 / 498
     - 334 / 240 / 259 / 332 / 429
     - 508 / 480 / 360 / 209 / 156
   * - limited_200
     - 0.6 / 0.2 / 0.6 / 2.8 / 6.2
     - 4/4/4/3/2
     - 666 / 798 / 601 / 399 / 379
     - 336 / 243 / 262 / 337 / 444
     - 357 / 404 / 300 / 165 / 123
   * - pair_13
     - n/a / -0.2 / 0.1 / 1.3 / 3.7
     - n/a/4/4/3/2
     - n/a / 643 / 448 / 347 / 277
     - n/a / 199 / 206 / 249 / 304
     - n/a / 253 / 173 / 86 / 64
   * - no_precharge
     - 1.4 / 1.1 / 1.6 / 4.8 / 10.9
     - 4/4/3/2/2
     - 302 / 502 / 418 / 270 / 247
     - 308 / 219 / 230 / 308 / 421
     - 63 / 227 / 163 / 73 / 31
   * - cascode
     - 0.1 / -0.3 / 0.2 / 2.2 / 5.8
     - 4/4/4/3/2
     - 664 / 1210 / 785 / 438 / 390
     - 549 / 403 / 440 / 517 / 631
     - 185 / 465 / 304 / 154 / 109
   * - clock_compensation
     - -0.8 / -1.2 / -0.7 / 1.8 / 5.8
     - 2/2/3/3/2
     - 388 / 619 / 506 / 352 / 314
     - 376 / 279 / 305 / 389 / 502
     - 132 / 286 / 214 / 128 / 102

.. list-table:: Sizing equations for the narrow cell (``python -m spryflash.studies.tail``)
   :header-rows: 1
   :widths: 20 24 28 28

   * - variant
     - gm/Id at taps 4 / 16 / 31, tt (1/V)
     - noise at tap 31, tt / ss / ff (mV rms)
     - offset sigma at tap 31, tt / ss / ff (mV)
   * - bare
     - 15.0 / 9.8 / 7.6
     - 0.35 / 0.29 / 0.45
     - 2.94 / 2.82 / 3.15
   * - limited_60
     - 18.2 / 17.2 / 17.1
     - 0.25 / 0.20 / 0.33
     - 2.56 / 2.48 / 2.68
   * - limited_100
     - 17.1 / 15.2 / 15.1
     - 0.27 / 0.21 / 0.35
     - 2.60 / 2.52 / 2.74
   * - limited_200
     - 16.3 / 12.5 / 12.1
     - 0.30 / 0.24 / 0.38
     - 2.69 / 2.59 / 2.85
   * - pair_13
     - 13.9 / 8.3 / 6.1
     - 0.50 / 0.41 / 0.63
     - 3.80 / 3.65 / 4.05
   * - no_precharge
     - not represented, X and Y then reset through M3 and M4 only
     -
     -
   * - cascode
     - not represented, the equations have no cascode
     -
     -
   * - clock_compensation
     - as bare, the equations have no input capacitance
     -
     -

.. list-table:: Over the taps in use (wide at tap 1, narrow at taps 4, 16 and 31), from the tables above
   :header-rows: 1

   * - variant
     - aperture spread, tt (ps)
     - energy, tt (fJ)
     - slowest decision, ss (ps)
     - largest trip shift (mV)
     - wrong decisions of 48
   * - bare
     - 168
     - 220 to 404
     - 1864
     - 6.9
     - 10
   * - limited_60
     - 794
     - 212 to 338
     - none at tap 1
     - 3.1
     - 8
   * - limited_100
     - 620
     - 217 to 392
     - none at tap 1
     - 4.9
     - 11
   * - limited_200
     - 453
     - 219 to 404
     - none at tap 1
     - 6.2
     - 11
   * - pair_13 (narrow taps only)
     - 174, also with the bare wide cell
     - 173 to 274
     - 1074
     - 3.7
     - 7 of 36
   * - no_precharge
     - 152
     - 186 to 364
     - 1172
     - 10.9
     - 13
   * - cascode
     - 386
     - 380 to 576
     - none at tap 1
     - 5.8
     - 13
   * - clock_compensation
     - 173
     - 255 to 456
     - 1725
     - 5.8
     - 18

Choice of tail
--------------

We keep the bare switch, for these reasons:

- The narrow switch already limits the pair current at the upper taps. The equations give
  gm/Id of 7.6 /V at tap 31, not the 1.9 /V of an unlimited 13/0.5 pair. The noise at tap 31
  (0.29 to 0.45 mV) is within the 0.6 mV target, and the offset (2.82 to 3.15 mV) is within
  the 4 mV specification at every corner and meets the 3 mV target at tt and ss. The mirror at
  100 uA evens gm/Id out (17.1 to 15.1 /V) and takes 0.1 mV of noise and 0.3 to 0.4 mV of
  offset off tap 31.
- In series with the switch, the mirror output works in triode at the lowest taps and takes
  current from the pair exactly where it is slowest. At ss the wide cell no longer decides
  within the evaluation phase at any of the three currents, and the narrow cell at tap 4
  takes 1208 to 1573 ps against 946 ps.
- The aperture spread over the taps in use grows from 168 ps to 453 to 794 ps at tt, because
  the bottom taps slow down more than the top ones. A current limit does not even out the
  aperture unless it leaves the bottom taps alone.
- The energy hardly changes (404 fJ at tap 31 becomes 338 to 404 fJ), because a decision
  charges the same nodes whatever the current.
- The mirror costs a bias pin, a bias line and 36 um of gate width (4/0.5 and 32/0.5) in
  every cell.

The aperture spread of 168 ps at tt stays far over the 20 ps budget with every variant. It is
set by weak inversion at the bottom taps and needs a budget or a remedy of its own.

Kickback remedies
-----------------

No comparator-side remedy is worth taking:

- pair_13 halves the shift (2.6 to 1.2 mV at tap 16 and 6.6 to 3.4 mV at tap 31, tt) and
  saves a third of the energy at tap 31, but the equations put its offset sigma at tap 31 at
  3.80 mV at tt and 4.05 mV at ff, over the 3 mV target and at ff over the 4 mV
  specification.
- limited_60 halves the shift at tap 31, with the costs of a limited tail above.
- no_precharge shifts every trip point up, to 10.4 to 10.9 mV at tap 31, although it is
  faster and draws 10 to 15% less energy.
- cascode lowers the shift at tap 16 to 1.9 mV but leaves 5.6 mV at tap 31, costs 40% more
  energy at tap 31 and stops the wide cell deciding at ss.
- clock_compensation moves every trip point down by 1.0 to 1.5 mV, which is an offset of its
  own at the lower taps, and leaves 5.6 mV at tap 31. It also gets the most decisions wrong.

The shift falls quickly with the tap capacitance. With the bare cell, every decision at the
taps in use is right at all three corners with 10 pF:

.. list-table:: Bare cell against the tap capacitance, tap through 2 kOhm (``python -m spryflash.studies.tail --variants bare --kinds bench trip --tap-capacitance C``)
   :header-rows: 1

   * - C
     - trip point at tap 16, tt / ss / ff (mV)
     - trip point at tap 31, tt / ss / ff (mV)
     - wrong decisions of 48
   * - 3 pF
     - 2.6 / 2.2 / 3.1
     - 6.6 / 6.3 / 6.9
     - 10
   * - 6 pF
     - 1.2 / 0.9 / 1.4
     - 3.2 / 2.9 / 3.3
     - 4
   * - 10 pF
     - 0.4 / 0.3 / 0.4
     - 1.4 / 1.3 / 1.4
     - 0

The shift is at most 0.7 mV at taps 1 and 4 with 3 pF at every corner, so the larger capacitor
is needed only towards the top of the ladder, where the pair works in strong inversion and
draws most charge. Note that these figures take one comparator on a 2 kOhm tap. The full
ladder must be run at schematic level before the capacitors are sized, because all 31 taps
kick at once and their Thevenin resistances differ.

Runs
----

The study runs every job as its own ngspice process with one thread, over as many processes
as the machine has cores. The full study (249 jobs, 8 processes) took 66 min on a machine
shared with other runs, of which the 117 trip searches took 204 s each and the benches 35 s
each. Each of the tap-capacitance runs took about 5 min.
