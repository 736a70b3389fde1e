Switch duty across corners
==========================

Every figure here comes from the schematic. The first table is from the driver bench
(``signoff sim signoff/navec.toml driver --corner C``). The stage-by-stage table and the figures
under Tried come from one-off copies of the driver bench with extra probes, or of the driver, that
were not kept in the project. In ``signoff run signoff/navec.toml`` on 2026-12-23, after the changes
of "Thin-oxide overshoot in the driver and input stage", the duty is 0.445 at tt, 0.395 at ss_hot, 0.368 at ss_cold,
0.463 at ff_hot and 0.451 at ff_cold, and the rising edge at ss_cold is 85 ps.

What failed
-----------

The driver bench meets the duty window of 0.40 to 0.45 at tt only. At ss_cold the duty at M1's
gate is 0.365 and at ff_hot it is 0.46. The rising edge at M1's gate is 83 ps at ss_cold against
60 ps, and the drive detector qualifies in 22 ns (ff_cold, RF restart) to 47 ns (ss_cold, EN),
against a window of 25 to 60 ns.

=========  ======  ==================  ==================
Corner     duty    drvok_rise_ns (EN)  drvok_rise_rf_ns
=========  ======  ==================  ==================
tt         0.44    34.9                31.1
ss_cold    0.365   47.3                40.5
ff_hot     0.46    27.7                25.0
ff_cold    0.45    24.6                21.8
=========  ======  ==================  ==================

Cause
-----

You can follow the loss stage by stage. The table gives the fraction of the period in which each
node is in its M1-on state, from steady runs with the RF on from the start, read 60 ns after EN.

=========  ====================  ======  ======  ======  ======  =======  =======
Corner     g1 above the trip     s1 low  a high  b low   c high  DIN low  M1 gate
=========  ====================  ======  ======  ======  ======  =======  =======
tt         0.433                 0.414   0.408   0.416   0.411   0.434    0.445
ss_cold    0.424                 0.387   0.333   0.357   0.313   0.365    0.365
ss_hot     0.424                 0.390   0.373   0.367   0.350   0.376    0.392
ff_hot     0.437                 0.424   0.434   0.428   0.440   0.447    0.464
ff_cold    0.434                 0.427   0.418   0.431   0.425   0.446    0.451
=========  ====================  ======  ======  ======  ======  =======  =======

The rest offset holds the crossing at g1 within 0.013 over the corners. The spread comes after
it. At ss_cold (1.62 V, -40 C) the p-channel devices are weak, so every rising output is slower
than the falling one, and the stages whose high output is the M1-on pulse (a and c) shorten it by
0.05 each. The stages in between (b and DIN) lengthen their low pulses by less, because their
loads and input edges differ. The first inverter adds a further 0.02 at ss_cold, since the rest
offset leaves it less overdrive on the M1-on side.

Tried
-----

A low-pass before the coupling capacitor, to set the duty by the rest offset against a defined
slope, made the spread worse, because its RC moves by 25% over the corners in the same direction
as the transistors.

Wider p-channel devices in stages a and c (1.5 times) cut the spread from 0.10 to 0.03 (0.485 at
ss_cold to 0.517 at ff_hot), but they raise the duty at every corner by 0.05 to 0.12. Every knob
left to bring it down again acts more strongly at ss_cold than at ff_hot, because it works
through a delay that is longest at ss_cold. A larger rest offset (a third of the trip instead
of a quarter) lowered ss_cold by 0.087 and ff_hot by only 0.032. Wider n-channel devices in the
same stages lowered ss_cold by 0.11 and ff_hot by 0.06. No pair of these knobs reaches the window
at both ends.

A trim loop was then tried on a copy of the driver: DIN averaged over 6 ns, compared with 3/5 of
VDRVI by an n-channel pair whose one drain pulls vb down through 20 kohm and 6.4 pF, with the
p-channel devices of a and c 1.4 times wider so that the open-loop duty sits above the window at
every corner. The pair can only lower vb, so the rest bias without drive stays at a quarter below
the trip, as before. The loop rang (vb at tt moved from 0.73 V to 0.52 V and back to 0.59 V within
250 ns), because the 12 ns of the bias resistor into the coupling capacitor and the averaging
filter sit too close to the dominant pole at a loop gain of about 8 at ss_cold. At 250 ns the
duty read 0.40 at ss_cold, 0.42 at ss_hot, 0.46 at tt, 0.45 at ff_hot and 0.44 at ff_cold, not yet
settled. This cut is not in the driver.

Fix
---

The duty is now set by a cut on M1's on-pulse rather than by the taper alone. The p-channel devices of
stages a and c are 1.5 times wider (18 and 126 um), so that the pulse leaves the taper longer than the
target at every corner. A node d1 is discharged while a is high, through a fixed res_high_po path in
parallel with an n-channel device whose gate is the trim voltage vtrim. When d1 falls past the trip of
the inverter behind it, lim rises and okg ends the pulse at b. The same cut bounds the on-time when the
input stops (see "M1 on-time after a stopped input").

