* kb_logic: direction latch, phase drivers and EX-OR output, sg13_hv static CMOS
.subckt kb_logic VDD VSS SET RST V2 CK CKB PH PHB FOUT

* NOR latch, Q is VSW
XMQ1 Q1 RST VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMQ2 Q QB Q1 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMQ3 Q RST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMQ4 Q QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB1 B1 SET VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMB2 QB Q B1 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMB3 QB SET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB4 QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* chopper clocks, CK follows VSW
XMC1 CKN Q VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMC2 CKN Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMC3 CK CKN VDD VDD sg13_hv_pmos w=6u l=0.45u ng=1
XMC4 CK CKN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMC5 CKBN QB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMC6 CKBN QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMC7 CKB CKBN VDD VDD sg13_hv_pmos w=6u l=0.45u ng=1
XMC8 CKB CKBN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1

* offset-current phases, PH high while VSW is low
XMP1 PHN QB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMP2 PHN QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP3 PH PHN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP4 PH PHN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP5 PHBN Q VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMP6 PHBN Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP7 PHB PHBN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP8 PHB PHBN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* V2 in true and complement, two stages like Q and QB
XMV1 V2N V2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMV2 V2N V2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMV3 V2P V2N VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMV4 V2P V2N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* VSW delayed for the EX-OR alone. FOUT's other edge comes from C3, about 5 ns after the triangle crosses V_T,
* while the latch edge comes near the triangle's vertex, so the duty read short by that delay over the period.
* Four slow stages, each loaded with 54 fF, give 5.6 to 6.2 ns at every corner, as the comparator's path does.
XMD1 QD1 Q VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMD2 QD1 Q VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XCD1 QD1 VSS cap_cmim w=6u l=6u
XMD3 QD2 QD1 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMD4 QD2 QD1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XCD2 QD2 VSS cap_cmim w=6u l=6u
XMD5 QD3 QD2 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMD6 QD3 QD2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XCD3 QD3 VSS cap_cmim w=6u l=6u
XMD7 QD QD3 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMD8 QD QD3 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XCD4 QD VSS cap_cmim w=6u l=6u
XME1 QE1 QB VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XME2 QE1 QB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XCE1 QE1 VSS cap_cmim w=6u l=6u
XME3 QE2 QE1 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XME4 QE2 QE1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XCE2 QE2 VSS cap_cmim w=6u l=6u
XME5 QE3 QE2 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XME6 QE3 QE2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XCE3 QE3 VSS cap_cmim w=6u l=6u
XME7 QDB QE3 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XME8 QDB QE3 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XCE4 QDB VSS cap_cmim w=6u l=6u

* EX-OR as AOI22: X = not(QD.V2P + QDB.V2N)
XMX1 XA QD VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMX2 XA V2P VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMX3 X QDB XA VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMX4 X V2N XA VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMX5 X QD XB VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMX6 XB V2P VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMX7 X QDB XC VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMX8 XC V2N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* output buffer, taper 3.5 into 5 pF
XMF1 F1 X VDD VDD sg13_hv_pmos w=6u l=0.45u ng=1
XMF2 F1 X VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
XMF3 F2 F1 VDD VDD sg13_hv_pmos w=20u l=0.45u ng=2
XMF4 F2 F1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMF5 F3 F2 VDD VDD sg13_hv_pmos w=70u l=0.45u ng=7
XMF6 F3 F2 VSS VSS sg13_hv_nmos w=28u l=0.45u ng=4
XMF7 FOUT F3 VDD VDD sg13_hv_pmos w=240u l=0.45u ng=24
XMF8 FOUT F3 VSS VSS sg13_hv_nmos w=96u l=0.45u ng=12
.ends
