Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix. Figures name the bench and
corner that showed them, and all come from schematic simulation.

Loop stuck at a rail
--------------------
The first whole-circuit run at tt held V1 at 8 mV with RST asserted and FOUT low for the whole run.
The drivers in kb_logic took CK from QB and PH from Q, so after RST the offset current kept integrating towards
the same rail. CK now follows VSW (Q) and PH its complement, which turns the triangle at each threshold.

ngspice stops with "timestep too small"
---------------------------------------
With ``method=gear reltol=1e-3`` (and with trap, KLU, backward Euler at 2e-3, larger ``trtol``, ``cshunt``,
``rshunt`` and ``itl4``) the whole-circuit transient stopped between 0.3 and 9 us, always at a comparator or output
edge, and always reporting node vdd. A reduced deck of the three comparators and kb_logic on a 1 Ohm supply showed
the same stop when the EX-OR and the FOUT buffer switched on a slow edge from C3, and ran through with a 10 pF
decoupling capacitor or with ideal edges. We did not find a single device at fault. Every whole-circuit deck now runs
with ``method=gear reltol=1e-4 trtol=1``, which finished each run tried so far, and the function bench at tt gives
the same figures within 0.02% under backward Euler at reltol 5e-4.

The supplies and code pins were later made ideal at the pins, which removed the stops at node vdd. At reltol=1e-3
the runs still stopped, now reporting the first level shifter's nodes, which are simply the first nodes that
ngspice checks. The trimmed bench stopped at tt (at 16.7 us of the 42 us run), twice at ss_cold and once at ff_hot.
At ss_cold the stop came at 2.72 us and 6.03 us, each time as V1 reached VDD/4 and C2 began to switch. Adding
``rshunt=1e12``, ``cshunt`` of 0.1 or 1 fF, ``abstol`` of 1e-10 or 1e-11, ``vntol=1e-5``, ``itl4=100``,
``pivrel=1e-2``, KLU, trap, or linear 1 mOhm wires in the bench bridge each moved the stop or passed one of these
points and stopped at another. So reltol stays at 1e-4. With ideal supplies, and 1 TOhm and 1 fF from every node
to ground (``rshunt=1e12 cshunt=1e-15``), the trimmed bench's 42.3 us run at ss_cold took 375 s, against 733 s
without the two options and about 60 s per microsecond with the 1 Ohm supply. The command benches repeat a run
that still stops once without the two options, and print a line when they do.

Initial conditions that ngspice ignored or refused
--------------------------------------------------
``.ic v(xdut.xopen.v1)`` named a node that only exists as ``xdut.v1``, because V1 is joined to CF one level up,
and ``.ic`` with a ``{vdd/2}`` expression is a syntax error. An oscillator also has no stable operating point, so
the operating point failed with a consistent latch state as well. Whole-circuit decks now ramp both supplies from
zero in 0.5 us and measure after the loop has run a whole core period.

Slow whole-circuit runs
-----------------------
A whole-circuit step took about 22 ms, and a third of it went to 420 rppd instances. The R_ref arrays and R_bo's
legs were drawn as chains of unit resistors. Series units are now one resistor of the same value and parallel units
one wider resistor. kb_rbank_code, kb_igen_dc and kb_igen_tf gave the same figures within 0.01% at tt.

