Duty trim loop margin at ff_cold
================================

The duty trim loop is broken at the gate of its trim device (XNDT) by the trim bench,
``signoff sim signoff/navec.toml trim --corner C``. The bench moves that gate to its own node, drives
it from vtrim through a source that carries six tones of 3 mV (2.5 to 80 MHz, whole periods of a
400 ns window), and runs the whole circuit with the RF on from the start. The loop gain at each
tone is the returned side over the driven side, and the phase margin is read at the 0 dB crossing,
interpolated in log frequency, and the least margin over every 0 dB crossing is kept. Every figure
here comes from that bench on the schematic driver and the drawn core's merged netlist, at commit
0e11085, whose duty trim still compared with half of VDRVI.

What failed
-----------

With the integrator at 2 pF (a 32 um square MIM), the margin was 37.3 deg at ff_cold, against the
45 deg that every other loop of navec keeps.

=========  ==============  ============  ==========
Corner     Gain at 2.5 MHz  Crossover     Margin
=========  ==============  ============  ==========
tt         16.9 dB         14.9 MHz      59.7 deg
ss_hot     13.8 dB         11.4 MHz      61.9 deg
ss_cold    17.3 dB         15.4 MHz      54.3 deg
ff_hot     21.2 dB         23.7 MHz      52.9 deg
ff_cold    27.5 dB         41.3 MHz      37.3 deg
=========  ==============  ============  ==========

Cause
-----

The loop gain is the transconductor's gm over the integrator, times the change of on-time for a
change of vtrim, times VDRVI. All three are largest at ff_cold. The loop gain there is 14 dB above
ss_hot, so the crossover moves up to 41 MHz, close to the 5 ns averaging filter and the delay of the
cut, whose phase falls by about 25 deg an octave above 20 MHz.

Fix
---

The integrator is now 4 pF (a 45 um square MIM), which halves the loop gain at every corner.

=========  ==============  ============  ==========
Corner     Gain at 2.5 MHz  Crossover     Margin
=========  ==============  ============  ==========
tt         10.9 dB         8.5 MHz       71.9 deg
ss_hot     8.6 dB          6.2 MHz       72.1 deg
ss_cold    12.0 dB         9.0 MHz       68.3 deg
ff_hot     15.6 dB         13.8 MHz      66.5 deg
ff_cold    22.0 dB         25.6 MHz      52.1 deg
=========  ==============  ============  ==========

The duty in the driver bench with the larger capacitor is 0.431 at ss_hot and 0.409 at ff_cold,
read from 180 ns as before. The project row trim_margin holds the margin to at least 45 deg at every
corner. The later driver, which compares with 9/16 of VDRVI and holds the cut's floating nodes, keeps
59.6 deg at its worst corner (ss_cold) in the same bench at commit 41445cd.
