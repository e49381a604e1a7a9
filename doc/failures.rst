.. ------------------------------------------------------------------------------
.. failures.rst  design failures and their fixes
.. ------------------------------------------------------------------------------

=========================
stork-delta design failures
=========================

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
at a fixed fast unit current.

1.2 Summer gain 20% low
-----------------------

The single-stage summer has a loop gain of only 4.3 to 6.5 with its input resistors, so its
closed-loop gain came out 18 to 24% below R_F/R_c1 (stability and filter_ota testbenches). That
scales a1, a2, b0 and k0 together, as a lower quantizer gain would. R_F is now drawn at 4.8 kOhm
for an effective 3.79 kOhm, which leaves the gain within -5.6 to +2.1% over the corners
(filter_ota testbench, schematic).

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
testbench). The testbenches now set the set-reset and retiming nodes of every comparator with
.nodeset, so that each unit starts with one switch on.

2.3 Whole-modulator run time
----------------------------

The first tone run took 63 minutes of CPU for 300 clock cycles, far over the 8 minutes budgeted.
Device evaluation took 86% of it, and the seven comparators held 581 of the 800 transistors.
The time step was also capped at 20 ps. A cap of 100 ps with reltol 1e-3 brought the run to
18 minutes, and the comparator is being reduced.
