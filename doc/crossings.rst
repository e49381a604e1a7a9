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

The glitch testbench is also run at the other crossings of supply and temperature with each
device corner, where the passives follow the devices as in the sign-off corners. With slow_hot,
slow_cold, fast_cold and fast_hot_low they make up all twelve combinations of 1.08 and 1.32 V,
-40 and 125 C and tt, ss and ff devices.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 10

   * - Corner
     - Devices
     - Supply
     - Temp.
     - R, C, HBT
   * - typical_cold_low
     - tt
     - 1.08 V
     - -40 C
     - typical
   * - typical_cold_high
     - tt
     - 1.32 V
     - -40 C
     - typical
   * - typical_hot_low
     - tt
     - 1.08 V
     - 125 C
     - typical
   * - typical_hot_high
     - tt
     - 1.32 V
     - 125 C
     - typical
   * - slow_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - slow_hot_high
     - ss
     - 1.32 V
     - 125 C
     - wcs
   * - fast_cold_low
     - ff
     - 1.08 V
     - -40 C
     - bcs
   * - fast_hot_high
     - ff
     - 1.32 V
     - 125 C
     - bcs

2 Runs
======

``make crossings`` builds the GDS of dac_main and runs every testbench at the four corners, three
simulations at a time. It issues these commands from the project root:

.. code-block:: sh

   signoff sim benches/dev/crossings.toml dc --corner CORNERS --at dc_fs=-0.5,0.5 -j 3
   signoff sim benches/dev/crossings.toml stability filter_ota compliance startup_slow dacmatch --corner CORNERS -j 3
   signoff sim benches/dev/crossings.toml settle --corner CORNERS -j 3
   signoff sim benches/dev/crossings.toml glitch --corner CORNERS,SUPPLY_CORNERS -j 3

CORNERS stands for the four names of the first table and SUPPLY_CORNERS for the eight of the
second, separated by commas. ``make glitch-crossings`` runs the last command alone. As in the sign-off configuration,
every testbench that holds dac_main simulates the netlist extracted from its drawn array
(capacitance only), and the other blocks are schematic netlists with their estimated wire loads.
Every run is the nominal sample with no mismatch, with the sign-off options (gear integration,
reltol 1e-3 and trtol 10). The configuration judges two rows of its own, the phase margins of the
common-mode loops of ota1 and ota2 (at least 45 deg, section 4.1), and every other figure is
judged here against the sign-off row that holds it. A whole-modulator dc run takes 9 to 13 minutes
of one core on a shared host, and each of the other testbenches takes seconds to a few minutes.

3 Results
=========

3.1 Blocks
----------

The block figures of commit 0550f07 are given in the following table (the two rows of section 4.1
were judged on commit 0cd3d72, which changes only the configuration). settle was run on commit
974bffb, the merge of the newest master with its longer ckd pulse (stork-delta design failures,
section 7.3), and glitch on commit 69c8f6c (section 4.2). Every figure comes from the
schematic amplifiers, and those of compliance, dacmatch, settle, glitch and the dac_ref loop from
the extracted dac_main. startup_slow holds dac_ref and bias alone. A figure that misses its row is
marked "miss".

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
     - 50.2
     - 65.6
     - 51.9
     - 60.7
   * - stability.ota1_cm_pm_deg
     - >= 45 deg
     - 92.9
     - 74.2
     - 83.4
     - 77.4
   * - stability.ota2_pm_deg
     - >= 45 deg
     - 52.4
     - 64.6
     - 50.3
     - 67.5
   * - stability.ota2_cm_pm_deg
     - >= 45 deg
     - 93.7
     - 79.8
     - 83.5
     - 86.9
   * - stability.summer_pm_deg
     - >= 45 deg
     - 88.5
     - 97.6
     - 88.1
     - 96.0
   * - stability.summer_cm_pm_deg
     - >= 45 deg
     - 108.4
     - 102.9
     - 101.2
     - 106.1
   * - stability.dac_ref_pm_deg
     - >= 45 deg
     - 67.8
     - 77.7
     - 70.6
     - 74.6
   * - stability.ota1_out_cm_v
     -
     - 0.631
     - 0.656
     - 0.633
     - 0.671
   * - stability.ota2_out_cm_v
     -
     - 0.640
     - 0.660
     - 0.641
     - 0.674
   * - compliance.margin_mv
     - >= 0 mV
     - 338.8
     - 139.1
     - 325.8
     - -15.9, miss
   * - startup_slow.ref_error_pct
     - <= 2 %
     - 0.08
     - 0.41
     - 0.35
     - 0.08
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
     - 0.876
     - 0.671
     - 1.134, miss
     - 0.447
   * - glitch.charge_ratio
     - <= 0.333
     - 0.204
     - 0.132
     - 0.222
     - 0.199

Before the merge, on commit 0550f07, settle read 1.124, 0.684, 1.189 and 0.448 ns in the order
of the table. The output common modes are those of
the stability testbench against a vcm of 0.65 V. The
dacmatch figures are those of the nominal sample. Its row judges the sigma of 30 mismatch
samples, which these runs do not draw.

