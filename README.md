# athbridge

athbridge is a ratiometric readout IP for four-wire resistive bridges
(pressure sensors and load cells) on IHP SG13G2. It is the piece-wise dynamic
divider of van der Goes and Meijer under three-signal calibration, carried to
3.3 V sg13_hv MOS, with a SystemVerilog phase sequencer on sg13g2_stdcell.
The output is a period-modulated square wave. A tester counts the three phase
times and forms M3 = (Tph1 - Tph3)/(Tph2 - Tph3) = 32 Vout/VBS, in which the
integrating current, the capacitor values, the offset charge and the
comparator delay cancel. Full scale is the M3 span of 1.28 over a +/-2 %
bridge imbalance.

## 1. Block diagram

```
 SENSEP,SENSEN ──┐                                     VCM ─────────┐
 INP,INN ────────┤                                                  │
 VDDA ─ divider ─┴─ tap_matrix ─ bus A/B ─ cap_switches ─ sampling_caps ─ X ─ S2 ─ VG ─┬─ integrator ─ VINT ─ comparator ─ CMP
                       ▲                       ▲   ▲                                  │   (OTA, Cint)              │
                       │                       │   └ S1 to VSS                 iint_mirror                          │
                       │                       │                                                                   ▼
                 level_shifter x17 ◄── sg13g2 buffers ◄── sequencer (trip latch, OUT flip-flop) ◄──────────────────┘
                       │                                        ▲        │
                 nonoverlap (S1/S2, UP/DOWN)               CLK, RST_N,   └──► OUT (10 pF)
                                                           EN, FAST
 IREF ── bias (mirrors, VCM 0.5 V, VTH 1.2 V, power-down by EN)
```

## 2. Results

The table gives every row of the specification with the run that made its
figure. All figures come from the schematic (no block is drawn yet) on the
typical corner unless the row says otherwise. Unmet rows are listed in
signoff/pending with their reasons.

| row | limit | figure | run that made it |
|---|---|---|---|
| integrator phase margin, worst of S2 closed and open | >= 55 deg | 79.8 deg (ff_hot), 80.0 (tt), 80.0 (ss_cold) | `signoff sim signoff/athbridge.toml integrator --corner C`, schematic |
| thermal noise referred to Vout, one 1024-interval phase | <= 2 uV rms | 1.19 uV rms (kT/C 0.47, OTA and VCM 1.09), estimate from .noise | `signoff sim signoff/athbridge.toml noise --corner tt`, schematic |
| reduced conversion, \|M3 error\|, tt | <= 500 ppm FS | not measured: the transient stops before the frame ends | `make conversion`, schematic |
| reduced conversion, every corner | <= 500 ppm FS | not measured, as above | conversion bench, schematic |
| reduced conversion under ten mismatch samples | <= 500 ppm FS | not measured, as above | conversion bench, schematic |
| supply power at typical | <= 1.8 mW | not measured, as above | power bench, schematic |
| full conversion on the model | <= 200 ppm FS | model not written yet | none |
| model against transistors | <= 300 ppm FS | model not written yet | none |
| sequencer testbench failures | 0 | 0 of 9 cases | `bash tests/sequencer_bench.sh` (Icarus, RTL) |
| unknown outputs after reset | 0 | 0 | same run |
| setup slack, slow cell corner, 5 % derate | >= 0 ns | 23.70 ns | `bash flow/run.sh` (routed netlist) |
| hold slack, fast cell corner, 5 % derate | >= 0 ns | 0.106 ns | same run |
| routing violations | 0 | 0 | same run |

The sequencer bench drives the RTL with a behavioural integrator and
comparator written in the testbench itself, not yet with the real-number
model. Block figures that no row holds are in doc/blocks.rst.

## 3. Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make conversion` | a reduced conversion (FAST high) of the whole circuit at typical, imbalance -2 % and +2 %, printing Tph1, Tph2, Tph3, M3 and its error |
| `make check` | the test command: builds the sequencer library, runs the Tcl and RTL tests, then `signoff run signoff/athbridge.toml` whole |

`make check` is also what CI runs, through `.ci/run`.

## 4. Sign-off

The project needs the `signoff` command, which is installed on the machine and
is not part of this repository. It judges every row of the locked limits in
signoff/athbridge.limits.toml over the corners, runs the benches and prints a
verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every item that failed is listed in signoff/pending with a reason, so CI
passes but nothing is signed off.

## 5. Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, with core.sp and top.sp |
| rtl/ | the sequencer |
| benches/ | ngspice decks and their post scripts |
| tcl/ | measurement procedures (OUT decoding) |
| tests/ | tcltest cases, the sequencer testbench and their inputs in tests/cases/ |
| flow/ | the stock OpenROAD flow of the sequencer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failures and performance records |

## 6. Tools

ngspice 45 with d_cosim and Verilator (`ngspice vlnggen`), Icarus Verilog,
Yosys with read_slang, OpenROAD-flow-scripts, tclsh with tcltest, and the
IHP SG13G2 PDK under PDK_ROOT. `.ci/run` installs from Debian what the
machine lacks.
