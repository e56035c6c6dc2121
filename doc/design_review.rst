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
in section 2 was shown with a failing case and is fixed in the plan that the
schematics follow. The first whole-circuit netlist was then reviewed block by
block, with its long runs reproduced, and a second reading of the plan added
the start from below the threshold. Section 3 holds those findings. No limit
was eased. The last column names the run or test that covers each fault, and
section 4 gives the figures seen so far. Section 5 gives the coupling of X
and VG in the drawn core and its effect on M3. A review of the drawn core
and the model added findings 13 to 17; section 6 gives what has been done on
13, 14 (its simulator part), 15 and 17. A review of the pin figure, the
start, the drawn periphery and AC excitation added findings 18 to 23, and
the table holds what has been done on 16 to 20 and 23; 21 and 22 belong to
the AC excitation, which is not built.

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
     - conversion bench and its stand-in at every corner, imbalance -2 % and
       +2 %, which print ``inp_residual_uv`` at S1 opening and
       ``inn_residual_uv`` at S2 opening in the signal phase, and ``make
       cable``, the stand-in at tt with 10 pF of cable against the rows'
       100 pF.
   * - 2
     - VG and X dipped 0.33 V below VSS at ff_hot in phase 2, and S1 then
       conducted about 1.4 fC an interval (-320 ppm FS at -2 %).
     - serious
     - The OTA holds VG at VCM (0.5 V) while S1 still goes to VSS. C0 is
       removed and the offset packet is C_X VCM, so X and VG stay above VSS.
     - conversion bench prints ``x_min_v`` and ``vg_min_v`` at every
       corner. Rows standin_x_floor and standin_vg_floor hold X and VG on
       the stand-in. The channel charge of S1 was printed on the schematic
       and was dropped with the drawn core, whose extraction renumbers the
       devices.
   * - 3
     - Control lines that move while S2 is closed differed between phases
       (four Ci gate pairs in phase 1, one in phase 2, none in phase 3), at
       about 5000 ppm FS per fF of coupling to X.
     - serious
     - One common UP and DOWN gate pair moves every Ci from its upper to its
       lower node in every interval, and an idle Ci goes from VSS to VSS.
       Every other selection moves only while S1 holds X.
     - cap_switches and the sequencer's step table; bench core_coupling,
       which lists the extracted capacitance from X and VG to every control
       line and bus, and row core_shielding; section 5 gives its effect on
       M3 in each phase.
   * - 4
     - The long runs did not fit the CPU budget (8 MHz clock, warm-up phase,
       12 to 18 minutes a run, 80 to 115 minutes of CI).
     - serious
     - A 4 MHz clock, break-before-make inside the drivers, a start near the
       steady state with the first three phases measured, 17 shifted control
       lines, only the needed nodes saved, and the mismatch run at +2 % only.
     - CPU time, timepoints and iterations of one conversion run, and CI's
       wall time, in athbridge performance.
   * - 5
     - OUT toggled by raw comparator edges could be inverted for good by a
       lost or doubled edge, for example after an EN pulse at ss_cold.
     - serious
     - A trip latch set by the comparator and cleared after the dump. OUT is
       a flip-flop clocked by the latch that loads a prepared level. EN low
       holds the sequencer in reset, and EN and RST_N restart with an offset
       phase.
     - tests/sequencer_tb.sv around the front-end model (double pulse
       20 ns apart, single 60 ns pulse, EN pulse mid-phase with the
       integrator left at its low rail, RST_N pulse mid-phase, starts with
       the integrator at either rail), and ``make dcstart``, one stand-in
       conversion started from the DC operating point.
   * - 6
     - The conversion time left out the capacitor corner and the Iint spread
       (42 ms at 3.6 V, +2 %, cap wcs and Iint 10 % low).
     - moderate
     - The larger offset packet C_X VCM makes a frame about 3,700 shortest
       intervals. The figure is stated at the slow corner.
     - model bench ``conversion_ms`` at every corner, with Iint, the
       capacitors and the supply of each corner from its block simulations
       (stretch row conversion_time).
   * - 7
     - FAST or RST_N changing mid-frame gave a decodable frame with a wrong
       M3.
     - moderate
     - FAST is taken at each frame start, and RST_N and EN restart with an
       offset phase.
     - tests/sequencer_tb.sv, FAST toggled at each phase boundary and
       RST_N pulsed mid-phase.

