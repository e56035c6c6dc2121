* ---------------------------------------------------------------------------
* park_switch.sp  T-switch across Cint on a filtered VCM tap
* ---------------------------------------------------------------------------
.subckt park_switch VG VINT VCM PARK PARKB VSS

* While PARK is high, A and B short Cint and the OTA follows VCM with Iint
* flowing through both into its output. Released, C holds the middle node M
* on VPK, so A sees only the OTA offset across it and leaks no channel
* current into VG whatever VINT does.
* Each device is the kit's smallest: on at 2.5 V of gate drive, 1.25 uA
* drops a few mV, and size only adds junction capacitance and coupling.
xma   VG    PARK   M      VSS  sg13_hv_nmos w=0.3u l=0.45u       ; minimum, VG junction near 0.1 fF
xmb   M     PARK   VINT   VSS  sg13_hv_nmos w=0.3u l=0.45u       ; minimum, Vgs -0.5 V when off
xmc   M     PARKB  VPK    VSS  sg13_hv_nmos w=0.3u l=0.45u       ; minimum, carries only B's leakage

* VPK tap
* The cap takes the kicks of A, B and C at release and the charge that VINT
* couples onto M, so they stay off the string node of VCM.
xrpk  VCM   VPK    VSS    rppd w=0.5u l=36u                      ; about 19 kOhm, 20 ns with xcpk
xcpk  VPK   VSS    cap_cmim w=25.8u l=25.8u                      ; 1.0 pF
.ends park_switch
