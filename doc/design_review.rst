Design review
=============

The architecture (spry-flash architecture) went through a design review before any design
work, in two rounds: findings 1 to 9 on its first version, and 10 to 14 on the parts that the
fixes of findings 1, 4 and 5 changed.
Each finding below came with a failing case. Where the test or run that
covers a finding comes with a later part, the row says so, and that part stands on
signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - An 18/0.5 to 22/0.5 pair on a bare ladder tap of 1 to 8 kOhm moved its trip point by
       160 to 340 mV through the 40 to 45 fC its gates draw when the tail closes.
     - high
     - About 3 pF of MiM on every tap and segments of about 100 Ohm; no preamplifier, which
       would cost about 5.6 mW.
     - The comparator bench, with the reference fed through 2 kOhm and 3 pF: the kickback still
       moves the trip point by up to +5 mV at tap 31, so the decision rows are missed
       (flash5*:spec:narrow_decisions); 10 pF brings it to 1.4 mV (Comparator tail). Later:
       the ladder and static benches (plan:ladder_bench, flash5*:spec:codes).
   * - 2
     - .noise on a StrongARM with CLK high sits at the latched operating point and reads
       11.6 to 13 mV, twelve times the limit.
     - high
     - .noise on a replica of the integration phase with the drains held at their
       mid-integration voltage; the latch's share from the sizing equations.
     - Later: the noise bench (flash5*:spec:noise). The latch and precharge shares are in
       ``spryflash.sizing.comparator.noise_terms`` now.
   * - 3
     - 10 mV on one latch nfet referred to 1.0 mV at tap 11 but 4.0 mV at tap 31; offset had
       been measured where it is smallest.
     - high
     - Offset is found at taps 1, 16 and 31, and the CI bench runs at the worst.
     - ``make mc`` (commit 10727ff, doc/offset_mc.csv) found the worst tap at 31 for the
       narrow cell and at 1 for the wide cell, and the offset bench of CI runs there. The case
       held harder than foreseen: 14.5 mV sigma at tap 31, almost all of it from the latch
       nfets, so the offset row is missed and listed (flash5*:spec:offset).
   * - 4
     - A pfet_01v8_lvt pair sized with the nfet's A_VT gives 5.1 mV instead of the target,
       over the 4 mV limit.
     - high
     - No pfet input pair; one nfet_01v8_lvt comparator at every tap, wider at the lowest
       taps. A_VT is read per flavour from the kit.
     - ``tests/test_sizing.py::test_avt_from_kit`` (5.456 and 10.89 mV um), and the row
       wide_decision_time of the comparator bench at tap 1, ss_cold, which is missed: the
       wide cell does not decide within the evaluation phase there (flash5*:spec:wide_decision_time).
   * - 5
     - A bare comparator took 302 fJ per decision from VDD against the 100 fJ budgeted.
     - high
     - The budget uses simulated energies, and each line is replaced by a simulated figure
       before the quantizer is laid out.
     - The energy figure of the comparator bench: 551 to 893 fJ per decision on the extracted
       narrow cell (commit 1c31288), two to three times the equations' 166 to 285 fJ, which
       would put 31 comparators alone over the power row. Later: the power row
       (flash5*:spec:power).
   * - 6
     - The CI budget came to 95 to 125 minutes on two cores with Monte Carlo at every corner.
     - high
     - CI runs tt, ss_cold and ff_hot and Monte Carlo at tt; the other four corners run in
       signoff/flash5_corners.toml before a release.
     - Now: both configurations exist and .ci/run runs only signoff/flash5.toml. Later: the
       timed .ci/run on two cores against the full build (plan:ci_timing).
   * - 7
     - With g counted from 0 the paper's clean code 11 raises g2, not g03; code 16 with T14
       low reads 29.
     - high
     - g counts from 1; the 2 LSB bound applies to first-order bubbles; every single-zero
       code is run and each miss listed.
     - Later: the encoder model cases and the transistor-level encoder test
       (plan:encoder_model, plan:encoder_transistor, plan:bubble_orders).
   * - 8
     - With 8 samples per LSB a true DNL of 0.60 LSB read 0.50 and passed for a fifth of
       ramp phases.
     - medium
     - The ramp prints upper bounds (measured DNL plus one step, INL plus half a step).
     - Later: the ramp post script and its test at two ramp phases (flash5*:spec:dnl).
   * - 9
     - A segment at 1.5 times its value gives DNL of +0.475 LSB, inside the limit, and a
       schematic-only change is invisible to LVS.
     - medium
     - The patch changes the drawn segment, all taps are labelled in flash5, and the fault
       fails the ladder row; G5 is the line opened by g_line_open.
     - Later: the ladder_segment and g_line_open faults (plan:fault:ladder_segment,
       plan:fault:g_line_open).
   * - 10
     - 32 x 250 Ohm with 31 x 3 pF has a slowest mode of 77.9 ns, not 6 ns, and took 470 ns
       to settle from power-up.
     - high
     - Segments of about 100 Ohm (30 ns), taps preset by .ic in CI, start-up measured by
       ``make startup``.
     - Now: ``tests/test_sizing.py::test_ladder_eigenvalues`` (77.88 ns from the eigenvalues).
       Later: ``make startup`` (plan:startup).
   * - 11
     - The kickback charge returns during reset, so a ladder row sampled at the clock edge
       passes with all 93 pF removed.
     - high
     - The capacitors are judged by codes, DNL and INL; the ladder row keeps to the static
       division averaged over a period.
     - Later: the tap_caps_removed fault on the INL row (plan:fault:tap_caps_removed).
   * - 12
     - gm/Id of a 13/0.5 pair falls to 1.9 /V at tap 31, where integration noise reaches
       1.2 mV, over the limit.
     - high
     - The noise bench runs at taps 1 and 31; a tail that limits the pair current at the
       upper taps is the first remedy.
     - Now: the small narrow tail keeps gm/Id at 7.5 /V and the hand noise at 0.36 mV at tap
       31 (Comparator, Hand figures). Later: the noise bench at taps 1 and 31
       (flash5*:spec:noise). The tail comparison kept the bare switch (Comparator tail).
   * - 13
     - At ss and -40 C the effective sampling instant is about 0.45 ns later at tap 1 than
       at the middle taps, which moves a 121 MHz full-scale transition by about 2 LSB.
     - medium
     - The claim of one common sampling instant is dropped; the aperture spread is a budget
       of its own, measured per tap.
     - The aperture figure of the comparator bench: 190, 263 and 866 ps at taps 31, 16 and 4
       of the extracted narrow cell at tt (commit 1c31288), a spread far over the 20 ps budget.
       Later: sine.sndr_db (plan:spec:sndr).
   * - 14
     - 3 pF at 2.0 fF/um2 needs 46,500 um2 for 31 taps, more than the 40,000 um2 area row.
     - medium
     - MOS capacitors under the MiM may recover area; otherwise the stretch row stays
       printed as unmet with the best figure.
     - Later: flash5.area_um2 once flash5 is laid out (plan:spec:area).

