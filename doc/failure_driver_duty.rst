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
