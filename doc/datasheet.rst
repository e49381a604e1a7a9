.. ------------------------------------------------------------------------------
.. datasheet.rst  product datasheet of stork-delta
.. ------------------------------------------------------------------------------

=====================================================================
stork-delta: second-order continuous-time delta-sigma modulator
=====================================================================

1 Description
=============

stork-delta is a second-order continuous-time delta-sigma modulator for the baseband channel of
an automotive FMCW radar receiver, on IHP SG13G2 with sg13_lv devices only. It converts 10 MHz of
signal bandwidth at a 320 MHz clock (OSR 16) with a 3-bit flash quantizer, from a 1.2 V supply
over -40 to 125 C. The loop filter is a feed-forward pair of active-RC integrators with a
resonator, and a single-stage summing amplifier takes a fast-path DAC that compensates the excess
loop delay. The main feedback DAC cancels the glitch of every switch pair with a cross-coupled
pair driven by the opposite data phase, so that the feedback charge per clock does not depend on
the code. Its unit array is drawn common-centroid and simulated extracted in the loop. An output
encoder in synthesizable SystemVerilog turns the thermometer decisions into a 3-bit two's
complement code.

.. code-block:: text

               +------------------------- R_b (unity feed-in) ------------------------+
   vinp/vinn --+-- R_in --+-[ INT1 ota1, C1 ]- x1 -+- R_12 -[ INT2 ota2, C2 ]- x2 -+    |
               |          |                        |                              |    v
               |          +<---- R_g (resonator) ---------------------------------+ [ SUMMER ]
               |          ^                        +------------ R_c1 --------------->| <- R_c2
               |     main DAC x7                                  fast DAC x7 ------->|
               |          ^                                                           v
               |          |  d, db (retimed by ckd)             [ QUANTIZER ] 7 comparators
               |          +----------------------------------------------+--> t0..t6 --> encoder --> code, valid

Every figure in this datasheet names the run that made it and whether it comes from the Python
model, the schematic netlists or the extracted layout of dac_main. Unless a row says otherwise,
the figures come from one sign-off run of the modulator configuration (section 10).

2 Pins
======

The analog macro has the following pins. The clock, the supply, the references and the bias
current come from the application.

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Type
     - Function
   * - vinp, vinn
     - analog in
     - differential input, 0.5 V peak differential at full scale, common mode vcm
   * - clk
     - digital in
     - conversion clock, 320 MHz, rail to rail
   * - vrefp, vrefn
     - reference
     - quantizer and DAC references, 0.75 V and 0.55 V; vrefp sources 42.4 uA (37.9 to 47.4 uA
       over the corners: R_ref and the ladder), vrefn sinks 14.2 uA (12.7 to 15.8 uA: the ladder)
   * - vcm
     - reference
     - common mode of every virtual ground and amplifier output, 0.65 V; DC current below 0.1 nA
   * - ibias
     - bias
     - 20 uA into the pin from vdd
   * - t0 .. t6
     - digital out
     - thermometer decisions of the seven comparators
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

The DC currents are those of the operating point of the dc testbench at tt and over the four
sign-off corners (section 10). Every whole-modulator figure assumes sources of 10 Ohm on vrefp,
vrefn and vcm and of 100 Ohm on vinp, vinn and clk. The DAC full scale follows vrefp - vrefn at
the pins, so a source resistance R shrinks the span by about (42.4 uA + 14.2 uA) R: 0.57 mV, or
0.28%, at 10 Ohm.

The output encoder has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - conversion clock, the same as the macro's clk pin
   * - rst_n
     - in
     - asynchronous reset, active low, released synchronously inside
   * - t[6:0]
     - in
     - thermometer decisions from t0 .. t6
   * - code[2:0]
     - out
     - n - 4 in two's complement, n the number of ones in t; the analog value is (2 code + 1)/7
       of full scale
   * - valid
     - out
     - high while code holds a captured decision

3 Operating conditions
======================

