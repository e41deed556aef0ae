* kb_igen 2 I_0 sink: DUMP against IZ, NSC and the charge into IZ at each reversal
.include ../netlist/kb_igen.sp

vdd vdd 0 {vdd}

xig vdd 0 exc ibo iz vt ph phb ga ga tf0 tf1 tf2 tf3 tf4 tf5 tf6 tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6
+ ibda1 ibda2 ibint ibc1 ibc2 ibc3 kb_igen

* TF 58 through 1 kOhm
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

* phases at 500 kHz, 1 ns edges through 200 Ohm; PH rises at 1, 3, 5 us and falls at 2, 4, 6 us
vph phs 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vphb phbs 0 pulse({vdd} 0 1u 1n 1n 999n 2u)
rph phs ph 200
rphb phbs phb 200
cph ph 0 20f
cphb phb 0 20f

* bridge and R_bo stand-ins
xrexc exc 0 0 rppd w=4u l=15.1u b=0
xribo ibo 0 0 rppd w=4u l=15.1u b=0

* integrator virtual ground
viz iz 0 {vdd/2}

cvt vt 0 0.2p
xmd1 ibda1 ibda1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd2 ibda2 ibda2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd3 ibint ibint 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd4 ibc1 ibc1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd5 ibc2 ibc2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd6 ibc3 ibc3 0 0 sg13_hv_nmos w=10u l=2u ng=1

.option method=gear reltol=1e-4
.save v(ph) v(phb) v(iz) v(xig.dump) v(xig.nsc) i(viz)
.save @n.xig.xmncd.nsg13_hv_nmos[vds] @n.xig.xmncd.nsg13_hv_nmos[vdss]
.save @n.xig.xmnd.nsg13_hv_nmos[vds] @n.xig.xmnd.nsg13_hv_nmos[vdss]
.save @n.xig.xmns.nsg13_hv_nmos[vds] @n.xig.xmns.nsg13_hv_nmos[vdss]
.save @n.xig.xmncs.nsg13_hv_nmos[vds] @n.xig.xmncs.nsg13_hv_nmos[vdss]

.control
set num_threads=1
tran 0.1n 6.6u 0 2n

* levels in the middle of each phase
meas tran dump_ph avg v(xig.dump) from=5.3u to=5.9u
meas tran dump_phb avg v(xig.dump) from=4.3u to=4.9u
meas tran iz_v avg v(iz) from=4.3u to=5.9u

* NSC: settled levels of the two phases, and its extremes across the rising edge at 5 us and the falling
* one at 6 us. Both switches are nearly off while PH and PHB cross at VDD/2, and the sink takes that
* moment's charge from NSC; the side that turns on refills it.
meas tran nsc_ph avg v(xig.nsc) from=5.3u to=5.9u
meas tran nsc_phb avg v(xig.nsc) from=4.3u to=4.9u
meas tran nsc_rise_max max v(xig.nsc) from=4.9u to=5.3u
meas tran nsc_rise_min min v(xig.nsc) from=4.9u to=5.3u
meas tran nsc_fall_max max v(xig.nsc) from=5.9u to=6.3u
meas tran nsc_fall_min min v(xig.nsc) from=5.9u to=6.3u

* charge: IZ current against a step at the instant PH crosses VDD/2
meas tran t_rise when v(ph)=v(phb) rise=3
meas tran t_fall when v(ph)=v(phb) fall=3
meas tran iz_before_rise avg i(viz) from=4.6u to=4.95u
meas tran iz_after_rise avg i(viz) from=5.3u to=5.9u
meas tran iz_before_fall avg i(viz) from=5.6u to=5.95u
meas tran iz_after_fall avg i(viz) from=6.3u to=6.55u
meas tran q_rise_total integ i(viz) from=4.95u to=5.3u
meas tran q_fall_total integ i(viz) from=5.95u to=6.3u

* saturation margins of the sink, the lower of the two phases
meas tran ncd_vds_ph avg @n.xig.xmncd.nsg13_hv_nmos[vds] from=5.3u to=5.9u
meas tran ncd_vdss_ph avg @n.xig.xmncd.nsg13_hv_nmos[vdss] from=5.3u to=5.9u
meas tran ncd_vds_phb avg @n.xig.xmncd.nsg13_hv_nmos[vds] from=4.3u to=4.9u
meas tran ncd_vdss_phb avg @n.xig.xmncd.nsg13_hv_nmos[vdss] from=4.3u to=4.9u
meas tran nd_vds_ph avg @n.xig.xmnd.nsg13_hv_nmos[vds] from=5.3u to=5.9u
meas tran nd_vdss_ph avg @n.xig.xmnd.nsg13_hv_nmos[vdss] from=5.3u to=5.9u
meas tran nd_vds_phb avg @n.xig.xmnd.nsg13_hv_nmos[vds] from=4.3u to=4.9u
meas tran nd_vdss_phb avg @n.xig.xmnd.nsg13_hv_nmos[vdss] from=4.3u to=4.9u
meas tran ns_vds_ph avg @n.xig.xmns.nsg13_hv_nmos[vds] from=5.3u to=5.9u
meas tran ns_vdss_ph avg @n.xig.xmns.nsg13_hv_nmos[vdss] from=5.3u to=5.9u
meas tran ns_vds_phb avg @n.xig.xmns.nsg13_hv_nmos[vds] from=4.3u to=4.9u
meas tran ns_vdss_phb avg @n.xig.xmns.nsg13_hv_nmos[vdss] from=4.3u to=4.9u
meas tran ncs_vds_ph avg @n.xig.xmncs.nsg13_hv_nmos[vds] from=5.3u to=5.9u
meas tran ncs_vdss_ph avg @n.xig.xmncs.nsg13_hv_nmos[vdss] from=5.3u to=5.9u
meas tran ncs_vds_phb avg @n.xig.xmncs.nsg13_hv_nmos[vds] from=4.3u to=4.9u
meas tran ncs_vdss_phb avg @n.xig.xmncs.nsg13_hv_nmos[vdss] from=4.3u to=4.9u

let dump_ph_mv = (dump_ph - iz_v)*1e3
let dump_phb_mv = (dump_phb - iz_v)*1e3
let nsc_step_mv = (nsc_ph - nsc_phb)*1e3
let nsc_pp_mv = max(nsc_rise_max - nsc_rise_min, nsc_fall_max - nsc_fall_min)*1e3
let q_rise_fc = (q_rise_total - iz_before_rise*(t_rise - 4.95u) - iz_after_rise*(5.3u - t_rise))*1e15
let q_fall_fc = (q_fall_total - iz_before_fall*(t_fall - 5.95u) - iz_after_fall*(6.3u - t_fall))*1e15
let q_net_fc = q_rise_fc + q_fall_fc
let ncd_margin_mv = min(ncd_vds_ph - ncd_vdss_ph, ncd_vds_phb - ncd_vdss_phb)*1e3
let nd_margin_mv = min(nd_vds_ph - nd_vdss_ph, nd_vds_phb - nd_vdss_phb)*1e3
let ns_margin_mv = min(ns_vds_ph - ns_vdss_ph, ns_vds_phb - ns_vdss_phb)*1e3
let ncs_margin_mv = min(ncs_vds_ph - ncs_vdss_ph, ncs_vds_phb - ncs_vdss_phb)*1e3
print dump_ph_mv dump_phb_mv nsc_step_mv nsc_pp_mv q_rise_fc q_fall_fc q_net_fc
print ncd_margin_mv nd_margin_mv ns_margin_mv ncs_margin_mv
.endc
.end
