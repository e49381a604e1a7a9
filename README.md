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
| dac_main, dac_fast | seven cascoded unit cells with cross-coupled cancellation pairs |
| dac_ref | V-to-I loop on R_ref, filtered bias lines, PMOS common-mode returns |
| bias | mirrors of the bench current ibias to every amplifier |
| clock_tree | ck buffer and the retiming pulse ckd |
| loop_filter, quantizer, stork_delta | parents that only instantiate leaves, kit R and C and wire estimates |

## 2. Results

The figures below come from one run: `signoff run signoff/stork_delta.toml`, made by .ci/run in
a fresh clone of commit 406046e on 2026-12-20, whose circuits and testbenches are those of this
release. Every
row there is simulated on the schematic netlist of the transistors with estimated wire loads.
Nothing is drawn yet, so no figure comes from an extracted layout, and the rows that the
specification holds on the extracted DAC are met on its schematic only. The verdict was
SIGNOFF OPEN, with the open rows of section 2.3.

### 2.1 Rows of the specification

Each row lists the worst value over the corners that it names (tt, slow_hot, slow_cold, fast_cold).

| Row | Figure | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| sndr | tone.sndr_db | >= 40 dB | 49.8 dB | tt | schematic |
| power | tone.power_mw | <= 12 mW | 7.24 mW | tt | schematic |
| dc_accuracy | dc.error_pct | <= 2 %FS | 1.43 %FS | slow_cold, +0.5 FS | schematic |
| quantizer_range | dc.peak_fs | <= 1 FS | 0.874 FS | fast_cold, +0.5 FS | schematic |
| startup | startup.settle_ns | <= 1000 ns | 440 ns | slow_hot | schematic |
| glitch | glitch.charge_ratio | <= 0.333 | 0.267 | fast_cold | schematic, not extracted |
| dac_settling | settle.settle_ns | <= 1.1 ns | 1.060 ns | slow_hot | schematic, not extracted |
| dac_mismatch | dacmatch.unit_error_pct | sigma <= 0.25 % | 0.090 % (30 seeds) | tt | schematic, not extracted |
| dac_compliance | compliance.margin_mv | >= 0 mV | 338 mV | slow_cold | schematic, not extracted |
| ota1_stability, ota1_cm_stability | phase margin | >= 45 deg | 50.7, 76.7 deg | slow_cold, fast_cold | schematic |
| ota2_stability, ota2_cm_stability | phase margin | >= 45 deg | 52.4, 70.2 deg | slow_cold, fast_cold | schematic |
| summer_stability, summer_cm_stability | phase margin | >= 45 deg | 88.4, 97.9 deg | slow_cold, fast_cold | schematic |
| dac_ref_stability | phase margin | >= 45 deg | 85.1 deg | slow_cold | schematic |
| dac_ref_slow_start (project row) | startup_slow.ref_error_pct | <= 2 % | 1.58 % | slow_hot | schematic |

The output spectrum of the tone row is shown below. The in-band noise rises towards 10 MHz more
than the ideal loop predicts.

![Output spectrum](doc/spectrum_tone.png)

### 2.2 Other figures

The table gives figures that no row judges but that the design rests on.

| Figure | Value | Source and run |
|---|---|---|
| Loop coefficients at alpha 0.22 Ts | a1 1.347, a2 0.865, g 0.0128, k0 0.275, b0 1 | model/loop.py |
| DAC current centroid after clk | 0.27, 0.43, 0.70, 0.74 ns (fast_cold, tt, slow_hot, slow_cold) | settle bench, schematic, same sign-off run |
| Loop delay alpha, centroid after ck plus the summer's delay | about 0.13, 0.18 and 0.27 Ts (fast_cold, tt, slow corners) | settle bench and the summer's closed-loop bandwidth (filter_ota testbench), schematic |
| Ideal peak SQNR over that delay spread and RC 0.80 to 1.235 | 62.9 to 69.1 dB | model/loop.py, ideal blocks, no noise |
| Ideal sampled quantizer peak at +-0.5 FS DC | 1.01 FS_q at the fast_cold pair (0.13 Ts, RC 0.80), 0.71 to 0.95 elsewhere | model/loop.py; the transistors read 0.874 there |
| Summer closed-loop bandwidth and gain error | 0.59 to 0.72 GHz, -5.8 to +2.9 % | filter_ota testbench, schematic |
| Comparator clk-to-d | 0.32 to 0.77 ns | quant_comparator testbench, schematic |

### 2.3 Open rows and parts

signoff/pending lists every row and part that is not met or not built, each with its reason. The
model, swing, encoder and flow rows have no bench yet, dac_main has no layout, and the crossing
runs of the corners are not made. These are the pending rows of the run above.

### 2.4 Run time

The sign-off run took 1607 s on 8 cores, and .ci/run about 28 minutes in all, against an aim of
30 minutes. A whole-modulator transient takes 983 s of wall time for the 300 cycles of the tone
bench and about 810 s for the 244 cycles of the dc bench, with eight runs sharing the cores. That
is about twice the 8 minutes a run that the plan budgeted. On a machine with 2 cores the same run
would take about four times as long.

## 3. Setting up and running

The project needs the machine's EDA tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command installed on the machine. `signoff` is the project's sign-off.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure
is on the pending list in signoff/pending.

```
python3 -m pip install -r requirements.txt    # numpy, scipy, matplotlib, pytest
make tone                                      # tone bench at tt: SNDR, power, doc/spectrum_tone.png
make test                                      # measurement and model tests
```

`make signoff` runs the whole sign-off of signoff/stork_delta.toml, and `.ci/run` does what CI
does. `make bench BENCH=dc CORNER=slow_cold` runs one bench at one corner, and `make loop` sweeps
the ideal loop over loop delay and RC.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file |
| benches/ | ngspice testbenches judged by signoff; benches/dev/ holds the block testbenches used while designing, with their own configuration blocks.toml |
| measure/ | the Python measurements that the testbenches call after ngspice |
| model/ | ideal loop, coefficients and state scaling |
| sizing/ | gm/ID and inverter delay tables and their generators |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/faults/ holds the planted faults |
| doc/ | design review table and design failures |
