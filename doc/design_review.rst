.. ---------------------------------------------------------------------------
.. design_review.rst  review findings on the athbridge plan
.. ---------------------------------------------------------------------------

=======================
athbridge design review
=======================

1. Scope
========

The plan was reviewed before any circuit was designed, against the
specification only, by working concrete cases through it by hand. Every fault
below was shown with a failing case and is fixed in the plan that the
schematics follow. No limit was eased. The last column names the run or test
that covers each fault, and section 2 gives the figures seen so far.

2. Findings
===========

The table lists each finding with its failing case, its severity, the fix and
the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Phase-1 cable settling at S2 opening was not budgeted. With 100 pF of
       cable behind 1.51 kOhm (tau 184 ns) and 6.1 tau of sampling, INN kept
       3.6e-4 of Vout and the error reached 520 ppm FS at tt, +2 %.
     - serious
     - S1 stays closed from the end of the sequence to the trip, so the
       sample gets at least 2 us (11 tau), and the transfer window is 2 us.
       X swings a clock before the Ci move.
     - conversion bench at tt and ss_cold, imbalance -2 % and +2 %, with the
       cable at 100 pF and at 10 pF (``--at ccable=10p``). The bench prints
       ``inp_residual_uv`` at S1 opening and ``inn_residual_uv`` at S2
       opening in the signal phase.
   * - 2
     - VG and X dipped 0.33 V below VSS at ff_hot in phase 2, and S1 then
       conducted about 1.4 fC an interval (-320 ppm FS at -2 %).
     - serious
     - The OTA holds VG at VCM (0.5 V) while S1 still goes to VSS. C0 is
       removed and the offset packet is C_X VCM, so X and VG stay above VSS.
     - conversion bench prints ``x_min_v`` and ``vg_min_v`` over the run.
       The charge through S1 while S2 is closed at ff_hot is not yet
       printed (listed in signoff/pending).
   * - 3
     - Control lines that move while S2 is closed differed between phases
       (four Ci gate pairs in phase 1, one in phase 2, none in phase 3), at
       about 5000 ppm FS per fF of coupling to X.
     - serious
     - One common UP and DOWN gate pair moves every Ci from its upper to its
       lower node in every interval, and an idle Ci goes from VSS to VSS.
       Every other selection moves only while S1 holds X.
     - cap_switches and the sequencer's step table. The coupling list from
       the extracted core and the extracted-core conversion wait for the
       layout (listed in signoff/pending).
   * - 4
     - The long runs did not fit the CPU budget (8 MHz clock, warm-up phase,
       12 to 18 minutes a run, 80 to 115 minutes of CI).
     - serious
     - A 4 MHz clock, break-before-make inside the drivers, a start near the
       steady state with the first three phases measured, 17 shifted control
       lines, only the needed nodes saved, and the mismatch run at +2 % only.
     - CPU time, timepoints and iterations of one conversion run, and CI's
       wall time, in doc/performance.rst.
   * - 5
     - OUT toggled by raw comparator edges could be inverted for good by a
       lost or doubled edge, for example after an EN pulse at ss_cold.
     - serious
     - A trip latch set by the comparator and cleared after the dump. OUT is
       a flip-flop clocked by the latch that loads a prepared level. EN low
       holds the sequencer in reset, and EN and RST_N restart with an offset
       phase.
     - tests/sequencer_tb.sv (double pulse 20 ns apart, single 60 ns pulse,
       EN pulse mid-phase with the comparator stuck high), and one
       transistor conversion started from the DC operating point.
   * - 6
     - The conversion time left out the capacitor corner and the Iint spread
       (42 ms at 3.6 V, +2 %, cap wcs and Iint 10 % low).
     - moderate
     - The larger offset packet C_X VCM makes a frame about 3,700 shortest
       intervals. The figure is stated at the slow corner.
     - model bench ``conversion_ms`` at every corner (not yet built, listed
       in signoff/pending).
   * - 7
     - FAST or RST_N changing mid-frame gave a decodable frame with a wrong
       M3.
     - moderate
     - FAST is taken at each frame start, and RST_N and EN restart with an
       offset phase.
     - tests/sequencer_tb.sv, FAST toggled at each phase boundary.

3. Status of the covering runs
==============================

The table gives, for each finding, what was run so far and what it showed.
Every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - No.
     - run
     - result
   * - 1
     - conversion at tt, imbalance -2 % and +2 %, cable 100 pF
     - not measured: both runs stopped with 'timestep too small' in the
       offset phase (at 53 us and 85 us with the final decks, at 251 us
       before the last non-overlap change), before the signal phase that
       the residuals are read in. In CI the ss_cold runs stopped at 540 us
       and 610 us, inside the signal phase, and gave no figure either. The
       10 pF runs were not run.
   * - 2
     - lowest X and VG over the partial runs
     - X -8.3 mV (right after S1 opens, with S2 still open) and VG 0.094 V
       (at S2 closing), from a run with a 50 ns step limit that stopped at
       251 us, before the last non-overlap change. The charge through S1 was
       not measured.
   * - 3
     - none yet
     - waits for the drawn core
   * - 4
     - CPU figures of partial runs, in doc/performance.rst
     - about 25 minutes a frame with the decks' settings, 2.5 times the
       budget; no full run completed
   * - 5
     - tests/sequencer_tb.sv, nine cases
     - all nine pass. The transistor conversion from the DC operating point
       was not run.
   * - 7
     - tests/sequencer_tb.sv, FAST toggled at each phase boundary
     - passes
