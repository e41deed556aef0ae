* kb_igen reference current against the TF code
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

rph ph 0 200
rphb phb vdd 200

* loads
xrexc exc 0 0 rppd w=4u l=15.1u b=0
xribo ibo 0 0 rppd w=4u l=15.1u b=0
viz iz 0 {vdd/2}
cvt vt 0 0.2p
xmd1 ibda1 ibda1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd2 ibda2 ibda2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd3 ibint ibint 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd4 ibc1 ibc1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd5 ibc2 ibc2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd6 ibc3 ibc3 0 0 sg13_hv_nmos w=10u l=2u ng=1

.option method=gear reltol=1e-4
.save v(exc) v(xig.vr) @n.xig.xmcref.nsg13_hv_pmos[ids] @n.xig.xmr.nsg13_hv_nmos[ids]

.control
set num_threads=1
alterparam code=0
reset
tran 20n 10u
let iref = abs(@n.xig.xmcref.nsg13_hv_pmos[ids]) + abs(@n.xig.xmr.nsg13_hv_nmos[ids])
meas tran iref_0 avg iref from=8u to=9.9u
let iref_c0_ua = iref_0*1e6
print iref_c0_ua
set keep0 = $&iref_0
alterparam code=1
reset
tran 20n 10u
let iref = abs(@n.xig.xmcref.nsg13_hv_pmos[ids]) + abs(@n.xig.xmr.nsg13_hv_nmos[ids])
meas tran iref_1 avg iref from=8u to=9.9u
let iref_c1_ua = iref_1*1e6
print iref_c1_ua
set keep1 = $&iref_1
alterparam code=2
reset
tran 20n 10u
let iref = abs(@n.xig.xmcref.nsg13_hv_pmos[ids]) + abs(@n.xig.xmr.nsg13_hv_nmos[ids])
meas tran iref_2 avg iref from=8u to=9.9u
let iref_c2_ua = iref_2*1e6
print iref_c2_ua
set keep2 = $&iref_2
alterparam code=32
reset
tran 20n 10u
let iref = abs(@n.xig.xmcref.nsg13_hv_pmos[ids]) + abs(@n.xig.xmr.nsg13_hv_nmos[ids])
meas tran iref_32 avg iref from=8u to=9.9u
let iref_c32_ua = iref_32*1e6
print iref_c32_ua
set keep32 = $&iref_32
alterparam code=58
reset
tran 20n 10u
let iref = abs(@n.xig.xmcref.nsg13_hv_pmos[ids]) + abs(@n.xig.xmr.nsg13_hv_nmos[ids])
meas tran iref_58 avg iref from=8u to=9.9u
let iref_c58_ua = iref_58*1e6
print iref_c58_ua
set keep58 = $&iref_58
alterparam code=64
reset
tran 20n 10u
let iref = abs(@n.xig.xmcref.nsg13_hv_pmos[ids]) + abs(@n.xig.xmr.nsg13_hv_nmos[ids])
meas tran iref_64 avg iref from=8u to=9.9u
let iref_c64_ua = iref_64*1e6
print iref_c64_ua
set keep64 = $&iref_64
alterparam code=96
reset
tran 20n 10u
let iref = abs(@n.xig.xmcref.nsg13_hv_pmos[ids]) + abs(@n.xig.xmr.nsg13_hv_nmos[ids])
meas tran iref_96 avg iref from=8u to=9.9u
let iref_c96_ua = iref_96*1e6
print iref_c96_ua
set keep96 = $&iref_96
alterparam code=127
reset
tran 20n 10u
let iref = abs(@n.xig.xmcref.nsg13_hv_pmos[ids]) + abs(@n.xig.xmr.nsg13_hv_nmos[ids])
meas tran iref_127 avg iref from=8u to=9.9u
let iref_c127_ua = iref_127*1e6
print iref_c127_ua
set keep127 = $&iref_127
* steps of the lowest codes, where the relative step is largest
let step_lo_pct = ($keep0/$keep1 - 1)*100
let span = $keep0/$keep127
print step_lo_pct span
.endc
.end
