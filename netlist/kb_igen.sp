* kb_igen current generator: I_ref = VDD / (2 R_ref), mirrored to every current of the macro
.subckt kb_igen VDD VSS EXC IBO IZ VT PH PHB GA GM TF0 TF1 TF2 TF3 TF4 TF5 TF6 TFB0 TFB1 TFB2 TFB3 TFB4 TFB5 TFB6
+ IBDA1 IBDA2 IBINT IBC1 IBC2 IBC3

* reference divider, 10 uA: taps 0.35 (VCP) and 0.5 (VHALF) of VDD
XRD1 VSS VCP VSS rppd w=1u l=442.625u b=0
XRD8 VCP VHALF VSS rppd w=1u l=189.271u b=0
XRD16 VHALF VDD VSS rppd w=1u l=632.166u b=0

* op-amp bias from a resistor, 10 uA, so the generator has no zero-current state
XRB0 VDD NB VSS rppd w=1u l=985.896u b=0
* gm/ID 9, low Vdsat for the tail at 3.0 V
XMNB NB NB VSS VSS sg13_hv_nmos w=20u l=4u ng=2

* op-amp, first stage
* 0.5 uA, gm 4 uS keeps Cc small against the 25 pF mirror gate
XM1 X1 VHALF TAIL VSS sg13_hv_nmos w=4u l=20u ng=1
XM2 X VR TAIL VSS sg13_hv_nmos w=4u l=20u ng=1
* 8 um2, offset of VR 1.4 mV sigma
XM3 X1 X1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XM4 X X1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1
* 1 uA
XMT TAIL NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* second stage and Miller compensation
* 40 uA, gm/ID 10: second pole above 4 MHz
XM6 GA X VDD VDD sg13_hv_pmos w=80u l=1u ng=8
XM7 GA NB VSS VSS sg13_hv_nmos w=80u l=4u ng=8
* 15 kOhm puts the zero near 2.5 MHz: the drawn mirror gates and their wiring cost 9 degrees
XRZ X CZ VSS rppd w=1u l=57.400u b=0
* 5 pF, loop crossover 0.5 MHz
XCC CZ GA cap_cmim w=58u l=58u

* slew boost: the op-amp slews GA at 1 uA / 5 pF, so after a fast supply ramp the mirror took 4 us to turn on.
* While VR lies more than about 0.1 V below VHALF, the pair XMBA/XMBB sends more than 4 of its 5 uA through
* XMBD, the excess lands in XMBN, and XMBG and XMBT add pull-down on GA and tail current to the first stage.
* At the operating point XMBK takes all of XMBM's 2.5 uA, BN rests near 0.1 V and both boosts are off.
XMBA BA VHALF BS VSS sg13_hv_nmos w=4u l=4u ng=1
XMBB VDD VR BS VSS sg13_hv_nmos w=4u l=4u ng=1
XMBS BS NB VSS VSS sg13_hv_nmos w=10u l=4u ng=1
XMBD BA BA VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMBM BN BA VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMBK BN NB VSS VSS sg13_hv_nmos w=8u l=4u ng=1
XMBN BN BN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* tail and GA boosts in about the ratio of Cc to the GM load, so X stays near its level while GA slews
XMBT TAIL BN VSS VSS sg13_hv_nmos w=8u l=2u ng=1
XMBG GA BN VSS VSS sg13_hv_nmos w=30u l=2u ng=3

* PMOS mirror, 2 uA per 2.2 um finger, L 7 um, gm/ID about 3
* I_B and I_Bo legs are 3080 um2 each, split in two for common centroid (ABBA): ratio sigma 0.065 %
* cascodes 2.5 um a finger at L 1 um, gates at 0.35 VDD so that IZ keeps 0.6 V across them at 3.0 V
XMPREF PREF GM VDD VDD sg13_hv_pmos w=52.8u l=7u ng=24
* the 25th unit of I_ref, through DUMP's replica into VR
XMPREP VG GM VDD VDD sg13_hv_pmos w=2.2u l=7u ng=1
XMCREF VR VCP PREF VDD sg13_hv_pmos w=62.5u l=1u ng=10
XMPBa PB GM VDD VDD sg13_hv_pmos w=220u l=7u ng=100
XMPBb PB GM VDD VDD sg13_hv_pmos w=220u l=7u ng=100
XMCB EXC VCP PB VDD sg13_hv_pmos w=500u l=1u ng=50
XMPBOa PBO GM VDD VDD sg13_hv_pmos w=220u l=7u ng=100
XMPBOb PBO GM VDD VDD sg13_hv_pmos w=220u l=7u ng=100
XMCBO IBO VCP PBO VDD sg13_hv_pmos w=500u l=1u ng=50
XMPZ PZ GM VDD VDD sg13_hv_pmos w=8.8u l=7u ng=4
XMCZ IZ VCP PZ VDD sg13_hv_pmos w=10u l=1u ng=2
XMPZZ PZZ GM VDD VDD sg13_hv_pmos w=17.6u l=7u ng=8
XMCZZ NCS VCP PZZ VDD sg13_hv_pmos w=20u l=1u ng=4
XMPIBDA1 PIBDA1 GM VDD VDD sg13_hv_pmos w=11u l=7u ng=5
XMCIBDA1 IBDA1 VCP PIBDA1 VDD sg13_hv_pmos w=12.5u l=1u ng=2
XMPIBDA2 PIBDA2 GM VDD VDD sg13_hv_pmos w=11u l=7u ng=5
XMCIBDA2 IBDA2 VCP PIBDA2 VDD sg13_hv_pmos w=12.5u l=1u ng=2
XMPIBINT PIBINT GM VDD VDD sg13_hv_pmos w=11u l=7u ng=5
XMCIBINT IBINT VCP PIBINT VDD sg13_hv_pmos w=12.5u l=1u ng=2
XMPIBC1 PIBC1 GM VDD VDD sg13_hv_pmos w=11u l=7u ng=5
XMCIBC1 IBC1 VCP PIBC1 VDD sg13_hv_pmos w=12.5u l=1u ng=2
XMPIBC2 PIBC2 GM VDD VDD sg13_hv_pmos w=11u l=7u ng=5
XMCIBC2 IBC2 VCP PIBC2 VDD sg13_hv_pmos w=12.5u l=1u ng=2
XMPIBC3 PIBC3 GM VDD VDD sg13_hv_pmos w=11u l=7u ng=5
XMCIBC3 IBC3 VCP PIBC3 VDD sg13_hv_pmos w=12.5u l=1u ng=2

