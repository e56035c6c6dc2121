* ---------------------------------------------------------------------------
* tap_matrix.sp  divider taps and bridge output onto buses A and B
* ---------------------------------------------------------------------------
.subckt tap_matrix SENSEP T2 T3 T4 T5 T6 T7 T8 SENSEN INP INN BUSA BUSB
+ P0 P0B P1 P1B P2 P2B P3 P3B P4 P4B P5 P5B P6 P6B P7 P7B P8 P8B VDDA VSS

* transmission gates, 2 um NMOS and 4 um PMOS
* mid-rail Ron about 2 kOhm, well under the 12 kOhm of a middle tap

* bridge output pair
xna0  BUSA  P0  INP    VSS  sg13_hv_nmos w=2u l=0.45u
xpa0  BUSA  P0B INP    VDDA sg13_hv_pmos w=4u l=0.4u
xnb0  BUSB  P0  INN    VSS  sg13_hv_nmos w=2u l=0.45u
xpb0  BUSB  P0B INN    VDDA sg13_hv_pmos w=4u l=0.4u

* piece 1
xna1  BUSA  P1  SENSEP VSS  sg13_hv_nmos w=2u l=0.45u
xpa1  BUSA  P1B SENSEP VDDA sg13_hv_pmos w=4u l=0.4u
xnb1  BUSB  P1  T2     VSS  sg13_hv_nmos w=2u l=0.45u
xpb1  BUSB  P1B T2     VDDA sg13_hv_pmos w=4u l=0.4u

* piece 2
xna2  BUSA  P2  T2     VSS  sg13_hv_nmos w=2u l=0.45u
xpa2  BUSA  P2B T2     VDDA sg13_hv_pmos w=4u l=0.4u
xnb2  BUSB  P2  T3     VSS  sg13_hv_nmos w=2u l=0.45u
xpb2  BUSB  P2B T3     VDDA sg13_hv_pmos w=4u l=0.4u

* piece 3
xna3  BUSA  P3  T3     VSS  sg13_hv_nmos w=2u l=0.45u
xpa3  BUSA  P3B T3     VDDA sg13_hv_pmos w=4u l=0.4u
xnb3  BUSB  P3  T4     VSS  sg13_hv_nmos w=2u l=0.45u
xpb3  BUSB  P3B T4     VDDA sg13_hv_pmos w=4u l=0.4u

* piece 4
xna4  BUSA  P4  T4     VSS  sg13_hv_nmos w=2u l=0.45u
xpa4  BUSA  P4B T4     VDDA sg13_hv_pmos w=4u l=0.4u
xnb4  BUSB  P4  T5     VSS  sg13_hv_nmos w=2u l=0.45u
xpb4  BUSB  P4B T5     VDDA sg13_hv_pmos w=4u l=0.4u

* piece 5
xna5  BUSA  P5  T5     VSS  sg13_hv_nmos w=2u l=0.45u
xpa5  BUSA  P5B T5     VDDA sg13_hv_pmos w=4u l=0.4u
xnb5  BUSB  P5  T6     VSS  sg13_hv_nmos w=2u l=0.45u
xpb5  BUSB  P5B T6     VDDA sg13_hv_pmos w=4u l=0.4u

* piece 6
xna6  BUSA  P6  T6     VSS  sg13_hv_nmos w=2u l=0.45u
xpa6  BUSA  P6B T6     VDDA sg13_hv_pmos w=4u l=0.4u
xnb6  BUSB  P6  T7     VSS  sg13_hv_nmos w=2u l=0.45u
xpb6  BUSB  P6B T7     VDDA sg13_hv_pmos w=4u l=0.4u

* piece 7
xna7  BUSA  P7  T7     VSS  sg13_hv_nmos w=2u l=0.45u
xpa7  BUSA  P7B T7     VDDA sg13_hv_pmos w=4u l=0.4u
xnb7  BUSB  P7  T8     VSS  sg13_hv_nmos w=2u l=0.45u
xpb7  BUSB  P7B T8     VDDA sg13_hv_pmos w=4u l=0.4u

* piece 8
xna8  BUSA  P8  T8     VSS  sg13_hv_nmos w=2u l=0.45u
xpa8  BUSA  P8B T8     VDDA sg13_hv_pmos w=4u l=0.4u
xnb8  BUSB  P8  SENSEN VSS  sg13_hv_nmos w=2u l=0.45u
xpb8  BUSB  P8B SENSEN VDDA sg13_hv_pmos w=4u l=0.4u

.ends tap_matrix
