* kb_igen as drawn: I_B against I_Bo at TF 58, PH low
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
rph ph 0 200
rphb phb vdd 200

* equal loads on both legs, so that the two drains sit alike
vmexc exc exc_m 0
xrexc exc_m 0 0 rppd w=4u l=15.1u b=0
vmibo ibo ibo_m 0
xribo ibo_m 0 0 rppd w=4u l=15.1u b=0
viz iz 0 {vdd/2}
cvt vt 0 0.2p
xmd1 ibda1 ibda1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd2 ibda2 ibda2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd3 ibint ibint 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd4 ibc1 ibc1 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd5 ibc2 ibc2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xmd6 ibc3 ibc3 0 0 sg13_hv_nmos w=10u l=2u ng=1

* With its wire resistance the cell is some 14000 nodes. The default solver spent four fifths of the run
* factoring the matrix, and KLU reads the same ratio about six times faster. Source stepping alone
* (gminsteps=0) was faster on some extractions and failed on another, so ngspice keeps its own order.
.option method=gear reltol=1e-4 klu
.save i(vmexc) i(vmibo)

.control
set num_threads=1
* the transient starts from the operating point, so its second microsecond is the steady state
tran 0.1u 2u 0 0.1u
meas tran ib_a avg i(vmexc) from=1u to=2u
meas tran ibo_a avg i(vmibo) from=1u to=2u
let ib_ua = ib_a*1e6
let ibo_ua = ibo_a*1e6
let ratio_ppm = (ib_a/ibo_a - 1)*1e6
print ib_ua ibo_ua ratio_ppm
.endc
.end
