kb_da1 and kb_da2 boost loops of DA1 and DA2, both followers broken, in common and differential mode
.include ../netlist/kb_igen.sp
.include ../netlist/kb_da2.sp
.include ../netlist/kb_da1.sp

* Both followers' loops are opened at once (LA to LB on the P side, LC to LD on the N side) and driven in phase
* (phase = 1, common mode) or in anti-phase (phase = -1, differential mode). Each mode is read by double injection:
* voltage probes in one ac run, current probes in the next.
vdd vdd 0 {vdd}
.param vac=1 iac=0 phase=1
* KLU, as in tb/stability.sp: the four ac runs on the extracted kb_igen take a third of the time, same margins
.option klu
vck ck 0 {vdd}
vckb ckb 0 0

* biases from kb_igen at TF 58, as kb_core hands them over
xig vdd 0 exc ibo iz vt ph phb gm gm tf0 tf1 tf2 tf3 tf4 tf5 tf6 tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6
+ ib1 ib2 ibint ibc1 ibc2 ibc3 kb_igen
rt0 tf0 0 1k
rt1 tf1 vdd 1k
rt2 tf2 0 1k
rt3 tf3 vdd 1k
rt4 tf4 vdd 1k
rt5 tf5 vdd 1k
rt6 tf6 0 1k
rn0 tfb0 vdd 1k
rn1 tfb1 0 1k
rn2 tfb2 vdd 1k
rn3 tfb3 0 1k
rn4 tfb4 0 1k
rn5 tfb5 0 1k
rn6 tfb6 vdd 1k
rph ph 0 200
rphb phb vdd 200
rexc exc 0 1k
xribo ibo 0 0 rppd w=4u l=15.1u b=0
viz iz 0 {vdd/2}
cvt vt 0 0.2p
xmd3 ibint ibint 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd4 ibc1 ibc1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd5 ibc2 ibc2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd6 ibc3 ibc3 0 0 sg13_hv_nmos w=10u l=2u ng=1

* DA1: bridge outputs through 520 Ohm, integrator node as load
vcm1 cm1 0 0.22
rp1 cm1 inp1 520
rn1x cm1 inn1 520
xrg1 ga1 gb1 0 rppd w=2u l=7.42u b=0
vo1 out10 0 {vdd/2}
ro1 out1 out10 1k
co1 out1 0 1p
xda1 vdd 0 inp1 inn1 ck ckb ga1 gb1 out1 ib1 la1 lb1 lc1 ld1 kb_da1
vpda1 la1 lb1 dc 0 ac {vac}
ipda1 0 lb1 dc 0 ac {iac}
vnda1 lc1 ld1 dc 0 ac {phase*vac}
inda1 0 ld1 dc 0 ac {phase*iac}

* DA2: R_G 4 kOhm, bridge top against R_bo, VT divider as load
vcm2 cm2 0 0.42
rp2 cm2 inp2 1k
rn2x cm2 inn2 1k
xrg2 ga2 gb2 0 rppd w=2u l=30.7u b=0
vo2 out20 0 {vdd/2}
ro2 out2 out20 16.5k
co2 out2 0 0.2p
xda2 vdd 0 inp2 inn2 ck ckb ga2 gb2 out2 ib2 la2 lb2 lc2 ld2 kb_da2 nout=1.05
vpda2 la2 lb2 dc 0 ac {vac}
ipda2 0 lb2 dc 0 ac {iac}
vnda2 lc2 ld2 dc 0 ac {phase*vac}
inda2 0 ld2 dc 0 ac {phase*iac}

.control
set num_threads=1

* common mode
alterparam phase=1
alterparam vac=1
alterparam iac=0
reset
ac dec 40 10 2g
let tv1 = -(v(la1) + v(lc1))/(v(lb1) + v(ld1))
let tv2 = -(v(la2) + v(lc2))/(v(lb2) + v(ld2))
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 2g
let iy1 = (i(vpda1) + i(vnda1))/2
let iy2 = (i(vpda2) + i(vnda2))/2
let ti1 = -iy1/(1 + iy1)
let ti2 = -iy2/(1 + iy2)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let g1 = db(t1)
let g2 = db(t2)
let p1 = 180*cph(t1)/pi
let p2 = 180*cph(t2)/pi
meas ac da1_cm_ugf_hz when g1=0 fall=last
meas ac da1_cm_ph find p1 when g1=0 fall=last
meas ac da2_cm_ugf_hz when g2=0 fall=last
meas ac da2_cm_ph find p2 when g2=0 fall=last
meas ac da1_cm_dc_db find g1 at=1k
meas ac da2_cm_dc_db find g2 at=1k
let da1_cm_pm_deg = 180 + da1_cm_ph
let da2_cm_pm_deg = 180 + da2_cm_ph
let da1_cm_ugf_mhz = da1_cm_ugf_hz/1e6
let da2_cm_ugf_mhz = da2_cm_ugf_hz/1e6

* differential mode
alterparam phase=-1
alterparam vac=1
alterparam iac=0
reset
ac dec 40 10 2g
let tv1 = -(v(la1) - v(lc1))/(v(lb1) - v(ld1))
let tv2 = -(v(la2) - v(lc2))/(v(lb2) - v(ld2))
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 2g
let iy1 = (i(vpda1) - i(vnda1))/2
let iy2 = (i(vpda2) - i(vnda2))/2
let ti1 = -iy1/(1 + iy1)
let ti2 = -iy2/(1 + iy2)
let t1 = (ac3.tv1*ti1 - 1)/(ac3.tv1 + ti1 + 2)
let t2 = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let g1 = db(t1)
let g2 = db(t2)
let p1 = 180*cph(t1)/pi
let p2 = 180*cph(t2)/pi
meas ac da1_dm_ugf_hz when g1=0 fall=last
meas ac da1_dm_ph find p1 when g1=0 fall=last
meas ac da2_dm_ugf_hz when g2=0 fall=last
meas ac da2_dm_ph find p2 when g2=0 fall=last
meas ac da1_dm_dc_db find g1 at=1k
meas ac da2_dm_dc_db find g2 at=1k
let da1_dm_pm_deg = 180 + da1_dm_ph
let da2_dm_pm_deg = 180 + da2_dm_ph
let da1_dm_ugf_mhz = da1_dm_ugf_hz/1e6
let da2_dm_ugf_mhz = da2_dm_ugf_hz/1e6

* the common-mode figures stand in the plot of the second ac run
let da1_cm_pm_deg = ac2.da1_cm_pm_deg
let da2_cm_pm_deg = ac2.da2_cm_pm_deg
let da1_cm_ugf_mhz = ac2.da1_cm_ugf_mhz
let da2_cm_ugf_mhz = ac2.da2_cm_ugf_mhz
let da1_cm_dc_db = ac2.da1_cm_dc_db
let da2_cm_dc_db = ac2.da2_cm_dc_db
let da1_pm_deg = min(da1_cm_pm_deg, da1_dm_pm_deg)
let da2_pm_deg = min(da2_cm_pm_deg, da2_dm_pm_deg)
let da_pm_deg = min(da1_pm_deg, da2_pm_deg)
print da1_cm_pm_deg da1_dm_pm_deg da2_cm_pm_deg da2_dm_pm_deg da_pm_deg
print da1_cm_ugf_mhz da1_dm_ugf_mhz da2_cm_ugf_mhz da2_dm_ugf_mhz
print da1_cm_dc_db da1_dm_dc_db da2_cm_dc_db da2_dm_dc_db
.endc
.end
