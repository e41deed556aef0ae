# kitebridge

kitebridge is an analog macro for IHP SG13G2 that reads a piezoresistive Wheatstone bridge. It drives the bridge
with a constant 400 uA and returns one rail-to-rail square wave near 1 MHz. The frequency carries the bridge's
fractional unbalance gamma (100 kHz per 1000 ppm), and the duty cycle carries the bridge resistance R_B against an
on-chip reference R_bo (2 points per 1%), which serves as a temperature proxy. An external counter reads both.

The core is a chopped relaxation oscillator built from sg13_hv MOS, rppd resistors and MIM capacitors only. DA1
turns the bridge output into a current that adds to a switched offset current at the integrator's input. The
window comparators flip a latch at VDD/4 and 3VDD/4, and the latch reverses the integration, the offset current
and the choppers of DA1 and DA2 together, so amplifier offsets cancel over each period. DA2 compares the bridge
top with R_bo's top and shifts the phase comparator's threshold, which sets the duty cycle. An EX-OR of the latch
and the phase comparator doubles the rate, so the core runs at 500 kHz and FOUT at 1 MHz.

```
     VDD                                                          VDDD   TF<6:0>   TR<4:0>
      |                                                             |       |         |
 +----+------------------ kb_igen --------------------+        +----+-------+---------+---+
 | VDD/2, Miller op-amp, R_ref [TF]                   |<--TF---| kb_ls x12 level shifters |
 | V_T divider, two R_ref copies [TF]                 |        +-------------+------------+
 | common-centroid PMOS mirror, switched I_0 [PH]     |                      | TR
 +--+-------------+-------------+------------+--------+        +-------------v------------+
    | EXC         | IBO         | IZ         | VT              | kb_rbank [TR]: R_bo,     |
 W1 |             +--[R_bo]-RBO-+---W4---+   |                 | R_G1 = 1 unit, R_G2 = 4  |
 +--v--- bridge 4 x R_B (1 +- gamma) ----+   |                 +--------------------------+
 |  top                        bottom ---+---W5--- VSS
 +--+--------------+---------------------+   |
 W2 | SENP      W3 | SENN                    |
 +--v--------------v----+  I_g  +----------+ | V1   +----------------+ SET
 | DA1 kb_da1 [R_G1] CK |------>| kb_integ |-+----->| C1  V1 > 3VDD/4 |-----+
 +----------------------+  IZ ->| C0       |        | C2  V1 < VDD/4  |-RST-+--> kb_logic: latch VSW,
 EXC, IBO --> DA2 kb_da2 [R_G2] CK - I_T --> VT --->| C3  V1 vs VT    |-V2--+    phases CK PH,
                                                    +----------------+           EX-OR --> FOUT
```

## Pins

| pin | kind | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V and ground |
| VDDD | supply | 1.2 V logic supply for the code inputs |
| EXC | analog out | 400 uA into the bridge top |
| SENP, SENN | analog in | bridge outputs, no current |
| RBO | analog | bottom of the on-chip R_bo, taken to the bridge bottom |
| FOUT | digital out | output wave at VDD levels, up to 5 pF |
| TF<6:0> | digital in | f0 trim code, reset value 58 |
| TR<4:0> | digital in | R_bo trim code, reset value 16 |

## Results