Cases from a second reading
---------------------------

Four more cases came from reading the architecture and the specification again. Each was
worked through with the shortest run that shows it, and all four held for the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 15
     - Every input pair draws its kickback charge from VIN, which has no decoupling. With the
       tap fed through 2 kOhm and 3 pF, the narrow comparator tripped at +2.4 mV from an
       ideal VIN, +8.5 mV through 50 Ohm, +65.9 mV through 500 Ohm and +180.7 mV through
       1550 Ohm, the share of one 50 Ohm source among 31 comparators (tap 16, tt, schematic
       level).
     - high
     - VIN's source is limited to 50 Ohm in the pin table, and the comparator, offset and
       ladder kickback decks drive VIN through it. With all 31 comparators a capacitor on VIN is
       the remedy that works: in the slow ramp 20 pF moves the transitions by -1.6 to +10.9 mV
       at tt, ss and ff, with no missing code and INL within 0.45 LSB including its one-step
       bound, and 30 pF by -1.6 to +4.7 mV at the same corners. Without it the ramp never reaches code 31.
       The own 2.5 mV target is still missed (plan:kickback).
     - ``python -m spryflash.studies.kickback`` (commit e9c51ba) for one comparator, and
       ``python -m spryflash.studies.ladder_kickback`` (Ladder kickback) for all 31; the
       static, sine and startup benches come with the quantizer (plan:quantizer).
   * - 16
     - With an end-point fit each transition and the fitted line can be half a ramp step
       off, so INL plus half a step is no upper bound: a bowed transfer with a true INL of
       0.5625 LSB at T16 reads 0.498 LSB at 8 samples per LSB.
     - medium
     - The ramp measurement (``spryflash.measure.ramp``) adds one full step to the measured
       DNL and to the measured INL. The case is kept as tests/cases/ramp/inl_bow.json.
     - ``tests/test_ramp.py``: the bowed case prints an INL bound of 0.68 LSB and fails; a code
       0.55 LSB wider than ideal fails at eight ramp phases. The quantizer's ramp bench
       itself comes with the quantizer (flash5*:spec:inl).
   * - 17
     - The noise estimate covered integration noise only. The precharge switches leave kT/C
       on both integration nodes, which the replica bench cannot see because it holds the
       drains with ideal sources.
     - medium
     - The sizing equations carry the precharge term, 2kT/C over the squared integration
       gain; it is 0.074 mV of the 0.36 mV at tap 31, tt, for the narrow cell, because
       the integration gain there is 11.7 (``noise_terms`` and ``report`` of
       ``spryflash.sizing.comparator`` at commit 711ae39). The trnoise sources of the noise
       bench must carry it too.
     - ``noise_terms`` of both ``spryflash.sizing.comparator`` and
       ``spryflash.sizing.strongarm``, which sizes the current-tail comparator and tests the
       term (``tests/test_strongarm.py::test_noise_carries_the_precharge_term``). Later: the noise
       bench, whose trnoise sources must carry the term too (flash5*:spec:noise).
   * - 18
     - Removing an end dummy of a pair, a MiM dummy ring unit or an n-well ring passes DRC,
       LVS and extraction, and the planned layout check looked only at comparator rings and
       ladder dummies.
     - medium
     - ``make check-layout`` compares the dummies and rings of every pair, ladder, MiM
       array, PNP centroid and ringed device with the schematic, including the pairs inside
       mirrors and comparators.
     - ``tests/test_check_layout.py``, also on the native nfet_03v3_nvt pairs and on rows that
       share one ring; the faults dummy_removed (primitives), pair_dummy_removed (an input-pair
       end dummy), ring_removed (the input pair's own ring) and ring_spacing (a slot in that
       ring, caught by DRC), all run by ``signoff run`` in CI.

