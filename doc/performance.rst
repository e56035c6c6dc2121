.. ---------------------------------------------------------------------------
.. performance.rst  CPU time and accuracy of the long runs and of CI
.. ---------------------------------------------------------------------------

=====================
athbridge performance
=====================

1. Reduced conversion
=====================

A reduced conversion simulates the whole circuit for 1.0 ms: reset, the start
near the steady state and the first three phases of 32 intervals each. With
the extracted core the netlist holds 471 MOS devices (349 sg13_hv, 122 sg13_lv
in the kit's standard cells), 784 extracted wiring capacitors, 19 cap_cmim
and the rppd of the divider and the bias string. The extracted core has 129
MOS devices against the schematic's 95, because its input pair and the wide
devices are drawn in pieces. On the kit's cards the run stops before the
frame ends (section 5). On the derived HV cards of the stand-in, whose
bulk-resistor network is off, it completes, with 1,529 equations (1,406 with
the schematic core). The decks integrate with gear at a 50 ns step limit,
reltol 1e-3 and xtrtol 7, and since commit fb651f3 with chgtol 1e-12 C
(benches/setting.sp; section 7 gives why). Every figure below was measured
with ngspice 45, one thread a run, on this machine (AMD EPYC, 8 cores).

The first table gives the cost of the stand-in conversions after that
change, in the final CI run of section 6 (commit f93cc26, held to two cores
with taskset, two runs at a time), from the shell's times of each run
(tcl/ngrun.tcl writes it to cpu.txt) and ngspice's ``rusage all``
(``tclsh tcl/cputable.tcl build/signoff/athbridge`` in that clone).

.. list-table::
   :header-rows: 1

   * - corner, imbalance
     - accepted timepoints
     - rejected timepoints
     - iterations
     - CPU (s)
   * - tt, -2 %
     - 28,139
     - 2,984
     - 148,829
     - 268.0
   * - tt, +2 %
     - 27,561
     - 2,758
     - 139,288
     - 246.9
   * - ss_cold, -2 %
     - 26,875
     - 2,586
     - 113,852
     - 255.5
   * - ss_cold, +2 %
     - 26,361
     - 2,397
     - 108,261
     - 238.6
   * - ff_hot, -2 %
     - 28,590
     - 3,787
     - 149,417
     - 250.1
   * - ff_hot, +2 %
     - 28,213
     - 3,568
     - 142,899
     - 242.3
   * - tt, +2 %, ten mismatch samples
     - 27,230 to 28,209
     - 2,660 to 3,142
     - 127,988 to 156,806
     - 221.6 to 264.6
   * - start-up run (RST_N low for 20 us, tt, +2 %)
     - 33,121
     - 3,319
     - 165,808
     - 271.9

One conversion takes 4.1 to 4.5 minutes of CPU at tt, 4.0 to 4.3 at ss_cold
and 4.0 to 4.2 at ff_hot, against the 6 minutes at tt and 8 at ss_cold
asked, and against 12.0 to 12.7, 16.8 to 17.6 and 12.1 to 12.7 minutes
before (the second table). An iteration costs 1.7 to 2.2 ms, or 3.5 to
4.8 us a MOS device, and a timepoint 3.9 to 4.8 iterations, counting the
rejected ones. The circuit is the same: no block, bench window or
post-script rule changed with the setting, and the decoded frames and the
main M3 figures agree with the reference of section 8.

The second table gives the cost before the change, in the CI run of commit
4f2b441 on 8 cores, with no more runs than cores, from ngspice's ``rusage
all`` (whose elapsed time is wall time; with no more runs than cores it is
close to the CPU time).

.. list-table::
   :header-rows: 1

   * - corner, imbalance
     - accepted timepoints
     - rejected timepoints
     - iterations
     - CPU (s)
   * - tt, -2 %
     - 59,926
     - 19,970
     - 401,981
     - 764
   * - tt, +2 %
     - 57,347
     - 18,838
     - 376,111
     - 718
   * - ss_cold, -2 %
     - 59,478
     - 19,604
     - 441,690
     - 1,054
   * - ss_cold, +2 %
     - 56,788
     - 18,329
     - 415,258
     - 1,006
   * - ff_hot, -2 %
     - 59,593
     - 18,967
     - 389,126
     - 759
   * - ff_hot, +2 %
     - 57,417
     - 17,882
     - 370,769
     - 726
   * - tt, +2 %, ten mismatch samples
     - 56,647 to 59,102
     - 18,766 to 20,106
     - 368,176 to 404,180
     - 651 to 774

Each run needed about 5 iterations a timepoint, counting the rejected ones,
and an iteration cost about 1.9 ms, or 4.0 us a MOS device. The power run
took 604 s and the start-up run 798 s.

The budget of 10 minutes a conversion on one core was not met then: tt took
12.0 to 12.7 minutes, ff_hot 12.1 to 12.7 and ss_cold 16.8 to 17.6. The
schematic core took 10.3 to 10.9 minutes at tt, so the extracted wiring adds
about 15 %. Trapezoidal
integration at a 20 ns step limit took two thirds of gear's time, but
stopped at ss_cold (section 2), and the clock costs nothing measurable: with
the sequencer held in reset, 100 us took 2,019 timepoints with the 4 MHz clock
running and the same 2,019 with it stopped. The time goes into the switching
events of the control lines, about 85 timepoints each.

2. Settings on the derived cards
================================

The table lists the settings tried on the derived cards, in the order they
were run, with the netlist of the time. The M3 error is given in ppm FS,
read from OUT and from the integrator ramp (section 3). Runs were started by
hand with benches/standin.tcl on copies of signoff's header and netlist, or
by ``signoff sim`` where named.

.. list-table::
   :header-rows: 1

   * - netlist
     - corner, imbalance
     - setting
     - M3 error, OUT / ramp
     - timepoints in all, rejected
     - CPU (s)
   * - first netlist
     - tt, +2 %
     - gear, 50 ns
     - 19 / not read
     - 86,514, 21,551
     - 792
   * - DOWN a clock before the selection, UP a clock later
     - tt, +2 %
     - gear, 50, 125 and 250 ns
     - 199, 231, 487 / not read
     - 88,830 to 75,027, about 22,000
     - 813, 806, 789
   * - VSS selections 0.5/2 um, S1 8 um
     - tt, +2 %
     - gear, 50 ns; the same with reltol 1e-4; gear, 20 ns
     - 330, 280, 26 / not read
     - 87,792, 228,574, 116,717
     - 835, 1,583, 909
   * - level shifter driven at the source
     - tt, +2 %
     - gear, 20 ns
     - 9 / 10
     - 119,898, 22,332
     - 910
   * - same
     - tt, +2 %
     - trap, 50 ns; trap, 20 ns
     - 97, 31 / 51, 5
     - 50,499 and 82,315, about 7,000
     - 402, 621
   * - same
     - tt, +2 %
     - gear, 20 ns, reltol 1e-4
     - stopped at 122.7 us
     - 29,131, 7,109
     - 199
   * - UP closes with the selection (the final sequence)
     - tt, ff_hot, both ends (``signoff sim``, corners)
     - trap, 20 ns
     - 220 to 492 / 3 to 22
     - about 80,000, 7,000
     - 630 to 646
   * - same
     - ss_cold, both ends (``signoff sim``, corners)
     - trap, 20 ns
     - stopped at 602.4 us and 457.8 us
     - not read
     - 470, 324
   * - same
     - ss_cold, -2 %
     - trap, 20 ns, with xtrtol 1, or with xmu 0.45
     - stopped at 602.4 us and 320.6 us
     - not read
     - 514, 227
   * - same, with the gate-driven level shifter put back
     - ss_cold, -2 %
     - trap, 20 ns
     - 370 / 206
     - 82,974, 7,278
     - 776
   * - final
     - tt, +2 %; ss_cold, +2 %
     - trap, 20 ns, xmu 0.45
     - 163, 55 / 4, 210
     - not read
     - 522, 735
   * - final
     - tt -2 %, ss_cold -2 % and +2 %, ff_hot +2 %
     - gear, 20 ns
     - 161, 154, 84, 427 / 46, 36, 14, 232
     - about 121,000, 22,000
     - 989, 1,260, 1,206, 899
   * - final
     - tt, +2 %; ff_hot, +2 %
     - gear, 50 ns (the decks)
     - 587, 293 / 3, 9
     - not read
     - 851, 665
   * - final
     - tt, +2 %
     - gear, 50 ns, reltol 1e-4
     - 19 / 19
     - 204,161, 55,818
     - 1,489

Trapezoidal integration stopped in four of five runs at ss_cold with the
final netlist, and completed there once with the gate-driven level shifter.
Gear completed in every run with reltol 1e-3. The trouble node that ngspice
named at the ss_cold stops was the inner node of the kit buffer on the DOWN
line, which carries no meaning (tool notes, section 5).

3. Trip instants and accuracy
=============================

The integrator ramp falls at about 80 mV/us through VTH, and the comparator
flips within a few ns. The simulator often takes one step of up to the step
limit across the flip (one step of 9.3 ns from 0 V to 1.2 V at 844.94 us in
the trap run at tt, +2 %), and the digital side sees the flip at the end of
that step. OUT, and each phase time read from it, then carries up to one step
of timing that the circuit does not have. The comparator bench shows the same
with its four trips: the spread of its delay was 10.2 ns at a 20 ns step
limit, 7.2 ns at 10 ns and 2.9 ns at 5 ns (trap, derived cards), and the
bench's own note gives 0 ps at 1 ns.
Tighter trtol, chgtol, reltol, abstol or vntol left it between 8.9 and 12.9 ns.

The conversion post script therefore reads each phase boundary from the
ramp: the trip behind each OUT edge, and before it the instant where Vint
fell through a level 5 mV above its median trip level. In silicon this reads
every boundary earlier by the comparator delay, which is the same at every
trip and cancels in M3. The figure from the OUT edges is still printed, as
``m3_out_error_ppm``. Section 8 finds a larger cause of the OUT reading's
errors than the step across the flip: trips taken early, within the
comparator's hysteresis band. In the runs of section 2 with the final start, the M3
error from the ramp lay between 3 and 51 ppm FS, except three runs at 206 to
232 ppm FS (gear at 20 ns at ff_hot, and trap at ss_cold with xmu 0.45 or the
gate-driven shifter), against 9 to 587 ppm FS from OUT. At ff_hot, +2 %, the
ramp reading of the gear run at 20 ns differs from trap at 20 ns and gear at
50 ns by about 3 ns an interval in the signal phase alone, so some of the
interval charge itself depends on the integration, and the simulator's share
of the error budget (50 ppm FS) is not met at every setting.

The reltol check ran the decks' setting with reltol 1e-4 at tt, +2 %
(benches/standin.tcl with ``-option reltol=1e-4``, by hand on signoff's tt
header and netlist, the same as ``make reltol``). M3 read from the ramp
moved from 3.2 to 19.4 ppm FS, by 16 ppm FS, within the 50 ppm FS asked. Gear
was chosen by this check together with the stops of section 2: trapezoidal
integration also passed it at tt (8.5 against 15.7 ppm FS at a 20 ns step
limit), but stopped at ss_cold.

3.1 Fine steps through the phase-ending trips
---------------------------------------------

The whole-circuit decks now put a breakpoint every 0.35 ns through each
trip that ends a phase (benches/trip_steps.sp), from VINT falling to 40 mV
above VTH until 250 ns after CMP rises, and M3 is read from OUT's edges as
the main figure. The trip-timing bench falls from dump-sized steps (0.1 V
below VTH to 0.7 V above it in 200 ns, then 85 mV/us through VTH), twelve
times, each crossing at another point of the steps, with the same window
at every trip. ``make trips`` on commit d356067 (the comparator's
schematic on the derived cards, with its output load and the pin receiver)
gave:

.. list-table::
   :header-rows: 1

   * - setting
     - corner
     - median delay (ns)
     - spread (ns)
     - trips more than 5 ns early
   * - decks' (reltol 1e-3, chgtol 1e-12, 50 ns, corners every 0.35 ns through each trip)
     - tt, ss_cold, ff_hot
     - 27.63, 29.35, 22.44
     - 0.26, 0.19, 0.24
     - 0, 0, 0
   * - reference (reltol 1e-5, 0.5 ns step limit throughout, window off)
     - tt, ss_cold, ff_hot
     - 28.14, 29.76, 23.08
     - 0.19, 0.31, 0.14
     - 0, 0, 0

The spread is at most 0.26 ns and the median lies 0.50, 0.41 and 0.64 ns
below the reference's, against the 1 ns asked. The same record with the
window opening at 25 mV (commit 47e263b) gave 0.26, 0.19 and 0.32 ns of
spread and 0.51, 0.41 and 0.57 ns from the reference. A corner every 0.45 ns left
the medians 0.70 to 1.04 ns short and every 0.225 ns 0.15 to 0.23 ns
(athbridge failures, section 3.14). A shift common to every trip cancels in
M3.

4. What the derived cards change
================================

The table gives the block benches at tt on the kit's cards and on the derived
cards (``make fairness``). The benches are the ones of signoff/athbridge.toml,
run through benches/standin.tcl for the derived cards.

.. list-table::
   :header-rows: 1

   * - figure
     - kit's cards
     - derived cards
   * - integrator phase margin, S2 open (deg)
     - 79.98
     - 79.93
   * - integrator loop gain, S2 open: DC gain (dB), unity gain (MHz)
     - 75.80, 47.947
     - 75.80, 47.949
   * - comparator trip delay (ns)
     - 26.74
     - 24.89
   * - comparator spread of that delay over four trips (ps)
     - 1843
     - 1
   * - comparator hysteresis (mV), VDDA current (uA)
     - 4.76, 20.656
     - 4.778, 20.656
   * - level shifter rise, fall delay (ns)
     - 3.807, 1.159
     - 3.808, 1.159
   * - level shifter outputs beyond the rails (mV)
     - 6.25
     - 6.31
   * - thermal noise referred to Vout (uV rms), estimate from .noise
     - 1.0925
     - 1.0886

The derived cards leave small-signal figures within 0.1 % and the shifter's
timing within 1 ps. They shorten the comparator delay by 1.85 ns and remove
its spread, which both come from the bulk network's inner nodes. A constant
comparator delay cancels in M3.

5. Runs on the kit's cards
==========================

5.1 Settings tried on the first netlist
---------------------------------------

The table lists the simulator settings that were tried on the first
whole-circuit netlist with the kit's cards, at tt, imbalance +2 %, and what
each gave. Runs are named by their settings.
Every run used the kit models through the same netlist as the conversion
bench.

.. list-table::
   :header-rows: 1

   * - clock
     - integration and limits
     - other change
     - result
   * - digital (d_osc)
     - gear, reltol 1e-4, 1 ns step limit
     - 0.2 ns output bridges
     - 20 us completed in 341 s (24,845 points)
   * - digital
     - gear, 20 ns limit
     - 0.2 ns output bridges
     - stopped at the first sequencer output edge
   * - PULSE through adc_bridge
     - gear, reltol 1e-4, 20 ns limit
     - none
     - 20 us completed in 171 s (8,021 points)
   * - PULSE
     - gear, reltol 1e-3, 20 ns limit
     - none
     - 20 us completed in 122 s (5,125 points)
   * - digital
     - gear, reltol 1e-3, xtrtol 7, 20 ns limit
     - 20 ns output bridges
     - 20 us completed in 64 s (1,818 points)
   * - digital
     - same, 200 ns limit
     - level shifters without output inverters
     - 20 us in 38 s; full run stopped at 380 us after 533 s
   * - digital
     - gear, reltol 1e-4, 200 ns limit
     - none
     - stopped at 49 us
   * - digital
     - gear, reltol 1e-3, 50 ns limit
     - none
     - stopped at 345 us
   * - digital
     - gear, reltol 1e-4, xtrtol 1, 50 ns limit
     - none
     - stopped at 282 us after 1,281 s
   * - digital
     - gear, 200 ns limit
     - cshunt 1e-16, 1e-15, 1e-14
     - stopped at 27 us, 7 us and 186 us
   * - digital
     - gear, 200 ns limit
     - rshunt 1e12, 1e10
     - stopped at 153 us and 177 us
   * - digital
     - gear, 200 ns limit
     - d_cosim output delay 250 ns
     - stopped at 19 us
   * - digital
     - gear, 200 ns limit
     - output bridges through 2 kOhm
     - stopped at 74 us
   * - PULSE
     - gear, 200 ns limit
     - none, or output bridges through 2 kOhm
     - stopped at 251 us and 336 us
   * - digital
     - trapezoidal, reltol 1e-3, 200 ns limit
     - none
     - stopped at 629 us after 381 s
   * - digital
     - trapezoidal, reltol 1e-4
     - none
     - stopped at 113 us
   * - digital
     - trapezoidal, 200 ns or 100 ns limit
     - 20 fF on the buffer outputs, with and without cshunt 1e-15
     - stopped at 319 us, 252 us and 208 us
   * - digital
     - gear, 50 ns limit
     - 20 fF on the buffer outputs
     - stopped at 251 us after 415 s
   * - digital
     - gear, 200 ns limit
     - comparator hysteresis disabled (diagnostic only)
     - stopped at 544 us

With the analog blocks removed and the comparator replaced by a pulse, the
control-line chain (sequencer model, bridges, kit buffers, level shifters,
non-overlap drivers) completed 1.1 ms with trapezoidal integration (433 s)
and with gear at a 50 ns limit (562 s), and stopped at 206 us with gear at a
200 ns limit.

5.2 The current netlist
-----------------------

The conversion, power and agreement benches run on the kit's cards in every
``signoff run``, through benches/standin.tcl with -kit, with the decks'
setting (benches/setting.sp). The table gives where each run of the final
CI run of section 6 (commit f93cc26, extracted core) stopped with 'timestep
too small', and its CPU. The device in which the runaway started was not
traced in these runs.

.. list-table::
   :header-rows: 1

   * - run
     - stopped at
     - CPU (s)
   * - conversion tt, -2 % and +2 %
     - 7.2 us and 4.4 us
     - 7.1 and 5.8
   * - conversion ss_cold, -2 % and +2 %
     - 52.1 us and 63.9 us
     - 26.9 and 32.7
   * - conversion ff_hot, -2 % and +2 %
     - 112.2 us and 95.6 us
     - 42.3 and 36.4
   * - conversion tt, +2 %, mismatch samples 1 to 10
     - 24.1, 15.7, 20.9, 7.6, 15.2, 4.4, 7.2, 4.6, 6.9 and 7.2 us
     - 5.3 to 11.4, 79.2 in all
   * - power tt
     - 4.4 us
     - 5.0
   * - agreement tt, -2 % and +2 % (the model does not run after a stop)
     - 7.2 us and 4.4 us
     - 6.5 and 5.0

On the earlier setting (the default chgtol, CI run of commit 4f2b441) the
same runs stopped at 40.6 us and 46.1 us at tt, 61.6 us and 127.2 us at
ss_cold, 261.4 us and 244.9 us at ff_hot, between 4.4 us and 148.5 us in the
mismatch samples, and at 46.1 us in the power run. With the schematic core
they had stopped between 4.4 us and 249.9 us, and on the first netlist
between 10.5 us and 609.6 us. A stop time says little about the circuit,
since a shunt of 1 fS moved it by hundreds of microseconds (Tool and kit
notes, section 5).

The budget counts the kit-card runs at their present stop times with a
margin: the 21 runs took 246.9 s of CPU in all, and the budget of section 6
holds 1,200 s for them, enough for every run to go about five times as far
as it does now. A run that passed its frame would take about one stand-in
conversion (4 to 5 minutes), but then its locked row would be met and the
stand-in runs that stand in for it would retire, so the sum would not grow.

6. CI
=====

6.1 The run on two cores
------------------------

``.ci/run`` was run in a fresh clone of commit f93cc26, with a copy of the
shared documents beside it (so that signoff's lock check compared the locked
limits, and passed) and an empty HOME, held to two cores with ``taskset -c
2,3`` on this 8-core machine while other work ran on cores 4 to 7. It exited
0 in 2,955 s of wall time (49.3 minutes, within the 110 asked): 2,823 s in
the spec group of ``signoff run signoff/athbridge.toml`` (which used two
cores, as many as it was given), 101 s in its faults group, under a minute
in ``signoff run signoff/core.toml``, and the rest in the build and the Tcl
and RTL tests (121 Tcl cases and 12 sequencer cases passed). It ended
SIGNOFF OPEN for athbridge, with the six 'tool:' rows and the uncaught fault
strong_iint_mirror open, as before, and every other row met, and SIGNOFF
PASS for the core; signoff/pending gained no row. An earlier run of the same
circuits and benches on commit 89d4f0b, held with ``taskset -c 0,1``, took
3,084 s and gave the same figures for every row. A later run on commit
8e57a25 (the same code, with the documents of this section), ``taskset -c
0,1 bash .ci/run`` in a fresh clone with the shared documents beside it and
an empty HOME, with two other ngspice runs on cores 4 to 7 in its first
four minutes and nothing else running after, exited 0 in 3,066 s
(51.1 minutes) with the same figures for every row and the same verdicts;
its stand-in conversions took 254.9 and 256.0 s at tt, 267.0 and 260.2 s at
ss_cold and 249.1 and 241.7 s at ff_hot, and all its ngspice runs 5,497 s.

The table gives the CPU of that run bench by bench, from
``tclsh tcl/cputable.tcl build/signoff/athbridge`` in the clone (every
ngspice run; the block benches that signoff runs itself give rusage's
elapsed time, which on an unshared core is their CPU), and for the command
benches whose time is not in ngspice, the wall time of their run folder.
The figures before are those of the CI run of commit 4f2b441 on 8 cores
(sections 1 and 5 and the earlier version of this section).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU after (s)
     - before
   * - standin_conversion, six corner runs
     - 6
     - 1,501
     - 5,027 s (718 to 1,054 a run)
   * - standin_conversion, mismatch samples
     - 10
     - 2,347
     - 651 to 774 s a run
   * - the model after six corner runs
     - 6 times 4 block simulations and a reduced conversion
     - 160 of ngspice, about 27 s of wall a run in all
     - in standin_agreement: two more stand-in conversions, about 12
       minutes each
   * - the sequencer's windows on transistors, after tt, +2 %
     - 3
     - 672
     - 697 s, in standin_power, which also ran a conversion of 604 s
   * - standin_startup
     - 1
     - 272
     - 798 s
   * - conversion, power, agreement on the kit's cards
     - 21
     - 247
     - not measured; the runs went 4 to 261 us before stopping
   * - model (block simulations and nine full conversions a corner)
     - 3
     - 83 of ngspice, 123 of wall
     - 39 to 50 s a corner
   * - flow, sequencer, integrator, noise, level_shifter
     - 9
     - 79 of wall (flow), 3 (sequencer), 50 of ngspice (the block benches)
     - about the same
   * - all ngspice runs
     - every one above
     - 5,332 (1.5 CPU hours)
     - about 5.5 CPU hours for the long runs

One stand-in conversion took 4.1 to 4.5 CPU minutes at tt, 4.0 to 4.3 at
ss_cold and 4.0 to 4.2 at ff_hot (section 1). The stand-in power and the
model's difference need no whole-circuit run of their own any more, so no
whole circuit runs twice: the corner runs, the mismatch samples, the
start-up run (RST_N held low, a longer frame) and the kit-card runs are each
one run. The sequencer's windows are now the largest single item after the
conversions, 672 s at one corner; they were not made cheaper.

6.2 The budget on two cores
---------------------------

On two cores the run took 49.3 minutes. The budget that holds it within 110
minutes, counted in CPU seconds with margin: 16 stand-in conversions of at
most 300 s (4,800), the start-up run (300), the model after six of them
(200), the sequencer's windows (750), the kit-card runs at five times their
present length (1,200, section 5.2), the model bench (150), the flow, the
block benches and the sequencer (200), the faults (200) and the build and
tests (400): 8,200 CPU s, or 68 minutes on two cores with nothing else
running. The slowest single chain, one conversion followed by the
sequencer's windows, takes about 15 minutes, so the two cores stay busy.
The CI run of commit 4f2b441 took 3,047 s on 8 cores and about 5.5 CPU
hours, which would have been nearly 3 hours on two.

6.3 The run of the model from the extracted core
------------------------------------------------

``.ci/run`` was run in a fresh clone of commit cddb0f6, with a copy of the
shared documents beside it and an empty HOME, held to two cores with
``taskset -c 0,1``, while records of this change ran on cores 2 to 7 for
its first minutes. It exited 0 in 3,166 s (52.8 minutes, within the 110
asked), against 3,087 s for commit 0e9000e: 2,928 s in the spec group of
athbridge and 208 s in its faults group, against 101 s. It ended SIGNOFF
OPEN for athbridge, with the six 'tool:' rows, the new startup_vint_floor
row and the uncaught fault strong_iint_mirror open, and every other row
met; the fault hot_cascode_bias was caught by model_m3_error. The core
ended SIGNOFF PASS. 132 Tcl cases and 12 sequencer cases passed. Every
figure of the stand-in conversions is the same as in the earlier runs.

The CPU that this change adds, from ``tclsh tcl/cputable.tcl
build/signoff/athbridge`` in the clone: the model's block simulations now
run the extracted core's loop and a DC sweep of its static transfer, 41 to
50 s of ngspice a corner against 25 to 38 s, so the model bench takes 133 s
of ngspice at three corners, against 83, and the model after each of the
six stand-in corner runs about 40 s; the fault hot_cascode_bias rebuilds the drawn core
and runs the model bench at three corners, which is most of the 107 s more
in the faults group. All ngspice runs of the spec group took 5,469 s. No
whole-circuit run was added, and the wall time grew by 79 s.

The same check on commit 6157262, which changed only how the Tcl scripts
read the transfer table and pair trips with crossings, was run in a fresh
clone with the shared documents beside it, an empty HOME and ``taskset -c
0,1``. It exited 0 in 3,601 s (60.0 minutes), with the spec group at
3,350 s and the faults group at 215 s, and its values.csv is identical to
that of the run on cddb0f6, with the same verdicts. Nothing else ran on the
machine then; why it took 435 s longer was not traced.

7. Where the iterations go
==========================

These runs were started by hand with ngspice on copies of the decks that
``signoff sim`` wrote for the stand-in conversion, on this machine with 8 to
14 runs sharing its 8 cores, so their CPU seconds are up to 2.6 times those
of a lightly loaded machine (the same tt, +2 % conversion took 718 s in the
CI run of commit 4f2b441 and 1,848 s here, in the same 375,269 iterations).
Iterations and timepoints do not depend on the load, and the comparisons
below use them.

On the first 200 us of the tt, +2 % conversion (reset, start and the first
25 intervals), with the decks' setting of the time (gear, reltol 1e-3, xtrtol
7, 50 ns step limit):

