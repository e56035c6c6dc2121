.. ---------------------------------------------------------------------------
.. porting.rst  porting note for the bridge interface on SG13G2
.. ---------------------------------------------------------------------------

=====================
athbridge porting note
=====================

1. Supply
=========

The published interface ran from a 5 V supply. athbridge runs its analog part
from VDDA at 3.0 to 3.6 V on sg13_hv MOS, and its sequencer from VDDD at 1.08
to 1.32 V on sg13g2_stdcell. Seventeen level shifters carry the control lines
up to VDDA. The reduced supply sets the virtual ground VG at VCM = 0.5 V, so X
swings from VSS to VCM in every interval and the offset packet C_X VCM keeps
every interval positive over the whole range.

2. Capacitor type
=================

Each sampling capacitor Ci is 5 pF of cap_cmim, made of two 2.5 pF halves
connected anti-parallel so that the odd-order voltage coefficient cancels.
The kit's cap_cmim model is linear and has no plate parasitics, so the
plate and wiring capacitance comes from the extracted core, and the benefit
of the pairing cannot be seen in simulation. Cint is 16 pF of cap_cmim, also
in an anti-parallel pair. X carries a ballast of 2.5 pF of cap_cmim to VSS,
which sets C_X near 23 pF. With X's wiring alone the share of S1's channel
charge left on X differs between the phases, and the M3 error of the
schematic without wiring loads reached 500 ppm FS at tt.

3. kT/C
=======

The sampled noise of one interval is kT C_X at S1 opening and about the same
again at S2 opening. Referred to Vout over one phase of N intervals it is
sqrt(2 k T C_X / (N (sum of Ci)^2)), which is 0.68 uV rms for C_X = 23 pF,
sum of Ci = 20 pF and N = 1024. The noise bench estimates kT/C, the OTA and
VCM together from .noise, since ngspice has no periodic noise analysis.

4. Settling budget
==================

The interval sequence takes 16 clocks of 250 ns. The table gives the windows
that the sequence leaves for each settling step.

.. list-table::
   :header-rows: 1

   * - step
     - window
     - requirement
   * - sampling of INP, INN and the taps
     - at least 2 us (S1 closed until the trip)
     - 11 tau of 100 pF behind 1.51 kOhm, 12 tau on a middle tap
   * - transfer onto Cint
     - 2 us (S2 closed)
     - INN residual at S2 opening at most 5 uV
   * - break-before-make dead time
     - 25 ns
     - 5 to 40 ns