The modulator is specified over the following conditions. The sign-off corners combine them as
tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 125 C, slow passives), slow_cold (ss, 1.08 V, -40 C, slow
passives) and fast_cold (ff, 1.32 V, -40 C, fast passives).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency
     -
     - 320
     -
     - MHz
   * - Signal bandwidth
     -
     - 10
     -
     - MHz
   * - vrefp - vrefn
     -
     - 0.2
     -
     - V
   * - Bias current into ibias
     -
     - 20
     -
     - uA

4 Electrical characteristics
============================

The following table gives the characteristics over the four sign-off corners. Each row names
its testbench, and every whole-modulator figure is simulated with the transistors as schematic
netlists with estimated wire loads and dac_main as its extracted netlist. A limit in brackets is
the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 20 8 8 8 8 26

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Testbench, netlist
   * - In-band SNDR, 10 MHz
     - -6 dBFS at 2.5 MHz, 256 cycles after 44, tt
     -
     - 56.0
     -
     - dB
     - tone (at least 40), extracted dac_main
   * - In-band SNDR, same record
     - slow_hot, slow_cold, fast_cold
     - 54.2
     -
     - 59.7
     - dB
     - swing (project row tone_corners, at least 50), extracted dac_main
   * - Total power
     - tt, 1.2 V, 27 C, during the tone record
     -
     - 7.63
     -
     - mW
     - tone (at most 12), extracted dac_main
   * - Mean code error
     - DC input of +-0.5 FS, 200 cycles after 44
     - 0.29
     -
     - 0.71
     - %FS
     - dc (at most 2), worst at tt (-0.5 FS) and fast_cold
   * - Peak quantizer input
     - same records, at the decision instants
     - 0.66
     -
     - 0.88
     - FS_q
     - dc (at most 1), worst at fast_cold and +0.5 FS
   * - Start-up time
     - input at vcm, 100 ns ramp of supply, references and ibias, from its start; amplifier
       common modes, main DAC current read at its replica, conversion
     - 757
     -
     - 847
     - ns
     - startup (at most 1000), worst at slow_hot
   * - Main DAC current within 1% after power-up
     - full-scale code, outputs at vcm, 100 ns ramp, from its start
     - 563
     -
     - 713
     - ns
     - dac_start (project row, at most 1000), extracted dac_main
   * - Fast DAC current within 1% after power-up
     - same testbench
     - 593
     -
     - 703
     - ns
     - dac_start
   * - Static DC error sigma
     - +0.5 FS and -0.5 FS, 30 seeds at tt
     -
     -
     - 0.25
     - %FS
     - dcerror (project rows, at most 0.333), schematic
   * - Glitch charge ratio
     - worst code step, cancellation driven over tied off; charge against an ideal step at the
       crossing of d and db, the same instant for the driven and the tied-off array
     - 0.046
     - 0.072
     - 0.221
     -
     - glitch (at most 1/3), extracted dac_main
   * - DAC settling to 1%
     - full-scale step, from the clk edge
     - 0.41
     - 0.65
     - 0.99
     - ns
     - settle (at most 1.1), extracted dac_main
   * - DAC unit-current sigma
     - 30 seeds at tt, untrimmed
     -
     - 0.125
     -
     - %
     - dacmatch (at most 0.25), extracted dac_main
   * - Compliance margin of the unit cell
     - slow_cold, 1.08 V, -40 C
     -
     - 335
     -
     - mV
     - compliance (at least 0), extracted dac_main
   * - Phase margin, differential loops
     - ota1, ota2, summer
     - 50.2
     -
     - 94.7
     - deg
     - stability (at least 45), worst ota1 at slow_cold
   * - Phase margin, common-mode loops
     - ota1, ota2, summer
     - 67.2
     -
     - 108.6
     - deg
     - stability (at least 45), worst ota1 at fast_cold
   * - Phase margin, DAC reference loop
     -
     - 57.6
     -
     - 72.1
     - deg
     - stability (at least 45), worst at slow_cold
   * - Reference error after a 1 ms supply ramp
     - dac_ref and bias alone
     -
     -
     - 0.086
     - %
     - startup_slow (project row, at most 2)
   * - Input-referred noise, 10 MHz
     - integrator 1 with R_in, DACs and references
     - 132
     -
     - 176
     - uV rms
     - model, .noise estimate (budget 131)
   * - Model peak SNDR, 10 MHz
     - each corner's block parameters, 16384 samples
     - 57.1
     - 60.5
     - 62.1
     - dB
     - model (at least 58 at slow_hot, missed; stretch 62)
   * - Model IM3
     - two tones near 4 MHz at -7 dBFS each
     - 68.8
     - 73.6
     - 77.4
     - dBc
     - model (stretch, at least 65)