Comparator systematic offset
----------------------------
kb_cmp first switched 15 mV early at every common mode (C1 showed -8.9 ns of delay on the 1.65 V/us triangle).
At L 0.45 um the output mirrors' drain voltages differ from their diodes', so the 1:4 pull-up and pull-down ratios
are not equal at the trip point. A 10.5 um pull-down instead of 8 um brought the offset within 3 mV at tt, but it
moved to -13 mV at ss_cold and +14 mV at ff_hot, which drove most of the f0 drift (-3.55% at ff_hot). Two causes
made that fix hold at tt alone. The hv NMOS's current per width depends on finger width (12 um in two fingers gives
3.1 times a single 3 um finger, not 4), and the mirrors' drain voltages at the trip moved with corner and supply.
The second cut builds every ratio from equal fingers, cascodes the pull-up and cross mirrors, and reads the
high-impedance node with a small device at the pull-down diode's current per width, so the comparator trips where
both mirror devices see the same drain voltage. A fully cascoded output node and larger mirror ratios were slower;
5 to 7 uA/um in the output node's devices cut the delay by about 1.5 ns. cmp_delay now reads the offset on a
1 V/ms ramp and the delay on the triangle: -1.3 to +0.2 mV and 3.4 to 5.3 ns at tt, ss_cold and ff_hot
(schematic). The slow ramp needs gear with a 5 ns maximum step, since trapezoidal steps stalled at the output
edges. Note that ``w={4*6}u`` (braces, then a unit) gives a wrong size in ngspice: write ``w={4*6u}``. The random
offset over five samples at tt is 6 to 11 mV sigma, a little above the first cut's 5 to 9 mV, because the mirror
devices are small.

Transconductor gain and margin
------------------------------
With the input devices' bulk at VDD, DA1's follower gave eta 0.76, because the body effect moves the source less
than the gate. The bulk now sits on the follower's own source. With the bulk at the source, eta was still 0.89 at
0.22 V common mode, because the input device's drain sat at the boost device's gate and the device was in triode.
A folded NMOS cascode now holds the drain near 0.29 V (eta1 0.995 at tt). With 1500 um2 input devices the boost
loop had 35 degrees of margin, because the gate capacitance puts a second pole at 15 to 20 MHz. The devices are
750 um2 with a 0.73 pF compensation capacitor, which gives 74.5 degrees for DA1 in the stability bench at tt.
DA2 in its own load (4 kOhm R_G, 20 Ohm source) had only 52.6 degrees there, because the input devices' 1.8 pF
of gate capacitance puts a pole at GA. The second cut uses 175 um2 input devices and a lead zero in the
compensation (0.43 pF with 4.2 kOhm), which gives at least 70.6 degrees for both at every corner. A 7.3 kOhm zero
resistor had left 56 degrees at ss_cold, since the loop gain stays near 0 dB from 10 to 40 MHz.

Sensitivity below its limit at ff_hot
-------------------------------------
The first whole-circuit run at tt gave 17.3% of frequency change for +2000 ppm against 20%. DA1's output current
settles after each chop with a time constant (52 ns in the first cut) that loses about tau / 1 us of the charge
every half period. The second cut settles in 21 ns at tt (df 18.8%, k 94.0 kHz/1000 ppm), but 35 ns at ff_hot
leaves k at 86.9, under 90. The same cut traded input-device area for margin, so DA1's offset is 0.63 mV sigma
and the nonlinearity of mismatch samples reaches 0.68% of span. Both rows are pending.

Integrator turn-around
----------------------
A single folded-cascode stage lagged 26.6 ns at each vertex, because its input pair must carry the whole 8 uA of
C0's current and the input steps by 2 I_0 / gm. A class-A output stage with Miller compensation brought the lag to
1.3 ns at tt. Its first nulling resistor left 62 degrees at ff_hot, and 3.45 kOhm (about 2.2 / gm of the output
device) gave 69 to 86 degrees over the corners on a fixture with lumped loads; with kb_core's loads it did not
hold ("Integrator margin with kb_core's loads", below). The first bias also left only 0.62 V to VDD - 0.67 V of
output range, and wider triode devices in the cascode bias restored 0.1 V to VDD - 0.1 V.

Current-mirror mismatch
-----------------------
The I_B and I_Bo legs at 1540 um2 and L 3.5 um gave 1340 ppm sigma of I_B / I_Bo over five samples at tt, because
the kit's hv PMOS mismatch is about twice the figure in the plan. The legs are now 3080 um2 at L 7 um
(650 ppm sigma over five samples). The op-amp's small load devices added 6 mV sigma to VR, and 2/4 um loads
brought it to 1.4 mV.

