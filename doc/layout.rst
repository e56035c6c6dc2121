.. ---------------------------------------------------------------------------
.. layout.rst  drawn core: floorplan, matching and checks
.. ---------------------------------------------------------------------------

=====================
athbridge drawn core
=====================

1. Floorplan
============

The core holds the divider, the tap matrix, the sampling capacitors, the
capacitor switches and the integrator (OTA, Cint and Cc). It is drawn by
layout/core.py from the kit's SG13_dev PCells, and ``make layout`` writes
build/layout/core.gds, which is never committed. The cell is 508.3 um by
146.8 um.

.. image:: plots/core_layout.png
   :width: 100%

The Ci row runs along the top. Below it, from left to right, are the switch
strip (divider, tap matrix and Ci switches on one channel of Metal2 tracks),
S1 and S2 under the centre of the row, the two halves of Cint, and the OTA
with Cc beneath it. The supplies run in two Metal4 trunks along the bottom
edge, VDDA below VSS, and are labelled there. The control lines, the bridge
nodes, VCM and IB_OTA are labelled on Metal3 at the bottom edge, and VG and
VINT on TopMetal1 inside the core.

2. Matching and shielding
=========================

The layout choices that the conversion depends on are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - part
     - arrangement
   * - Ci row
     - dummy, ballast, 1a 2a 3a 4a 4b 3b 2b 1b, ballast, dummy. The a units
       carry L on the top plate and the b units carry X, so each pair is
       wired both ways round. The dummies have both plates on VSS.
   * - ballast on X
     - two 1.25 pF cap_cmim from X to VSS at the two ends of the row, which
       bring C_X to the planned 23 pF (athbridge failures, section 4.1)
   * - divider
     - the eight rppd segments in the order 1 3 5 7 8 6 4 2, with a shorted
       dummy at each end
   * - OTA input pair
     - eight pieces of 20 um (two fingers each) in the order A B B A A B B A,
       in an NWell of their own tied to the tail node
   * - X
     - a TopMetal1 bus under the row, over a Metal4 shield tied to VSS, and
       straight down on Metal5 to S1 and S2
   * - VG
     - from S2 to the top plate of Cint A, the bottom plate of Cint B, and
       into the OTA at the input pair's end
   * - control lines and buses
     - kept inside the switch strip and taken straight down to the bottom
       edge. A Metal4 guard column tied to VSS separates the strip from S1
       and S2.

3. Checks
=========

The drawn core has a configuration of its own, signoff/core.toml, of kind
analog. The table gives its checks in the CI run of the commit that drew the
core. Every figure comes from the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - check
     - result
     - run
   * - DRC, the kit's KLayout deck
     - 0 errors
     - ``signoff run signoff/core.toml`` in the CI run
   * - LVS against spice/core.sp
     - 117 devices and 42 ports match
     - same run
   * - wiring capacitance
     - 1,987 fF
     - same run, pex
   * - core_integrator_pm, worse of S2 closed and open
     - 75.7, 76.0 and 75.1 deg (tt, ss_cold, ff_hot)
     - same run, bench core_loop
   * - core_shielding, worst X or VG coupling to a line other than S1 and S2
     - 2.9 aF (VG to S1)
     - same run, bench core_coupling
   * - planted fault merged_input_well
     - caught by LVS
     - same run, faults

4. Extracted loads
==================

The table gives the extracted capacitance of the analog nodes, read by
tcl/netlist.tcl from build/signoff/core/netlists/core.spice, the netlist
that ``signoff run signoff/core.toml`` extracted in the CI run of commit
261a0e3.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - node
     - total
     - largest parts
   * - X
     - 242 fF
     - 183 fF to VSS (mostly the shield), 12.1 to 15.5 fF to each of L1 to L4
   * - VG
     - 106 fF
     - 58 fF to VSS, 33 fF to VINT
   * - VINT
     - 124 fF
     - 73 fF to VSS, 33 fF to VG
   * - L1 to L4
     - 141 to 190 fF
     - 64 to 66 fF between neighbouring L tracks

The X coupling to the left plates differs between the end pairs (15.5 fF on
L1 and L4) and the middle pairs (12.1 and 12.3 fF on L2 and L3). It adds to
each Ci like a mismatch of 0.06 %, which the rotation of the pieces cancels
like any other Ci mismatch.