* 2 I_0 sink, low-voltage cascode mirror, steered between IZ and DUMP
* The cascode gates sit one resistor drop above the mirror gate (2 I_0 x 26 kOhm, 0.41 V at tt), which keeps
* all four devices saturated from ss_cold at 3.0 V to ff_hot at 3.6 V. A tap of VDD could not do both.
XRCS NCS ND1 VSS rppd w=1u l=100u b=0
XMNCD ND1 NCS ND2 VSS sg13_hv_nmos w=20u l=1u ng=2
XMND ND2 ND1 VSS VSS sg13_hv_nmos w=12u l=4u ng=2
XMNS NS2 ND1 VSS VSS sg13_hv_nmos w=12u l=4u ng=2
XMNCS NSC NCS NS2 VSS sg13_hv_nmos w=20u l=1u ng=2
XMSZ IZ PH NSC VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMSD DUMP PHB NSC VSS sg13_hv_nmos w=2u l=0.45u ng=1

* DUMP replica: XMR carries one mirror unit (XMPREP) into VR, which the op-amp holds at VDD/2 as the
* integrator holds IZ. The follower XMFD is eight XMR fingers at 2 I_0, so both run at one current density
* over one source voltage and DUMP follows VR at every corner. Wide fingers keep VG low enough for XMPREP.
XMR VG VG VR VSS sg13_hv_nmos w=4u l=1u ng=1
XMFD VDD VG DUMP VSS sg13_hv_nmos w=32u l=1u ng=8
* keeper: while PH steers the sink to IZ, XRK (99 kOhm, about 2 I_0 at VDD/2) keeps the follower's current,
* so DUMP does not drift up between reversals
XMSK DUMP PH NK VSS sg13_hv_nmos w=2u l=0.45u ng=1
XRK NK VSS VSS rppd w=1u l=380u b=0

