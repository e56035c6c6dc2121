.. ---------------------------------------------------------------------------
.. blocks.rst  block figures of the schematic first cut
.. ---------------------------------------------------------------------------

=====================
athbridge block data
=====================

1. Blocks
=========

Each block is one subcircuit in spice/. The table gives the contents and the
main sizes of the first cut.

.. list-table::
   :header-rows: 1

   * - block
     - contents
     - main values
   * - divider
     - eight rppd segments from VDDA to VSS, taps T2 to T8
     - 6 kOhm each, 69 uA at 3.3 V
   * - tap_matrix
     - 18 HV transmission gates onto bus A and bus B
     - NMOS 2/0.45 um, PMOS 4/0.4 um
   * - sampling_caps
     - four Ci of two anti-parallel cap_cmim halves
     - 2 x 2.5 pF each
   * - cap_switches
     - upper and lower node selection, common UP and DOWN gates, S1, S2
     - S1 and S2 NMOS 4/0.45 um
   * - ota (in integrator)
     - folded cascode, PMOS input pair at VCM, wide-swing PMOS mirror
     - 163 uA at tt, tail 80 uA
   * - integrator
     - the OTA, Cint as two anti-parallel 8 pF cap_cmim, 1 pF on VINT
     - Cint 16 pF
   * - iint_mirror
     - stacked-diode cascoded PMOS mirror, 8:1
     - about 1.3 uA into VG
   * - comparator
     - PMOS pair with mirror load, NMOS second stage, switched hysteresis, HV inverter on VDDD
     - 20.7 uA from VDDA
   * - bias
     - IREF diode and 1:1 NMOS sinks, passive VCM and VTH string off VDDA, power-down by ENA
     - sinks 10 uA, string 10 uA
   * - level_shifter
     - sg13g2_inv_1 on VDDD, HV pull-downs, cross-coupled HV PMOS
     - pull-downs 6/0.45 um
   * - nonoverlap
     - per side, turn-on delayed through a long-channel RC, turn-off direct
     - dead time 25 ns

2. Block benches
================

The figures below come from the schematic, in the runs named. The comparator
figures were read from `signoff sim signoff/athbridge.toml comparator
--corner C`, the level shifter's from the same command with bench
level_shifter, and the integrator's from bench integrator.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - comparator trip delay on a 0.08 V/us ramp (ns)
     - 26.7
     - 29.6
     - 22.0
   * - comparator spread of that delay over four intervals (ps)
     - 1843
     - 760
     - 2
   * - comparator hysteresis (mV)
     - 4.76
     - 4.57
     - 4.63
   * - comparator VDDA current (uA)
     - 20.7
     - 20.6
     - 20.7
   * - level shifter rise, fall delay (ns)
     - 2.15, 0.54
     - 3.23, 1.14
     - 1.91, 0.38
   * - integrator loop gain, S2 open: DC gain (dB), unity gain (MHz)
     - 75.8, 47.9
     - 76.6, 50.2
     - 74.8, 44.9
   * - integrator phase margin, S2 closed, S2 open (deg)
     - 105.9, 80.0
     - 105.4, 80.0
     - 105.7, 79.8

The level shifter also switches at ss_cold with VDDA raised to 3.6 V (rise
3.58 ns, fall 1.56 ns). With the passive VCM and VTH string the threshold
follows VDDA, from 1.08 V at ss_cold to 1.30 V at ff_hot. The delay spread
at tt and ss_cold is set by the bench's 5 ns step limit rather than by the
comparator, and is not yet resolved.
