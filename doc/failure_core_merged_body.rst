Body resistance of merged fingers
=================================

What failed
-----------

The first merged netlist wrote each transistor as one instance with summed w, nf, ad, as, pd
and ps. On the core bench it gave 17.28 dBm at tt and 15.81 dBm at ss_cold, against 17.52 and
16.33 dBm from Magic's netlist of the same layout, and drain efficiency fell from 54.5% to 49.7%
at tt (``signoff sim signoff/navec_core.toml core --corner C`` on 2026-12-23, extracted layout,
with the summed form and with ``-D extracted=``).

Cause
-----

The kit's BSIM4 cards for nfet_01v8 and nfet_g5v0d10v5 use rbodymod = 1 with 50 ohm body
resistors (rbdb, rbsb), which are model parameters and do not scale with nf. One instance with
nf = 360 has one 50 ohm network where 360 fingers have 360 in parallel, so its junction
capacitance is lossy at 1.95 GHz. DC current agrees to ten digits. A scratch small-signal run at
1 GHz (not kept) gave M1's gate an input conductance of 0.62 mS with nf = 360 against 1.7 uS
for 360 separate fingers, and the same 1.7 uS with m = 360.

Fix
---

layout/merge_extracted.py writes each set of exactly parallel, identical fingers as one finger
with m equal to their count, which simulates exactly as the separate fingers. Both figures then
agree with Magic's netlist to the last digit. The summed form is kept behind ``--summed``.

Note that ip/navec_core.sp writes M1, M2, XNL and XPL with nf, so the schematic simulations
carry the same lossy body network. That is still open.
