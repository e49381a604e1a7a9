.. ------------------------------------------------------------------------------
.. design_review.rst  plan review findings and their cover
.. ------------------------------------------------------------------------------

=====================
stork-delta plan review
=====================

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
     - model row model_sndr (pending). The ideal-loop sweep of model/loop.py shows the SQNR part.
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
     - dac_ref .noise estimate for the model, model_sndr (pending)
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

2 Second review
===============

A second reading of the plan and the specification found four more cases. They are listed here
with what the design now does about each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan's own delay budget (ckd at 0.45 ns, retiming, driver, a 400 MHz summer) puts alpha
       near 0.33 Ts at the slow corners, well above the 0.22 Ts that the coefficients allowed.
     - serious
     - The coefficients are designed for 0.22 Ts, near the delay measured on the transistors
       (0.13, 0.18 and 0.27 Ts at fast_cold, tt and the slow corners, from the DAC current
       centroid of the settle bench plus the summer's delay). The ideal loop is swept over that
       spread. It reads 1.01 FS_q at the fast_cold pair itself, where the transistors read 0.874,
       and 0.95 for slow transistors with fast passives. The crossing runs on the transistors
       are listed as open.
     - delay_ns of the settle bench, model/loop.py sweep, dc bench at every corner; the crossing
       runs are pending
   * - S2
     - The compliance bench swept down from vcm, so a stack already out of saturation at vcm still
       read a positive margin.
     - serious
     - The sweep starts well above vcm. Compliance is the output voltage at which the unit current
       falls 1% below its saturated value, so the margin can be negative.
     - compliance bench (dac_compliance)
   * - S3
     - A self-biased dac_ref can stay off after a slow supply ramp, and the start-up bench compared
       the reference only with its own final value.
     - serious
     - dac_ref takes its amplifier bias from the bias cell (port vbtail). The start-up bench checks
       the voltage across R_ref against vrefp - vrefn, and a slow-ramp bench runs the bias and
       reference blocks alone.
     - startup bench (startup), startup_slow bench (own row dac_ref_slow_start)
   * - S4
     - The output encoder had no ports, output code, capture edge or latency, so the flow could
       leave the t inputs unconstrained.
     - major
     - Not built yet. The encoder takes t0..t6 on the rising edge of clk and gives the two's
       complement code n - 4 one cycle later. The flow constrains t0..t6 with the arrival times
       of the quantizer outputs after clk.
     - encoder and flow benches (pending)
