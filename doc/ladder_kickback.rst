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

Kickback bench
--------------

The sign-off bench ``benches/kickback.sp`` holds the quantizer's front end as the study's deck
has it, with the capacitor on VIN, and prints the largest trip-point shift and the largest
difference between the shifts of adjacent taps, each against 2.5 mV at the three CI corners
(rows kickback_shift and kickback_adjacent). ``python -m spryflash.benches.kickback`` writes it
from its template, and ``python -m spryflash.measure.kickback`` is its post script.

.. list-table:: Elements of the kickback bench
   :header-rows: 1

   * - element
     - value
   * - ladder
     - 32 bench resistors of 100 Ohm from VREFN (0.55 V) to VREFP (1.35 V), both ideal, and a
       bench capacitor of 3 pF on each tap
   * - comparators
     - comparator_native at taps 1 to 7, comparator_lvt at taps 8 to 31, by name, so that
       sign-off supplies the extracted cells once they are drawn
   * - bias line
     - one comparator_bias, 10 uA into IBIAS from a bench source
   * - VIN
     - a ramp from an ideal source through 50 Ohm, with 30 pF on VIN
   * - probe sources
     - one ideal source between each tap and its comparator's VREF

The ladder is made of bench elements, not of the LadderArray. The LadderArray is signed off as
a primitive but is not a cell of the quantizer's configuration yet, and with bench elements the
bench repeats the study's deck exactly, so that its figures can be held against the study's
ramps. The 30 pF capacitor is the one that gave the smallest shifts in the slow ramps (section
Remedies), at the cost in bandwidth that section Cost of the capacitor gives.

Measurement
~~~~~~~~~~~

A plain ramp places a transition only within its step, and a finer ramp pays a clock for every
step over the whole range. The bench therefore probes each comparator in turn. VIN's source
ramps by one LSB every four clocks, and while it crosses the half-LSB band around a tap, that
tap's comparator is probed at input offsets of -3, 0, +3 and +6 mV, one a clock. During each
probe clock the probe source follows VIN's ramp less the offset, so the probed comparator sees a
steady input while the rest of the quantizer sees the ramp. The source is ideal, so the tap
takes the comparator's kick unchanged. Outside its probe clocks it is 0 V. A run takes 130
clocks: six for VIN's lag to build up and four for every tap. The taps are preset 5 mV above
their divisions, near where each settles before a rising edge.

The post script reads three things of every probe:

- **Offset.** The mean of VIN less the comparator's VREF over the clock period centred on the
  rising edge. Once the kicks have settled, VIN's mean equals its source and each tap's mean
  its division, because no capacitor carries a mean current. The offset is thus the steady
  input the probe stands for. It takes in VIN's lag behind the ramp (2.5 mV, its 1.6 ns time
  constant times the slope) and whatever the ladder has not yet settled.
- **Latch difference.** OB less OA where the outputs' common mode falls through 0.6 of VDD.
- **Decision.** T 0.1 ns before the next rising edge.

The trip point is where the latch difference crosses zero, interpolated linearly between the two
probes around it, and the shift is the trip point's offset. Every decision must lie on its side
of the trip point, except within 0.1 mV of it. A tap whose latch difference does not cross zero
exactly once over its four probes, whose decisions disagree, or that never evaluates fails the
run, and the bench prints no figure. A missing or garbled waveform file fails it as well.

The latch difference is read late on purpose. VIN and the tap are kicked further while the latch
regenerates, and a comparator near its trip point regenerates last, so its decision takes in
that later kick. Read at 0.7 of VDD, the zero lies about 0.15 mV lower than at 0.6 (section
Resolution). Lower levels follow the decision more closely, but the difference grows steeper
and bends between probes 3 mV apart, and at ff, 125 C the outputs' common mode never falls to
0.5 of VDD.

Resolution
~~~~~~~~~~

``python -m spryflash.studies.ladder_kickback --fine --corners tt ss ff`` runs the bench's deck
at taps 14 to 17 with probes 0.25 mV apart between 0 and +3 mV as well as the bench's four. The
decisions then bracket each trip point within 0.25 mV, and the bench's four probes alone must put
it within 0.1 mV of that bracket.

.. list-table:: Trip point against the decisions of probes 0.25 mV apart (mV; tt and ss at commit 308129b, ff at commit f89b035)
   :header-rows: 1

   * - corner
     - tap
     - decisions change between
     - zero at 0.7 of VDD
     - at 0.6
     - at 0.5
     - bench's four probes
   * - tt
     - 14
     - +1.54 to +1.69
     - +1.44
     - +1.60
     - +1.67
     - +1.59
   * - tt
     - 15
     - +1.77 to +2.02
     - +1.67
     - +1.83
     - +1.88
     - +1.79
   * - tt
     - 16
     - +1.96 to +2.21
     - +1.91
     - +2.06
     - +2.10
     - +2.00
   * - tt
     - 17
     - +2.20 to +2.46
     - +2.14
     - +2.29
     - +2.33
     - +2.21
   * - ss, -40 C
     - 14
     - +1.56 to +1.74
     - +1.49
     - +1.64
     - +1.69
     - +1.64
   * - ss, -40 C
     - 15
     - +1.77 to +2.02
     - +1.70
     - +1.84
     - +1.88
     - +1.78
   * - ss, -40 C
     - 16
     - +1.97 to +2.22
     - +1.93
     - +2.06
     - +2.10
     - +1.96
   * - ss, -40 C
     - 17
     - +2.21 to +2.47
     - +2.19
     - +2.30
     - +2.33
     - +2.19
   * - ff, 125 C
     - 14
     - +1.90 to +2.08
     - +1.71
     - +1.88
     - not reached
     - +1.85
   * - ff, 125 C
     - 15
     - +2.00 to +2.25
     - +1.94
     - +2.11
     - not reached
     - +2.08
   * - ff, 125 C
     - 16
     - +2.19 to +2.45
     - +2.16
     - +2.33
     - not reached
     - +2.29
   * - ff, 125 C
     - 17
     - +2.44 to +2.69
     - +2.39
     - +2.55
     - not reached
     - +2.51

