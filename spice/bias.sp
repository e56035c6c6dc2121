* ---------------------------------------------------------------------------
* bias.sp  reference mirrors, VCM and comparator threshold
* ---------------------------------------------------------------------------
.subckt bias IREF ENA IB_OTA IB_CMP IB_IINT VCM VTH VDDA VSS

* enable inverter
xpen  ENB    ENA    VDDA VDDA sg13_hv_pmos w=1u   l=0.4u
xnen  ENB    ENA    VSS  VSS  sg13_hv_nmos w=1u   l=0.45u

* reference diode, 10 uA from IREF
* long L for output resistance, wide enough to keep Vgs near 0.9 V
xnref IREF   IREF   VSS  VSS  sg13_hv_nmos w=4u   l=4u
xnoff IREF   ENB    VSS  VSS  sg13_hv_nmos w=2u   l=0.45u

* current sinks, 1:1
* plain mirrors, so the fed pins keep headroom down to about 0.3 V
xnota IB_OTA  IREF  VSS  VSS  sg13_hv_nmos w=4u   l=4u
xncmp IB_CMP  IREF  VSS  VSS  sg13_hv_nmos w=4u   l=4u
xnint IB_IINT IREF  VSS  VSS  sg13_hv_nmos w=4u   l=4u

* threshold and common-mode string from VDDA, 330 kOhm, 10 uA
* A passive string keeps mirror flicker noise off VCM, whose noise is
* sampled into every packet. VCM and VTH then track VDDA by 3.3 V ratios.
xpsw  STR    ENB    VDDA VDDA sg13_hv_pmos w=2u   l=0.4u
xrtop STR    VTH    VSS  rppd w=0.5u l=408u
xrmid VTH    VCM    VSS  rppd w=0.5u l=136u
xrbot VCM    VSS    VSS  rppd w=0.5u l=97u

* filters
* 20 pF holds the VCM noise sampled each interval near 14 uV rms
xccm  VCM    VSS    cap_cmim w=115.5u l=115.5u
xcth  VTH    VSS    cap_cmim w=36.5u  l=36.5u
.ends bias
