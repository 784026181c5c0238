Ladder kickback
===============

All 31 comparators take VIN on one gate of their input pair and their tap on the other. When
CLK rises, every tail closes at once, the pairs' common sources fall, and the gates give up
their charge through the gate-source capacitance. A tap takes its comparator's share from its
own 3 pF, but VIN takes the share of all 31 through the one 50 Ohm source that the pin table
allows. The trip point of every comparator then moves by the difference between what VIN and
its tap carry while it integrates. The plan holds that shift, and its difference between
adjacent taps, within 2.5 mV at the three CI corners (spry-flash architecture, section Ladder
and kickback; design review findings 15 and 24).

``python -m spryflash.studies.ladder_kickback`` measures both at schematic level and tries the
remedies of the architecture in order of cost. This note records its runs.

Deck
----

.. list-table:: Elements of the study's deck
   :header-rows: 1

   * - element
     - value
   * - ladder
     - 32 segments of 100 Ohm from VREFN (0.55 V) to VREFP (1.35 V), both ideal sources
   * - tap capacitors
     - 3 pF on each of the 31 taps
   * - comparators
     - comparator_native at taps 1 to 7, comparator_lvt at taps 8 to 31, sized by
       ``spryflash.sizing.strongarm``
   * - bias line
     - one comparator_bias fed by 10 uA into IBIAS, shared by all 31 tails
   * - VIN
     - ideal source through 50 Ohm
   * - CLK
     - 250 MHz, 20 ps edges, high for 1.98 ns

We measure the shift in two ways:

- **Slow ramp.** VIN's source ramps from 0.55 V to 1.35 V in 256 clocks, 3.125 mV a clock,
  from the taps preset to their divisions. The codes read from the 31 SR latches give every
  transition to within half a step (1.56 mV) and a difference between adjacent transitions to
  within one step, and ``spryflash.measure.ramp`` gives DNL and INL with the one-step bound of
  design review finding 16. The ramp runs for a microsecond, so the ladder, VIN and the bias
  line reach their periodic state, except that T1 to T3 are crossed within the first 100 ns,
  while the ladder still settles. Its figures are the ones we hold against the targets.
- **Trip-point search.** Each comparator's trip point is found by bisection to 0.1 mV, once
  alone on ideal sources and once in the quantizer, and the shift is the difference. A probe
  runs three clocks and reads the SR latch before the fourth, and each probe starts the taps
  where the previous one left them. The search is fast enough for every tap at every corner,
  but it reads low (section Search against ramp), so we use it only to rank the remedies.

Remedies
--------

The architecture's remedies, in order of cost, are a bleed that holds the tail node during
reset, a capacitor on VIN, and neutralising capacitors. We screened all three with the search
at five taps at tt. The shifts below are from the search without the ladder's settling, so
they are low by a few mV, but every remedy was measured the same way.

.. list-table:: Shift of the trip point from the search (mV), tt
   :header-rows: 1

   * - remedy
     - tap 1
     - tap 7
     - tap 8
     - tap 16
     - tap 31
     - taps 7 to 8
   * - none
     - +22.4
     - +37.2
     - +29.3
     - +62.0
     - +134.0
     - -7.8
   * - tail node held by 2 uA
     - +22.1
     - +39.0
     - +32.9
     - +65.9
     - +133.1
     - -6.1
   * - 2 fF from each gate to the opposite integration node
     - not run
     - +48.5
     - +38.7
     - +66.8
     - not run
     - -9.8
   * - 10 pF on VIN
     - +3.5
     - +6.1
     - +9.3
     - +15.0
     - +26.5
     - +3.2
   * - 20 pF on VIN
     - -1.4
     - -1.2
     - +0.7
     - +1.5
     - +4.5
     - +1.9
   * - 25 pF on VIN
     - -2.2
     - -2.5
     - -1.2
     - -1.6
     - +0.4
     - +1.3
   * - 30 pF on VIN
     - -2.6
     - -3.0
     - -2.2
     - -2.6
     - -1.7
     - +0.9

The bleed, the cheapest remedy, changed the shift by less than 4 mV, and the neutralising
capacitors made it larger. The shift comes from VIN, not from the tail's swing, so only a
capacitor on VIN helped. We then ran the slow ramp with no remedy and with 20, 25 and 30 pF.

