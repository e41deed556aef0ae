* kb_igen loop gain, broken between GA and GM
.include ../netlist/kb_igen.sp

vdd vdd 0 {vdd}

xig vdd 0 exc ibo iz vt ph phb ga gm tf0 tf1 tf2 tf3 tf4 tf5 tf6 tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6
+ ibda1 ibda2 ibint ibc1 ibc2 ibc3 kb_igen

* probe: series source for voltage injection, shunt source for current injection
vprobe gm ga dc 0 ac 1
iprobe 0 gm dc 0 ac 0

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

.control
set num_threads=1
ac dec 40 10 1g
let tv = -v(ga)/v(gm)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let ia = -i(vprobe)
let ti = -ia/(ia + 1)
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180*cph(loop)/pi
meas ac igen_ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg when gain_db=0 fall=1
meas ac igen_dc_gain_db find gain_db at=10
let igen_pm_deg = 180 + phase_ugf
let igen_ugf_khz = igen_ugf/1e3
print igen_pm_deg igen_ugf_khz igen_dc_gain_db
.endc
.end
