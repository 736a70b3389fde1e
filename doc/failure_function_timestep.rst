Function bench stopped at the enable edge
=========================================

What failed
-----------

After the core was redrawn (M2 at 5280 um, 40 x 40 um MIM units, board load at 14 ohm), the
function bench stopped at tt with no figure. ngspice reported a singular matrix at the internal
collector node of one of navec_rail's pnp devices, then "Timestep too small" at 20.1 ns, the top of
EN's 100 ps edge, on the rail's pnp XQ1 (``signoff sim signoff/navec.toml function --corner tt
--samples 0 -j 1`` on commit 83901d5, and the datasheet's record on the same circuit). The same
bench ran at the four other corners. Integration by Gear stopped at the same time step.

Cause
-----

The kit's pnp model has an internal collector node (collCX) behind its collector resistance. At
the breakpoint of EN's edge the solver found that node's row of the matrix singular, so the step
shrank to nothing. The start-up and idle benches at tt raise EN with the same
100 ps edge on the same rail and run through it (the start-up bench with RF running, at 10 ns, and
the idle bench without RF, at 300 ns), and the run with a 200 ps edge gives the same output power, so
the stop is taken as the solver's and not the circuit's.

Fix
---

The bench shunts every node to ground by 1 Tohm (``.option rshunt=1e12``), ngspice's own remedy
for a node that the matrix cannot hold. On a scratch copy of commit 83901d5 the run at tt then
gave 17.3824 dBm. An enable edge of 200 ps in place of 100 ps, without the shunt, also ran and
gave 17.3823 dBm, so the two remedies agree within 0.001 dB. The function runs of the
datasheet's record at every corner were made again with the shunt.

The stop came back
------------------

Once the driver's rest bias moved to a fifth below its trip (commit 7f96186), the function run at
tt of the datasheet's record stopped again, with the shunt, at 20.1 ns: "Timestep too small" with
a step of 2.5e-24 s, on node en, the top of EN's 100 ps edge. A copy of that run with EN rising in
200 ps instead passed the edge and ran to 60 ns, the length that was tried. The bench now raises
EN in 200 ps, an edge that a CMOS output gives, and keeps the shunt. The function runs of the
datasheet's record at every corner were made again with the 200 ps edge.
