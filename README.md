# athbridge

athbridge is a ratiometric readout IP for four-wire resistive bridges
(pressure sensors and load cells) on IHP SG13G2. It is the piece-wise dynamic
divider of van der Goes and Meijer under three-signal calibration, carried to
3.3 V sg13_hv MOS, with a SystemVerilog phase sequencer on sg13g2_stdcell.
The output is a period-modulated square wave. A tester counts the three phase
times and forms M3 = (Tph1 - Tph3)/(Tph2 - Tph3) = 32 Vout/VBS, in which the
integrating current, the capacitor values, the offset charge and the
comparator delay cancel while each stays the same through the frame. A
change of IREF or VDDA within a frame, and the low-frequency noise of Iint,
are not cancelled. Each enters M3 scaled by the ratio of the offset packet
to the reference packet. Full scale is the M3 span of 1.28 over a +/-2 %
bridge imbalance.

## 1. Block diagram

The drawn core holds the divider, the tap matrix, the sampling capacitors
with their switches and the integrator. Every other block is a schematic.

```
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
```

## 2. Results

The table gives every row of the specification and of the project's own
configurations, with the figure, where it comes from and the run that made
it. Every figure is from the CI run of `.ci/run` on a fresh clone of commit
261a0e3, with nothing beside the clone and an empty HOME, held to two cores
with taskset, which ran `signoff run` whole on signoff/athbridge.toml and
signoff/core.toml (athbridge performance, section 10). The core (divider,
tap matrix, sampling capacitors, their switches, the park switch and the
integrator) is drawn, and the whole-circuit runs and the model's block
simulations use its extracted netlist with the other blocks as schematics.
The block benches simulate schematics. "Kit" marks the kit's model cards,
"stand-in" the derived HV cards of section 4. Every conversion row reads M3
from OUT's edges, as a tester counts them, and every whole-circuit run
starts from the operating point in the park, so its frame is the first after
a start. Unmet rows are listed in signoff/pending with their reasons.

