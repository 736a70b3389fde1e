M2's share of Cp at VDDPA 0.6 V
===============================

What failed
-----------

At the bottom of the VDDPA range the stack bench reads M2 and the drain wiring as 0.964 of Cp at
x_ff_hot_low and 0.919 at x_ss_cold_lowpa, against 0.9 for row stack_coss. At VDDPA 1.8 V the same
core reads 0.855 to 0.869 at the sign-off corners (``signoff sim tb/crossings.toml stack --corner C
--samples 0 -j 1`` and ``signoff sim signoff/navec.toml stack ...`` on commit 7c471a5, extracted core).

Cause
-----

The bench measures the drain's capacitance with M1 off and the drain held at VDDPA. At 1.8 V, M2's
source rises to about VCAS less its threshold and M2 is off, so the drain sees its junction and
overlap. At 0.6 V the drain sits below VCAS less the threshold, M2 conducts with no current, and the
drain sees M2's whole gate capacitance to VCAS and the S2 node behind it. Cp grows from 4.65 pF at
tt and 1.8 V to 15.09 pF at x_ff_hot_low and 0.6 V, of which the MIM pair is 0.54 pF. The
fraction is set by M2's gate area, not by its drain junction.

Fitted to two widths, M2 and the wiring read about 1.7 pF plus 12.9 pF times M2's width over
6400 um at x_ff_hot_low, and about 1.3 pF plus 2.7 pF times the same ratio at tt and 1.8 V.
A narrower M2 with a larger MIM pair therefore meets the row, but only by making Cp at full power
larger, because the MIM pair must reach about a ninth of the drain's capacitance at 0.6 V.

Attempts
--------

Each attempt was a scratch copy of commit 7c471a5 with M2's width and the MIM pair changed in
ip/navec_core.sp and layout/navec_core.py, and the reference MIM pair of tb/stack.sp changed to
match. Stack figures come from ``signoff sim ... stack --corner C --samples 0 -j 1`` and pa figures
from ``signoff sim signoff/navec.toml pa --corner C --samples 0 -j 1``, on the extracted core. The
resistances come from ``python3 layout/navec_core.py --report`` against the budgets of the
navec_core configuration (M2's gate 450 mohm, S2 path 110 mohm, RFOUT path 45 mohm).

==  ===============================  ==========  ==============  ============================  =================
#   M2 and MIM pair (each)           Cp at tt    stack_coss      Resistance (mohm)             Result
                                                 x_ff_hot_low
==  ===============================  ==========  ==============  ============================  =================
0   6400 um (640 x 10 um), 30x20 um  4.65 pF     0.964           393 gate, 95 S2, 41.6 RFOUT   former core
1   4480 um (448 x 10 um), 40x40 um  4.83 pF     0.882           474 gate, 101 S2, 48.9 RFOUT  gate and RFOUT
                                                                                               budgets missed
2   4480 um (640 x 7 um), 40x40 um   not run     not run         352 gate, 113 S2, 58.7 RFOUT  S2 and RFOUT
                                                                                               budgets missed
3   5280 um (528 x 10 um), 45x40 um  5.23 pF     0.884           433 gate, 98 S2, 44.9 RFOUT   PAE 2.8 points
                                                                                               lower at tt
4   5280 um (528 x 10 um), 40x40 um  5.02 pF     0.896           433 gate, 98 S2, 44.9 RFOUT   PAE 1.9 points
                                                                                               lower at tt
==  ===============================  ==========  ==============  ============================  =================

Attempt 1 was simulated on the 6400 um core's merged netlist with M2's multiplier and the MIM
units edited, so its wiring is that of the 6400 um core. The contacts to M2's diffusion set the
path resistances, and their number follows M2's width, so no finger shape holds the RFOUT path
within 45 mohm below about 5200 um (attempt 2 shortened the fingers and lost the stripes' width).

=======  ===========  ==========  ==========  ==========  ==========  ==========
Corner   Pout 0       PAE 0       Pout 3      PAE 3       Pout 4      PAE 4
=======  ===========  ==========  ==========  ==========  ==========  ==========
tt       17.48 dBm    30.84%      17.10 dBm   28.08%      17.18 dBm   28.97%
ff_hot   17.49 dBm    27.86%      17.19 dBm   26.09%      17.25 dBm   26.82%
ss_cold  16.35 dBm    32.91%      16.20 dBm   29.13%      not run     not run
=======  ===========  ==========  ==========  ==========  ==========  ==========

Column 0 at tt and ff_hot comes from the same command on commit 7c471a5; at ss_cold it is the
datasheet's record. Attempt 1 gave 17.11 dBm and 29.54% at tt and 17.21 dBm and 27.67% at ff_hot.
Every row of the pa bench other than the gate edges stays met in attempts 3 and 4, and pdc at tt
falls slightly. The loss is the detuning of a larger Cp on the load that was chosen for 4.65 pF.

The switch has room for a lower load. On the 6400 um core the stack bench reads a peak switch
current of 89.4 mA at ss_hot against M2's saturation current of 210 mA (row stack_isat, ratio 2.35
against 1.3) and a drop across M1 of 55.7 mV (row stack_drop, against 0.1 V), and at ss_cold a
ratio of 2.08 and a drop of 53.7 mV. Attempt 4 reads ratios of 2.51 at ss_hot and 2.07 at ss_cold,
and drops of 45.7 mV and 47.3 mV, with Cp 5.20 pF and a fraction of 0.653 at 1.8 V. These figures
come from ``signoff sim signoff/navec.toml stack --corner C --samples 0 -j 1`` on commit 7c471a5
and on attempt 4's scratch copy of it, on the extracted core.

Attempt 5
---------

Attempt 5 is attempt 4's core (M2 at 5280 um as 528 x 10 um fingers, 40 x 40 um MIM units, commit
6630f3d) with the load moved to R = 10 ohm and X/R = -0.15, the best point of "Load-pull of the drawn
core" on this core. The defaults of tb/board.sp become lfeed 0.5974 nH, lser 1.926 nH and cshunt
2.154 pF (commit 8672d17). The figures below come from these commands on commit 8672d17, with
OPENBLAS_NUM_THREADS=1 and OMP_NUM_THREADS=1, on the schematic blocks with the extracted core from
``make``.