kb_igen's figures come from its drawn and extracted netlist (wire resistance for its own match row, capacitance
elsewhere), and every other block's from its schematic, in ngspice on the kit's models, in the run of .ci/run on a
clean clone at commit 09026ac (`signoff run signoff/kb_igen.toml`, SIGNOFF PASS, and `signoff run
signoff/kitebridge.toml`, SIGNOFF OPEN with every locked row met and the project's two duty-against-gamma rows on
the pending list). Each row names its bench. The model's rows come from kitebridge/model.py with its parameters
from the model bench's block runs. doc/datasheet.rst gives the same figures with the trim procedure and the curves.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| function, transfer error untrimmed | at most 25% | 4.51% | 9.96% | 13.5% | function |
| f0 after trim, 27 C, 3.3 V | within 0.3% | +0.022% (TF 58, TR 15) | +0.150% (TF 10, TR 27) | -0.113% (TF 123, TR 2) | trimmed |
| f0 drift at the corner | within 5% | 0.000% | +1.15% | -2.07% | trimmed |
| supply current, bridge included | at most 3.2 mA | 2.62 mA | 2.61 mA | 2.56 mA | trimmed |
| sensitivity | 90 to 110 kHz/1000 ppm | 97.2 | 98.4 | 95.1 | trimmed |
| nonlinearity | at most 0.3% of span | 0.123% | 0.119% | 0.147% | trimmed |
| duty centre | 48 to 52% | 49.96% | 50.05% | 49.87% | trimmed |
| duty slope | 1.8 to 2.2 points/% | 2.07 | 2.07 | 2.07 | trimmed |
| 20 Ohm wires | within 0.1% | +0.0035% | +0.0053% | +0.0071% | trimmed |
| R_B 5% up at gamma 0 | within 0.1% | -0.0012% | +0.0002% | -0.0016% | trimmed |
| duty at +2000 less -2000 ppm (own row, pending) | within 0.2 points | -0.26 | -0.21 | -0.37 | trimmed |
| generator loop margin | at least 60 deg | 67.0 | 70.0 | 64.9 | stability |
| integrator loop margin, kb_core's loads, both PH states, V1 low, mid and high | at least 60 deg | 79.4 | 90.2 | 65.8 | stability |
| transconductor loop margin, worst of both, both modes | at least 60 deg | 65.6 | 67.6 | 65.0 | stability |
| DA1's common-mode boost loop in its block deck (own row) | at least 60 deg | 65.6 | 67.6 | 65.8 | da_stb |
| untrimmed duty at TR 16, 1 kOhm bridge (own row) | 46 to 54% | 52.2% | | | function |
| start-up from a 10 us ramp | at most 50 us | 9.0 us | 9.4 us | 9.0 us | startup |
| sensitivity, 5 samples at tt | 90 to 110 | 95.9 to 101.6 | | | trimmed |
| nonlinearity, 5 samples at tt | at most 0.3% | 0.125 to 0.255% | | | trimmed |
| duty centre, 5 samples at tt | 48 to 52% | 49.82 to 50.25% | | | trimmed |
| f0 after trim, 5 samples at tt (own row) | within 0.3% | -0.144 to +0.132% | | | trimmed |
| duty against gamma, 5 samples at tt (own row, pending) | within 0.2 points | -0.26 to -0.36 | | | trimmed |
| mirror match of the extracted kb_igen with wire resistance (own row) | within 240 ppm | +5.1 ppm | +5.5 ppm | +4.7 ppm | match (kb_igen.toml) |
| distance of the mirror legs' unit centroids (own row) | at most 1 um | 0 um | | | centroid (kb_igen.toml) |
| model against transistors, gamma -2000, 0, +2000 ppm, TF 64, TR 16 | within 0.5% of span | 0.081% | 0.048% | 0.094% | model |
| noise floor at a 1 ms gate, model estimate from .noise (stretch) | 2 ppm of gamma | 0.68 ppm | 0.75 ppm | 0.64 ppm | model |
| trim register bench, RTL and gates in Icarus | no failure | 0 | | | logic |
| trim register routed, worst slack at slow and fast with 5% derate | at least 0 ns | 0.150 ns | | | flow |
| trim register routing and antenna violations | none | 0 | | | flow |

The trimmed bench trims each part once, at its corner's process and 27 C, 3.3 V, and reads every gamma, R_B and
wire step of the part on the same running circuit, one core period a reading. Over 20 trimmed samples at tt
(`make yield`, doc/runs/yield.txt) the nonlinearity reaches 0.276% of span, so DA1's offset (0.488 mV sigma
against the 0.2 mV aimed at) leaves that row little room. DA1's settling after a chop (6.7 to 9.9 ns against 5 ns)
makes the duty move with gamma by more than the project's 0.2 points. Both stand in signoff/pending.

CI's own run prints every figure again, and the time each bench took. In the run above, on this 8-core machine,
the whole of .ci/run took 1242 s, and its table came to 106.2 CPU-minutes:

| bench | runs | CPU-minutes |
|---|---|---|
| trimmed | 8 | 57.5 |
| model | 3 | 15.4 |
| function, with its two planted faults' reruns | 5 | 14.0 |
| startup | 3 | 10.6 |
| stability | 3 | 2.7 |
| kb_igen's match bench | 3 | 1.3 |
| da_stb, with its planted fault's three reruns | 6 | 0.8 |
| flow | 1 | 0.8 |
| kb_igen's DRC, LVS, extraction, centroid and its layout faults | | 2.6 |
| logic, extraction for the whole circuit and the rest | | 0.6 |

