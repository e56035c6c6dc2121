* ---------------------------------------------------------------------------
* bridge_fixture.sp  four-wire 3 kOhm bridge with leads and cable
* ---------------------------------------------------------------------------
.subckt bridge_fixture SENSEP SENSEN INP INN P N VSS
+ params: x=0 vbridge=3.3 rarm=3k rlead=10 ccable=100p

* excitation from its own source, so its current is not in VDDA
vexc   EXC  VSS  {vbridge}
rlexp  EXC  TOP  {rlead}
rlexn  BOT  VSS  {rlead}

* arms, Vout = x VBS
rarm1  TOP  P    {rarm*(1-x)}
rarm2  P    BOT  {rarm*(1+x)}
rarm3  TOP  N    {rarm*(1+x)}
rarm4  N    BOT  {rarm*(1-x)}

* sense and output leads
rlsp   TOP  SENSEP {rlead}
rlsn   BOT  SENSEN {rlead}
rlip   P    INP    {rlead}
rlin   N    INN    {rlead}

* cable, on every lead
ccsp   SENSEP VSS {ccable}
ccsn   SENSEN VSS {ccable}
ccip   INP    VSS {ccable}
ccin   INN    VSS {ccable}
cctop  TOP    VSS {ccable}
ccbot  BOT    VSS {ccable}
.ends bridge_fixture
