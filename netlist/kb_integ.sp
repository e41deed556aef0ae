* kb_integ: integrator amplifier with C0 and the window divider
.subckt kb_integ VDD VSS IN OUT CF VTL VTH IB

* window divider, four quarters of 2 x 10.3 kOhm, 40 uA at 3.3 V
* w=2u for matching, which sets the window centre against VT
XRH1 VDD RH VSS rppd w=2u l=79u b=0
XRH2 RH VTH VSS rppd w=2u l=79u b=0
XRM1 VTH RM VSS rppd w=2u l=79u b=0
XRM2 RM VMID VSS rppd w=2u l=79u b=0
XRL1 VMID RL VSS rppd w=2u l=79u b=0
XRL2 RL VTL VSS rppd w=2u l=79u b=0
XRB1 VTL RB VSS rppd w=2u l=79u b=0
XRB2 RB VSS VSS rppd w=2u l=79u b=0

* tap decoupling, 0.6 pF each against comparator kickback
XCH VTH VSS cap_cmim w=20u l=20u
XCM VMID VSS cap_cmim w=20u l=20u
XCL VTL VSS cap_cmim w=20u l=20u

* C0, 4.75 pF with the perimeter term
* The top plate goes on the virtual ground, so the bottom-plate parasitic lands on the driven CF side.
XC0 IN CF cap_cmim w=56.2u l=56.2u

* bias from the 10 uA input
XMB0 IB IB VSS VSS sg13_hv_nmos w=4u l=1u ng=1  $ unit sink, gm/ID 8 at L=1u
XMB1 PB IB VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XMB2 PB PB VDD VDD sg13_hv_pmos w=6u l=1u ng=1  $ PMOS unit at gm/ID 6 to keep mirror widths down
XMB3 CP IB VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XMB4 CPX CP VDD VDD sg13_hv_pmos w=4u l=2u ng=1  $ sets 0.3 V across the PMOS loads
XMB5 CP CP CPX VDD sg13_hv_pmos w=6u l=0.45u ng=1  $ replica of XM5A at half current
XMB6 CN PB VDD VDD sg13_hv_pmos w=6u l=1u ng=1
XMB7 CN CN CNX VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ replica of XM3A at half current
XMB8 CNX CN VSS VSS sg13_hv_nmos w=2u l=2u ng=1  $ sets 0.3 V across the folding sinks

* input pair, 20 uA a side
XMT TAIL PB VDD VDD sg13_hv_pmos w=24u l=1u ng=4  $ 40 uA, 0.7 V of headroom at ss_cold
XM1A FA IN TAIL TAIL sg13_hv_pmos w=32u l=0.45u ng=4  $ gm/ID 11.5, 0.26 mS sets GBW with Cc
XM1B FB VMID TAIL TAIL sg13_hv_pmos w=32u l=0.45u ng=4

* folding sinks and cascodes
XM2A FA IB VSS VSS sg13_hv_nmos w=16u l=1u ng=4  $ 40 uA, 0.3 V across them
XM2B FB IB VSS VSS sg13_hv_nmos w=16u l=1u ng=4
XM3A MIR CN FA VSS sg13_hv_nmos w=4u l=0.45u ng=2  $ 20 uA, short L keeps the folding pole high
XM3B X CN FB VSS sg13_hv_nmos w=4u l=0.45u ng=2

* wide-swing cascoded mirror load
XM4A PA MIR VDD VDD sg13_hv_pmos w=12u l=0.45u ng=2  $ 20 uA, gm/ID 8
XM4B PX MIR VDD VDD sg13_hv_pmos w=12u l=0.45u ng=2
XM5A MIR CP PA VDD sg13_hv_pmos w=12u l=0.45u ng=2
XM5B X CP PX VDD sg13_hv_pmos w=12u l=0.45u ng=2

* output stage
* A single folded-cascode stage must carry I_0 at its input, so the virtual ground steps by
* 2 I_0 / gm at each reversal and lags C0 / gm (26 ns at 0.18 mS). The class-A stage takes that current.
XM6 OUT X VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2  $ 65 uA, gm 0.64 mS against the 0.15 pF load
XM7 OUT PB VDD VDD sg13_hv_pmos w=36u l=1u ng=6  $ 65 uA, well above I_0 + I_g

* Miller compensation, 0.3 pF for 120 MHz
* Rz, about three times 1/gm of XM6, puts the zero in the left half-plane under the crossover. Its length is set
* with every load that kb_core puts on the loop: the comparators and the wire on OUT, and on the input node DA1's
* output, kb_igen's switched I_0 and the wire, with I_0 drawn through it. A longer Rz pushes the crossover past
* 250 MHz at ss_cold, where the margin falls away.
XRZ X XZ VSS rppd w=1u l=18u b=0
XCC XZ OUT cap_cmim w=14.1u l=14.1u
.ends