3. Findings on the first whole-circuit netlist
==============================================

The table lists the faults shown on the first whole-circuit netlist and in
the second reading of the plan, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - The reduced conversion at tt, +2 %, stopped at 52.9 us with
       'timestep too small', and every setting tried stopped between 10 us
       and 630 us of the 900 us needed. A Newton iterate in one PSP103
       device ran away to kV and the model returned NaN.
     - serious
     - None within the circuit. The rows that need a whole run are pending
       with 'tool:' reasons, and the same decks run on HV cards derived from
       the kit's, with the bulk-resistor network following rfmode as in the
       LV cards.
     - the kit-card conversion and power runs in CI, which still print
       where they stop, and the stand-in rows at every corner, both ends,
       the ten mismatch samples and the power deck
   * - 9
     - The level-shifter outputs left the rails at every transition, which
       forward-biased the junctions on every control line.
     - serious
     - Pull-downs driven at the source with their gates at VDDD,
       so no gate charge reaches the outputs.
     - level_shifter bench, ``rail_excursion_mv`` and the outputs' lowest
       and highest voltage at every corner, held by row shifter_rails
   * - 10
     - RST_N held low for 20 us with EN high. Iint pulls Vint to the low
       rail, so CMP is high at the release and no edge sets the latch.
     - serious
     - The latch is set from the clock domain when CMP is high with the
       latch clear, the clear is skipped while CMP is high, and the
       dumps follow back to back until Vint is above VTH.
     - row startup_frame: the stand-in releases RST_N after 20 us low and
       decodes the signal, reference and offset phases that follow the
       recovery
   * - 11
     - M3 formed from one measured interval of each kind would not hold
       500 ppm FS, because it multiplies the trip timing of one interval by
       31 and never lets the slow nodes reach their state in each phase.
     - serious
     - The stand-in is the whole conversion on derived cards, never a sum
       of packets.
     - the stand-in conversion itself
   * - 12
     - X fell 0.41 V below VSS while S1 held it, when three Ci returned
       their left plates from INN to VSS at the end of the signal phase.
       At ff_hot the conversion also had a frame error.
     - serious
     - DOWN opens a clock before the selection moves, and UP closes with
       the selection. The VSS selections are 0.5/2 um and S1 is 8 um. The
       frame error came from the bench, which started Vint too close to
       VTH at ff_hot, and the bench now starts it 0.3 V above.
     - row standin_x_floor and the stand-in's frame rows at every corner

4. Status of the covering runs
==============================