Whole signoff run past its CPU budget
-------------------------------------
The first cut's clean-clone run of .ci/run took 352 CPU-minutes in the cputime table, because the trim, gamma,
duty and wire benches each trimmed the part again, each gamma or R_B point held 5 us, and the 1 Ohm supplies
forced small steps. That is about three hours on a 2-core machine, past the 120 minutes that CI allows. One
command bench, trimmed, now trims each part once per corner and sample and reads every step from one transient,
with segments of 0.3 us to settle and 3.9 us to read (three output periods at 0.77 MHz). A mismatch sample runs
only the five gamma points. The loop still needs 4.5 us from the supply ramp to steady periods: at tt its second
period is 3% long at 3 us.

f0 after trim on a part with a large offset
-------------------------------------------
The fourth of five mismatch samples at tt trimmed to -0.75% (trimmed bench, schematic). Its DA1 offset is large
(k 109.7, rho near 0.3), so f at the reset code was 915.7 kHz, the trim predicted TF 29 and read 1024.3 kHz there,
and the last step to TF 36 gave 992.5 kHz. Between codes 29 and 36 the period grew 1.3 times faster than the
array's linear law, because the offset term rho^2 grows with R_ref squared. We tried a last step that uses the
law's power measured by the two readings (f as R_ref to the power -a). On the synthetic parts of tests/test_trim.py
it helped a part with rho 0.28 (-0.25% to +0.14%) but made parts with R_bo 10% off worse (+0.35% and +0.49%),
because the first reading is taken at TR 16 and the TR change between the readings moves rho^2 as well. The
procedure keeps the linear law. The cure is DA1's offset: at 0.2 mV sigma rho stays near 0.15 at 3 sigma and the
law steepens by at most 5%.

Wide-metal pairs missed when both lines are wide
------------------------------------------------
The first version of layout/rules.py copied the kit's deck and reported nothing for two wide lines too close
together. The wide copy of each line lies on that line's own edges and shields the neighbour, so a shielded check
misses every pair where both lines are wide. The check now runs unshielded and merges the duplicate markers. The
kit's deck has the same blind spot: on a test layout it flagged only the Metal1 pair with one narrow line, and
missed two 0.5 um Metal1 lines 0.2 um apart, a Metal3 pair at 0.23 um, 11 um Metal2 plates 0.5 um apart and
TopMetal2 lines 4 um apart. Its LU.b check flags only N+ shapes with no tie in reach at all, so a long N+ strip
that runs past 20 um passes there and fails in our script.

Integrator bench read its low range at the wrong vertex
-------------------------------------------------------
At the crossings with 3.0 V and typical or fast capacitors (ss_cold_3v0, ff_hot_3v0, ss_bcs_cold), integ_turn
printed a linearity of 2% for the bottom of the output range. The bench's normal triangle there bottoms at 0.64 V,
below its 0.65 V probe level, so the first falling crossing after 6.6 us was the last normal vertex and not the
stretched period's fall to the rail. The low-range crossings are now taken after 8.0 us, where that fall starts;
the same corners then give 99.996%.

DA1 faster, with less offset
----------------------------
DA1 is now its own cell, kb_da1, with a 1500 um2 input device at 150 uA, sinks degenerated by 0.16 V, a fold bias
taken from a replica of the follower's V_SG, 100 uA folded a side and a 165 fF compensation capacitor with a
10 kOhm lead zero. Four things failed on the way. With the old fixed fold bias the drain node sat at 0.22 V and the
large degenerated sink went into triode; its 5 pF of gate-drain capacitance put a 16 MHz pole there and left 43
degrees, so the fold bias now follows the follower. A 2 by 10 um degeneration resistor (0.34% mismatch on 250 uA)
gave 0.9 mV of offset, and 28 by 70 um resistors removed that term. The large gate loads of the new bias nodes,
fed 5 uA each, came up microseconds after the sources at power-up, so DA1 pulled 100 uA from the integrator's
input and the loop stuck at a rail; the references now run 10 to 20 uA. Finally, the boost loop's common mode sees
no R_G and runs about twice as fast as the differential loop, so it sets the compensation: at 0 fF it had -30
degrees of margin while the ac transfer showed only 5 dB of peaking. Margin is judged in da_stb, never from
peaking.