| row | limit | figure | source, cards | run that made it |
|---|---|---|---|---|
| integrator_pm: phase margin, worse of S2 closed and open | >= 55 deg | 78.7 deg (tt), 78.8 (ss_cold), 78.4 (ff_hot) | schematic with extracted wiring loads, kit | `signoff run signoff/athbridge.toml`, bench integrator |
| core_integrator_pm: the same on the drawn core | >= 55 deg | 75.8 deg (tt), 76.0 (ss_cold), 75.2 (ff_hot) | extracted core, kit | `signoff run signoff/core.toml`, bench core_loop |
| core DRC and LVS | 0 errors, match | 0 errors; 122 devices and 44 ports match; 74,616 um2, 2,011 fF of wiring | layout | same run |
| core_shielding: X or VG to a bus or another control line | <= 10 aF | 6.7 aF (VG to PARK); VG to S1 2.9 aF; 0 to every bus and control line but S1, S2 and PARK | extracted core | same run, bench core_coupling |
| core_park_leak: released park switch into VG (project row) | <= 25 fA | 0.084 fA (tt), 0.0056 (ss_cold), 2.84 (ff_hot) | extracted core | same run, bench park_leak |
| noise: thermal noise referred to Vout, one 1024-interval phase | <= 2 uV rms | 1.13 uV rms (kT/C 0.48, OTA and VCM 1.03), an estimate from .noise. Iint's noise is not included | schematic, kit | `signoff run signoff/athbridge.toml`, bench noise |
| model_m3_error: full conversion on the model, 1024 intervals a phase | <= 200 ppm FS | worst over nine imbalances from -2 % to +2 %, at -2 % at every corner: 3.8 ppm FS (tt), 3.7 (ss_cold), 2.8 (ff_hot) | model; the OTA's static transfer and loop, the capacitances, the taps and the slew from the extracted core, bias, Iint mirror and comparator from their schematics, kit | same run, bench model |
| model_m3_error_stretch (stretch) | <= 100 ppm FS | met, as model_m3_error | model | same run |
| conversion_time (stretch): longest full conversion of the range | <= 40 ms | 28.7 ms (tt), 32.0 (ss_cold), 28.5 (ff_hot), all at +2 % | model | same run |
| model_agreement: model against transistors, reduced conversion at tt | <= 300 ppm FS | not measured: the transistor run on the kit's cards stops at 21.7 us (-2 %) and 41.9 us (+2 %) | model and extracted core, kit | same run, bench agreement; pending, 'tool:' |
| standin_model_agreement: stand-in for model_agreement | <= 300 ppm FS | 8.6 ppm FS (-2 %), 2.1 (+2 %) | model and extracted core, stand-in | same run, bench standin_conversion (the model after the transistor run) |
| standin_model_corners: the same at every corner (project row) | <= 50 ppm FS | 8.6 and 2.1 (tt), 13.0 and 2.5 (ss_cold), 16.0 and 4.3 (ff_hot), at -2 % and +2 % | model and extracted core, stand-in | same run |
| function_tt: reduced conversion, \|M3 error\|, tt | <= 500 ppm FS | not measured: stops at 21.7 us (-2 %) and 41.9 us (+2 %) | extracted core, kit | same run, bench conversion; pending, 'tool:' |
| function: the reduced conversion decodes, every corner | 0 frame errors | not measured: stops at 100.7 us (-2 %) and 128.9 us (+2 %) at ss_cold and at 149.4 us and 55.7 us at ff_hot | extracted core, kit | same run; pending, 'tool:' |
| reduced_m3_error: every corner | <= 500 ppm FS | not measured, as function | extracted core, kit | same run; pending, 'tool:' |
| mismatch_m3_error: ten samples at tt, +2 % | <= 500 ppm FS | not measured: stops between 21.6 us and 41.9 us | extracted core, kit | same run; pending, 'tool:' |
| power: supply power at typical | <= 1.8 mW | not measured: stops at 41.9 us | extracted core, kit | same run, bench power; pending, 'tool:' |
| standin_function_tt: stand-in for function_tt | <= 500 ppm FS | 6.39 ppm FS (-2 %), 1.45 (+2 %); from the integrator ramp 8.49 and 1.80 | extracted core, stand-in | same run, bench standin_conversion |
| standin_function: stand-in for function | 0 frame errors | 0 at every corner, both ends | extracted core, stand-in | same run |
| standin_reduced_m3_error: stand-in for reduced_m3_error | <= 500 ppm FS | worst 14.55 ppm FS (ff_hot, -2 %); ss_cold 9.74 and 3.07, ff_hot 14.55 and 3.93 (-2 %, +2 %) | extracted core, stand-in | same run |
| standin_mismatch_m3_error: stand-in for mismatch_m3_error | <= 500 ppm FS | worst 8.17 ppm FS (sample 8); the other nine 0.48 to 7.91 | extracted core, stand-in | same run |
| standin_power: stand-in for power, sequencer included | <= 1.8 mW | 0.937 mW: VDDA 0.930, VDDD buffers and shifters 0.0001, sequencer 0.0068 | extracted core, stand-in; sequencer as kit cells on transistors, kit | same run, bench standin_conversion at +2 %, from 60 us to the end of its own run, 300 ns after the frame |
| startup_frame: first frame after a start by RST_N from the park | 0 frame errors | 0 at every corner, both ends | extracted core, stand-in | same run, bench standin_conversion |
| startup_vint_floor: lowest Vint through that start and frame (project row) | >= -0.1 V | 0.208 V (tt), 0.215 (ss_cold), 0.262 (ff_hot) | extracted core, stand-in | same run |
| startup_vint_ceiling: highest Vint through the same (project row) | <= 3.4 V | 1.903 V (tt), 1.742 (ss_cold), 2.078 (ff_hot) | extracted core, stand-in | same run |
| startup_en_frame: first frame after a start by EN (project row) | 0 frame errors | 0 at every corner, +2 % | extracted core, stand-in | same run, bench standin_en_start |
| startup_en_m3_error: \|M3 error\| of that frame (project row) | <= 500 ppm FS | 5.82 ppm FS (tt), 1.00 (ss_cold), 4.88 (ff_hot) | extracted core, stand-in | same run |
| startup_en_vint_floor: lowest Vint through the start by EN (project row) | >= -0.1 V | 0.117 V (tt), 0.094 (ss_cold), 0.160 (ff_hot) | extracted core, stand-in | same run |
| startup_en_vint_ceiling: highest Vint through the same (project row) | <= 3.4 V | 1.904 V (tt), 1.739 (ss_cold), 2.078 (ff_hot) | extracted core, stand-in | same run |
| standin_x_floor: lowest X | >= -0.1 V | -0.029 V (ff_hot, -2 %) | extracted core, stand-in | same run, bench standin_conversion |
| standin_vg_floor: lowest VG | >= 0.1 V | 0.148 V (ss_cold, -2 %) | extracted core, stand-in | same run |
| shifter_rails: level-shifter outputs beyond the rails | <= 50 mV | 6.2 mV (tt), 4.3 (ss_cold), 7.6 (ff_hot) | schematic, kit | same run, bench level_shifter |
| sequencer_bench: testbench failures | 0 | 0 of 15 cases | RTL with the front-end model at tt | same run, `bash tests/sequencer_bench.sh` (Icarus) |
| sequencer_reset: unknown outputs after reset | 0 | 0 | RTL | same run |
| sequencer_setup_slack: slow cell corner, 5 % derate | >= 0 ns | 23.68 ns | routed netlist | same run, `bash flow/run.sh` |
| sequencer_hold_slack: fast cell corner, 5 % derate | >= 0 ns | 0.098 ns | routed netlist | same run |
| sequencer_route: routing violations | 0 | 0 | routed netlist | same run |

