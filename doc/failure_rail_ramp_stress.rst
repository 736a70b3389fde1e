Thin oxide in the rail over a VDRV ramp
=======================================

What failed
-----------

On a power-up ramp of VDRV at ff_cold, the thin-oxide XHA2 of navec_rail's shunt amplifier (an
nfet_01v8_lvt, gate REFSF, source HC) saw a Vgs above its 1.95 V rating for a few tenths of a us,
in size, as the stress rows read every voltage. The ramp_stress bench (``signoff sim
signoff/navec.toml ramp_stress --corner ff_cold --samples 0 -j 1`` on commit 89e6c8f) runs the
whole circuit on its board with the extracted core, no RF and EN tied to VDRV through the board's
enable line, with VDRV ramped from 0 at the board source. It read:

=========  ==========================  ==========================
Corner     30 us ramp                  100 us ramp
=========  ==========================  ==========================
ff_cold    XHA2 Vgs 2.0088 V (-0.059)  XHA2 Vgs 1.9926 V (-0.043)
ss_cold    XHA2 Vgs 1.8171 V (+0.133)  XHA2 Vgs 1.8409 V (+0.109)
=========  ==========================  ==========================

The bracket is the margin to the rating. At tt, ss_hot and ff_hot the worst device was the shunt
XSH, whose Vds is VDRVI. The same runs with a step of at most 20 ns read 1.9689 V at ff_cold,
because the solver stepped over most of the spike, so the bench keeps a step of 2 ns. On the
circuit of commit 91de59c (see "Attempt with a capacitor on HC") a step of 0.5 ns gave both ramps'
least margins within 0.2 mV of the 2 ns runs'.

Neither bench of the rail had shown it. tb/rail_ramp.sp ramps VDRV at ff but reads only VDRVI and
REF, with steps of 50 to 100 ns, and the stress bench reads every device but never ramps VDRV.

Cause
-----

A scratch copy of the 30 us ramp's deck at ff_cold, saving the rail's nodes, shows the sequence.
The reference starts about 26 us in, with VDRV near 1.75 V, while VDRVI is still near 0.23 V,
because the pass device waits for the soft start. NT, the gate of the shunt amplifier's 240/4 um
tail XHT, rises from about 0.02 to 0.85 V within about 0.4 us. The pair XHA1 and XHA2 runs from
VDRVI and carries nothing yet, so its common source HC has only junctions and overlaps on it. In
the kit's charge model, the channel that XHT forms as it turns on draws part of its charge through
its drain, and that charge lifted HC from 0.16 V to 2.15 V, above VDRV itself, with REFSF near
0.13 V. Once XHT conducts, HC falls back to VSS within about 0.2 us. On a 100 us ramp the start
comes at a lower VDRV, near 1.44 V, with the same spike.

Fix
---

XHT is now 120/2 um in place of 240/4 um. It keeps its W/L, and so nearly its current from NT, with
a quarter of the channel area and so a quarter of the charge. On the same scratch deck at
ff_cold, from 15 to 50 us:

==============  ==================  =============  =============
XHT             HC at the tail's    XHA2 Vgs       XHA1 Vgs
                turn-on
==============  ==================  =============  =============
240/4 um        2.146 V             2.009 V        1.665 V
120/2 um        1.013 V             0.924 V        0.717 V
60/1 um         0.539 V             0.924 V        0.728 V
==============  ==================  =============  =============

With the smaller tails the pair's largest Vgs comes later, about 42 us in, where REFSF has risen to
0.93 V through its soft start while HC is still near VSS and VDRVI near 0.42 V. 120/2 um keeps
the tail nearer its 8/4 um diode XTN, and on the rail bench's sample 22 at ff_hot it moved the
peak VDRVI by 0.6 mV, where 60/1 um moved it by 4.4 mV (see the table below). It leaves XHA2 about
1 V under its rating at the spike. HC still floats while the pair is off, but the tail can no
longer lift it far.

Attempt with a capacitor on HC
------------------------------

Commit 91de59c first held HC with XCHC, a 22 by 22 um MIM capacitor (about 1 pF) from HC to VSS.
On the scratch deck HC's spike fell to 0.877, 0.475, 0.296 and 0.173 V with 10, 16, 22 and 32 um
squares, and row stress_ramp was met at every corner (+0.164 V at tt at worst, the shunt XSH's Vds).
The datasheet's record on that commit then gave row rail_mismatch 1.8412 V at ff_hot (sample 22)
against 1.84 V, and 1.838 V at ff_cold, where the circuit before had 1.831 and 1.828 V.

The capacitor itself does not move that peak. Scratch copies of the rail bench's sample 22 at
ff_hot gave:

================================================  ============
Rail                                              Peak VDRVI
================================================  ============
as before, XHT 240/4 um, no capacitor             1.8314 V
XCHC after XHT (commit 91de59c)                   1.8412 V
XCHC at the end of navec_rail_core                1.8362 V
0.2 pF in its place                               1.8362 V
a 1/0.5 um nfet from HC to VDRVI in its place     1.8362 V
a 1/0.5 um nfet with every terminal on VSS        1.8362 V
XHT 120/2 um, no capacitor                        1.8320 V
XHT 60/1 um, no capacitor                         1.8270 V
================================================  ============

The four instances at the same place give the same peak to the last digit printed, the dummy
that carries nothing included, so an instance added to the rail's core re-draws the mismatch of
the devices that follow it in the netlist. Placed after XHT, XCHC re-drew those after it, the
shunt's mirrors among them, and the same seeds then gave other samples. The shrunk tail adds no
instance, so the samples' draws are those of the circuit before.

The row's margin at ff_hot (about 8 mV) is no larger than the move from one draw of the same
30 seeds to another, so the peak over mismatch is marginal against 1.84 V. That stays open (see
"Local rail", section "Open items").

Result
------

In the datasheet's record on commit 320f420, row stress_ramp is met at every corner. Its least
margin is +0.164 V at tt, +0.333 V at ss_hot and ss_cold and +0.199 V at ff_hot and ff_cold, each
the shunt XSH's Vds, which is VDRVI near its final level. XHA2's largest Vgs is 0.961 V (ss_cold).
The rail's other rows hold at every corner where they held before: rail_mismatch 1.832 V at ff_hot
and 1.828 V at ff_cold, rail_rf_sag 80.2 mV and rail_rf_recovery 54.2 ns at ff_hot at worst,
rail_ramp 1.7575 V, and stability 50.3 deg at ss_cold at least. "Local rail" gives every figure.

