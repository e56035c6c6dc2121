* ---------------------------------------------------------------------------
* top.sp  athbridge top level with the sequencer model
* ---------------------------------------------------------------------------

.subckt athbridge VDDA VDDD VSS SENSEP SENSEN INP INN IREF CLK RST_N EN FAST OUT

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* CLK is a digital node. The sequencer is a Verilator model in d_cosim, so
* its clock has no analog load; the bridges below are the model's edges.
* The deck defines seq_model, because only the deck knows the project root.

* pin receivers
xbrst  RST_I  RST_N  VDDD VSS sg13g2_buf_1
xben   EN_I   EN     VDDD VSS sg13g2_buf_1
xbfast FAST_I FAST   VDDD VSS sg13g2_buf_1
xbcmp  CMP_I  CMP_A  VDDD VSS sg13g2_buf_1

arx    [RST_I EN_I FAST_I CMP_I] [RST_D EN_D FAST_D CMP_D] seq_receive
.model seq_receive adc_bridge (in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=0.1n fall_delay=0.1n)

aseq   [CLK RST_D EN_D FAST_D CMP_D]
+      [REL_D OUT_D PD_D S_D UPO_D DN_D SEL4_D SEL3_D SEL2_D SEL1_D
+       TAP8_D TAP7_D TAP6_D TAP5_D TAP4_D TAP3_D TAP2_D TAP1_D TAP0_D] seq_model

atx    [REL_D OUT_D PD_D S_D UPO_D DN_D SEL4_D SEL3_D SEL2_D SEL1_D
+       TAP8_D TAP7_D TAP6_D TAP5_D TAP4_D TAP3_D TAP2_D TAP1_D TAP0_D]
+      [PARKB_Q OUT_Q PD_Q S_Q UPO_Q DN_Q SEL4_Q SEL3_Q SEL2_Q SEL1_Q
+       TAP8_Q TAP7_Q TAP6_Q TAP5_Q TAP4_Q TAP3_Q TAP2_Q TAP1_Q TAP0_Q] seq_drive
* The bridge edges are 20 ns. Sub-ns edges after a long analog step stopped
* gear integration with 'timestep too small'; the buffers square them up.
.model seq_drive dac_bridge (out_low=0 out_high={vddd} out_undef=0 t_rise=20n t_fall=20n)

* output driver, 10 pF pad load
xbout  OUT    OUT_Q  VDDD VSS sg13g2_buf_4

* ---------------------------------------------------------------------------
* Control lines to 3.3 V
* ---------------------------------------------------------------------------

* buffers and shifters, one per line
* The sequencer sends the park as its complement, released, so the
* shifter's OUTB is PARK.
xbrel   REL_L PARKB_Q VDDD VSS sg13g2_buf_1
xlrel   REL_L PARKB PARK VDDA VDDD VSS level_shifter
xbpd    PD_L  PD_Q  VDDD VSS sg13g2_buf_1
xlpd    PD_L  PD_H  ENA  VDDA VDDD VSS level_shifter
xbs     S_L S_Q VDDD VSS sg13g2_buf_1
xls     S_L S_H S_HB VDDA VDDD VSS level_shifter
xbupo   UPO_L UPO_Q VDDD VSS sg13g2_buf_1
xlupo   UPO_L UPO_H UP_H VDDA VDDD VSS level_shifter
xbdn    DN_L DN_Q VDDD VSS sg13g2_buf_1
xldn    DN_L DN_H DN_HB VDDA VDDD VSS level_shifter
xbsel1  SEL1_L SEL1_Q VDDD VSS sg13g2_buf_1
xlsel1  SEL1_L SEL1 SEL1B VDDA VDDD VSS level_shifter
xbsel2  SEL2_L SEL2_Q VDDD VSS sg13g2_buf_1
xlsel2  SEL2_L SEL2 SEL2B VDDA VDDD VSS level_shifter
xbsel3  SEL3_L SEL3_Q VDDD VSS sg13g2_buf_1
xlsel3  SEL3_L SEL3 SEL3B VDDA VDDD VSS level_shifter
xbsel4  SEL4_L SEL4_Q VDDD VSS sg13g2_buf_1
xlsel4  SEL4_L SEL4 SEL4B VDDA VDDD VSS level_shifter
xbtap0  TAP0_L TAP0_Q VDDD VSS sg13g2_buf_1
xltap0  TAP0_L P0 P0B VDDA VDDD VSS level_shifter
xbtap1  TAP1_L TAP1_Q VDDD VSS sg13g2_buf_1
xltap1  TAP1_L P1 P1B VDDA VDDD VSS level_shifter
xbtap2  TAP2_L TAP2_Q VDDD VSS sg13g2_buf_1
xltap2  TAP2_L P2 P2B VDDA VDDD VSS level_shifter
xbtap3  TAP3_L TAP3_Q VDDD VSS sg13g2_buf_1
xltap3  TAP3_L P3 P3B VDDA VDDD VSS level_shifter
xbtap4  TAP4_L TAP4_Q VDDD VSS sg13g2_buf_1
xltap4  TAP4_L P4 P4B VDDA VDDD VSS level_shifter
xbtap5  TAP5_L TAP5_Q VDDD VSS sg13g2_buf_1
xltap5  TAP5_L P5 P5B VDDA VDDD VSS level_shifter
xbtap6  TAP6_L TAP6_Q VDDD VSS sg13g2_buf_1
xltap6  TAP6_L P6 P6B VDDA VDDD VSS level_shifter
xbtap7  TAP7_L TAP7_Q VDDD VSS sg13g2_buf_1
xltap7  TAP7_L P7 P7B VDDA VDDD VSS level_shifter
xbtap8  TAP8_L TAP8_Q VDDD VSS sg13g2_buf_1
xltap8  TAP8_L P8 P8B VDDA VDDD VSS level_shifter

