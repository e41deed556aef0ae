* kb_igen operating point at TF 58
.include ../netlist/kb_igen.sp

.param code=58
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

vdd vdd 0 {vdd}

xig vdd 0 exc ibo iz vt ph phb ga ga tf0 tf1 tf2 tf3 tf4 tf5 tf6 tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6
+ ibda1 ibda2 ibint ibc1 ibc2 ibc3 kb_igen

* trim code from level shifters, 1 kOhm source
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
vt4 t4 0 {vdd*b4}
vt5 t5 0 {vdd*b5}
vt6 t6 0 {vdd*b6}
vn0 n0 0 {vdd*(1-b0)}
vn1 n1 0 {vdd*(1-b1)}
vn2 n2 0 {vdd*(1-b2)}
vn3 n3 0 {vdd*(1-b3)}
vn4 n4 0 {vdd*(1-b4)}
vn5 n5 0 {vdd*(1-b5)}
vn6 n6 0 {vdd*(1-b6)}
rt0 t0 tf0 1k
rt1 t1 tf1 1k
rt2 t2 tf2 1k
rt3 t3 tf3 1k
rt4 t4 tf4 1k
rt5 t5 tf5 1k
rt6 t6 tf6 1k
rn0 n0 tfb0 1k
rn1 n1 tfb1 1k
rn2 n2 tfb2 1k
rn3 n3 tfb3 1k
rn4 n4 tfb4 1k
rn5 n5 tfb5 1k
rn6 n6 tfb6 1k

* offset phase: PH low to 20 us, then high
vph phs 0 pwl(0 0 20u 0 20.0005u {vdd})
vphb phbs 0 pwl(0 {vdd} 20u {vdd} 20.0005u 0)
rph phs ph 200
rphb phbs phb 200
cph ph 0 20f
cphb phb 0 20f

* bridge and R_bo stand-ins
vmexc exc exc_m 0
xrexc exc_m 0 0 rppd w=4u l=15.1u b=0
vmibo ibo ibo_m 0
xribo ibo_m 0 0 rppd w=4u l=15.1u b=0

* integrator virtual ground
viz iz 0 {vdd/2}

* phase comparator input
cvt vt 0 0.2p

* receiving diodes of the bias outputs
vm1 ibda1 d1 0
xmd1 d1 d1 0 0 sg13_hv_nmos w=10u l=2u ng=1
vm2 ibda2 d2 0
xmd2 d2 d2 0 0 sg13_hv_nmos w=10u l=2u ng=1
vm3 ibint d3 0
xmd3 d3 d3 0 0 sg13_hv_nmos w=10u l=2u ng=1
vm4 ibc1 d4 0
xmd4 d4 d4 0 0 sg13_hv_nmos w=10u l=2u ng=1
vm5 ibc2 d5 0
xmd5 d5 d5 0 0 sg13_hv_nmos w=10u l=2u ng=1
vm6 ibc3 d6 0
xmd6 d6 d6 0 0 sg13_hv_nmos w=10u l=2u ng=1

.option method=gear reltol=1e-4
.save v(exc) v(ibo) v(iz) v(vt) v(ga) v(xig.vr) i(vdd) i(vmexc) i(vmibo) i(viz) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6)
.save @n.xig.xmcref.nsg13_hv_pmos[ids] @n.xig.xmr.nsg13_hv_nmos[ids]

.control
set num_threads=1
tran 20n 40u
* I_ref reaches VR through the cascode and through DUMP's replica
let iref = abs(@n.xig.xmcref.nsg13_hv_pmos[ids]) + abs(@n.xig.xmr.nsg13_hv_nmos[ids])
let ibias = i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6)
let iown = -i(vdd) - i(vmexc) - i(vmibo) - ibias - iref
meas tran iref_a avg iref from=15u to=19.5u
meas tran ib_a avg i(vmexc) from=15u to=19.5u
meas tran ibo_a avg i(vmibo) from=15u to=19.5u
meas tran izl_a avg i(viz) from=15u to=19.5u
meas tran izh_a avg i(viz) from=35u to=39.5u
meas tran vt_v avg v(vt) from=15u to=19.5u
meas tran vr_v avg v(xig.vr) from=15u to=19.5u
meas tran ga_v avg v(ga) from=15u to=19.5u
meas tran ibias_a avg i(vm3) from=15u to=19.5u
meas tran own_l avg iown from=15u to=19.5u
meas tran own_h avg iown from=35u to=39.5u
let iref_ua = iref_a*1e6
let ib_ua = ib_a*1e6
let ibo_ua = ibo_a*1e6
let ratio_ppm = (ib_a/ibo_a - 1)*1e6
* viz carries the net current that the block drives into IZ
let iz_low_ua = izl_a*1e6
let iz_high_ua = izh_a*1e6
let ibias_ua = ibias_a*1e6
* own current with PH low: total less the outputs, the I_0 source and the V_T divider, which carries I_ref.
* PH high draws the same, since the follower keeps its 2 I_0 through XRK.
let idd_ua = (own_l - izl_a)*1e6
print iref_ua ib_ua ibo_ua ratio_ppm iz_low_ua iz_high_ua vt_v ibias_ua idd_ua vr_v ga_v
.endc
.end
