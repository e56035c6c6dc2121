.. ---------------------------------------------------------------------------
.. datasheet.rst  athbridge datasheet
.. ---------------------------------------------------------------------------

===================
athbridge datasheet
===================

1. Description
==============

athbridge reads a four-wire resistive bridge (pressure sensor or load cell)
ratiometrically and gives the ratio Vout/VBS as the periods of a square wave.
It is the piece-wise dynamic divider of van der Goes and Meijer under
three-signal calibration, built on IHP SG13G2 with 3.3 V sg13_hv MOS, rppd
resistors and cap_cmim capacitors, and a SystemVerilog phase sequencer on
sg13g2_stdcell.

A switched-capacitor integrator, an integrating current Iint and a
comparator form a relaxation oscillator. Every interval dumps one packet of
charge onto Cint and Iint removes it again, so each interval lasts Q/Iint. A
frame has an offset phase (nothing sampled), a signal phase (Vout on all four
sampling capacitors in parallel) and a reference phase (VBS piece by piece,
one capacitor across one of eight divider resistors). Each phase steps through
all 32 pairs of capacitor and resistor, 32 times in a normal frame and once
in the fast mode. A tester counts the phase times and forms

    M3 = (Tph1 - Tph3) / (Tph2 - Tph3) = 32 Vout / VBS

in which Iint, the capacitor values, the offset charge and the comparator
delay cancel while each stays the same through the frame. A change of IREF
or VDDA within a frame, and the low-frequency noise of Iint, are not
cancelled. Each enters M3 scaled by the ratio of the offset packet to the
reference packet. Full scale is the M3 span of 1.28 over a +/-2 % imbalance.
Errors are given in ppm of that span (ppm FS), after calibration and with no
trim.

2. Block diagram
================

The drawn core holds the divider, the tap matrix, the sampling capacitors
with their switches and the integrator. Every other block is a schematic.

::

   SENSEP,SENSEN --+                                      VCM -----------+
   INP,INN --------+                                                     |
   VDDA - divider -+- tap_matrix - bus A/B - cap_switches - Ci - X - S2 - VG -+- integrator - VINT - comparator - CMP
                         ^                      ^    ^                        |   (OTA, Cint)               |
                         |                      |    +- S1 to VSS       iint_mirror                          |
                   level_shifter x18 <- sg13g2 buffers <- sequencer (trip latch, OUT flip-flop) <-------------+
                         |                                     ^        |
                   nonoverlap (S1/S2, UP/DOWN)           CLK, RST_N,    +--> OUT (10 pF)
                                                         EN, FAST
   IREF -- bias (mirrors, VCM 0.5 V, VTH 1.2 V, power-down by EN)
   PARK -- park_switch across Cint (VG = VINT = VCM while parked)

3. Pins
=======

The IP has the following pins.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply, divider string, level shifters
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - sequencer and output
   * - VSS
     - supply
     - 0 V
     - common ground
   * - SENSEP, SENSEN
     - input
     - VDDA
     - bridge excitation sense lines (VBS)
   * - INP, INN
     - input
     - VDDA
     - bridge output (Vout)
   * - IREF
     - input
     - VDDA
     - reference current, 10 uA into the pin, held constant through each
       frame
   * - CLK
     - input
     - VDDD
     - sequencer clock, 4 MHz
   * - RST_N
     - input
     - VDDD
     - asynchronous reset, active low
   * - EN
     - input
     - VDDD
     - enable; low holds the sequencer in reset, parks the switches and
       turns the bias off
   * - FAST
     - input
     - VDDD
     - 32 intervals a phase when high, 1024 when low, taken at each frame
       start
   * - OUT
     - output
     - VDDD
     - period-modulated square wave, 10 pF load

OUT is high for the first half of the signal and reference phases and low
for the second half. In the offset phase it changes every N/4 intervals,
which flags that phase by its doubled frequency, and Tph3 is the sum of its
two short periods. After reset or EN, OUT stays low until the first frame
begins with its offset phase (section 6.1), and that first frame is a
valid one. A tester takes an offset, signal and reference phase in a row.

4. Electrical characteristics
=============================