- Evaluating the devices takes 91 % of the analysis time (matrix load 149 s
  of 164 s in a 100 us run), factoring 5 % and solving 1.4 %. A sparse
  solver of another kind would save little; only fewer iterations do.
- 11,985 accepted and 4,045 rejected timepoints, 80,096 iterations. The step
  limit alone would give 4,000 timepoints. The other two thirds follow the
  switching events of the control lines: each sequencer output edge is
  followed by two or three clusters of sharp edges (the buffer and shifter at
  once, the non-overlap driver's delayed side about 100 ns later), each of
  which takes the step down to about 40 ps and back up over 25 to 35 steps.
  Counted from the saved control lines, a DOWN and S edge together cost 116
  timepoints beyond the step limit's, an S edge alone 87, DOWN with UP 72, UP
  alone 46 and an OUT edge 31.
- The rejected timepoints are truncation-error rejections, not Newton
  failures: itl4 = 30 and itl4 = 100 gave the same 80,096 iterations.
- Trapezoidal integration took 41,649 iterations (7,792 accepted, 1,345
  rejected), but it stopped again with 'timestep too small' at ss_cold, -2 %,
  at 52.1 us (athbridge failures, section 3.6), so it is not used.
- The truncation-error tolerance of a node is reltol times the larger of its
  charge and chgtol (1e-14 C by default), times trtol. The small nodes of the
  logic cells, the shifters' latches and the non-overlap drivers carry a few
  fC, so chgtol sets their tolerance, while the nodes whose charge forms the
  conversion (the sampling capacitors, X, VG, Cint, the bus and the bridge
  lines with their cable) carry pC to hundreds of pC and are held to reltol
  of their charge. Raising chgtol to 1e-13 C cut the iterations to 51,810,
  and to 1e-12 C to 29,610 (5,633 accepted, 606 rejected).
- The same change over whole conversions (gear, reltol 1e-3, xtrtol 7,
  50 ns, chgtol 1e-12 C) took 108,261 to 149,417 iterations at tt, ss_cold
  and ff_hot, both ends (section 8), against 370,769 to 441,690 with the
  default chgtol in the CI run of commit 4f2b441 (section 1). That is the
  setting of the decks now, in benches/setting.sp. No block was changed for
  it.

The other settings tried on whole conversions (stand-in: derived HV cards,
extracted core), each by ``signoff sim`` on a copy of the tree with the
options line of the decks edited (iterations from
rusage, CPU from the shell's times with 8 to 10 runs sharing the 8 cores; M3
errors in ppm FS, read from the integrator ramp and from OUT's edges):

.. list-table::
   :header-rows: 1

   * - setting (gear, 50 ns unless named)
     - corner, imbalance
     - iterations
     - CPU (s)
     - M3 error, ramp / OUT
   * - reltol 1e-4, chgtol 1e-12
     - tt, -2 % and +2 %
     - 315,998 and 301,068
     - 661 and 631
     - 321.9 / 1,167.0 and 51.8 / 523.4
   * - reltol 1e-4, chgtol 1e-11
     - ff_hot, -2 %
     - 163,726
     - 283
     - 10.9 / 688.2
   * - reltol 1e-3, chgtol 1e-12, xtrtol 1
     - ff_hot, -2 %
     - 260,280
     - 458
     - 488.8 / 2,576.7
   * - reltol 1e-3, chgtol 1e-12, 1 nF probe on an ideal copy of CMP_I
     - ff_hot, -2 %
     - 181,170
     - 388
     - 7.3 / 1,855.9
   * - reltol 1e-4, chgtol 1e-11, the same probe
     - ff_hot, -2 %
     - 238,836
     - 505
     - 8.2 / 358.8
   * - reltol 1e-3, chgtol 1e-12, probes on N1, O2 and CMP_A
     - tt, -2 % and +2 %
     - 213,998 and 199,923
     - 461 and 430
     - 7.9 / 375.6 and 4.5 / 56.0
   * - reltol 1e-4, chgtol 1e-12, the same probes
     - tt, -2 % and +2 %
     - 477,619 and 461,942
     - 977 and 932
     - 40.9 / 1,442.0 and 41.1 / 1,236.6

None keeps the OUT reading near the reference's, and the settings that
tighten only reltol or add probes cost more without helping it. The cause is
in the comparator's trips (section 8).

8. The settings record
======================

``make settings`` runs the stand-in conversion (derived HV cards, extracted
core) at tt, ss_cold and ff_hot, both ends, on the decks' setting and on a
reference (gear, reltol 1e-4, the
default chgtol of 1e-14 C, 50 ns step limit, given to benches/standin.tcl as
-option and -param lines after the deck's own), and tcl/settings.tcl compares
the two. For this record the reference's six runs were made by what was
then the first line of ``make settings`` (the bench standin_conversion with
the model and the sequencer's windows left out, the same run as the bench
standin_record that the target uses now), six at once with up to four other
runs beside them on the 8 cores, and the decks' six by ``signoff sim`` of
the same bench on a copy of the tree whose decks held the same options line
inline rather than through benches/setting.sp. tcl/settings.tcl ran the post script again on
every run's saved waveforms, so both sides were read by the same script.
CPU is from the shell's times of each run, under that load.

.. list-table::
   :header-rows: 1

   * - corner, imbalance
     - decks' setting: M3 error, ramp / OUT (ppm FS)
     - reference: ramp / OUT
     - difference of M3, ramp / OUT
     - iterations, decks' / reference
     - CPU (s), decks' / reference
   * - tt, -2 %
     - 6.6 / 355.7
     - 0.4 / 0.8
     - 6.3 / 354.8
     - 148,829 / 780,398
     - 267 / 1,492
   * - tt, +2 %
     - 3.9 / 977.3
     - 2.0 / 0.4
     - 5.9 / 977.0
     - 139,288 / 736,793
     - 256 / 1,409
   * - ss_cold, -2 %
     - 1.1 / 584.0
     - 3.7 / 5.1
     - 2.5 / 589.1
     - 113,852 / 722,635
     - 264 / 1,807
   * - ss_cold, +2 %
     - 5.6 / 390.1
     - 6.9 / 277.8
     - 1.3 / 112.3
     - 108,261 / 675,840
     - 256 / 1,670
   * - ff_hot, -2 %
     - 6.8 / 593.4
     - 1.3 / 3.1
     - 8.1 / 590.3
     - 149,417 / 788,338
     - 270 / 1,504
   * - ff_hot, +2 %
     - 0.3 / 406.5
     - 1.1 / 2.4
     - 0.8 / 408.8
     - 142,899 / 743,181
     - 261 / 1,399

The main figure, M3 read from the integrator ramp, lies within 8.1 ppm FS of
the reference's at every point, inside the 30 ppm FS asked, at about a fifth
of the reference's iterations. M3 read from OUT's edges does not: it lies
355 to 977 ppm FS from the ideal on the decks' setting, and the reference's
own OUT reading at ss_cold, +2 % is 277.8 ppm FS where its ramp reads 6.9.

The trip-timing bench (benches/trip_timing.sp, ``make trips``) shows why. It
runs the comparator's schematic on the derived HV cards, with its output
load and the pin receiver of the top level on twelve falls of VINT through VTH at 85 mV/us, each crossing 7.3 ns
later against the steps than the one before, and prints the delay from VINT
crossing VTH to CMP_I crossing VDDD/2. The run of ``make trips`` on the
decks of commit fb651f3 gave:

.. list-table::
   :header-rows: 1

   * - setting
     - corner
     - median delay (ns)
     - spread (ns)
     - trips more than 5 ns early
     - iterations
   * - decks' (reltol 1e-3, chgtol 1e-12, 50 ns)
     - tt, ss_cold, ff_hot
     - 10.8, 18.1, 15.5
     - 46.9, 61.4, 42.7
     - 5, 5, 5
     - 4,033, 2,571, 3,548
   * - reference (reltol 1e-4, default chgtol, 50 ns)
     - tt, ss_cold, ff_hot
     - 28.11, 29.83, 22.86
     - 0.13, 44.85, 0.14
     - 0, 2, 0
     - 16,335, 14,332, 17,406
   * - reference at a 20 ns step limit
     - tt, ss_cold, ff_hot
     - 28.12, 29.84, 22.78
     - 0.09, 0.39, 26.21
     - 0, 0, 5
     - 17,161, 15,303, 15,478

With the comparator converged, its delay is the same at every fall to
0.1 ns. The early trips come up to 49 ns before it, within the 59 ns that
VINT takes to cross the comparator's 5 mV hysteresis band: within the band the
circuit has two solutions, and on a step of tens of ns Newton can settle on
the tripped one. At tt the bench gave 36 to 47 ns of spread at reltol 1e-3
and 3e-4 with chgtol 1e-14, 3e-14 or 1e-13, and at reltol 1e-4 with 3e-14 or
1e-13; only reltol 1e-4 with the default chgtol gave 0.13 ns there, and that
setting too takes trips early at ss_cold. Probes of 1 nF on ideal copies of
N1, N2, O2, H, TAIL, IB, CMP_A, CMP_I and the buffer's inner node left 5 or 6
trips of 12 early at reltol 1e-3 and 1e-4. On a hand-run copy of the bench,
abstol 1e-14, vntol 1e-8, reltol 1e-5 and trapezoidal integration (each at
chgtol 1e-12) left the spread at 42 to 55 ns, and step limits of 20, 10 and 5 ns at reltol 1e-4 and
chgtol 1e-12 cut it to 17, 11 and 7 ns, with the delays still short.

An early trip inside a phase leaves VINT higher by the charge not yet
integrated, and the next interval is longer by as much, so the phase time
stays. An early trip that ends a phase moves that OUT edge by its whole
error, and M3 from OUT's edges carries it. The ramp reading takes each phase
boundary where VINT fell through a level 5 mV above its median trip level,
which does not depend on when the trip came. It is therefore kept as the
main figure on the decks' setting, and the OUT reading is printed beside it
(m3_out_error_ppm): the difference of the two is the simulator's here, not
the circuit's, and making the simulated trip follow the circuit is open.

One more trial shows that the OUT reading follows once the steps are short
where the trips happen. On a copy of the tree, the decks' setting was kept
and an XSPICE square-wave source whose frequency follows an ideal copy of
VINT - VTH was added to the whole-circuit deck (stand-in, extracted core),
driving a resistor only: at
200 MHz (a corner every 2.5 ns) while VINT lies within -7 to +9 mV of VTH,
falling to 1 kHz outside -10 to +12 mV. Its corners are breakpoints, so the
step stays at 2.5 ns or less through the hysteresis band and the trip. At
tt it read (tcl/settings.tcl against the same reference):

.. list-table::
   :header-rows: 1

   * - imbalance
     - M3 error, ramp / OUT (ppm FS)
     - difference from the reference, ramp / OUT
     - iterations
     - CPU (s)
   * - -2 %
     - 6.9 / 5.7
     - 6.6 / 6.5
     - 318,170
     - 545
   * - +2 %
     - 5.0 / 4.0
     - 7.0 / 4.5
     - 300,505
     - 516

The OUT reading then agrees with the reference within 7 ppm FS, at about
twice the iterations of the decks' setting and over the 6 CPU minutes asked
at tt (two runs on four cores, beside a CI run on two others). The band is
set in volts around VTH, so a comparator offset of a few mV in a mismatch
sample would move the trip out of it. It was run at tt only and is not in
the decks; it is a lead for making the main figure the OUT reading, which
stays open (athbridge failures, section 3.11).

8.1 The settings record on OUT
------------------------------

With the fine steps through the phase-ending trips and M3 read from OUT,
the record was made again on the decks of commit e40448c, the first frame
after a start from the park. The reference is the decks' deck with reltol
1e-4, the default chgtol of 1e-14 C and the fine steps at every trip
(``-param every_trip=1``), so its steps are 0.35 ns or less through every
trip. Its six runs were made by the first line of ``make settings`` by
hand, held to six cores with taskset while a CI run held the other two and
the soak's runs shared the six at low priority for part of the time; the
decks' six by the second line, six at once on the same six cores. Both
were read by ``tclsh tcl/settings.tcl build/records/settings tt ss_cold
ff_hot``.

.. list-table::
   :header-rows: 1

   * - corner, imbalance
     - decks' setting: M3 error, OUT / ramp (ppm FS)
     - reference: OUT / ramp
     - difference of M3, OUT / ramp
     - CPU (s), decks' / reference
   * - tt, -2 %
     - 5.0 / 2.1
     - 1.7 / 1.0
     - 6.6 / 1.1
     - 317 / 2,293
   * - tt, +2 %
     - 6.7 / 2.0
     - 0.1 / 0.3
     - 6.6 / 1.6
     - 325 / 2,352
   * - ss_cold, -2 %
     - 6.6 / 1.7
     - 5.3 / 5.2
     - 11.9 / 7.0
     - 403 / 3,098
   * - ss_cold, +2 %
     - 4.5 / 4.4
     - 6.1 / 6.7
     - 1.6 / 2.3
     - 382 / 3,146
   * - ff_hot, -2 %
     - 0.6 / 5.3
     - 0.9 / 0.2
     - 1.4 / 5.5
     - 336 / 2,106
   * - ff_hot, +2 %
     - 3.6 / 1.9
     - 3.5 / 3.6
     - 7.1 / 5.5
     - 322 / 2,135

The OUT reading of the decks' setting lies within 11.9 ppm FS of the
reference's at every point, inside the 20 ppm FS asked, and the ramp
reading within 7.0, inside 30. On the reference the two readings agree
within 1.6 ppm FS, where the reference of section 8 read 277.8 ppm FS from
OUT at ss_cold, +2 %. One conversion on the decks' setting took 5.3 to 5.6
CPU minutes at tt and ff_hot and 6.4 to 6.7 at ss_cold with six runs on six
cores, inside the 6 and 8 minutes asked.

9. The soak
===========

``make soak`` runs the stand-in conversion (derived HV cards, extracted
core, the decks' setting with the fine steps through the phase-ending
trips) once at each of 13 points off the tuned ones: all three processes,
VDDA 3.0 to 3.6 V, -40 to 105 C, the clock and IREF 5 to 10 % off in
either direction and leads of 10 to 50 Ohm, with passives at their slow or
fast corner at four points (benches/soak.toml and SOAK_POINTS in the
Makefile). soak_04 and soak_13 are the fast, cold, high-supply point of
design review finding 23 with the clock and IREF 10 % off in opposite and
in the same directions. tcl/soak.tcl tables the runs and fails unless every
one runs through and decodes. The record was made on commit e40448c, six
runs at a time on six cores with other runs beside them, so the CPU
seconds are those of a loaded machine.

.. list-table::
   :header-rows: 1

   * - point
     - process, VDDA, temperature
     - imbalance, clock, IREF, lead
     - M3 error, OUT / ramp (ppm FS)
     - CPU (s), iterations
   * - soak_01
     - tt, 3.15 V, 0 C
     - +1.3 %, +10 %, -10 %, 30 Ohm
     - 16.64 / 12.29
     - 330, 130,725
   * - soak_02
     - ss, 3.45 V, 85 C
     - -1.7 %, -10 %, +10 %, 50 Ohm
     - 2.45 / 2.95
     - 418, 168,589
   * - soak_03
     - ff, 3.0 V, -20 C
     - +0.5 %, +10 %, +10 %, 20 Ohm
     - 4.54 / 2.01
     - 362, 141,948
   * - soak_04
     - ff, 3.6 V, -40 C
     - +2 %, -10 %, -10 %, 10 Ohm
     - 0.63 / 1.54
     - 478, 164,157
   * - soak_05
     - ss, 3.0 V, -40 C, slow passives
     - +1.9 %, -10 %, -10 %, 50 Ohm
     - 8.46 / 0.97
     - 517, 162,762
   * - soak_06
     - tt, 3.6 V, 105 C
     - -1.1 %, +10 %, -10 %, 10 Ohm
     - 4.06 / 7.27
     - 418, 167,641
   * - soak_07
     - ss, 3.3 V, 50 C, fast passives
     - +0.7 %, +5 %, +5 %, 40 Ohm
     - 6.75 / 4.92
     - 316, 129,312
   * - soak_08
     - ff, 3.3 V, 105 C, slow passives
     - -0.4 %, -5 %, -5 %, 25 Ohm
     - 0.57 / 1.60
     - 355, 144,673
   * - soak_09
     - tt, 3.0 V, -40 C
     - -1.9 %, -10 %, +10 %, 50 Ohm
     - 29.48 / 10.55
     - 422, 143,386
   * - soak_10
     - ss, 3.6 V, 105 C
     - +1.5 %, +10 %, +10 %, 15 Ohm
     - 19.05 / 22.32
     - 333, 146,613
   * - soak_11
     - ff, 3.15 V, 60 C, fast passives
     - -0.9 %, +10 %, -10 %, 50 Ohm
     - 0.19 / 5.36
     - 316, 141,215
   * - soak_12
     - tt, 3.45 V, 25 C
     - +0.1 %, -10 %, -10 %, 35 Ohm
     - 7.49 / 4.81
     - 372, 164,885
   * - soak_13
     - ff, 3.6 V, -40 C
     - +2 %, +10 %, +10 %, 10 Ohm
     - 2.06 / 1.61
     - 413, 154,275

Every point ran through and decoded, with no frame error, and the worst
figure read from OUT is 29.5 ppm FS (soak_09), inside the specification's
500 ppm FS. No setting was changed for the soak: the decks' setting is the
one of the CI run, and no point stopped, so no other setting was needed.

10. CI of the start and the OUT reading
=======================================

``.ci/run`` on commit c34d596, in a fresh clone beside a copy of the
shared documents with an empty HOME and ``taskset -c 0,1``, exited 2 after
5,528 s (92.1 minutes): the model's block deck stopped at ss_cold and one
mismatch sample's trips lay outside the post script's pairing (athbridge
failures, sections 3.17 and 3.18), and the faults group took 860 s
(section 5.4.1 there). After those fixes, ``.ci/run`` on commit d356067 in
a fresh clone beside a copy of the shared documents, with an empty HOME, on
all 8 cores, exited 0 in 1,876 s: SIGNOFF OPEN athbridge, with only the six
'tool:' rows and the fault strong_iint_mirror open, and SIGNOFF PASS core.
From OUT, the stand-in read 1.36 to 4.98 ppm FS at the three corners, 0.13
to 10.09 over the ten mismatch samples, 2.25 to 6.59 after a start by EN,
and 0.937 mW at tt; the lowest VINT was 0.211 V after a start by RST_N and
0.094 V after a start by EN. The two-core run of commit d356067 was not
made, so its wall time on two cores is not known.

``.ci/run`` on commit b73532d, in a fresh clone with nothing beside it (so
signoff's lock check was not applicable) and an empty HOME, held with
``taskset -c 0,1``, exited 0 in 8,762 s (146.0 minutes): 8,215 s in the
spec group of athbridge, 480 s in its faults group and under two minutes for
the core. The records of README section 5 ran on cores 2 to 7 for all but
about 40 minutes of it. The stand-in conversions took 547 to 569 s of CPU
each while nothing else ran and 595 to 693 s beside the records, and all
ngspice runs of the spec group took 15,502 s, which alone is 129 minutes on
two cores. The run ended SIGNOFF OPEN athbridge, with the six 'tool:' rows
and strong_iint_mirror open, and SIGNOFF PASS core; 142 Tcl cases and 15
sequencer cases passed. Every figure that the run of commit d356067 gave
above is the same here. On this machine a stand-in conversion takes about
550 CPU s, against the 300 s of the budget in section 6.2, so the spec
group does not fit 110 minutes on two cores.

``.ci/run`` on commit 261a0e3, in a fresh clone with nothing beside it and
an empty HOME, held with ``taskset -c 0,1``, exited 0 in 6,018 s (100.3
minutes): 5,667 s in the spec group of athbridge, 304 s in its faults
group and about a minute for the core. ``make settings`` ran on cores 2 to
7 for the first 46 minutes of it, and nothing else ran after that. The
stand-in conversions took 338 to 523 s of CPU each, and all ngspice runs
of the spec group took 8,874 s. The run ended SIGNOFF OPEN athbridge, with
the six 'tool:' rows and strong_iint_mirror open, and SIGNOFF PASS core;
142 Tcl cases and 15 sequencer cases passed. Its figures are those of
README section 2 and athbridge datasheet, section 4. The run of commit
ad550cf, the same circuit with the sequencer testbench's front-end
parameters from before their regeneration, gave the same figures in every
run folder of the spec group, in the core's rows and in every fault, in
5,136 s, with the records of README section 5 on cores 2 to 7 throughout;
its stand-in conversions took 273 to 498 s of CPU and its ngspice runs
7,525 s. Both runs fitted 110 minutes on two cores, where the run of commit
b73532d took 146.0: the CPU time of the same decks has differed by a factor
of two between runs here, so the margin to 110 minutes is not assured.
