* kitebridge startup: whole macro at the reset codes TF 58 and TR 16 from a 10 us supply ramp
.include ../netlist/kb_igen.sp
.include ../netlist/kb_rbank.sp
.include ../netlist/kb_da.sp
.include ../netlist/kb_da1.sp
.include ../netlist/kb_integ.sp
.include ../netlist/kb_cmp.sp
.include ../netlist/kb_logic.sp
.include ../netlist/kb_ls.sp
.include ../netlist/kb_core.sp
.include kb_bridge.sp
* supplies and codes ideal at the pins; the kit's reltol=1e-4, since 1e-3 stops as a comparator switches;
* 1 TOhm and 1 fF on every node halve the run time at ss_cold; KLU halves the time of each factorisation
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12 cshunt=1e-15 klu

* supplies ramped up from zero in 10 us
vsup vdd 0 pwl(0 0 10u {vdd})
vsupd vddd 0 pwl(0 0 10u {vddd})

* TF 58 and TR 16 at VDDD levels, driven ideally (doc/failures.rst)
vtf0 tf0 0 0
vtf1 tf1 0 {vddd}
vtf2 tf2 0 0
vtf3 tf3 0 {vddd}
vtf4 tf4 0 {vddd}
vtf5 tf5 0 {vddd}
vtf6 tf6 0 0
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
vtr3 tr3 0 0
vtr4 tr4 0 {vddd}

* 1 kOhm bridge at gamma 0
vgam gam 0 0
vrbs rbs 0 1000
vrw rw 0 0

xdut vdd 0 vddd exc senp senn rbo fout tf0 tf1 tf2 tf3 tf4 tf5 tf6 tr0 tr1 tr2 tr3 tr4 kb_core
xbridge exc senp senn rbo 0 gam rbs rw kb_bridge
cfout fout 0 5p

.control
set num_threads=1
save v(fout) i(vsup) i(vsupd)
tran 1n 20u 0 5n
wrdata fout.txt v(fout) i(vsup) i(vsupd)
meas tran fout_max max v(fout) from=14u to=20u
print fout_max
.endc
.end
