Gate edges, attempt 10, with node a's pull-down scaled
======================================================

Attempt 9 (see "Gate edges, attempt 9, with the last stage tripled and its taper") brought each edge
at G1 within 60 ps at ss_cold with a 2280/520 um last stage, but lost cycles. Its sizes had left
XN1, the only pull-down of node a, at 3 um while a's load grew about 2.5 times. This attempt kept
every size of attempt 9 and scaled XN1 with that load, so that a falls as quickly as on commit
7c471a5. It was chosen before node a had been probed in attempt 9, on the reading that a's slow fall
held the on-time cut.

What was changed
----------------

The core and its layout are those of attempt 9 (XPL 2280 um in 6 columns of 38 fingers, XNL 520 um in
4 columns of 13 fingers, core 227.8 x 131.7 um), and the merged netlist is the same file. The driver
is that of attempt 9 with one change.

==========  =====================  =====================  =====================
Device      Commit 7c471a5         Attempt 9              Attempt 10
==========  =====================  =====================  =====================
XN1         3 um, nf 1             3 um, nf 1             7.5 um, nf 2
XP1         18 um, nf 2            36 um, nf 4            36 um, nf 4
==========  =====================  =====================  =====================

Every other driver device has the size in the table of attempt 9. All are L = 0.15 um.

How it was run
--------------

The attempt was a scratch copy of commit 7c471a5 of branch edges, rebuilt with ``make extracted`` and
run with
``OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 signoff sim signoff/navec.toml pa --corner ss_cold --samples 0 -j 1 --out build/edges_10_ss_cold``
(extracted core, every other block a schematic). No other corner or bench was run.

=================  ==================  ==================
Figure (ss_cold)   Commit 7c471a5      Attempt 10
=================  ==================  ==================
Rise at G1         116.7 ps            no edge
Fall at G1         91.6 ps             no edge
Duty               0.436               not printed
Pout               16.70 dBm           -20.42 dBm
pdc                123.0 mW            8.26 mW
ipa                47.45 mA            0.001 mA
idrv               23.20 mA            5.09 mA
vtrim              1.048 V             0.024 V
=================  ==================  ==================

Result
------

M1 never turned on. G1 stayed at VSS through the bench's window, the PA drew no current from VDDPA,
and rows duty, duty_trim_room, gate_rise and gate_fall were not measured.

Cause
-----

A second run of the same copy with the bench's saves extended to the driver's nodes
(``--out build/probe_10_ss_cold``, same figures as above) shows DRV_OK and okg high and lim at VSS, so
the driver was enabled and the cut idle. The wider XN1 moved a's trip down, and a now peaks at only
1.32 V. Through the two series 44 um devices, b then falls no lower than 0.45 V, c rises no higher
than 0.46 V, and DIN stays between 1.59 and 1.64 V, so XPL never turns on. With no pulse at the
replica, the trim fell to 0.024 V, towards the longest on-time, without effect. The driver's
note on XN1 describes a like failure at 4 um on the smaller chain. The probe of attempt 9, read after
this run, shows that the fault is a's swing and not its fall, so XN1 was the wrong device to change.
A stage this large needs XP1 and the first inverter that drives it grown with the gate at b, and
the on-time cut, timed from a, checked again. That is more than a resizing of the taper.