The table gives, for each finding, what was run and what it showed. "CI"
marks the CI run of ``.ci/run`` on commit f93cc26 on two cores (athbridge
performance, section 6), in which the whole-circuit runs simulate the
extracted core. The record of ``make cable`` was made on commit 89d4f0b
(the bench standin_conversion with the model and the sequencer's windows
left out), whose decks are the same, and the record of ``make dcstart`` on the commit
that drew the core, with the decks' earlier setting (the default chgtol);
it was not made again. "Stand-in" marks a run on the derived HV cards, "kit" one on the
kit's cards.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - No.
     - run
     - result
   * - 1
     - stand-in conversion at every corner, both ends, cable 100 pF (CI);
       ``make cable``, tt with 10 pF
     - INP residual at S1 opening and INN residual at S2 opening within
       0.35 uV at every corner (CI, stand-in, extracted core). With 10 pF of
       cable (``make cable``, extracted core) the M3 error was 7.9 ppm FS at
       -2 % and 0.4 ppm FS at +2 %, against 6.6 and 3.9 ppm FS with 100 pF,
       a difference of 1.3 and 3.5 ppm FS; the residuals were 2.2 uV (INP)
       and 0.9 uV (INN) there.
   * - 2
     - lowest X and VG in the stand-in runs (CI)
     - lowest X -0.029 V (ff_hot) and lowest VG 0.144 V (tt). The
       ballast on X lowers VG at S2 closing from about 0.2 V, since the
       charge sharing now takes a larger C_X from 0 V.
   * - 3
     - bench core_coupling (CI, extracted core); the stand-in conversion on
       the extracted core (CI)
     - no coupling from X or VG to P0 to P8, SEL1 to SEL4, UP, DN, their
       complements or the buses; S1 and S2 couple 0.08 to 0.14 fF at their own
       switches (section 5). The extracted-core conversion gives 6.6 and
       3.9 ppm FS at tt, and 6.8 ppm FS at worst (ff_hot, -2 %).
   * - 4
     - CPU figures of the stand-in (CI), in athbridge performance
     - with chgtol 1e-12 C, 4.1 to 4.5 minutes a conversion on one core at
       tt, 4.0 to 4.2 at ff_hot and 4.0 to 4.3 at ss_cold, with gear, within
       the budget of 10 minutes; CI took 2,955 s on two cores (finding
       13).
   * - 5
     - tests/sequencer_tb.sv, nine cases (CI); ``make dcstart``
     - all nine pass. From the DC operating point (stand-in, tt, +2 %,
       extracted core) the first dump kicks Vint to -0.91 V, and the signal,
       reference and offset phases that follow the recovery decode with no
       frame error and 24.1 ppm FS.
   * - 7
     - tests/sequencer_tb.sv, FAST toggled at each phase boundary (CI)
     - passes
   * - 8
     - conversion and power benches on the kit's cards (CI); the stand-in
       rows (CI)
     - on the kit's cards every run stops, at 7.2 us and 4.4 us at tt,
       between 52.1 us and 112.2 us at ss_cold and ff_hot, and between
       4.4 us and 24.1 us in the ten mismatch samples. Every stand-in run
       completed.
   * - 9
     - level_shifter bench, row shifter_rails (CI); fault
       gate_driven_shifter (CI)
     - outputs within 6.2 mV (tt), 4.3 mV (ss_cold) and 7.6 mV (ff_hot) of
       the rails. The planted gate-driven pull-downs fail the row.
   * - 10
     - row startup_frame (CI, stand-in, tt, +2 %)
     - the dumps followed back to back from the low rail until Vint passed
       VTH, and the signal, reference and offset phases that followed
       decoded with no frame error and an M3 error of 2.6 ppm FS. Vint fell
       to -0.35 V during the start (finding 16, open).
   * - 12
     - rows standin_x_floor and standin_function (CI)
     - lowest X -0.017 to -0.029 V at every corner, against -0.41 V before
       the fix. No frame error at any corner, both ends.

5. Coupling to X and VG in the drawn core
=========================================

A line coupled to X or VG by C adds a charge of about C VDDA to the packet of
each interval in which it moves while S2 is closed, or while S1 is open
before S2 closes. With B = Ci VBS/8 (about 2.06 pC), a charge d per interval
in one phase alone moves M3 by d/B in the signal phase, by -M3 d/B in the
reference phase and by -(1 - M3) d/B in the offset phase. Full scale is
1.28, so one aF that swings 3.3 V in one phase alone moves M3 by up to
1.25 ppm FS. A charge that is the same in every interval of every phase
joins the offset packet and cancels.