.. list-table:: Slow ramp through all 31 comparators
   :header-rows: 1

   * - VIN capacitor
     - corner
     - transition less its tap (mV)
     - largest adjacent difference (mV)
     - boundary pair, T7 to T8 (mV)
     - DNL bound (LSB)
     - INL bound (LSB)
   * - none
     - tt
     - +20.3 to +110.9, no code above 27
     - 6.3
     - -6.3
     - none, code 31 missing
     - none, code 31 missing
   * - 20 pF
     - tt
     - -1.6 to +10.9
     - 3.1
     - +3.1
     - 0.26
     - 0.44
   * - 20 pF
     - ss, -40 C
     - -1.6 to +10.9
     - 3.1
     - +3.1
     - 0.26
     - 0.45
   * - 20 pF
     - ff, 125 C
     - -1.6 to +10.9
     - 3.1
     - 0.0
     - 0.26
     - 0.44
   * - 25 pF
     - tt
     - -1.6 to +7.8
     - 3.1
     - +3.1
     - 0.26
     - 0.41
   * - 25 pF
     - ss, -40 C
     - -1.6 to +7.8
     - 3.1
     - +3.1
     - 0.26
     - 0.42
   * - 25 pF
     - ff, 125 C
     - -1.6 to +7.8
     - 3.1
     - +3.1
     - 0.26
     - 0.41
   * - 30 pF
     - tt
     - -1.6 to +4.7
     - 3.1
     - 0.0
     - 0.25
     - 0.38
   * - 30 pF
     - ss, -40 C
     - -1.6 to +4.7
     - 3.1
     - 0.0
     - 0.25
     - 0.38
   * - 30 pF
     - ff, 125 C
     - -1.6 to +4.7
     - 3.1
     - 0.0
     - 0.26
     - 0.32

Each transition is known to within 1.56 mV and each difference to within 3.1 mV, so an
adjacent difference of 3.1 mV is a single ramp step and cannot be told apart from one of
2.5 mV. No capacitor brings the shift within 2.5 mV: the best, 30 pF, still puts some
transitions 3.1 to 6.3 mV above their taps. With any of the three capacitors there is no missing
code, and DNL and INL with their one-step bounds stay within the +/-0.5 LSB of the
specification at every corner run, the INL with little margin (0.44 to 0.45 LSB at 20 pF)
before the comparators' offsets are added.

The shift grows from the bottom of the range to T22 and T23 and falls again towards T31, so
it bows the transfer and shows in the INL rather than the DNL. It grows with VIN because the
higher VIN is, the more comparators carry their current in the VIN device and take their
charge from VIN. Why it falls again above T23 we have not separated. The taps' Thevenin
resistance falls towards 97 Ohm there, so they recover faster, but no deck was run that tells
this apart from the other causes.

Search against ramp
-------------------

With no remedy the two measures agree (tap 16: search +62.0 mV, ramp +64.1 mV, which holds the
true transition to within 1.56 mV). With 20 pF they do not: the ramp puts T16 at +7.8 mV and the
search at +1.5 mV. Two things make the search read low once VIN's own disturbance is small:

- The taps settle through the ladder's slowest mode, about 30 ns. A tap dips by 11 to 14 mV
  while its comparator evaluates (taps 7, 8 and 16), and because its capacitor carries no
  average current, it must sit above its division for the rest of the period. At tap 16 with 20 pF
  (``--disturbance``) the tap stood 0.7 mV below its division just before the fourth clock edge
  and 5.1 mV above it before the thirty-first. By hand, a wave of zero mean that is 13.2 mV
  lower for half the period sits 6.6 mV above its mean for the other half, which the 5.1 mV
  matches within 25%. The search's early probes decide before this has built up.
- Each probe restarts VIN, the bias line and the comparators from an operating point, so its
  clocks are not in the periodic state. The first of the three clocks decided 0 in every probe
  at taps 16 and 24, even 7.6 mV above the trip point the search found at tap 16.

A search that settles the ladder first, and that keeps the periodic state from one probe to
the next, has to run tens of clocks a probe. We did not write it. The ramp is the settled
measure, at a resolution of one ramp step.

Cost of the capacitor
---------------------

