* ---------------------------------------------------------------------------
* ota.sp  folded-cascode integrator OTA
* ---------------------------------------------------------------------------

.subckt ota INN INP OUT IB VDDA VSS

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* reference from the 10 uA sink at IB
xmpb    IB     IB     VDDA   VDDA   sg13_hv_pmos w=10u l=2u          ; 10 uA diode, long for ro
xmpn    vbn    IB     VDDA   VDDA   sg13_hv_pmos w=5u  l=2u          ; 5 uA into the sink diode
xmnb    vbn    vbn    VSS    VSS    sg13_hv_nmos w=2u  l=2u          ; sink unit at 5 uA

* cascode gates
* Both diodes are narrow and long, so they sit one overdrive above the
* cascodes they bias and leave about 0.4 V on the sinks and the mirror.
xmpc    vcn    IB     VDDA   VDDA   sg13_hv_pmos w=5u  l=2u          ; 5 uA
xmnc    vcn    vcn    VSS    VSS    sg13_hv_nmos w=1u  l=5u          ; fold nodes near 0.4 V
xmnp    vcp    vbn    VSS    VSS    sg13_hv_nmos w=2u  l=2u          ; one sink unit, 5 uA
xmpp    vcp    vcp    VDDA   VDDA   sg13_hv_pmos w=1u  l=2u          ; mirror Vsd near 0.45 V

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------

xmpt    tail   IB     VDDA   VDDA   sg13_hv_pmos w=80u l=2u ng=8     ; 8 x xmpb, 80 uA
xmp1    foldn  INN    tail   tail   sg13_hv_pmos w=80u l=0.5u ng=8   ; 0.5 uA/um for gm/Id
xmp2    foldp  INP    tail   tail   sg13_hv_pmos w=80u l=0.5u ng=8   ; matches xmp1

* ---------------------------------------------------------------------------
* Folding stage
* ---------------------------------------------------------------------------

xmn3    foldp  vbn    VSS    VSS    sg13_hv_nmos w=28u l=2u ng=4     ; 14 sink units, 70 uA
xmn4    foldn  vbn    VSS    VSS    sg13_hv_nmos w=28u l=2u ng=4     ; 14 sink units, 70 uA
xmn5    mir    vcn    foldp  VSS    sg13_hv_nmos w=15u l=1u          ; 30 uA cascode
xmn6    OUT    vcn    foldn  VSS    sg13_hv_nmos w=15u l=1u          ; 30 uA cascode

* wide-swing PMOS mirror
xmp7    mirs   mir    VDDA   VDDA   sg13_hv_pmos w=15u l=1u          ; short L keeps the mirror pole high
xmp8    outs   mir    VDDA   VDDA   sg13_hv_pmos w=15u l=1u          ; matches xmp7
xmp9    mir    vcp    mirs   VDDA   sg13_hv_pmos w=15u l=0.5u        ; 30 uA cascode
xmp10   OUT    vcp    outs   VDDA   sg13_hv_pmos w=15u l=0.5u        ; 30 uA cascode

.ends ota