.. code-block:: text

   signoff sim signoff/navec.toml stack --corner C --samples 0 -j 1
   signoff sim tb/crossings.toml stack --corner C --samples 0 -j 1
   signoff sim signoff/navec.toml pa --corner C --samples 0 -j 1
   signoff sim tb/crossings.toml pa --corner C --samples 0 -j 1

The stack bench gives these figures.

================  =========  =========  ==========  ========  ========  =========
Corner            Peak       isat       isat_ratio  M1 drop   Cp        coss_frac
================  =========  =========  ==========  ========  ========  =========
tt                192.1 mA   309.3 mA   1.611       0.0925 V  5.02 pF   0.6788
ss_cold           177.6 mA   206.5 mA   1.163       0.0865 V  5.19 pF   0.6520
ss_hot            153.8 mA   185.5 mA   1.206       0.0987 V  5.20 pF   0.6529
ff_hot            205.3 mA   388.6 mA   1.892       0.1146 V  4.88 pF   0.7075
x_ff_hot_low      47.8 mA    236.6 mA   4.953       0.0287 V  13.69 pF  0.8957
x_ss_cold_lowpa   40.0 mA    206.5 mA   5.156       0.0186 V  8.30 pF   0.7825
================  =========  =========  ==========  ========  ========  =========

==========  ======  =======  ======  ======  ============  ===============
Row         tt      ss_cold  ss_hot  ff_hot  x_ff_hot_low  x_ss_cold_lowpa
==========  ======  =======  ======  ======  ============  ===============
stack_isat  met     missed   missed  met     met           met
stack_coss  met     met      met     met     met           met
stack_drop  met     met      met     missed  met           met
==========  ======  =======  ======  ======  ============  ===============

The pa bench gives these figures.

================  =========  ======  ========  =========  ==========  ======
Corner            Pout       PAE     pdc       H2         Drain peak  Duty
================  =========  ======  ========  =========  ==========  ======
tt                17.83 dBm  32.31%  168.4 mW  -35.5 dBc  4.54 V      0.4272
ff_hot            17.84 dBm  30.10%  180.9 mW  -35.1 dBc  4.59 V      0.4202
ss_cold           16.97 dBm  31.72%  137.1 mW  -36.7 dBc  4.23 V      0.4389
ss_hot            16.29 dBm  26.67%  136.0 mW  -37.7 dBc  4.01 V      0.4339
ff_cold           18.42 dBm  34.56%  182.8 mW  -34.4 dBc  4.83 V      0.4238
x_ss_hot_highdrv  17.42 dBm  28.56%  171.2 mW  -37.0 dBc  4.32 V      0.4381
================  =========  ======  ========  =========  ==========  ======

==============  ======  ======  =======  ======  =======  ================
Row             tt      ff_hot  ss_cold  ss_hot  ff_cold  x_ss_hot_highdrv
==============  ======  ======  =======  ======  =======  ================
pout            met     met     met      met     met      met
pae             met     met     met      met     met      met
h2              met     met     met      met     met      met
pdc             met     missed  met      met     missed   missed
pout_stretch    missed  missed  missed   missed  met      missed
pae_stretch     missed  missed  missed   missed  missed   missed
duty            met     met     met      met     met      met
gate_rise       missed  missed  missed   missed  missed   missed
gate_fall       missed  missed  missed   missed  met      missed
vcas_ripple     met     met     met      met     met      met
duty_trim_room  met     met     met      met     met      met
==============  ======  ======  =======  ======  =======  ================

The row tables read as signoff prints them. Rows pdc, pout_stretch and pae_stretch are held at tt
only, so their verdicts at the other corners come from ``--corner`` and judge nothing. Each pa run
took 352 to 378 s of CPU and each stack run 18 to 21 s, as the operating system counts them.

