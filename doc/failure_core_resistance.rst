M1's drop with the drawn wire resistance
========================================

The merged netlist of the drawn core now carries the resistances that layout/navec_core.py
computes from its geometry, in series at M1's and M2's terminals. Four versions of the core missed
a row or gave no figure before the one that is kept. Every figure below comes from
``signoff sim signoff/navec.toml stack --corner C --samples 0 -j 1`` on the extracted core,
unless another bench is named.

1800 um M1 with the resistance
------------------------------

On commit d870d37 (M1 1800 um, the resistance in series, M1's met4 stripes spread over its gate
bars), the row stack_drop gave 0.113 V at ss_hot against 0.1 V. M1's source and drain wiring
(61.5 and 58.8 mohm) sit in series with its own 0.64 ohm at ss_hot, and 0.12 ohm at the 147 mA
peak is 18 mV. The wiring could not be lowered far enough, since M1's channel alone gave 0.0998 V
on commit 46a795f, before the resistance was added. The fix is a wider M1.

Wider M1 with the first last stage
----------------------------------

A working copy of d870d37 with M1 at 2400 um (and one at 2240 um with three contact rows) gave
no figure at ss_hot: the stack bench's trim of DIN's low time did not settle at a G1 duty of 0.43
(0.374 at its starting width of 226 ps, then 0.464, 0.408 and 0.445). The larger gate charge
slows G1's rise, and in the stack bench the last stage draws that charge through the board's
VDRV bondwire with no on-chip decoupling. The fix narrows M1's gate bars (G1's extracted wiring was 1.57 pF
at 2240 um with three contact rows, and is 1.10 pF at 2240 um with two rows and the narrow bars) and takes XNL from 280 to 240 um, so that G1 is high for the same
share of the period.

2240 um M1 at ff_cold
---------------------

With XNL at 240 um, M1 at 2240 um met stack_drop at ss_hot (0.088 V), but the bench stopped at
ff_cold with "Timestep too small" on the body node of M2 in its switched-off copy. The cause was
not found. M1 at 2160 um runs at every corner but ss_cold, and is kept.

Duty of the whole circuit
-------------------------

On commit a9bdbf0 (M1 2160 um, XPL 640 um, XNL 240 um) the stack rows were met at the four
corners that settle, but the driver bench (``signoff sim signoff/navec.toml driver --corner
ss_cold --samples 0 -j 1``) gave a duty of 0.398 at ss_cold against 0.40, with G1 rising in
123 ps. The real driver's last inverter cannot charge the larger gate as fast as the stack
bench's pulse source. XPL at 760 um brought the duty to 0.417 at ss_cold, but with XNL at 240 um
it gave 0.449 at ff_hot, 0.001 under the ceiling (working copies, not kept). The kept 760/260 um
gives 0.409 at ss_cold and 0.443 at ff_hot, and M1's drop at ff_hot rises from 0.0967 to
0.0979 V with the sharper falling edge.

Trim at ss_cold
---------------

At ss_cold the stack bench's trim does not settle on any version with the resistance, 1800 um
at d870d37 included (0.359, then 0.402), nor on 2160 um at a9bdbf0 (0.334, 0.474, 0.381, 0.484)
or the kept 9e7afd4, so
the rows stack_drop, stack_isat and stack_coss are not measured there. On a9bdbf0 (a scratch copy
of the deck with DIN low for 262 ps) the bench's supply at the core's VDRVI pin rings from 0.72 to
2.64 V each period, and the duty jumps from 0.38 to 0.47
between DIN low times of 252 and 275 ps, which a trim of unit gain cannot follow. A scratch copy
of the deck on commit 9e7afd4 (not kept), starting at 262 ps and stepping by 0.4 of the error,
settled at a duty of 0.430 and gave an M1 drop of 0.0719 V, an isat ratio of 1.57 and an output
capacitance of 0.855 of Cp. The bench is left as it is, so ss_cold stays open for these three
rows.