The bandwidth is now 46, 54 and 35 MHz (tt, ss_cold, ff_hot; da_bw, schematic), but the settling time constant
is 6.9, 6.1 and 8.7 ns, above the 5 ns share: the output copies the boost current, and LA must still move after
GA settles, so tau is about twice 1 / (2 pi BW) in this cell. The input-referred offset is 0.41 mV sigma over 20
samples at tt (da_offset), against 0.2 mV; the output mirrors and the input pair are what remain.

DA1's offset held at 0.41 mV
----------------------------
A second pass on kb_da1 found the offset's sources by sensitivity (1 mV on each gate, a series source on each
resistor, weighted by the kit's mismatch): the input pair 0.077 mV^2, the boost and output mirrors 0.050, the
sinks 0.042, the PMOS output mirror 0.010. The input pair is limited by the kit's 3 nm length mismatch at L 1.5 um
more than by its area, and a longer pair (L 2 um: 56 degrees, L 3 um: 52 degrees) needs a new compensation.
Degenerating the boost and output mirrors does not help, since their share is gm times R_G1 / 2 times their
threshold mismatch and gm is set by the loop's crossover. A longer sink ran out of headroom at ff_hot (eta1 0.965),
and a larger PMOS mirror slowed settling. Only larger sink resistors were kept; 20 samples give 0.413 mV sigma,
against 0.406 before, which 20 samples can't tell apart. Reaching 0.2 mV needs a lower boost gm with less load on
LA and a longer input pair with a new compensation.

Drawing kb_igen
---------------
The netlist's 7.328 um rppd unit is off the 5 nm grid, so the deck flagged every layer of the strip; lengths are
drawn to 5 nm, inside LVS's 1%. A taller strip's salicide block came within 0.2 um of a shorter neighbour's head
(Sal.d, Sal.e), so strips of one length abut at 0.3 um and a change of length adds 0.6 um. A 0.29 um Metal2 track
under a single via broke the minimum area (M2.d), and tie vias outside the VDD track and 1 um via-stack pads on a
0.6 um trunk broke M2.c1 and M3.b. Two 20.7 um input devices between ties left 0.7 um2 of N+ beyond 20 um of a
tie, which only our own rule script caught (the kit's deck flags N+ with no tie in reach at all). Dummies first had
their gates on GM and passed LVS, but Magic extracted one with a 1201 um2 source; dummies now sit wholly on VDD.
An RC operating point of the first floorplan showed 120 Ohm along each R_ref tap node (a whole LSB) from 0.3 um
tracks running 200 um to a trunk band, and I_B 3.3% low; 1 um tracks, trunks over the switches and the switch row
beside the unit strips bring the spread to 0.6 to 2.8 mV at 50 uA.

Generator margin after extraction
---------------------------------
With the drawn kb_igen extracted into the stability bench, the generator's loop kept 60.2 degrees at tt and only
59.8 at ff_hot, against 68 to 71 on the schematic: the mirror array's gate and wiring capacitance (the drawing
carries 9.7 pF of wiring in all) lowers the pole at the mirror gate. The Miller zero resistor went from 19 to
57.4 um (about 5 to 15 kOhm), which puts the zero near 2.5 MHz, five times the crossover, and gives 68.7, 62.1 and
66.5 degrees at tt, ss_cold and ff_hot on the extracted cell.

Slow start after DA1's redesign
-------------------------------
With the new kb_da1 and comparators the loop took until 6.5 us at ss_cold to reach steady periods, against about
4 us before, and a part at ss, 27 C stalled with V1 at the rail from 4.2 to 5.7 us, so the trim's first reading
found one whole period in its window. The supply current rose over 6 us: DA1's bias node PB carries 16 pF of
source gates and was fed 10 uA. The PB leg and the sink replica now run 40 uA at the same current densities, which
brings steady periods at ss_cold to 5.0 us, and the benches start reading at 6 us instead of 4.5.

