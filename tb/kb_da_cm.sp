kb_da1 and kb_da2 common-mode range: DA1 and DA2 set-ups from 0.12 to 0.60 V at +-0.8 mV
.include ../netlist/kb_da2.sp
.include ../netlist/kb_da1.sp

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vck ck 0 {vdd}
vckb ckb 0 0
vcm cm 0 0.22

* DA1 set-up, R_G1 1 kOhm, at +0.8 mV and -0.8 mV
ib1p vbias ib1p 10u
vd1p inp1p cm 0.8m
rw1p inp1p in1pp 20
rw1n cm in1pn 20
vrg1p ga1p gx1p 0
xrg1p gx1p gb1p 0 rppd w=2u l=7.42u b=0
vo1p out1pp 0 {vdd/2}
ro1p out1p out1pp 10
xa1p vdd 0 in1pp in1pn ck ckb ga1p gb1p out1p ib1p la1p la1p lc1p lc1p kb_da1

ib1m vbias ib1m 10u
vd1m inp1m cm -0.8m
rw1m inp1m in1mp 20
rw1mn cm in1mn 20
xrg1m ga1m gb1m 0 rppd w=2u l=7.42u b=0
vo1m out1mp 0 {vdd/2}
ro1m out1m out1mp 10
xa1m vdd 0 in1mp in1mn ck ckb ga1m gb1m out1m ib1m la1m la1m lc1m lc1m kb_da1

* DA2 set-up, R_G2 4 kOhm, nout 1.05, at +0.8 mV and -0.8 mV
ib2p vbias ib2p 10u
vd2p inp2p cm 0.8m
rw2p inp2p in2pp 20
rw2n cm in2pn 20
vrg2p ga2p gx2p 0
xrg2p gx2p gb2p 0 rppd w=2u l=30.7u b=0
vo2p out2pp 0 {vdd/2}
ro2p out2p out2pp 10
xa2p vdd 0 in2pp in2pn ck ckb ga2p gb2p out2p ib2p la2p la2p lc2p lc2p kb_da2 nout=1.05

ib2m vbias ib2m 10u
vd2m inp2m cm -0.8m
rw2m inp2m in2mp 20
rw2mn cm in2mn 20
xrg2m ga2m gb2m 0 rppd w=2u l=30.7u b=0
vo2m out2mp 0 {vdd/2}
ro2m out2m out2mp 10
xa2m vdd 0 in2mp in2mn ck ckb ga2m gb2m out2m ib2m la2m la2m lc2m lc2m kb_da2 nout=1.05

.control
set num_threads=1
save all @n.xa1p.xm1p.nsg13_hv_pmos[vdss] @n.xa1p.xm1n.nsg13_hv_pmos[vdss]
+ @n.xa2p.xm1p.nsg13_hv_pmos[vdss] @n.xa2p.xm1n.nsg13_hv_pmos[vdss]

* CK high
dc vcm 0.12 0.60 0.01
let rg1 = (v(ga1p)-v(gb1p))/i(vrg1p)
let rg2 = (v(ga2p)-v(gb2p))/i(vrg2p)
let eta1v = (i(vo1p) - i(vo1m))*rg1/(2*1.6e-3)
let eta2v = (i(vo2p) - i(vo2m))*rg2/(2*1.6e-3)
let ioff1v = 1e6*(i(vo1p) + i(vo1m))/2
let ioff2v = 1e6*(i(vo2p) + i(vo2m))/2

* source-drain voltage of both input devices and its margin over saturation
let sd1p = v(ga1p) - v(xa1p.dp)
let sd1n = v(gb1p) - v(xa1p.dn)
let sd2p = v(ga2p) - v(xa2p.dp)
let sd2n = v(gb2p) - v(xa2p.dn)
let sd1v = 1e3*((sd1p lt sd1n)*sd1p + (sd1p ge sd1n)*sd1n)
let sd2v = 1e3*((sd2p lt sd2n)*sd2p + (sd2p ge sd2n)*sd2n)
let mg1p = sd1p - abs(@n.xa1p.xm1p.nsg13_hv_pmos[vdss])
let mg1n = sd1n - abs(@n.xa1p.xm1n.nsg13_hv_pmos[vdss])
let mg2p = sd2p - abs(@n.xa2p.xm1p.nsg13_hv_pmos[vdss])
let mg2n = sd2n - abs(@n.xa2p.xm1n.nsg13_hv_pmos[vdss])
let mg1v = 1e3*((mg1p lt mg1n)*mg1p + (mg1p ge mg1n)*mg1n)
let mg2v = 1e3*((mg2p lt mg2n)*mg2p + (mg2p ge mg2n)*mg2n)

meas dc eta1_lo find eta1v at=0.14
meas dc eta1_hi find eta1v at=0.30
meas dc ioff1_lo_ua find ioff1v at=0.14
meas dc ioff1_hi_ua find ioff1v at=0.30
meas dc eta2_lo find eta2v at=0.29
meas dc eta2_hi find eta2v at=0.56
meas dc ioff2_lo_ua find ioff2v at=0.29
meas dc ioff2_hi_ua find ioff2v at=0.56
meas dc vsd1_lo_mv find sd1v at=0.14
meas dc vsd1_margin_mv find mg1v at=0.14
meas dc vsd2_lo_mv find sd2v at=0.29
meas dc vsd2_margin_mv find mg2v at=0.29
meas dc eta1_at_012 find eta1v at=0.12
meas dc eta2_at_060 find eta2v at=0.60

* CK low: the inputs are swapped, so the sign turns
let vsup = v(vdd)[0]
alter vck dc=0
alter vckb dc=$&vsup
dc vcm 0.12 0.60 0.01
let rg1 = (v(ga1p)-v(gb1p))/i(vrg1p)
let rg2 = (v(ga2p)-v(gb2p))/i(vrg2p)
let eta1v = -(i(vo1p) - i(vo1m))*rg1/(2*1.6e-3)
let eta2v = -(i(vo2p) - i(vo2m))*rg2/(2*1.6e-3)
let ioff1v = 1e6*(i(vo1p) + i(vo1m))/2
let ioff2v = 1e6*(i(vo2p) + i(vo2m))/2
let sd1p = v(ga1p) - v(xa1p.dp)
let sd1n = v(gb1p) - v(xa1p.dn)
let sd1v = 1e3*((sd1p lt sd1n)*sd1p + (sd1p ge sd1n)*sd1n)
meas dc eta1_lo_ckl find eta1v at=0.14
meas dc eta1_hi_ckl find eta1v at=0.30
meas dc ioff1_lo_ckl_ua find ioff1v at=0.14
meas dc ioff1_hi_ckl_ua find ioff1v at=0.30
meas dc eta2_lo_ckl find eta2v at=0.29
meas dc eta2_hi_ckl find eta2v at=0.56
meas dc ioff2_lo_ckl_ua find ioff2v at=0.29
meas dc ioff2_hi_ckl_ua find ioff2v at=0.56
meas dc vsd1_lo_ckl_mv find sd1v at=0.14
.endc
.end