The output spectrum of the tone record at tt is shown in section 8 beside the model's closed loop on
the same input. The noise of a clocked circuit cannot be simulated in ngspice's transient, whose
devices are silent, so every noise figure here is an estimate from .noise at a static code.

5 Model and its parameters
==========================

The Python model in model/ steps the continuous loop once a clock period by an exact
discretization. It takes the finite DC gain and unity-gain frequency of each OTA, the RC products,
the summer's gain and bandwidth, the loop delay alpha as the split of each DAC pulse, the DAC full
scale against V_FS/R_in, ota1's offset, seven comparator thresholds, seven unit currents, 0.5 ps rms
of clock jitter as a charge error at each DAC edge, and the input noise from .noise as seeded white
noise (an estimate). Its parameters come from block simulations that the model testbench runs at
the same corner. The thresholds, unit currents, DAC full scale and offset are one mismatch draw at
a fixed seed, and the other simulations are nominal. The following table gives the parameters of
the sign-off run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - ota1 DC gain (V/V)
     - 550
     - 241
     - 435
     - 1639
   * - ota1 unity-gain frequency (GHz)
     - 1.54
     - 1.10
     - 1.22
     - 2.00
   * - ota2 DC gain (V/V)
     - 536
     - 246
     - 431
     - 1294
   * - ota2 unity-gain frequency (GHz)
     - 1.11
     - 0.74
     - 0.94
     - 1.51
   * - R_in C1 (ns)
     - 2.656
     - 3.280
     - 3.198
     - 2.135
   * - R_12 C2 (ns)
     - 4.713
     - 5.821
     - 5.653
     - 3.785
   * - Summer gain over its design ratio
     - 0.991
     - 0.942
     - 1.029
     - 1.021
   * - Summer bandwidth (MHz)
     - 603
     - 540
     - 599
     - 663
   * - Loop delay alpha (Ts)
     - 0.142
     - 0.228
     - 0.239
     - 0.092
   * - DAC full scale over V_FS/R_in
     - 0.991
     - 0.987
     - 0.989
     - 0.992
   * - ota1 input offset (uV)
     - 254
     - 149
     - 335
     - 366
   * - Comparator 7 threshold (FS_q, ideal 0.857)
     - 0.901
     - 0.881
     - 0.868
     - 0.951
   * - Comparator 1 threshold (FS_q, ideal -0.857)
     - -0.833
     - -0.843
     - -0.796
     - -0.826
   * - Unit currents, largest deviation (%)
     - 0.19
     - 0.32
     - 0.24
     - 0.23
   * - Noise density (nV/sqrt(Hz), estimate)
     - 48.0
     - 55.6
     - 47.3
     - 41.8
   * - Peak SNDR (dB)
     - 60.5
     - 57.1
     - 58.9
     - 62.1
   * - IM3 (dBc)
     - 73.6
     - 68.8
     - 77.4
     - 69.8

On the transistor tone records the model, run closed loop on the same input, reads 58.0, 53.4,
60.1 and 60.2 dB against the transistors' 56.0, 54.2, 57.9 and 59.7 dB at tt, slow_hot, slow_cold
and fast_cold (swing testbench). The peak swing of each integrator over the 256 judged cycles is
compared in the following table. The row allows 10%, and four of the eight comparisons miss it
(section 9).