The table lists every line with a coupling to X or VG in the extracted core
(bench core_coupling in ``signoff run signoff/core.toml``), its sensitivity
in each phase at M3 = +0.64 (imbalance +2 %), and its effect as the sequence
moves it. Every other control line (P0 to P8 and their complements, SEL1 to
SEL4 and their complements, UP, UPB, DN, DNB) and both buses have no
coupling to X or VG in the extraction.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12 12 28

   * - line
     - to X (aF)
     - to VG (aF)
     - signal phase alone (ppm FS)
     - reference phase alone (ppm FS)
     - offset phase alone (ppm FS)
     - as sequenced
   * - S1
     - 143.6
     - 2.9
     - 183.1
     - -117.2
     - -65.9
     - moves twice in every interval of every phase, so it cancels
   * - S2
     - 122.5
     - 76.9
     - 249.3
     - -159.5
     - -89.7
     - moves twice in every interval of every phase, so it cancels

The left plates L1 to L4 couple 12.1 to 15.5 fF to X through their wiring.
That charge is part of each Ci's own packet, so it acts as a Ci mismatch of
up to 0.06 %, which the rotation of the pieces cancels. The remaining error
from the coupling is in the extracted-core conversion (section 4, finding 3).


6. Findings on the drawn core and the model
===========================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - CI took 51 to 53 minutes on 8 cores and about 5.5 CPU hours, nearly
       three hours on a machine with two cores against CI's 120 minutes.
     - serious
     - chgtol 1e-12 C in the decks' setting, so that the fC nodes of the
       control lines no longer set the step (108,000 to 149,000 iterations
       a conversion against 370,000 to 442,000); the stand-in power and the
       model's difference come from the stand-in conversion's own run, and
       the sequencer's windows on transistors run once, after the tt, +2 %
       conversion.
     - the CI run held to two cores with taskset: 2,955 s (athbridge
       performance, section 6)
   * - 14
     - At ff_hot, -2 % the stand-in read 111.8 ppm FS on the decks' setting
       and 1.3 at reltol 1e-4, so the largest figures were the
       simulator's; the model was linear in the OTA, took the loop gain for
       the OTA's gain and read it from the schematic, and no circuit slip
       moved it.
     - serious
     - The decks' setting is judged against a reference with reltol 1e-4
       and the default chgtol at tt, ss_cold and ff_hot, both ends. The
       model reads the static transfer VG(Vint), the unity gain, Iint and
       VTH from the extracted core, so the OTA's gain and its change over
       the swing are in the packet, and each mechanism's size is recorded
       at three corners (athbridge failures, sections 5.5 to 5.8). The
       planted slip hot_cascode_bias (the OTA's NMOS cascode bias fed four
       times its current, in schematic and layout) moves model_m3_error to
       1,549.7 ppm FS at ff_hot with the conversion decoding, and the
       stand-in with the same slip reads 1,461.3 ppm FS, 28.0 from the
       model beside it.
     - ``make settings`` (athbridge performance, section 8); row
       standin_model_corners (CI, at most 50 ppm FS at every corner, both
       ends); fault hot_cascode_bias (CI); ``make mechanisms``
   * - 15
     - No single block on derived cards carries the kit-card run through.
     - tool
     - None in the design. The pending reasons, athbridge failures,
       section 3.4 and the README give the kit's history and the
       bisection.
     - the kit-card benches in CI, which print where each run stops
   * - 16
     - A start from the low rail drove Vint to -0.35 V (reset start) and
       to -0.87 V from the operating point, so the OTA output's n+
       junctions conducted.
     - moderate
     - A T-switch across Cint (spice/park_switch.sp, in the drawn core)
       holds VG = VINT = VCM while PARK is asserted, with its middle node
       on a filtered tap of its own. PARK is the complement of the
       sequencer's new output released, through an eighteenth level
       shifter. It falls on the clock edge that starts the first recovery
       interval, so VINT cannot ramp down before the first S2 closing.
       A clamp on VINT with Iint gated off was not chosen, because with S2
       open VG then has no DC path and the operating point of a start is
       left to junction leakage. The released switch leaks 2.8 fA into VG
       at ff_hot and couples 6.7 aF from PARK to VG in the extracted core.
     - rows startup_vint_floor and startup_vint_ceiling (every corner,
       both ends, from the stand-in conversion), startup_en_vint_floor and
       startup_en_vint_ceiling (every corner, start by EN), core_park_leak
       and core_shielding (core configuration); sequencer-bench cases for
       a start with CMP high, at the low rail and by EN
   * - 17
     - The comparator's delay was short on a few trips of a conversion, by
       about 50 ns, and OUT's edges carried it.
     - serious
     - The short trips are the simulator's (finding 17, continued, and
       athbridge failures, section 3.12), and they are removed by
       breakpoints every 0.35 ns through the trips that end a phase
       (benches/trip_steps.sp). M3 is now read from OUT's edges as the
       main figure, m3_error_ppm, with the ramp reading printed beside it
       as m3_ramp_error_ppm.
     - every stand-in row (CI); ``make trips``; ``make settings``
   * - 18
     - A parked integrator made the first frame after every start wrong,
       because the recovery dumps fell inside the first offset phase.
     - serious
     - After a release the sequencer waits 80 clocks (18.2 us even with
       CLK 10 % fast) for the bias and VCM, runs the recovery dumps with
       OUT low and the count at zero, and after the first dump that leaves
       CMP low at its clear step runs one priming offset interval. The
       trip that ends it is the frame's first OUT edge, so the interval
       before that edge starts at a genuine trip, with an ordinary dump and
       ramp. Every conversion run starts from the operating point in the
       park, and its first frame is the one measured.
     - rows startup_frame, startup_en_frame and startup_en_m3_error
       (every corner), and every stand-in row, which now reads the first
       frame after a start; sequencer-bench cases (15 in all)
   * - 19
     - The trip-timing budget was four times too loose, and a window of a
       few mV around VTH missed the comparator's regeneration.
     - serious
     - The fine steps open when VINT falls to 40 mV above VTH, which covers
       the 5 mV band and the comparator offset of a mismatch sample (one
       tripped 16 to 22 mV above VTH), and
       close 250 ns after CMP rises. A bench-side counter of trips from
       OUT's first rise opens them only at the trips that end a phase. The
       trip-timing bench now falls from dump-sized steps at 85 mV/us.
     - ``make trips`` at tt, ss_cold and ff_hot: spread 0.26, 0.19 and
       0.24 ns, median 0.50, 0.41 and 0.64 ns from a reltol 1e-5, 0.5 ns
       run (athbridge performance, section 3.1); ``make settings``: OUT
       within 11.9 ppm FS of a reference with steps of 0.35 ns through
       every trip (section 8.1)
   * - 20
     - Fine steps through every trip, extracted blocks, the AC bench and
       start rows of their own would not fit CI on two cores.
     - serious
     - Fine steps at the boundary trips only, the start by RST_N folded
       into the stand-in conversion, and each run ended 300 ns after its
       frame's last edge.
     - the CPU table and the two-core CI run (athbridge performance,
       section 6)
   * - 21
     - The AC bench could not show the EMF rejection.
     - serious
     - Not part of this change; AC excitation is not built.
     - none yet
   * - 22
     - The H-bridge would shoot through while VDDD is down.
     - serious
     - Not part of this change; the excitation driver is not built.
     - none yet
   * - 23
     - The decks' setting stopped at a point off the tuned ones.
     - serious
     - The setting is judged by a soak of 13 stand-in conversions at
       points off the tuned ones (all three processes, 3.0 to 3.6 V, -40
       to 105 C, clock and IREF 5 to 10 % off either way, leads of 10 to
       50 Ohm).
     - ``make soak`` (athbridge performance, section 9)
   * - 24
     - Iint and the offset charge were said to cancel, but an IREF or VDDA
       change within a frame and Iint's low-frequency noise do not.
     - moderate
     - Datasheet and README state the condition.
     - none; benches hold IREF and VDDA constant