The planted faults gate_driven_shifter (the level shifter's pull-downs
driven at the gate), early_select (DOWN released with the selection move),
merged_input_well (one NWell over the OTA's whole PMOS row) and
hot_cascode_bias (the feed of the OTA's NMOS cascode-bias diode drawn four
times too wide, in schematic and layout) were caught in the same runs, by
rows shifter_rails and sequencer_bench, by the core's LVS and by
model_m3_error, which the slip moves to 1,513.1 ppm FS at ff_hot with the
conversion still decoding. strong_iint_mirror (the Iint mirror drawn 4:1)
was not caught: the model's conversion sees no OUT edge for 51.2 ms and
stops, which the faults check takes as a crash. It is listed in
signoff/pending, and athbridge failures, section 5.4, gives the circuit
slips tried on the model.

The model reads the OTA's static transfer from the extracted core, so the
gain's change over the swing, the one mechanism that does not cancel in M3
above 1 ppm FS, is in it; athbridge failures, section 5.8, gives each
mechanism's size at the three corners (`make mechanisms`). The stand-in
conversion reaches every combination of the MOS corners, -40 and 105 C and
3.0 and 3.6 V, and the passive corners against the MOS, within 17.4 ppm FS
on its main figure (athbridge crossings, sections 3 and 4).

The power rows count the sequencer as its synthesised gate netlist (243 kit
cells, 61 of them flip-flops, from yosys with the typical Liberty file)
simulated on transistors with the kit's cell netlists. The whole-circuit deck
runs the sequencer as a Verilator model and gives the power of VDDA and of
the VDDD buffers and shifters. benches/logic_power.tcl then runs the gate
netlist alone in Icarus with the kit's Verilog cell models, takes every
flip-flop's state at the start of one interval of each phase, starts an
ngspice run of the gate netlist from that state for one 36-clock interval
of each phase, checks its outputs and flip-flops against the Icarus run at
every clock, and adds the mean VDDD power of the three windows. The netlist
is the one from synthesis, so the clock-tree buffers of the routed design
are not counted.

Block figures that no row holds are in athbridge block data, and the CPU time
and accuracy of the long runs in athbridge performance.

## 3. Datasheet

The pins, electrical characteristics, typical curves, interval timing,
front-end model and porting note are in the athbridge datasheet
(doc/datasheet.rst).

## 4. Whole-circuit runs and their stand-in

On the kit's model cards, the whole-circuit transient stops with 'timestep
too small' long before a frame ends, at every corner and in every mismatch
sample (between 21.6 us and 149.4 us of the 0.8 to 1.0 ms needed, on the decks'
setting, in the run of section 2). A Newton iterate in a PSP103 device runs away to kV, the model
returns NaN, and ngspice 45 retries every smaller step from that NaN. The kit's CMOS HV cards carry the internal
bulk-resistor network (rbulko, rwello, rjunso, rjundo) on every instance
since the kit split its CMOS and RF libraries (2025-11-19); before that split,
and in the kit's LV CMOS cards today, the network follows rfmode and is off.
A bisection recorded in the Tool and kit notes, section 5.2 (not rerun here),
put derived HV cards in one block at a time with the kit's elsewhere: the run
at tt, +2 % still stopped, at 12.6 to 82.4 us, whichever block or core part
it was, and only the whole set carried it through, so no single block is the
cause (athbridge failures, section 3.4). The rows that need a whole run are
therefore open because of the simulator and the kit's HV cards:
function_tt, function, reduced_m3_error, mismatch_m3_error, power and
model_agreement, whose transistor run is the same conversion. They
stand in signoff/pending with reasons that start with 'tool:', and their
benches still run in CI on the kit's cards, so every run prints where it
stopped.

The same decks run as a declared stand-in on HV cards that
tcl/derive_cards.tcl derives from the kit's at build time (`make cards`,
into build/cards, never committed). In the derived cards, the internal
bulk-resistor network of the HV MOS (rbulko, rwello, rjunso and rjundo) is
multiplied by rfmode, as the kit's own LV cards have it, so it is off. The
script fails unless ngspice shows rbulko = 0 on both HV devices. Everything
else in the run is the same: the netlist, every other model, the corner, the
mismatch seed and the figures. The stand-in rows (standin_function_tt,
standin_function, standin_reduced_m3_error, standin_mismatch_m3_error,
standin_power, standin_model_agreement) hold the specification's limits,
and each says which locked row it stands in for.

