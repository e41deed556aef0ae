kb_da1 input-referred offset of DA1, both chopper phases
.include ../netlist/kb_da2.sp
.include ../netlist/kb_da1.sp

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vck ck 0 {vdd}
vckb ckb 0 0

* bridge outputs through 500 Ohm arms and 20 Ohm wires, R_G1 one rbank unit
ib vbias ib 10u
vcm cm 0 0.22
vd inpx cm 0
rbp inpx inpw 500
rbn cm innw 500
rwp inpw inp 20
rwn innw inn 20
xrg ga gb 0 rppd w=2u l=7.42u b=0
vmeas outp outx 0
vo outx 0 {vdd/2}
xda vdd 0 inp inn ck ckb ga gb outp ib lab lab lcd lcd kb_da1

.control
set num_threads=1
dc vd -1m 1m 1m
let gmh = (i(vmeas)[2] - i(vmeas)[0])/2m
let ioh = i(vmeas)[1]

* CK low: the inputs are swapped, the offset current keeps its sign
let vsup = v(vdd)[0]
alter vck dc=0
alter vckb dc=$&vsup
dc vd -1m 1m 1m
let gml = (i(vmeas)[0] - i(vmeas)[2])/2m
let iol = i(vmeas)[1]

* the part that does not turn with the chopper is the offset that the loop sees
let ios_ua = 1e6*(dc1.ioh + iol)/2
let vos_mv = 1e3*(dc1.ioh + iol)/(dc1.gmh + gml)
let gm_ms = 1e3*(dc1.gmh + gml)/2
echo "vos_mv = $&vos_mv"
echo "ios_ua = $&ios_ua"
echo "gm_ms = $&gm_ms"
.endc
.end
