* kb_cmp: continuous-time rail-to-rail comparator, OUT high while INP > INN
.subckt kb_cmp VDD VSS INP INN OUT IB

* bias from the 10 uA input, 5 uA a 1 um finger
XMB0 IB IB VSS VSS sg13_hv_nmos w=2u l=1u ng=2
* NMOS tail, 15 uA
XMB1 TN IB VSS VSS sg13_hv_nmos w=3u l=1u ng=3
* PMOS reference, 5 uA
XMB2 PB IB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMB3 PB PB VDD VDD sg13_hv_pmos w=4u l=1u ng=1
* PMOS tail, 16.5 uA
XMB4 TP PB VDD VDD sg13_hv_pmos w=12u l=1u ng=3

* Cascode gates from a replica of the cascode stacked on a triode device (2.5 uA each),
* which tracks the mirrors' Vdsat over the corners better than a single diode. At ff_hot
* the diode-side cascodes sit at the edge of saturation.
XMB5 VCN PB VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMB6 VCN VCN N6 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMB6A N6 VCN VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMB7 VCP IB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMB8 VCP VCP N8 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
XMB8A N8 VCP VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1

* NMOS pair, from about 1.2 V up, 7.5 uA a side at gm/ID 17
XMN1 PU INP TN VSS sg13_hv_nmos w=7u l=0.45u ng=2
XMN2 PD2 INN TN VSS sg13_hv_nmos w=7u l=0.45u ng=2

* PMOS pair, up to about VDD - 1.1 V, 8 uA a side at gm/ID 15
* bulk on its own well at the tail, for headroom
XMP1 ND INP TP TP sg13_hv_pmos w=32u l=0.45u ng=4
XMP2 NU2 INN TP TP sg13_hv_pmos w=32u l=0.45u ng=4

* PU sums N1 and P2 and pulls X up 1:5. The low-voltage cascodes hold both mirror
* devices at the same VDS wherever X sits. The cascodes run at 5 uA/um to keep X light.
XMPU PUS PU VDD VDD sg13_hv_pmos w=6u l=0.45u ng=1
XMPUC PU VCP PUS VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMO1 XS1 PU VDD VDD sg13_hv_pmos w=30u l=0.45u ng=5
XMO1C X VCP XS1 VDD sg13_hv_pmos w=15u l=0.45u ng=5

* N2 into ND, cascoded 1:1 at the density of PU, so that the NMOS pair's drains match
XMPD PDS PD2 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMPDC PD2 VCP PDS VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMPM PMS PD2 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMPMC ND VCP PMS VDD sg13_hv_pmos w=3u l=0.45u ng=1

* P2 into PU, cascoded 1:1
XMNU NUS NU2 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMNUC NU2 VCN NUS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMNM NMS NU2 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMNMC PU VCN NMS VSS sg13_hv_nmos w=3u l=0.45u ng=1

* ND sums P1 and N2 and pulls X down 1:5 without a cascode. The output device matches
* its diode exactly when X sits at V(ND), and that is where MS below trips. Every ratio
* is made of equal fingers, because the hv NMOS current per um changes with finger width.
* 7 uA/um keeps X small: a larger ratio or a lower density only adds capacitance to X.
XMND ND ND VSS VSS sg13_hv_nmos w=2.25u l=0.45u ng=1
XMO2 X ND VSS VSS sg13_hv_nmos w=11.25u l=0.45u ng=5

* trip detector: MS at the density of XMND against 11 uA from MSL. MSW opens the load
* while X is high, so neither state draws current. Kept small, since its Miller
* capacitance sits on X.
XMS Z X VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMSW Z X ZS VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSL ZS PB VDD VDD sg13_hv_pmos w=8u l=1u ng=2

* restore to rails, tapered up to the logic gate input
XMI1 Y1 Z VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMI2 Y1 Z VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI3 Y2 Y1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMI4 Y2 Y1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMI5 OUT Y2 VDD VDD sg13_hv_pmos w=6u l=0.45u ng=1
XMI6 OUT Y2 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1

.ends