The derived cards change the block benches very little. At tt the
integrator's phase margin moves by 0.05 degrees, the level shifter's delays by
1 ps and the noise estimate by 0.4 %, while the comparator's delay is 1.85 ns
shorter and its spread over four trips falls from 1.8 ns to 1 ps
(athbridge performance, section 4). A stand-in figure is not a sign-off of the
locked row it stands in for. Only SIGNOFF PASS is signed off.

The whole-circuit decks share one simulator setting, benches/setting.sp:
gear, reltol 1e-3, xtrtol 7, a 50 ns step limit and chgtol 1e-12 C, which
keeps the tolerance of the charges that form the conversion and stops the fC
nodes of the logic cells, shifters and non-overlap drivers from setting the
step at every control-line edge. A stand-in conversion at the three corners
takes 108,000 to 149,000 iterations on it, against 370,000 to 442,000
before, and 4.0 to 4.5 CPU minutes (athbridge performance, sections 1 and
7). Its M3 read from OUT lies within 11.9 ppm FS of a reference run with
reltol 1e-4, the default chgtol and steps of 0.35 ns through every trip at
tt, ss_cold and ff_hot, both ends, and its ramp reading within 7.0
(`make settings` on commit e40448c; athbridge performance, section 8.1).
A soak of 13 conversions at points off the tuned ones ran through and
decoded at every point, worst 29.5 ppm FS from OUT (`make soak`; athbridge
performance, section 9).

M3 is read from OUT's edges, as a tester counts them, and that is the main
figure (m3_error_ppm) of every conversion row. On the decks' 50 ns step
the simulator used to take some comparator trips early within the
hysteresis band, which moved the OUT edges that end a phase by up to 49 ns
(athbridge failures, sections 3.11 and 3.12). The whole-circuit decks now
put a breakpoint every 0.35 ns through each trip that ends a phase, from
VINT falling to 40 mV above VTH until 250 ns after the trip, from an XSPICE
source that reads the circuit and drives nothing in it
(benches/trip_steps.sp). On the trip-timing bench this leaves a spread of
0.19 to 0.26 ns over twelve trips and a median within 0.64 ns of a
reltol 1e-5, 0.5 ns reference at tt, ss_cold and ff_hot (`make trips`,
athbridge performance, section 3.1). The integrator-ramp reading, which does
not depend on when the trip came, is printed beside the main figure as
m3_ramp_error_ppm.

## 5. Use