3.2 Whole modulator
-------------------

The dc testbench of commit 0550f07 gives the following figures over 200 cycles after 44
(schematic transistors, extracted dac_main). The longer ckd pulse of the newest master landed
after these runs, and the three cases that had missed or come close were run again on the merge,
commit 974bffb, below the table.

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
     - 0.29
     - 0.57
     - 0.14
     - 1.14
   * - dc.error_pct (<= 2 %FS)
     - +0.5
     - 0.86
     - 1.29
     - 0.43
     - 1.57
   * - dc.peak_fs (<= 1 FS)
     - -0.5
     - 0.689
     - 0.913
     - 1.101, miss
     - 0.690
   * - dc.peak_fs (<= 1 FS)
     - +0.5
     - 0.690
     - 1.008, miss
     - 1.164, miss
     - 0.673

The mean code is smaller than the input at every corner and either sign, most at
fast_hot_slow_rc. On commit 974bffb the dc testbench reads the following figures.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Figure
     - dc_fs
     - fast_hot_low
     - slow_cold_fast_rc
     - decisions above 1 FS
   * - dc.error_pct, dc.peak_fs
     - -0.5
     -
     - 0.71, 1.457, miss
     - 17 of 200
   * - dc.error_pct, dc.peak_fs
     - +0.5
     - 1.43, 1.000
     - 1.00, 1.007, miss
     - 0 and 1 of 200

The other five cases were not run again on the merge.

4 Mended at the crossings
=========================

4.1 ota1 and ota2 common-mode feedback when hot
-----------------------------------------------

With ff devices at 125 C, the common-mode loops of ota1 and ota2 lost their crossing, and the
outputs rested 0.04 to 0.21 V above vcm with the CMFB injectors off (stork-delta design
failures, section 8.1). Part of each output sink now follows the output PMOS through a replica,
so that the injectors carry 38 to 155 uA at the hot crossings. The outputs rest within 24 mV of
vcm at the eight corners and every common-mode margin is at least 67 deg. The case is kept as the
configuration's rows ota1_cm_stability_crossed and ota2_cm_stability_crossed, met at the four
crossings with 74.2 and 79.8 deg at worst (fast_hot_low).

At the sign-off corners the stability testbench of commit 0550f07
(``signoff sim signoff/stork_delta.toml stability --corner tt,slow_hot,slow_cold,fast_cold -j 3``,
schematic amplifiers) gives the following figures.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Before
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - ota1_pm_deg
     - 51.8 to 59.9
     - 56.6
     - 59.9
     - 50.2
     - 54.6
   * - ota1_cm_pm_deg
     - 64.5 to 100.0
     - 73.2
     - 77.0
     - 92.9
     - 67.2
   * - ota2_pm_deg
     - 52.4 to 60.4
     - 59.2
     - 61.7
     - 52.4
     - 56.8
   * - ota2_cm_pm_deg
     - 69.8 to 99.3
     - 78.4
     - 80.1
     - 93.7
     - 73.4
   * - ota1_out_cm_v
     - 0.623 to 0.646
     - 0.642
     - 0.637
     - 0.631
     - 0.643
   * - ota2_out_cm_v
     - 0.633 to 0.656
     - 0.649
     - 0.644
     - 0.640
     - 0.651

The "Before" column gives the range over the same four corners on commit 31c8b5d. ota1 loses
1.6 deg of differential margin at slow_cold, where its sinks now carry less.

The filter amplifier testbench gives the open-loop figures of both amplifiers (schematic) in the
following table, as "before, after" for commits 31c8b5d and 0550f07. The sign-off corners come
from benches/dev/blocks.toml and the hot crossings from the crossings configuration. The span is
the output range over which the incremental gain stays within 10%.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot_low
     - fast_hot_slow_rc
   * - ota1 dc gain (dB)
     - 54.4, 54.5
     - 46.9, 47.2
     - 51.4, 52.3
     - 64.0, 64.1
     - 48.2, 48.2
     - 55.2, 55.4
   * - ota2 dc gain (dB)
     - 54.5, 54.6
     - 47.2, 47.5
     - 51.4, 52.3
     - 62.5, 62.4
     - 48.2, 48.1
     - 55.7, 56.0
   * - ota1 unity gain (GHz)
     - 1.67, 1.71
     - 1.19, 1.22
     - 1.33, 1.36
     - 2.15, 2.20
     - 1.58, 1.63
     - 1.69, 1.80
   * - ota2 unity gain (GHz)
     - 1.03, 1.09
     - 0.69, 0.73
     - 0.88, 0.94
     - 1.39, 1.48
     - 0.93, 0.98
     - 0.95, 1.06
   * - ota1 span (V)
     - 0.978, 0.978
     - 0.691, 0.690
     - 0.759, 0.759
     - 1.207, 1.207
     - 0.697, 0.697
     - 1.126, 1.112
   * - ota2 span (V)
     - 0.965, 0.965
     - 0.678, 0.678
     - 0.739, 0.743
     - 1.205, 1.203
     - 0.682, 0.679
     - 1.118, 1.105

