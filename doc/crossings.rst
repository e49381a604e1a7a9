.. ------------------------------------------------------------------------------
.. crossings.rst  block testbenches at the crossed corners
.. ------------------------------------------------------------------------------

============================
stork-delta crossed corners
============================

1 Corners
=========

The four sign-off corners move transistors and passives together. Slow devices come with the
worst-case (wcs) resistors and capacitors, and fast devices with the best-case (bcs) ones. The
specification allows any supply from 1.08 to 1.32 V and any temperature from -40 to 125 C, and
the kit's resistor and capacitor corners are independent of its device corner. The crossings
below pair them where a block loses most. Each block's shortest testbench is run once at each of
them, outside CI. The HBT corner follows the resistor corner, as in the sign-off corners.

The crossed corners are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 10 46

   * - Corner
     - Devices
     - Supply
     - Temp.
     - R, C, HBT
     - Case
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - Slow and cold, the same as the sign-off corner of that name.
   * - fast_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
     - Fast and hot at the lowest supply.
   * - slow_cold_fast_rc
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - RC 0.80 with the longest loop delay, where the ideal loop reaches 0.95 FS_q at the
       quantizer. Slow output poles meet small compensation capacitors in ota1 and ota2.
   * - fast_hot_slow_rc
     - ff
     - 1.32 V
     - 125 C
     - wcs
     - Fast devices at the highest supply against RC 1.235.

2 Runs
======

``make crossings`` runs every testbench at the four corners, four simulations at a time. It
issues these commands from the project root:

.. code-block:: sh

   signoff sim benches/dev/crossings.toml dc --corner CORNERS --at dc_fs=-0.5,0.5 -j 4
   signoff sim benches/dev/crossings.toml stability compliance startup_slow dacmatch --corner CORNERS -j 4
   signoff sim benches/dev/crossings.toml settle glitch --corner CORNERS -j 4

CORNERS stands for the four names above, separated by commas. The configuration holds no limit,
so every figure is judged here against the sign-off row that holds it. Every figure
comes from the schematic netlists with their estimated wire loads, at the nominal sample with no
mismatch, with the sign-off options (gear integration, reltol 1e-3 and trtol 10). A
whole-modulator dc run takes 390 to 540 s of one core, and each of the other testbenches takes
seconds to a few minutes.

Note that trtol 10 moves the glitch ratio. With the default trtol the same netlists read 0.081,
0.685, 0.425 and 0.400 in the order of the table below, while every settling time stays within
0.01 ns.

3 Results
=========

3.1 Blocks
----------

The block figures are given in the following table. A figure that misses its row is marked
"miss", and "none" means that no figure could be measured.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_cold_fast_rc
     - fast_hot_slow_rc
   * - stability.ota1_pm_deg
     - >= 45 deg
     - 50.5
     - 64.7 (r)
     - 51.9
     - 62.3 (r)
   * - stability.ota1_cm_pm_deg
     - >= 45 deg
     - 96.7
     - none, miss
     - 86.4
     - none, miss
   * - stability.ota2_pm_deg
     - >= 45 deg
     - 52.4
     - 63.2 (r)
     - 49.9
     - 65.4 (r)
   * - stability.ota2_cm_pm_deg
     - >= 45 deg
     - 99.5
     - none, miss
     - 88.6
     - none, miss
   * - stability.summer_pm_deg
     - >= 45 deg
     - 88.4
     - 98.7 (r)
     - 88.1
     - 100.8 (r)
   * - stability.summer_cm_pm_deg
     - >= 45 deg
     - 108.3
     - 102.1 (r)
     - 101.1
     - 104.8 (r)
   * - stability.dac_ref_pm_deg
     - >= 45 deg
     - 64.7
     - 76.0 (r)
     - 67.9
     - 72.2 (r)
   * - compliance.margin_mv
     - >= 0 mV
     - 338.7
     - 139.2
     - 325.8
     - -15.9, miss
   * - startup_slow.ref_error_pct
     - <= 2 %
     - 0.03
     - 0.32
     - 0.29
     - 0.15
   * - dacmatch.mean_unit_ua
     -
     - 6.50
     - 7.68
     - 7.90
     - 6.38
   * - dacmatch.unit_error_pct
     -
     - 0.000
     - 0.001
     - 0.000
     - 0.001
   * - settle.settle_ns
     - <= 1.1 ns
     - 1.93, miss
     - 0.81
     - 2.03, miss
     - 0.50
   * - glitch.charge_ratio
     - <= 0.333
     - 0.092
     - 0.668, miss
     - 0.370, miss
     - 0.398, miss