vtrim comes from a transconductor (low-threshold pair, 28 uA tail at tt) integrating on 2 pF. It
compares DIN averaged over 5 ns with 9/16 of VDRVI (4/7 at first), so DIN rests low for 7/16 of the
period. While DRV_OK is low the transconductor is off, the filter input is opened and parked at
the reference, and vtrim is preset to the bias gate voltage, so that the loop resumes balanced at each start. The
dominant pole is the integrator, and the only other pole is the 5 ns filter. A charge pump on DIN was
tried first and dropped, because the charge of its switch nodes moved its balance by 0.03 to 0.05 of
duty between corners.

Because the loop settles 40 to 80 ns after DRV_OK, the driver bench now reads the duty from 180 ns
and stops the RF at 420 periods.

==========  ======  =====================================================
Corner      duty    Run
==========  ======  =====================================================
tt          0.436   ``signoff sim signoff/navec.toml driver --corner tt``
ss_cold     0.419   ``signoff sim signoff/navec.toml driver --corner ss_cold``
ff_hot      0.432   scratch copy of the driver bench, duty read from 180 ns
==========  ======  =====================================================

All three come from the schematic on 2026-12-23 with the committed driver. The ff_hot
figure comes from a scratch copy of the driver bench that was not kept in the project. At ff_hot the transconductor's output
sits at its lower limit (avg 25 mV above ref), so the duty there is not yet regulated. A smaller trim
device (4 um) would lift the working point but has not been run. The ss_hot and ff_cold corners, the
loop-breaking margin run at vtrim and the ff check with VDRVI at 1.80 V have not been run yet.

The rising edge at M1's gate is still 82 ps at ss_cold (same scratch run). A core with M1 at 2400 um,
XPL 960 um, XNL 360 um and 150 fF on G1 was tried in a scratch pa run at tt: Pout 18.16 dBm, PAE 33.1%,
but 178.9 mW of DC power against the specification's 170 mW, so it was not kept. With the committed
driver and the unchanged core the same scratch pa run at tt gives Pout 17.95 dBm, PAE 34.5%, H2
-33.1 dBc and 162.6 mW.

The loop holds DIN, not M1's gate, so the core's last stage still moves the duty. With the reference
at 4/7, the slow, cold crossing with VDDPA at 0.6 V read 0.397 (``signoff sim tb/crossings.toml driver
--corner x_ss_cold_lowpa --samples 0``), and the ss_hot and ss_lowrc cases sat near 0.437. The
reference is now 9/16 of VDRVI, from sixteen matched units, which lifts every corner by about 0.008
and centres the spread in the window. These figures come from the schematic driver and the drawn
core's merged netlist, after the changes of "Thin-oxide overshoot in the on-time cut" and before the
hold capacitor on n2 was reduced to 50 fF.

================  ======  ======  =================================================================
Corner            duty    trim_v  Run
================  ======  ======  =================================================================
tt                0.436   0.942   ``signoff sim signoff/navec.toml driver --corner tt``
ss_hot            0.445   0.946   ``signoff sim signoff/navec.toml driver --corner ss_hot``
ss_cold           0.416   1.015   ``signoff sim signoff/navec.toml driver --corner ss_cold``
ff_hot            0.433   0.851   ``signoff sim signoff/navec.toml driver --corner ff_hot``
ff_cold           0.418   0.866   ``signoff sim signoff/navec.toml driver --corner ff_cold``
x_ss_cold_lowpa   0.408   1.016   ``signoff sim tb/crossings.toml driver --corner x_ss_cold_lowpa``
================  ======  ======  =================================================================

ss_hot keeps only 5 mV to the top of the window, so a further shift of the duty must come from a
smaller spread, not from the reference.


Duty read before the circuit settled
------------------------------------

Once the thin-oxide blocks ran from the local rail's VDRVI, DRV_OK rose 82 ns (ss_hot) to 153 ns
(ff_hot) after EN, against 25 to 47 ns in the first table above. The trim and the VCAS ramp start
only then. The driver bench still read the duty from 180 ns and gave 0.479 at ss_hot, against 0.45
at most. A scratch copy of the bench that read M1's gate against ground gave 0.480 at ss_hot, so the
miss did not come from reading against VSS. In that copy the duty over eight periods was 0.482 at
180 ns, 0.442 at 200 ns and 0.441 at 210 ns, while vtrim rose from 0.915 to 0.937 V.

Reading from 260 ns (commit 80e3822) brought every corner into the window, but the duty still
drifted. In two scratch copies at ss_cold with 10 mV added either way at the trim pair's reference
input, the duty over eight periods fell by 0.006 to 0.008 between 220 and 260 ns while vtrim moved
by less than 15 mV. VCAS was not probed there, but its ramp runs 100 to 200 ns after DRV_OK, so it
was most likely still ramping and the drain's swing still growing. The duty
and the gate edges are therefore now read by the pa bench, over the last eight periods of its
window (520 to 560 ns, with EN high from the start), where VCAS has settled. The pa bench leaves
them out, so that their rows fail, if the duty over the first eight saved periods differs by more
than 0.002. This adds no simulation, and the driver bench keeps only DRV_OK and the rest level,
read from 303 ns runs as before.

