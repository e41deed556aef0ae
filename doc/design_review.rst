Design review
=============

The plan was reviewed against the specification before the circuits were designed. The reviewers worked
concrete cases by hand on the plan's values and the kit's model files. The table keeps each finding, what was
changed, and the test or run that covers it now. The last column names the run and says what it showed, all on
the schematic. A later review of the same plan added the two cases after DR-8. The review of the first whole
circuit added RV-1 to RV-5 against the revised budgets, and CUT-1 and CUT-2 for the first cut's blocks.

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
       monotonic. Trimmed bench (clean-clone .ci/run at 7903d49, extracted kb_igen): TF 58 at tt (f0 -0.046%), TF 10
       at ss_cold, TF 122 at ff_hot.
   * - DR-2
     - At ss_cold the loop delay reaches 10.5 ns and more once DA1's settling after a chop is counted, which puts
       the five-point nonlinearity near its limit.
     - nonlinearity at 93 to 110% of its limit
     - The delay budget counts comparator 5 ns, latch and drivers 1.5 ns, integrator lag 2 ns and DA1 settling
       2 ns.
     - ``make blocks``: kb_cmp delay, kb_integ turn-around and kb_da chop settling at tt, ss_cold and ff_hot; the
       trimmed bench at ss_cold
     - doc/runs/blocks.txt: the integrator lag of 1.2 to 1.5 ns meets its share. The second comparator's delay is
       3.4 to 5.3 ns and its offset -1.3 to +0.2 mV at tt, ss_cold and ff_hot (CUT-2). kb_da1 settles with a 6.2
       to 8.8 ns time constant, over its 5 ns share (CUT-1, signoff/pending da_settling). Trimmed bench at
       ss_cold (clean-clone .ci/run at 7903d49, extracted kb_igen): nonlinearity 0.119% of span.
   * - DR-3
     - The output edge follows the latch, but the triangle turns t_sw + tau_int later and the phase comparator
       adds its delay, so the duty moves by (t_C3 + t_sw + tau_int) / T_half.
     - duty_center at its limit
     - The three terms must add to at most 7 ns.
     - The trimmed bench prints vertex_ns, the time from the falling output edge (the latch edge) to the
       triangle's vertex, beside d50_pct.
     - Trimmed bench: 49.3% at tt and ss_cold, 49.2% at ff_hot. vertex_ns is -0.05 ns at tt, -0.28 ns at ss_cold
       and 0.39 ns at ff_hot, because the output edge already carries the EX-OR and buffer delays.
   * - DR-4
     - DA2 reads (I_B - I_Bo) R_bo as an input, which chopping does not cancel, so a 1% mirror error moves the
       duty by 1.94 points.
     - fails duty_center_mismatch
     - I_B and I_Bo are common-centroid legs. The kit's hv PMOS matches worse than the plan assumed, so the legs
       are 3080 um2 at L 7 um.
     - ``make mirror`` (I_B / I_Bo over 20 samples at tt), duty_center_mismatch
     - doc/runs/mirror.txt: 508 ppm sigma of I_B / I_Bo over 20 samples at tt (-896 to +883 ppm), so 0.15% at
       3 sigma against the 0.24% budget.
   * - DR-5
     - DA1's common mode is 0.15 to 0.17 V at the untrimmed corners, under the stated floor of 0.2 V, and DA2 sees
       63 mV.
     - breaks function at ff_hot and ss_cold
     - DA1 works from 0.14 to 0.30 V and DA2 from 0.29 to 0.56 V. The plan put the input devices' bulk at VDD, but
       that cost eta (0.76) through body effect, so the bulk sits on the follower's source and a folded cascode
       holds the drain near 0.29 V instead.
     - ``make dacm``: kb_da common-mode sweep from 0.12 to 0.60 V at ss_cold and ff_hot, 3.0 and 3.6 V; the wire
       bench at ff_hot
     - doc/runs/dacm.txt: eta1 0.999 (ss_cold) and 0.978 (ff_hot), flat over both ranges at 3.0 and 3.6 V,
       smallest source-drain margin 163 mV at 0.14 V and ff_hot.
   * - DR-6
     - The duty slope is 2 eta2 / (1 + eps), 1.83 points per 1% with drift and mismatch against 1.80.
     - duty_slope near its limit
     - DA2's output mirror ratio nout is 1.05.
     - The trimmed bench at every corner
     - Trimmed bench: 2.06 (tt), 2.10 (ss_cold), 2.02 (ff_hot) points per 1%.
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
     - Passes; trimmed bench at tt: f0 -0.023% after trim.
   * - Case 1
     - The trim register resets to the typical codes and loads only on a strobe, so a trimmed part loses both
       codes at every power-up.
     - returns a trimmed part to untrimmed f0 and gain
     - kb_trim (rtl/kb_trim.sv) resets asynchronously to TF 58 and TR 16 and loads the trim pins at the two clocks
       after reset is released and on each strobe. Its bench resets with non-typical pins (all ones, all zeros and
       others), at power-up and in mid-cycle, and fails on any unknown output.
     - The logic bench (RTL and the synthesised netlist in Icarus) and the planted fault
       tests/faults/trim_reset_typical.patch, which keeps the typical codes after reset
     - Logic bench (clean-clone .ci/run at 31b1154): 3210 checks each on RTL and gates, no failure; the planted
       fault fails logic_bench in the same run's fault check.
   * - Case 2
     - A straight line through readings at TF 32 and 96 misses the period's curvature (the DA1 offset term grows
       with R_ref), by 0.135% for a slow part at code 2 with rho 0.1.
     - f0_trim past its limit on offset parts
     - The first reading at the reset code predicts the code, and the second reading, taken at that code, sets
       the last few steps, so the extrapolation spans a few steps only.
     - tests/test_trim.py (test_slow_part_with_offset_term), the project's row f0_trim_mismatch
     - The synthetic slow part trims within 0.25%. Trimmed bench (clean-clone .ci/run at 7903d49, extracted
       kb_igen), five samples at tt:
       -0.133 to +0.127%.
   * - RV-1
     - An ss part needs 0.827 of typical R_ref, and DA1's offset lowers f0 by rho^2. At 0.25 mV sigma the 3-sigma
       part needs 0.798 of typical, below the array's 0.818.
     - fails f0_trim at ss on offset parts
     - The array must cover the corners and the offset spread at 3 sigma with codes to spare: about 0.79 to 1.25
       of typical with an LSB near 0.46%. kb_igen spans 0.789 to 1.250 of R(58) with a 0.46% step and reset
       code 58. With the first cut's DA1 a tt sample had needed TF -0.8; with kb_da1 it trims to TF 52.
     - The trimmed bench at every corner printing the codes; five samples at ss_cold and ff_hot recorded once;
       ``make tfsweep``
     - TF sweep of the resized array (commit b038d31): 0.789 to 1.250 at tt, ss and ff, largest step 0.465%,
       DNL at most 0.19 LSB.
       Trimmed bench (clean-clone .ci/run at 7903d49, extracted kb_igen): TF 10 at ss_cold, 58 at tt and 122 at
       ff_hot; the five tt samples trim
       to TF 52 to 61. Five samples (schematic, ``make trimcodes``, doc/runs/trimcodes.txt): TF 8 to 11 at
       ss_cold and 118 to 123 at ff_hot, f0 after trim -0.148 to +0.215%.
   * - RV-2
     - The five-point nonlinearity is (rho^2 + eps + 2 tau_DA / T_half) / 20 of span plus DA1's curvature. The
       first cut's sample with k 109.6 (rho near 0.3) gives 0.70% by this, against 0.68% measured.
     - fails nonlinearity_mismatch
     - DA1's input-referred offset at most 0.2 mV sigma over all of its devices. kb_da1, now DA1 in kb_core,
       reaches 0.41 mV in two passes (doc/failures.rst); the row stays in signoff/pending (da1_offset).
     - DA1's offset over 20 samples at tt; nonlinearity_mismatch and sensitivity_mismatch in CI
     - da_offset: 0.416 mV sigma over 20 samples at tt (doc/runs/daoffset.txt). Trimmed bench (clean-clone .ci/run
       at 7903d49, extracted kb_igen), five samples at tt: nonlinearity 0.121 to 0.260% of span, k 94.8 to 103.5;
       both rows met.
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
     - Trimmed bench at tt (clean-clone .ci/run at 7903d49, extracted kb_igen): 2.31 mA with kb_da1 and the second
       comparators (1.84 mA with the first cut's).
   * - RV-5
     - Counting DA1's settling in the loop delay t_d would miss f0 by 2 tau_DA / T_half, since at gamma 0 nothing
       settles.
     - model_agreement off by 2.65% of span
     - t_d = t_cmp + t_latch + t_sw + tau_int, and DA1's settling is a factor (1 - 2 tau_DA / T_half) on I_g.
     - The model bench's agreement row at every corner
     - kitebridge/model.py puts DA1's lag behind the offset current's reversal (7.4 to 8.0 ns, measured in the
       model bench's drive deck) on I_g alone. Model bench (clean-clone .ci/run at 31b1154, extracted kb_igen):
       the model's f lies within 0.091, 0.060 and 0.089% of span of the transistors' at tt, ss_cold and ff_hot.
   * - CUT-1
     - An ac run of DA1 in its chop set-up gives a closed-loop bandwidth of 9.3 MHz at tt, 12.5 MHz at ss_cold
       and 5.5 MHz at ff_hot, the 21 to 35 ns settling that costs gain and bends the transfer. The stability
       bench's 23.5 MHz crossover belongs to one side's boost loop, not to the signal path.
     - fails sensitivity and nonlinearity at ff_hot
     - DA1's closed-loop bandwidth at least 30 MHz at every corner (tau at most 5 ns), designed together with
       RV-2, each local loop at 60 degrees or more. kb_da1, now DA1 in kb_core: 44.9, 52.5 and 34.5 MHz, 61.7 to
       64.2
       degrees, but tau 6.2 to 8.8 ns (da_bw, doc/runs/blocks.txt).
     - A kb_da ac bench printing the bandwidth; the trimmed bench at every corner
     - da_bw and da_stb at every corner (doc/runs/blocks.txt, schematic). Trimmed bench (clean-clone .ci/run at
       7903d49, extracted
       kb_igen): k 96.7, 97.8 and 93.8 at tt,
       ss_cold and ff_hot, nonlinearity 0.120 to 0.137% of span; both rows met. The 5 ns settling stays in
       signoff/pending (da_settling).
   * - CUT-2
     - kb_cmp's systematic offset moves with the corner: C1 fires 14.7 ns late at ff_hot and 2.2 ns early at
       ss_cold on the 1.65 V/us triangle (13 to 15 mV).
     - f0 drift -3.55% at ff_hot, near its 5% limit
     - Offset within 3 mV and delay within 6 ns at every corner, offset read on a slow ramp and delay on the
       fast one. The second cut, now in kb_core, meets both.
     - ``make blocks`` (cmp_delay at tt, ss_cold and ff_hot); the trimmed bench's f0_drift_pct
     - Second cut in cmp_delay: offset -1.3 to +0.2 mV and delay 3.4 to 5.3 ns at tt, ss_cold and ff_hot
       (doc/runs/blocks.txt, schematic); trimmed bench (clean-clone .ci/run at 7903d49, extracted kb_igen):
       f0 drift +1.12% at ss_cold and -1.99% at ff_hot.
