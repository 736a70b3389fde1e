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

=========  ===============  ============  ==========
Corner     Gain at 2.5 MHz  Crossover     Margin
=========  ===============  ============  ==========
tt         16.9 dB          14.9 MHz      59.7 deg
ss_hot     13.8 dB          11.4 MHz      61.9 deg
ss_cold    17.3 dB          15.4 MHz      54.3 deg
ff_hot     21.2 dB          23.7 MHz      52.9 deg
ff_cold    27.5 dB          41.3 MHz      37.3 deg
=========  ===============  ============  ==========

Cause
-----

The loop gain is the transconductor's gm over the integrator, times the change of on-time for a
change of vtrim, times VDRVI. All three are largest at ff_cold. The loop gain there is 14 dB above
ss_hot, so the crossover moves up to 41 MHz, close to the 5 ns averaging filter and the delay of the
cut, whose phase falls by about 25 deg an octave above 20 MHz.

Fix
---

The integrator is now 4 pF (a 45 um square MIM), which halves the loop gain at every corner.

=========  ===============  ============  ==========
Corner     Gain at 2.5 MHz  Crossover     Margin
=========  ===============  ============  ==========
tt         10.9 dB          8.5 MHz       71.9 deg
ss_hot     8.6 dB           6.2 MHz       72.1 deg
ss_cold    12.0 dB          9.0 MHz       68.3 deg
ff_hot     15.6 dB          13.8 MHz      66.5 deg
ff_cold    22.0 dB          25.6 MHz      52.1 deg
=========  ===============  ============  ==========

The duty in the driver bench with the larger capacitor is 0.431 at ss_hot and 0.409 at ff_cold,
read from 180 ns as before. The project row trim_margin holds the margin to at least 45 deg at every
corner. The later driver, which compares with 9/16 of VDRVI and holds the cut's floating nodes, keeps
59.6 deg at its worst corner (ss_cold) in the same bench at commit 41445cd.


The trim bench's window and drift fit
-------------------------------------

Since the driver senses a replica of the last stage, the loop crosses 0 dB between about 0.9 and
5 MHz, so the bench needs tones well below the 2.5 MHz of its first 400 ns window. The bench fits
every tone in one least-squares fit together with a slow drift of the operating point, and it
refuses a figure when a drift model of one order lower moves a tone by more than 3 deg or 0.5 dB.
Those thresholds were kept through the attempts below. Every figure comes from ``signoff sim
signoff/navec.toml trim --corner C --samples 0 -j 1`` on the schematic blocks and the drawn core's
merged netlist. CPU times are those of one run on one thread while up to eight runs shared the
machine's eight cores.

One period of the lowest tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On commit d3763cb the bench reads six tones of 10 mV from 2.5 to 80 MHz in a 400 ns window from
480 ns. Its lowest tone has one period in the window, so a slow drift and the tone cannot be told
apart, and that tone moved by 0.7 to 20.6 deg between a linear and a quadratic drift. The bench
stopped at every corner (see "Trim authority at ss_cold and the trim bench at the fast corners" in
the duty failure notes).

A 3.2 us window with nine tones
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 46883f2 reads nine tones of 10 mV (2, 3, 4, 6, 8, 12, 16, 24 and 32 periods of a 3.2 us
window, 0.625 to 10 MHz) from 480 to 3680 ns, with the tones injected from the start. It gave
87.5 deg at tt, 85.6 deg at ss_hot and 73.2 deg at ss_cold. At ff_hot and ff_cold it stopped.
Rerun at ff_hot on the same commit, the 0.625 MHz tone moved by 5.6 deg and 0.69 dB between the
linear and the quadratic drift, though the loop crosses at 1.72 MHz there and the tones from
0.94 MHz up agreed within 2.6 deg and 0.14 dB. At tt it gave 87.46 deg at 0.85 MHz. A run took
1227 s of CPU at tt and 1244 s at ff_hot.

Two causes stood behind the refusal. The check covered every tone, including the lowest, which sets
nothing at the fast corners, where the crossover lies two to eight times higher. And what is left
in vtrim once the tones are fitted is not a slow drift. It holds the loop's own products of two
tones, 0.2 to 0.7 mV at the sums and differences of the four lowest tones (a tone in vtrim is 5 to
9 mV near the crossover), and many of those products fell on other tones, since the tones were
2, 3, 4, 6 and 8 periods of the window. The loop has settled within a few millivolts by 640 ns at tt
and ff_hot.