The figures below come from ``signoff sim signoff/navec.toml pa --corner C --samples 0 -j 1`` on
commit 5c52ead (drawn core's merged netlist, other blocks schematic), read against VSS.

=========  ======  ==================================================
Corner     Duty    Note
=========  ======  ==================================================
tt         0.429
ss_hot     0.437
ss_cold    0.403   0.386 with a 0 V source added in the driver, below
ff_hot     0.433
ff_cold    0.412
=========  ======  ==================================================

Two steady states at ss_cold
----------------------------

At ss_cold the same circuit settles at two different duties. A scratch copy of the pa bench whose
driver has a 0 V source in series with the trim pair's reference input (XNAR's gate) gave a duty of
0.386 and 108.6 mW, against 0.403 and 112.3 mW for the committed netlist. Each run passed the pa
bench's settling check (the duty moved by less than 0.002 between 520 and 560 ns), and the edges
were within 1.3 ps of each other. The source changes nothing in the circuit, only the simulator's
path to the steady state, so the duty at ss_cold has at least two stable values about 0.017 apart.
The lower one misses row duty by 0.014. Its mechanism has not been found yet. The trim loop, the
on-time cut and the slow VCAS ramp all act on the pulse width at once, and at ss_cold the loop has
little authority over it (see below).

Duty under the trim pair's mismatch
-----------------------------------

This section describes the bench of commit 923824e, which held DIN. It was replaced on commit
8fcaf1a; see "Trim pair offset through the loop's own equation" below.


The trim loop integrates every offset away except its own, so the duty's spread from the trim comes
from the transconductor's pair, its loads, its bias and the 9/16 reference divider. The trimpair
bench (``tb/trimpair.py``) takes exactly those devices from navec_driver, holds vtrim at its working
point and finds the input at which the pair's output current is zero, with and without the sample's
mismatch. The shift of that balance point becomes a duty shift through the sensitivity that three
scratch pa runs at ss_cold gave, with -10, 0 and +10 mV in series with the pair's reference input
(duty 0.388, 0.386 and 0.384). The duty therefore moves by -0.26 per volt above the balance point and
by -0.16 per volt below it, much less than 1/VDRVI, because at ss_cold the on-time cut has little
authority over the pulse.

Row duty_trim_mismatch adds that shift to the pa bench's nominal duty of 0.403 at ss_cold, over 30
samples (``signoff sim signoff/navec.toml trimpair --corner ss_cold --samples 30 -j 1``, commit
923824e, schematic driver). The balance point spreads by 7.66 mV (one standard deviation, -15.0 to
+16.5 mV), and the duty by 0.0016, from 0.399 to 0.405. Two samples fall below 0.40, so the row
misses. The whole row takes about 30 s of CPU (about 1 s for each sample, two small DC runs).

The bench uses the nominal duty and the sensitivities as constants, and stops with an error once
navec_driver differs from the driver that they were measured on. With the nominal at 0.403, any
spread at all reaches the floor. Lifting the duty at ss_cold by about 0.01 without taking ss_hot
(0.437) past 0.45, and explaining the two steady states above, come before any change to the pair.


Duty at M1's gate with the last stage in the loop
-------------------------------------------------

What failed
~~~~~~~~~~~

