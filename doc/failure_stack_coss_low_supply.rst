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
0   6400 um (640 x 10 um), 30x20 um  4.65 pF     0.964           393 gate, 95 S2, 41.6 RFOUT   committed core
1   4480 um (448 x 10 um), 40x40 um  4.83 pF     0.882           474 gate, 101 S2, 48.9 RFOUT  gate and RFOUT
                                                                                               budgets missed
2   4480 um (640 x 7 um), 40x40 um   not run     not run         352 gate, 113 S2, 58.7 RFOUT  S2 and RFOUT
                                                                                               budgets missed
3   5280 um (528 x 10 um), 45x40 um  5.23 pF     0.884           433 gate, 98 S2, 44.9 RFOUT   PAE 2.8 points
                                                                                               lower at tt
4   5280 um (528 x 10 um), 40x40 um  5.02 pF     0.896           433 gate, 98 S2, 44.9 RFOUT   PAE 1.9 points
                                                                                               lower at tt
==  ===============================  ==========  ==============  ============================  =================

Attempt 1 was simulated on the committed core's merged netlist with M2's multiplier and the MIM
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

The switch has room for a lower load. On the committed core the stack bench reads a peak switch
current of 89.4 mA at ss_hot against M2's saturation current of 210 mA (row stack_isat, ratio 2.35
against 1.3) and a drop across M1 of 55.7 mV (row stack_drop, against 0.1 V), and at ss_cold a
ratio of 2.08 and a drop of 53.7 mV. Attempt 4 reads ratios of 2.51 at ss_hot and 2.07 at ss_cold,
and drops of 45.7 mV and 47.3 mV, with Cp 5.20 pF and a fraction of 0.653 at 1.8 V. These figures
come from ``signoff sim signoff/navec.toml stack --corner C --samples 0 -j 1`` on commit 7c471a5
and on attempt 4's scratch copy of it, on the extracted core.

Decision
--------

The core keeps M2 at 6400 um and the 30 x 20 um MIM units. Meeting stack_coss at VDDPA 0.6 V costs
about 2 points of PAE at full power at tt, 1 point at ff_hot, where PAE has the least margin of the
sign-off corners, and 3.8 points at ss_cold in attempt 3. The crossing x_ss_hot_highdrv already reads
27.11% (see "Crossing runs"). The low-supply case itself works. Pout follows the
(VDD - Vk)^2 law within 0.144 dB at tt over the whole VDDPA range (ctrl bench at tt on commit
5292adb), and the model rows are met at every corner. The case stays listed in
signoff/pending under the crossings. To mend it without the PAE loss, redraw the core as in attempt 4
and then move the load to the larger Cp with ``make loadpull``, since the Class-E load for a Cp 8%
larger is about 8% lower in resistance. That redraw reruns every row.
