Thin-oxide overshoot in the driver and input stage
==================================================

Every figure here comes from the schematic. The tt figures are from the stress bench
(``signoff sim signoff/navec.toml stress --corner tt``). The ss_hot and ss_cold figures of the
table after the fix come from the same tb/stress.py run outside signoff on a copy of signoff's ss
headers, not from ``signoff sim``; the figures with the damping branch are from ``signoff run
signoff/navec.toml`` on 2026-12-23.

What failed
-----------

Once M2 was safe, the stress bench still failed at tt with a margin of -0.347 V. Every worst device
was thin oxide (1.95 V rating) in the driver or the input stage, with VDRV at 1.8 V. At ss_cold the
margin was about -0.2 V.

=====================  ==============  ==================  ===========
Device                 Check           Sequence            Peak (V)
=====================  ==============  ==================  ===========
``xdriver.xpk3``       Vds             en_low_100ns        2.297
``xdriver.xn2a``       Vds             rf_gap_10ns         2.073
``xdriver.xphb``       Vgd             en_low_3ns          2.034
``xinput.xamp.xpd``    Vgd             en_rise             2.015
``xdriver.xn3``        Vgs             en_low_1ns          1.959
=====================  ==============  ==================  ===========

Cause
-----

Most of the overshoot came from internal nodes that float while a gate edge moves them. A p-channel
device that turns off pushes its channel charge and overlap charge into a floating drain, and an
n-channel device pulls charge out of one. Only the body diode then stops the node, about 0.5 V
beyond a rail.

- The DRV_OK pull-up had ENB nearest DRV_OK. When EN fell, ENB turned that device off first. The
  nodes k1 and k2 above it were cut off at VDRVI. The rising edges of idle and yb then pumped
  them to 2.3 V while DRV_OK sat at 0 V.
- In the gate that makes b, the footer XN2B turned off with n2 at VSS while a was low. That left
  n2 0.22 V below VSS for the whole RF gap, under b at VDRVI.
- The detector node xh had its footer switched by ENI. After EN fell, the input stage kept running
  for about 3 ns. In that time every rising edge of a lifted the floating xh above VDRVI.
- While EN is low, the termination passes the RF to ``gin``, and the feedback resistor carries it
  to the stage's output. The 0.5 um pull-down held that output only to within 0.22 V of VSS,
  while its gate sat at VDRVI.

The rest is a sum of two smaller effects. After each restart, VDRV rings against VSS at about
300 MHz with up to 75 mV, because the 1 nH bondwire meets the on-chip decoupling with little
damping. Fast logic edges also lift their output up to 0.1 V above VDRVI through the gate-drain
capacitance.

Fix
---

- Reorder the DRV_OK pull-up in the order its inputs turn off: ENB at VDRVI, then idle, then yb at
  DRV_OK. Each internal node then drains to DRV_OK, which is already low. A MIM of about 0.2 pF
  from k1 and from k2 to VDRVI absorbs the one detector glitch at an enable without RF.
- Add a 1 um n-channel device from n2 to VSS, gated by the inverted DRV_OK, so that n2 is held
  while DRV_OK is low. With a high and DRV_OK low, it lowers b by a few tens of mV only.
- Cut the current of the xh resistor with a header switched by ENB instead of a footer. While
  disabled, the resistor now holds xh at VSS. Halve the xh pull-up to 1 um, which halves the
  charge that a's edge kicks into xh.
- Widen the input stage's output pull-down from 0.5 um to 4 um (two fingers). The 3 ns run-on
  after EN falls is kept.

After the fix, the stress bench gives these margins. The driver and input benches still meet their
rows at tt: duty 0.445, DRV_OK rise 35.7 ns and fall 1.7 ns, s11 -16.0 dB.

=========  ==========  ==================================
Corner     margin_v    Worst device
=========  ==========  ==================================
tt         +0.008      ``xdriver.xn3`` Vgs, rf_gap_1ns
ss_hot     +0.206      ``xinput.xamp.xp`` Vgs, rf_gap_1ns
ss_cold    +0.142      ``xinput.xamp.xp`` Vgs, rf_gap_1ns
=========  ==========  ==================================

The margin at tt is small. What is left is the VDRV ringing after a restart, added to the normal
overshoot of logic edges. Damping of the VDRV decoupling would restore the margin. A local MIM on
the driver cannot do it, since it adds capacitance but no damping.

A damping branch was then added to navec_decap: about 200 pF of thick-oxide gate capacitance in
series with 2.4 ohm of res_generic_po, close to the square root of L/C for the 1 nH bondwire and
the 193 pF of plain decoupling. With it, ``signoff sim signoff/navec.toml stress --corner tt`` gives
margin_v = +0.023 V, and the cascode keeps 0.37 V of margin over every restart. In ``signoff run
signoff/navec.toml`` on 2026-12-23 the margin is +0.21 V at ss_hot and +0.16 V at ss_cold, and
-0.135 V at ff_hot and -0.152 V at ff_cold, where VDRV is 1.98 V on thin oxide until navec_rail
exists.