The capacitor sets the input bandwidth with the 50 Ohm source and takes MiM area at
2.0 fF/um2:

.. list-table:: Capacitor on VIN
   :header-rows: 1

   * - capacitor
     - bandwidth with 50 Ohm
     - MiM area
   * - 10 pF
     - 318 MHz
     - 5,000 um2
   * - 20 pF
     - 159 MHz
     - 10,000 um2
   * - 25 pF
     - 127 MHz
     - 12,500 um2
   * - 30 pF
     - 106 MHz
     - 15,000 um2

A 121 MHz input near Nyquist loses 2.0 dB through 20 pF, 2.8 dB through 25 pF and 3.6 dB
through 30 pF, and the capacitor takes a quarter to a third of the area stretch row before any other block.

Hand against simulation
-----------------------

The shift is measured by two different simulations, and tests/test_ladder_kickback.py holds
them together at tap 16, tt, from the record doc/ladder_kickback.csv: with no remedy the search
must lie within 5 mV plus half a ramp step of the ramp (+62.0 against +64.1 mV), which a factor
of two or a wrong sign would break. The same comparison with 20 pF (+1.5 against +7.8 mV)
fails, as section Search against ramp explains, and stays in as an expected failure
(plan:kickback_search on signoff/pending). The tap's wave is compared with a hand figure in the
same section.

Runs
----

Every run used the decks of commit 1e051b6, and each ran as
``python -m spryflash.studies.ladder_kickback`` with the options below. Later commits change
only the report, the record and where the tap checks come from. ``--replay`` with the saved
runs prints the report, and ``--replay ... --record doc/ladder_kickback.csv`` writes the
record.

.. list-table:: Runs of the study
   :header-rows: 1

   * - options
     - what it gave
   * - ``--variants baseline bleed_2u cin_10p cin_30p neutral_2f cin_20p_plvt --corners tt
       --taps 1 7 8 16 31 --guess 10 --span 10 --processes 2``
     - the screening table; stopped after 21 of its 30 searches, so neutral_2f at taps 1 and
       31 and the pfet pair with 20 pF were not run
   * - ``--variants cin_25p --corners tt --taps 1 7 8 16 24 31 --guess 0 --span 6
       --processes 2``
     - the 25 pF row of the screening table
   * - ``--variants cin_20p --corners tt ss ff --all-taps --guess 3 --span 6 --processes 4``
     - the 20 pF row, and every tap at tt and taps 1 to 22 at ss; stopped after 42 of 93
       searches, with taps 13 and 15 at tt stopped after 35 minutes in one ngspice transient
   * - ``--variants baseline --corners tt --ramp --processes 1``
     - ramp with no remedy (42 min)
   * - ``--variants cin_20p --corners tt --ramp --processes 1``, then ``--corners ss ff``
     - ramps with 20 pF (41 to 44 min each)
   * - ``--variants cin_25p --corners tt ss ff --ramp --processes 3``
     - ramps with 25 pF
   * - ``--variants cin_30p --corners tt --ramp --processes 1``, then ``--corners ss ff``
     - ramps with 30 pF
   * - ``--variants baseline cin_20p --corners tt --taps 7 8 16 --disturbance --processes 1``
     - VIN and the taps in the third clock
   * - ``--variants cin_20p --corners tt --taps 16 --disturbance --cycles 30``, with
       ``--offset`` of 0, -20 and +20
     - the tap in the thirtieth clock, 5.1 mV above its division at all three offsets

What is not run
---------------

- The ramp at ss and ff with no remedy, and a remedy that meets 2.5 mV.
- A search that keeps the periodic state between probes (section Search against ramp).
- A finer ramp, which would resolve the adjacent differences against 2.5 mV.
- Larger bleeds than 2 uA, other neutralising capacitors than 2 fF, and the pfet pair at the
  lowest taps with a VIN capacitor.
- Extracted cells, and the sine and startup benches with the capacitor.

spry-flash architecture (section Ladder and kickback) needs a choice here. A larger capacitor
lowers the shift and the bandwidth together, so the 2.5 mV target and a 121 MHz input are not
met at once with 50 Ohm. The other ways are to draw less charge from VIN (a smaller input pair,
which costs offset), or to buffer VIN on chip, which costs power.