Extracted kb_igen ten times slower
----------------------------------
The first clean-clone run with the drawn kb_igen in every bench took 11 minutes for one 10 us trim reading at tt,
against about one minute on the schematic, which would have put the signoff run at hours. The extraction keeps
each of the drawing's 1395 unit fingers (the mirror's single-finger units, the switches' fingers, the dummies)
as a PSP instance of its own. layout/merge.py now merges the fingers that share their terminals, model and length
into one device of the summed width, finger count and junction areas, which keeps the finger width and every
junction as drawn, and drops the dummies. The stability bench at tt gives 68.72 degrees for the generator on the
merged netlist and 68.69 on the unmerged one, in 33 s instead of 95 s.

Whole circuit past its CPU budget with the new blocks
-----------------------------------------------------
With kb_da1, the second comparator and the extracted kb_igen, a clean-clone run of .ci/run took 936 s for each
trimmed mismatch sample against about 380 s before, and its benches were on course for about 190 CPU-minutes,
past the 120 that CI allows. Extraction alone adds about 35% (a 10 us reading at tt took 239 s against 177 s on
the schematic, both under full load); the rest comes with the new blocks and the 6 us start they needed. The
macro kept the first cut's DA1 and comparator with the drawn kb_igen for a while; the fix that brought the new
cells back is in "Readings on a running circuit" below.

A mismatch sample out of the resized array
------------------------------------------
With the first cut's DA1 back in kb_core and the resized f0 array, the first tt mismatch sample needed TF -0.8
in the clean-clone run (its DA1 offset lowers f0 by more than the 0.2 mV sigma that the array was sized for),
so the trimmed bench stopped there and the sample rows had no value; the run also reached 116.9 CPU-minutes with
the extracted kb_igen. The macro, its benches and signoff/kitebridge.toml are back at the last run that met the
budget (57fc0a3, 78.5 CPU-minutes, SIGNOFF OPEN). The resized array, kb_da1, the second comparator and the drawn
kb_igen went back in together once a trimmed part cost less; with kb_da1 the same sample trims to TF 52.

Readings on a running circuit
-----------------------------
Each reading used to be a transient of its own: 6 us of start-up, 0.3 us to settle and 3.9 us to hold three
output periods, so that one whole core period surely lay between two rising edges. A part at tt took four such
runs (64 us), and the whole circuit with kb_da1, the second comparator and the extracted kb_igen costs about 10
CPU-seconds per microsecond. The benches now hold one transient open in ngspice's shared library
(kitebridge/session.py): they pause it, change the codes or the bridge with ``alter``, and read the first whole
core period from an output edge to the fourth after it, once the change has settled. A part at tt is then one run
of about 35 us, and a part off tt two. Settling was measured on the running circuit at the three corners: a step
of the bridge moves the next period by 80 ppm 0.2 us later and 18 to 35 ppm 0.4 to 0.5 us later (1 ppm for
gamma), a change of TF by 350 to 570 ppm 0.4 to 0.6 us later and by less than 4 ppm from 1.4 us, so SETTLE is
0.4 us and SETTLE_CODE 1.5 us. KLU in place of ngspice's own matrix solver cut a 3 us run at tt from 50.4 to 41.4
CPU-seconds with the same time points. The function bench reads its three steps the same way. In a ``signoff sim``
of trimmed, function, startup and stability at every corner and sample on 8 cores (extracted kb_igen), the
benches took 84.8 CPU-minutes: trimmed 59.6, function 9.9, startup 8.7 and stability 6.4.

trtol=3 stopped on a level shifter
----------------------------------
trtol=3 took a quarter fewer time points than trtol=1 on a 3 us run and moved f by 2e-5, but in the running
benches ngspice stopped with "timestep too small" at 14.4 us on node xlf0.a (a level shifter whose input never
changes) at tt, and again at ss_cold; trtol=7 had stopped on the same cell's nodes. A stop repeats the whole run,
so trtol stays at 1.

Stability operating point at ss_cold
------------------------------------
With the second comparator loading the integrator's fixture in tb/stability.sp, the operating point at ss_cold
failed through dynamic gmin, true gmin and source stepping, the transient operating point stopped, and the ac
runs had no vectors; the run took 331 s and gave no margin. 1 TOhm from every node to ground
(``rshunt=1e12``) lets it converge, and the margins at ss_cold are 71.6 (generator), 89.0 (integrator) and 61.8
degrees (DA1).

