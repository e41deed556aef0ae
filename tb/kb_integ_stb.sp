* kb_integ loop gain, broken between OUT and CF, with the loads that kb_core puts on both nodes
* The stability bench (kitebridge/stability.py) runs this deck at each corner and puts its solver options where the
* line '* solver' stands. OUT carries the three comparators and the wire on V1; the input node carries DA1's output,
* kb_igen's I_0 source and 2 I_0 sink and the wire on INT. A closed kb_igen, switched by PH, biases them all and
* drives DA1, as in kb_core. The loop is read by double injection in both offset-current states (PH low with CK
* high, PH high with CK low), each with OUT 0.9 VDD/4 (90% of the half-window) below mid-window, at it and above it.
.include ../netlist/kb_igen.sp
.include ../netlist/kb_integ.sp
.include ../netlist/kb_da1.sp
.include ../netlist/kb_cmp.sp

* solver

vdd vdd 0 {vdd}
.param vac=1 iac=0 phhi=0 ckhi=1 v1pos=0

* phases held by sources in place of kb_logic, through 200 Ohm
vph phs 0 {phhi*vdd}
vphb phbs 0 {(1 - phhi)*vdd}
rph ph phs 200
rphb phb phbs 200
vck ck 0 {ckhi*vdd}
vckb ckb 0 {(1 - ckhi)*vdd}

* kb_igen at the codes that the trim finds at each corner (trimmed bench): TF 58 at tt, TF 10 at ss_cold and
* TF 123 at ff_hot; the corners differ in supply, which picks them. TF sets I_0 and the integrator's own bias.
.param tfc={vdd > 3.45 ? 123 : (vdd < 3.15 ? 10 : 58)}
vt0 t0 0 {vdd*(floor(tfc/1) - 2*floor(tfc/2))}
vt1 t1 0 {vdd*(floor(tfc/2) - 2*floor(tfc/4))}
vt2 t2 0 {vdd*(floor(tfc/4) - 2*floor(tfc/8))}
vt3 t3 0 {vdd*(floor(tfc/8) - 2*floor(tfc/16))}
vt4 t4 0 {vdd*(floor(tfc/16) - 2*floor(tfc/32))}
vt5 t5 0 {vdd*(floor(tfc/32) - 2*floor(tfc/64))}
vt6 t6 0 {vdd*(floor(tfc/64) - 2*floor(tfc/128))}
vtb0 tb0 0 {vdd*(1 - floor(tfc/1) + 2*floor(tfc/2))}
vtb1 tb1 0 {vdd*(1 - floor(tfc/2) + 2*floor(tfc/4))}
vtb2 tb2 0 {vdd*(1 - floor(tfc/4) + 2*floor(tfc/8))}
vtb3 tb3 0 {vdd*(1 - floor(tfc/8) + 2*floor(tfc/16))}
vtb4 tb4 0 {vdd*(1 - floor(tfc/16) + 2*floor(tfc/32))}
vtb5 tb5 0 {vdd*(1 - floor(tfc/32) + 2*floor(tfc/64))}
vtb6 tb6 0 {vdd*(1 - floor(tfc/64) + 2*floor(tfc/128))}
xig vdd 0 exc ibo in vt ph phb ga ga t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ ibda1 ibda2 ibint ibc1 ibc2 ibc3 kb_igen
rexc exc 0 1k
xribo ibo 0 0 rppd w=4u l=15.1u b=0
cvt vt 0 0.2p
xmd2 ibda2 ibda2 0 0 sg13_hv_nmos w=10u l=2u ng=1

* DA1 closed, its inputs at a balanced bridge's common mode through 520 Ohm a side, as in the stability bench
vcm cm 0 0.22
rp cm inp 520
rn cm inn 520
xrg g1a g1b 0 rppd w=2u l=7.42u b=0
xda1 vdd 0 inp inn ck ckb g1a g1b in ibda1 la la lc lc kb_da1
cwint in 0 40f

* The input node's 1 MOhm to VDD/2 gives the operating point a path of its own at ss_cold: it carries a few nA,
* and at 100 MHz it adds under 0.1% to C0's admittance.
vhalf half 0 {vdd/2}
rdc in half 1meg

