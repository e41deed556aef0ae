kb_da1 settling after a chop, DA1 at 0 and 0.8 mV
.include ../netlist/kb_da2.sp
.include ../netlist/kb_da1.sp

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}

* clocks at 500 kHz, 0.5 ns edges, through gate-like 100 Ohm
vck ckx 0 pulse({vdd} 0 1u 0.5n 0.5n 1u 2u)
vckb ckbx 0 pulse(0 {vdd} 1u 0.5n 0.5n 1u 2u)
rck ckx ck 100
rckb ckbx ckb 100

* signal copy: bridge outputs through 500 Ohm arms and 20 Ohm wires, 0.8 mV
ib vbias ib 10u
vcm cm 0 0.22
vd inpx cm 0.8m
rbp inpx inpw 500
rbn cm innw 500
rwp inpw inp 20
rwn innw inn 20
xrg ga gb 0 rppd w=2u l=7.42u b=0
vmeas outp out 0
ro out outx 1k
vo outx 0 {vdd/2}
co out 0 1p
xda vdd 0 inp inn ck ckb ga gb outp ib lab lab lcd lcd kb_da1

* zero copy: same set-up at 0 mV, so that the difference is the part that scales with the input
ibz vbias ibz 10u
rbpz cm inpwz 500
rbnz cm innwz 500
rwpz inpwz inpz 20
rwnz innwz innz 20
xrgz gaz gbz 0 rppd w=2u l=7.42u b=0
vmeasz outpz outz 0
roz outz outxz 1k
voz outxz 0 {vdd/2}
coz outz 0 1p
xdaz vdd 0 inpz innz ck ckb gaz gbz outpz ibz labz labz lcdz lcdz kb_da1

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmeas) i(vmeasz)
tran 0.05n 3u 0 0.2n
let iout = i(vmeas)
let isig = i(vmeas) - i(vmeasz)

* whole output to 2% of its final value
meas tran ifall avg iout from=1.8u to=1.95u
meas tran irise avg iout from=2.8u to=2.95u
let efall = abs(iout - ifall) - 0.02*abs(ifall)
let erise = abs(iout - irise) - 0.02*abs(irise)
meas tran tfall when efall=0 cross=last from=1u to=1.95u
meas tran trise when erise=0 cross=last from=2u to=2.95u
let sfall = 1e9*(tfall - 1u)
let srise = 1e9*(trise - 2u)
let settle_ns = max(sfall, srise)
let iout_ua = 1e6*(irise - ifall)/2

* signal part to 2% of its step
meas tran sfin_fall avg isig from=1.8u to=1.95u
meas tran sfin_rise avg isig from=2.8u to=2.95u
let sstep = sfin_rise - sfin_fall
let gfall = abs(isig - sfin_fall) - 0.02*abs(sstep)
let grise = abs(isig - sfin_rise) - 0.02*abs(sstep)
meas tran ufall when gfall=0 cross=last from=1u to=1.95u
meas tran urise when grise=0 cross=last from=2u to=2.95u
let sigfall = 1e9*(ufall - 1u)
let sigrise = 1e9*(urise - 2u)
let settle_sig_ns = max(sigfall, sigrise)

* equivalent time constant: charge lost to settling over the step, the gain cost is tau / 1 us
let lost_fall = (isig - sfin_fall)/sstep
let lost_rise = (sfin_rise - isig)/sstep
meas tran qfall integ lost_fall from=1u to=1.95u
meas tran qrise integ lost_rise from=2u to=2.95u
let tau_sig_ns = 1e9*(qfall + qrise)/2
let isig_ua = 1e6*sstep/2

echo "settle_ns = $&settle_ns"
echo "settle_fall_ns = $&sfall"
echo "settle_rise_ns = $&srise"
echo "iout_ua = $&iout_ua"
echo "settle_sig_ns = $&settle_sig_ns"
echo "tau_sig_ns = $&tau_sig_ns"
echo "isig_ua = $&isig_ua"
.endc
.end
