* kb_igen start-up from a 10 us supply ramp
.include ../netlist/kb_igen.sp

vdd vdd 0 pwl(0 0 10u {vdd})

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
rph ph 0 200
rphb phb vdd 200

* loads
vmexc exc exc_m 0
xrexc exc_m 0 0 rppd w=4u l=15.1u b=0
xribo ibo 0 0 rppd w=4u l=15.1u b=0
* integrator input held at mid-supply by its own loop
eiz izs 0 vdd 0 0.5
riz izs iz 1k
cvt vt 0 0.2p
xmd1 ibda1 ibda1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd2 ibda2 ibda2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd3 ibint ibint 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd4 ibc1 ibc1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd5 ibc2 ibc2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd6 ibc3 ibc3 0 0 sg13_hv_nmos w=10u l=2u ng=1

.option method=gear reltol=1e-4
.save i(vmexc) v(ga) v(vdd)

.control
set num_threads=1
tran 10n 60u
meas tran ib_final avg i(vmexc) from=50u to=60u
* last instant outside the 1 % band
let outside = abs(i(vmexc)/ib_final - 1) gt 0.01
let start_us = vecmax(time*outside)*1e6
let ib_final_ua = ib_final*1e6
print start_us ib_final_ua
.endc
.end