The dc gain and the unity-gain frequency are the same or higher at every corner but for ota2 at
fast_cold and fast_hot_low (0.1 dB less). The span is the same within 4 mV but at
fast_hot_slow_rc, where it is 13 to 14 mV smaller now that the outputs no longer rest 0.14 to
0.16 V high. The tone testbench at tt reads 56.2 dB (63.3 dB before) and the model bench 58.2 dB at
slow_hot (58.1 dB before). Both are discussed in the design failures, section 8.1.

4.2 Glitch ratio at every crossing of supply and temperature
------------------------------------------------------------

Both arrays are read against one ideal step a code change, at the crossing of d and db of the
switching units. With the cancellation devices at half the switch width the glitch ratio meets
one third at the sign-off corners and at every corner of both tables above. The last column gives
the driven charge over the tied-off charge on the full-scale rise, with its sign: the array is
undercancelled (positive) at 1.08 V and -40 C and overcancelled (negative) at 1.32 V or 125 C
(glitch testbench, extracted dac_main, commit 69c8f6c; the first four rows are the sign-off
corners).

.. list-table::
   :header-rows: 1
   :widths: 30 20 30

   * - Corner
     - Ratio, worst step
     - Full-scale rise, driven over tied off
   * - tt
     - 0.072
     - -0.073
   * - slow_hot
     - 0.046
     - -0.046
   * - slow_cold
     - 0.204
     - +0.172
   * - fast_cold
     - 0.221
     - -0.230
   * - fast_hot_low
     - 0.132
     - -0.132
   * - slow_cold_fast_rc
     - 0.222
     - +0.193
   * - fast_hot_slow_rc
     - 0.199
     - -0.204
   * - typical_cold_low
     - 0.083
     - +0.060
   * - typical_cold_high
     - 0.201
     - -0.210
   * - typical_hot_low
     - 0.093
     - -0.094
   * - typical_hot_high
     - 0.244
     - -0.254
   * - slow_cold_high
     - 0.135
     - -0.140
   * - slow_hot_high
     - 0.238
     - -0.249
   * - fast_cold_low
     - 0.029
     - +0.016
   * - fast_hot_high
     - 0.213
     - -0.218

5 Misses
========

5.1 Quantizer range at slow devices with fast passives
------------------------------------------------------

With the longer ckd pulse (commit 974bffb) the quantizer input at slow_cold_fast_rc reaches
1.457 FS at -0.5 FS, beyond 1 FS at 17 decisions of the 200, and 1.007 FS at +0.5 FS at one
decision. Before the merge (commit 0550f07) it read 1.101 and 1.164 FS at 4 decisions at either
sign. The ideal loop reaches 0.95 FS_q at RC 0.80 with the longest loop delay, and the
transistors add to it. On the earlier design the peak moved between 1.00 and 1.27 FS with small
changes of the wire estimates in dac_main and of the time-step control, so the loop has no margin
left there. At fast_hot_low and +0.5 FS the peak reads 1.000 FS on the merge (1.008 FS at one
decision before it).

5.2 DAC settling at slow devices with fast passives
----------------------------------------------------

On the extracted array with the longer ckd pulse, settle.settle_ns read 1.134 ns at
slow_cold_fast_rc against 1.1 ns, while slow_cold met the row with 0.876 ns. Before the merge
the two corners read 1.189 and 1.124 ns. Since dac_ref drives vbn from its amplifier and holds
vbc with 2.4 pF, the testbench reads 0.991 ns at slow_cold_fast_rc and 0.873 ns at slow_cold, so
the row is met there now.

5.3 Compliance at fast devices and the highest supply
-----------------------------------------------------

At fast_hot_slow_rc the unit cell needs 0.666 V at its output to keep 99% of its 6.45 uA,
15.9 mV above the 0.65 V at which the integrator holds it. With the new dac_ref the margin reads
-17.6 mV. The knee follows the cascode bias and
the unit current, which dac_ref sets, so the margin must be restored there or in the unit
cascode.

5.4 DAC current after power-up when hot
---------------------------------------

The dac_start testbench reads the main DAC current within 1% of its final value 1404 ns after the
start of a 100 ns ramp at fast_hot_low and 1378 ns at fast_hot_slow_rc, against the 1000 ns of the
start-up row, and 677 and 535 ns at slow_cold and slow_cold_fast_rc. At 125 C the gm of the
dac_ref amplifier's pair is low and the unit sources sit below saturation, so the loop crosses at
0.26 to 0.40 MHz (stork-delta design failures, section 9.1).

6 State of the runs
===================

The figures of sections 3 and 4 come from commit 0550f07, on the comparator drivers as resized
and with the drawn dac_main extracted, but for those that name commit 974bffb, which adds the
longer ckd pulse of the newest master. The misses of section 5 are listed as open in
signoff/pending. The figures that name the new dac_ref come from `signoff sim` of
benches/dev/crossings.toml on commit 2c378a2, with the dc and whole-modulator
testbenches not rerun. The glitch figures come from the glitch testbench at all sixteen corners
on commit 69c8f6c, with the cancellation devices at half the switch width.