On commit 15b947a (drawn core with M1 at 2160 um and its last stage at 760/260 um, series resistances
in the merged netlist, the thin-oxide blocks on navec_rail's VDRVI), row duty missed at two corners:
0.4614 at ss_hot and 0.4548 at ff_hot, against 0.45 (``signoff sim signoff/navec.toml pa --corner C
--samples 0 -j 1``). The spread over the five corners was 0.421 to 0.461.

Cause
~~~~~

The loop held DIN's average at 9/16 of VDRVI, so the core's last stage, inside navec_core and outside
the loop, added its own corner and temperature skew to the duty at M1's gate (hot corners high).

Fix
~~~

The loop now senses a copy of M1's gate. The core's pins stay as they were: a new pin would have to be
drawn, and tb/stack.sp, tb/stab.sp, tb/core.sp and tb/loadpull.py instantiate navec_core with its five
pins. navec_driver holds g1r, the output of a replica of the core's last stage at 1/40 (XPLR 19 um,
XNLR 6.5 um), driven by DIN and loaded by 54 um of nfet_01v8 gate (XM1R, M1 over 40) and a 3.7 um MIM
square (XCG1R, about 1/40 of G1's 1.1 pF of drawn wiring). g1r's average goes through XRF1 (48 um)
into a node mx, which XRMX (160 um, header XPMX) mixes with VDRVI, and then through the pass gate to
avg. The mix keeps the pair's inputs near 9/16 of VDRVI, where the low-threshold pair has its
headroom at ss_cold; g1r's own average (about 0.40 of VDRVI) would leave the tail too little. The pair's
inputs are swapped (avg at XNAR, ref at XNAV), since g1r is high while M1 is on and DIN was low. The
pass gate now carries no DC current: in a first version with the mix ahead of it, its resistance
added to XRF1 and moved the balance by corner. The pair and its loads grew from 4/0.5 um to 16/1 um
(see the offset below), the filter capacitor XCF1 went from 10 to 5 um squares beside the larger
gate, and the integrator XCT from 45 to 60 um squares (4 to 7.2 pF), because the loop's gain at
ff_cold was higher than before (about 5 dB at 10 MHz on commit 8fcaf1a against commit 15b947a, trim
bench). g1r, seen in scratch copies of the pa bench that also wrote it, stays within 0.0037 of G1's
duty at every corner (0.4244 against 0.4271 at tt, 0.4300 against 0.4337 at ff_hot).

The first pa runs, on scratch copies with extra probes (same circuits as the commits named):

===================================  =======  =======  =======  =======  =======
Version                              tt       ss_hot   ss_cold  ff_hot   ff_cold
===================================  =======  =======  =======  =======  =======
15b947a, loop on DIN                 0.4488   0.4614   0.4211   0.4548   0.4270
replica, lmix 144 (scratch)          0.4119   0.4085   0.4203   0.4189   0.4072
8fcaf1a, lmix 160                    0.4271   0.4243   0.4203   0.4338   0.4238
===================================  =======  =======  =======  =======  =======

lmix sets the balance: 144 put every regulated corner about 0.015 lower. At ss_cold the duty did not
move, because the loop has no authority there (below).

The figures of commit b7a47dc (XCF1 at 5 um, integrator still 4 pF) from
``signoff sim signoff/navec.toml pa --corner C --samples 0 -j 1``:

=========  ======  =======  =======  =========  ======  ========  =========
Corner     duty    rise ps  fall ps  pout dBm   pae %   pdc mW    h2 dBc
=========  ======  =======  =======  =========  ======  ========  =========
tt         0.4273  89.3     75.4     17.48      30.79   161.4     -38.7
ss_hot     0.4244  109.8    104.0    16.30      29.24   124.4     -44.7
ss_cold    0.4203  116.7    92.4     16.56      32.74   118.9     -43.5
ff_hot     0.4335  92.4     81.1     17.54      27.81   181.2     -36.9
ff_cold    0.4237  84.0     59.1     17.95      31.30   179.2     -36.7
=========  ======  =======  =======  =========  ======  ========  =========

The figures of commit 52bf2ef (integrator at 7.2 pF), the same command:

=========  ======  =======  =======  =========  ======  ========  =========
Corner     duty    rise ps  fall ps  pout dBm   pae %   pdc mW    h2 dBc
=========  ======  =======  =======  =========  ======  ========  =========
tt         0.4273  89.3     75.4     17.48      30.79   161.4     -38.7
ss_hot     0.4244  109.8    104.0    16.30      29.24   124.4     -44.7
ss_cold    0.4204  116.7    92.4     16.56      32.74   119.0     -43.5
ff_hot     0.4332  92.4     81.1     17.53      27.81   181.1     -36.9
ff_cold    0.4236  84.0     59.1     17.95      31.30   179.2     -36.7
=========  ======  =======  =======  =========  ======  ========  =========

Row duty is met at every corner, from 0.4204 (ss_cold) to 0.4332 (ff_hot), with 0.017 to the top of
the window and 0.020 to its floor, and row duty_trim_room is met at ss_cold. The ss_cold figure is
the pa bench's at reltol 1e-3; see below for its error.

The edges are those of commit 15b947a within 1 ps, except the fall at ss_hot (104.0 against
101.8 ps), so rows gate_rise and gate_fall are no worse at ss_cold. pdc at tt falls from 166.8 to
161.4 mW, as the duty at tt falls from 0.449 to 0.427, and PAE at ff_hot from 27.96% to 27.81%.

No authority at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the on-time cut never fires. In a scratch copy of the pa bench on commit 8fcaf1a that wrote
the driver's nodes, d1 falls only to 1.46 V in each pulse and lim stays at 0 V, so the pulse is the
taper's own, and vtrim runs to its floor (0.19 V, avg 116 mV below ref). A longer fixed discharge
changes nothing (llim 24 and 28 gave 0.4087 and 0.4088 in the run with the source below, against
0.4085 at 20). The loop that held DIN was in the same state: on commit 15b947a, in a scratch copy
with probes, vtrim was still rising at 0.25 V/us between 520 and 560 ns, with avg 13.5 mV below ref.
Every other corner regulates (avg within 7.5 mV of ref, vtrim 0.89 to 0.98 V).

Two steady states at ss_cold: the simulator's tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch copy of commit 8fcaf1a with a 0 V source in series with XNAR's gate gave 0.4085 at ss_cold
against 0.4203 without it, so the new loop shows the two states too. Reading every stage of the
driver in both runs (fraction of the period in the M1-on state) shows where they part:

==========================  ======  ======  ======  ======  =======  ======
Run at ss_cold              s1 low  a high  b low   c high  DIN low  G1
==========================  ======  ======  ======  ======  =======  ======
reltol 1e-3, no source      0.3720  0.3238  0.3756  0.3514  0.4174   0.4203
reltol 1e-3, 0 V source     0.3704  0.3207  0.3710  0.3444  0.4084   0.4085
reltol 1e-4, no source      0.3706  0.3210  0.3715  0.3450  0.4092   0.4095
reltol 1e-4, 0 V source     0.3706  0.3210  0.3715  0.3450  0.4093   0.4097
==========================  ======  ======  ======  ======  =======  ======

The first inverter's input agrees within 0.0007 in all four (high for 0.378 of the period, average 0.512 V),
and vb, VDRVI and VCAS agree within 1 mV. A difference of 0.0016 at s1 (0.8 ps) becomes 0.012 at G1:
at ss_cold the taper's pulses barely reach the rail (a peaks at 1.50 V, c at 1.55 V, against 1.58 V),
and a chain of such pulses multiplies each timing error, here by about 7 from s1 to G1. With reltol 1e-3, the
project's setting, the simulator's timing error at the first stages is of that order, and it settles
differently with the extra source. With reltol 1e-4 (``options = "method=gear reltol=1e-4"`` in
scratch copies of signoff/navec.toml) the two runs agree within 0.0002 at every stage, and both sit
at the lower value. So there is one steady state, at about 0.410 on commit 8fcaf1a, and the pa
bench's 0.4203 at ss_cold is 0.011 high. The loop that held DIN was in the same regime at ss_cold,
which explains the earlier 0.403 and 0.386. The loop cannot take the error away there, because it
has no authority at ss_cold.

Trim pair offset through the loop's own equation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tb/trimpair.py no longer types in a nominal duty, sensitivities or a hash. It takes the pair, its
bias and tail, its loads, the 9/16 divider and the sense path (XRF1, XRMX, XPMX, XTFN, XTFP, XNAP)
from $SIGNOFF_NETLIST with the driver's own parameters, holds vtrim at the bias gate nb (the level
that the driver presets it to), drives the sense node g1r with a DC source and finds where the pair's
output current is zero, with and without the sample's mismatch. The loop holds g1r's average at that
point, and g1r swings from VSS to VDRVI, so the shift of the point over VDRVI is the duty's shift to
first order, and an upper bound where the loop has less authority. Row duty_trim_mismatch holds that
shift within 0.008 over 30 samples at ss_cold, and the new row duty_trim_room holds the pa bench's
duty at ss_cold within 0.408 to 0.442, so that duty plus shift stays within 0.40 to 0.45.