The same two runs, refitted offline on shorter stretches of their data, showed how short the window
can be. With 1.6 us (one period of the lowest tone) the two tones around the crossover moved by up
to 6.7 deg between a constant and a linear drift. With 2.0 us, started anywhere from 640 to 1120 ns,
they moved by at most 2.6 deg and 0.29 dB at both corners.

A 2 us window with odd multiples of 0.625 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit ccf1baf reads six tones of 10 mV at 1, 3, 5, 7, 11 and 15 times 0.625 MHz from 640 to
2640 ns, fits them with a linear drift and checks them against a constant drift, now only at the
two tones around each crossover. Since every tone is an odd multiple of one base, the products of
two tones fall on even multiples, between the tones. At tt it gave 91.27 deg at 0.92 MHz in 892 s
of CPU, with the two tones around the crossover moving by 1.6 deg and 0.43 dB at most. At ff_hot it
stopped after 864 s. The loop gain there was -0.02 dB at 1.875 MHz, so the crossing fell between
0.625 and 1.875 MHz, and the 0.625 MHz tone, at +10 dB and -62 deg, moved by 10.0 deg and 1.32 dB.
At that gain the driven side carries about a quarter of the tone, and the slow drift of vtrim at ff_hot
(about 2 mV over a microsecond) outweighs it.

A 2 us window with odd multiples of 208 kHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 693dd55 keeps the window of commit ccf1baf and reads seven tones at 3, 7, 11, 15, 21, 33 and
45 times 208 kHz (0.625 to 9.4 MHz), so that a tone at 1.46 MHz sits between the lowest one and the
crossover at ff_hot. It stopped at both corners, each just past a threshold. At tt the 0.625 MHz
tone moved by 3.4 deg and 0.74 dB (989 s of CPU), and at ff_hot the 1.46 MHz tone moved by 1.7 deg
and 0.52 dB (980 s). The products of two tones now fall 208 kHz from the tones, closer than a 2 us
window resolves (0.5 MHz), and what is left in vtrim once the tones are fitted is 0.34 mV rms at tt
and 0.71 mV at ff_hot. Against tones of 5 to 9 mV that is enough to move a tone by the threshold
between a constant and a linear drift, so a 2 us window is too short for this check. A window of
2.4 us from 640 ns (3.04 us a run, about 17% less CPU than 3.68 us), with products at least 0.5 MHz
from the tones and a tone between the lowest one and the crossover at ff_hot, was not tried.

The bench now
~~~~~~~~~~~~~

Commit 3a9bb15 returns to the run of commit 46883f2, nine tones of 10 mV from 0.625 to 10 MHz read
from 480 to 3680 ns with a quadratic drift, and keeps the thresholds. It checks the two tones around
each crossover and one more on either side against a linear drift, so the lowest tones, which sit two
to three octaves below the crossover at the fast corners, no longer decide whether the bench gives a
figure there. At tt the lowest tone is still checked. The check still refuses a settling of the
operating point that moves the margin (tests/test_trim.py). Run the bench as

``signoff sim signoff/navec.toml trim --corner C --samples 0 -j 1 --out build/trim_C``

==========  ==========  ==========  =================  ======================  ========  =========
Corner      Crossover   Margin      Tones checked      Largest move            CPU       Commit
==========  ==========  ==========  =================  ======================  ========  =========
tt          0.85 MHz    87.46 deg   0.625 to 1.25 MHz  0.9 deg, 0.18 dB        1227 s    46883f2
ss_hot      1.58 MHz    85.56 deg   0.94 to 2.5 MHz    0.2 deg, 0.01 dB        1260 s    3a9bb15
ss_cold     2.44 MHz    73.22 deg   1.25 to 3.75 MHz   0.0 deg, 0.01 dB        1166 s    3a9bb15
ff_hot      1.72 MHz    83.98 deg   0.94 to 2.5 MHz    2.6 deg, 0.14 dB        1381 s    3a9bb15
ff_cold     5.12 MHz    79.89 deg   3.75 to 10 MHz     0.2 deg, 0.01 dB        1401 s    3a9bb15
==========  ==========  ==========  =================  ======================  ========  =========

The run at tt is that of commit 46883f2. Its deck is that of commit 3a9bb15, which changed only the
check, and the check of commit 3a9bb15 passes on its data with the same figure. It was not rerun on
commit 3a9bb15. At ff_hot the rerun on commit 3a9bb15 read every tone as the run of commit 46883f2
did. Every figure comes from the schematic blocks and the drawn core's merged netlist.

Row trim_margin is met at every corner, with its least margin at ss_cold. A run costs 1166 to 1401 s
of CPU, so the row takes about 6400 s in all. Both shorter runs that were tried were refused by the
check (see above).