Review of a sampled comparator and of the current-source tail
-------------------------------------------------------------

spry-flash architecture then took up a comparator that samples VIN and its tap on capacitors,
which the review dropped (findings 19 to 23), and settled on the StrongARM with a current-source
tail and two pair flavours (findings 24 to 27). The current-tail study and the ladder kickback study
(Comparator with a current-source tail; Ladder kickback) cover the second group.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 19
     - Sampling capacitors draw a DC current from every tap to VIN, about 88 kOhm each, and
       tap 8 sat 12.6 mV low.
     - high
     - The sampled comparator was dropped; a comparator whose gates take the tap draws no DC
       current from it.
     - No longer applicable. The ladder row must also run with VIN near 0.575 V and 1.325 V
       (plan:ladder_bench).
   * - 20
     - Top-plate switches at VCM nearly open at ss, -40 C.
     - high
     - Dropped with the sampled comparator; switches are sized at ss, -40 C.
     - No longer applicable. The precharge switches of the current-tail cells are sized at ss
       (``spryflash.sizing.strongarm``).
   * - 21
     - Standard-threshold transmission gates nearly open at mid-range.
     - high
     - Dropped with the sampled comparator.
     - No longer applicable.
   * - 22
     - Attenuation made noise and energy incompatible.
     - high
     - Dropped with the sampled comparator. The current-tail sizing holds noise and energy
       together: the tail current is the least that meets the decision time, which keeps gm/Id
       and so the integration gain highest for the node capacitance.
     - The hand figures of the current-tail note: 0.30 to 0.46 mV for the lvt cell and up to
       0.64 mV for the native cell at ff, over the 0.6 mV target (plan:comparator_noise).
   * - 23
     - A weak VCM moved with the signal.
     - medium
     - Dropped with the sampled comparator. The comparators' bias line is the one internal
       reference left.
     - The ladder kickback study runs all 31 tails on one bias line; a start-up check of the
       line comes with ``make startup`` (plan:startup).
   * - 24
     - The two flavours kicked differently at the boundary: code 7 was 13.65 mV wide.
     - high
     - The ladder kickback study prints the largest difference between adjacent taps and the
       boundary pair at each corner. A bleed on the tail node and neutralising capacitors did
       not help (the boundary pair moved from -7.8 mV to -6.1 and -9.8 mV in the search); a
       capacitor on VIN did. In the slow ramp with 20 or 25 pF the boundary pair differs by
       one ramp step (+3.1 mV) or less at tt, ss and ff, and no code is missing. The ramp cannot
       tell 3.1 mV from the 2.5 mV target, so the case stays open (plan:kickback).
     - ``python -m spryflash.studies.ladder_kickback`` (Ladder kickback).
   * - 25
     - The native pair's worst offset tap is its highest, where its integration gain is least.
     - high
     - The study runs offset at the lowest and highest tap of each flavour, and the native
       pair is drawn at L = 0.9 um, where its integration gain is twice that at 0.5 um.
     - 40 samples at tt: native 3.37 mV at tap 1 and 3.44 mV at tap 7, over the 3 mV target
       and within the 4 mV specification (plan:comparator_offset); its latch gain falls from
       7.3 at tap 1 to 6.0 at tap 7 and 3.8 at tap 16. The offset bench of CI runs native tap 7,
       and own rows at the same limit hold native tap 1 and lvt taps 8 and 31 (Comparator
       benches).
   * - 26
     - With a fixed tail current the hot corners are slowest, and IBIAS 30% low slows every
       tap.
     - medium
     - The study runs ss_hot as well as the CI corners, each with IBIAS at 10 and 7 uA, and
       places the boundary from each flavour's slowest corner.
     - The slowest decisions at the served taps are 1118 ps (lvt, tap 31, ff_hot) and 1063 ps
       (native, tap 5, ff_hot), both with IBIAS at 7 uA, at schematic level. The comparator
       bench holds its rows with IBIAS at 10 and 7 uA at every corner it runs at (Comparator
       benches). After extraction the cells take 1.6 to 2.1 ns where they decide, and with
       7 uA most cycles at ss_cold and ff_hot do not decide within the phase
       (flash5*:spec:comparator_decision_time).
   * - 27
     - The budget booked 250 fJ per decision where the probe took 240 to 345 fJ.
     - medium
     - The hand equations and the study carry the energy with the clock and the bias share.
     - About 330 fJ on average over the taps at tt at schematic level, over the 280 fJ target
       before any wiring. The comparator bench's own row holds the average of taps 1, 7, 8, 16
       and 31 with the clock load and the bias line's share, 328.5 fJ on the schematics and
       684.3 fJ on the extracted cells (flash5*:spec:comparator_energy, Layout of the
       current-tail comparators).

