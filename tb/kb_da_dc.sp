kb_da1 and kb_da2 dc transfer: DA1 and DA2 set-ups
.include ../netlist/kb_da2.sp
.include ../netlist/kb_da1.sp

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vbias vbias 0 {vdd}
ib1 vbias ib1 10u
ib2 vbias ib2 10u
vsw sw 0 0
vck ck 0 {vdd}
vckb ckb 0 0

* DA1: common mode 0.22 V through 20 Ohm wires, R_G1 1 kOhm
vcm1 cm1 0 0.22
ed1 inp1x cm1 sw 0 0.8e-3
rp1 inp1x inp1 20
rn1 cm1 inn1 20
vrg1 ga1 gx1 0
xrg1 gx1 gb1 0 rppd w=2u l=7.42u b=0
vo1 out1x 0 {vdd/2}
ro1 out1 out1x 10
xda1 vdd1 0 inp1 inn1 ck ckb ga1 gb1 out1 ib1 lab1 lab1 lcd1 lcd1 kb_da1

* DA2: common mode 0.42 V, R_G2 4 kOhm, nout 1.05
vcm2 cm2 0 0.42
ed2 inp2x cm2 sw 0 40e-3
rp2 inp2x inp2 20
rn2 cm2 inn2 20
vrg2 ga2 gx2 0
xrg2 gx2 gb2 0 rppd w=2u l=30.5u b=0
vo2 out2x 0 {vdd/2}
ro2 out2 out2x 10
xda2 vdd2 0 inp2 inn2 ck ckb ga2 gb2 out2 ib2 lab2 lab2 lcd2 lcd2 kb_da2 nout=1.05

.control
set num_threads=1
dc vsw -1 1 1
let rg1 = (v(ga1)-v(gb1))/i(vrg1)
let rg2 = (v(ga2)-v(gb2))/i(vrg2)
let eta1v = 0*v(sw) + (i(vo1)[2] - i(vo1)[0])*rg1[2]/(2*1.6e-3)
let eta2v = 0*v(sw) + (i(vo2)[2] - i(vo2)[0])*rg2[2]/(2*80e-3)
let ioffv = 0*v(sw) + 1e6*i(vo1)[1]
let iddv = 0*v(sw) + -1e6*i(vdd1)[1]
meas dc eta1 find eta1v at=0
meas dc eta2 find eta2v at=0
meas dc ioff_ua find ioffv at=0
meas dc idd_ua find iddv at=0

* CK low: the inputs are swapped, so the sign turns
let vsup = v(vdd1)[1]
alter vck dc=0
alter vckb dc=$&vsup
dc vsw -1 1 1
let rg1 = (v(ga1)-v(gb1))/i(vrg1)
let rg2 = (v(ga2)-v(gb2))/i(vrg2)
let eta1v = 0*v(sw) + -(i(vo1)[2] - i(vo1)[0])*rg1[2]/(2*1.6e-3)
let eta2v = 0*v(sw) + -(i(vo2)[2] - i(vo2)[0])*rg2[2]/(2*80e-3)
let ioffv = 0*v(sw) + 1e6*i(vo1)[1]
meas dc eta1_ckl find eta1v at=0
meas dc eta2_ckl find eta2v at=0
meas dc ioff_ckl_ua find ioffv at=0
.endc
.end
