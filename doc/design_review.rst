Design review
=============

The plan was reviewed against the specification before the circuits were designed. The reviewers worked
concrete cases by hand on the plan's values and the kit's model files. The table keeps each finding, what was
changed, and the test or run that covers it now. The last column names the run and says what it showed, all on
the schematic. A later review of the same plan added the two cases after DR-8. The review of the first whole
circuit added RV-1 to RV-5 against the revised budgets, and CUT-1 and CUT-2 for the first cut's blocks. A review
of the signed-off circuit read the netlists, the benches and the records and ran block decks of its own, and added
SR-1 to SR-10. Two of its cases are rows that were met only by the way they were measured (SR-1 and SR-5), so the
section after the table gives every row the case or the argument that shows it can fail.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - what it shows now
   * - DR-1
     - With typical at code 64 and a 0.37% step, a slow part trims to 0.826 of typical R_ref and rounding alone
       costs 0.22%. A fast part runs out of codes at 1.233.
     - fails f0_trim
     - The array first covered 0.818 to 1.247 of typical with an LSB of 0.41%, typical near code 54; after RV-1 it
       covers 0.789 to 1.250 with 0.46%, typical at code 58. trim.py stops with an error when the code falls
       outside the array.
     - ``make tfsweep`` (all 128 codes at tt, ss, ff, 27 C, 3.3 V), the trimmed bench at every corner,
       tests/test_trim.py
     - doc/runs/tfsweep.txt: 0.789 to 1.250 of code 58 at all three, largest step 0.465%, DNL at most 0.19 LSB,
       monotonic. Trimmed bench (clean-clone .ci/run at 22692d9, extracted kb_igen): TF 58 at tt (f0 +0.022%), TF 10
       at ss_cold, TF 123 at ff_hot.
   * - DR-2
     - At ss_cold the loop delay reaches 10.5 ns and more once DA1's settling after a chop is counted, which puts
       the five-point nonlinearity near its limit.
     - nonlinearity at 93 to 110% of its limit
     - The delay budget counts comparator 5 ns, latch and drivers 1.5 ns, integrator lag 2 ns and DA1 settling
       2 ns.
     - ``make blocks``: kb_cmp delay, kb_integ turn-around and DA1's chop settling at tt, ss_cold and ff_hot; the
       trimmed bench at ss_cold
     - doc/runs/blocks.txt: the integrator lag of 1.2 to 1.5 ns meets its share. The second comparator's delay is
       3.4 to 5.3 ns and its offset -1.3 to +0.2 mV at tt, ss_cold and ff_hot (CUT-2). kb_da1 settles with a 6.2
       to 9.9 ns time constant, over its 5 ns share (CUT-1, signoff/pending da_settling). Trimmed bench at
       ss_cold (clean-clone .ci/run at 22692d9, extracted kb_igen): nonlinearity 0.119% of span.
   * - DR-3
     - The output edge follows the latch, but the triangle turns t_sw + tau_int later and the phase comparator
       adds its delay, so the duty moves by (t_C3 + t_sw + tau_int) / T_half.
     - duty_center at its limit
     - The three terms must add to at most 7 ns. The latch's edge reaches the EX-OR through delay chains that
       match C3's path (SR-8), so both halves of FOUT carry the same delay.
     - The trimmed bench prints vertex_ns, the time from the falling output edge (the latch edge) to the
       triangle's vertex, beside d50_pct.
     - Trimmed bench (clean-clone .ci/run at 22692d9, extracted kb_igen): 49.96% at tt, 50.05% at ss_cold and 49.87%
       at ff_hot. vertex_ns is -5.52, -6.37 and -5.38 ns, since the output edge now follows the vertex by the
       chains' delay.
   * - DR-4
     - DA2 reads (I_B - I_Bo) R_bo as an input, which chopping does not cancel, so a 1% mirror error moves the
       duty by 1.94 points.
     - fails duty_center_mismatch
     - I_B and I_Bo are common-centroid legs. The kit's hv PMOS matches worse than the plan assumed, so the legs
       are 3080 um2 at L 7 um.
     - ``make mirror`` (I_B / I_Bo over 20 samples at tt), duty_center_mismatch
     - doc/runs/mirror.txt (schematic, at 9f67f56): 627 ppm sigma of I_B / I_Bo over 20 samples at tt (-1082 to
       +859 ppm), so 0.19% at 3 sigma against the 0.24% budget.
   * - DR-5
     - DA1's common mode is 0.15 to 0.17 V at the untrimmed corners, under the stated floor of 0.2 V, and DA2 sees
       63 mV.
     - breaks function at ff_hot and ss_cold
     - DA1 works from 0.14 to 0.30 V and DA2 from 0.29 to 0.56 V. The plan put the input devices' bulk at VDD, but
       that cost eta (0.76) through body effect, so the bulk sits on the follower's source and a folded cascode
       holds the drain near 0.29 V instead.
     - ``make dacm``: the transconductors' common-mode sweep from 0.12 to 0.60 V at ss_cold and ff_hot, 3.0 and 3.6 V; the wire
       bench at ff_hot
     - doc/runs/dacm.txt (schematic, at 9f67f56): eta1 0.9956 to 0.9981 at ss_cold and 0.9952 to 1.0022 at
       ff_hot over 0.14 to 0.30 V at 3.0 and 3.6 V, eta2 1.048 to 1.050; the input device's smallest source-drain
       margin is 96 mV at 0.14 V and ff_hot. Every device's saturation margin is in SR-3.
   * - DR-6
     - The duty slope is 2 eta2 / (1 + eps), 1.83 points per 1% with drift and mismatch against 1.80.
     - duty_slope near its limit
     - DA2's output mirror ratio nout is 1.05.
     - The trimmed bench at every corner
     - Trimmed bench (clean-clone .ci/run at 22692d9, extracted kb_igen): 2.069 (tt), 2.070 (ss_cold) and 2.069
       (ff_hot) points per 1%.
   * - DR-7
     - Trimming inside every bench with a transient for each gamma or R_B point needs about 182 whole-circuit
       transients, past CI's aim.
     - CI past its aim
     - One trimmed bench trims each part once and reads every gamma, R_B and wire step on the same running
       circuit, one core period a reading. See RV-3.
     - .ci/run prints the time of every bench and of the whole run (kitebridge/cputime.py).
     - See RV-3.
   * - DR-8
     - Both frequencies read at TR 16 and TR changed afterwards moves f0 by about 0.2%, since TR moves R_G1 and
       with it the offset term.
     - f0 off after trim
     - The duty is read at TR 16, TR is set, and the second frequency reading is taken at the final TR.
     - tests/test_trim.py (test_both_frequencies_read_at_the_final_tr), the trimmed bench
     - Passes. Trimmed bench (clean-clone .ci/run at 22692d9, extracted kb_igen): f0 +0.022% after trim at tt.
   * - Case 1
     - The trim register resets to the typical codes and loads only on a strobe, so a trimmed part loses both
       codes at every power-up.
     - returns a trimmed part to untrimmed f0 and gain
     - kb_trim (rtl/kb_trim.sv) resets asynchronously to TF 58 and TR 16 and loads the trim pins at the two clocks
       after reset is released and on each strobe. Its bench resets with non-typical pins (all ones, all zeros and
       others), at power-up and in mid-cycle, and fails on any unknown output.
     - The logic bench (RTL and the synthesised netlist in Icarus) and the planted fault
       tests/faults/trim_reset_typical.patch, which keeps the typical codes after reset
     - Logic bench (clean-clone .ci/run at 22692d9): 3210 checks each on RTL and gates, no failure; the planted
       fault fails logic_bench in the same run's fault check.
   * - Case 2
     - A straight line through readings at TF 32 and 96 misses the period's curvature (the DA1 offset term grows
       with R_ref), by 0.135% for a slow part at code 2 with rho 0.1.
     - f0_trim past its limit on offset parts
     - The first reading at the reset code predicts the code, and the second reading, taken at that code, sets
       the last few steps, so the extrapolation spans a few steps only.
     - tests/test_trim.py (test_slow_part_with_offset_term), the project's row f0_trim_mismatch
     - The synthetic slow part trims within 0.25%. Trimmed bench (clean-clone .ci/run at 22692d9, extracted
       kb_igen), five samples at tt: -0.144 to +0.132%.
   * - RV-1
     - An ss part needs 0.827 of typical R_ref, and DA1's offset lowers f0 by rho^2. At 0.25 mV sigma the 3-sigma
       part needs 0.798 of typical, below the array's 0.818.
     - fails f0_trim at ss on offset parts
     - The array must cover the corners and the offset spread at 3 sigma with codes to spare: about 0.79 to 1.25
       of typical with an LSB near 0.46%. kb_igen spans 0.789 to 1.250 of R(58) with a 0.46% step and reset
       code 58. With the first cut's DA1 a tt sample had needed TF -0.8; with kb_da1 it trims to TF 52.
     - The trimmed bench at every corner printing the codes; five samples at ss_cold and ff_hot recorded once;
       ``make tfsweep``
     - TF sweep of the resized array (commit b038d31): 0.789 to 1.250 at tt, ss and ff, largest step 0.465%, DNL at
       most 0.19 LSB. Trimmed bench (clean-clone .ci/run at 22692d9, extracted kb_igen): TF 10 at ss_cold, 58 at tt
       and 123 at ff_hot; the five tt samples trim to TF 52 to 60. Five samples (schematic, ``make trimcodes``,
       doc/runs/trimcodes.txt): TF 8 to 11 at ss_cold and 118 to 123 at ff_hot, f0 after trim -0.148 to +0.215%.
   * - RV-2
     - The five-point nonlinearity is (rho^2 + eps + 2 tau_DA / T_half) / 20 of span plus DA1's curvature. The
       first cut's sample with k 109.6 (rho near 0.3) gives 0.70% by this, against 0.68% measured.
     - fails nonlinearity_mismatch
     - DA1's input-referred offset at most 0.2 mV sigma over all of its devices. kb_da1, now DA1 in kb_core,
       reaches 0.41 mV in two passes and 0.49 mV over 100 samples after the third (SR-2); the row stays in
       signoff/pending (da1_offset).
     - ``make daoffset``; nonlinearity_mismatch and sensitivity_mismatch in CI; ``make yield``
     - doc/runs/daoffset.txt: 0.488 mV sigma over 100 samples at tt. Trimmed bench (clean-clone .ci/run at 22692d9,
       extracted kb_igen), five samples at tt: nonlinearity 0.125 to 0.255% of span, k 95.9 to 101.6; both rows met.
   * - RV-3
     - The first cut's benches took 352 CPU-minutes in the cputime table of a clean-clone run, about three hours
       on a 2-core machine, past the 120 minutes that CI allows.
     - no landing on a 2-core CI machine
     - One trimmed bench: one trim per corner and sample, and every reading of a part taken on one running
       circuit (ngspice's shared library, paused and altered between readings), one core period a reading
       after 0.4 us to settle (1.5 us after a change of codes); mismatch samples read the five gamma points
       alone. Supplies and codes ideal at the pins, since the 1 Ohm supply cost six times the steps at
       ss_cold. reltol=1e-3 still stopped as comparators switched, so reltol=1e-4 stays, with 1 TOhm and 1 fF
       on every node, which halve a run at ss_cold, and KLU. The function bench reads its steps the same way.
     - .ci/run prints the time of every bench and the total (kitebridge/cputime.py)
     - See the README for the clean-clone run's table.
   * - RV-4
     - 1.84 mA measured plus the 1 mA first allowed to DA1 is 2.84 mA before the comparators' repair takes its
       share.
     - supply_current past 3.2 mA
     - DA1 may add at most 0.8 mA, and the macro stays within 2.9 mA at tt.
     - The trimmed bench's idd_ma at tt
     - Trimmed bench at tt (clean-clone .ci/run at 22692d9, extracted kb_igen): 2.62 mA with the repaired DA1, which
       draws 0.89 mA (da_dc), and the second comparators (1.84 mA with the first cut's blocks).
   * - RV-5
     - Counting DA1's settling in the loop delay t_d would miss f0 by 2 tau_DA / T_half, since at gamma 0 nothing
       settles.
     - model_agreement off by 2.65% of span
     - t_d = t_cmp + t_latch + t_sw + tau_int, and DA1's settling is a factor (1 - 2 tau_DA / T_half) on I_g.
     - The model bench's agreement row at every corner
     - kitebridge/model.py puts DA1's lag behind the offset current's reversal (7.4 to 8.3 ns, measured in the model
       bench's drive deck) on I_g alone. Model bench (clean-clone .ci/run at 22692d9, extracted kb_igen): the
       model's f lies within 0.084, 0.050 and 0.193% of span of the transistors' at tt, ss_cold and ff_hot.
   * - CUT-1
     - An ac run of DA1 in its chop set-up gives a closed-loop bandwidth of 9.3 MHz at tt, 12.5 MHz at ss_cold
       and 5.5 MHz at ff_hot, the 21 to 35 ns settling that costs gain and bends the transfer. The stability
       bench's 23.5 MHz crossover belongs to one side's boost loop, not to the signal path.
     - fails sensitivity and nonlinearity at ff_hot
     - DA1's closed-loop bandwidth at least 30 MHz at every corner (tau at most 5 ns), designed together with
       RV-2, each local loop at 60 degrees or more in both modes. The repaired DA1 (SR-1): 55.9, 73.8 and 34.4
       MHz, 65.0 degrees or more, but tau 6.7 to 9.9 ns (da_bw, da_stb, da_chop, doc/runs/blocks.txt).
     - A DA1 ac bench printing the bandwidth; the trimmed bench at every corner
     - da_bw and da_stb at every corner (doc/runs/blocks.txt, schematic). Trimmed bench (clean-clone .ci/run at
       22692d9, extracted kb_igen): k 97.2, 98.4 and 95.1 at tt, ss_cold and ff_hot, nonlinearity 0.119 to 0.147% of
       span; both rows met. The 5 ns settling stays in signoff/pending (da_settling).
   * - CUT-2
     - kb_cmp's systematic offset moves with the corner: C1 fires 14.7 ns late at ff_hot and 2.2 ns early at
       ss_cold on the 1.65 V/us triangle (13 to 15 mV).
     - f0 drift -3.55% at ff_hot, near its 5% limit
     - Offset within 3 mV and delay within 6 ns at every corner, offset read on a slow ramp and delay on the
       fast one. The second cut, now in kb_core, meets both.
     - ``make blocks`` (cmp_delay at tt, ss_cold and ff_hot); the trimmed bench's f0_drift_pct
     - Second cut in cmp_delay: offset -1.3 to +0.2 mV and delay 3.4 to 5.3 ns at tt, ss_cold and ff_hot
       (doc/runs/blocks.txt, schematic); trimmed bench (clean-clone .ci/run at 22692d9, extracted kb_igen): f0 drift
       +1.15% at ss_cold and -2.07% at ff_hot.
   * - SR-1
     - tb/stability.sp broke only the P follower's boost loop while the N side stayed closed, so its 61.7 degrees
       belonged to neither mode. With both followers broken and driven in phase, DA1's common-mode loop had 40.5
       degrees at tt (44.5 at ss_cold, 41.8 at ff_hot), 36 with its input wells, and DA2's 54.5.
     - fails stability_da
     - Both followers' loops are opened at once (LA to LB, LC to LD) and read by double injection in phase and in
       anti-phase, in both chopper and PH states. The input devices' n-well capacitance to the substrate, in no
       model, is in both schematics. DA2: 100u/0.7u input devices and 0.6 pF with a 5.2 kOhm lead zero. DA1:
       two 1 pF capacitors from the fold nodes DP and DN to the shared sink gate VSB, which damp the common mode
       alone (in phase they lift VSB and the sinks take the signal off the fold, in anti-phase VSB stays put),
       cascoded follower sources and 338 fF with a 13 kOhm lead zero.
     - stability bench in CI (kb_igen biases, every loop in both switch states), the da_stb block deck in CI with
       the project's row da1_cm_margin, the planted fault tests/faults/da1_cm_damping.patch
     - Stability bench (clean-clone .ci/run at 22692d9, kb_igen extracted): DA1 and DA2 together 65.6, 67.6 and 65.0
       degrees at tt, ss_cold and ff_hot, the worse of both modes and both switch states. da_stb
       (doc/runs/blocks.txt, schematic): DA1 65.6/66.1, 67.6/67.6 and 65.8/65.0 degrees in common/differential mode,
       DA2 80.4/90.3, 83.1/92.0 and 77.3/88.6. The planted fault fails stability_da at 48.3 to 57.4 degrees in the
       same run; it is now aimed at da1_cm_margin, which da_stb reads at 50.2, 48.3 and 57.4 degrees with the fault
       applied (signoff sim of tb/blocks.toml on a patched copy, schematic).
   * - SR-2
     - At 0.416 mV sigma DA1's offset gives rho = V_os / 4 mV a sigma of 0.10, and the nonlinearity grows by about
       rho^2 / 20 of span. In 39 further trimmed samples at tt, at seeds that CI does not use, 4 failed the 0.3%
       nonlinearity row (0.326 to 0.442%).
     - fails nonlinearity_mismatch on about one part in ten
     - The offset is split by device group (the kit's mismatch models take mm_ok=0 on an instance), and the largest
       groups were resized on 100 samples, because 20 misled by a third. The input pair holds half of the variance,
       and most of it comes from the kit's 3 nm length mismatch of each instance, which does not shrink with area; a
       longer pair puts its gate pole into both boost loops (L 2.5 um took the common-mode margin from 55 to 35
       degrees). After this third attempt DA1 stays above 0.2 mV and da1_offset stays in signoff/pending. The step
       that removes the rho^2 term is architectural: a trimmed offset current at the integrator's input, set on the
       tester from the difference between consecutive FOUT periods, which measures rho directly.
     - ``make daoffset`` (every group alone and all together, 20 samples at tt), ``make yield`` (the trimmed bench
       over 20 samples at tt), nonlinearity_mismatch in CI
     - doc/runs/daoffset.txt (100 samples at tt, schematic): 0.488 mV sigma with every device, the pair alone 0.382,
       the output devices 0.182, the boost devices 0.181, the sinks 0.199, the output mirror 0.115 and the follower
       sources 0.099 mV. Before this attempt the same run gave 0.448 mV. make yield at 500fbaf (doc/runs/yield.txt,
       kb_igen extracted), 20 trimmed samples at tt: nonlinearity 0.123 to 0.276% of span, 4 samples above 0.25%, k
       95.9 to 102.9 and f0 after trim -0.165 to +0.153%. Every sample meets the locked rows, but the nonlinearity
       has little room left.
   * - SR-3
     - At 3.0 and 3.6 V and at the input common-mode ends, DA2's sinks sat at 0.29 V against 0.34 V of V_dsat and
       its diode-side cascode at 58 mV against 293 mV (ff_hot). DA1's fold cascodes had 0.174 V against 0.204 V
       (ss_cold), its boost cascodes 65 mV against 247 mV (ff_hot, 0.14 V input) and its output mirror 0.31 to 0.43
       V against 0.40 to 0.52 V.
     - eta and the offset current move with the supply and the common mode
     - Every MOS of DA1 and DA2 apart from the chopper switches must be saturated with 50 mV to spare over the input
       range, at every corner and at 3.0 and 3.6 V. DA2's sinks run near weak inversion from their own replica and
       every cascode gate sits a resistor drop above a diode at its cascode's density. DA1's fold node sits lower,
       set by a wide short replica diode, its fold cascodes are 120u/1u and its boost and output devices 12u/2.5u
       under 40u/0.5u cascodes, each cascode gate a resistor drop above a diode.
     - da1_sat and da2_sat block benches (the smallest V_DS - V_dsat of every device), ``make dacm``
     - doc/runs/dacm.txt (schematic): the smallest margin of any DA1 device is 61 mV (XM2P at ff_hot and 3.0 V) and
       of any DA2 device 75 mV (ff_hot, 3.0 V); at tt and ss_cold both keep 114 mV or more. eta1 lies within
       0.9952 to 1.0022 over the input range at both supply ends.
   * - SR-4
     - kb_igen's DUMP sat at 1.05 V against IZ's 1.50 V at ss_cold and 3.0 V, so the 2 I_0 sink's common node
       swung 0.435 V at each reversal, about 9 fC into INT, and XMNCD was in triode at ff_hot and 3.6 V.
     - f0 and the offset term move with the supply
     - A follower replica at the follower's density holds DUMP at VR, a resistor keeps its current while PH is
       high, and the sink's cascodes take their gate from their own mirror. layout/kb_igen.py draws the change.
     - igen_dump block bench at every corner and at 3.0 and 3.6 V; kb_igen's DRC, LVS and mirror_match in CI
     - doc/runs/blocks.txt (igen_dump, schematic): DUMP within 1 to 7 mV of IZ in both PH states at tt (3.3 V),
       ss_cold (3.0 V) and ff_hot (3.6 V). The same bench at 3.0 and 3.6 V at every corner (signoff sim at
       6faa349, kb_igen unchanged since) kept DUMP within 1.1 to 6.9 mV of IZ and every sink device saturated by
       134 mV or more; NSC still dips by about 0.5 V for a few ns at each reversal and is back within 7 mV.
   * - SR-5
     - mirror_match read 0 ppm at every corner by construction: with capacitance-only extraction, no mismatch and
       equal loads the two legs are the same devices, and a pattern with I_B in columns 0 to 14 and I_Bo in 15 to
       29 keeps the unit counts and passes both LVS and the row.
     - a mirror drawn without a common centroid would sign off
     - mirror_match is read with the wire resistance (parasitics = "rc"), and the row mirror_centroid measures the
       distance between the two legs' unit centroids on the drawing (layout/centroid.py).
     - mirror_match and mirror_centroid in CI, the planted fault tests/faults/igen_mirror_halves.patch,
       tests/test_centroid.py
     - Clean-clone .ci/run at 22692d9 (kb_igen.toml, SIGNOFF PASS): mirror_match +4.7 to +5.5 ppm with the wire
       resistance, mirror_centroid 0 um. The planted halves pass LVS, read 124 um and fail mirror_centroid.
   * - SR-6
     - The start-up deck ran to 20 us and took the final frequency from its last two core periods, so a slow tail
       would read about 14 us and pass against the 50 us limit.
     - a slow start-up would sign off
     - The bench fails unless the last whole core periods agree to within 1e-3 of the period over the loop's
       slowest time constant (2 us, kb_igen's start), so the final frequency is known to a tenth of the 1% bound.
     - startup in CI (now a command bench on the held-open engine, kitebridge/bench.py), tests/test_bench.py
       (test_settle_time_fails_on_a_moving_tail)
     - Startup (clean-clone .ci/run at 22692d9): 8.96, 9.41 and 9.05 us at tt, ss_cold and ff_hot, with the last
       periods steady; the pytest case with a slow tail fails as it must.
   * - SR-7
     - The noise decks and the stability fixtures biased DA1, DA2 and the comparators from ideal 10 uA sources,
       while kb_igen gives 9.70, 8.10 and 11.51 uA at tt, ss_cold and ff_hot. The model's loop deck typed V_T's
       source resistance as 16 kOhm while the drive run measures r_l2.
     - the noise estimate and the margins are read at the wrong bias
     - The model bench hands the drive run's measured bias currents to its noise decks and r_l2 to its loop deck.
       The stability bench biases every other fixture from a closed kb_igen.
     - model and stability benches in CI
     - Model bench (clean-clone .ci/run at 22692d9): the model's f within 0.084, 0.050 and 0.193% of span of the
       transistors' at tt, ss_cold and ff_hot, noise 0.68, 0.75 and 0.64 ppm at a 1 ms gate, each noise deck at the
       bias that the drive run measured. kb_igen's bias outputs are 9.93, 8.30 and 11.78 uA (igen_dc,
       doc/runs/blocks.txt).
   * - SR-8
     - Every trimmed part sat 0.6 points low (49.29 to 49.43% at the three corners), so the trim set R_bo 0.31% low
       on average. The output edge of the latch reached the EX-OR about 7 ns before the triangle turned and C3
       answered.
     - duty_center inside its limit but off its aim; R_bo trimmed off
     - The latch's Q and QB reach the EX-OR through two four-stage chains (54 fF a stage) whose delay matches C3's
       path. The duty must also not read gamma: the project's rows duty_gamma and duty_gamma_mismatch hold the duty
       at +2000 ppm less that at -2000 ppm within 0.2 points.
     - trimmed bench in CI (d50_pct, d_gamma_pts), logic_delay block bench
     - Trimmed bench (clean-clone .ci/run at 22692d9): duty centre 49.96, 50.05 and 49.87% at tt, ss_cold and ff_hot
       and 49.82 to 50.25% over the five samples. d_gamma_pts is -0.26, -0.21 and -0.37 points, so duty_gamma and
       duty_gamma_mismatch stand in signoff/pending (DA1's chop settling, da_settling).
   * - SR-9
     - Every whole-circuit run spent 6 us reaching steady periods, because DA1's and kb_igen's biases settled
       slowly after the ramp, and the clean-clone run at 8b17f33 took 136.7 CPU-minutes.
     - CI past its 120 minutes on two cores
     - kb_igen's op-amp gets a slew boost while VR is far from VDD/2, and DA1's PMOS sources run at gm/ID 1.5, a
       quarter of the gate area on PB. The core periods that start from 2.4, 3.0 and 2.8 us at tt, ss_cold and
       ff_hot are within 3 ppm of the steady period (1.9, 2.5 and 2.3 us after the 0.5 us ramp ends), so runs read
       from 3.0 us; the 2 us after the ramp is reached at tt alone. Whole-circuit runs off the ss process take
       trapezoidal steps with trtol=3, about half the time points of gear with trtol=1, and fall back to gear
       where they stop (doc/failures.rst). The start-up bench runs on the same engine. The planted faults of DA1's
       common-mode damping and of the R_bo bus are aimed at a block deck and at the function bench at tt. The
       whole signoff run must stay within 100 CPU-minutes of the clean-clone table.
     - .ci/run's CPU-time table; igen_fast and da1_start block benches
     - Clean-clone .ci/run at 09026ac: 1242 s wall on this 8-core machine and 106.2 CPU-minutes in its table
       (trimmed 57.5, model 15.4, function 14.0 with two planted faults' reruns, startup 10.6, stability 2.7). The
       run at 17db7a6, the same circuit and benches with the same stops, took 1470 s and 122.1. The runs at ae8e1b2
       and dddb103, with the same stops, took 106.9 and 100.4 (the latter's model bench stopped on
       an error after the sweep). The runs at 22692d9 and 4192231, all on gear, took 119.6 and 116.1. In the run at 09026ac the first of the five mismatch
       samples stopped twice on trapezoidal steps and ran on gear, twice the time of the other four; at ae8e1b2
       three of them did. The 100 CPU-minutes are not met from run to run, so this case stays open.
   * - SR-10
     - DR-3, DR-6 and DR-8 quoted figures of no named run, the datasheet's open items named what signoff/pending did
       not hold, the records in doc/runs/ named neither target nor commit, and a failed record run did not fail
       make.
     - documents that cannot be traced
     - Every figure here names its run. The datasheet's open items are the rows of signoff/pending. Every record
       begins with the make target, the commit and what was simulated, and its recipe runs with pipefail and fails
       at the end when a bench failed.
     - tests/test_records.py reads the records' first lines
     - tests/test_records.py checks the first line of every record in doc/runs/. The datasheet's open items are
       the five rows of signoff/pending.
   * - SR-11
     - The integrator's fixture lacked kb_core's loads and read mid-window only; loaded, ff_hot read 56.8 degrees.
     - fails stability_integrator
     - Rz 13 to 18 um
     - stability bench, six states
     - clean-clone .ci/run at 09026ac: 79.4, 90.2, 65.8 degrees


Rows that can fail
------------------

A row is worth only the cases it can tell apart. For each row of signoff/kitebridge.toml and signoff/kb_igen.toml
the table names a planted fault that CI applies to a copy and expects the row to catch, or a run in which the row
failed on a real circuit, or the argument why its figure moves with the fault it guards.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - row
     - how it fails
   * - function_tt, function
     - The planted fault tests/faults/da1_chopper_phase.patch runs DA1's chopper on the wrong phase, so gamma
       lowers f, and function_tt fails in CI's fault stage. The other corners read the same figure.
   * - f0_trim, f0_trim_mismatch
     - f after trim is read on the running circuit at the final codes, never set. A part whose code falls outside
       the array stops trim.py with an error, which fails the bench; tests/test_trim.py holds such a part.
   * - f0_drift
     - Read at ss_cold and ff_hot against the same part at 27 C and 3.3 V (+1.1% and -2.0%). At tt the corner is the
       trim's own condition, so the figure is 0 there by definition; the row's content lies at the other corners.
   * - sensitivity, nonlinearity and their mismatch rows
     - Fitted to five gamma points on the running circuit. A review's trimmed samples at seeds that CI does not
       use failed the nonlinearity row (0.326 to 0.442%, SR-2), and ``make yield`` records 20 more, failures
       included. The planted R_bo-bus fault moves k by 12%.
   * - duty_center, duty_center_mismatch
     - The centre stood at 49.3% before the latch edge was delayed (SR-8); DA2's offset or an I_B / I_Bo error
       moves it 1.94 points per 1%.
   * - duty_gamma, duty_gamma_mismatch
     - They fail today: -0.26 points at tt and -0.16 to -0.36 over the 20 samples of ``make yield``
       (doc/runs/yield.txt), against 0.2. Both stand in signoff/pending.
   * - duty_slope
     - Read from three R_B points; DA2's output ratio nout sets it directly (DR-6).
   * - wire_shift, rb_shift
     - f with 20 Ohm in every wire and with R_B 5% up, against f without. A sense line taken on the
       current-carrying side of a wire would put that wire's drop (4 mV for 20 Ohm at 200 uA) into DA1's input,
       five times the 0.8 mV that gamma gives at 2000 ppm.
   * - supply_current
     - The mean supply current over a core period, bridge included, read at tt: 2.62 mA against 3.2 mA. The
       transconductor and kb_igen repairs moved it from 2.31 mA, so a bias error of that size shows in the figure.
   * - stability_igen, stability_integrator, stability_da
     - Every loop is opened where kb_core closes it and read by double injection in each of its modes and switch
       states, the integrator's with kb_core's loads and OUT low, mid and high in the window. With DA1 as it stood
       before SR-1, stability_da read 40.5 degrees at tt and failed, and without DA1's common-mode damping it read
       48.3 to 57.4 degrees. stability_integrator's case is SR-11.
   * - da1_cm_margin
     - DA1's common-mode boost loop in its block deck (da_stb), both followers broken. The planted fault
       tests/faults/da1_cm_damping.patch leaves out DA1's common-mode damping, which leaves that loop 48 to 57
       degrees, and the row must fail; CI then reruns a deck of a few seconds, not the stability bench.
   * - startup
     - The bench fails when the last core periods are still moving (SR-6); tests/test_bench.py holds a slow tail
       that the figure would otherwise have read as settled. A run ending at 16 us failed that test at tt.
   * - model_agreement
     - The planted fault tests/faults/rbank_code_order.patch reverses the R_bo bank's code bus in kb_core, which
       the whole-circuit sweep sees and the model's block runs do not; model_agreement failed on it in the CI runs
       up to 22692d9, when a tt-only copy of the row carried the fault.
   * - duty_reset_tt
     - The untrimmed duty at TR 16 on a 1 kOhm bridge, from the function bench at tt (52.2%): R_bo(16) within 2% of
       1 kOhm. The planted fault tests/faults/rbank_code_order.patch sends code 16 to the bank as code 1, R_bo is
       14% high and the duty falls to about 27%, so the row fails on a run of a few CPU-minutes; the model bench
       no longer reruns for it.
   * - noise_floor
     - A stretch row that gates nothing. It is read from each block's .noise at the bias that kb_igen gives.
   * - logic_bench
     - The planted fault tests/faults/trim_reset_typical.patch keeps the typical codes after reset, and the logic
       bench counts failures.
   * - logic_slack, logic_route
     - Read from OpenROAD's own reports of the routed block; an unparsed report fails the bench.
   * - kb_igen: DRC and LVS
     - The planted fault tests/faults/igen_mirror_pattern.patch draws ABBB for ABBA and LVS fails.
   * - kb_igen: mirror_match
     - Read with the wire resistance of the extracted cell (+4.7 to +5.5 ppm at the three corners in the clean-clone
       .ci/run at 22692d9). A mirror unit drawn on the wrong leg moves it by about 10000 ppm, and a leg whose wiring
       drops more than the other's moves it by its drop over the units' V_GS - V_T.
   * - kb_igen: mirror_centroid
     - The planted fault tests/faults/igen_mirror_halves.patch draws each leg in one half; LVS passes, and the row
       reads 124 um and fails (same run).