``signoff sim signoff/navec.toml trimpair --corner ss_cold --samples 30 -j 2`` on commit 52bf2ef
(and 8fcaf1a, the same devices): the balance is 0.4313 of VDRVI, its shift spreads by 4.20 mV (one
standard deviation, -9.45 to +7.23 mV), and the duty shift by 0.0026, from -0.0058 to +0.0045. The
row is met. With the first 4/0.5 um pair and loads (scratch copy, same bench) the spread was 9.47 mV
and 0.0059, from -0.0119 to +0.0095, so the 16/1 um devices halve it. Each sample takes about 4 s of
CPU.

Trim loop margin
~~~~~~~~~~~~~~~~

The trim bench injected its tones from 140 ns and read them from 220 ns. DRV_OK now rises 82 to 153 ns
after EN and VCAS ramps for 100 to 200 ns after it, so the window held the ramp: on commit 15b947a
the bench printed 426.4 deg at ff_cold, with the lowest tone at +66.8 deg, which no loop can give. It
now injects from 400 ns and reads from 480 ns (commit b7a47dc). On commit b7a47dc
(``signoff sim signoff/navec.toml trim --corner C --samples 0 -j 1``) it gave 73.8 deg at 5.8 MHz at
tt, 72.5 deg at 5.0 MHz at ss_hot and 62.1 deg at 8.5 MHz at ff_hot. At ff_cold the lowest tone
still read +71.5 deg and the figure (397.4 deg) is void; between 10 and 20 MHz the gain fell from
+4.6 to -3.1 dB with -130.5 and -150.8 deg, about 38 deg at the crossover. At ss_cold the bench
stops with no crossing, as the loop has no authority there (gain -18 dB at 2.5 MHz). Commit 52bf2ef
raises the integrator to 7.2 pF for ff_cold.

On commit 52bf2ef the same command gave 78.4 deg at 3.5 MHz at tt (tones from +3.2 dB and -97 deg at
2.5 MHz to -18.0 dB and -142 deg at 20 MHz, an integrator with one further pole). At ff_hot and
ff_cold the lowest tone still reads a positive phase (+65 and +57 deg) and the printed figures
(95.9 and 405.3 deg) are void. At ff_cold the gain falls from +0.6 dB at 10 MHz (-133.7 deg) to
-8.1 dB at 20 MHz (-148.4 deg), about 46 deg at a crossover near 10.5 MHz if those two tones are
trusted. At ss_hot it gave 75.5 deg at 3.1 MHz, a clean set of tones. A scratch copy of commit
52bf2ef whose tones were 10 mV instead of 3 mV read 47.1 deg at 10.5 MHz at ff_cold (+18.5 dB and
-43.6 deg at 2.5 MHz, +0.6 dB and -131.6 deg at 10 MHz) and 103.7 deg at 3.7 MHz at ff_hot, whose
lowest tone still reads -59.7 deg. So something at the fast corners, where navec_rail regulates,
disturbs the lowest tones, and 3 mV is too small against it. At ff_cold the loop keeps about 47 deg,
against 61.1 deg that the README gave for the loop that held DIN, from an earlier commit with the earlier window; its crossover there is three times that at tt. The
bench at ss_cold was not run on this commit; on commit b7a47dc it found no crossing.

Halving the mix's resistors (XRF1 24 um, lmix 80 um) in a scratch copy of commit 52bf2ef moved the
filter's pole up and gave 52.3 deg at 12.3 MHz at ff_cold (10 mV tones), but the balance moved by
corner: the pa bench gave 0.4180 at tt, 0.4019 at ss_hot, 0.4204 at ss_cold, 0.4279 at ff_hot and
0.4216 at ff_cold, so ss_hot fell by 0.023 while ff_cold fell by 0.002. It was not kept; the cause was
not looked into. Its trimpair spread was 0.0027 (one standard deviation, -0.0065 to +0.0043).

