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
| dac_ref | V-to-I loop on R_ref, filtered bias lines, PMOS common-mode returns |
| bias | mirrors of the bench current ibias to every amplifier |
| clock_tree | ck buffer and the retiming pulse ckd |
| loop_filter, quantizer, feedback, stork_delta | parents that only instantiate leaves, kit R and C and wire estimates; feedback wires each cancellation gate to the opposite data phase |

## 2. Results

The figures below come from one run of `.ci/run` in a fresh clone of commit 4fbf440, made on
2026-12-21, which signs off both configurations (signoff/stork_delta.toml and
signoff/dac_main.toml). Later commits change only documents and the project's own pending rows. Every
whole-modulator row is simulated on the schematic netlists of the transistors with estimated wire
loads, and every testbench that holds dac_main simulates its extracted netlist (capacitance only).
The modulator's verdict was SIGNOFF OPEN, every failure being on the pending list, and dac_main's
was SIGNOFF PASS (zero DRC errors in the kit's deck, LVS match, layout fault caught).

### 2.1 Rows of the specification

Each row lists the worst value over the corners that it names (tt, slow_hot, slow_cold, fast_cold).

| Row | Figure | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| sndr | tone.sndr_db | >= 40 dB | 42.9 dB | tt | schematic |
| power | tone.power_mw | <= 12 mW | 7.42 mW | tt | schematic |
| dc_accuracy | dc.error_pct | <= 2 %FS | 1.29 %FS | slow_hot, +0.5 FS | schematic |
| quantizer_range | dc.peak_fs | <= 1 FS | 0.858 FS | fast_cold, +0.5 FS | schematic |
| startup | startup.settle_ns | <= 1000 ns | 452 ns | tt | schematic |
| ota1_stability, ota1_cm_stability | phase margin | >= 45 deg | 51.8, 64.5 deg | slow_cold, fast_cold | schematic |
| ota2_stability, ota2_cm_stability | phase margin | >= 45 deg | 52.4, 69.8 deg | slow_cold, fast_cold | schematic |
| summer_stability, summer_cm_stability | phase margin | >= 45 deg | 88.4, 97.7 deg | slow_cold, fast_cold | schematic |
| dac_ref_stability | phase margin | >= 45 deg | 67.8 deg | slow_cold | schematic |
| dac_ref_slow_start (project row) | startup_slow.ref_error_pct | <= 2 % | 0.16 % | fast_cold | schematic |

The tone SNDR fell from 49.8 dB in the previous release to 42.9 dB, 2.9 dB above its limit. The
circuits changed in the comparator drivers, dac_ref, ota1 (whose loop crossover is 22 to 29%
lower) and the drawn array, and the bins that carry the excess have not been examined yet.

The four rows of the main DAC are given on the extracted array and, for comparison, on its
schematic without wire loads (`signoff sim ... --schematic`, same tree). The glitch row is also
judged on the array alone in signoff/dac_main.toml, with the same result.

| Row | Figure | Limit | Extracted, worst at | Schematic, worst at |
|---|---|---|---|---|
| glitch | glitch.charge_ratio | <= 0.333 | 0.299 (slow_cold) | 0.319 (fast_cold) |
| dac_settling | settle.settle_ns | <= 1.1 ns | 1.123 ns (slow_cold), missed | 1.031 ns (slow_hot) |
| dac_mismatch | dacmatch.unit_error_pct | sigma <= 0.25 % | 0.118 % (30 seeds, tt) | 0.110 % (30 seeds, tt) |
| dac_compliance | compliance.margin_mv | >= 0 mV | 339 mV (slow_cold) | 339 mV (slow_cold) |

The settling row is missed at slow_cold by 23 ps. The drawn source nets (10 to 34 fF from the
common-centroid routing) slow the recovery of each unit's cascode source after the switching dip,
and three attempts are recorded in doc/failures.rst. The other corners read 0.67 ns (tt),
1.04 ns (slow_hot) and 0.43 ns (fast_cold).

The output spectrum of the tone row, from the previous release's schematic run, is shown below.

![Output spectrum](doc/spectrum_tone.png)

### 2.2 Drawn array

The main DAC is 358 x 57 um. The 28 source parts (W 4 um, L 36 um) sit on a 4 x 7 grid inside a
ring of 26 dummies, rows 0 and 3 in the unit order 0 to 6 and rows 1 and 2 in the order 6 to 0,
with a substrate tie under every row. The cascode, switch and cancellation cells sit at a pitch
of 5.5 um under the centre of the array. Their d and cp lines and their db and cn lines are
mirror images of 0.5 fF each, and outp and outn are two Metal2 buses of 38.5 um (9.6 and 10.8 fF
extracted). The extracted wiring totals 803 fF, 645 fF of it on vbn.

![dac_main layout](doc/dac_main_layout.png)

### 2.3 DC error budget

The DC accuracy row (2 %FS) is budgeted as 1 %FS of systematic error over the corners and 1 %FS
for three sigma of mismatch at tt. The systematic part is the worst error of the dc bench,
1.29 %FS at slow_hot (the static testbench dcerror reads 0.20 %FS there, the rest comes from the
loop). The mismatch part comes from the dcerror testbench (integrator 1's own network, ota1 with
a resistive feedback, dac_ref and dac_main at static codes), 30 seeds at tt.

| Part | Sigma | Source |
|---|---|---|
| ota1 input offset | 0.99 mV, 0.20 %FS | dcerror, 30 seeds |
| DAC full scale against V_FS/R_in | 0.31 %, 0.16 %FS at 0.5 FS | dcerror, 30 seeds |
| Static error at +0.5 FS, all parts | 0.25 %FS (project row dc_mismatch_pos, at most 0.333) | dcerror, 30 seeds |
| Static error at -0.5 FS, all parts | 0.27 %FS (project row dc_mismatch_neg, at most 0.333) | dcerror, 30 seeds |

The sum is 1.29 + 3 x 0.27 = 2.10 %FS against 2 %FS, so the budget does not hold at the worst
corner, whose systematic part exceeds its 1 %FS share. At tt the dc bench reads 0.71 %FS, which
leaves 1.52 %FS. The whole dc bench was run at three seeds outside CI (`make dc-seeds`, 6 runs) on
the design before the last revision of ota1 and dac_ref: the errors were 2.00, 0.29 and
1.14 %FS at -0.5 FS and 0, 0 and 0.71 %FS at +0.5 FS, with quantizer peaks of 0.67 to 0.79 FS
(schematic). It has not been run again on the present design.

### 2.4 Other figures

The table gives figures that no row judges but that the design rests on.

| Figure | Value | Source and run |
|---|---|---|
| Loop coefficients at alpha 0.22 Ts | a1 1.347, a2 0.865, g 0.0128, k0 0.275, b0 1 | model/loop.py |
| DAC current centroid after clk | 0.28, 0.44, 0.71, 0.75 ns (fast_cold, tt, slow_hot, slow_cold) | settle bench, extracted array, same sign-off run |
| Static DC error without mismatch at +0.5 FS | -0.04, 0.20, -0.03, -0.13 %FS (tt, slow_hot, slow_cold, fast_cold) | dcerror bench, schematic |
| Crossed corners | see doc/crossings.rst | benches/dev/crossings.toml, schematic |

### 2.5 Open rows and parts

signoff/pending lists every row and part that is not met or not built, each with its reason: the
settling row at slow_cold, the model, swing, encoder and flow rows and parts, the misses of the
crossing runs and the CI time with the benches still to come.

### 2.6 Run time

.ci/run took 1374 s of wall time on 8 cores. Its runs used 8362 s of CPU in all: 7930 s for the
modulator's sign-off, 380 s for the drawn array's, 37 s for the build and 15 s for the tests.
Spread over two cores that projects to 70 minutes. Whole-modulator transients run with trtol 10,
which took 9 to 11% off one tone and one dc run at tt. The dc error stayed at 0.571 %FS, the
quantizer peak moved from 0.785 to 0.701 FS and the tone SNDR from 50.9 to 58.0 dB, which lies
inside the 52 to 67 dB that an ideal loop reads over input phase on a 256-cycle record. The
glitch and settle benches keep the default trtol, because there it moved the glitch ratio by up
to 0.055. One tone run took 704 s of CPU and one dc run 573 s, each measured with about
twice as many runs as cores, so these are upper figures for a run alone on one core. With the
swing (four transients of 300 cycles), model and flow benches still to come the estimate is
about 108 minutes on two cores, above the 100-minute aim, and is listed as open.

## 3. Setting up and running

The project needs the machine's EDA tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command installed on the machine. `signoff` is the project's sign-off.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure
is on the pending list in signoff/pending.

```
make tone     # installs requirements.txt, builds the array, runs the tone bench at tt (about 12 minutes)
make test     # installs requirements.txt, runs the measurement and model tests
```

`make build` writes the device tables and build/gds/dac_main.gds, `make signoff` runs both
configurations, and `.ci/run` does what CI does and prints the CPU time of every run with its
two-core projection. `make bench BENCH=dc CORNER=slow_cold` runs one bench at one corner,
`make crossings` the crossed corners, `make dc-seeds` the dc bench at three mismatch seeds,
`make stability-follow` shows in a scratch copy that the stability bench follows the circuit
files, `make layout-plot` redraws doc/dac_main_layout.png, and `make loop` sweeps the ideal loop.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file |
| layout/ | the gdstk script of dac_main and the generator of its picture |
| benches/ | ngspice testbenches judged by signoff; benches/dev/ holds the block testbenches used while designing and the configurations of the crossed corners and the seed runs |
| measure/ | the Python measurements that the testbenches call after ngspice |
| model/ | ideal loop, coefficients and state scaling |
| sizing/ | gm/ID and inverter delay tables and their generators |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests; tests/faults/ holds the planted faults |
| doc/ | design review table, design failures, crossed corners, layout picture |
