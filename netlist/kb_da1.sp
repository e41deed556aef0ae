* kb_da1: DA1, the same chopped follower pair resized for bandwidth on R_G1 = 1 kOhm
.subckt kb_da1 VDD VSS INP INN CK CKB GA GB OUT IB LA LB LC LD

* input device and its n-well
* The well's junction to the substrate is in no model and loads GA and GB, so it is drawn here as in kb_da2:
* active plus a 1.5 um tie ring a side at 0.070 fF/um2 and 0.47 fF/um, 0.24 pF for 1000u/1.5u in 20 fingers.
.param win=1000u lin=1.5u ngin=20
.param lact={ngin*lin + 0.68u + (ngin-1)*0.38u}
.param cnw={70u*(lact + 3u)*(win/ngin + 3u) + 0.47n*2*(lact + win/ngin + 6u)}

* bias, 5 uA units from IB
XMB0  IB   IB   VSS VSS sg13_hv_nmos w=10u l=8u ng=1
XMB1  PB   IB   VSS VSS sg13_hv_nmos w=40u l=8u ng=4
XMB2  VCP  IB   VSS VSS sg13_hv_nmos w=5u l=8u ng=1
XMB3  VCK  IB   VSS VSS sg13_hv_nmos w=5u l=8u ng=1
* The PMOS sources run at gm/ID 1.5. Their gate area on PB is then a quarter of what gm/ID 3 would need for
* the same current error, and PB settles within 2 us of a fast supply ramp.
XMPB  PB   PB   VDD VDD sg13_hv_pmos w=16u l=8u ng=2
XMPN  VCN  PB   VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XMPD  VBD  PB   VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMPS  VSB  PB   VDD VDD sg13_hv_pmos w=16u l=8u ng=2

* cascode gates one resistor drop from a diode near the cascode's density
XMNCB VCN  VCN  RCN VSS sg13_hv_nmos w=8u l=1u ng=1
XRCN  RCN  VSS  VSS rppd w=0.5u l=185u b=0
XMPCB VCP  VCP  RCP VDD sg13_hv_pmos w=2.5u l=0.5u ng=1
XRCP  VDD  RCP  VSS rppd w=0.5u l=190u b=0
XMPK  VCK  VCK  RCK VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRCK  VDD  RCK  VSS rppd w=0.5u l=470u b=0

* fold gate from a replica of the follower's V_SG
* The wide short diode puts D 0.35 V under GA at 0.22 V of input. The input device's margin at 0.14 V keeps
* eta1 flat over the common mode, and the sink still keeps 60 mV at ff_hot.
XMNBD VBD  VBD  RBD VSS sg13_hv_nmos w=160u l=0.5u ng=8
XMPBD VSS  VSS  RBD RBD sg13_hv_pmos w=40u l=1.5u ng=1

* sink gate from a replica at the sink's density and 0.16 V drop
XMNS  VSB  VSB  RSB VSS sg13_hv_nmos w=75.2u l=4u ng=2
XRSB  RSB  VSS  VSS rppd w=4u l=62.5u b=0

* chopper
XSP1 INP CK  GP VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSP2 INN CKB GP VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSN1 INN CK  GN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSN2 INP CKB GN VSS sg13_hv_nmos w=10u l=0.45u ng=2

* positive side follower
* 285 uA, 250 uA for the input device and 35 uA boost rest current; the cascode keeps the source's drain off GA
XMIP  KP   PB   VDD VDD sg13_hv_pmos w=114u l=8u ng=19
XMKP  GA   VCK  KP  VDD sg13_hv_pmos w=60u l=0.5u ng=6
* gm1 2.6 mS at gm/ID 10.4, so the R_G1 load takes less of the differential loop gain
XM1P  DP   GP   GA  GA  sg13_hv_pmos w={win} l={lin} ng={ngin}
CNWP  GA   VSS  {cnw}
XMSP  DP   VSB  SSP VSS sg13_hv_nmos w=601u l=4u ng=13
XRSP  SSP  VSS  VSS rppd w=71.7u l=140u b=0
* folds 70 uA
XMDP  LA   VBD  DP  VSS sg13_hv_nmos w=120u l=1u ng=12
XMEP  LA   PB   VDD VDD sg13_hv_pmos w=28u l=8u ng=4
* boost at gm/ID 5, which keeps LA above the fold cascode's needs
XM2P  CP   LB   VSS VSS sg13_hv_nmos w=12u l=2.5u ng=2
XMC2P GA   VCN  CP  VSS sg13_hv_nmos w=40u l=0.5u ng=4
* 338 fF with a 13 kOhm lead zero
XCCP  LA   ZP   cap_cmim w=15u l=15u
XRZP  ZP   VSS  VSS rppd w=1u l=50u b=0

* negative side follower
XMIN  KN   PB   VDD VDD sg13_hv_pmos w=114u l=8u ng=19
XMKN  GB   VCK  KN  VDD sg13_hv_pmos w=60u l=0.5u ng=6
XM1N  DN   GN   GB  GB  sg13_hv_pmos w={win} l={lin} ng={ngin}
CNWN  GB   VSS  {cnw}
XMSN  DN   VSB  SSN VSS sg13_hv_nmos w=601u l=4u ng=13
XRSN  SSN  VSS  VSS rppd w=71.7u l=140u b=0
XMDN  LC   VBD  DN  VSS sg13_hv_nmos w=120u l=1u ng=12
XMEN  LC   PB   VDD VDD sg13_hv_pmos w=28u l=8u ng=4
XM2N  CN   LD   VSS VSS sg13_hv_nmos w=12u l=2.5u ng=2
XMC2N GB   VCN  CN  VSS sg13_hv_nmos w=40u l=0.5u ng=4
XCCN  LC   ZN   cap_cmim w=15u l=15u
XRZN  ZN   VSS  VSS rppd w=1u l=50u b=0

* common-mode damping
* D and D' moving in phase lift the shared sink gate through these capacitors, so the sinks take the common-mode
* signal off the fold. In differential mode VSB stays put and only the capacitance remains. Without them the
* common-mode loop, which has no R_G1 load, keeps only 48 to 57 degrees over the corners.
XCXP  DP   VSB  cap_cmim w=26u l=26u
XCXN  DN   VSB  cap_cmim w=26u l=26u

* output
XM3P  SP   LB   VSS VSS sg13_hv_nmos w=12u l=2.5u ng=2
XMC3P OUT  VCN  SP  VSS sg13_hv_nmos w=40u l=0.5u ng=4
XM3N  SN   LD   VSS VSS sg13_hv_nmos w=12u l=2.5u ng=2
XMC3N PD   VCN  SN  VSS sg13_hv_nmos w=40u l=0.5u ng=4
* 48 um2 for 0.1 mV of offset; 16u/1u settles 0.5 ns sooner after a chop but has 1.5 times the offset
XM5   P5   PD   VDD VDD sg13_hv_pmos w=32u l=1.5u ng=4
XMC5  PD   VCP  P5  VDD sg13_hv_pmos w=16u l=0.5u ng=2
XM6   P6   PD   VDD VDD sg13_hv_pmos w=32u l=1.5u ng=4
XMC6  OUT  VCP  P6  VDD sg13_hv_pmos w=16u l=0.5u ng=2
.ends kb_da1