The bench's trip points lie in the lower half of the brackets or up to 0.05 mV below them, so
the bench reads between 0.1 mV high and 0.28 mV low. The zero at 0.5 of VDD, where it is
reached, lies near the middle of each bracket and 0.05 to 0.14 mV above the bench's figure. The
simulator's tolerance adds as much again: with trtol=1 the shifts at tt moved by up to 0.1 mV
(tap 30) and the run took 1.8 times as long, so the bench keeps the default trtol.

Against the slow ramp
~~~~~~~~~~~~~~~~~~~~~

The slow ramps of section Remedies put each settled trip point within half a ramp step of their
reading, once VIN's lag behind the ramp is taken off: 1.6 ns times 0.78 mV/ns, or 1.25 mV. The
ramp's figures of that section are therefore about 1.25 mV high. ``python -m
spryflash.studies.ladder_kickback --bench tt=LOG ss_cold=LOG ff_hot=LOG --bench-record
doc/kickback_bench.csv`` reads the shifts that the bench printed, writes them to the record and
holds each against its window from the 30 pF ramp of the same corner, widened by 0.3 mV for
VIN's move while a comparator evaluates. All 93 shifts lie within their windows.
tests/test_ladder_kickback.py repeats the comparison from the two records, and checks that the
bench's shifts doubled, or with their sign swapped, fall outside.

Figures
~~~~~~~

.. list-table:: Kickback bench at schematic level (``signoff sim signoff/flash5.toml kickback --corner CORNER --schematic``)
   :header-rows: 1

   * - corner
     - largest shift (mV)
     - at tap
     - largest adjacent difference (mV)
     - between taps
     - taps 7 to 8 (mV)
     - run
     - commit
   * - tt
     - +4.00
     - 25
     - -2.10
     - 30 and 31
     - +1.00
     - 9.1 min
     - 308129b
   * - ss_cold
     - +4.16
     - 26
     - -2.32
     - 30 and 31
     - +1.39
     - 8.9 min
     - f2eb678
   * - ff_hot
     - +3.96
     - 26
     - -1.97
     - 30 and 31
     - +0.92
     - 8.9 min
     - f2eb678

Each run used one core. The configuration included the bench and its rows, which now stand in
signoff/flash5.design.toml, and listed comparator_native, comparator_lvt and comparator_bias as
cells without layouts, as the quantizer's configuration did before the layouts were drawn. The decks of the two commits are the same. The tt
run took 11.5 min at an earlier try of the same deck on a busier machine, and printed the same
shifts.

The largest shift misses 2.5 mV at every corner. The shift rises from about -2 mV at tap 1 to
about +4 mV at taps 25 and 26, the bow that the ramps showed, and falls again to about -1.5 mV
at tap 31. The largest adjacent difference, between taps 30 and 31, meets 2.5 mV with 0.2 to
0.5 mV to spare. That margin is only a few times the bench's own resolution.

On the extracted cells of commit 1941cb6 (``signoff sim -j 3 signoff/flash5.toml kickback
--corner tt,ss_cold,ff_hot`` at commit 18deef4, 13 minutes for the three corners on three
cores) the bench prints no figure at any corner. The post script stops because the slowest lvt
taps decide against their latch differences: at tt T8, T9 and T10 decide 0 at probes 0.28 to
0.35 mV above trip points of +2.49 to +2.57 mV, at ss_cold T8 and T10 (T8 at +5.84 mV against
+3.06 mV), and at ff_hot T8 and T9. These comparators do not finish their decision within the
clock (Layout of the current-tail comparators), so the bench cannot tell their trip points, and
the rows stay open until the comparator decides in time.

Runs
----

The runs of the kickback bench are listed in its section. Every other run used the decks of
commit 1e051b6, and each ran as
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
- Larger bleeds than 2 uA, other neutralising capacitors than 2 fF, and the pfet pair at the
  lowest taps with a VIN capacitor.
- Extracted cells, in the study and in the kickback bench, and the sine and startup benches
  with the capacitor.
- The kickback bench with the LadderArray in place of its bench resistors, with other
  capacitors than 30 pF, and at the four further corners.

spry-flash architecture (section Ladder and kickback) needs a choice here. A larger capacitor
lowers the shift and the bandwidth together, so the 2.5 mV target and a 121 MHz input are not
met at once with 50 Ohm. The other ways are to draw less charge from VIN (a smaller input pair,
which costs offset), or to buffer VIN on chip, which costs power.