The main job is one reduced conversion of the whole circuit on transistors
at typical, at both ends of the range, on the stand-in cards of section 4:

```
make standin
```

It builds the sequencer library, the derived cards and the drawn core,
starts each run from the operating point in the park, and prints for each
imbalance Tph1, Tph2 and Tph3 (tph1_us, tph2_us, tph3_us) and M3 with its
error, both read from OUT's edges as a tester counts them (m3,
m3_error_ppm), with the integrator-ramp reading beside them (m3_ramp,
m3_ramp_error_ppm). Each run takes 5 to 7 CPU minutes. The test command,
which CI runs through `.ci/run`, is

```
make check
```

which builds everything, runs the Tcl and RTL tests, then `signoff run`
whole on signoff/athbridge.toml and signoff/core.toml. The other targets are
records outside CI:

| command | what it does |
|---|---|
| `make sweep` | the stand-in at typical at five imbalances from -2 % to +2 % |
| `make cable` | the stand-in at typical, both ends, with 10 pF of cable against the rows' 100 pF |
| `make reltol` | the stand-in at typical, +2 %, with reltol 1e-4 |
| `make settings` | the stand-in at tt, ss_cold and ff_hot, both ends, on the decks' setting and on the reference (reltol 1e-4, fine steps through every trip), compared by tcl/settings.tcl |
| `make trips` | the comparator's trip delay after twelve dump-sized steps, on the decks' setting and on a reltol 1e-5, 0.5 ns reference |
| `make soak` | 13 stand-in conversions at points off the tuned ones (benches/soak.toml), tabled by tcl/soak.tcl |
| `make fairness` | the block benches at typical on the kit's and on the derived cards |
| `make layout` | the drawn core, build/layout/core.gds, from layout/core.py |
| `make crossings` | each block's shortest bench and the stand-in conversion at the nine corner crossings of benches/crossings.toml |
| `make mechanisms` | the model bench at tt, ss_cold and ff_hot, then each of the model's mechanisms switched off in turn (tcl/mechanisms.tcl) |
| `make plots` | the datasheet charts in doc/plots, from the tables and logs of the last `make signoff` |
| `make model-params` | the model bench at tt, whose +2 % parameters become tests/cases/frontend_tt.txt for the sequencer testbench |
| `make conversion` | the same conversion as `make standin` on the kit's cards; it stops with 'timestep too small', as section 4 says |

Each record prints its figures as it runs and leaves every run's folder
under build/records/NAME, with the run's figures in its command.log.

## 6. Sign-off

The project needs the `signoff` command, which is installed on the machine and
is not part of this repository. It judges every row of the locked limits in
signoff/athbridge.limits.toml over the corners, with the project's own rows
in signoff/athbridge.toml, runs the benches and prints a verdict as its last
line. The drawn core has a configuration of its own, signoff/core.toml, of
kind analog, which holds the locked limits of signoff/core.limits.toml, runs
DRC, LVS and extraction on the core and simulates its extracted netlist. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is
listed in signoff/pending with a reason, so CI passes but nothing is signed
off.

## 7. Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, with core.sp and top.sp |
| layout/ | the KLayout script of the drawn core and its snapshot script |
| rtl/ | the sequencer |
| model/ | the real-number front-end model and its conversion testbench |
| benches/ | ngspice decks and their post scripts |
| tcl/ | measurement procedures (OUT decoding, netlist reading, model parameters, gate netlists, charts) and the derivation of the stand-in cards |
| tests/ | tcltest cases, the sequencer testbench and their inputs in tests/cases/ |
| flow/ | the stock OpenROAD flow of the sequencer |
| signoff/ | the sign-off configurations of the whole IP and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, design review, failures, block data, performance, layout and crossing records, with the charts in doc/plots |

## 8. Tools

ngspice 45 with d_cosim and Verilator (`ngspice vlnggen`), Icarus Verilog,
Yosys with read_slang, OpenROAD-flow-scripts, tclsh with tcltest, KLayout
with the kit's PCells, Magic and Netgen (which `signoff` runs for DRC, LVS and
extraction), ImageMagick for the charts, and the IHP SG13G2 PDK under
PDK_ROOT. `.ci/run` installs from Debian what the
machine lacks.
