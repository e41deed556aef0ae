kitebridge datasheet
====================

kitebridge is a hard macro on IHP SG13G2 that reads a piezoresistive Wheatstone bridge. It drives the bridge with a
constant 400 uA and returns one rail-to-rail square wave near 1 MHz. The frequency carries the bridge's fractional
unbalance gamma at 100 kHz per 1000 ppm, and the duty cycle carries the bridge resistance R_B against an on-chip
reference R_bo at 2 points per 1%, which a sensor chip uses as its temperature proxy. An external counter reads
both, typically a thousand times a second. Two trim codes, set once on the production tester and held by the trim
register kb_trim, bring f0 to 1.000 MHz and R_bo to 1 kOhm.

The core is a chopped relaxation oscillator built from sg13_hv MOS, rppd resistors and MIM capacitors. DA1 turns
the bridge output into a current I_g that adds to a switched offset current I_0 at the integrator's input, and
the triangle at the integrator's output turns at VDD/4 and 3 VDD/4. The latch that turns it also reverses I_0
and the input choppers of both transconductors, so their offsets cancel over each core period. DA2 compares the
bridge top with R_bo's top and moves the phase comparator's threshold, which sets the duty cycle. An EX-OR of
the latch and the phase comparator doubles the rate, so the core runs at 500 kHz and every switching delay weighs
half as much as it would at 1 MHz.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - pin
     - kind
     - function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V and ground. The bridge returns to VSS through its own wire.
   * - VDDD
     - supply
     - 1.2 V logic supply (1.08 to 1.32 V) for the trim register and the code inputs
   * - EXC
     - analog out
     - I_B, 400 uA at typical, into the bridge top
   * - SENP, SENN
     - analog in
     - bridge outputs; no current flows in them
   * - RBO
     - analog
     - bottom of the on-chip R_bo, taken to the bridge bottom by its own wire
   * - FOUT
     - digital out
     - output wave at VDD levels, into up to 5 pF
   * - TF<6:0>, TR<4:0>
     - digital in
     - f0 and R_bo codes at VDDD levels, from kb_trim

Operation
---------

Over the range of the bench bridge (gamma within +-2000 ppm, R_B within 10% of R_bo) the output follows

.. code-block:: text

   f = f0 (1 + k gamma)                    k = 100 (100 kHz per 1000 ppm at f0 = 1 MHz)
   d = 1/2 + 2 (R_B - R_bo) / R_bo         2 points of duty per 1% of R_B