The table gives every row of the specification over VDDA 3.0 to 3.6 V and
-40 to 105 C, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, slow
MOS and passives) and ff_hot (3.6 V, 105 C, fast MOS and passives). Every
figure comes from the CI run of `.ci/run` on commit 261a0e3, on two cores,
which ran `signoff run` on signoff/athbridge.toml and signoff/core.toml.
"Extracted" means the drawn core's extracted netlist with the other blocks
as schematics. "Stand-in" marks the derived HV cards on which the
whole-circuit rows are shown while the kit's cards stop (README, section
4); a stand-in figure is not a sign-off of the row that it stands in for.
Every whole-circuit run starts from the operating point in the park, and M3
is read from OUT's edges of the first frame after that start.

.. list-table::
   :header-rows: 1
   :widths: 30 12 28 10 20

   * - characteristic
     - limit
     - figure
     - corner
     - source, run
   * - M3 error, full conversion (1024 intervals a phase), worst of nine
       imbalances from -2 % to +2 %
     - <= 200 ppm FS (stretch 100)
     - 3.8, 3.7, 2.8 ppm FS
     - tt, ss_cold, ff_hot
     - model with the OTA's transfer and loop, the capacitances, the taps
       and the slew from the extracted core, and the bias, Iint mirror and
       comparator from their schematics, bench model
   * - conversion time, full conversion, longest case of the range
     - <= 40 ms (stretch)
     - 28.7, 32.0, 28.5 ms
     - tt, ss_cold, ff_hot
     - model, bench model
   * - M3 error, reduced conversion (32 intervals a phase), -2 % and +2 %
     - <= 500 ppm FS
     - 6.39 and 1.45; 9.74 and 3.07; 14.55 and 3.93 ppm FS
     - tt; ss_cold; ff_hot
     - extracted, stand-in, bench standin_conversion; on the kit's cards
       the run stops between 21.7 us and 149.4 us
   * - M3 error, reduced conversion, +2 %, ten mismatch samples
     - <= 500 ppm FS
     - worst 8.17 ppm FS
     - tt
     - extracted, stand-in, bench standin_conversion; on the kit's cards
       the runs stop between 21.6 us and 41.9 us
   * - frame errors of the reduced conversion
     - 0
     - 0
     - all
     - extracted, stand-in, bench standin_conversion
   * - model against transistors, M3 of the reduced conversion, -2 % and +2 %
     - <= 300 ppm FS
     - 8.6 and 2.1 ppm FS
     - tt
     - model and extracted, stand-in, bench standin_conversion (the model
       runs after the transistor run); on the kit's cards the transistor
       run stops
   * - the same at every corner (project row)
     - <= 50 ppm FS
     - 8.6 and 2.1; 13.0 and 2.5; 16.0 and 4.3 ppm FS
     - tt; ss_cold; ff_hot
     - model and extracted, stand-in, bench standin_conversion
   * - integrator phase margin with Cint and the sampling load, S2 closed
       and open
     - >= 55 deg
     - 78.7, 78.8, 78.4 deg
     - tt, ss_cold, ff_hot
     - schematic with the extracted wiring, bench integrator
   * - the same on the drawn core
     - >= 55 deg
     - 75.8, 76.0, 75.2 deg
     - tt, ss_cold, ff_hot
     - extracted, bench core_loop
   * - thermal noise referred to Vout, one 1024-interval phase, estimated
       from .noise
     - <= 2 uV rms
     - 1.13 uV rms (kT/C 0.48, OTA and VCM 1.03). Iint's noise is not
       included
     - tt
     - schematic, bench noise
   * - supply power, divider string included, bridge excluded
     - <= 1.8 mW
     - 0.937 mW (VDDA 0.930, VDDD buffers and shifters 0.0001, sequencer
       0.0068)
     - tt
     - extracted, stand-in, and the sequencer's gate netlist on the kit's
       cards, bench standin_conversion at +2 %, from 60 us to the end of
       its own run, with the sequencer's windows run after it
   * - lowest X and lowest VG over the conversion
     - >= -0.1 V, >= 0.1 V
     - -0.029 V (ff_hot), 0.148 V (ss_cold)
     - all
     - extracted, stand-in, bench standin_conversion
   * - frame errors of the first frame after a start by RST_N and by EN
     - 0
     - 0, 0
     - all
     - extracted, stand-in, benches standin_conversion (both ends) and
       standin_en_start (+2 %)
   * - M3 error of the first frame after a start by EN, +2 % (project row)
     - <= 500 ppm FS
     - 5.82, 1.00, 4.88 ppm FS
     - tt, ss_cold, ff_hot
     - extracted, stand-in, bench standin_en_start
   * - lowest and highest Vint through a start by RST_N and its first
       frame (project rows)
     - >= -0.1 V, <= 3.4 V
     - 0.208 V (tt), 2.078 V (ff_hot)
     - all
     - extracted, stand-in, bench standin_conversion
   * - the same through a start by EN (project rows)
     - >= -0.1 V, <= 3.4 V
     - 0.094 V (ss_cold), 2.078 V (ff_hot)
     - all
     - extracted, stand-in, bench standin_en_start
   * - released park switch's current into VG (project row)
     - <= 25 fA
     - 2.84 fA (ff_hot)
     - all
     - extracted, bench park_leak
   * - level-shifter outputs beyond the rails
     - <= 50 mV
     - 6.2, 4.3, 7.6 mV
     - tt, ss_cold, ff_hot
     - schematic, bench level_shifter
   * - sequencer setup and hold slack, 5 % derate
     - >= 0 ns
     - 23.68 ns (slow cells), 0.098 ns (fast cells)
     - cell corners
     - routed netlist, bench flow