Model half a nanosecond short of its own loop run
-------------------------------------------------
The first model gave f 0.09 to 0.12% above the transistors at gamma 0 at all three corners, 0.33% of span at tt
and 0.40% at ff_hot on the gamma sweep of the model bench. The loop deck's own half periods already matched the
whole circuit, so the model was inconsistent with its parameters. The crossing-to-vertex time was taken against
the tap voltage near each crossing, where the comparators' kickback lifts it, while the window came from the taps'
mean. Both now use the taps' mean over the segment, so the kickback is counted once, in the delay, and the model
moved within 0.12% of span (0.09% at tt, 0.06% at ss_cold and 0.12% at ff_hot in the runs outside signoff).

Block decks that stopped
------------------------
The model's drive deck stopped with "timestep too small" on three settings in turn: with its code pins behind
1 kOhm (as the whole-circuit benches once did), with DA1's output straight on an ideal source at a chop edge, and
after a step of R_B from 1000 to 1050 Ohm with 1 mOhm wires in the behavioural bridge. The codes are now ideal, each
output reaches its source through 100 Ohm, and the drive deck steps gamma alone; DA2's transfer comes from a DC
sweep instead. The loop deck stopped at node ibint with 1 TOhm and 1 fF on every node until the bias lines got
the wire loads that kb_core gives them (20 fF). A deck that stops all the same runs again without the two options
and says so.

Dump node far from IZ
---------------------
kb_igen's 2 I_0 sink dumped into a node that an NMOS follower held from the 0.75 VDD tap, 0.27 to 0.45 V under
IZ over the corners, so the sink's common node jumped at every reversal (2.5 to 4 fC into IZ) and its upper
cascode sat in triode at ff_hot and 3.6 V. The follower now copies VR through a replica diode at its own current
density, a resistor keeps its current while PH is high, and the cascodes take their gate one resistor drop above
the mirror's (igen_dump, doc/runs/blocks.txt).

A switched keeper kicked the sink's mirror
------------------------------------------
The first keeper for the dump follower was a mirror output switched by PH. Its edges reached the sink's mirror
gate and put about 25 fC into IZ at each reversal. A resistor keeper replaced it.

Keeper node beside the cascode gate
-----------------------------------
In the first drawing of the keeper its node ran 30 fF beside the sink's cascode gate, and the extracted cell put
40 fC into IZ at each reversal. The node's tracks now run between supply tracks and its trunk beside VDD's, which
leaves 0.35 fF.

Two KLayout builds at once
--------------------------
The kit's PCell library writes a preprocessed module under a fixed name in the temporary folder when KLayout
starts, so two layout builds at once (the planted layout faults) could delete each other's file. Each fault build
gets its own TMPDIR.

Match bench with wire resistance
--------------------------------
With parasitics = "rc" most of the match bench's time went into ngspice's own matrix solver. KLU and a 2 us
transient from the operating point bring it to about 20 CPU-seconds a corner. Source stepping alone
(gminsteps=0) was faster on some extractions but failed at tt on one, so the default order stays.

DA2's sinks and cascodes in triode
----------------------------------
DA2's 30u/8u sinks needed 0.34 to 0.41 V while the fold node could not rise above about 0.3 V, because the boost
gate LA sits one V_GS up at the boost's lowest current; the diode-side output cascode, biased 2 V under VDD, fell
459 mV into triode at ff_hot with the boost current swinging 9:1; the boost cascodes' gate tracked nothing. The
sinks now run near weak inversion from their own replica, the boost rests at 40 uA so that LA sits higher and the
swing stays within 3:1, and every cascode gate sits one resistor drop above a diode at its cascode's density
(da2_sat, doc/runs/dacm.txt). A 60u/1u sink on the way raised DA2's offset to 3.5 mV sigma, so the sinks are
480 um2 at L 4u.

DA2's common-mode boost loop
----------------------------
With both followers broken and driven in phase, DA2's boost loops had 54 degrees at tt and 49.6 once the input
wells were in. The large input devices' gate and well capacitance on GA and a pole at the fold node set it. A
100u/0.7u input device and 0.6 pF with a 5.2 kOhm lead zero give 76 to 83 degrees in common mode and 88 or more
in differential mode at every corner and supply end (da_stb).

