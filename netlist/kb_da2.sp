* kb_da2: chopped PMOS-input transconductor
.subckt kb_da2 VDD VSS INP INN CK CKB GA GB OUT IB LA LB LC LD params: nout=1

* input device and its n-well
* The well's junction to the substrate is in no model, and with the bulk on the source it loads GA and GB. We
* take the drawn well as the active (the kit's 0.34 um end and 0.38 um inner diffusions) plus 1.5 um a side
* for the tie ring, at the kit's n-well junction figures at zero bias, the largest: 0.070 fF/um2 and
* 0.47 fF/um (doutcaparea_mod in diodes.lib). That is 48 fF for 100u/0.7u in four fingers.
.param win=100u lin=0.7u ngin=4
.param lact={ngin*lin + 0.68u + (ngin-1)*0.38u}
.param cnw={70u*(lact + 3u)*(win/ngin + 3u) + 0.47n*2*(lact + win/ngin + 6u)}

* bias, 5 uA legs
XMB0  IB   IB   VSS VSS sg13_hv_nmos w=10u l=8u ng=1
XMB1  PB   IB   VSS VSS sg13_hv_nmos w=5u l=8u ng=1
XMB2  VCP  IB   VSS VSS sg13_hv_nmos w=5u l=8u ng=1
* short PMOS units keep the 60 uA sources' drains small on GA
XMPB  PB   PB   VDD VDD sg13_hv_pmos w=2.5u l=2u ng=1
XMPS  VSB  PB   VDD VDD sg13_hv_pmos w=2.5u l=2u ng=1
XMNS  VSB  VSB  VSS VSS sg13_hv_nmos w=20u l=4u ng=2

* Each cascode gate sits one resistor drop above a diode at the cascode's own density, so the drop lands on
* the device below over the corners: 0.50 V under the boost and output cascodes, 0.32 V under the fold
* (the sinks' drain) and 0.56 V under the PMOS mirror at tt. A drop scales with VDD, like the currents.
XMPN  VCN  PB   VDD VDD sg13_hv_pmos w=2.5u l=2u ng=1
XMNCB VCN  VCN  RCN VSS sg13_hv_nmos w=5u l=0.5u ng=1
XRCN  RCN  VSS  VSS rppd w=0.5u l=200u b=0
XMPD  VBD  PB   VDD VDD sg13_hv_pmos w=2.5u l=2u ng=1
XMNBD VBD  VBD  RBD VSS sg13_hv_nmos w=10u l=0.5u ng=1
XRBD  RBD  VSS  VSS rppd w=0.5u l=127u b=0
XRCP  VDD  RCP  VSS rppd w=0.5u l=225u b=0
XMPCB VCP  VCP  RCP VDD sg13_hv_pmos w=8u l=0.5u ng=1

* chopper
* inputs below 0.6 V, NMOS alone is enough
XSP1 INP CK  GP VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSP2 INN CKB GP VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSN1 INN CK  GN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSN2 INP CKB GN VSS sg13_hv_nmos w=10u l=0.45u ng=2

* positive side follower
* 60 uA: 20 uA for the input device and 40 uA rest current of the boost device, twice the 16 uA that
* DA2 swings, so the output mirror's current stays within 3:1 and its cascodes saturated at ff_hot
XMIP  GA   PB   VDD VDD sg13_hv_pmos w=30u l=2u ng=12
* 70 um2: the offset is chopped, and a smaller device lifts V_SG, which keeps GA above the boost
* cascode's needs at 0.26 V input and ff_hot; its gate and well set the pole at GA
XM1P  DP   GP   GA  GA  sg13_hv_pmos w={win} l={lin} ng={ngin}
CNWP  GA   VSS  {cnw}
* 30 uA near weak inversion, so D can sit at 0.32 V under the fold and above the sink's V_dsat;
* 480 um2 for 0.9 mV of the offset
XMSP  DP   VSB  VSS VSS sg13_hv_nmos w=120u l=4u ng=12
* folds 10 uA
XMDP  LA   VBD  DP  VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMEP  LA   PB   VDD VDD sg13_hv_pmos w=5u l=2u ng=2
* boost, 40 uA at rest; gm/ID 6.5 puts LA high enough for the fold at the boost's lowest current
XM2P  CP   LB   VSS VSS sg13_hv_nmos w=30u l=3u ng=3
XMC2P GA   VCN  CP  VSS sg13_hv_nmos w=40u l=0.5u ng=4
* 0.6 pF with a 5.2 kOhm lead zero
XCCP  LA   ZP   cap_cmim w=20u l=20u
XRZP  ZP   VSS  VSS rppd w=1u l=20u b=0

* negative side follower
XMIN  GB   PB   VDD VDD sg13_hv_pmos w=30u l=2u ng=12
XM1N  DN   GN   GB  GB  sg13_hv_pmos w={win} l={lin} ng={ngin}
CNWN  GB   VSS  {cnw}
XMSN  DN   VSB  VSS VSS sg13_hv_nmos w=120u l=4u ng=12
XMDN  LC   VBD  DN  VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMEN  LC   PB   VDD VDD sg13_hv_pmos w=5u l=2u ng=2
XM2N  CN   LD   VSS VSS sg13_hv_nmos w=30u l=3u ng=3
XMC2N GB   VCN  CN  VSS sg13_hv_nmos w=40u l=0.5u ng=4
XCCN  LC   ZN   cap_cmim w=20u l=20u
XRZN  ZN   VSS  VSS rppd w=1u l=20u b=0

* output
XM3P  SP   LB   VSS VSS sg13_hv_nmos w={nout*30u} l=3u ng=3
XMC3P OUT  VCN  SP  VSS sg13_hv_nmos w={nout*40u} l=0.5u ng=4
XM3N  SN   LD   VSS VSS sg13_hv_nmos w=30u l=3u ng=3
XMC3N PD   VCN  SN  VSS sg13_hv_nmos w=40u l=0.5u ng=4
* XM5's V_SG must hold its own V_dsat and the cascode's: gm/ID 4.6 at rest, and a wide short cascode
XM5   P5   PD   VDD VDD sg13_hv_pmos w=32u l=2u ng=2
XMC5  PD   VCP  P5  VDD sg13_hv_pmos w=64u l=0.5u ng=4
XM6   P6   PD   VDD VDD sg13_hv_pmos w={nout*32u} l=2u ng=2
XMC6  OUT  VCP  P6  VDD sg13_hv_pmos w={nout*64u} l=0.5u ng=4
.ends kb_da2