.. list-table::
   :header-rows: 1

   * - Corner
     - x1 transistors (V)
     - x1 model (V)
     - Error (%)
     - x2 transistors (V)
     - x2 model (V)
     - Error (%)
   * - tt
     - 0.163
     - 0.152
     - 6.9
     - 0.118
     - 0.125
     - 5.3
   * - slow_hot
     - 0.148
     - 0.103
     - 30.2
     - 0.142
     - 0.123
     - 13.5
   * - slow_cold
     - 0.137
     - 0.133
     - 2.9
     - 0.118
     - 0.118
     - 0.3
   * - fast_cold
     - 0.223
     - 0.191
     - 14.3
     - 0.159
     - 0.141
     - 11.1

6 Digital output timing
=======================

The encoder captures t on the rising clk edge that follows the decision and presents code one
period later, so code and valid change two periods after the sampling edge. The ones of t are
counted, so a single bubble costs one LSB. Reset clears both register stages, and valid rises
with the first code that comes from a captured t.

The thermometer outputs arrive at the t pins after the rising clk edge as given in the following
table, each pin loaded by 3 fF of encoder input and 10 fF of wire (make tarrival on commit
021ef72, schematic quantizer, the four sign-off corners).

.. list-table::
   :header-rows: 1

   * - Corner
     - Earliest (ns)
     - Latest (ns)
     - Slowest 20-80% (ns)
   * - tt
     - 0.551
     - 0.561
     - 0.069
   * - slow_hot
     - 0.881
     - 0.887
     - 0.114
   * - slow_cold
     - 0.885
     - 0.924
     - 0.106
   * - fast_cold
     - 0.371
     - 0.375
     - 0.047

The encoder is placed and routed by the kit's stock OpenROAD flow (flow/run_flow.sh) with the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 5% derate, input delays of
0.370 ns (min) and 0.925 ns (max) on t and an output delay of 0.5 ns on code and valid. The
results of the sign-off run are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, worst of slow and fast
     - 1.134 ns (slow)
     - at least 0
   * - Hold slack, worst of slow and fast
     - 0.124 ns (fast)
     - at least 0
   * - Routing, DRC and antenna violations
     - 0
     - 0
   * - Cells after synthesis
     - 42 (989 um^2)
     -
   * - Testbench failures against the model's vectors
     - 0
     - 0
   * - Unknown output bits after reset, Icarus
     - 0
     - 0

The testbench drives 1024 cycles of decisions from the loop model, with 24 missing and 26 stray
bubbles, and compares code and valid from the first valid cycle on. A planted slip that leaves
t[6] out of the count is caught by it.


7 Drawn main DAC
================

The main DAC array is drawn by layout/dac_main.py (gdstk) and measures 358.32 x 56.80 um. The 28
source parts (W 4 um, L 36 um, four a unit) sit on a grid of 4 rows by 7 columns inside a ring of
26 dummy parts. Rows 0 and 3 hold the units in the order 0 to 6 and rows 1 and 2 in the order 6 to
0, so that every unit has its centroid at the centre of the grid. A substrate tie runs under every
row and a tie ring surrounds the array. The cascode, switch and cancellation cells of the seven
units sit at a pitch of 5.5 um under the centre of the array. Their d and cp lines and their db and
cn lines are drawn as mirror images, and outp and outn are two equal Metal2 buses, each with a vss
shield on its far side, so that the cascode bias line vbc couples to neither.

The extracted netlist (Magic, capacitance only) gives the following loads on the nets that set the
DAC's timing and symmetry.

.. list-table::
   :header-rows: 1

   * - Net
     - Capacitance (fF)
   * - outp, outn to vss
     - 9.89, 9.90
   * - outp to outn
     - 3.26
   * - vbc to outp, outn
     - 0.012, 0.022
   * - d, db lines (each)
     - 0.54
   * - cp, cn lines (each)
     - 0.51 to 0.52
   * - unit source nets src0 .. src6
     - 34.0, 26.6, 18.8, 9.5, 18.5, 26.2, 33.9
   * - vbn (gates of all 28 source parts)
     - 645

