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
crossing, at the decks' reltol of 1e-3 unless marked.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure (limit)
     - slow_cold_low
     - fast_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - M3 error, -2 % (<= 500 ppm FS)
     - 2.8 at reltol 1e-4; stopped at 815.4 us at 1e-3
     - 8.9
     - 22.8
     - 3.7 at reltol 1e-4; stopped at 80.9 us at 1e-3
   * - M3 error, +2 % (<= 500 ppm FS)
     - 3.8
     - 18.2
     - 26.2
     - 3.1 at reltol 1e-4; stopped at 53.4 us at 1e-3
   * - frame errors (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - lowest X (>= -0.1 V)
     - -0.019
     - -0.022
     - -0.022
     - -0.024
   * - lowest VG (>= 0.1 V)
     - 0.137
     - 0.146
     - 0.150
     - 0.150

Three of the eight runs at reltol 1e-3 stopped with 'timestep too small'
before the frame ended, each with the step falling to 6.25e-20 s at a node
inside one of the kit's sg13g2_buf_1 cells that drive the level shifters.
The stop is the simulator's runaway Newton iterate of the Tool and kit
notes, section 5, which the derived cards make rare but not impossible
(athbridge failures, section 3.8). The three runs were made again with
reltol 1e-4 (``-D standin_extra="-option reltol=1e-4"``) and completed. A
changed setting only moves such a stop, so this is a record of the circuit
at those crossings and not a remedy for the simulator. Every run that
completed meets every row, and the largest M3 error is 26.2 ppm FS.

4. Runs
=======

The block benches were run with ``signoff sim benches/crossings.toml BENCH
--corner CROSSING --samples 0``, the conversions with ``--at
imbalance=-0.02,0.02`` as in ``make crossings``, on the tree whose CI run is
given in athbridge performance, section 6.
