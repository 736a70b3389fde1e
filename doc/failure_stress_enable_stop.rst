Drain ringing when EN falls
===========================

What failed
-----------

The stress bench failed at tt with the first cuts of every block in place. In every EN-low
sequence, M2 (``xpa.xcore.xm2``) reached a Vgd of 6.1 to 6.3 V against its 5.5 V rating, and
the upper Cp capacitor (``xpa.xcore.xcp1``) came within 0.1 V of its 5.0 V rating. An RF gap
also stops the switch, but it left M2 0.7 V of margin.

=================  ===================  ==================
Sequence           M2 peak Vgd (V)      XCP1 peak (V)
=================  ===================  ==================
steady             2.92                 3.25
rf_gap_30ns        4.76                 4.19
rf_gap_3ns         4.84                 4.21
en_low_100ns       6.24                 4.94
en_low_30ns        6.20                 4.91
en_low_10ns        6.24                 4.94
en_low_3ns         6.12                 4.87
en_low_1ns         6.28                 4.95
=================  ===================  ==================

Cause
-----

A separate run of the same circuit (EN low for 3 ns after 400 ns of steady operation) shows
the drain at 7.5 V about 1.8 ns after EN falls, against 4.2 V in steady state. ENI forces DIN
high within a nanosecond, so M1 stops at whatever RF phase EN happens to fall. The feed
inductor's current then flows into Cp and rings the drain up while VCAS is still near 1.5 V.
The VCAS hold-off and ramp protect the start of switching, but nothing protects its stop.

Fix
---

Open. The feed inductor's current must be brought down before M1 stops for good, for example by
letting M1 keep switching while VCAS ramps down after EN falls, so that M2 limits the current
over several tens of cycles. The stress bench covers the case in every EN-low sequence.
