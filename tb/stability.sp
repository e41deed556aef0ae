* kitebridge stability: loop gain of each feedback amplifier, opened where kb_core closes it
* Each loop sits in its own fixture with the loads it has in kb_core. All loops are probed together by
* double injection: the voltage probes in the first ac run, the current probes in the second.
.include ../netlist/kb_igen.sp
.include ../netlist/kb_integ.sp
.include ../netlist/kb_da.sp
.include ../netlist/kb_da1.sp
.include ../netlist/kb_cmp.sp

* 1 TOhm from every node to ground (1 pA, nothing at the frequencies read): without it the operating point failed
* at ss_cold once the second comparator loaded the integrator's fixture, through gmin and source stepping
.option rshunt=1e12

vdd vdd 0 {vdd}
.param vac=1 iac=0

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
rph ph 0 200
rphb phb vdd 200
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

* integrator, opened between OUT and CF, its three comparators as load
* the inductor closes the loop for the operating point only
vref vref 0 {vdd/2}
xrref vref rref 0 rppd w=1u l=634u b=0
vsense rref 0 0
fbias 0 ibi vsense 1
vhalf half 0 {vdd/2}
rsrc in half 1meg
csrc in 0 30f
xint vdd 0 in out cf vtl vth ibi kb_integ
lop out in 1e9
vpint cf out dc 0 ac {vac}
ipint 0 cf dc 0 ac {iac}
xc1 vdd 0 out vth c1o ibc1x kb_cmp
xc2 vdd 0 vtl out c2o ibc2x kb_cmp
xc3 vdd 0 out half c3o ibc3x kb_cmp
ic1 vdd ibc1x 10u
ic2 vdd ibc2x 10u
ic3 vdd ibc3x 10u

* DA1, boost loop opened at LA/LB, bridge outputs through 520 Ohm, integrator node as load
ida1 vdd ib1 10u
vck ck 0 {vdd}
vckb ckb 0 0
vcm1 cm1 0 0.22
rp1 cm1 inp1 520
rn1x cm1 inn1 520
xrg1 ga1 gb1 0 rppd w=2u l=7.42u b=0
vo1 out10 0 {vdd/2}
ro1 out1 out10 1k
co1 out1 0 1p
xda1 vdd 0 inp1 inn1 ck ckb ga1 gb1 out1 ib1 la1 lb1 kb_da1
vpda1 la1 lb1 dc 0 ac {vac}
ipda1 0 lb1 dc 0 ac {iac}

* DA2, R_G 4 kOhm, bridge top against R_bo, VT divider as load
ida2 vdd ib2 10u
vcm2 cm2 0 0.42
rp2 cm2 inp2 20
rn2x cm2 inn2 20
xrg2 ga2 gb2 0 rppd w=2u l=30.7u b=0
vo2 out20 0 {vdd/2}
ro2 out2 out20 16.5k
co2 out2 0 0.2p
xda2 vdd 0 inp2 inn2 ck ckb ga2 gb2 out2 ib2 la2 lb2 kb_da nout=1.05
vpda2 la2 lb2 dc 0 ac {vac}
ipda2 0 lb2 dc 0 ac {iac}

.control
set num_threads=1
ac dec 40 10 2g
let tv_ig = -v(ga)/v(gm)
let tv_int = -v(out)/v(cf)
let tv_da1 = -v(la1)/v(lb1)
let tv_da2 = -v(la2)/v(lb2)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 2g
let ti_ig = i(vpig)/(1 - i(vpig))
let ti_int = i(vpint)/(1 - i(vpint))
let ti_da1 = -i(vpda1)/(1 + i(vpda1))
let ti_da2 = -i(vpda2)/(1 + i(vpda2))
let t_ig = (ac1.tv_ig*ti_ig - 1)/(ac1.tv_ig + ti_ig + 2)
let t_int = (ac1.tv_int*ti_int - 1)/(ac1.tv_int + ti_int + 2)
let t_da1 = (ac1.tv_da1*ti_da1 - 1)/(ac1.tv_da1 + ti_da1 + 2)
let t_da2 = (ac1.tv_da2*ti_da2 - 1)/(ac1.tv_da2 + ti_da2 + 2)
let g_ig = db(t_ig)
let g_int = db(t_int)
let g_da1 = db(t_da1)
let g_da2 = db(t_da2)
let p_ig = 180*cph(t_ig)/pi
let p_int = 180*cph(t_int)/pi
let p_da1 = 180*cph(t_da1)/pi
let p_da2 = 180*cph(t_da2)/pi
meas ac igen_ugf_hz when g_ig=0 fall=1
meas ac igen_ph find p_ig when g_ig=0 fall=1
meas ac integ_ugf_hz when g_int=0 fall=1
meas ac integ_ph find p_int when g_int=0 fall=1
meas ac da1_ugf_hz when g_da1=0
meas ac da1_ph find p_da1 when g_da1=0
meas ac da2_ugf_hz when g_da2=0
meas ac da2_ph find p_da2 when g_da2=0
let igen_pm_deg = 180 + igen_ph
let integ_pm_deg = 180 + integ_ph
let da1_pm_deg = 180 + da1_ph
let da2_pm_deg = 180 + da2_ph
let da_pm_deg = min(da1_pm_deg, da2_pm_deg)
print igen_pm_deg integ_pm_deg da1_pm_deg da2_pm_deg da_pm_deg
.endc
.end