A loop variable in an ngspice name
----------------------------------
In the saturation deck's loop, ``@n.xda.$d.nsg13_hv_nmos[vds]`` took the dot as part of the variable's name. It
must be written ``{$d}``. The parameter name sgn, which is also ngspice's sign function, silently gave zero in the
boost-loop deck's ac sources until it was renamed.

kb_igen slow after a fast ramp
------------------------------
During a 0.5 us supply ramp the generator's op-amp output GA rides up with VDD, so when the ramp ends the mirror is
off, and the op-amp moves GA down at 0.19 V/us (its 1 uA tail into the 5 pF Miller capacitor). The bias outputs
took 3.6 to 4.6 us to come within 0.1%, and every whole-circuit run waited 6 us. A detector pair now compares VR with
VHALF and, while VR is more than about 0.15 V low, pulls GA down and adds tail current at once; at the operating
point it rests off. A pull-down on GA alone dragged X through the Miller capacitor and left a tail of over 2 us,
tail current alone overshot VR to 2.7 V, and a tighter detector threshold fought the main loop near balance. The
outputs now settle within 1.3 to 2.1 us (igen_fast, schematic); the boosted loop, which exists only during
start-up, has 62.9 degrees or more on the schematic.

A looser trtol for the whole-circuit runs
-----------------------------------------
Most of a whole-circuit run's time points fall in the 15 ns after each latch edge, where the logic and kb_igen's
switches turn with 3 to 10 ps steps; between edges the steps reach the 5 ns limit, so a longer limit saved
nothing. trtol=3 needs 27% fewer points, but in the trimmed bench it stopped with "timestep too small" in the trim's
run after a code change at ss_cold and at ff_hot, and the rerun at trtol=1 cost more than was saved (627 and 656 s
against 611 s at ss_cold). trtol=1 stays. method=trap took 17% off a 7 us run at tt and moved its period by 11
ppm, but it has not been run on the benches, where the kit's models stopped on looser settings before.

DA1's common-mode boost loop
----------------------------
With both followers broken and driven in phase, DA1's boost loops had 40 to 46 degrees, and 36 once the input
wells (0.24 pF a side) were in the schematic. R_G1 halves the differential loop's gain but carries nothing in
common mode, so the common-mode loop ran near twice the differential crossover, and no setting of the lead
compensation gave both 63 degrees in common mode and 30 MHz of bandwidth at ff_hot. Capacitors from the fold
nodes weighting the compensation toward common mode cost margin in both modes. A larger input current for the
gain ratio (350 uA) raised the offset from 0.448 to 0.538 mV. Two 1 pF capacitors from DP and DN to the shared
sink gate VSB fixed it: in phase they lift VSB and the sinks take the common-mode signal off the fold, and in
anti-phase VSB stays put.

Longer devices in DA1
---------------------
An input device of L 2.5 um, tried for offset, took the common-mode margin from 55 to 35 degrees, because the
pair's gm1/C_gs pole near 70 MHz sits inside both boost loops. Boost devices of L 4 um, tried to lift LA, doubled
the gate load on LA and left 23 MHz of bandwidth. The pair stays at 1.5 um, and the fold node is set lower by a
wide short replica diode instead.

DA1's cascodes in triode
------------------------
The new saturation bench found the previous DA1 125 to 227 mV into triode at the supply ends: the fold cascode,
because LA sits one boost V_GS above ground, the boost cascodes and the output mirror. A cascode bias drop across
a resistor scales with VDD, so a level chosen at 3.6 V left XM2P in triode at 3.0 V. Wider 40u/0.5u cascodes, a
120u/1u fold cascode and a lower fold node give every device 61 mV or more (da1_sat).

Twenty offset samples misled
----------------------------
A DA1 variant read 0.353 mV against 0.416 mV for the previous one over 20 samples, and 0.538 against 0.448 mV over
100. Resizing is judged on 100 samples, and make daoffset records 100.

