.. ---------------------------------------------------------------------------
.. crossings.rst  block benches at the corner crossings
.. ---------------------------------------------------------------------------

=====================
athbridge crossings
=====================

1. Corners
==========

The crossings place the process, the supply, the temperature and the passive
corners against each other beyond the three corners of the sign-off. They
are defined in benches/crossings.toml, which includes the project's
configuration, and ``make crossings`` runs each block's shortest bench there,
one corner a call. They are run outside CI, and each run leaves its figures
in build/records/crossings. The table gives the four crossings.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - crossing
     - MOS
     - VDDA (V)
     - VDDD (V)
     - temperature (C)
     - res
     - cap
   * - slow_cold_low
     - ss
     - 3.0
     - 1.08
     - -40
     - typical
     - typical
   * - fast_hot_low
     - ff
     - 3.0
     - 1.08
     - 105
     - typical
     - typical
   * - slow_mos_fast_passives
     - ss
     - 3.3
     - 1.2
     - 27
     - bcs
     - bcs
   * - fast_mos_slow_passives
     - ff
     - 3.3
     - 1.2
     - 27
     - wcs
     - wcs

2. Block benches
================

The block benches run on the kit's cards and on the schematic of the blocks
they hold, with the wiring loads of the extracted core. The table gives the
figure that each one's row holds, and the comparator's delay and hysteresis,
which no row holds.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure (limit)
     - slow_cold_low
     - fast_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - integrator phase margin (>= 55 deg)
     - 78.1
     - 79.2
     - 78.0
     - 79.3
   * - OTA current (uA)
     - 158.6
     - 166.4
     - 162.8
     - 164.1
   * - comparator delay (ns)
     - 29.6
     - 19.9
     - 29.8
     - 23.5
   * - comparator hysteresis (mV)
     - 4.58
     - 4.68
     - 4.95
     - 4.58
   * - level shifter beyond the rails (<= 50 mV)
     - 4.3
     - 6.0
     - 5.8
     - 7.5
   * - noise referred to Vout, estimate from .noise (<= 2 uV rms)
     - 1.00
     - 1.27
     - 1.16
     - 1.11

Every block works at every crossing and meets its row.

3. Whole-circuit conversion
===========================

