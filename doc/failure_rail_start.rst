Local rail start-up at ff
=========================

navec_rail is not in this release, because of the start-up fault below, so VDRVI is still VDRV.
This note records the first cut that was tried, so that the next one starts from it.

Every figure here comes from the schematic. The whole-circuit figures are from
``signoff sim signoff/navec.toml startup --corner ff_cold`` and ``signoff sim signoff/navec.toml
stress --corner ff_cold`` on 2026-12-23, with that first cut wired into navec. The block figures are
from its block bench run outside signoff on scratch copies of signoff's ff headers. Neither the
cut nor its bench is kept in the project.

The cut had three parts. A low-voltage bandgap on a filtered VDRVI, from eight-to-one
pnp_05v5_W3p40L3p40 devices with a low-threshold pair and res_high_po resistors, gave about
0.99 V (0.985 to 0.994 V from -40 to 85 C), and half of it as the set point REF. An error amplifier
drove a thin-oxide shunt on VDRVI, and a 1/400 replica of the shunt pulled the gate of a thick-oxide
pass device (W 12000 um) up through a thick-oxide cascode and mirror. navec_enable made VDRVI-level
copies of ENI and ENB for the thin-oxide blocks (R2), and VDRVI had about 480 pF of thick-oxide
decoupling.

What failed
-----------

At ff_cold the local rail never regulated in the whole circuit. VDRVI settled at 1.95 V, 25 mV
under VDRV, and the start-up bench gave vdrvi_peak_v = 1.958 V (settle_ns = 474 ns). The stress
run of the same commit therefore still saw thin oxide on an unregulated rail: margin_v =
-0.140 V (``xpa.xinput.xamp.xh`` Vds 2.090 V in en_low_100ns), and -0.064 V in steady state
(``xpa.xdriver.xn3`` Vgs 2.014 V). Those stress figures say nothing about a working rail.

The first rail bench started from an operating point with EN already high, where the solver finds
the regulated state, so it did not show the fault.

Cause
-----

Two faults, one behind the other.

- The start-up device of the bandgap joined PB to N1. From rest both nodes sit together, so it
  injected nothing, and the reference stayed at zero current while VDRVI rose to VDRV.
- With the start-up device returned to VSS, the bandgap now starts, but only when VDRVI is near
  1.7 V. The shunt's inhibit is released as soon as TOP passes 0.8 V, while REF still lags behind
  TOP through its 200 kohm and 0.8 pF filter (REF 0.10 V against TOP 1.45 V at 280 ns). The shunt
  amplifier then sees FB far above REF, turns the shunt fully on and pulls VDRVI down to about
  1.0 V, where the reference is starved again. The rail then sits near 1.15 V.

Fix
---

The first fault was fixed by returning the start-up device to VSS, and the block bench was made to
start from EN low so that it covers start-up. The second is open. What the rail needs is an inhibit that is released by REF
itself rather than by TOP, and a pass device that cannot take VDRVI over the set point before the
reference is valid, for example a soft start that limits the gate's fall until the inhibit is
released. Neither has been tried.

Other figures of the block, with the reference started by the operating point
-----------------------------------------------------------------------------

These come from the block bench in its first form (EN high from the operating point, clock from 20 ns,
gap from 250 to 280 ns), on scratch copies of the headers.

=========  ==============  =============  =========================================
Corner     VDRVI at load   Peak VDRVI     Note
=========  ==============  =============  =========================================
ff_hot     1.808 V         1.908 V        the peak comes from the start of the gap
ff_cold    1.798 V         1.885 V        the peak comes from the start of the gap
tt         1.774 V         1.808 V        dropout 23.6 mV at 17.3 mA
=========  ==============  =============  =========================================

The peak is set by the shunt amplifier's 10 uA tail, which slews the shunt's gate too slowly when
the load stops. A 120 uA tail brought the ff_cold peak to 1.838 V but moved the set point by
50 mV between -40 C and 85 C, and at tt the rail then regulated at 1.755 V (dropout 53 mV), so it
was not kept.

The rail loop in tb/stab.sp gave 37 deg of phase margin at ff_cold at 12 MHz
(``signoff sim signoff/navec.toml stab --corner ff_cold``, without a gate capacitor). About
40 pF from the pass device's gate to VDRV slows the series loop below the shunt loop and gave
49 deg in a scratch copy of that run. The stab bench was not run again with that capacitor in.
