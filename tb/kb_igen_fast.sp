* kb_igen bias outputs settling after a 0.5 us supply ramp, loads of kb_core
.include ../netlist/kb_igen.sp

vdd vdd 0 pwl(0 0 0.5u {vdd})

xig vdd 0 exc ibo iz vt ph phb ga ga tf0 tf1 tf2 tf3 tf4 tf5 tf6 tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6
+ ibda1 ibda2 ibint ibc1 ibc2 ibc3 kb_igen

* TF 58 through 1 kOhm, levels follow the supply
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

* PH high, so the 2 I_0 sink draws from IZ beside the I_0 source
rph ph vdd 200
rphb phb 0 200

* bridge, R_bo, IZ at VDD/2 and C3's input
vmexc exc exc_m 0
rexc exc_m 0 1k
vmibo ibo ibo_m 0
xribo ibo_m 0 0 rppd w=4u l=15.1u b=0
eiz izs 0 vdd 0 0.5
vmiz iz izs 0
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
.save i(vmexc) i(vmibo) i(vmiz) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) v(ga) v(xig.vr) v(vdd)

.control
set num_threads=1
tran 2n 6u 0 5n

* each output: the last instant outside 0.1 % of its mean over the last 0.5 us
meas tran ib_end avg i(vmexc) from=5.5u to=6u
meas tran ibo_end avg i(vmibo) from=5.5u to=6u
meas tran iz_end avg i(vmiz) from=5.5u to=6u
meas tran ibda1_end avg i(vm1) from=5.5u to=6u
meas tran ibda2_end avg i(vm2) from=5.5u to=6u
meas tran ibint_end avg i(vm3) from=5.5u to=6u
meas tran ibc1_end avg i(vm4) from=5.5u to=6u
meas tran ibc2_end avg i(vm5) from=5.5u to=6u
meas tran ibc3_end avg i(vm6) from=5.5u to=6u
let ib_us = vecmax(time*(abs(i(vmexc)/ib_end - 1) gt 1e-3))*1e6
let ibo_us = vecmax(time*(abs(i(vmibo)/ibo_end - 1) gt 1e-3))*1e6
let iz_us = vecmax(time*(abs(i(vmiz)/iz_end - 1) gt 1e-3))*1e6
let ibda1_us = vecmax(time*(abs(i(vm1)/ibda1_end - 1) gt 1e-3))*1e6
let ibda2_us = vecmax(time*(abs(i(vm2)/ibda2_end - 1) gt 1e-3))*1e6
let ibint_us = vecmax(time*(abs(i(vm3)/ibint_end - 1) gt 1e-3))*1e6
let ibc1_us = vecmax(time*(abs(i(vm4)/ibc1_end - 1) gt 1e-3))*1e6
let ibc2_us = vecmax(time*(abs(i(vm5)/ibc2_end - 1) gt 1e-3))*1e6
let ibc3_us = vecmax(time*(abs(i(vm6)/ibc3_end - 1) gt 1e-3))*1e6
let igen_fast_us = max(max(max(ib_us, ibo_us), max(iz_us, ibda1_us)), max(max(ibda2_us, ibint_us), max(ibc1_us, max(ibc2_us, ibc3_us))))
let ib_ua = ib_end*1e6
let iz_ua = iz_end*1e6
let ibda2_ua = ibda2_end*1e6
print ib_us ibo_us iz_us ibda1_us ibda2_us ibint_us ibc1_us ibc2_us ibc3_us
print igen_fast_us ib_ua iz_ua ibda2_ua
.endc
.end