The drawn array is signed off on its own (signoff/dac_main.toml, kind analog): zero DRC errors in
the kit's KLayout deck, an LVS match in Magic and netgen, and the glitch row on the extracted array
at every corner. A planted slip, a cancellation gate strapped to its own switch's phase, is caught
by LVS.

.. image:: dac_main_layout.png
   :alt: Centre of the drawn dac_main array with the unit cells


8 Typical curves
================

The curves below come from the sign-off run and are drawn by `make plots` from its run folders.
The output spectrum at tt shows the transistors with the extracted dac_main and the model on the
same input.

.. image:: spectrum_tone.png
   :alt: Output spectrum of the tone record, transistors and model

The model's SNDR against input level uses each corner's own block parameters.

.. image:: model_sweep.png
   :alt: Model SNDR against input level at the four corners

The extracted DAC's current after the clk edge on a full-scale step is shown at every corner.

.. image:: dac_settling.png
   :alt: Settling of the extracted DAC at the four corners

The glitch testbench drives two copies of the extracted array through the comparators' own
drivers, one with its cancellation pairs driven and one with them tied off, shown at fast_cold,
the worst corner. The dotted lines mark the crossing of d and db of the switching units, where
both arrays' ideal steps lie.

Over the twelve combinations of supply (1.08 and 1.32 V), temperature (-40 and 125 C) and
devices (tt, ss and ff), and two crossings of slow or fast devices with the opposite passives,
the ratio reads 0.029 to 0.244, worst with tt devices at 1.32 V and 125 C (glitch testbench at
the sign-off corners and by make glitch-crossings, on commit 69c8f6c, extracted dac_main).

.. image:: dac_glitch.png
   :alt: Output current of the extracted array with the cancellation driven and tied off

9 Open items
============

Every row and part that is not met is listed in signoff/pending with its reason, and CI prints
the list. The binding rows that are open are the following.

.. list-table::
   :header-rows: 1

   * - Row
     - Result
     - Limit
     - Status
   * - model_sndr
     - 57.1 dB at slow_hot
     - at least 58 dB
     - the comparator offset, 9.6 mV sigma at slow_hot over 12 mismatch seeds, costs 2.3 dB;
       larger input pairs were tried three ways and not kept (stork-delta design failures,
       section 7.5). The planted fault aimed at this row is open with it.
   * - model_swing1
     - 30.2% at slow_hot
     - at most 10%
     - the peaks of one 256-cycle record; over five input phases at slow_hot the figure reads
       2.4 to 30.2%, and 2.9 to 17.4% with the cancellation devices at 0.6 of the switch width
   * - model_swing2
     - 13.5% at slow_hot
     - at most 10%
     - the model's own peak moves by about 9% with the jitter seed, and the figure moved by 10%
       or more with changes outside integrator 2; causes tried and ruled out

The crossed corners of slow devices with fast passives and of fast devices hot at the highest
supply miss the quantizer range and the compliance margin, and at 125 C with
fast devices or fast passives the main DAC current needs up to 1.40 us after power-up, as listed
in signoff/pending. The input noise is over its budget of 131 uV rms. No fix has been kept for
these yet.

10 Runs
=======

Every figure of sections 2 and 4 to 8 comes from one run of the project's CI in a fresh clone of
commit 05f99ab on 2026-12-22, which ran `signoff run` on signoff/stork_delta.toml (verdict SIGNOFF
OPEN, 26 of 29 rows met, every failure on the pending list, two of three planted faults caught and
the third listed as open) and on signoff/dac_main.toml (SIGNOFF PASS), but for the figures that
name another run. The arrival times of t come
from `make tarrival` on commit 021ef72, whose comparator, ladder, bias and clock tree are those of
the CI run. The model figures are from the Python model on the block parameters of that run, the
whole-modulator figures from the schematic netlists with estimated wire loads, and every figure of
a testbench that holds dac_main from its extracted netlist.