Cases of our own
----------------

These were found while building and are recorded here with the runs that show them.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - A NAND input loads a latch output by an amount that depends on the SR latch's state;
       at tap 16 the comparator repeated its previous decision at +1 mV and at -1 mV.
     - high
     - Two inverters on each latch output ahead of the NAND latch.
     - ``python -m spryflash.studies.sr_state`` (Comparator, Circuit); later the comparator
       bench at +1 and -1 mV on the extracted cells, whose misses at taps 4 and 31 come from
       kickback and speed, not from the SR latch (flash5*:spec:narrow_decisions).
   * - The current-tail study sized and simulated the cells without junction capacitance (the
       kit's wrappers default the drain and source areas to zero) and with 1 fF of wiring on
       each node. The extracted cells carry 16 to 19 fF of wiring on each integration and
       output node, decide in 1.6 to 2.1 ns instead of 0.6 to 0.9 ns, and take 684 fJ instead
       of 329 fJ at tt.
     - high
     - None in this layout: without any wiring capacitance the extracted cell still takes 324
       to 465 fJ. The sizing must be redone with the extracted capacitances.
     - The comparator bench on the extracted cells (Layout of the current-tail comparators;
       flash5*:spec:comparator_decisions, comparator_decision_time and comparator_energy).
   * - The first drawing of the current-tail cells loaded OB with 0.5 fF more to VSS than OA,
       and its trip points lay 0.5 to 1.1 mV below their taps with no mismatch.
     - medium
     - The latch row above the input pair keeps the same distance to the shields above and
       below it; the trip points moved by +0.3 to +0.6 mV.
     - Layout of the current-tail comparators, section Trip points.
