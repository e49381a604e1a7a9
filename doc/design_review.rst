.. ------------------------------------------------------------------------------
.. design_review.rst  plan review findings and their cover
.. ------------------------------------------------------------------------------

=======================
stork-delta plan review
=======================

1 Findings
==========

The plan was read against the specification by reviewers who had no part in it. Each finding
below was shown with a concrete failing case. The table gives the case, its severity, the fix now
in the design and the bench, row or test that covers it. Rows marked pending are listed in
signoff/pending and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Coefficients set for a loop delay of 0.3 Ts while the planned chain gave 0.10 to 0.19 Ts.
       The NTF gets a pole outside the unit circle and the loop limit-cycles at fs/2.
     - serious
     - Alpha is defined as the DAC current centroid after the sampling edge plus the summer's group
       delay. The coefficients are derived for the delay that the circuit has and checked over the
       corner spread of delay and RC.
     - dc bench at every corner (rows dc_accuracy, quantizer_range), delay_ns of the settle bench,
       model/loop.py sweep of alpha and RC
   * - R2
     - RC of 0.80 at fast_cold raises the out-of-band gain and overloads the quantizer at
       +0.5 FS DC.
     - serious
     - NTF denominator 1 - 0.40 z^-1 + 0.28 z^-2 (out-of-band gain 2.4).
     - dc bench at fast_cold (quantizer_range)
   * - R3
     - At RC 1.235 the slow-corner model row had no margin, and 3 of 10 mismatch draws missed 58 dB.
     - major
     - NTF zeros at 5.77 MHz by the resonator g, and a peak-SNDR budget summed from its parts.
     - model row model_sndr. The ideal-loop sweep of model/loop.py shows the SQNR part.
   * - R4
     - The resonator leaves the loop filter with finite DC gain, so the signal transfer is 0.985 at
       DC and +0.5 FS reads -0.9% FS.
     - serious
     - Unity feed-in b0 of the input to the summer restores a DC signal transfer of one.
     - dc bench (dc_accuracy), DC error column of model/loop.py
   * - R5
     - A rectangular 256-point FFT reads an ideal modulator below 40 dB for 10 of 24 start phases.
     - serious
     - Periodic Hann window, tone in bins 1 to 3, noise from bins 4 to 8 scaled by 7/5.
     - measure/spectrum.py and tests/test_spectrum.py, which include an ideal-loop record
   * - R6
     - The continuous quantizer input exceeds FS_q between decisions even in an ideal loop.
     - serious
     - The dc bench reads the summer output 10 ps before each rising ck edge.
     - dc bench (quantizer_range), tests/test_modulator.py
   * - R7
     - Comparing two closed loops makes the swing agreement fail for an exact model, because
       comparator offsets part the code sequences.
     - major
     - The model's loop filter is driven by the transistor record's own input and codes.
     - swing bench, rows model_swing1 and model_swing2 (pending)
   * - R8
     - A start-up bench without the DACs has no DC operating point. The common-mode returns push
       current into integrator 1 and the integrators rail.
     - serious
     - Start-up runs on the whole modulator with the input at vcm.
     - startup bench (startup)
   * - R9
     - The latch decision time passes to the DAC edge and spreads it by 22 to 45 ps rms, which
       costs up to 12 dB of in-band SNR.
     - serious
     - Each comparator retimes its decision on the delayed phase ckd before the DAC drivers.
     - settle bench (dac_settling), comparator retiming stage in circuits/comparator.sp
   * - R10
     - 120 um^2 of gate per unit source gives 0.24 to 0.27% sigma and fails the 0.25% row in up to
       half of the 30-seed runs.
     - major
     - At least 190 um^2 per unit source in four parts of at least 4 um width.
     - dacmatch bench (dac_mismatch)
   * - R11
     - dac_ref noise modulates every unit at once and exceeds the whole noise budget.
     - major
     - Reference branch of at least 8 I_u and filtered bias lines.
     - dac_ref .noise estimate for the model, model_sndr. The noise budget itself is not met and
       stands in signoff/pending (noise_budget).
   * - R12
     - With FS_q = 0.4 V the outer preamplifier pairs are fully steered at ss, 1.08 V, -40 C.
     - major
     - FS_q = 0.2 V (references 0.55 and 0.75 V) and pairs linear over +-0.17 V.
     - dc and settle benches at slow_cold
   * - R13
     - 13 transients of up to 10 minutes and a model fault rerunning a transient do not fit the
       CI time.
     - major
     - The model bench holds only block benches and the Python model. Faults aim at short benches.
     - CI wall time recorded in the README
   * - R14
     - At 0 dBFS the loop overloads, so SQNR quoted there is meaningless.
     - minor
     - Peak SQNR is quoted below the overload amplitude.
     - model/loop.py skips records whose sampled quantizer input exceeds 1 + 3/7 FS_q