The next table gives figures of the same run that no row holds.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - Iint into VG (uA)
     - 1.332
     - 1.195
     - 1.320
   * - VCM (V)
     - 0.497
     - 0.451
     - 0.542
   * - C_X, Cint (pF), extracted
     - 22.74, 16.04
     - 24.99, 17.64
     - 20.50, 14.45
   * - OTA loop with S2 closed, extracted core: DC gain (dB), unity gain
       (MHz)
     - 68.2, 14.8
     - 69.0, 14.5
     - 67.2, 14.4
   * - OTA's own gain at VTH, from the extracted core's static transfer (dB)
     - 74.3
     - 74.8
     - 73.5
   * - comparator delay over every trip of the stand-in conversion,
       minimum, median and maximum (ns), -2 %
     - -18.4, 16.6, 43.2
     - -18.7, 22.0, 45.6
     - -25.9, 16.9, 33.7
   * - integrator slew, 11 pC packet (V/us)
     - 6.46
     - 5.80
     - 7.03
   * - comparator delay (ns), hysteresis (mV)
     - 26.7, 4.76
     - 29.6, 4.57
     - 22.0, 4.63
   * - sequencer VDDD power on transistors (uW)
     - 6.8
     - not run
     - not run

The model's error is largest at -2 % at every corner (2.8 to 3.8 ppm FS),
and it comes from the change of the OTA's gain over the integrator's swing
(athbridge failures, section 5.8). The comparator delays are measured over
every trip of the run, from Vint falling through VTH to the trip. Only the
trips that end a phase are taken on steps of 0.35 ns (README, section 4).
The others are on the decks' 50 ns step limit, where a negative delay is a
trip taken before the crossing within the hysteresis band, which is the
simulator's (athbridge failures, sections 3.11 and 3.12). In the ten
mismatch samples the median delay ranges from -228.3 to 147.9 ns, the
comparator's offset under mismatch, which is the same at every trip and
cancels.

5. Typical characteristics
==========================

The charts are made by `make plots` (tcl/plots.tcl and layout/snapshot.py)
from the tables and logs of the last `signoff run`, and each names its run.

.. figure:: plots/m3_error.png

   M3 error of the full conversion on the model at each corner, from the
   model bench of the run in section 4.

.. figure:: plots/phase_times.png

   Phase times of the full conversion on the model at tt, from the same
   bench. Tph1 follows the imbalance, Tph2 and Tph3 do not.

.. figure:: plots/phase_margin.png

   Integrator phase margin over the corners, on the schematic with the
   extracted wiring loads and on the extracted core.

.. figure:: plots/core_layout.png

   The drawn core, 508.3 x 146.8 um, from build/layout/core.gds.

6. Interval timing
==================

The sequencer runs one interval of switch steps after every trip. The table
counts CLK periods of 250 ns from the rise of S. The capacitor-side gates
move only while S1 or S2 holds X, so their injection never reaches Cint.