* R_ref, built on a 967 Ohm unit (w 2u, l 7.328u, 8 LSB). Segments of 1, 2 and 4 LSB are parallel units drawn
* as one wider resistor, longer ones are series units drawn as one resistor of the same value.
* segment 0 (1 LSB) at the rail end; switch on-resistance 2 % of its segment at its node voltage
XRRAS0P0 RA0 VSS VSS rppd w=16u l=7.328u b=0
XMRAW0 RA0 TFB0 VSS VSS sg13_hv_nmos w=618u l=0.45u ng=62
* segment 1 (2 LSB)
XRRAS1P0 RA1 RA0 VSS rppd w=8u l=7.328u b=0
XMRAW1 RA1 TFB1 RA0 VSS sg13_hv_nmos w=309u l=0.45u ng=31
* segment 2 (4 LSB)
XRRAS2P0 RA2 RA1 VSS rppd w=4u l=7.328u b=0
XMRAW2 RA2 TFB2 RA1 VSS sg13_hv_nmos w=155u l=0.45u ng=16
* segment 3 (8 LSB)
XRRAS3U0 RA3 RA2 VSS rppd w=2u l=7.328u b=0
XMRAW3 RA3 TFB3 RA2 VSS sg13_hv_nmos w=78u l=0.45u ng=8
* segment 4 (16 LSB)
XRRAS4U0 RA4 RA3 VSS rppd w=2u l=14.926u b=0
XMRAW4 RA4 TFB4 RA3 VSS sg13_hv_nmos w=39u l=0.45u ng=4
* segment 5 (32 LSB)
XRRAS5U0 RA5 RA4 VSS rppd w=2u l=30.130u b=0
XMRAW5 RA5 TFB5 RA4 VSS sg13_hv_nmos w=20u l=0.45u ng=2
* segment 6 (64 LSB)
XRRAS6U0 RA6 RA5 VSS rppd w=2u l=60.515u b=0
XMRAW6 RA6 TFB6 RA5 VSS sg13_hv_nmos w=10.4u l=0.45u ng=1
* fixed part: R(code) = 26.23k (1 + 0.0046 code) at tt, 0.789 to 1.251 of R(58), so the
* corners and DA1's offset spread at 3 sigma trim with codes to spare at both ends
XRRAF0 RA6 RAF29 VSS rppd w=2u l=196.790u b=0
XRRAH0 VR RAF29 VSS rppd w=4u l=7.328u b=0
* V_T divider, lower copy
* segment 0 (1 LSB) at the rail end; switch on-resistance 2 % of its segment at its node voltage
XRRLS0P0 RL0 VSS VSS rppd w=16u l=7.328u b=0
XMRLW0 RL0 TFB0 VSS VSS sg13_hv_nmos w=618u l=0.45u ng=62
* segment 1 (2 LSB)
XRRLS1P0 RL1 RL0 VSS rppd w=8u l=7.328u b=0
XMRLW1 RL1 TFB1 RL0 VSS sg13_hv_nmos w=309u l=0.45u ng=31
* segment 2 (4 LSB)
XRRLS2P0 RL2 RL1 VSS rppd w=4u l=7.328u b=0
XMRLW2 RL2 TFB2 RL1 VSS sg13_hv_nmos w=155u l=0.45u ng=16
* segment 3 (8 LSB)
XRRLS3U0 RL3 RL2 VSS rppd w=2u l=7.328u b=0
XMRLW3 RL3 TFB3 RL2 VSS sg13_hv_nmos w=78u l=0.45u ng=8
* segment 4 (16 LSB)
XRRLS4U0 RL4 RL3 VSS rppd w=2u l=14.926u b=0
XMRLW4 RL4 TFB4 RL3 VSS sg13_hv_nmos w=39u l=0.45u ng=4
* segment 5 (32 LSB)
XRRLS5U0 RL5 RL4 VSS rppd w=2u l=30.130u b=0
XMRLW5 RL5 TFB5 RL4 VSS sg13_hv_nmos w=20u l=0.45u ng=2
* segment 6 (64 LSB)
XRRLS6U0 RL6 RL5 VSS rppd w=2u l=60.515u b=0
XMRLW6 RL6 TFB6 RL5 VSS sg13_hv_nmos w=10.4u l=0.45u ng=1
* fixed part: R(code) = 26.23k (1 + 0.0046 code) at tt, 0.789 to 1.251 of R(58), so the
* corners and DA1's offset spread at 3 sigma trim with codes to spare at both ends
XRRLF0 RL6 RLF29 VSS rppd w=2u l=196.790u b=0
XRRLH0 VT RLF29 VSS rppd w=4u l=7.328u b=0
* V_T divider, upper copy, PMOS switches at the VDD end
* segment 0 (1 LSB) at the rail end; switch on-resistance 2 % of its segment at its node voltage
XRRUS0P0 RU0 VDD VSS rppd w=16u l=7.328u b=0
XMRUW0 RU0 TF0 VDD VDD sg13_hv_pmos w=2350u l=0.45u ng=235
* segment 1 (2 LSB)
XRRUS1P0 RU1 RU0 VSS rppd w=8u l=7.328u b=0
XMRUW1 RU1 TF1 RU0 VDD sg13_hv_pmos w=1175u l=0.45u ng=118
* segment 2 (4 LSB)
XRRUS2P0 RU2 RU1 VSS rppd w=4u l=7.328u b=0
XMRUW2 RU2 TF2 RU1 VDD sg13_hv_pmos w=594u l=0.45u ng=59
* segment 3 (8 LSB)
XRRUS3U0 RU3 RU2 VSS rppd w=2u l=7.328u b=0
XMRUW3 RU3 TF3 RU2 VDD sg13_hv_pmos w=300u l=0.45u ng=30
* segment 4 (16 LSB)
XRRUS4U0 RU4 RU3 VSS rppd w=2u l=14.926u b=0
XMRUW4 RU4 TF4 RU3 VDD sg13_hv_pmos w=154u l=0.45u ng=15
* segment 5 (32 LSB)
XRRUS5U0 RU5 RU4 VSS rppd w=2u l=30.130u b=0
XMRUW5 RU5 TF5 RU4 VDD sg13_hv_pmos w=80u l=0.45u ng=8
* segment 6 (64 LSB)
XRRUS6U0 RU6 RU5 VSS rppd w=2u l=60.515u b=0
XMRUW6 RU6 TF6 RU5 VDD sg13_hv_pmos w=43.3u l=0.45u ng=4
* fixed part: R(code) = 26.23k (1 + 0.0046 code) at tt, 0.789 to 1.251 of R(58), so the
* corners and DA1's offset spread at 3 sigma trim with codes to spare at both ends
XRRUF0 RU6 RUF29 VSS rppd w=2u l=196.790u b=0
XRRUH0 VT RUF29 VSS rppd w=4u l=7.328u b=0
.ends kb_igen
