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
     - four Ci of two anti-parallel cap_cmim halves, and a ballast on X
     - 2 x 2.5 pF each, ballast 2 x 1.25 pF to VSS
   * - cap_switches
     - upper and lower node selection, common UP and DOWN gates, S1, S2
     - S1 NMOS 8/0.45 um, S2 4/0.45 um, VSS selections 0.5/2 um
   * - ota (in integrator)
     - folded cascode, PMOS input pair at VCM, wide-swing PMOS mirror
     - 163 uA at tt, tail 80 uA
   * - integrator
     - the OTA, Cint as two anti-parallel 8 pF cap_cmim, 1 pF on VINT
     - Cint 16 pF
   * - park_switch (in the drawn core)
     - T-switch across Cint: VG to M and M to VINT on PARK, M to a
       filtered tap of VCM on PARKB
     - three NMOS 0.3/0.45 um; tap 19 kOhm rppd and 1 pF; 2.8 fA into VG
       released at ff_hot, 6.7 aF from PARK to VG (extracted core,
       signoff/core.toml benches park_leak and core_coupling)
   * - iint_mirror
     - stacked-diode cascoded PMOS mirror, 8:1
     - about 1.3 uA into VG
   * - comparator
     - PMOS pair with mirror load, NMOS second stage, switched hysteresis, HV inverter on VDDD
     - 20.7 uA from VDDA
   * - bias
     - IREF diode and 1:1 NMOS sinks, passive VCM and VTH string off VDDA, power-down by ENA
     - sinks 10 uA, string 10 uA
   * - level_shifter (18 lines)
     - sg13g2_inv_1 on VDDD, HV pull-downs driven at the source with their
       gates at VDDD, cross-coupled HV PMOS
     - pull-downs 6/0.45 um, loads 0.5/1 um
   * - nonoverlap
     - per side, turn-on delayed through a long-channel RC, turn-off direct
     - dead time 25 ns

2. Block benches
================

The figures below come from the schematic, in the runs named, except the
last row. The comparator figures were read from `signoff sim
signoff/athbridge.toml comparator --corner C`, the level shifter's and the
integrator's from the CI run of `signoff run signoff/athbridge.toml`, in which
the integrator bench carries the wiring loads of the extracted core and the
ballast on X. The last row is the core_loop bench of `signoff run
signoff/core.toml` in the same CI run, on the extracted core. With S2 closed,
the phase margin rose by about 15 degrees with the changes to cap_switches
(athbridge failures, section 1.7).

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
   * - level shifter rise, fall delay with eight TG gates and 45 fF (ns)
     - 3.81, 1.16
     - 6.21, 2.52
     - 3.22, 0.84
   * - level shifter outputs beyond the rails, worst of three loads (mV)
     - 6.2
     - 4.3
     - 7.6
   * - integrator loop gain, S2 open: DC gain (dB), unity gain (MHz)
     - 75.9, 54.1
     - 76.7, 56.1
     - 74.9, 51.0
   * - integrator phase margin, S2 closed, S2 open (deg)
     - 123.4, 78.7
     - 126.2, 78.8
     - 122.4, 78.4
   * - integrator phase margin on the extracted core, worse case (deg)
     - 75.7
     - 76.0
     - 75.1

The level shifter also switches at ss_cold with VDDA raised to 3.6 V (rise
7.7 ns, fall 3.8 ns, `--corner ss_cold --at vdd=3.6`). With the passive VCM and VTH string the threshold
follows VDDA, from 1.08 V at ss_cold to 1.30 V at ff_hot. The delay spread
at tt and ss_cold comes from the bench's 5 ns step limit together with the
bulk-resistor network of the kit's HV cards. The same bench on the derived
cards of the stand-in gives 1 ps at tt.

3. Interval sequence
====================

The interval sequence of rtl/sequencer.sv is given in athbridge datasheet,
section 6. DOWN opens a clock before the selection moves, and UP closes with
it, so every left plate floats while the selection moves and X is never
kicked below VSS by a plate that follows its lower node (athbridge failures,
section 1.7).