.. list-table::
   :header-rows: 1

   * - clock
     - action
   * - 0
     - S1 opens and S2 closes through the non-overlap driver, two to three
       clocks after the trip: X swings to VCM
   * - 2
     - UP opens and DOWN closes: the signal dump
   * - 10
     - trip latch cleared, unless CMP is still high
   * - 11
     - S2 opens and S1 closes
   * - 12
     - DOWN opens
   * - 13
     - the selection moves to the next interval and UP closes
   * - 21
     - earliest start of the next interval; the sample settles until the
       next trip

The sequence and the sample need 22 clocks (5.5 us). The shortest mean
interval of a phase over the range is 7.40 us, in the signal phase at
ff_hot, -2 % (model bench of the run in section 4). When a sequence ends
with the latch already set, the next interval starts at once, so an
integrator that starts below the threshold is pumped up by back-to-back
dumps.

6.1 Start
---------

While RST_N or EN is low the IP is parked: S1 holds X at VSS, every Ci is
idle, and PARK closes a T-switch across Cint, so the OTA follows VCM with
VG = VINT = VCM (0.5 V) and Iint flowing into its output. With EN low the
bias is off as well. The middle node of the T-switch sits on a filtered tap
of VCM of its own (19 kOhm and 1 pF), so the released VG-side switch has
only the OTA's offset across it. A start runs as follows.

.. list-table::
   :header-rows: 1

   * - step
     - duration
     - what happens
   * - wait
     - 80 clocks after the reset release (20 us, 18.2 us at a clock 10 %
       fast)
     - PARK stays asserted while the bias and VCM settle; no interval
       starts and OUT is low
   * - recovery
     - one to five intervals
     - PARK falls on the clock edge that starts the first interval, with
       S, so VINT has no time to ramp down before the first S2 closing.
       VINT starts below the threshold, so the dumps follow back to back,
       with the offset phase's selection, OUT low and the count at zero
   * - priming
     - one interval
     - started by the first genuine trip after a dump that left CMP low at
       its clear step; an ordinary offset interval with OUT still low
   * - first edge
     -
     - the trip that ends the priming interval raises OUT: the offset
       phase of the first frame begins, and the frame counts from here

The priming interval makes the interval before the frame's first edge an
ordinary one, begun at a trip, with an ordinary dump and ramp, so the
comparator's delay at that edge is the same as at every later one (1 ns on
that edge is about 26 ppm FS at -2 %). The first frame after any start is
therefore a valid one, and a tester needs to discard nothing. In the
sequencer testbench the first edge came 37.6 to 49.5 us after the release
over its start cases (RTL with the front-end model).

7. Front-end model
==================

model/frontend.sv is a continuous-time real-number model of everything
analog, driven by the sequencer RTL in Icarus. Its state changes only at
switch events and comparator crossings, which it computes in closed form.
The equations below are those of the model as built.

* Each source node n (SENSEP, SENSEN, the taps T2 to T8, INP, INN) relaxes
  to its DC value through its Thevenin resistance,
  V_n(t) = V_dc + (V_n(t0) - V_dc) exp(-(t - t0) / (R_n (C_n + C_load))),
  where C_load is whatever bus and plates are attached. A plate or bus that
  joins a node shares charge with it first. The bridge has its arms, leads
  and 100 pF of cable on every line; a tap's resistance is
  R_seg (k - 1)(9 - k)/8 plus the gate resistance.
* S1 opening and S2 closing step Vint by C_X VCM / Cint. The dump steps it
  by sum of Ci (V_upper - V_lower,dc) / Cint, what the plates will have
  moved once their lower nodes settle.
