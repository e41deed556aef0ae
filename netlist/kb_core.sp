* kb_core: the kitebridge macro, leaves wired to the pins
* Leaves come from their own files, which every deck includes ahead of this one.

* The loops are closed in kb_core, so the stability bench can open them on kb_core_open:
* GA to GM (generator), V1 to CF (integrator), LA to LB and LC to LD in each transconductor.
.subckt kb_core_open VDD VSS VDDD EXC SENP SENN RBO FOUT TF0 TF1 TF2 TF3 TF4 TF5 TF6 TR0 TR1 TR2 TR3 TR4 GA GM V1 CF LA1 LB1 LC1 LD1 LA2 LB2 LC2 LD2

* code level shifters
XLF0 VDD VDDD VSS TF0 TFH0 TFHB0 kb_ls
XLF1 VDD VDDD VSS TF1 TFH1 TFHB1 kb_ls
XLF2 VDD VDDD VSS TF2 TFH2 TFHB2 kb_ls
XLF3 VDD VDDD VSS TF3 TFH3 TFHB3 kb_ls
XLF4 VDD VDDD VSS TF4 TFH4 TFHB4 kb_ls
XLF5 VDD VDDD VSS TF5 TFH5 TFHB5 kb_ls
XLF6 VDD VDDD VSS TF6 TFH6 TFHB6 kb_ls
XLR0 VDD VDDD VSS TR0 TRH0 TRHB0 kb_ls
XLR1 VDD VDDD VSS TR1 TRH1 TRHB1 kb_ls
XLR2 VDD VDDD VSS TR2 TRH2 TRHB2 kb_ls
XLR3 VDD VDDD VSS TR3 TRH3 TRHB3 kb_ls
XLR4 VDD VDDD VSS TR4 TRH4 TRHB4 kb_ls

* current generator
XIGEN VDD VSS EXC IBO INT VT PH PHB GA GM TFH0 TFH1 TFH2 TFH3 TFH4 TFH5 TFH6 TFHB0 TFHB1 TFHB2 TFHB3 TFHB4 TFHB5 TFHB6 IBDA1 IBDA2 IBINT IBC1 IBC2 IBC3 kb_igen

* R_bo and the degeneration resistors
XRBANK IBO RBO G1A G1B G2A G2B TRH0 TRH1 TRH2 TRH3 TRH4 TRHB0 TRHB1 TRHB2 TRHB3 TRHB4 VDD VSS kb_rbank

* DA1 on the bridge outputs, DA2 on the bridge top against R_bo
XDA1 VDD VSS SENP SENN CK CKB G1A G1B INT IBDA1 LA1 LB1 LC1 LD1 kb_da1
XDA2 VDD VSS EXC IBO CK CKB G2A G2B VT IBDA2 LA2 LB2 LC2 LD2 kb_da2 nout=1.05

* integrator and window
XINT VDD VSS INT V1 CF VTL VTH IBINT kb_integ

* window and phase comparators
XC1 VDD VSS V1 VTH SET IBC1 kb_cmp
XC2 VDD VSS VTL V1 RST IBC2 kb_cmp
XC3 VDD VSS V1 VT V2 IBC3 kb_cmp

* latch, phases and EX-OR
XLOGIC VDD VSS SET RST V2 CK CKB PH PHB FOUT kb_logic

* estimated wire loads between blocks, 0.1 fF/um of routing at the expected lengths; the GA-GM loop
* lies inside the drawn kb_igen, whose extraction carries it
CW_INT INT VSS 40f
CW_V1 V1 VSS 60f
CW_VT VT VSS 40f
CW_EXC EXC VSS 30f
CW_IBO IBO VSS 30f
CW_SENP SENP VSS 20f
CW_SENN SENN VSS 20f
CW_G1A G1A VSS 20f
CW_G1B G1B VSS 20f
CW_G2A G2A VSS 20f
CW_G2B G2B VSS 20f
CW_VTL VTL VSS 20f
CW_VTH VTH VSS 20f
CW_SET SET VSS 10f
CW_RST RST VSS 10f
CW_V2 V2 VSS 10f
CW_CK CK VSS 40f
CW_CKB CKB VSS 40f
CW_PH PH VSS 20f
CW_PHB PHB VSS 20f
CW_IBDA1 IBDA1 VSS 20f
CW_IBDA2 IBDA2 VSS 20f
CW_IBINT IBINT VSS 20f
CW_IBC1 IBC1 VSS 20f
CW_IBC2 IBC2 VSS 20f
CW_IBC3 IBC3 VSS 20f
.ends

.subckt kb_core VDD VSS VDDD EXC SENP SENN RBO FOUT TF0 TF1 TF2 TF3 TF4 TF5 TF6 TR0 TR1 TR2 TR3 TR4
XOPEN VDD VSS VDDD EXC SENP SENN RBO FOUT TF0 TF1 TF2 TF3 TF4 TF5 TF6 TR0 TR1 TR2 TR3 TR4 GA GA V1 V1 LA1 LA1 LC1 LC1 LA2 LA2 LC2 LC2 kb_core_open
.ends
