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
            |          |  d, db (retimed on ckd)                 [ QUANTIZER ] 7 comparators, rppd ladder
            |          +-------------------------------------------------+--> t0..t6
```

Every block is a hand-written SPICE subcircuit in circuits/. The clock, the supply, the references
(vcm 0.65 V, vrefp 0.75 V, vrefn 0.55 V) and the 20 uA bias current come from the testbench.

| Cell | Contents |
|---|---|
| ota1, ota2 | two-stage Miller OTA, NMOS input pair, CMFB to vcm |
| summer | single-stage amplifier with R_c1, R_c2, R_b, R_F and CMFB, fast DAC at its virtual grounds |
| comparator | preamplifier, regenerative latch, set-reset latch, retiming on ckd, DAC and output drivers |
| ladder | rppd string between vrefp and vrefn |
| dac_main, dac_fast | seven cascoded unit cells with cross-coupled cancellation pairs |
| dac_ref | V-to-I loop on R_ref, filtered bias lines, PMOS common-mode returns |
| bias | mirrors of the bench current ibias to every amplifier |
| clock_tree | ck buffer and the delayed phase ckd |
| loop_filter, quantizer, stork_delta | parents that only instantiate leaves, kit R and C and wire estimates |

## 2. Results

RESULTS_TABLE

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
| benches/ | ngspice testbenches judged by signoff; benches/dev/ holds block testbenches used while designing |
| measure/ | the Python measurements that the testbenches call after ngspice |
| model/ | ideal loop, coefficients and state scaling |
| sizing/ | gm/ID and inverter delay tables and their generators |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/faults/ holds the planted faults |
| doc/ | design review table and design failures |