* The packet is what X takes from VG between S1 opening and S2 opening,
  Q = C_X V_G + sum of Ci (V_upper - V_lower), with the plate voltages of
  those two instants. At S2 opening
  V_G = VCM + T(Vint') - T(VTH) - e(t) Cint / (C_X + Cint),
  where T is the static transfer VG(Vint) of the extracted core, e(t) the
  OTA's remaining settling error and Vint' the Vint that the packet itself
  gives, Vint' = Vint + (Q - Q_booked) / Cint. The two are solved together
  in four passes of a fixed-point loop. T carries the OTA's own gain and its
  change over the swing.
* After a step of size E, Vint slews at the measured rate S while
  |E| > S tau, then settles as exp(-t / tau) with tau = 1/(2 pi f_u), and
  falls at Iint/Cint. It is held between the OTA's output rails; beyond the
  upper rail at S2 opening, X leaves with its share C_X/(C_X + Cint) of the
  excess.
* The comparator trips when Vint falls to VTH - hyst/2 and releases at
  VTH + hyst/2, each after its measured delay.

The bench benches/model.tcl takes every parameter from block simulations at
the corner of its run, on the kit's cards. The table lists them.

.. list-table::
   :header-rows: 1

   * - parameter
     - block simulation
   * - static transfer T, OTA gain at VTH
     - benches/model_blocks.sp, a copy of the extracted core with VINT
       servoed to VG at DC, swept from 0.3 V above VSS to 0.3 V below VDDA
   * - f_u, Iint, VTH
     - benches/core_loop.sp, the extracted core opened at the OTA gate, S2
       closed, with bias and iint_mirror
   * - delay, release time, hysteresis
     - comparator bench
   * - C_X, Cint, each Ci, bus capacitance
     - benches/model_blocks.sp, admittances of the extracted core at 100 kHz
   * - divider segment, gate resistance
     - the same, INP joined to taps T2 and T4 through bus A
   * - VCM, output rails
     - the same, operating points
   * - slew rate
     - benches/model_slew.sp, an 11 pC packet onto the extracted core's VG

The model leaves out Iint's change with VG, the leakage onto VG and X, the
channel charge of S1 and S2, the noise, and the voltage coefficient of
cap_cmim, which the kit's model does not have. The first three were sized
from block figures at each corner and stay below 0.1 ppm FS (athbridge
failures, section 5.8), except the share of S1's channel charge that stays
on X, which depends on the impedance that X sees in each phase (athbridge
failures, section 4.1). The tap nodes' own capacitance is taken as that of
a bus. The stand-in conversion bench runs the model on the same reduced
conversion at every corner and both ends, and their difference bounds what
the model leaves out.

8. Porting note
===============

8.1 Supply
----------

The published interface ran from a 5 V supply. athbridge runs its analog part
from VDDA at 3.0 to 3.6 V on sg13_hv MOS, and its sequencer from VDDD at 1.08
to 1.32 V on sg13g2_stdcell. Seventeen level shifters carry the control lines
up to VDDA. The reduced supply sets the virtual ground VG at VCM = 0.5 V, so X
swings from VSS to VCM in every interval and the offset packet C_X VCM keeps
every interval positive over the whole range.

8.2 Capacitor type
------------------

Each sampling capacitor Ci is 5 pF of cap_cmim, made of two 2.5 pF halves
connected anti-parallel so that the odd-order voltage coefficient cancels.
The kit's cap_cmim model is linear and has no plate parasitics, so the plate
and wiring capacitance comes from the extracted core, and the benefit of the
pairing cannot be seen in simulation. Cint is 16 pF of cap_cmim, also in an
anti-parallel pair. X carries a ballast of 2.5 pF of cap_cmim to VSS, which
sets C_X near 23 pF. With X's wiring alone the share of S1's channel charge
left on X differs between the phases, and the M3 error of the schematic
without wiring loads reached 500 ppm FS at tt.

8.3 kT/C
--------

The sampled noise of one interval is kT C_X at S1 opening and about the same
again at S2 opening. Referred to Vout over one phase of N intervals it is
sqrt(2 k T C_X / (N (sum of Ci)^2)), which is 0.68 uV rms for C_X = 23 pF,
sum of Ci = 20 pF and N = 1024. The noise bench estimates kT/C, the OTA and
VCM together from .noise, since ngspice has no periodic noise analysis.

8.4 Settling budget
-------------------

The table gives the windows that the interval sequence leaves for each
settling step.

.. list-table::
   :header-rows: 1

   * - step
     - window
     - requirement
   * - sampling of INP, INN and the taps
     - at least 2 us (S1 closed until the trip)
     - 11 tau of 100 pF behind 1.51 kOhm, 12 tau on a middle tap
   * - transfer onto Cint
     - 2.25 us (S2 closed)
     - INN residual at S2 opening at most 5 uV
   * - integrator slewing of the offset packet
     - within the transfer
     - 0.7 V at 5.8 V/us or more (0.12 us)
   * - break-before-make dead time
     - 25 ns
     - 5 to 40 ns
