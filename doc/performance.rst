.. ---------------------------------------------------------------------------
.. performance.rst  CPU time of the long runs and of CI
.. ---------------------------------------------------------------------------

=====================
athbridge performance
=====================

1. Reduced conversion
=====================

A reduced conversion simulates the whole circuit for about 1 ms: reset, the
start near the steady state and the first three phases of 32 intervals each.
The netlist holds 437 MOS devices (315 sg13_hv, 122 sg13_lv in the kit's
standard cells), 10 rppd and 17 cap_cmim, which gives 2,906 circuit
equations. All figures below were measured on one core of this machine
(Xeon at 2.0 GHz) with ngspice 45, one thread a run.

The budget is 10 minutes for one reduced conversion. No setting has yet
carried the whole circuit through a complete frame (section 2), so there is
no full-run figure. The rates seen on partial runs are given in the table
below, which is introduced by the runs that made them.

.. list-table::
   :header-rows: 1

   * - setting
     - simulated
     - CPU
     - rate, scaled to a 900 us frame
   * - gear, 50 ns step limit, reltol 1e-3, xtrtol 7 (the decks)
     - 251 us
     - 415 s
     - about 25 minutes, 2.5 times the budget
   * - trapezoidal, 200 ns step limit, reltol 1e-3, xtrtol 7
     - 629 us
     - 381 s
     - about 9 minutes, within the budget
   * - gear, 20 ns step limit, 20 us probe
     - 20 us
     - 64 s
     - 4.4 iterations a timepoint, 5.7 ms an iteration

One iteration costs about 13 us a MOS device, where the tool notes measured
about 5 us on a chain of HV inverters. Device evaluation takes 85 % of the
time (matrix load 50.7 s of 59.2 s in the probe).

2. Settings tried
=================

The table lists the simulator settings that were tried on the whole circuit
at tt, imbalance +2 %, and what each gave. Runs are named by their settings.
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

3. CI
=====

`.ci/run` was run once in a fresh clone of the final tree beside a copy of
the shared folder, on 8 cores. It took 1,053 s of wall time and ended
SIGNOFF OPEN. Every conversion and power run stopped with 'timestep too
small' before its frame ended, which keeps the CI time short. The table
gives where each run stopped, as a record for the next attempt.

.. list-table::
   :header-rows: 1

   * - run
     - stopped at
   * - conversion tt, -2 % and +2 %
     - 84.6 us and 52.9 us
   * - conversion ss_cold, -2 % and +2 %
     - 540.1 us and 609.6 us
   * - conversion ff_hot, -2 % and +2 %
     - 249.4 us and 136.0 us
   * - conversion tt, +2 %, mismatch samples 1 to 10
     - 338.7, 199.6, 13.2, 74.2, 88.6, 18.9, 99.0, 10.5, 523.9 and 33.9 us
   * - power tt
     - 52.9 us

Had every run completed a frame at the rate of the partial runs (about 25
minutes), the 17 long runs would take about 75 minutes on 8 cores, against
the 60 minutes planned and the 120 minutes that CI allows.