* break-before-make pairs
* the sequencer sends UP as its complement, so its shifter's OUTB is UP_H
xnos   S_HB   S_H    S1   S1_B  S2   S2_B  VDDA VSS nonoverlap
xnoud  UP_H   DN_H   UP   UPB   DN   DNB   VDDA VSS nonoverlap

* ---------------------------------------------------------------------------
* Analog blocks
* ---------------------------------------------------------------------------
xbias  IREF ENA IB_OTA IB_CMP IB_IINT VCM VTH VDDA VSS bias
xiint  IB_IINT VG VDDA VSS iint_mirror
xcmp   VINT VTH CMP_A IB_CMP VDDA VDDD VSS comparator
xcore  VDDA VSS SENSEP SENSEN INP INN VG VINT VCM IB_OTA
+      P0 P0B P1 P1B P2 P2B P3 P3B P4 P4B P5 P5B P6 P6B P7 P7B P8 P8B
+      SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B SEL4 SEL4B UP UPB DN DNB S1 S2 PARK PARKB
+      core

* ---------------------------------------------------------------------------
* Wire loads, estimated
* ---------------------------------------------------------------------------
* control lines cross the core, about 300 um each
cwena    ENA    VSS 45f
cwpark   PARK   VSS 45f
cwparkb  PARKB  VSS 45f
cwpd_h   PD_H   VSS 45f
cws_h    S_H    VSS 45f
cws_hb   S_HB   VSS 45f
cwupo_h  UPO_H  VSS 45f
cwup_h   UP_H   VSS 45f
cwdn_h   DN_H   VSS 45f
cwdn_hb  DN_HB  VSS 45f
cwsel1   SEL1   VSS 45f
cwsel1b  SEL1B  VSS 45f
cwsel2   SEL2   VSS 45f
cwsel2b  SEL2B  VSS 45f
cwsel3   SEL3   VSS 45f
cwsel3b  SEL3B  VSS 45f
cwsel4   SEL4   VSS 45f
cwsel4b  SEL4B  VSS 45f
cwp0     P0     VSS 45f
cwp0b    P0B    VSS 45f
cwp1     P1     VSS 45f
cwp1b    P1B    VSS 45f
cwp2     P2     VSS 45f
cwp2b    P2B    VSS 45f
cwp3     P3     VSS 45f
cwp3b    P3B    VSS 45f
cwp4     P4     VSS 45f
cwp4b    P4B    VSS 45f
cwp5     P5     VSS 45f
cwp5b    P5B    VSS 45f
cwp6     P6     VSS 45f
cwp6b    P6B    VSS 45f
cwp7     P7     VSS 45f
cwp7b    P7B    VSS 45f
cwp8     P8     VSS 45f
cwp8b    P8B    VSS 45f
* buffer to shifter, about 100 um each
cwlrel    REL_L   VSS 20f
cwlpd     PD_L    VSS 20f
cwls      S_L     VSS 20f
cwlupo    UPO_L   VSS 20f
cwldn     DN_L    VSS 20f
cwlsel4   SEL4_L  VSS 20f
cwlsel3   SEL3_L  VSS 20f
cwlsel2   SEL2_L  VSS 20f
cwlsel1   SEL1_L  VSS 20f
cwltap8   TAP8_L  VSS 20f
cwltap7   TAP7_L  VSS 20f
cwltap6   TAP6_L  VSS 20f
cwltap5   TAP5_L  VSS 20f
cwltap4   TAP4_L  VSS 20f
cwltap3   TAP3_L  VSS 20f
cwltap2   TAP2_L  VSS 20f
cwltap1   TAP1_L  VSS 20f
cwltap0   TAP0_L  VSS 20f
cws1    S1     VSS 45f
cws2    S2     VSS 45f
cwup    UP     VSS 45f
cwupb   UPB    VSS 45f
cwdn    DN     VSS 45f
cwdnb   DNB    VSS 45f
cwvth   VTH    VSS 50f
cwvcm   VCM    VSS 50f
cwcmp   CMP_A  VSS 20f
.ends athbridge
