* kb_da: chopped PMOS-input transconductor
.subckt kb_da VDD VSS INP INN CK CKB GA GB OUT IB LA LB LC LD params: nout=1

* bias
* 10 uA in, long L for sink matching
XMB0  IB   IB   VSS VSS sg13_hv_nmos w=10u l=8u ng=1
XMB1  PB   IB   VSS VSS sg13_hv_nmos w=5u l=8u ng=1
XMB2  VCP  IB   VSS VSS sg13_hv_nmos w=2.5u l=8u ng=1
* 5 uA unit, L 4u to cut CLM in the sources
XMPB  PB   PB   VDD VDD sg13_hv_pmos w=10u l=4u ng=1
XMPCB VCP  VCP  VDD VDD sg13_hv_pmos w=1u l=8u ng=1
XMPN  VCN  PB   VDD VDD sg13_hv_pmos w=5u l=4u ng=1
XMNCB VCN  VCN  VSS VSS sg13_hv_nmos w=1u l=8u ng=1
* 2.5 uA, same density as XMDP, so the 0.3 V on XRBD sets D
XMPD  VBD  PB   VDD VDD sg13_hv_pmos w=5u l=4u ng=1
XMNBD VBD  VBD  RBD VSS sg13_hv_nmos w=5u l=1u ng=1
XRBD  RBD  VSS  VSS rppd w=0.5u l=230u b=0

* chopper
* inputs below 0.6 V, NMOS alone is enough
XSP1 INP CK  GP VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSP2 INN CKB GP VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSN1 INN CK  GN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSN2 INP CKB GN VSS sg13_hv_nmos w=10u l=0.45u ng=2

* positive side follower
* 40 uA: 20 uA for the input device, 20 uA rest current of the boost device (DA2 swings 16 uA)
XMIP  GA   PB   VDD VDD sg13_hv_pmos w=80u l=4u ng=4
* Bulk on its own source: bulk at VDD cost eta 0.76 through body effect.
* 175 um2 at L 0.7u: its gate capacitance is the pole at GA that sets DA2's margin, 750 um2 gave 53 deg.
XM1P  DP   GP   GA  GA  sg13_hv_pmos w=250u l=0.7u ng=10
* 30 uA, gm/ID 5 for offset
XMSP  DP   IB   VSS VSS sg13_hv_nmos w=30u l=8u ng=6
* folds 10 uA, holds D near 0.3 V; 10 uA rather than 5 moves the pole at D up
XMDP  LA   VBD  DP  VSS sg13_hv_nmos w=20u l=1u ng=2
XMEP  LA   PB   VDD VDD sg13_hv_pmos w=20u l=4u ng=2
* boost, 20 uA at rest; L 1u halves the gate load on LA
XM2P  CP   LB   VSS VSS sg13_hv_nmos w=40u l=1u ng=2
XMC2P GA   VCN  CP  VSS sg13_hv_nmos w=40u l=1u ng=2
* 0.43 pF with a 4.2 kOhm lead zero, 70 deg or more at every corner
XCCP  LA   ZP   cap_cmim w=17u l=17u
XRZP  ZP   VSS  VSS rppd w=1u l=16u b=0

* negative side follower
XMIN  GB   PB   VDD VDD sg13_hv_pmos w=80u l=4u ng=4
XM1N  DN   GN   GB  GB  sg13_hv_pmos w=250u l=0.7u ng=10
XMSN  DN   IB   VSS VSS sg13_hv_nmos w=30u l=8u ng=6
XMDN  LC   VBD  DN  VSS sg13_hv_nmos w=20u l=1u ng=2
XMEN  LC   PB   VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XM2N  CN   LD   VSS VSS sg13_hv_nmos w=40u l=1u ng=2
XMC2N GB   VCN  CN  VSS sg13_hv_nmos w=40u l=1u ng=2
XCCN  LC   ZN   cap_cmim w=17u l=17u
XRZN  ZN   VSS  VSS rppd w=1u l=16u b=0

* output
XM3P  SP   LB   VSS VSS sg13_hv_nmos w={nout*40u} l=1u ng=2
XMC3P OUT  VCN  SP  VSS sg13_hv_nmos w={nout*40u} l=1u ng=2
XM3N  SN   LD   VSS VSS sg13_hv_nmos w=40u l=1u ng=2
XMC3N PD   VCN  SN  VSS sg13_hv_nmos w=40u l=1u ng=2
XM5   P5   PD   VDD VDD sg13_hv_pmos w=64u l=2u ng=4
XMC5  PD   VCP  P5  VDD sg13_hv_pmos w=64u l=1u ng=4
XM6   P6   PD   VDD VDD sg13_hv_pmos w={nout*64u} l=2u ng=4
XMC6  OUT  VCP  P6  VDD sg13_hv_pmos w={nout*64u} l=1u ng=4
.ends kb_da
