kb_da1 closed-loop bandwidth of DA1, output current against the differential input
.include ../netlist/kb_da2.sp
.include ../netlist/kb_da1.sp

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vck ckx 0 {vdd}
vckb ckbx 0 0
rck ckx ck 100
rckb ckbx ckb 100

* bridge outputs through 500 Ohm arms and 20 Ohm wires, R_G1 one rbank unit
ib vbias ib 10u
vcm cm 0 0.22
vd inpx cm dc 0 ac 1
rbp inpx inpw 500
rbn cm innw 500
rwp inpw inp 20
rwn innw inn 20
xrg ga gb 0 rppd w=2u l=7.42u b=0

* output held at VDD/2, as the integrator's input holds it
vmeas outp outx 0
vo outx 0 {vdd/2}
xda vdd 0 inp inn ck ckb ga gb outp ib lab lab lcd lcd kb_da1

.control
set num_threads=1
ac dec 50 10k 2g
let h = i(vmeas)
let hdb = db(h)
let hph = 180*cph(h)/pi
meas ac h0_db find hdb at=10k
meas ac hpk_db max hdb
let hrel = hdb - h0_db
meas ac bw_hz when hrel=-3.0103
meas ac ph_100k find hph at=100k
meas ac ph_1m find hph at=1meg
let bw_mhz = bw_hz/1e6
let peak_db = hpk_db - h0_db
let gm_ms = 1e3*10^(h0_db/20)

* group delay at low frequency, which equals the charge lost to settling after each chop
let tau_ns = 1e9*(ph_100k - ph_1m)*pi/180/(2*pi*(1e6 - 1e5))

echo "bw_mhz = $&bw_mhz"
echo "tau_ns = $&tau_ns"
echo "peak_db = $&peak_db"
echo "gm_ms = $&gm_ms"
.endc
.end