The next clean-clone run, at 17db7a6 (the same circuit and benches; its commits after 09026ac touch the stability
bench's code and the documents), gave the same figures to the digits printed here, with the same stops, and took
1470 s and 122.1 CPU-minutes (trimmed 64.9, model 19.0, function 15.5, startup 12.6, stability 3.2): the
whole-circuit benches 11 to 23% slower than at 09026ac, and above 120 CPU-minutes, half of which, 61 minutes, is the
least that two cores could take.
The run before 09026ac, at ae8e1b2, ran the same whole-circuit benches with the same solver settings; it took 1203 s
and 106.9 CPU-minutes (trimmed 57.7, model 14.9, function 12.8, startup 10.0, and the stability bench 4.2 as a single
deck with the integrator's earlier fixture). The same runs take 7 to 25% longer from one run to the next on this
machine. Whole-circuit runs take trapezoidal steps with trtol=3 off the ss process, about half the time points of
gear with trtol=1, and gear on it; a run that stops with "timestep too small" starts again on the next setting
(doc/failures.rst). In the run above the trim at ff_hot and the model's sweep at ff_hot stopped once each, and the
first mismatch sample at tt stopped twice and ran on gear (534 s of ngspice against 271 to 277 s for the other four
samples); at ae8e1b2 three of the five samples stopped at every try, and between the two runs only the
integrator's nulling resistor changed in the whole circuit. The runs at 22692d9 and 4192231, all on gear, took
119.6 and 116.1. CI may run on 2 cores and stops at 120 minutes, which these runs keep, but we aim at 100
CPU-minutes to leave room for the second channel, and that aim is not yet met from run to run.

`make demo` at tt (untrimmed TF 64, TR 16, all blocks as schematics) printed, at commit ce25c6c:

| gamma (ppm) | R_B (Ohm) | f (kHz) | duty (%) |
|---|---|---|---|
| -2000 | 1000 | 787.14 | 52.33 |
| 0 | 1000 | 980.73 | 52.18 |
| +2000 | 1000 | 1172.42 | 52.04 |
| 0 | 950 | 980.72 | 41.73 |
| 0 | 1050 | 980.75 | 62.64 |

Untrimmed, R_bo at TR 16 lies about 1% under 1 kOhm, so the duty sits above 50% at R_B = 1 kOhm.

## Use

```
make demo     # the whole circuit at tt: f and duty against gamma and R_B
make test     # pytest, then signoff run on every configuration in signoff/
```

`make sim BENCH=trimmed CORNER=ss_cold` runs one bench at one corner. `make records` runs the block benches and
sweeps that CI does not, and records their output in doc/runs/, among them `make yield` (the trimmed bench over 20
mismatch samples at tt, each part listed) and `make daoffset` (DA1's offset with each device group's mismatch
alone, 100 samples). `make linearity` (41 gamma and 21 R_B points),
`make allan` (noise against gate time) and `make trimparts` (the trim on 200 model parts, with spreads read from a
signoff run's report) record the model's figures there too, and `make plots` draws the datasheet's curves from
those records. `make flow` runs kb_trim through the kit's stock OpenROAD flow. `make test` draws kb_igen (`make layout`), extracts
it and merges its fingers (`make extract`) and checks two layout rules of our own (`make rules`) before the
sign-off.

The project needs the `signoff` command, the project's sign-off tool, which judges every bench against the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. It also needs ngspice 45 with its shared library (libngspice),
KLayout, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the IHP
SG13G2 kit under $PDK_ROOT. .ci/run installs the Python packages (numpy, scipy, pytest and klayout) and runs
`make test`. `make plots` also needs matplotlib, which CI does not use.

## Layout of the repository

| folder | content |
|---|---|
| netlist/ | one block a file, and kb_core.sp |
| tb/ | tb/whole_circuit.sp, the deck of the whole-circuit benches that give the results table; the bench bridge tb/kb_bridge.sp; the stability bench's two decks, tb/stability.sp and tb/kb_integ_stb.sp; the block benches, listed in tb/blocks.toml |
| kitebridge/ | the simulator layer (ngspice.py: corners, solver settings, deck runs, figures, code pins), frequency and duty extraction, trim procedure, whole-circuit benches (bench.py) on a running ngspice (session.py), the model (model.py) with its block runs (characterize.py) and noise (noise.py), its records (records.py), DA1's offset by device group (daoffset.py), the stability bench (stability.py), the logic and flow benches, gm/ID tables, sweeps, the CPU-time table |
| rtl/ | the trim register kb_trim.sv and its self-checking Icarus bench |
| flow/ | the script, configuration and constraints that take kb_trim through OpenROAD-flow-scripts |
| layout/ | the KLayout script that draws kb_igen, the merge of its extracted fingers, our own check of two layout rules |
| signoff/ | kitebridge.toml, kb_igen.toml (the drawn kb_igen), the locked limits and the pending list |
| tests/ | pytest cases, inputs written here in cases/, planted faults in faults/ |
| doc/ | datasheet, design review, design failures, recorded runs, the plots and their script |
