Trim pair area and the duty's spread
====================================

What failed
-----------

Row duty_trim_mismatch holds the duty's shift from the trim loop's own offset within 0.008 over
30 mismatch samples at ss_cold. With the 16/1 um pair and loads of navec_driver it reads -0.00821
at sample 25, with a balance spread of 4.94 mV (one standard deviation), so it misses by 0.0002
(`signoff sim signoff/navec.toml trimpair --corner ss_cold -j 1`, commit d3763cb).

Tried
-----

Each attempt was a scratch copy of commit a113c34 with the pair XNAR, XNAV and its loads XPAM,
XPAO grown at the same W/L of 16, so that the transconductor keeps its gm and the loop its gain.
Each ran the same command. The copies at 24/1.5 and 32/2 um carried junction perimeters that were
too small, which moves no DC figure of this bench.

============ ============= ================= ========================= ===========
Pair, loads  Gate area     Balance spread    Duty shift, 30 samples    Row
============ ============= ================= ========================= ===========
16/1 um      1.00          4.94 mV           -0.00821 to +0.00422      missed
20/1.25 um   1.56          4.46 mV           -0.00764 to +0.00405      met
24/1.5 um    2.25          4.17 mV           -0.00726 to +0.00409      met
32/2 um      4.00          3.85 mV           -0.00679 to +0.00413      met
============ ============= ================= ========================= ===========

Cause
-----

Four times the pair's area cut the spread by only 22%, not the half that the pair alone would
give. The rest comes from the sense path and the reference, the 0.35 um poly resistors XRF1
(48 um), XRMX (140 um) and the sixteen 9.5 um units of the 9/16 divider. The balance sits at
(9 - 7 Ra/Rb)/16 of VDRVI, so the ratio of XRF1 to XRMX reaches the duty at 7/16 of its mismatch.
Sample 25 stays the worst in every copy.

Why no larger pair was kept
---------------------------

Each larger pair meets the row on this bench, but none was kept. The pair's gate loads the
average node avg, whose filter of about 6 ns is set by XRF1 and XRMX in parallel (about
39 kohm) with the pair's gate and XCF1. A gate 1.56 to 4 times larger slows that pole, which adds phase lag near the
trim loop's crossover at the fast corners. The trim bench that measures that margin gave no
figure when these were tried (row trim_margin), and a change to the driver moves every
whole-circuit row, so a lever outside the loop was sought first.

Fix
---

The kit's mismatch model puts the largest share of the spread in the 9/16 reference divider
(see "Switch duty across corners", section "Meeting duty_trim_mismatch at ss_cold"). Its sixteen
units are now drawn on res_high_po_0p69 at 21 um, which keeps about 10.4 kohm a unit and gives
4.6 times the body area.
The reference node is not in the loop's signal path and keeps its 0.2 pF, so the loop's gain and
poles stay as they were, and at zero mismatch the ratio is still 9/16.

On a scratch copy of commit a113c34 with those units the trimpair bench read a duty shift from
-0.00583 to +0.00370 over 30 samples (one standard deviation 0.00242, balance spread 3.91 mV),
against the 0.00245 that the analysis predicted, with the same command as above. The pair and its
loads stay at 16/1 um. Row duty_trim_mismatch is met with 0.0022 of margin.
