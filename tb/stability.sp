* kitebridge stability: loop gain of the generator's and the transconductors' loops, opened where kb_core closes them
* The stability bench (kitebridge/stability.py) runs this deck and tb/kb_integ_stb.sp, the integrator's loop, at
* each corner, and puts its solver options where the line '* solver' stands. Each loop sits in its own fixture with
* the loads it has in kb_core. All loops are probed together by double injection: the voltage probes in one ac
* run, the current probes in the next. The transconductors' two followers are broken at once and driven in phase
* (common mode) and then in anti-phase (differential mode). Every loop is read in both switch states: PH low with CK
* high, then PH high with CK low.
.include ../netlist/kb_igen.sp
.include ../netlist/kb_da2.sp
.include ../netlist/kb_da1.sp

* solver

vdd vdd 0 {vdd}
.param vac=1 iac=0 phase=1 phhi=0 ckhi=1

* current generator, opened between GA and GM, TF 58, bridge and R_bo as loads
xig vdd 0 exc ibo iz vt ph phb ga gm tf0 tf1 tf2 tf3 tf4 tf5 tf6 tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6
+ ibda1 ibda2 ibint ibc1 ibc2 ibc3 kb_igen
vpig gm ga dc 0 ac {vac}
ipig 0 gm dc 0 ac {iac}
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
vph phs 0 {phhi*vdd}
vphb phbs 0 {(1 - phhi)*vdd}
rph ph phs 200
rphb phb phbs 200
rexc exc 0 1k
xribo ibo 0 0 rppd w=4u l=15.1u b=0
viz iz 0 {vdd/2}
cvt vt 0 0.2p
xmd1 ibda1 ibda1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd2 ibda2 ibda2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd3 ibint ibint 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd4 ibc1 ibc1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd5 ibc2 ibc2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd6 ibc3 ibc3 0 0 sg13_hv_nmos w=10u l=2u ng=1

* a second kb_igen, closed, biases the transconductors' fixtures as kb_core does, so that the first one's probes
* reach no other loop; its integrator and comparator outputs run into diodes
xigb vdd 0 excb ibob izb vtb phb2 phbb gmb gmb tf0 tf1 tf2 tf3 tf4 tf5 tf6 tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6
+ ib1 ib2 ibi ibc1x ibc2x ibc3x kb_igen
rphb2 phb2 0 200
rphbb phbb vdd 200
rexcb excb 0 1k
xribob ibob 0 0 rppd w=4u l=15.1u b=0
vizb izb 0 {vdd/2}
cvtb vtb 0 0.2p
xmb3 ibi ibi 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmb4 ibc1x ibc1x 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmb5 ibc2x ibc2x 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmb6 ibc3x ibc3x 0 0 sg13_hv_nmos w=10u l=2u ng=1

* DA1, both boost loops opened (LA/LB, LC/LD), bridge outputs through 520 Ohm, integrator node as load
vck ck 0 {ckhi*vdd}
vckb ckb 0 {(1 - ckhi)*vdd}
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

* DA2, R_G 4 kOhm, bridge top against R_bo (about 1 kOhm each), VT divider as load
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

* common mode, and the single loops
alterparam phase=1
alterparam vac=1
alterparam iac=0
reset
ac dec 40 10 2g
let tv_ig = -v(ga)/v(gm)
let tv1 = -(v(la1) + v(lc1))/(v(lb1) + v(ld1))
let tv2 = -(v(la2) + v(lc2))/(v(lb2) + v(ld2))
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 2g
let ti_ig = i(vpig)/(1 - i(vpig))
let t_ig = (ac1.tv_ig*ti_ig - 1)/(ac1.tv_ig + ti_ig + 2)
let g_ig = db(t_ig)
let p_ig = 180*cph(t_ig)/pi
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
meas ac igen_ugf_hz_a when g_ig=0 fall=1
meas ac igen_ph_a find p_ig when g_ig=0 fall=1
let igen_pm_a_deg = 180 + igen_ph_a
meas ac da1_cm_ugf_hz_a when g1=0 fall=last
meas ac da1_cm_ph_a find p1 when g1=0 fall=last
meas ac da2_cm_ugf_hz_a when g2=0 fall=last
meas ac da2_cm_ph_a find p2 when g2=0 fall=last
let da1_cm_pm_a_deg = 180 + da1_cm_ph_a
let da2_cm_pm_a_deg = 180 + da2_cm_ph_a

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
meas ac da1_dm_ugf_hz_a when g1=0 fall=last
meas ac da1_dm_ph_a find p1 when g1=0 fall=last
meas ac da2_dm_ugf_hz_a when g2=0 fall=last
meas ac da2_dm_ph_a find p2 when g2=0 fall=last
let da1_dm_pm_a_deg = 180 + da1_dm_ph_a
let da2_dm_pm_a_deg = 180 + da2_dm_ph_a


