kb_da2 DA2 start-up from a 0.5 us supply ramp, biased by kb_igen, output into the V_T divider
.include ../netlist/kb_igen.sp
.include ../netlist/kb_da2.sp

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
rph ph 0 200
rphb phb vdd 200

* kb_igen's other loads
xrexc exc 0 0 rppd w=4u l=15.1u b=0
xribo ibo 0 0 rppd w=4u l=15.1u b=0
eiz izs 0 vdd 0 0.5
riz izs iz 1k
xmd1 ibda1 ibda1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd3 ibint ibint 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd4 ibc1 ibc1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd5 ibc2 ibc2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd6 ibc3 ibc3 0 0 sg13_hv_nmos w=10u l=2u ng=1

* DA2 at a fixed 10 mV through 1 kOhm sources, chopper phase CK held at VDD, output into kb_igen's V_T
* divider with C3's input and the wire
vcm cm 0 0.42
vdp inp0 cm 5m
vdn inn0 cm -5m
rp inp0 inp 1k
rn inn0 inn 1k
xrg ga2 gb2 0 rppd w=2u l=30.7u b=0
vib ibda2 ib 0
xda vdd 0 inp inn vdd 0 ga2 gb2 out ib la la lc lc kb_da2 nout=1.05
vmo out vt 0
cvt vt 0 0.2p

.option method=gear reltol=1e-4
.save i(vmo) i(vib)

.control
set num_threads=1
tran 2n 12u
meas tran iout_final avg i(vmo) from=10u to=12u
meas tran ib_final avg i(vib) from=10u to=12u
* last instants outside 0.1 % of the final output current and of the final bias
let outside = abs(i(vmo)/iout_final - 1) gt 1e-3
let da2_start_us = vecmax(time*outside)*1e6
let outside = abs(i(vib)/ib_final - 1) gt 1e-3
let ib_start_us = vecmax(time*outside)*1e6
let iout_ua = -1e6*iout_final
let ib_ua = 1e6*ib_final
print da2_start_us ib_start_us iout_ua ib_ua
.endc
.end