The stand-in conversion (derived HV cards, the extracted core, imbalance
-2 % and +2 %) is the shortest bench of the divider, the tap matrix, the
sampling capacitors and their switches. The table gives its figures at each
crossing on the decks' setting of benches/setting.sp (gear, reltol 1e-3,
chgtol 1e-12 C, 50 ns step limit), from the run of ``make crossings`` on
commit a799118 (the bench standin_record, the same run as the stand-in
conversion without the model and the sequencer's windows). The M3 error is
the main figure, read from the integrator ramp; the reading from OUT's
edges is given beside it (athbridge failures, section 3.11).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure (limit)
     - slow_cold_low
     - fast_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - M3 error, -2 % (<= 500 ppm FS), ramp / OUT
     - 4.3 / 760.7
     - 5.0 / 1,482.4
     - 13.1 / 1,327.7
     - 0.0 / 685.9
   * - M3 error, +2 % (<= 500 ppm FS), ramp / OUT
     - 3.1 / 259.3
     - 9.9 / 1,408.1
     - 17.2 / 868.6
     - 5.3 / 779.1
   * - frame errors (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - lowest X (>= -0.1 V)
     - -0.018
     - -0.022
     - -0.020
     - -0.024
   * - lowest VG (>= 0.1 V)
     - 0.145
     - 0.180
     - 0.183
     - 0.156

All eight runs completed. On the earlier setting (the default chgtol) three
of the eight stopped with 'timestep too small' at reltol 1e-3, each with the
step falling to 6.25e-20 s at a node inside one of the kit's sg13g2_buf_1
cells that drive the level shifters, and completed when made again with
reltol 1e-4; they then read 2.8, 3.7 and 3.1 ppm FS. The stop is the
simulator's runaway Newton iterate of the Tool and kit notes, section 5,
which the derived cards make rare but not impossible (athbridge failures,
section 3.8), and a changed setting only moves such a stop, so eight runs
that complete are a record of the circuit at these crossings, not a proof
that the setting cannot stop. Every run meets every row on its main figure,
and the largest M3 error is 17.2 ppm FS.

4. The rest of the cube
=======================

The main corners and the four crossings above leave five combinations of
MOS corner (ss, ff), temperature (-40 C, 105 C) and VDDA (3.0 V, 3.6 V)
untaken. benches/crossings.toml holds them as the corners below, with
typical passives and VDDD at the same end of its range as VDDA.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12

   * - crossing
     - MOS
     - VDDA (V)
     - VDDD (V)
     - temperature (C)
   * - slow_cold_high
     - ss
     - 3.6
     - 1.32
     - -40
   * - slow_hot_low
     - ss
     - 3.0
     - 1.08
     - 105
   * - slow_hot_high
     - ss
     - 3.6
     - 1.32
     - 105
   * - fast_cold_low
     - ff
     - 3.0
     - 1.08
     - -40
   * - fast_cold_high
     - ff
     - 3.6
     - 1.32
     - -40

The next table gives the block benches there, run as in section 2.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - figure (limit)
     - slow_cold_high
     - slow_hot_low
     - slow_hot_high
     - fast_cold_low
     - fast_cold_high
   * - integrator phase margin (>= 55 deg)
     - 78.1
     - 79.3
     - 79.3
     - 77.9
     - 77.9
   * - OTA current (uA)
     - 159.8
     - 165.4
     - 166.4
     - 159.9
     - 161.4
   * - comparator delay (ns)
     - 27.8
     - 30.4
     - 27.9
     - 23.6
     - 24.1
   * - comparator hysteresis (mV)
     - 4.51
     - 5.38
     - 5.30
     - 4.22
     - 4.19
   * - level shifter beyond the rails (<= 50 mV)
     - 7.1
     - 4.7
     - 6.9
     - 6.0
     - 8.9
   * - noise referred to Vout, estimate from .noise (<= 2 uV rms)
     - 1.00
     - 1.28
     - 1.29
     - 0.99
     - 1.00

The stand-in conversion there, as in section 3, is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - figure (limit)
     - slow_cold_high
     - slow_hot_low
     - slow_hot_high
     - fast_cold_low
     - fast_cold_high
   * - M3 error, -2 % (<= 500 ppm FS), ramp / OUT
     - 4.7 / 2,193.2
     - 1.9 / 706.9
     - 8.9 / 657.4
     - 4.1 / 591.3
     - 1.8 / 1,296.0
   * - M3 error, +2 % (<= 500 ppm FS), ramp / OUT
     - 1.0 / 353.6
     - 17.4 / 630.1
     - 9.0 / 215.9
     - 0.9 / 615.8
     - 1.3 / 264.4
   * - frame errors (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - lowest X (>= -0.1 V)
     - -0.023
     - -0.020
     - -0.024
     - -0.022
     - -0.028
   * - lowest VG (>= 0.1 V)
     - 0.149
     - 0.203
     - 0.173
     - 0.127
     - 0.138
   * - Vint range (V)
     - 0.87 to 2.08
     - 0.82 to 1.72
     - 0.89 to 2.07
     - 0.72 to 1.73
     - 0.87 to 2.10

All ten runs completed, every block meets its row, and the largest M3 error
of the main figure is 17.4 ppm FS (slow_hot_low, +2 %), inside the margin of
100 ppm FS that the design keeps at every corner and crossing. The readings
from OUT's edges miss the limit at every one of these crossings, up to
2,193 ppm FS; they carry the simulator's early trips of athbridge failures,
section 3.11, and gate nothing.

5. Runs
=======

The block benches were run with ``signoff sim benches/crossings.toml BENCH
--corner CROSSING --samples 0``, the conversions with ``--at
imbalance=-0.02,0.02`` as in ``make crossings``. The whole of ``make
crossings`` was run again on commit a799118, after the decks' setting
changed; it gave the integrator's phase margins and the comparator's delays
and hysteresis of section 2 again to the digits shown (the level-shifter
and noise figures of that run were not compared), and the conversions of
section 3. The block decks are the same in the commit whose CI run is given
in athbridge performance, section 6. The five corners of section 4 were run
on the decks of commit ec1b20f with ``signoff sim benches/crossings.toml
BENCH --corner CROSSING --samples 0`` for each block bench and
``signoff sim benches/crossings.toml standin_record --corner CROSSING
--samples 0 --at imbalance=X`` for each end, three conversions at a time;
``make crossings`` now runs all nine crossings.