* PH high and CK low: common mode, and the single loops
alterparam phhi=1
alterparam ckhi=0
alterparam phase=1
alterparam vac=1
alterparam iac=0
reset
ac dec 40 10 2g
let tv_ig = -v(ga)/v(gm)
let tv1 = -(v(la1) + v(lc1))/(v(lb1) + v(ld1))
let tv2 = -(v(la2) + v(lc2))/(v(lb2) + v(ld2))
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 2g
let ti_ig = i(vpig)/(1 - i(vpig))
let t_ig = (ac5.tv_ig*ti_ig - 1)/(ac5.tv_ig + ti_ig + 2)
let g_ig = db(t_ig)
let p_ig = 180*cph(t_ig)/pi
let iy1 = (i(vpda1) + i(vnda1))/2
let iy2 = (i(vpda2) + i(vnda2))/2
let ti1 = -iy1/(1 + iy1)
let ti2 = -iy2/(1 + iy2)
let t1 = (ac5.tv1*ti1 - 1)/(ac5.tv1 + ti1 + 2)
let t2 = (ac5.tv2*ti2 - 1)/(ac5.tv2 + ti2 + 2)
let g1 = db(t1)
let g2 = db(t2)
let p1 = 180*cph(t1)/pi
let p2 = 180*cph(t2)/pi
meas ac igen_ugf_hz_b when g_ig=0 fall=1
meas ac igen_ph_b find p_ig when g_ig=0 fall=1
let igen_pm_b_deg = 180 + igen_ph_b
meas ac da1_cm_ugf_hz_b when g1=0 fall=last
meas ac da1_cm_ph_b find p1 when g1=0 fall=last
meas ac da2_cm_ugf_hz_b when g2=0 fall=last
meas ac da2_cm_ph_b find p2 when g2=0 fall=last
let da1_cm_pm_b_deg = 180 + da1_cm_ph_b
let da2_cm_pm_b_deg = 180 + da2_cm_ph_b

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
let t1 = (ac7.tv1*ti1 - 1)/(ac7.tv1 + ti1 + 2)
let t2 = (ac7.tv2*ti2 - 1)/(ac7.tv2 + ti2 + 2)
let g1 = db(t1)
let g2 = db(t2)
let p1 = 180*cph(t1)/pi
let p2 = 180*cph(t2)/pi
meas ac da1_dm_ugf_hz_b when g1=0 fall=last
meas ac da1_dm_ph_b find p1 when g1=0 fall=last
meas ac da2_dm_ugf_hz_b when g2=0 fall=last
meas ac da2_dm_ph_b find p2 when g2=0 fall=last
let da1_dm_pm_b_deg = 180 + da1_dm_ph_b
let da2_dm_pm_b_deg = 180 + da2_dm_ph_b

* each loop's worse state; the first state's common-mode figures stand in its second plot
let igen_pm_deg = min(ac2.igen_pm_a_deg, ac6.igen_pm_b_deg)
let da1_cm_pm_deg = min(ac2.da1_cm_pm_a_deg, ac6.da1_cm_pm_b_deg)
let da2_cm_pm_deg = min(ac2.da2_cm_pm_a_deg, ac6.da2_cm_pm_b_deg)
let da1_dm_pm_deg = min(ac4.da1_dm_pm_a_deg, da1_dm_pm_b_deg)
let da2_dm_pm_deg = min(ac4.da2_dm_pm_a_deg, da2_dm_pm_b_deg)
let da1_pm_deg = min(da1_cm_pm_deg, da1_dm_pm_deg)
let da2_pm_deg = min(da2_cm_pm_deg, da2_dm_pm_deg)
let da_pm_deg = min(da1_pm_deg, da2_pm_deg)
print igen_pm_deg da1_cm_pm_deg da1_dm_pm_deg da2_cm_pm_deg da2_dm_pm_deg da_pm_deg
let igen_pm_a_deg = ac2.igen_pm_a_deg
let igen_pm_b_deg = ac6.igen_pm_b_deg
let da1_cm_pm_a_deg = ac2.da1_cm_pm_a_deg
let da1_cm_pm_b_deg = ac6.da1_cm_pm_b_deg
let da1_dm_pm_a_deg = ac4.da1_dm_pm_a_deg
print igen_pm_a_deg igen_pm_b_deg da1_cm_pm_a_deg da1_cm_pm_b_deg da1_dm_pm_a_deg da1_dm_pm_b_deg
.endc
.end
