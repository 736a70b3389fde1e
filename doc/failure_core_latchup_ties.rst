Latch-up ties in the drawn core
===============================

What failed
-----------

The first layout of navec_core passed the kit's KLayout deck and LVS, but Magic's full rules
reported 904 points of n diffusion farther than 15 um from a substrate tie (LU.2) in M1 and M2,
and 14 points of XPL's p diffusion farther than 15 um from a well tie (LU.3). The run was
``signoff run signoff/navec_core.toml --only drc,lvs,pex`` on 2026-12-23.

Cause
-----

The only substrate tie was one strip under the ground bus, and XPL had one well tie above it.
M2 reaches 110 um above that strip, and the KLayout deck does not check latch-up distances.

Fix
---

A substrate tie now runs between every pair of switch columns from the bottom strip to the
top of M2. Its met1 belongs to the gate network there, so it is joined on li only. It is split
where the thick-oxide marker starts, since one tap across that edge breaks the spacing between
thin-oxide and thick-oxide diffusion (diff/tap.3), and li carries the connection across the gap. The
column pitch went from 12 um to 13 um to make room. XPL got a second well tie under it, joined to
the upper one by li and a met1 strap at the left edge. Magic's rules and the KLayout deck then
reported no errors.