Row stack_coss is now met everywhere, at 0.8957 at x_ff_hot_low and 0.7825 at x_ss_cold_lowpa. PAE
rises by 1.5 points at tt and 2.2 points at ff_hot against the 6400 um core, falls by 1.2 points
at ss_cold, and reads 28.56% at x_ss_hot_highdrv against 27.11%. Rows pout, pae, h2, duty,
vcas_ripple and duty_trim_room are met at every corner run, and pdc at tt is 168.4 mW against
170 mW. Rows gate_rise and gate_fall miss as on the 6400 um core, except gate_fall at ff_cold
(59.48 ps against 60 ps).

Not every row of the stack bench stays met. Row stack_isat misses at ss_cold (1.163) and ss_hot
(1.206) against 1.3, and stack_drop misses at ff_hot (0.1146 V) against 0.1 V. The lower load raises
the switch's peak current. The same stack commands on commit 6630f3d, whose merged core netlist is
the same but whose load is the 16 ohm one, give these figures.

=======  ========  ==========  ========
Corner   Peak      isat_ratio  M1 drop
=======  ========  ==========  ========
ss_cold  99.9 mA   2.068       0.0473 V
ss_hot   73.8 mA   2.513       0.0457 V
ff_hot   154.7 mA  2.511       0.0854 V
=======  ========  ==========  ========

M2's saturation current and Cp read the same on both loads, so the misses come from the load and
not from the narrower M2.

Attempt 6
---------

Attempt 6 is the same core on a load between the two, R = 14 ohm and X/R = -0.15, where the
switch's peak current falls back within M2's knee and M1's drop budget. The defaults of tb/board.sp
become lfeed 0.8364 nH, lser 2.077 nH and cshunt 1.507 pF (commit b5d7a6a). The figures below come
from the commands of attempt 5 on commit b5d7a6a, on the schematic blocks with the extracted core.

================  =========  =========  ==========  ========  ========  =========
Corner            Peak       isat       isat_ratio  M1 drop   Cp        coss_frac
================  =========  =========  ==========  ========  ========  =========
tt                143.0 mA   309.3 mA   2.162       0.0680 V  5.02 pF   0.6788
ss_cold           119.1 mA   206.5 mA   1.734       0.0568 V  5.19 pF   0.6520
ss_hot            93.7 mA    185.5 mA   1.979       0.0585 V  5.20 pF   0.6529
ff_hot            167.7 mA   388.6 mA   2.317       0.0928 V  4.88 pF   0.7075
ff_cold           183.4 mA   498.4 mA   2.717       0.0619 V  4.85 pF   0.7057
x_ff_hot_low      43.5 mA    236.6 mA   5.443       0.0260 V  13.69 pF  0.8957
x_ss_cold_lowpa   34.4 mA    206.5 mA   6.006       0.0159 V  8.30 pF   0.7825
================  =========  =========  ==========  ========  ========  =========

Rows stack_isat, stack_coss and stack_drop are met at every corner of this table.

================  =========  ======  ========  =========  ==========  ======
Corner            Pout       PAE     pdc       H2         Drain peak  Duty
================  =========  ======  ========  =========  ==========  ======
tt                17.38 dBm  30.58%  158.3 mW  -39.9 dBc  4.08 V      0.4268
ff_hot            17.44 dBm  28.34%  173.6 mW  -38.6 dBc  4.14 V      0.4195
ss_cold           16.52 dBm  31.61%  122.0 mW  -44.3 dBc  3.82 V      0.4375
ss_hot            16.08 dBm  27.71%  123.4 mW  -46.0 dBc  3.70 V      0.4311
ff_cold           17.97 dBm  32.12%  175.3 mW  -37.4 dBc  4.33 V      0.4232
x_ss_hot_highdrv  17.05 dBm  26.56%  167.2 mW  -40.4 dBc  3.95 V      0.4381
================  =========  ======  ========  =========  ==========  ======

Rows pout, pae, h2, duty, vcas_ripple and duty_trim_room are met at every corner run, and pdc at
tt is 158.3 mW against 170 mW. Against the 6400 um core, PAE moves by -0.3 points at tt, +0.5 at
ff_hot, -1.3 at ss_cold and -1.7 at ss_hot, and the worst output power falls from 16.35 to
16.08 dBm (ss_hot). The gate edges at ss_cold read 116.1 and 91.3 ps against 116.7 and 91.6 ps.

Fix
---

The core is redrawn as attempt 6: M2 at 5280 um as 528 fingers of 10 um, 40 x 40 um MIM units, and
the board load at 14 ohm and X/R -0.15. Every row was rerun on it, and the datasheet's record
names each run. Row stack_coss is met at VDDPA 0.6 V at both low-supply crossings, at 0.896 at
x_ff_hot_low, where its margin is least. Attempts 3 to 5 show the trade. A larger MIM pair detunes
the 16 ohm load, and the 10 ohm load that suits the larger Cp raises the switch's peak beyond M2's
knee at the slow corners and M1's drop budget at ff_hot.
