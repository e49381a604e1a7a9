.. ------------------------------------------------------------------------------
.. failures.rst  design failures and their fixes
.. ------------------------------------------------------------------------------

===========================
stork-delta design failures
===========================

Each entry records a failure met while designing, its cause and its fix.

1 Loop and coefficients
=======================

1.1 Loop delay far above the planned alpha
------------------------------------------

The plan designed the loop for alpha = 0.17 Ts. Its own delay budget (ckd at 0.45 ns, retiming,
driver and the summer's group delay) gives 0.25 to 0.33 Ts. The ideal loop of model/loop.py,
designed at 0.17 Ts and run at 0.30 Ts with RC 0.80, reaches 1.03 FS_q at the quantizer for a
0.5 FS DC input, and with 0.40 Ts and RC 0.80 its poles reach 0.997 and it overloads.
The cause is a fast path k0 sized for a shorter delay. The fix is to derive a1, a2 and k0 for the
delay that the transistors have, which model/loop.py does for any alpha, and to set R_F from k0
at a fixed fast unit current. The loop is now designed for 0.22 Ts, close to the 0.18 Ts measured
at tt.

1.2 Summer gain 20% low
-----------------------

The single-stage summer has a loop gain of only 4.3 to 6.5 with its input resistors, so its
closed-loop gain came out 18 to 24% below R_F/R_c1 (stability and filter_ota testbenches). That
scales a1, a2, b0 and k0 together, as a lower quantizer gain would. R_F is now drawn 1/0.784 times
larger than the coefficient asks (4.21 kOhm for an effective 3.30 kOhm at 0.22 Ts), which leaves
the gain within -5.8 to +2.9% over the corners (filter_ota testbench, schematic).

2 Testbenches
=============

2.1 Trapezoidal ringing at the DAC output
-----------------------------------------

With the default trapezoidal integration and reltol 1e-3 the settle testbench showed a ringing of
3 uA at about 5 GHz on the DAC current, which lasted until the next clock edge and read as a
settling time of 1.54 ns at tt. Gear integration removes it, and the same run settles in 0.84 ns.
Every testbench now runs with method=gear.

2.2 Operating point with both switches of every unit off
--------------------------------------------------------

The operating point left d and db of every comparator at the same level, so no unit conducted.
At the first decision the unit source nodes jumped, their gate-drain charge kicked the 40 pF bias
line, and the DAC current came out twice too large and took over 100 ns to recover (settle
testbench). The testbenches now set the retiming nodes md and mb of every comparator with
.ic, so that each unit starts with one switch on. A .nodeset was not enough, because the
operating point then settled back to the symmetric state.

2.3 Whole-modulator run time
----------------------------

The first tone run took 63 minutes of CPU for 300 clock cycles, far over the 8 minutes budgeted.
Device evaluation took 86% of it, and the seven comparators held 581 of the 800 transistors.
The time step was also capped at 20 ps. A cap of 100 ps with reltol 1e-3 brought the run to
18 minutes. The comparator was then rebuilt with 47 transistors (section 3.1).

2.4 Shorter settling of the dc record
-------------------------------------

To save CPU time the dc record was cut from 44 to 24 settling cycles, because the 200-cycle means
of the previous sign-off run moved by at most two codes when their window started at cycle 24. In
the next sign-off run the quantizer peak at fast_cold and +0.5 FS read 0.990 FS, set by cycle 24
alone (0.865 FS from cycle 25 on), so the start-up transient was still in the window. The record
settles for 44 cycles again.

3 Quantizer
===========

3.1 Comparator too slow at the slow corners
-------------------------------------------

The first comparator (resistor-loaded preamplifier, StrongARM latch, set-reset latch and
master-slave retiming flops, 83 transistors) gave clk-to-d of 0.72 ns at tt and 1.14 ns at
slow_cold and slow_hot (quant_comparator testbench). At ss, 1.08 V and -40 C the StrongARM stacks
two thresholds under the supply and regenerates with a time constant near 100 ps, and the flops
added their setup margin. That left no room for the DAC within the 1.1 ns of the settling row, and
put the loop delay near 0.43 Ts at the slow corners. The latch is now a double-tail latch, the
set-reset latch is gone, and one clocked inverter a side, transparent during a short ckd pulse,
retimes the decision. clk-to-d is 0.48 ns at tt and 0.77 ns at the slow corners.

3.2 Clock feedthrough at the end of the ckd pulse
-------------------------------------------------

With a ckd pulse of 0.54 ns at the slow corners, the falling edge of ckd coupled into the hold
nodes md and mb about 1.08 ns after clk and moved the DAC current by 3 to 4%. The current then
left its 1% band after the time that the settling row allows (1.15 and 1.25 ns at slow_cold and
slow_hot, settle testbench). Moving the clocked devices to the rails made slow_cold worse
(2.3 ns), so that change was dropped. The pulse-width stages were shortened from L 0.3 um to
L 0.16 um, which ends the pulse earlier, and the settle testbench now reads 1.03 and 1.06 ns at the
slow corners.

3.3 Slow tail of the DAC switch node
------------------------------------

After the switching spike the DAC current approached its final value with a time constant near
0.1 ns at slow_hot, set by the switch pair's common source node and the gm of a 7 uA switch of
W 2 um and L 0.3 um. The main DAC switches are now W 1 um and L 0.13 um with cancellation devices of
half that width. Compliance still has 338 mV of margin at slow_cold and the glitch ratio is 0.25
at slow_hot (compliance and glitch testbenches, schematic).

4 DC accuracy
=============

4.1 DAC full scale off V_FS/R_in by up to 2.75%
-----------------------------------------------

A static testbench of integrator 1 (dcerror: its own input network, ota1 with a resistive DC
feedback, dac_ref and dac_main at codes 0 to 7) put the DAC full scale 0.59% above V_FS/R_in at
tt, 1.6% above at slow_cold and 2.75% below at slow_hot, which alone is 1.4 %FS of error at
+0.5 FS (schematic, no mismatch). Three causes were found. R_ref was drawn 13.2 um long, which
gives 3.46 kOhm once its contact heads are counted, so the reference current was 1.15% high. The
PMOS mirror leg xpref worked at 0.33 V of vsd and the leg xpbn that feeds the array diode at
about 0.53 V, which at 1.08 V and 125 C made a ratio error of a few percent. The dac_ref
amplifier had a systematic offset, because the vds of its mirror load differed by 40 mV. R_ref is
now 13.35 um long, two R_ref segments in xpbn's drain bring its vsd near that of xpref, and the
amplifier's load runs at the current density of the mirror. The static full-scale error was then
-0.15, 0.21, -1.71 and -0.09% at tt, slow_cold, slow_hot and fast_cold (dcerror testbench,
schematic). With R_ref at W 4 um (section 4.3) it read 0.07, 0.06, -0.41 and 0.26% (dcerror
testbench, extracted dac_main). Sections 4.6 and 4.7 explain why the whole loop reads more.

4.2 dac_ref amplifier in triode at slow_hot
-------------------------------------------

The first attempt at a lower offset took the amplifier's pair to W 20 um and L 5 um. At ss,
1.08 V and 125 C that pair works deep in weak inversion with only 0.27 V of vgs, so its drains
sat 0.11 to 0.15 V above the tail and the amplifier lost its gain. The voltage across R_ref came
out 8 mV low and the DAC full scale 6% low. The pair is now W 10 um and L 10 um, which keeps the
same area and lifts vgs to about 0.38 V, so the drains sit 0.2 V above the tail at slow_hot.

4.3 Mismatch part of the DC error over budget
---------------------------------------------

The DC error is budgeted as 1 %FS of systematic error over the corners and 1 %FS for three sigma
of mismatch at typical, which allows a sigma of 0.333 %FS. With 30 mismatch seeds at tt the
dcerror testbench read a sigma of 0.82 %FS at +0.5 FS before the fixes of section 4.1, and
0.79 %FS after them. The parts were an
ota1 input offset of 1.8 mV sigma (0.36 %FS), a DAC full-scale sigma of 0.69% (0.35 %FS at
0.5 FS) and the common-mode return sources. The kit draws a width error of 4 nm and a length
error of 2 nm for each instance, which do not shrink with gate area and are shared by all m
copies of an instance. They dominate in devices of W 2 um with m and in ota1's loads of
L 0.25 um. The mirror legs and common-mode returns of dac_ref are now multi-finger devices of
L 4 and 6 um, R_ref is W 4 um, the dac_ref amplifier has a pair of W 40 um and L 10 um on a
60 uA tail, and ota1 has a pair of W 80 um and L 0.56 um with loads of L 0.5 um. The sigma is now
0.26 %FS at +0.5 FS and 0.29 %FS at -0.5 FS (dcerror testbench, 30 seeds at tt, schematic). The
larger ota1 pair lowers the crossover of the integrator 1 loop by 22 to 29%.

4.4 DAC unit sources against a diode at full vds
------------------------------------------------

The unit sources sit at 0.30 to 0.32 V behind their cascodes, while the reference diode xdbn had
its drain on its gate at about 0.48 V. The unit current came out 1.7% (tt) to 4.6% (slow_hot)
below a quarter of the diode current. xdbn now closes its loop through a cascode replica (xcbn),
so its drain sits where the unit sources sit, and the units match it within 0.3%.

4.5 Offset counted twice in the static testbench
------------------------------------------------

The dcerror testbench closes ota1 with 20 kOhm resistors in place of C1. Its first measurement
balanced the code where x1 crossed zero, which left the current of the ota1 offset in those
resistors and weighed every mV of offset as 0.3 %FS instead of the 0.2 %FS that R_in gives in
the modulator. The measurement now balances where the resistor current x1 + vg1 crosses zero.

4.6 Slow recovery of the DAC bias line
--------------------------------------

The dc testbench read 1.43 %FS at slow_hot and +0.5 FS and 0.43 %FS at -0.5 FS, while the
dcerror testbench put the static error at +0.5 FS at 0.20 %FS (signoff sim of both testbenches at
slow_hot, extracted dac_main). A copy of the dc testbench deck with zero-volt sources in R_in, R_g,
the main DAC outputs and the common-mode returns was used to balance the charge into the virtual
ground of integrator 1 over the 200-cycle window. The record starts from an operating point with
every unit on outn and integrator 1 out of balance, and vg1n sits at 0.32 V, below the compliance
of the units. When the first decisions move every unit to outp, the unit source nets rise from
0.255 to 0.30 V and lift vbn through the gate capacitance of the array, and vgr sags by 4 mV for
about 40 cycles. vbn rose by 7.7 mV and then recovered only through the gm of the replica diode
xdbn (111 uS at 25 uA) against the 35 pF of the array gates and the 20 pF of xdbn itself, a time
constant of about 0.5 us at slow_hot. Over the window vbn sat 2.9 mV high on average and the unit
current 1.4% high, which alone gave -0.71 %FS at +0.5 FS. At -0.5 FS the first decisions kick vbn
by only 0.3 mV.

A replica at 16 I_u on four times the width (xpbn with its two drain resistors, xcbn and xdbn)
spreads the kick over twice the capacitance and decays with about 0.2 us. The probed copy at
slow_hot read 0.71 and 0.29 %FS at +0.5 and -0.5 FS, and a replica at 32 I_u read the same
0.71 %FS at +0.5 FS. The wider xpbn adds 40% to the gate capacitance on vgr, which the amplifier's
60 uA tail slews at power-up, so the voltage across R_ref came within 2% only at 553 ns at
slow_hot and the startup testbench, whose record ends at 600 ns, gave no figure. A tail of 90 uA
with a load 1.5 times wider settled it at 445 ns (slow_hot) and kept the phase margin of the
dac_ref loop at 70.9 degrees or more, and the dc testbench read 0.71 %FS at slow_hot and
+0.5 FS. The model bench then read 57.88 dB at slow_hot against the 58 dB row (58.21 dB with the
replica alone), and the tone testbench at tt 56.0 dB, so the change was not kept (signoff sim of
the startup, stability, dc, model and tone testbenches).

4.7 Loop gain against the static ratio
--------------------------------------

The same probes show why the dc testbench reads about 0.5 %FS more than the dcerror testbench at
every corner, with the sign of a gain error. The 100 Ohm input source feeds R_b of the summer as
well as R_in, so the input current sits 1.9% (slow_hot) to 2.4% (fast_cold) below V_FS/R_in,
not the 0.9 to 1.2% of R_in alone on which R_ref was centred. That costs about 0.5 %FS at
0.5 FS. The fast DAC subtracts k0 times the code at the summer, so x2 rests at 58 to 84 mV at
+-0.5 FS and R_g returns another 0.19 to 0.28 %FS.

With the replica of section 4.6, R_ref lengthened to 55.13 um, which sets the DAC full scale 1.4%
below the static ratio, brought the probed copy to within 0.57 %FS at every corner (0.00, -0.14,
0.14 and -0.14 %FS at +0.5 FS and -0.14, -0.14, -0.57 and 0.00 %FS at -0.5 FS at tt, slow_hot,
slow_cold and fast_cold). The model bench then read 57.61 dB at slow_hot against the 58 dB row,
because the model takes the lower full scale (dac_gain 0.976) as less headroom, and the change
was not kept.

The tone testbench at tt moved in a way that no noise source explains. From 63.3 dB it read
61.3 dB with the replica of section 4.6 alone, 67.4 dB with the longer R_ref alone and 55.0 dB
with both (signoff sim of the tone testbench at tt, extracted dac_main). A change of 1.4% in the
DAC full scale adds no noise, so one 256-cycle record cannot resolve a few dB, and the losses of
sections 6.1 and 7.4 may have the same origin.

5 Layout
========

5.1 Contact spacing at the tie ring
-----------------------------------

The first DRC run of the drawn dac_main gave ten Cnt.b errors. The vertical ties of the ring
overlapped the tie strips under the rows, so their contacts fell 0.18 um apart or closer. The
strips now end at the inner edge of the ring, and the kit's deck reports no error.

5.2 Junction area of the cancellation devices
---------------------------------------------

A cancellation device has its source and drain on one net, so Magic extracts one merged
terminal. The netlist writer then gives the other terminal the junction area of the whole
node's Metal1, about 10 um^2. With one output riser drawn 1 um longer than the other, the two
outputs carried unequal lumps (8.76 and 10.86 um^2). Both risers are now drawn to full length,
so the lumps are equal. They still overstate each output's junction capacitance by about 15 to
20 fF, which sits at the virtual ground of integrator 1.

6 DAC timing and glitch on the drawn array
==========================================

6.1 Settling at slow_cold on the extracted array
------------------------------------------------

With the floorplan estimates in the schematic (8 fF on every d, db, cp and cn line) the old
drivers left d and db both low for longer, the unit tail dipped, and the cascode, which has only
about 63 mV across it at ss and -40 C, left saturation. The settle testbench read 1.94 ns at
slow_cold. The comparator's drivers and retiming inverters were widened, which brought the
schematic with estimates to 1.05 ns. The drawn array has short data lines (0.5 fF) but source
nets of 10 to 34 fF, and after each switching dip the cascode source recovers with a time
constant of C_src/gm of the cascode. The extracted array reads 1.12 to 1.13 ns at slow_cold. A
schematic with no wire load reads 1.01 ns, with 15 fF on each source net 1.11 ns. Lowering vbc by
a replica at an eighth and a sixteenth of the source density gave 1.113 and 1.118 ns, so the
cascode's headroom is not the limit, and neither change was kept.

Probing the extracted slow_cold record (a copy of the settle testbench deck with the inner nets
saved) showed that no unit switches late. Every latch resolved at least 110 ps before ckd, and the
seven retimed outputs moved within 1 ps of each other. The step comes in two parts because the
rising data line leads the falling one by 36 ps and crosses it at 0.84 of the supply. While both
switches conduct, the switch that turns on draws its channel charge from the tail, which rises by
74 mV. The cascode, with 64 mV across it, passes part of that into the source net, which rises by
2.7 mV, and the rest drains with a time constant of 250 ps (unit 3) to 340 ps (unit 0). A residue
of 0.3 mV on a source net holds the unit current 1% low. The falling ckd edge at 0.87 ns lifts
every d line by 1.9 mV through its driver and holds the source nets up for another 100 ps, so the
current sat 1.2% low from 1.03 to 1.12 ns. The same deck read 1.109 ns with half of every
extracted source-net capacitor and 0.983 ns with none.

A fourth attempt halved the unit cascode to W 2 um, with the cascode replicas in dac_ref and the
dac_fast cascodes halved alike and the cancellation devices at 0.56 of the switch width. On the
extracted array the settle testbench read 0.644, 1.009, 0.969 and 0.395 ns and the glitch
testbench 0.105, 0.159, 0.243 and 0.237 at tt, slow_hot, slow_cold and fast_cold, so the row was
met. The tone testbench at tt then fell from 63.3 to 57.1 dB (56.6 against 59.6 dB at a 90 degree
input phase), for a cause not found, and the model bench read 57.65 dB at slow_hot against the
58 dB row of the model, because the new unit currents of its fixed mismatch draw cost 0.5 dB.
The change was not kept, and the row stayed open at 1.124 ns. Two more changes were tried on copies
of the extracted deck: a cascode of W 4 um and L 1 um read 1.316 ns, and clocked NMOS of 2 um in
the retiming stage read 1.013 ns, but d and db then crossed at 0.60 of the supply and the glitch
ratio at slow_cold rose to 0.384.

The longer ckd pulse of section 7.3 moved the falling ckd edge out of the settling window. With
the old fast fall the edge then kicked the current out of its 1% band again at 1.16 ns at
slow_cold. ckd now falls through a 1 um NMOS, so the clocked NMOS of the retiming stage lets go of
md or mb while its data NMOS still holds the node. On commit 021ef72 the settle testbench reads
0.646, 0.987, 0.876 and 0.418 ns at tt, slow_hot, slow_cold and fast_cold and the glitch testbench
0.093, 0.080, 0.277 and 0.266 on the extracted array (signoff sim), so the row is met. The current
stays within 0.6% of its final value after the pulse.

6.2 Cancellation width on the product's drivers
-----------------------------------------------

The cancellation devices were sized at 0.65 of the switch width on bench inverters. Driven by
the comparators' own output stages, whose d and db cross at 0.64 to 0.74 of vdd, the array was
overcancelled at fast_cold: the glitch ratio read 0.371 on the schematic and 0.392 on the
extracted array. At 0.6 of the switch width the extracted array reads 0.110, 0.098, 0.291 and
0.272 at tt, slow_hot, slow_cold and fast_cold (glitch testbench).

6.3 In-band noise floor from the cascode bias line
--------------------------------------------------

With the extracted array in the loop, the tone testbench read 42.9 dB at tt, against 55.0 dB for
the same design with the dac_main schematic. The extracted spectrum was flat at about -20 dB a
bin from DC to 16 MHz, so the error entered at the input unshaped. Four copies of the extracted
netlist were run through the tone testbench at tt, each with one change: as extracted 42.9 dB,
without the 2.0 fF between vbc and outn 59.8 dB, without the junction lumps of the cancellation
devices (section 5.2) 59.4 dB, and without any wiring capacitance 67.8 dB. The vbc bar of the
cascodes lay 0.86 um from the outn bus and far from outp. vbc bounces at every code change by an
amount that follows the number of switching units, so the coupled charge reached one virtual
ground alone and was not cancelled by the differential integrator. A vss shield on Metal2 now
runs between the outn bus and the vbc bar, dropped to the ring tie in every gap between the
cells, and a mirror shield runs under outp, so that both outputs carry 9.9 fF to vss. The
coupling from vbc to outn fell to 0.02 fF, and the tone testbench reads 63.3 dB on the extracted
array at tt (signoff sim of the tone testbench, extracted dac_main). Settling at slow_cold did not
change (1.124 ns), and the glitch ratio reads 0.094, 0.065, 0.297 and 0.262 at tt, slow_hot,
slow_cold and fast_cold.
On the same tt record the model with the nominal tt block parameters reads 65.4 dB, and 54.9 to
65.4 dB over eight input phases (model.compare on the swing testbench's tt folder), so no deficit
is left beyond the model's own spread. Switched on one group at a time at the measured alpha, the
thresholds (55.2 dB), the RC products (57.2 dB) and the summer (58.4 dB) cost the most on this
record.

6.4 Overcancellation hidden by the glitch reading
------------------------------------------------

The glitch measurement placed each array's ideal step at that array's own last halfway crossing.
The two arrays have the same switches and gate edges, but the coupled charge under test moves the
halfway point: at fast_cold it lay 18 ps ahead of the gates' crossing in the driven array and
18 ps behind it in the tied-off array, so about 2 fC of each glitch was read as a timing shift
that the switches do not make, and the ratio read 0.265 there. Read against one instant for both
arrays, the mean crossing of d and db of the switching units, the array at 0.6 of the switch width
read 0.441 at fast_cold and 0.050 at slow_cold, and up to 0.469 at the crossings at 1.32 V
(glitch testbench, extracted dac_main, signoff sim on commit 2e7c11b). Every corner but slow_cold
was overcancelled: the cancellation device puts all of its channel charge on the output, where the
switch puts about half of its own, and that charge grows faster with the gate overdrive. At half
the switch width the extracted array reads 0.072, 0.046, 0.204 and 0.221 at tt, slow_hot,
slow_cold and fast_cold and 0.029 to 0.244 at the twelve crossed corners (commit 69c8f6c),
undercancelled at 1.08 V and -40 C and overcancelled at 1.32 V or 125 C. A width of 0.45 of the
switch read 0.278 at slow_cold and 0.296 at slow_cold_fast_rc.

The overcancelled array had moved the DAC current ahead, so the narrower devices move the model's
alpha 0.005 Ts later (0.2281 against 0.2230 Ts at slow_hot, model bench). On the swing testbench
model_swing1 then read 30.2% at slow_hot. Over five input phases of the tone there (tone testbench
and the model on the same input) it reads 2.4 to 30.2%, and 2.9 to 17.4% with the devices at 0.6
of the switch width, which missed at two of the five phases too. The transistor peak of x1 is
0.012 V higher on average at the same phase, 1.3 standard errors of the five pairs, and the
transistor SNDR 54.0 dB against 55.3 dB on average, within the spread of the records. The tone
record at tt reads 56.0 dB against 63.2 dB before (CI runs of commits 05f99ab and 4877621), while
the model over eight input phases at tt reads 54.5 to 62.8 dB on the new parameters and 54.7 to
63.9 dB on the old.

7 Model
=======

7.1 Integrator swing against the transistors
--------------------------------------------

The swing testbench compares the peak differential swing of x1 and x2 over the 256 judged cycles
of the tone record with the model run closed loop on the same input and the nominal block
parameters of the same corner. Its first run (signoff sim of the swing testbench at the four
corners, extracted dac_main) missed the 10% row for x1 at slow_hot (14.8%) and slow_cold (13.3%)
and for x2 at fast_cold (13.4%). The other five comparisons lay between 2.4 and 6.7%.

The model's own peak is not a stable figure. On the slow_hot parameters the x1 peak moves from
0.113 to 0.135 V with the jitter seed alone, and with noise and jitter both off (the transistor
record has neither) it reads 0.099 V, 25% below the transistors. Over four seeds the median of
the model's x1 peak lies 4 to 14% below the transistors at every corner, and x2 agrees within 5%.
Two causes were tried and ruled out. The capacitance at the virtual ground of integrator 1, added
to the model as a feedback factor of 0.6 to 0.8, did not move the median. The loop delay at small
overdrive was measured with the alpha testbench at slow_hot, with only comparator 4 deciding at
LSB/10, LSB/4 and LSB/2: 0.2255, 0.2251 and 0.2250 Ts, against 0.2262 Ts on the full-scale step,
because the retiming pulse sets the switching instant. A larger loop delay would raise the model's
x1 peak, but the measured delay gives no room for it. The rows stay open with the figures of the
model as built.

After the longer ckd pulse of section 7.3 the same testbench reads x1 errors of 10.3, 28.7, 1.5
and 17.5% and x2 errors of 7.2, 19.1, 2.4 and 3.2% at tt, slow_hot, slow_cold and fast_cold
(commit 021ef72). The figure moved by 10% or more with a change that leaves the integrators
alone, which is the size of the model's own spread over jitter seeds. With the common-mode sinks
of section 8.1 as well, the CI run of commit 15c5634 reads 9.7, 1.1, 17.5 and 16.6% for x1 and
21.9, 6.0, 15.9 and 8.6% for x2.

7.2 Summer gain against the drawn ratio
---------------------------------------

The first model bench divided the summer's closed-loop gain by the drawn ratio R_F/R_c1, while
the model's coefficients already hold the design gain of 0.784 of that ratio. The model then took
a summer gain of 0.74 at slow_hot, 0.94 of the real one, and read a peak SNDR of 57.1 dB. The
figure is now divided by 0.784 of the ratio, and the same parameters read 58.1 dB.

7.3 Tone SNDR at slow_cold
--------------------------

The swing testbench runs the tone record at every corner. At slow_cold the transistors read
38.6 dB, against 63.3 dB at tt, 60.7 dB at slow_hot and 61.3 dB at fast_cold, while the model on
the same record read 52.5 dB. The in-band error was flat from DC to 16 MHz, so it entered
unshaped at the input.

Ten thermometer transitions of that record came 50 to 220 ps later than the rest, each in a cycle
where the quantizer input lay within 3% of an LSB of a threshold. Copies of the quant_comparator
testbench with inputs stepped in 0.05 mV steps near one threshold (runs made while designing and
not kept in the project) showed the cause. At ss, 1.08 V and -40 C the latch regenerates with a
time constant of about 85 ps, and inputs within about 1 mV of the threshold were resolved only
after ckd rose. While the latch is undecided both clocked inverters pull md and mb low, so both
switches of the unit conduct. A decision that landed near the end of the 0.3 ns pulse was cut
off part way, and d then crossed mid-supply up to 0.47 ns after the pulse had ended, driven only
by the weak DC ties.

Two retiming stages that never turn both switches of a unit on were tried first. One pulled md
and mb down only on the other side's win, and the other put a set-reset latch ahead of the clocked
inverters. Both moved the DAC late on a late decision and read 40.3 to 50.6 dB at slow_cold and
55.0 to 60.1 dB at tt (tone testbench). The set-reset latch also put two more gates into one
edge, and t then arrived 150 ps late on a 7 mV step at slow_cold (tarrival testbench). Neither
was kept.

The ckd pulse now ends after seven L 0.16 stages in place of three. It lasts 0.77 to 0.82 ns at
the slow corners and 0.34 ns at fast_cold and still ends before ck falls, so a late decision has
about six more time constants of the latch to land inside it. The latch and the retiming stage
are unchanged. On commit 021ef72 the swing testbench reads 64.7, 55.0, 54.9 and 68.2 dB at tt,
slow_hot, slow_cold and fast_cold on the extracted array, and the model reads 62.4, 56.0, 52.9 and
64.1 dB on the same records. The project row tone_corners holds this record to 50 dB at every
corner. With the common-mode sinks of section 8.1 as well, the CI run of commit 15c5634 reads
57.5, 56.6, 51.7 and 65.2 dB, and the model 55.8, 59.3, 63.2 and 64.1 dB on the same records.

7.4 Noise of the common-mode returns
------------------------------------

The model bench estimates the input-referred noise density of integrator 1 from .noise at a
static code (an estimate, since the loop is clocked) at 47.9 nV/sqrt(Hz) at tt and
55.6 nV/sqrt(Hz) at slow_hot, which is 151 and 176 uV rms in 10 MHz against the 131 uV of the noise
budget. A breakdown by device at tt gave 115 uV for the two common-mode returns of dac_ref (66 uV
budgeted), 76 uV for the dac_main array (66 budgeted), 58 uV for R_in and 23 uV for ota1. The
returns are bare PMOS mirror legs at 3.5 I_u and a gm/ID of about 11, whose channel noise sits at
the virtual grounds.

Returns of L 1 um degenerated by 10.5 kOhm of rppd, on a gate line from a degenerated replica,
brought them to 55 uV (tt) and 66 uV (slow_hot), and every row that dac_ref serves stayed met on
the schematic (stability, compliance, dc at slow_hot and slow_cold, dcerror, startup at
slow_cold). The model read 58.8 dB at slow_hot. The tone testbench at tt, however, fell from 63.3
to 55.9 dB, with more in-band noise in bins 4 to 11, and returns of L 2 um still read 60.2 dB.
Combined with the narrower cascode of section 6.1 the model read 56.6 dB at slow_hot. The change
was not kept, because the cause of the tone loss is not understood, and the noise stays over its
budget.

7.5 Model SNDR at slow_hot
--------------------------

model_sndr read 58.32 dB at slow_hot in the CI run of commit 15c5634 and 57.08 dB on commits
69c8f6c and 947dacf (signoff sim of the model testbench). The model takes its thresholds, unit
currents and ota1 offset from one mismatch draw at a fixed seed, and the kit draws them in the
order of the devices in each deck, so the devices added to dac_ref moved every later draw. The
cancellation devices at half the switch width also moved alpha from 0.2230 to 0.2281 Ts.

The model was run on the slow_hot parameters of commit 947dacf with one group at a time taken
from commit 15c5634 or from tt (a script made for this analysis and not kept). The table gives
the figure at the testbench's noise and jitter seed and the mean over 24 seeds, because the
figure of one seed moves by up to 0.8 dB when a parameter changes by 0.1%.

.. list-table::
   :header-rows: 1

   * - Group
     - From 15c5634, seed 1 (dB)
     - From 15c5634, mean (dB)
     - From tt, seed 1 (dB)
     - From tt, mean (dB)
   * - none
     - 57.08
     - 57.37
     - 57.08
     - 57.37
   * - alpha
     - 57.30
     - 57.51
     - 57.86
     - 57.57
   * - OTA gain and bandwidth
     - 57.88
     - 57.40
     - 57.25
     - 57.63
   * - RC products
     - 57.84
     - 57.42
     - 58.74
     - 59.49
   * - summer gain and bandwidth
     - 56.82
     - 57.40
     - 57.29
     - 57.76
   * - DAC full scale
     - 57.25
     - 57.30
     - 57.09
     - 57.32
   * - unit currents
     - 58.07
     - 57.80
     - 57.70
     - 57.56
   * - thresholds
     - 58.21
     - 58.14
     - 57.01
     - 57.55
   * - ota1 offset
     - 57.22
     - 57.38
     - 57.36
     - 57.34
   * - input noise
     - 57.08
     - 57.44
     - 57.77
     - 57.59
   * - all (commit 15c5634)
     - 58.32
     - 58.44
     -
     -

The draw of commit 15c5634 gave back 0.8 dB of the mean through the thresholds and 0.4 dB through
the unit currents, and alpha only 0.1 dB. Against tt, the RC products (1.235 of nominal at
slow_hot) cost 2.1 dB and no other group more than 0.4 dB. With ideal thresholds the same
parameters read 59.41 dB (mean 59.71 dB), so the thresholds took 2.3 dB at slow_hot, and with no
mismatch at all 60.05 dB (mean 60.74 dB).

The threshold search at slow_hot over mismatch seeds 1 to 12 (84 thresholds, a script made for
this analysis and not kept) read a comparator offset of 9.6 mV sigma, above the 8 mV that the
architecture allows. With the mismatch of the four preamplifier devices switched off it read
7.2 mV, and with that of the latch 6.4 mV, so each part gave about 7 mV. The preamplifier's gain
was only 1.3 at slow_hot and 1.5 at tt (operating point of one comparator), so the latch input
pair of 3 um / 0.2 um (5.0 mV a device) reached the input nearly in full. On the pairs of
16 um / 0.5 um of the next table, switching off the mismatch of the ladder or of the
preamplifier loads left the figure at 8.3 and 8.0 mV, against 8.0 mV with both.

The comparator was changed in steps, each run through the model testbench at slow_hot and the
same threshold search, and some were run through the nominal threshold search at slow_cold and
the dc testbench at slow_cold_fast_rc (runs made for this analysis and not kept). The table gives
the preamplifier pairs, the latch input pair, the offset sigma and summer bandwidth at slow_hot,
the error of the nominal thresholds of comparators 1 and 7 at slow_cold, and the model's peak
SNDR at seed 1 and over 24 seeds.

.. list-table::
   :header-rows: 1

   * - Pairs
     - Latch pair
     - Sigma (mV)
     - Summer (MHz)
     - Outer error (mV)
     - Seed 1 (dB)
     - Mean (dB)
   * - 4 um / 0.5 um
     - 3 um / 0.2 um
     - 9.6
     - 540
     - 2.25
     - 57.08
     - 57.37
   * - 16 um / 0.5 um
     - 3 um / 0.2 um
     - 8.0
     - 441
     - not run
     - 58.75
     - 58.57
   * - 16 um / 0.5 um
     - 4.5 um / 0.3 um
     - 6.5
     - 441
     - not run
     - 58.55
     - 58.49
   * - 12 um / 0.5 um
     - 4.5 um / 0.3 um
     - 6.4
     - 470
     - 10.75
     - 58.25
     - 58.55
   * - 12 um / 0.5 um
     - 6 um / 0.4 um
     - 5.8
     - 470
     - not run
     - 58.17
     - 58.51
   * - 6 um / 0.75 um
     - 6 um / 0.4 um
     - 6.7
     - 499
     - 3.25
     - 57.63
     - 58.11
   * - 8 um / 1 um
     - 6 um / 0.4 um
     - 6.4
     - 448
     - 1.75
     - 58.23
     - 58.52
   * - 4 um / 0.5 um
     - 6 um / 0.4 um
     - 7.8
     - 539
     - not run
     - 56.87
     - 57.33

Three of these were taken as attempts, and none was kept.

- Pairs of 12 um / 0.5 um with a latch pair of 4.5 um / 0.3 um. The wider pairs raise the
  preamplifier's gain from 1.5 to 2.1 at tt, but they run at a gm/ID of about 16, where a pair is
  no longer linear over the +-0.17 V of the outer thresholds. The nominal thresholds of
  comparators 1 and 7 moved 10.75 mV inward at slow_cold, and t arrived 1.091 ns after clk for
  7 mV of overdrive at comparator 1, against 0.924 ns (tarrival testbench).
- Pairs of 8 um / 1 um, which keep the W/L of 8 and with it a gm/ID near 11 and the linear range,
  with a latch pair of 6 um / 0.4 um (commit 0d56a87, reverted). The preamplifier's gain stays at
  1.6 at tt and 1.3 at slow_hot, and t arrived up to 0.945 ns after clk. Four times the gate area
  on the summer's outputs cut its bandwidth at slow_hot from 540 to 448 MHz, and at
  slow_cold_fast_rc the dc testbench read a quantizer peak of 1.566 FS at -0.5 FS and 1.702 FS at
  +0.5 FS, against 1.231 and 1.153 FS with the present comparator, so the listed miss of that
  crossing grew by more than a tenth.
- The latch pair of 6 um / 0.4 um alone, which leaves the summer's load as it is. The quantizer
  peak at slow_cold_fast_rc read 1.081 and 1.152 FS, but the offset fell only to 7.8 mV and the
  model read 56.87 dB, 57.33 dB over 24 seeds.

The preamplifier's gain is gm/ID times half the drop across its load, so the architecture's gain
of at least 5 would need a higher gm/ID, which costs the linear range, or a larger drop, which
the 1.08 V supply does not leave. An offset well under 8 mV at slow_hot thus needs larger input
pairs, and the summer must then drive them without losing bandwidth. That has not been tried.
model_sndr stays open at 57.08 dB, and the planted fault aimed at it with it. With the pairs of
8 um / 1 um the model testbench read 48.41 dB with the fault applied.

8 Crossed corners
=================

8.1 Common-mode feedback of ota1 and ota2 at ff and 125 C
---------------------------------------------------------

At fast_hot_low the outputs of ota1 and ota2 sat 47 and 43 mV above vcm with 2 dB of
common-mode loop gain, and at fast_hot_slow_rc they sat at 0.84 and 0.86 V and the stability
testbench found no crossing of either common-mode loop (crossed corners, schematic amplifiers,
commit 31c8b5d). The CMFB can only add current at the outputs through the injectors xm7, so the
sinks xm6 must take more than the output PMOS xm5 at every corner. xm5 (L 0.13 um) mirrors the
first-stage loads xm3 (L 0.5 um), and the current ratio follows the threshold difference of the
two lengths: 1.5 at slow_cold, 3.3 at tt and 4.6 to 4.9 at ff and 125 C, against 5.3 drawn. With
80 fixed sink units the injectors of ota1 carried 600 uA at slow_cold and 28 uA at fast_hot_low,
and at fast_hot_slow_rc xm5 alone sourced 920 uA against 910 uA of sink.

Two other fixes were tried on the stability testbench. More fixed units (100 and 50) restored the
loops, but the injectors then carried more at every corner and the differential gain fell by about
1 dB everywhere. Floor sinks, switched in when a replica of one injector finger fell below a
reference current, left the sign-off corners untouched, but their mirror poles left 41 to 50 deg
of common-mode margin at fast_hot_low and the outputs up to 48 mV above vcm.

Each sink is now split into fixed units (48 in ota1, 23 in ota2) and units that mirror a
one-finger replica of xm5 on the load gates (22 and 11 units, 0.6 of the xm5 current at tt). The
injectors keep 90 and 38 uA at fast_hot_slow_rc, the outputs rest within 24 mV of vcm at all
eight corners, and the common-mode margin is at least 67 deg (commit 0550f07). The tt operating
point is unchanged. At slow_cold the sinks carry less and the output conductance falls, so ota1
lost 1.6 deg of differential margin (51.8 to 50.2 deg) while its dc gain rose by 1 dB. A ccomp of
150 fF restores that margin but costs 7% of the unity-gain frequency and was not taken. ota2 took
an rzero of 1.4 kOhm, which keeps its 52.4 deg.

The tone testbench at tt (schematic transistors, extracted dac_main) read 56.2 dB after the fix
(commit 0550f07, before the longer ckd pulse of section 7.3), against 63.3 dB before. Its in-band
error lies in the five bins from 5 to 10 MHz, and this record moves by several dB with small
changes. Copies of the project run through the same testbench read 59.2 dB for the design before
the fix with rzero of ota2 at 1.4 kOhm, 60.4 dB with 2 fF more on the cmd node of ota1 and 52.4 dB
with 2 fF more on that of ota2. The fix read 51.1 to 58.6 dB over four variants (rzero of ota2 at
1.2 kOhm, ota1 alone, an RC filter on the tracking gates, 2 fF more on cmd), and the floor sinks,
which are off at tt, read 59.6 dB. The two sets overlap, and the fix reads about 4 dB lower on
average, which these nine runs cannot tell apart from the spread of the record. The model bench
reads 58.2 dB at slow_hot against its 58 dB row.

8.2 DAC misses on the extracted array at the crossings
------------------------------------------------------

On the extracted array three DAC figures still miss at the crossed corners. With the longer ckd
pulse (commit 974bffb) the settling time reads 1.134 ns at slow_cold_fast_rc, where slow_cold
reads 0.876 ns, and the glitch ratio reads 0.367 there. Its driven glitch charge grows to 2.10 fC
against 1.54 fC at slow_cold with about the same tied-off charge, so the cancellation leaves a
larger residue with fast passives. The compliance margin reads -15.9 mV at fast_hot_slow_rc
(commit 0550f07), set by the cascode bias and unit current of dac_ref. Settling is met there
since the new dac_ref (section 9.1). The glitch ratio was then read against each array's own halfway
crossing; section 6.4 gives the reading and the width that hold now. The compliance margin is not
fixed yet.

9 Start-up
==========

9.1 DAC bias settled 1.3 to 2.6 us after power-up
-------------------------------------------------

The startup testbench read 340 to 455 ns, but it held the input at vcm, where the mean code does
not depend on the DAC current, and it judged the voltage across R_ref, which settles within
0.23 us. The dac_start testbench (bias, dac_ref and both arrays at full-scale code, outputs held
at vcm, supply, references and ibias ramped together over 100 ns) read the main DAC current within
1% of its final value only 1802, 1566 and 1435 ns after the start of the ramp at tt, slow_cold and
fast_cold, and the current still drifted at the end of its 6 us record at slow_hot (commit
2ef0f08). The fast array took 3.4 to 5.4 us. vbn carried about 60 pF of array and replica gates,
which xpbn charged with 4 I_u and which then settled through the gm of the replica diode with a
time constant of about 280 ns at tt and 490 ns at slow_hot. A diode of L 36 um settles no faster
than its own gate charge over its gm, whatever its width, so a wider replica could not fix it.

vbn is now driven by the dac_ref amplifier. A replica of four units sinks I_ref from vrefp
through R_ref, and a folded cascode holds x at vrefn. The replica's gate-drain charge (14 pF for
eight units) puts a zero near 4 MHz at tt, above which the loop gain stays flat at -6 to -9 dB,
so the crossing is kept near 1 to 2 MHz and the gain margin is about 9 dB. The following was
tried on the way (signoff sim of the dac_start, stability and dcerror testbenches, and a 30-seed
operating point of dac_ref in a deck made while designing and not kept in the project).

- A current-mirror amplifier read a loop gain of 34 dB, left x 1.9 mV off (1% of the current) and
  rang at slow_cold and fast_cold. With an ideal transconductor in its place the current still
  overshot to 300%, because vbc was fed through vgr from the slice on vbn and came up only after
  vbn had run high. vbc is now fed from the bias cell.
- A degenerated folded cascode with a 160 uA tail settled in 455 to 815 ns with 57 to 72 deg of
  phase margin, but its input offset sigma was 1.76 mV and dc_mismatch read 0.52 and 0.56 %FS. The
  mismatch of the two tails flowed through R_deg, and the mismatch of 200 uA sources was referred
  through a gm of 0.6 mS.
- The kept design runs the folded cascode at a 30 uA tail, gm 0.3 to 0.5 mS, with an offset sigma
  of 0.40 mV (0.37 mV for the previous dac_ref). A booster pulls vbna up while x sits well above
  vrefn and is off at balance. A second booster that also pulled down left the
  current drifting at slow_cold and stopped the simulation at fast_cold, and a current limit on
  the first slowed slow_hot to 904 ns, so neither was kept.
- The fast array sits on vbn at the main unit density, W 5.335 um in place of 4 um with a diode
  of its own.

The cascode diode xdbcs at L 4.5 um in place of 36 um first left vbc 53 mV higher and the settle
testbench at 1.41 ns at slow_cold. At W 32 um vbc sits within 20 mV of the old values, and 2.4 pF
on vbc in place of 0.6 pF holds it against the switching kick of the cascodes, so the settle
testbench reads 0.873 ns there again.

In the CI run of commit afdae82 the dac_start testbench reads 679, 563, 677 and 711 ns and the
startup testbench 757, 847, 761 and 839 ns at tt, slow_hot, slow_cold and fast_cold, and the DAC
current is the last condition of the startup testbench to settle at every corner.

An independent reading of the new dac_ref, with its own testbenches at 16 corners (the four
sign-off corners, the four crossings and the other combinations of process, supply and passives at
both temperature ends), found the following. The slice xssl ran saturated while the units sit
below saturation at 125 C, so the common-mode returns carried up to 21% more than 3.5 I_u and the
virtual ground of integrator 1 sat 48 mV above vcm at ff, 1.08 V and 125 C; the slice now has a
cascode on vbc and the returns track within 2%. The NMOS mirror of the amplifier fell out of
saturation at 125 C, which left x up to 1.13 mV off there; xnm1 and xnm2 are now
narrower and vnc higher, and x sits within 0.63 mV at all 16 corners. The booster let go at 93 to
101 mV at 125 C, half the final current, so xbs now sinks 20% more and it lets go at 25 to 55 mV.
That version of the loop passed 1.1 to 2.8 dB more of its own noise onto vbn than the old diode
(-73.5 dBc of the full-scale current at tt in 10 MHz, an estimate from .noise), both over the
-75 dBc of the noise budget. With the references 1 us behind the supply the booster drives the arrays to 3.9
times full scale until they arrive. Above all, the DAC current still needs up to 1.45 us at the
hot crossings (dac_start testbench at 16 corners, listed in signoff/pending), because the loop
crosses at only 0.26 to 0.40 MHz there: the pair's gm falls at 125 C and the units sit below
saturation. A loop gain that holds up at 125 C without losing the gain margin at -40 C, or
without the offset of larger currents, has not been found.

The devices added to dac_ref moved the mismatch draw of the model bench and cost model_sndr
about 1 dB at slow_hot (section 7.5). The static deck of the model also logged a singular matrix
during gmin stepping at tt and slow_hot; a 1 TOhm shunt on every node removed it, and the model
now gives parameters at fast_cold too.