At fast_hot_low and fast_hot_slow_rc the common-mode loops of ota1 and ota2 have no crossing
(section 4.1), and ngspice voids a stability run whose measure fails. The figures marked (r) were
read from the return ratios that the same run recorded, with the same phase-margin script, and
no row judged them. The dacmatch figures are those of the nominal sample. Its row judges the
sigma of 30 mismatch samples, which these runs do not draw.

3.2 Whole modulator
-------------------

The dc testbench gives the following figures over 200 cycles after 44.

.. list-table::
   :header-rows: 1
   :widths: 22 10 17 17 17 17

   * - Figure
     - dc_fs
     - slow_cold
     - fast_hot_low
     - slow_cold_fast_rc
     - fast_hot_slow_rc
   * - dc.error_pct (<= 2 %FS)
     - -0.5
     - 0.57
     - 0.71
     - 0.57
     - 1.29
   * - dc.error_pct (<= 2 %FS)
     - +0.5
     - 0.71
     - 1.14
     - 0.57
     - 1.57
   * - dc.peak_fs (<= 1 FS)
     - -0.5
     - 0.760
     - 0.931
     - 1.272, miss
     - 0.660
   * - dc.peak_fs (<= 1 FS)
     - +0.5
     - 0.697
     - 1.012, miss
     - 1.154, miss
     - 0.707

At every corner and either sign the mean code is 1.1 to 3.1% smaller than the input, most at
fast_hot_slow_rc.

4 Misses
========

4.1 ota1 and ota2 common-mode feedback out of range when hot
--------------------------------------------------------------

With ff devices at 125 C the output common mode of ota1 sits at 0.78 V (1.08 V supply) and
0.97 V (1.32 V supply) instead of vcm (0.65 V), and that of ota2 at 0.71 V and 0.90 V. The CMFB
loop gain at 1 kHz is -28 dB and -6 dB at fast_hot_low and -48 dB and -46 dB at
fast_hot_slow_rc (ota1, ota2), so the phase-margin measure finds no crossing. The CMFB can only
add current at the outputs through the injectors (xm7a, xm7b). At these corners the output
stage PMOS (xm5a, xm5b) alone sources more than the NMOS sinks (xm6a, xm6b) take at vcm, and the
error amplifier drives the injector gate (cmd) to within 0.11 to 0.24 V of the supply, so the
injectors are off and the outputs rise until the stages balance. The injectors must keep a
current at every corner, for example by a larger share of the output current through the
injectors or a CMFB that also controls the sinks.

4.2 Quantizer range at slow devices with fast passives
------------------------------------------------------

At slow_cold_fast_rc the quantizer input reaches 1.272 FS at -0.5 FS and 1.154 FS at +0.5 FS,
beyond 1 FS at 6 and 4 decisions of the 200. The ideal loop reaches 0.95 FS_q at RC 0.80 with
the longest loop delay, and the transistors add to it. At this corner the peak moves between
1.00 and 1.27 FS with small changes of the wire estimates in dac_main and of the time-step
control, so the loop has no margin left there. At fast_hot_low and +0.5 FS the peak reaches
1.012 FS at one decision.

4.3 DAC settling at the slow corners
------------------------------------

settle.settle_ns reads 1.93 ns at slow_cold and 2.03 ns at slow_cold_fast_rc against 1.1 ns. It
follows the floorplan wire estimates in dac_main. At slow_cold the same testbench reads 1.07 ns
with the former 3 fF source estimates and no line estimates, 1.04 ns with every present estimate
but the 8 fF on the d, db, cp and cn lines, and 1.61 ns with every one but the 50 fF on the
source nets. The comparator drivers must be sized for the estimated line loads.

4.4 Glitch ratio at three crossings
-----------------------------------

With both arrays driven through the comparators' own drivers, glitch.charge_ratio exceeds 0.333
at fast_hot_low (0.668), slow_cold_fast_rc (0.370) and fast_hot_slow_rc (0.398). The glitch
charge with the cancellation driven grows from 0.28 fC at slow_cold to 0.80 to 2.93 fC at the
other corners, while the charge with the cancellation tied off stays between 2.2 and 7.4 fC.

4.5 Compliance at fast devices and the highest supply
-----------------------------------------------------

At fast_hot_slow_rc the unit cell needs 0.666 V at its output to keep 99% of its 6.46 uA,
15.9 mV above the 0.65 V at which the integrator holds it. The knee follows the cascode bias and
the unit current, which dac_ref sets, so the margin must be restored there or in the unit
cascode.

5 State of the runs
===================

These runs were made before the comparator drivers were resized, before dac_main was drawn and
its cancellation devices narrowed to 0.6 um, and before the last revision of ota1 and dac_ref for
DC mismatch. The settle and glitch figures above are therefore those of the schematic with its
floorplan wire estimates. The crossings were not run again on the drawn array, and the misses of
section 4 are listed as open in signoff/pending.
