# stork-delta

stork-delta is a second-order continuous-time delta-sigma modulator IP for the baseband channel of
an automotive FMCW radar receiver, on IHP SG13G2 with sg13_lv devices only. It converts 10 MHz of
bandwidth at a 320 MHz clock (OSR 16) with a 3-bit flash quantizer, from a 1.2 V supply
(1.08 to 1.32 V) over -40 to 125 C. Its main feedback DAC cancels the switch glitch with a
cross-coupled pair in every cascoded unit cell, so that the feedback charge per clock does not
depend on the code.

## 1. Block diagram

```
            +-------------------------- R_b (unity feed-in) -------------------------+
 vinp/vinn -+-- R_in --+-[ INT1 ota1, C1 ]- x1 -+- R_12 -[ INT2 ota2, C2 ]- x2 -+      |
            |          |                        |                              |      v
            |          +<---- R_g (resonator) ---------------------------------+  [ SUMMER ]
            |          ^                        +------------ R_c1 ----------------->| <- R_c2 (x2)
            |     main DAC x7                                      fast DAC x7 ----->|
            |          ^                                                             v
            |          |  d, db (retimed by ckd)                 [ QUANTIZER ] 7 comparators, rppd ladder
            |          +-------------------------------------------------+--> t0..t6
```

Every block is a hand-written SPICE subcircuit in circuits/. The clock, the supply, the references
(vcm 0.65 V, vrefp 0.75 V, vrefn 0.55 V) and the 20 uA bias current come from the testbench.

| Cell | Contents |
|---|---|
| ota1, ota2 | two-stage Miller OTA, NMOS input pair, CMFB to vcm |
| summer | single-stage amplifier with R_c1, R_c2, R_b, R_F and CMFB, fast DAC at its virtual grounds |
| comparator | preamplifier, double-tail latch, clocked-inverter retiming during the ckd pulse, DAC and output drivers |
| ladder | rppd string between vrefp and vrefn |
| dac_main | seven cascoded unit cells with cross-coupled cancellation pairs, drawn common-centroid by layout/dac_main.py |
| dac_fast | seven unit cells of the same form for the fast path |
| dac_ref | V-to-I loop of an NMOS replica on R_ref, whose folded-cascode amplifier and start-up booster drive the array gates; cascode bias, PMOS common-mode returns |
| bias | mirrors of the bench current ibias to every amplifier |
| clock_tree | ck buffer and the retiming pulse ckd |
| loop_filter, quantizer, feedback, stork_delta | parents that only instantiate leaves, kit R and C and wire estimates; feedback wires each cancellation gate to the opposite data phase |

## 2. Results

