kb_da2 DA2 saturation margins over its input range, both chopper phases
.include ../netlist/kb_igen.sp
.include ../netlist/kb_da2.sp

vdd vdd 0 {vdd}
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
xmd1 ib1 ib1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd3 ibint ibint 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd4 ibc1 ibc1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd5 ibc2 ibc2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd6 ibc3 ibc3 0 0 sg13_hv_nmos w=10u l=2u ng=1

* bridge top and R_bo top through 1 kOhm, R_G2, V_T divider
vcm cm 0 0.42
ep inp0 cm vd 0 0.5
en inn0 cm vd 0 -0.5
vd vd 0 0
rp inp0 inp 1k
rn inn0 inn 1k
xrg ga gb 0 rppd w=2u l=30.7u b=0
vo out0 0 {vdd/2}
ro out out0 16.5k
co out 0 0.2p
xda vdd 0 inp inn ck ckb ga gb out ib2 la la lc lc kb_da2 nout=1.05

.control
set num_threads=1

* The chopper switches work in triode and are left out.
set nmos = ( xmb0 xmb1 xmb2 xmncb xmnbd xmns xmsp xmdp xm2p xmc2p xmsn xmdn xm2n xmc2n xm3p xmc3p xm3n xmc3n )
set pmos = ( xmpb xmpn xmpd xmps xmpcb xmip xm1p xmep xmin xm1n xmen xm5 xmc5 xm6 xmc6 )
save vdd
foreach d $nmos
  save @n.xda.{$d}.nsg13_hv_nmos[vds] @n.xda.{$d}.nsg13_hv_nmos[vdss]
end
foreach d $pmos
  save @n.xda.{$d}.nsg13_hv_pmos[vds] @n.xda.{$d}.nsg13_hv_pmos[vdss]
end

* common mode 0.29 to 0.56 V, differential -65 to +65 mV, CK high and then low
dc vd -65m 65m 32.5m vcm 0.29 0.56 0.045
let vsup = v(vdd)[0]
alter vck dc=0
alter vckb dc=$&vsup
dc vd -65m 65m 32.5m vcm 0.29 0.56 0.045

* each device's worse phase, then the smallest margin first, so that it heads the bench's summary line
let da2_sat_min_mv = 1e6
foreach d $nmos
  let mh = 1e3*vecmin(abs(dc1.@n.xda.{$d}.nsg13_hv_nmos[vds]) - abs(dc1.@n.xda.{$d}.nsg13_hv_nmos[vdss]))
  let ml = 1e3*vecmin(abs(dc2.@n.xda.{$d}.nsg13_hv_nmos[vds]) - abs(dc2.@n.xda.{$d}.nsg13_hv_nmos[vdss]))
  let {$d}_mv = (mh lt ml)*mh + (mh ge ml)*ml
  let da2_sat_min_mv = ({$d}_mv lt da2_sat_min_mv)*{$d}_mv + ({$d}_mv ge da2_sat_min_mv)*da2_sat_min_mv
end
foreach d $pmos
  let mh = 1e3*vecmin(abs(dc1.@n.xda.{$d}.nsg13_hv_pmos[vds]) - abs(dc1.@n.xda.{$d}.nsg13_hv_pmos[vdss]))
  let ml = 1e3*vecmin(abs(dc2.@n.xda.{$d}.nsg13_hv_pmos[vds]) - abs(dc2.@n.xda.{$d}.nsg13_hv_pmos[vdss]))
  let {$d}_mv = (mh lt ml)*mh + (mh ge ml)*ml
  let da2_sat_min_mv = ({$d}_mv lt da2_sat_min_mv)*{$d}_mv + ({$d}_mv ge da2_sat_min_mv)*da2_sat_min_mv
end
echo "da2_sat_min_mv = $&da2_sat_min_mv"
foreach d $nmos $pmos
  let m = {$d}_mv
  echo "{$d}_mv = $&m"
end
.endc
.end