On the same commit the driver bench (tt, ss_cold, ff_hot: drvok_fall at most 1.79 ns, rest level at
least 0.984), the idle bench (tt, ss_cold, ff_hot: rest_gate at most 68 uV, rest_level at least 0.984)
and the startup bench at tt (settled in 292.9 ns) meet their rows
(``signoff sim signoff/navec.toml BENCH --corner C --samples 0``).

Not run, and open
~~~~~~~~~~~~~~~~~

The stress bench was not run. Thin-oxide devices added: XPLR (pfet_01v8, 19 um), XNLR (nfet_01v8,
6.5 um), XM1R (nfet_01v8, 54 um, all terminals but the gate on VSS), XPMX (pfet_01v8, 8 um); rewired:
XTFN and XTFP (now between mx and avg); resized: XNAR, XNAV (nfet_01v8_lvt) and XPAM, XPAO
(pfet_01v8_lvt), 4/0.5 to 16/1 um. The stack, function, ctrl, idle, startup, driver, stab and
crossings benches were not run on the new driver.

The duty at ss_cold is the open-loop taper's, about 0.410 with reltol 1e-4, and the pa bench at the
project's reltol 1e-3 reads it 0.011 high. It is 0.002 above the floor of row duty_trim_room. To give
the loop authority there, the taper's pulse at ss_cold must be longer than the target, so that the cut
fires (for example wider p-channel devices in stages a and c); this also takes the chain out of the
regime in which it multiplies timing errors. It was not tried. The trim bench at ff_cold still reads a
void lowest tone.


Trim authority at ss_cold and the trim bench at the fast corners
-----------------------------------------------------------------

What failed
~~~~~~~~~~~

On commit 52bf2ef the on-time cut never fired at ss_cold and vtrim sat at its floor (0.19 V), so the
duty there was the taper's own and depended on the simulator's tolerance (0.4204 at reltol 1e-3,
0.4097 at 1e-4). The trim bench found no crossover at ss_cold, and at ff_hot and ff_cold its lowest
tone read +57 to +71 deg, so the printed margins (96 and 405 deg) meant nothing.

Cause
~~~~~

Two causes stood behind the missing authority. With the 760/260 um last stage and VDRVI at about
1.58 V, the chain's own pulse at ss_cold (about 0.41) was shorter than the loop's target (0.431), so
the loop asked for a longer pulse than the taper could give. Once the chain's pulse was made longer,
the loop rang at ss_cold with a period of 140 to 220 ns and an amplitude of 0.03 to 0.05 of duty, and
a smaller tail current or a larger integrator only slowed the ringing. The pass gate between the mix
node and avg (XTFN 1 um, XTFP 2 um, standard threshold) is nearly off at ss_cold, since avg sits near
0.9 V with 1.58 V on the gates. A DC operating point of the pass gate alone at ss_cold gave 1.4 uS
(about 0.7 Mohm) against 98 uS at tt, which with about 0.19 pF at avg puts a pole near 1 MHz into
the loop.

The trim bench's lowest tone is at 2.5 MHz, where the loop gain at the fast corners is near 20 dB, so
the driven side of the break carries only about a tenth of the injected tone (0.3 mV with 3 mV
tones). At ff_hot vtrim still drifts by tens of mV over the bench's window as the loop settles
(36 mV from 300 to 560 ns in a scratch pa run), and a plain transform over one period of the lowest
tone takes part of that drift for the tone.

Fix
~~~

The driver now has these changes (commit 974c069):

=========  ==================================  ==================================================
Device     Was                                 Now
=========  ==================================  ==================================================
XN1        nfet_01v8, 4 um                     nfet_01v8, 3 um
XN3        nfet_01v8, 28 um                    nfet_01v8, 20 um
XTFP       pfet_01v8, 2/0.15 um                pfet_01v8_lvt, 4/0.35 um
lmix       160 um                              140 um
=========  ==================================  ==================================================

Narrower n-channel devices in stages a and c slow the falling edges that end M1's pulse, so the chain's
pulse at ss_cold outlasts the target and the cut fires there. This was chosen over wider p-channel
devices, which load s1 and b and cost driver power. A variant with XP1 at 27 um and XP3 at 170 um
also made the cut fire at ss_cold in a scratch pa run with the old pass gate, and rang there in the
same way. The low-threshold pass gate gives about 6 kohm at ss_cold (168 uS in the same operating point). With lmix at 160 the new
chain left the regulated duty at 0.454 at ss_cold and 0.4435 at tt (scratch runs), so lmix is now 140,
which puts the balance at 0.4125 of VDRVI at DC.

The trim bench (tb/trim.py) now injects 10 mV tones and fits all six tones in one least-squares fit
together with a quadratic drift of each side, instead of a transform after removing the mean. It
refits with a linear drift and stops with an error, printing no margin, when any tone then moves by
more than 3 deg or 0.5 dB, or when a tone's phase lies outside -270 to 0 deg, which no integrating
loop gives. It still stops when the gain does not cross 0 dB between the tones. The window and the
run are unchanged (tones from 400 ns, read from 480 to 880 ns).

