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
     - Later: the comparator bench with the reference fed through 2 kOhm and 3 pF
       (plan:comparator_bench), the ladder and static benches (plan:ladder_bench,
       flash5*:spec:codes).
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
     - Now: the sizing equations refer the latch's share through the integration gain and
       put the worst tap at 31 (``tests/test_sizing.py::test_offset_worse_at_top``). Later:
       ``make mc`` (plan:mc) and the offset row (flash5*:spec:offset).
   * - 4
     - A pfet_01v8_lvt pair sized with the nfet's A_VT gives 5.1 mV instead of the target,
       over the 4 mV limit.
     - high
     - No pfet input pair; one nfet_01v8_lvt comparator at every tap, wider at the lowest
       taps. A_VT is read per flavour from the kit.
     - Now: ``tests/test_sizing.py::test_avt_from_kit`` (5.456 and 10.89 mV um). Later: the
       decision-time row at tap 1, ss_cold (plan:comparator_bench); the hand equations miss
       1.5 ns there (plan:comparator_wide_speed).
   * - 5
     - A bare comparator took 302 fJ per decision from VDD against the 100 fJ budgeted.
     - high
     - The budget uses simulated energies, and each line is replaced by a simulated figure
       before the quantizer is laid out.
     - Now: the energy equation (``spryflash.sizing.comparator.energy``) gives 160 to 273 fJ
       for the narrow cell. Later: the energy figure of the comparator bench
       (plan:comparator_bench) and the power row (flash5*:spec:power).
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
       (flash5*:spec:noise) and the tail comparison (plan:comparator_tail).
   * - 13
     - At ss and -40 C the effective sampling instant is about 0.45 ns later at tap 1 than
       at the middle taps, which moves a 121 MHz full-scale transition by about 2 LSB.
     - medium
     - The claim of one common sampling instant is dropped; the aperture spread is a budget
       of its own, measured per tap.
     - Later: the aperture figure of the comparator bench (plan:comparator_bench) and
       sine.sndr_db (plan:spec:sndr).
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
     - Not fixed yet. The VIN pin needs a specified source impedance, which the static,
       ramp, sine and startup benches must then drive VIN through, and the comparator needs
       kickback reduction to meet the rows with it.
     - ``python -m spryflash.studies.kickback`` (commit e9c51ba); open as plan:vin_source.
   * - 16
     - With an end-point fit each transition and the fitted line can be half a ramp step
       off, so INL plus half a step is no upper bound: a bowed transfer with a true INL of
       0.5625 LSB at T16 reads 0.498 LSB at 8 samples per LSB.
     - medium
     - The ramp post script adds one full step to the measured INL. The case is kept as
       tests/cases/ramp/inl_bow.json for the post script's test.
     - Later: the ramp post script (plan:ramp_inl_bound).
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
     - Now: ``spryflash.sizing.comparator.noise_terms``. Later: the noise bench
       (flash5*:spec:noise).
   * - 18
     - Removing an end dummy of a pair, a MiM dummy ring unit or an n-well ring passes DRC,
       LVS and extraction, and the planned layout check looked only at comparator rings and
       ladder dummies.
     - medium
     - ``make check-layout`` compares the dummies and rings of every pair, ladder, MiM
       array, PNP centroid and ringed device with the schematic, including the pairs inside
       mirrors and comparators.
     - ``tests/test_check_layout.py``; the faults dummy_removed (primitives) and
       pair_dummy_removed (an input-pair end dummy, quantizer configuration).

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
       bench at +1 and -1 mV on the extracted cells (plan:comparator_bench).