f0 is set by R_ref C0 and the window, and the trim takes out their spread. I_0, I_B and the window all scale with
VDD, so f0 does not depend on the supply to first order. k is a ratio of matched parts (2 eta1 m0 R_B / R_G1 with
R_G1 built from R_bo's unit), so it needs no trim once R_bo is trimmed, and away from R_B = R_bo it follows
R_B / R_bo, which the duty reads. The counter must average whole core periods, that is an even number of FOUT
periods: consecutive FOUT periods differ by up to twice DA1's offset current over I_0, and the duty alternates
with DA2's offset.

The five wires
~~~~~~~~~~~~~~

f ignores every wire: the bridge voltage that DA1 reads carries no current through W2 and W3 and is set by the
constant I_B, so W1, W4 and W5 do not enter it either. 20 Ohm in every wire moves f by less than 0.01% (table
below). The duty compares V(EXC) with V(IBO), so W1 adds to R_B and W4 adds to R_bo, and only their difference
counts. W5 carries both currents below both resistors and cancels. A difference between W1 and W4 moves the duty
by 0.21 points per Ohm at typical (0.19 at ss_cold, 0.23 at ff_hot), as R_B would. These figures come from the
model with parameters from the block runs (model bench, wire_duty_pts_per_ohm, in the clean-clone .ci/run at
commit 09026ac). Equal W1 and W4 leave the duty alone.

Trim
----

The tester trims each part once, at 27 C and 3.3 V, on a 1 kOhm reference bridge at gamma 0 with no wire
resistance. kitebridge/trim.py holds the procedure:

1. Release reset. kb_trim holds the reset codes TF 58 and TR 16 while rst_n is low and loads the trim pins at the
   clocks that follow, so the tester drives TF 58 and TR 16 on the pins for the first reading.
2. Read f and d over whole core periods (an even number of FOUT periods, 2 ms is ample).
3. R_bo at TR 16 follows from the duty law: R_bo(16) = 1000 / (1 + (d - 0.5) / 2.0) Ohm. TR is the code whose
   R_bo lies nearest 1 kOhm, R_bo(TR) = R_bo(16) (109.2 + 16) / (109.2 + TR).
4. The f0 array is linear in its code, R_ref(TF) = R_0 (1 + 0.0046 TF), so the first reading predicts
   TF = (1 / 0.0046 + 58) f / 1 MHz - 1 / 0.0046, rounded.
5. Set that TF and the final TR on the pins and strobe ld. Read f again and correct TF by the same law. The second
   reading is taken at the final TR because TR moves R_G1 and with it DA1's offset term in f0.
6. Stop with an error when a code lies outside its array (TF 0 to 127, TR 0 to 31).

At typical the trimmed bench found TF 58 and TR 15 and left f0 0.022% high; the slow part needed TF 10 and TR 27 and
the fast part TF 123 and TR 2 (the clean-clone .ci/run at commit 09026ac, extracted kb_igen). The same procedure on
200 model parts is recorded in doc/runs/trimparts.txt (`make trimparts` at ba1371f, before the transconductor and
duty repairs): all 200 parts trimmed, with f0 after trim at -0.011% on average, 0.103% sigma and -0.217 to +0.185%
at the extremes, so none lay outside 0.3%. R_bo after trim was 0.31% low on average with 0.27% sigma, because the
procedure takes the duty at R_B = R_bo as 50% where the part then gave 49.4%. With the duty centre now at 49.87 to
50.05% at the three corners, the duty law puts that bias within 0.07% of R_bo; the record has not been made again.

Trim register
~~~~~~~~~~~~~

kb_trim (rtl/kb_trim.sv) runs at VDDD. Its outputs come straight from its flops (through the single-input gates
that synthesis adds for the bits that reset to one), so a code change reaches the level shifters in one clock with
all bits together.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - function
   * - clk
     - in
     - clock, up to 50 MHz
   * - rst_n
     - in
     - asynchronous reset, active low: the outputs take TF 58 and TR 16 at once
   * - ld
     - in
     - strobe: f0_in and rbo_in are loaded at the rising clock edge while ld is high
   * - f0_in<6:0>, rbo_in<4:0>
     - in
     - the trim pins, loaded at the two clocks after reset is released and on each strobe
   * - f0_code<6:0>, rbo_code<4:0>
     - out
     - TF and TR to the level shifters

Results
-------

Every figure below comes from the clean-clone .ci/run at commit 09026ac, in ngspice on the kit's models: kb_igen as
drawn by layout/kb_igen.py and extracted (capacitance, and wire resistance for its own match row), every other block
as its schematic with estimated wire loads. Rows after trim are read on one part a corner (and one a mismatch
sample), trimmed at its own process at 27 C and 3.3 V. The model's figures come from kitebridge/model.py with its
parameters from the block runs of the model bench at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 14 14 12

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - bench
   * - f0 after trim, 27 C and 3.3 V
     - within 0.3%
     - +0.022%
     - +0.150%
     - -0.113%
     - trimmed
   * - f0 at the corner against its trimmed value
     - within 5%
     - 0.000%
     - +1.15%
     - -2.07%
     - trimmed
   * - sensitivity k, R_B = R_bo
     - 90 to 110 kHz/1000 ppm
     - 97.2
     - 98.4
     - 95.1
     - trimmed
   * - nonlinearity over +-2000 ppm (5 points)
     - at most 0.3% of span
     - 0.123%
     - 0.119%
     - 0.147%
     - trimmed
   * - duty centre, R_B = R_bo
     - 48 to 52%
     - 49.96%
     - 50.05%
     - 49.87%
     - trimmed
   * - duty slope over 0.9 to 1.1 R_bo
     - 1.8 to 2.2 points/%
     - 2.07
     - 2.07
     - 2.07
     - trimmed
   * - duty at gamma +2000 less -2000 ppm (the project's own row, pending)
     - within 0.2 points
     - -0.26
     - -0.21
     - -0.37
     - trimmed
   * - 20 Ohm in every wire, gamma 2000 ppm
     - f within 0.1%
     - +0.004%
     - +0.005%
     - +0.007%
     - trimmed
   * - R_B 5% up at gamma 0
     - f within 0.1%
     - -0.0012%
     - +0.0002%
     - -0.0016%
     - trimmed
   * - supply current, bridge included
     - at most 3.2 mA at tt
     - 2.62 mA
     - (2.61 mA)
     - (2.56 mA)
     - trimmed
   * - generator loop phase margin
     - at least 60 deg
     - 67.0
     - 70.0
     - 64.9
     - stability
   * - integrator loop phase margin with kb_core's loads, worst of both PH states and V1 low, mid and high
     - at least 60 deg
     - 79.4
     - 90.2
     - 65.8
     - stability
   * - transconductor loop phase margin, worst of DA1 and DA2 in both modes
     - at least 60 deg
     - 65.6
     - 67.6
     - 65.0
     - stability
   * - DA1's common-mode boost loop in its block deck (the project's own row)
     - at least 60 deg
     - 65.6
     - 67.6
     - 65.8
     - da_stb
   * - untrimmed duty at TF 64 and TR 16, 1 kOhm bridge (the project's own row)
     - 46 to 54%
     - 52.2%
     -
     -
     - function
   * - start-up after a 10 us supply ramp
     - at most 50 us
     - 9.0 us
     - 9.4 us
     - 9.0 us
     - startup
   * - function untrimmed (TF 64, TR 16), transfer error
     - at most 25%
     - 4.5%
     - 10.0%
     - 13.5%
     - function
   * - model against transistors, gamma -2000, 0, +2000 ppm at TF 64, TR 16
     - within 0.5% of span
     - 0.081%
     - 0.048%
     - 0.094%
     - model
   * - noise floor at a 1 ms gate, model estimate from .noise (stretch)
     - 2 ppm of gamma
     - 0.68 ppm
     - 0.75 ppm
     - 0.64 ppm
     - model

Five fixed-seed mismatch samples at tt, each trimmed on its own (trimmed bench, same run):

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - row
     - limit
     - five samples
   * - sensitivity
     - 90 to 110 kHz/1000 ppm
     - 95.9 to 101.6
   * - nonlinearity
     - at most 0.3% of span
     - 0.125 to 0.255%
   * - duty centre
     - 48 to 52%
     - 49.82 to 50.25%
   * - f0 after trim (the project's own row)
     - within 0.3%
     - -0.144 to +0.132%
   * - duty at +2000 less -2000 ppm (the project's own row, pending)
     - within 0.2 points
     - -0.26 to -0.36

The same bench over 20 samples at tt (``make yield`` at 500fbaf, doc/runs/yield.txt) gave k 95.9 to 102.9, a
nonlinearity of 0.123 to 0.276% of span, f0 after trim within -0.165 to +0.153% and the duty centre at 49.58 to
50.33%.

The trim register, in the same run: the self-checking Icarus bench found no failure on the RTL or on the netlist
that synthesis makes of it (logic bench, 3210 checks each), and the routed block has no routing or antenna
violation and 0.150 ns of worst slack (hold at the fast corner, 1.32 V and -40 C, with a 5% derate; setup slack
is 10.2 ns at the slow corner, 1.08 V and 125 C, at 50 MHz) (flow bench).

The supply current is judged at tt only; the other two corners are shown for information. The run took 119.6
CPU-minutes for the whole signoff run, planted faults and the kb_igen checks included. Every locked row above is
met; the project's own duty-against-gamma rows are not, and stand in signoff/pending.

Curves
------

.. figure:: f_gamma.png

   f against gamma over +-2000 ppm at the three corners, at mid-scale codes and at the model's own trimmed codes
   (model, doc/runs/linearity.txt, `make linearity` at commit 31b1154, before the transconductor and duty
   repairs).

.. figure:: duty_rb.png

   Duty against R_B over 0.9 to 1.1 of R_bo at gamma 0 (model, same run).

.. figure:: noise_gate.png

   Deviation of gamma read at each gate time, gamma 0, mid-scale codes (model, estimated from .noise,
   doc/runs/allan.txt, `make allan` at commit 31b1154). Counter quantization is excluded.

Noise
~~~~~

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise is an estimate: each
block's .noise is taken in its static clocked states, and the model turns the densities into the two-sample
deviation of gamma at each gate time. At a 1 ms gate it comes to 0.68 ppm of gamma at tt, 0.75 at ss_cold and 0.64
at ff_hot (model bench, the clean-clone .ci/run at commit 09026ac, each block's .noise at the bias that kb_igen
gives it at the corner), against the specification's stretch figure of 2
ppm. DA1's white noise, which the chopping folds down, leads at short gates, and the bridge's own 4kT R_B follows.
In the record of `make allan` at 31b1154, before the transconductor repairs, the deviation flattened beyond about
10 ms near 0.45 ppm, set by the flicker noise of the 2 I_0 sink, which the
chopping does not cancel, and of the window comparators.

Layout
------

.. figure:: kb_igen_layout.png

   kb_igen as drawn by layout/kb_igen.py: the op-amp, the R_ref array, the common-centroid PMOS mirror and the
   switched sink. DRC and LVS clean in signoff/kb_igen.toml (the clean-clone .ci/run at commit 09026ac).

kb_igen carries two rows of its own. mirror_match reads I_B against I_Bo of the extracted cell with its wire
resistance at equal loads: +5.1, +5.5 and +4.7 ppm at tt, ss_cold and ff_hot, against 240 ppm. mirror_centroid is
the distance between the two legs' unit centroids on the drawing (layout/centroid.py): 0 um for the ABBA pattern
with point-reflected twins, and 124 um for the planted drawing with each leg in one half, which LVS passes. The
other blocks are not drawn yet. Every row above includes the drawn kb_igen, extracted.

Open items
----------

signoff/pending lists what is not met or not built, with its reason, and CI prints it. At the clean-clone .ci/run
at commit 09026ac it held these five rows, and nothing else was skipped or unmet:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - row
     - state
   * - second_channel
     - A second bridge channel is later work.
   * - da_settling
     - DA1 settles after a chop with a 7.6, 6.7 and 9.9 ns time constant at tt, ss_cold and ff_hot (da_chop,
       doc/runs/blocks.txt, schematic) against the 5 ns aimed at. Every locked row that it feeds is met.
   * - da1_offset
     - 0.488 mV sigma over 100 samples at tt (doc/runs/daoffset.txt, schematic) against 0.2 mV, after three
       recorded attempts. The mismatch rows are met on all 20 samples of ``make yield``, with the nonlinearity up
       to 0.276% of span.
   * - kitebridge:spec:duty_gamma
     - The duty moves by -0.26, -0.21 and -0.37 points from gamma -2000 to +2000 ppm at tt, ss_cold and ff_hot
       (the project's own limit is 0.2), because DA1's chop settling loses charge in proportion to I_g.
   * - kitebridge:spec:duty_gamma_mismatch
     - -0.26 to -0.36 points over CI's five samples and -0.16 to -0.36 over the 20 samples of ``make yield``, for
       the same cause.