The figures below come from ``signoff sim signoff/navec.toml pa --corner C --samples 0 -j 1`` on commit
974c069, with the drawn core's merged netlist and the other blocks from the schematic. trim_v is vtrim's
mean over the last 20 periods, which the pa bench now prints.

=========  ======  =======  =======  =========  ======  ========  =========  ======
Corner     duty    rise ps  fall ps  pout dBm   pae %   pdc mW    h2 dBc     trim_v
=========  ======  =======  =======  =========  ======  ========  =========  ======
tt         0.4263  88.9     75.7     17.48      30.88   160.8     -38.8      1.162
ss_hot     0.4299  110.6    104.7    16.34      29.43   125.0     -44.5      1.029
ss_cold    0.4362  116.8    91.6     16.70      32.95   122.8     -43.3      1.048
ff_hot     0.4153  91.6     81.8     17.41      27.81   175.3     -37.9      1.098
ff_cold    0.4226  84.1     59.3     17.95      31.34   178.7     -36.7      0.963
=========  ======  =======  =======  =========  ======  ========  =========  ======

vtrim sits between 0.96 and 1.16 V at every corner, well above its floor of 0.19 V and below VDRVI.
A scratch copy with ``options = "method=gear reltol=1e-4"`` in signoff/navec.toml gave 0.4364 at
ss_cold, against 0.4362 at the project's 1e-3, so the duty there no longer depends on the tolerance.
Rows duty and duty_trim_room are met. The ss_cold duty is 0.0058 below the top of duty_trim_room.
At ff_hot the duty still rises by 0.0008 over the bench's 40 ns window, within its 0.002 check,
because the trim device's gain is lowest there and the loop settles slowly.

``signoff sim signoff/navec.toml trim --corner C --samples 0 -j 1`` on commit 974c069 with the new
trim bench stops with an error at ss_cold, ff_hot and ff_cold, so row trim_margin is not met there.
The table gives, for each fit of the same run, the lowest two tones (gain in dB and phase in deg)
and the margin that the tones would give. "Mean only" is the bench's former analysis on the 10 mV
run.

=========  =============  ==================  ==================  ===========================
Corner     Fit            2.5 MHz             5 MHz               Margin
=========  =============  ==================  ==================  ===========================
ss_cold    mean only      +3.60, -98.8        -3.39, -108.9       76.0 deg at 3.57 MHz
ss_cold    linear drift   +3.91, -77.9        -2.87, -102.2       88.1 deg at 3.73 MHz
ss_cold    quadratic      +2.05, -78.5        -3.14, -101.2       92.6 deg at 3.29 MHz
ff_cold    mean only      +4.79, -30.3        +2.21, -88.8        83.3 deg at 6.06 MHz
ff_cold    linear drift   +4.58, -92.5        -0.27, -98.2        82.2 deg at 4.81 MHz
ff_cold    quadratic      +5.54, -94.2        -0.16, -99.2        81.0 deg at 4.90 MHz
ff_hot     mean only      -3.06, +157.8       +6.76, +88.4        void
ff_hot     linear drift   -7.42, -134.2       -13.34, -99.5       no crossing
ff_hot     quadratic      -7.59, -128.8       -12.75, -98.2       no crossing
=========  =============  ==================  ==================  ===========================

The tones from 5 MHz up agree within a few degrees between the two drift fits at every corner,
and the check refuses only the lowest tone, which has a single period in the 400 ns window, so
that a slow drift and the tone cannot be told apart well. At ss_cold its gain moves by 1.9 dB
between the fits, at ff_cold by 1.0 dB and 1.7 deg, and at ff_hot by 5.3 deg. At ff_hot the loop
gain is below 0 dB already at 2.5 MHz, so its crossover lies below the lowest tone: with vtrim at
1.10 V the trim device has more overdrive there and less gain, and the loop settles slowly, which is
also the drift that disturbed the lowest tone with 3 mV tones. At tt and ss_hot the bench stops on the lowest tone too (21.4 deg and 1.64 dB at tt, 7.1 deg and
1.35 dB at ss_hot), and the fitted gain is already below 0 dB at 2.5 MHz there (-10.6 dB at tt,
-4.1 dB at ss_hot, quadratic fit), against +3.2 dB at tt on commit 52bf2ef. The crossover fell below
the lowest tone at three corners, since vtrim's working point rose from about 0.9 V to 1.03 to 1.16 V,
where the trim device has less gain. A scratch copy of the bench with 20 mV tones read from 560 to 960 ns at
ff_hot agrees from 5 MHz up (-10.4 to -11.6 dB and -96 to -106 deg at 5 MHz, -17.9 to -18.9 dB at
10 MHz, over the three fits) and finds no crossing either. Its own check stopped it, since its last
saved point fell a step short of the window's end, so these figures come from refitting its data.

On the same commit the driver bench meets drvok_fall at tt (1.80 ns) and ss_cold (1.11 ns), with
rest_high_frac 0.9945 and 0.9999 (``signoff sim signoff/navec.toml driver --corner C --samples 0``).

