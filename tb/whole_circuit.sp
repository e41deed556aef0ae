* kitebridge: the whole macro in the bench bridge, the deck of every whole-circuit bench (kitebridge/bench.py)
* The benches run it on a transient held open in ngspice (kitebridge/session.py): they set the codes and the
* bridge by altering the sources below between readings. kitebridge/bench.py puts the corner's models, temperature
* and supplies, the cells, the solver options and the .param lines of the first reading ahead of this text:
* ramp (s), tf0 to tf6 and tr0 to tr4 (code bits, 0 or 1), gamma, rb and rw (Ohm).
.include ../netlist/kb_core.sp
.include kb_bridge.sp

* supplies ideal at the pins, ramped up from zero
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vsupd vddd 0 pwl(0 0 {ramp} {vddd})

* codes at VDDD levels, driven ideally: a pin behind 1 kOhm is a node with a picosecond time constant, where
* ngspice stopped at reltol=1e-3 (doc/failures.rst)
vtf0 tf0 0 dc {tf0*vddd}
vtf1 tf1 0 dc {tf1*vddd}
vtf2 tf2 0 dc {tf2*vddd}
vtf3 tf3 0 dc {tf3*vddd}
vtf4 tf4 0 dc {tf4*vddd}
vtf5 tf5 0 dc {tf5*vddd}
vtf6 tf6 0 dc {tf6*vddd}
vtr0 tr0 0 dc {tr0*vddd}
vtr1 tr1 0 dc {tr1*vddd}
vtr2 tr2 0 dc {tr2*vddd}
vtr3 tr3 0 dc {tr3*vddd}
vtr4 tr4 0 dc {tr4*vddd}

* bridge settings: gamma, R_B and the five wires' resistance
vgam gam 0 dc {gamma}
vrbs rbs 0 dc {rb}
vrw rw 0 dc {rw}

xdut vdd 0 vddd exc senp senn rbo fout tf0 tf1 tf2 tf3 tf4 tf5 tf6 tr0 tr1 tr2 tr3 tr4 kb_core
* R_bo's current is read through vrbo, its top at the macro's IBO net
vrbo rbo rbow 0
xbridge exc senp senn rbow 0 gam rbs rw kb_bridge
* FOUT's largest load
cfout fout 0 5p
.end