* integrator; 1 GH closes DC from OUT to the input node, and vv1 sets OUT in the window
xint vdd 0 in out cf vtl vth ibint kb_integ
vv1 out lx dc {v1pos*0.9*vdd/4}
lop lx in 1e9

* probe: series source for voltage injection, shunt source for current injection
vprobe cf out dc 0 ac {vac}
iprobe 0 cf dc 0 ac {iac}

* window comparators and the duty comparator on kb_igen's VT node, which DA2 also drives in kb_core, here left out
cwv1 out 0 60f
xc1 vdd 0 out vth set ibc1 kb_cmp
xc2 vdd 0 vtl out rst ibc2 kb_cmp
xc3 vdd 0 out vt v2 ibc3 kb_cmp

.control
set num_threads=1
* PH low: OUT low, mid and high
alterparam phhi=0
alterparam ckhi=1
alterparam v1pos=-1
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1meg 2g
let tv = -v(out)/v(cf)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1meg 2g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180*cph(loop)/pi
meas ac ugf_a_low when gain_db=0 fall=1
meas ac ph_a_low find phase_deg when gain_db=0 fall=1
alterparam v1pos=0
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1meg 2g
let tv = -v(out)/v(cf)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1meg 2g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180*cph(loop)/pi
meas ac ugf_a_mid when gain_db=0 fall=1
meas ac ph_a_mid find phase_deg when gain_db=0 fall=1
alterparam v1pos=1
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1meg 2g
let tv = -v(out)/v(cf)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1meg 2g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180*cph(loop)/pi
meas ac ugf_a_high when gain_db=0 fall=1
meas ac ph_a_high find phase_deg when gain_db=0 fall=1
* PH high: OUT low, mid and high
alterparam phhi=1
alterparam ckhi=0
alterparam v1pos=-1
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1meg 2g
let tv = -v(out)/v(cf)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1meg 2g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180*cph(loop)/pi
meas ac ugf_b_low when gain_db=0 fall=1
meas ac ph_b_low find phase_deg when gain_db=0 fall=1
alterparam v1pos=0
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1meg 2g
let tv = -v(out)/v(cf)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1meg 2g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180*cph(loop)/pi
meas ac ugf_b_mid when gain_db=0 fall=1
meas ac ph_b_mid find phase_deg when gain_db=0 fall=1
alterparam v1pos=1
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1meg 2g
let tv = -v(out)/v(cf)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1meg 2g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180*cph(loop)/pi
meas ac ugf_b_high when gain_db=0 fall=1
meas ac ph_b_high find phase_deg when gain_db=0 fall=1
* margins, the worst of the six, and the crossover where it lies
let integ_pm_a_low_deg = 180 + ac2.ph_a_low
let integ_pm_a_mid_deg = 180 + ac4.ph_a_mid
let integ_pm_a_high_deg = 180 + ac6.ph_a_high
let integ_pm_b_low_deg = 180 + ac8.ph_b_low
let integ_pm_b_mid_deg = 180 + ac10.ph_b_mid
let integ_pm_b_high_deg = 180 + ph_b_high
let integ_pm_a_deg = min(min(integ_pm_a_low_deg, integ_pm_a_mid_deg), integ_pm_a_high_deg)
let integ_pm_b_deg = min(min(integ_pm_b_low_deg, integ_pm_b_mid_deg), integ_pm_b_high_deg)
let integ_pm_deg = min(integ_pm_a_deg, integ_pm_b_deg)
let integ_ugf_min_mhz = min(min(min(ac2.ugf_a_low, ac4.ugf_a_mid), min(ac6.ugf_a_high, ac8.ugf_b_low)), min(ac10.ugf_b_mid, ugf_b_high))/1e6
print integ_pm_deg integ_pm_a_deg integ_pm_b_deg integ_ugf_min_mhz
print integ_pm_a_low_deg integ_pm_a_mid_deg integ_pm_a_high_deg integ_pm_b_low_deg integ_pm_b_mid_deg integ_pm_b_high_deg
.endc
.end