2 Review of the revised plan
============================

A second reading of the plan and the specification found four more cases. They are listed here
with what the design now does about each, under labels P1 to P4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The plan's own delay budget (ckd at 0.45 ns, retiming, driver, a 400 MHz summer) puts alpha
       near 0.33 Ts at the slow corners, well above the 0.22 Ts that the coefficients allowed.
     - serious
     - The coefficients are designed for 0.22 Ts, near the delay measured on the transistors
       (0.13, 0.18 and 0.27 Ts at fast_cold, tt and the slow corners, from the DAC current
       centroid of the settle bench plus the summer's delay). The ideal loop is swept over that
       spread. It reads 1.01 FS_q at the fast_cold pair itself, where the transistors read 0.874,
       and 0.95 for slow transistors with fast passives.
     - delay_ns of the settle bench, model/loop.py sweep, dc bench at every corner; the crossing
       runs (stork-delta crossed corners) read up to 1.457 FS at slow_cold_fast_rc, which stands
       in signoff/pending
   * - P2
     - The compliance bench swept down from vcm, so a stack already out of saturation at vcm still
       read a positive margin.
     - serious
     - The sweep starts well above vcm. Compliance is the output voltage at which the unit current
       falls 1% below its saturated value, so the margin can be negative.
     - compliance bench (dac_compliance)
   * - P3
     - A self-biased dac_ref can stay off after a slow supply ramp, and the start-up bench compared
       the reference only with its own final value.
     - serious
     - dac_ref takes its amplifier bias from the bias cell (port vbtail). The start-up bench checks
       the voltage across R_ref against vrefp - vrefn, and a slow-ramp bench runs the bias and
       reference blocks alone.
     - startup bench (startup), startup_slow bench (own row dac_ref_slow_start)
   * - P4
     - The output encoder had no ports, output code, capture edge or latency, so the flow could
       leave the t inputs unconstrained.
     - major
     - The encoder takes t0..t6 on the rising edge of clk and gives the two's complement code
       n - 4 with a valid bit two periods after the sampling edge. The flow constrains t0..t6
       with the arrival times of the quantizer outputs after clk (make tarrival).
     - encoder and flow benches (rows logic_bench, logic_reset, flow_setup, flow_hold and
       flow_violations)

3 Review of the first cut
=========================

The first cut was read as netlists and waveforms from a sign-off run, and the plan for the drawn
array, the model and the output encoder was read against the specification. Findings D1 to D9
concern the first cut and S1 to S6 the extended plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The glitch testbench drove both arrays from bench inverters, while the cancellation depends
       on the crossing and edge rates of the comparator's own drivers.
     - major
     - Both arrays are driven by a quantizer each, with identical stepped inputs. The driven array
       is wired through the product's parent feedback, the other has its cancellation gates tied
       to vss.
     - glitch testbench (row glitch in both configurations), fault cancel_pair_miswired
   * - D2
     - The stability testbench rebuilt the loop filter and summer from copied values, so a changed
       C1, R_g or R_F left the rows judging the old ones.
     - major
     - The passive networks are subcircuits of loop_filter.sp and summer.sp, and the testbench
       instantiates them with each amplifier output opened.
     - stability testbench; make stability-follow changes C1 to 200 fF and R_F to 3.00 kOhm in a
       copy and fails unless a figure moves (ota1 55.7 to 61.5 deg, summer 91.2 to 85.7 deg at tt)
   * - D3
     - DC accuracy under mismatch was not covered, with 0.57 %FS left to the limit.
     - serious
     - The DC error is budgeted as 1 %FS of systematic error and 1 %FS for three sigma of
       mismatch. dac_ref was mended (R_ref length, amplifier sizing, mirror drain voltages). ota1
       and dac_ref device sizes were revised for the width and length errors of the kit.
     - dcerror testbench, project rows dc_mismatch_pos and dc_mismatch_neg (30 seeds);
       make dc-seeds, recorded in the README
   * - D4
     - The transistor loop shows more in-band noise in bins 7 to 11 than its ideal loop.
     - major
     - The extracted array carried 2.0 fF from the cascode bias line vbc to outn alone, so the
       bias bounce at every code change reached one virtual ground unshaped (42.9 dB against
       55.0 dB on the schematic). A vss shield now runs between them, with a mirror under outp,
       and the tone reads 63.3 dB on the extracted array. The model with the tt block
       parameters reads 65.4 dB on the same record and 54.9 to 65.4 dB over input phase.
     - failure note 6.3; swing testbench (transistor and model SNDR on the same record at every
       corner); model.compare on its run folder
   * - D5
     - The two README commands did not set up a fresh machine.
     - minor
     - make test and make tone install the packages of requirements.txt first, and make tone says
       what it runs and how long it takes.
     - a fresh clone running the two commands
   * - D6
     - Phase margin was unknown with slow transistors and fast capacitors.
     - major
     - The crossing runs include the stability testbench at slow devices with fast passives.
     - stork-delta crossed corners, section 3.1 (ota2 50.3 deg, the lowest differential margin
       there)
   * - D7
     - The startup testbench, input at vcm, hid a DAC bias settling 1.3 to 2.6 us after power-up.
     - serious
     - The dac_ref amplifier drives vbn through a replica loop and a start-up booster.
     - dac_start testbench (row dac_current_start), startup testbench
   * - D8
     - The glitch reading placed each array's step at its own halfway point, hiding 0.44 of
       overcancellation at fast_cold.
     - serious
     - Both arrays are read against the crossing of d and db; cancellation at half the switch width.
     - glitch testbench at twelve crossings
   * - D9
     - Comparator offset of 9.6 mV sigma at slow_hot, over its 8 mV budget, costs the model 2.3 dB.
     - major
     - None kept: larger input pairs slowed the summer and grew a crossed corner's quantizer range.
     - model testbench, row model_sndr (open, failure note 7.5)
   * - S1
     - An open-loop replay of the transistor codes through the model's filter diverges.
     - serious
     - The swing testbench runs the model closed loop on the transistor record's own input with
       the nominal block parameters of the same corner. Three of eight comparisons miss the 10%
       row, and the model's own peak moves by about 9% with the jitter seed.
     - swing testbench, rows model_swing1 and model_swing2 (open, failure note 7.1)
   * - S2
     - Long data lines to the far switch cells would use up the settling margin.
     - serious
     - The switch cells sit at a pitch of 5.5 um under the array centre, with d and cp and db and
       cn lines drawn as mirror images of 0.5 fF each. Wire estimates went into the schematic
       before drawing, and the comparator's drivers were resized.
     - rows dac_settling and glitch on the extracted array
   * - S3
     - CI would not fit a machine of two cores.
     - major
     - CI logs the CPU time of every run and projects it on two cores. Whole-modulator
       transients run with trtol 10, and the model steps once a period (about 1 s of CPU
       for its sweep and IM3).
     - the CPU table that .ci/run prints, recorded in the README
   * - S4
     - Some model parameters could not come from the named testbenches.
     - major
     - The model bench simulates the unit currents, the thresholds, the DAC full scale against
       the simulated R_in and ota1's offset at its own corner and seed. alpha is the DAC current
       centroid alone, and the summer's delay comes from its own pole.
     - model bench (rows model_sndr, model_im3, model_sndr_stretch); tests/test_model_params.py
   * - S5
     - Jitter of 0.5 ps cannot be placed on the model's time grid.
     - minor
     - Jitter enters as the charge error (y_n - y_(n-1)) dt_n / Ts at each DAC edge.
     - tests/test_model.py, a large jitter against the analytic in-band noise
   * - S6
     - A valid bit counted from the reset pin flags the cleared registers.
     - minor
     - A valid bit travels beside the data through both register stages.
     - encoder testbench and reset test (rows logic_bench and logic_reset), fault
       encoder_count_short