DA1's bias after a fast ramp
----------------------------
PB carried about 35 pF of source gates on a 40 uA diode and settled 3.6 us after the ramp. The PMOS sources now run
at gm/ID 1.5, a quarter of the gate area, and DA1's output is within 0.1% 2.0 to 2.2 us after the ramp starts
(da1_start). A 20 uA leg for the sink gate was slower, and a kick capacitor from VDD to VSB made the start slower
too. The whole circuit still reads its first steady periods only from 2.9 to 4.2 us, so START went from 4.5 to
3.5 us and not lower.

Stops on looser settings, and where they come from
--------------------------------------------------
Looser settings were tried again on the benches themselves (the trimmed, function and start-up benches at the
three corners, extracted kb_igen). gear with trtol=3 stopped with "timestep too small" in 5 of 22 runs, at tt and
on the ss process, with or without a code change. One stop was repeated in a batch deck: it came at the same time
point when the run paused at 3.4 or 3.5 us and not at all with no pause, a pause at 3.6 us, trtol=2.9, or without
cshunt or rshunt, so it belongs to the run's time grid (each pause is a breakpoint) and not to a device. Newton
failed at a 2.4 ns step as a comparator began to switch, then at every smaller step down to 6e-21 s; the node
named is only the first one that ngspice checks. itl4 of 40 or 100 changed nothing, and after such a stop
``resume`` starts the run again from zero. method=trap with trtol=3 took about half the time points of gear with
trtol=1 and read the trimmed part's f0 within 5 ppm of it (gear with trtol=3 read 25 ppm high), but it stopped in
every run tried on the ss process (five of five, at 27 C and at -40 C). At tt and ff_hot it stopped in 4 of 14
runs of a whole signoff run, three of them mismatch samples in their first 1.5 us, and a retry at trtol=2.9
stopped there too. Starting every run on gear and going over to trapezoidal steps after 3 us (``option`` between
pauses reaches a run started with ``run``), with gear again after each code change, stopped in 9 of 22 runs,
later in each, ss_cold included; as a retry alone it carried one of those samples to 17 us before it stopped. So
runs on the ss process take gear with trtol=1; the others start on trapezoidal steps, and a run that stops starts
again on trapezoidal steps at trtol=2.9 (a time grid of its own), then on gear, then on gear without the shunts.
A start-up run ending at 16 us instead of 20 failed its own steadiness test at tt, with its
last core periods still 0.7% apart, so the start-up bench keeps 20 us.

Integrator margin with kb_core's loads
--------------------------------------
The integrator's stability fixture loaded OUT with the three comparators alone and the input node with 30 fF,
and read OUT at mid-window only: 70.4 degrees at ff_hot. kb_core also puts its wire on OUT and DA1's output,
kb_igen's switched I_0 source and 2 I_0 sink and a wire on the input node, and draws I_0 out of it while PH is
high. With those loads (tb/kb_integ_stb.sp) and OUT 0.9 VDD/4 below mid-window, at it and above it in both PH
states, the loop had 56.8 degrees at ff_hot, PH high and OUT at mid-window, where the duty comparator sits at its
threshold, and 70.3 and 81.2 at tt and ss_cold (stability bench, signoff sim, kb_igen extracted). The
compensation had been sized on the lumped loads. A nulling resistor of 18 um in place of 13 um (about three
times 1/gm of the output device) gives 79.4, 90.2 and 65.8 degrees at tt, ss_cold and ff_hot on the same bench,
with the turn-around lag unchanged (integ_turn block bench, schematic: 1.29, 1.45 and 1.22 ns). Trials on the
same fixture: 20 and 22 um pushed the crossover at ss_cold to 276 and 344 MHz, where the margin fell to 82.5 and
67.8 degrees; 0.36 pF with 18 um gave 73.6 degrees at ff_hot but a fifth more lag (1.75 ns at ss_cold). The loaded fixture's operating
point failed at ss_cold on KLU with either kind of stepping and converged on ngspice's own solver, so the
stability bench runs its decks on a ladder of solver settings. Opening the loop on kb_core_open itself, with the logic
moved out of it, found no setting that converged at ss_cold.