``signoff sim signoff/navec.toml trimpair --corner ss_cold --samples 30 -j 2`` on commit 974c069 gives
a balance of 0.4126 of VDRVI, a shift that spreads by 4.94 mV (one standard deviation, -13.29 to
+6.84 mV) and a duty shift from -0.00821 to +0.00422 (0.00305 one standard deviation). Sample 25 is
0.0002 below the bound of -0.008, so row duty_trim_mismatch misses. Two scratch copies of the same
bench give -0.00791 to +0.00407 with lmix at 160 um and the new XTFP, and -0.00613 to +0.00451 (4.37 mV)
with lmix at 140 um and the old XTFP. XTFP carries no DC current in that bench, so the low-threshold
device most likely changes which mismatch draws the other devices receive rather than the balance
itself, but this has not been shown. The shorter lmix adds about 3% to the shift, since the pair's
offset reaches the sense node scaled by (R_a + R_b) / R_b.

The idle bench at tt meets its rows (``signoff sim signoff/navec.toml idle --corner tt --samples 0``
on commit 974c069: rest_gate 0.24 uV, rest_level 0.9957, VDDPA current 1.4 nA). The stress bench was
not run. Thin-oxide devices resized: XN1 (nfet_01v8, 4 to 3 um), XN3 (nfet_01v8, 28 to 20 um); changed: XTFP
(pfet_01v8 2/0.15 um to pfet_01v8_lvt 4/0.35 um). No device was added.

Open
~~~~

Row duty_trim_mismatch misses by 0.0002 at one of 30 samples and stands in signoff/pending. Row trim_margin has no trusted figure at any corner. The bench needs at least two periods of its
lowest tone in the window, which means a longer window and more CPU time, and the loop needs more
gain at tt, ss_hot and ff_hot (a larger trim device or a lower vtrim working point) so that its
crossover comes back above the lowest tone and it settles within the pa bench's run, without raising
the gain at ss_cold and ff_cold.

Meeting duty_trim_mismatch at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This section is an analysis from the kit's mismatch model. No circuit was changed and nothing was
run for it. Row duty_trim_mismatch misses by 0.0002 at one sample of 30 (-0.00821, sample 25, with
the trimpair bench on commit 974c069). The balance spreads by 4.94 mV at the sense node, which is
3.68 mV at the pair's inputs, because the mix passes the sense node to avg scaled by R_b / (R_a +
R_b) = 140/188. The kit's continuous ngspice models give each device's mismatch as a coefficient over
the square root of its area (their global mismatch parameters). With them the spread splits as
follows. The load term is what remains of the measured spread, since its share also depends on the
loads' transconductance against the pair's.

==================  ===================================  ==============================  ============
Group               Devices                              Kit coefficient                 One sigma
==================  ===================================  ==============================  ============
Input pair          XNAR, XNAV, nfet_01v8_lvt 16/1 um    5.456 mV um on VT               1.93 mV
9/16 reference      XRR1 to XRR16, res_high_po_0p35,     2.06 % um (body), 6.3 %         2.49 mV
                    9.5 um, 1.24 % a unit                um^0.5 (heads)
Mix                 XRF1, XRMX                           the same                        1.12 mV
Loads               XPAM, XPAO, pfet_01v8_lvt 16/1 um    10.89 mV um on VT               about 1.5 mV
All, measured                                                                            3.68 mV
==================  ===================================  ==============================  ============

The reference is the largest term. Its sixteen units sit seven above and nine below the tap, so the
tap moves by sqrt(7 x 9^2 + 9 x 7^2) / 16^2 = 0.124 of one unit's spread, 0.154 % of VDRVI, which is
2.49 mV at 1.62 V.

The lever that meets the row is the reference divider's area. Drawn on res_high_po_0p69 at about
21 um, each unit keeps its 10.4 kohm and has 4.6 times the body area, so its spread falls from 1.24
to 0.58 % and the reference term from 2.49 to 1.17 mV. The spread at the pair's inputs then falls
from 3.68 to about 2.95 mV, and the duty shift's one sigma from 0.00305 to about 0.00245. The worst
sample of 30 sits 2.7 sigma out, so it would be near -0.0066, against the bound of 0.008. Each
sample draws its own units, so sample 25 does not scale exactly with the spread. The cost is poly
area, about 230 um^2 of resistor body against 50 um^2 now, plus heads and spacing. The divider
draws the same current from VDRVI, and the reference node is not in the loop's signal path and keeps
its 0.2 pF (XCRF), so the loop's margin and settling do not change. The divider's own capacitance
grows by a few tens of fF, which adds little to the reference's settling at enable.

The other groups are weaker levers and each costs loop margin. A 32/2 um pair halves its own term,
but the spread at the inputs falls only to about 3.30 mV, and the pair's gate then puts about four
times its capacitance on avg, where the 5 ns filter sets the loop's second pole. 32/2 um loads would
lower the spread to about 3.44 mV and move the mirror's pole at om down by about four times.
Before the divider is changed, you should confirm the split with the trimpair bench at ss_cold on a
scratch copy of the driver with the wider units.

The split was then confirmed and the divider changed. The trimpair bench on a scratch copy with
the wider units read -0.00583 to +0.00370 (one standard deviation 0.00242), and the pairs of 20/1.25
to 32/2 um read -0.00764 to -0.00679 ("Trim pair area and the duty's spread"). navec_driver now
draws the divider's units on res_high_po_0p69 at 21 um.