The figures below come from one run of `.ci/run` in a fresh clone of commit 05f99ab, made on
2026-12-22 with HOME unset, which ran `signoff run` on both configurations and exited 0. The CI run
of commit d3f50b9, whose circuits and testbenches are those of commit 05f99ab, gave the same
figures. Every whole-modulator row is simulated on the schematic netlists of the transistors with
estimated wire loads, every testbench that holds dac_main simulates its extracted netlist
(capacitance only), and the model rows come from the Python model on block parameters that the same
run simulated. The modulator's verdict was SIGNOFF OPEN, with 26 of 29 rows met and every failure
on the pending list. Two of the three planted faults were caught, and the third, aimed at
model_sndr, is listed as pending because that row misses without it. dac_main's verdict was SIGNOFF
PASS (zero DRC errors in the kit's deck, LVS match, layout fault caught). The datasheet gives the
same figures per corner with their curves.

### 2.1 Rows of the specification

Each row lists the worst value over the corners that it names (tt, slow_hot, slow_cold, fast_cold).

| Row | Figure | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| sndr | tone.sndr_db | >= 40 dB | 56.0 dB | tt | transistors, extracted dac_main |
| power | tone.power_mw | <= 12 mW | 7.63 mW | tt | transistors, extracted dac_main |
| dc_accuracy | dc.error_pct | <= 2 %FS | 0.71 %FS | tt and fast_cold | transistors, extracted dac_main |
| quantizer_range | dc.peak_fs | <= 1 FS | 0.880 FS | fast_cold, +0.5 FS | transistors, extracted dac_main |
| startup | startup.settle_ns | <= 1000 ns | 847 ns | slow_hot | transistors, extracted dac_main |
| glitch | glitch.charge_ratio | <= 0.333 | 0.221 | fast_cold | extracted dac_main |
| dac_settling | settle.settle_ns | <= 1.1 ns | 0.990 ns | slow_hot | extracted dac_main |
| dac_mismatch | dacmatch.unit_error_pct | sigma <= 0.25 % | 0.125 % | 30 seeds, tt | extracted dac_main |
| dac_compliance | compliance.margin_mv | >= 0 mV | 335 mV | slow_cold | extracted dac_main |
| ota1, ota2, summer stability | differential phase margin | >= 45 deg | 50.2, 52.4, 88.5 deg | slow_cold | transistors |
| ota1, ota2, summer cm stability | common-mode phase margin | >= 45 deg | 67.2, 73.4, 97.8 deg | fast_cold | transistors |
| dac_ref_stability | phase margin | >= 45 deg | 57.6 deg | slow_cold | transistors |
| model_sndr | model.peak_sndr_db | >= 58 dB | 57.1 dB, missed | slow_hot | model |
| model_swing1 | swing.x1_error_pct | <= 10 % | 30.2 %, missed | slow_hot | model against transistors |
| model_swing2 | swing.x2_error_pct | <= 10 % | 13.5 %, missed | slow_hot | model against transistors |
| model_im3 (stretch) | model.im3_dbc | >= 65 dBc | 68.8 dBc | slow_hot | model |
| model_sndr_stretch (stretch) | model.peak_sndr_db | >= 62 dB | 57.1 dB, missed | slow_hot | model |
| logic_bench | encoder.failures | 0 | 0 | RTL, Icarus | logic |
| logic_reset | encoder.unknown_outputs | 0 | 0 | RTL, Icarus | logic |
| flow_setup, flow_hold | flow.*_slack_ns | >= 0 ns | 1.134, 0.124 ns | slow, fast | routed encoder |
| flow_violations | flow.violations | 0 | 0 | | routed encoder |
| dc_mismatch_pos, _neg (project rows) | dcerror.error_*_pct | sigma <= 0.333 %FS | 0.201, 0.251 %FS | 30 seeds, tt | transistors |
| dac_current_start (project row) | dac_start.settle_ns | <= 1000 ns | 713 ns | fast_cold | transistors, extracted dac_main |
| dac_ref_slow_start (project row) | startup_slow.ref_error_pct | <= 2 % | 0.086 % | slow_hot | transistors |
| tone_corners (project row) | swing.sndr_db | >= 50 dB | 54.2 dB | slow_hot | transistors, extracted dac_main |

The start-up row counts from the start of a 100 ns ramp of supply, references and ibias, with the
input at vcm, and holds the output common modes of the three amplifiers within 30 mV of vcm, the
main DAC current within 1% of vrefp - vrefn over R_ref, read at its replica in dac_ref, and the
code converting. The DAC current is the last to settle at every corner: 757, 847, 761 and 839 ns
at tt, slow_hot, slow_cold and fast_cold. The dac_start testbench (bias, dac_ref and both arrays at
full-scale code, outputs at vcm) reads the main array's own current within 1% of its final value
after 679, 563, 677 and 713 ns and the fast array's after 593 to 703 ns. At the hot crossings of
process, supply and passives it reads up to 1.40 us (crossing_dac_start in signoff/pending).

The model bench gave parameters and figures at all four corners. model_sndr reads 57.1 dB at
slow_hot, so the row and the planted fault aimed at it stand in signoff/pending. The comparator
thresholds cost 2.3 dB there, and larger comparator input pairs, tried three ways, slowed the
summer or missed elsewhere (stork-delta design failures, section 7.5).

The tone record reads 56.0, 54.2, 57.9 and 59.7 dB at tt, slow_hot, slow_cold and fast_cold (swing
testbench), and the model run closed loop on the same records reads 58.0, 53.4, 60.1 and 60.2 dB.
A single 256-cycle record moves by several dB with small changes in the loop, so these figures
are one draw each. The slow_cold record had read 38.6 dB while a decision that the latch made late
could be cut off at the end of a short ckd pulse. The pulse now lasts until shortly before the
latch resets (stork-delta design failures, section 7.3).

The four rows of the main DAC are given on the extracted array and, for comparison, on its
schematic without wire loads (`signoff sim ... --schematic`, glitch and settling on commit 69c8f6c,
the other two on commit afdae82).

| Row | Figure | Limit | Extracted, worst at | Schematic, worst at |
|---|---|---|---|---|
| glitch | glitch.charge_ratio | <= 0.333 | 0.221 (fast_cold) | 0.243 (fast_cold) |
| dac_settling | settle.settle_ns | <= 1.1 ns | 0.990 ns (slow_hot) | 0.981 ns (slow_hot) |
| dac_mismatch | dacmatch.unit_error_pct | sigma <= 0.25 % | 0.125 % (30 seeds, tt) | 0.113 % (30 seeds, tt) |
| dac_compliance | compliance.margin_mv | >= 0 mV | 335 mV (slow_cold) | 335 mV (slow_cold) |

![Output spectrum](doc/spectrum_tone.png)

### 2.2 Drawn array

The main DAC is 358 x 57 um. The 28 source parts (W 4 um, L 36 um) sit on a 4 x 7 grid inside a
ring of 26 dummies, rows 0 and 3 in the unit order 0 to 6 and rows 1 and 2 in the order 6 to 0,
with a substrate tie under every row. The cascode, switch and cancellation cells sit at a pitch
of 5.5 um under the centre of the array. Their d and cp lines and their db and cn lines are
mirror images of 0.5 fF each. outp and outn are two equal Metal2 buses, each with a vss shield on
its far side, and carry 9.89 and 9.90 fF to vss and 0.01 and 0.02 fF to vbc (extracted).

![dac_main layout](doc/dac_main_layout.png)

### 2.3 DC error budget

The DC accuracy row (2 %FS) is budgeted as 1 %FS of systematic error over the corners and 1 %FS
for three sigma of mismatch at tt. The systematic part is the worst error of the dc testbench,
0.71 %FS at tt (-0.5 FS) and at fast_cold (both signs). The mismatch part comes from the dcerror
testbench (integrator 1's own network, ota1 with a resistive feedback, dac_ref and dac_main at
static codes), 30 seeds at tt.

| Part | Sigma | Source |
|---|---|---|
| Static error at +0.5 FS, all parts | 0.201 %FS (project row dc_mismatch_pos, at most 0.333) | dcerror, 30 seeds |
| Static error at -0.5 FS, all parts | 0.251 %FS (project row dc_mismatch_neg, at most 0.333) | dcerror, 30 seeds |

The sum is 0.71 + 3 x 0.251 = 1.46 %FS against 2 %FS, and each part is within its share. The
dc figure moves in steps of 1/7 %FS and by one or two steps with changes elsewhere in the loop.
The summer's R_b loads the 100 Ohm input source, and R_g returns the DC that x2 holds, which together give about
0.7 %FS of gain error at every corner (section 4.7). The whole dc testbench was last run at three
mismatch seeds outside CI (`make dc-seeds`) on commit 0cd3d72, before the new dac_ref, where it
read 0.71 to 1.14 %FS at tt.

### 2.4 Model

The model bench simulates at each corner the AC of both OTAs in their integrators, the integrator
steps, the summer's AC, the DAC current centroid after clk, dac_ref with dac_main at DC, ota1's
offset, a threshold search of the seven comparators, the seven unit currents and the input noise
(.noise, an estimate), and runs the model on them. It reads a peak SNDR of 60.5, 57.1, 58.9 and
62.1 dB and an IM3 of 73.6, 68.8, 77.4 and 69.8 dBc at tt, slow_hot, slow_cold and fast_cold. The
thresholds, unit currents and ota1 offset are one mismatch draw at a fixed seed, and the kit draws
them in the order of the devices in each deck, so any device added to a block ahead of them moves
the draw. At slow_hot the thresholds of that draw lie up to 12.7 mV from ideal, and with ideal
thresholds the model reads 59.4 dB (stork-delta design failures, section 7.5). The estimated input
noise of 132 to 176 uV rms exceeds the 131 uV of the noise budget, mostly from the common-mode
returns of dac_ref, and a quieter return was tried and not kept (stork-delta design failures,
section 7.4).

The swing testbench compares the integrators' peak swing of the transistor tone record with the
model run closed loop on the same input. x1 differs by 2.9% at slow_cold and 6.9% at tt, within the
10% of its row, and by 14.3% at fast_cold and 30.2% at slow_hot; x2 differs by 0.3, 5.3, 11.1 and
13.5% at the same corners. The figures move by 10% or more with changes to the loop that leave the
integrators alone, and the model's own x1 peak moves by about 9% with its jitter seed alone. Over
five input phases at slow_hot x1 reads 2.4 to 30.2%, and the cancellation devices at 0.6 of the
switch width read 2.9 to 17.4% (stork-delta design failures, section 6.4). The causes tried so far
are recorded in stork-delta design failures, section 7.1.

### 2.5 Output encoder

rtl/encoder.sv captures t on the rising clk edge and presents n - 4 in two's complement one period
later, with a valid bit beside the data. Its Icarus testbench compares 1024 cycles of decisions
from the loop model, bubbles included, and its reset test counts unknown outputs. The kit's stock
OpenROAD flow places and routes it at the slow and fast corners with a 5% derate, input delays of
0.370 and 0.925 ns from the measured arrival of t at the quantizer's pins (make tarrival) and an
output delay of 0.5 ns.

### 2.6 Open rows and parts

signoff/pending lists every row and part that is not met, each with its reason and attempts. The
binding rows among them are model_swing1, model_swing2 and model_sndr, with the planted fault
aimed at model_sndr. The others are the crossed corners that miss (quantizer range at
slow_cold_fast_rc, compliance at fast_hot_slow_rc, the DAC current after power-up at the hot
crossings) and the noise budget.

### 2.7 Run time

.ci/run on commit 05f99ab took 1639 s of wall time on 8 cores with nothing else running. Its runs
used 9608 s of CPU in all: 9291 s for the modulator's sign-off (including the planted faults), 245 s
for the drawn array's, 25 s for the build and 46 s for the tests. Spread over two cores that
projects to 80 minutes, within the 120-minute limit and 1392 s under the 11000 s budget. The CI run
of commit a03f429, which changes only documents, gave the same figures with 10307 s, and that of
commit 4877621, also alone on the machine, 11227 s, over the budget. The CI run of commit d3f50b9,
alone on the machine, used 21024 s of CPU and 3555 s of wall time, which projects to 175 minutes
on two cores, over the limit (listed in signoff/pending). Every simulation in it took about twice
the CPU time of the same simulation in the run of commit 05f99ab: a tone run 983 to 1098 s, and
the model bench 100 to 182 s a corner. In that of commit 05f99ab a whole-modulator tone run of
300 cycles took 449 to 517 s of CPU in the swing testbench, and the model bench 63 to 92 s a corner
for its block simulations and about 1 s for the model. signoff logs no CPU time for the deck
testbenches (dc, startup, tone, the block testbenches), so their share of the 9291 s, and where the
two runs differ, is not split out here. The startup record runs to 1.1 us, so that the start-up row
can read up to its 1000 ns limit, which costs about 80% more than the 0.6 us it had. Whole-modulator
transients run with trtol 10. A step cap of 200 ps in place of 100 ps took as long in wall time on a
tone and two dc runs and was not kept, and a dc record settled for 24 cycles in place of 44 left the
start-up in the quantizer peak (stork-delta design failures, section 2.4).

## 3. Setting up and running

The project needs the machine's EDA tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command installed on the machine. `signoff` is the project's sign-off.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure
is on the pending list in signoff/pending.

```
make tone     # installs requirements.txt, builds the array, runs the tone bench at tt (about 10 minutes)
make test     # installs requirements.txt, runs the measurement, model and logic tests
```

`make build` writes the device tables and build/gds/dac_main.gds, `make signoff` runs both
configurations, and `.ci/run` does what CI does and prints the CPU time of every run with its
two-core projection. `make bench BENCH=dc CORNER=slow_cold` runs one bench at one corner,
`make model-params` the model's block simulations at every corner, `make flow` the encoder's
OpenROAD flow, `make tarrival` the arrival of t at the four corners, `make encoder-vectors` writes
the encoder's test vectors from the loop model, `make crossings` runs the crossed corners,
`make glitch-crossings` the glitch testbench at every crossing of supply, temperature and devices,
`make dc-seeds` the dc bench at three mismatch seeds, `make stability-follow` shows in a scratch
copy that the stability bench follows the circuit files, `make layout-plot` redraws
doc/dac_main_layout.png, `make plots RUNS=build/signoff/stork_delta` draws the datasheet curves from
a sign-off run, and `make loop` sweeps the ideal loop. `python3 -m model.compare FOLDER` compares
the model with a transistor tone record that the swing testbench left.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file |
| layout/ | the gdstk script of dac_main and the generator of its picture |
| rtl/ | the output encoder and its Icarus testbench |
| flow/ | the encoder's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice testbenches judged by signoff; benches/model/ holds the decks of the model's block simulations, benches/dev/ the block testbenches used while designing and the configurations of the crossed corners, the seed runs and the arrival of t |
| measure/ | the Python measurements that the testbenches and commands call |
| model/ | the loop model, its parameters, its command and testbench, the comparison with a transistor record, the encoder's vector generator and the ideal loop |
| sizing/ | gm/ID and inverter delay tables and their generators |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases/ holds the encoder vectors, tests/faults/ the planted faults |
| doc/ | datasheet, design review table, design failures, crossed corners, curves and layout picture |
