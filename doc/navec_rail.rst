Local rail
==========

navec_rail makes VDRVI, the supply of navec_input, navec_driver and navec_core, from the raw VDRV.
Its set point falls as VDRV rises, from about 1.82 V at VDRV 1.8 V to about 1.74 V at 1.98 V. At
VDRV 1.8 V and below the rail therefore sits in dropout, and VDRVI follows VDRV less a few tens of
mV. At the top of the VDRV range it regulates, which keeps thin oxide, rated 1.95 V, below its
rating with room for the driver logic's overshoot and for the reference's spread. A series loop
sets the level and carries the load, and a shunt clamp catches what the series loop is too slow
for, mainly a load stop. The rail runs whether EN is high or low, so an enable edge is only a load
step and never a start-up.

Ports
-----

=======  ========  ======================================================================
Port     Kind      Use
=======  ========  ======================================================================
VDRV     supply    Raw driver supply, 1.62 to 1.98 V
VDRVI    output    Local rail for navec_input, navec_driver and navec_core
VSS      ground    Common ground
=======  ========  ======================================================================

The rail has no enable. In ip/navec.sp navec_decap decouples VDRVI, and navec_enable makes ENIV and
ENBV, copies of ENI and ENB that swing to VDRVI, for navec_input and navec_driver. navec_bias keeps
ENI and ENB.

Design
------

Every device on VDRV is thick oxide (pfet_g5v0d10v5 and nfet_g5v0d10v5, L at least 0.5 um), a
res_high_po resistor or a MIM capacitor. The shunt, its amplifier and its mirrors are thin oxide and
run from VDRVI, and so are the boost's copies of that amplifier's two sides (XUA, XUF, XUG and XUB).
The rest of the boost (XUN, XUE, XUD, XUO and XUI) is thick oxide. The VDRVI decoupling (about
6 nF, 0.78 mm2 of gate) is a thin-oxide MOS capacitor.

Reference
~~~~~~~~~

A current-mode bandgap on VDRV gives REF (1.22 V) and REFS, 0.5% above it, from one ladder. The
PNP bases and the lower ends of RA and RB sit on BL, about 0.2 V above VSS, so that the amplifier's
thick-oxide inputs can hold EA and EB, and QB has 24 emitters against QA's one. The amplifier is
80/20 um, because its offset reaches REF about seven times, and the mirrors XBP1 to XBP3 are 80/20 um
with about 0.1 V of degeneration, which keeps their mismatch near 0.2%. A 120 by 120 um MIM
capacitor on PG makes PG the loop's dominant pole. An AC run outside the project's benches, with the
loop broken at PG, gave 71 deg of margin at 75 kHz at ff_cold.

The start-up (XSP, XSC, XSN, XSS) pulls PG down until REF passes the threshold of XSN. REF sits at
1.22 V at every corner, well above that threshold, and carries no capacitance, so the start-up lets
go as soon as the reference current flows and cannot stay engaged in steady state.

The set point REFF and the shunt's threshold REFSF are REF and REFS through identical filters
(3500 squares of res_high_po_0p35 and a 42 by 42 um MIM capacitor), about six times the ladder's
resistance. They rise over tens of us after power-up, without loading REF, so VDRVI rises without
overshoot even though REF itself overshoots to about 1.46 V after a fast VDRV ramp.

Series loop
~~~~~~~~~~~

The error amplifier compares FB with REFF and drives OUT1, which carries a PI network (RZ and CI,
zero near 800 kHz). OUT1 drives MN, which pulls the pass device's gate G down through MD, a 1/50
replica of the pass device (16000/0.5 um). XML limits MN's current to about 0.8 mA, and RMD keeps
MD's current bounded once G nears VSS in dropout.

FB is a 64/45.1 divider of VDRVI, and XRX (101.5 um of res_high_po_1p41) feeds VDRV into FB, so
that the set point falls by about 0.44 V per V of VDRV. The integrator is slow, since the error
amplifier's degeneration lets only about 15 uA reach its 36 pF for a 90 mV error. A faster
amplifier costs phase margin at light load, so large errors are left to the undershoot boost
below. At 1.8 V the rail sits in dropout instead, where OUT1 is already at its limit, and the drop
under load stays within 50 mV.

Undershoot boost
~~~~~~~~~~~~~~~~

When the RF starts, the driver's current steps from about 3 mA to 25 to 35 mA within a cycle,
and the 6 nF on VDRVI carries the difference until the pass device takes it. The boost adds
current to the series loop only while VDRVI is well below its set point, so the loop's small-signal
gain, and with it every phase margin, is what the error amplifier alone sets.

The boost reuses the shunt amplifier's two sides. XUA copies 0.35 of the FB side's current into
XUF, and XUG sinks that copy at UX, while XUB sources 0.2 of the REFS side's current into UX. In
regulation the REFS side carries about 1.1 times the FB side, so XUG holds UX at VSS and XUN is
off. Once the REFS side carries more than about 1.75 times the FB side (somewhat less in effect,
since XUB's drain sits lower than its diode's), the excess flows into XUN. XUE copies it twice
into XUD on VDRV, and XUD's copies drive OUT1 (XUO, three times) and PIZ (XUI, six times). The
current into OUT1 crosses RZ and raises MN's gate within nanoseconds, and the current into PIZ
moves the integrator to its new level within tens of ns, after which the error amplifier holds it.
While the boost is off, XRUD (about 4 Mohm) holds UD at VDRV, so that XUO and XUI are firmly
off and the boost takes about 0.2 uA of XUE's current before XUD conducts.
In dropout the boost stays on, since VDRVI is below the set point, and only adds its own current,
because OUT1 is already at its limit there.

The rectifier XUN is on VDRVI's side, so the boost is dead while VDRVI is low and cannot wind the
integrator up before the rail starts. The threshold is a ratio of the pair's two currents, so it
moves with the pair's transconductance and with temperature. A smaller ratio left the boost on
with EN low at ff_hot (see "Local rail RF start").

Shunt clamp
~~~~~~~~~~~

A thin-oxide differential pair on VDRVI compares FB with REFSF. Each side's current is mirrored five
times, FB's into HX and REFS's into a sink at HX, so that only FB's excess over REFS reaches the
shunt's replica XHN (1/600 of the shunt XSH, 1500/0.35 um). XHK, a 1/600 copy of the shunt on the
integrator node PIZ, discharges the integrator while the shunt conducts, so that the series loop
takes the load back after a load stop. With EN low and no load, the pass device's least current
exceeds what VDRVI draws, so the shunt holds VDRVI at its threshold.

The pair's tail XHT is 120/2 um, where the other tails are L = 4 um like their diode XTN. It turns
on at the reference's start, while VDRVI is still low and the pair carries nothing, so its channel
charge goes into the floating common source HC. At 240/4 um that charge lifted HC to about 2.1 V
at ff_cold and put 2.009 V across XHA2's gate, and at 120/2 um HC peaks near 1.0 V (see "Thin
oxide in the rail over a VDRV ramp").

Results
-------

Every figure comes from the schematic blocks, and the ramp_stress, idle and whole-circuit figures
also hold the drawn core's extracted netlist. The rail, rail_ramp, stab, ramp_stress, idle and
whole-circuit figures come from the datasheet's record, on commit 320f420 unless a figure names
another, and the figures at the two crossings with VDRV at 1.98 V from ``signoff sim
tb/crossings.toml BENCH --corner C --samples 0 -j 1`` on the same commit.

Block bench
~~~~~~~~~~~

``signoff sim signoff/navec.toml rail --corner C --samples 0 -j 1`` runs tb/rail.sp: the rail with
navec_decap, the board's VDRV bondwire, 3 mA of static load while EN is high and 10 pC a cycle at
1.95 GHz while the RF runs, from EN low, EN high at 20 ns, RF from 400 to 700 ns and from 800 to
1000 ns, and EN low at 1100 ns. The two crossings with VDRV at 1.98 V run the same bench with
``signoff sim tb/crossings.toml rail --corner C --samples 0 -j 1``. It takes about 45 s of CPU
time.

==================  =========  =========  ==========  =========  ==========  ==========  ==========
Corner              VDRVI, EN  Quiet      VDRVI at    VDRV less  Peak VDRVI  VDRV        VDRV
                    low        VDRVI      load        VDRVI                  current,    current,
                                                                             EN low      EN high
==================  =========  =========  ==========  =========  ==========  ==========  ==========
tt                  1.797 V    1.793 V    1.766 V     34.0 mV    1.797 V     2.30 mA     2.30 mA
ss_hot              1.617 V    1.612 V    1.578 V     42.4 mV    1.617 V     1.78 mA     1.78 mA
ss_cold             1.618 V    1.613 V    1.583 V     37.3 mV    1.618 V     1.76 mA     1.75 mA
ff_hot              1.758 V    1.706 V    1.736 V     regulates  1.801 V     2.77 mA     2.95 mA
ff_cold             1.758 V    1.722 V    1.735 V     regulates  1.801 V     2.44 mA     3.57 mA
x_ss_hot_highdrv    1.764 V    1.712 V    1.733 V     regulates  1.817 V     1.87 mA     3.75 mA
x_ss_cold_highdrv   1.757 V    1.742 V    1.727 V     regulates  1.812 V     1.83 mA     2.66 mA
==================  =========  =========  ==========  =========  ==========  ==========  ==========

VDRVI with EN low is averaged from 5 to 18 ns, the quiet level from 350 to 395 ns (EN high, no RF)
and the loaded level from 650 to 700 ns. The VDRV currents are the rail's own (the load's current
is taken off) with no RF, with EN low from 5 to 18 ns and with EN high from 350 to 395 ns, and
include the shunt. The row rail_dropout is met at tt, ss_hot and ss_cold. At ff and at the two
crossings the peak comes from the load stop at 700 ns. With VDRV at 1.98 V the quiet level is still
14 to 53 mV under the level with EN low, because the 3 mA step at EN is too small for the boost and
the error amplifier alone takes microseconds to return. For the same reason the boost still
conducts at 350 to 395 ns at some corners, which accounts for much of the 0.2 to 1.9 mA between
the two VDRV currents there.

The RF start
~~~~~~~~~~~~

The same bench prints the RF start's sag, the quiet level less the lowest VDRVI from 400 to
700 ns (rf_sag_mv), and its recovery, the time from the RF start until VDRVI stays within 50 mV of
the quiet level for the rest of the burst (rf_recovery_ns, 0 where it never leaves that band). The
band of 50 mV is the drop that row rail_dropout allows, so that the figure also reads in dropout.

==================  ==========  ==========  ==========  =============  =============  =============
Corner              Lowest      Sag         Recovery    Lowest VDRVI,  Sag, earlier   Peak VDRVI,
                    VDRVI                               earlier rail   rail           earlier rail
==================  ==========  ==========  ==========  =============  =============  =============
tt                  1.765 V     28.1 mV     0 ns        1.764 V        28.8 mV        1.797 V
ss_hot              1.577 V     35.0 mV     0 ns        1.576 V        36.2 mV        1.617 V
ss_cold             1.582 V     30.9 mV     0 ns        1.582 V        31.4 mV        1.618 V
ff_hot              1.626 V     80.2 mV     54.2 ns     1.514 V        199.5 mV       1.802 V
ff_cold             1.651 V     70.7 mV     45.9 ns     1.574 V        157.6 mV       1.805 V
x_ss_hot_highdrv    1.633 V     79.1 mV     58.3 ns     1.481 V        203.8 mV       1.815 V
x_ss_cold_highdrv   1.654 V     88.0 mV     55.8 ns     1.552 V        165.1 mV       1.815 V
==================  ==========  ==========  ==========  =============  =============  =============

The earlier rail is that of commit 2708ec9, from the same bench and corners, where VDRVI was still
60 to 100 mV under its quiet level 300 ns after the RF start. Its lowest VDRVI is taken over both
bursts. At tt and ss the rail sits in dropout, and the sag is the drop under the RF's load.
Measured from the level with EN low rather than the quiet level, the lowest VDRVI at ff is 132 mV
(ff_hot) and 107 mV (ff_cold) down, and at the crossings 132 and 102 mV. The peak after the load
stop no longer rises, even though the stop now comes with VDRVI near its set point rather than
60 to 100 mV under it, because the decoupling grew from 4 to 6 nF (see "Local rail RF start").

Rows rail_rf_sag (at most 100 mV) and rail_rf_recovery (at most 100 ns) hold these two figures at
every corner, because the driver's duty and edges and the core's drive follow VDRVI, and a slow
rail would put the first few hundred ns of every burst on a low supply.

VDRV ramps
~~~~~~~~~~

``signoff sim signoff/navec.toml rail_ramp --corner C --samples 0 -j 1`` runs tb/rail_ramp.sp: the
same rail, decoupling, bondwire and 3 mA of static load, with VDRV ramped from 0 over 1, 5 and
100 us with EN high, and over 1 us with EN rising 1 us after VDRV. Each case runs 150 us past its
ramp with a step of at most 50 or 100 ns, since nothing switches. It takes about 5.5 s of CPU time.
Row rail_ramp holds the highest VDRVI of the four cases to 1.84 V at ff_hot and ff_cold.

=========  ==========  ==========  ==========  ==========  ==========
Corner     1 us        5 us        100 us      EN 1 us     Highest REF
                                               later
=========  ==========  ==========  ==========  ==========  ==========
ff_hot     1.7575 V    1.7575 V    1.7575 V    1.7575 V    1.327 V
ff_cold    1.7575 V    1.7575 V    1.7575 V    1.7575 V    1.459 V
=========  ==========  ==========  ==========  ==========  ==========

In every case VDRVI rises to its final level without overshoot, and after the 1 us ramp it reaches
98% of that level 60.1 us (ff_hot) and 58.8 us (ff_cold) later, because of the soft start.
Without the boost (commit 53f0621) the peaks were 1.7571 to 1.7576 V, and the first boost,
rectified on VDRV's side, took VDRVI to 1.974 V (see "Local rail RF start").

Power-up stress
~~~~~~~~~~~~~~~

``signoff sim signoff/navec.toml ramp_stress --corner C --samples 0 -j 1`` runs tb/ramp_stress.py:
the whole circuit on its board with the extracted core, no RF and EN tied to VDRV through the
board's enable line, with VDRV ramped from 0 at the board source over 30 and 100 us and held for
50 us more, with a step of at most 2 ns. It holds every rated device's Vds, Vgs and Vgd to its
rating over the whole run, as the stress bench does over its RF and enable sequences, and takes
about 2 minutes of CPU time a corner. Row stress_ramp asks a margin of at least 0 V at every
corner.

==========  ==========  ==========  ======================================  ================
Corner      30 us       100 us      Worst device                            Shunt pair's
                                                                            largest Vgs
==========  ==========  ==========  ======================================  ================
tt          +0.239 V    +0.164 V    XSH Vds (VDRVI), 1.786 V                0.868 V (XHA2)
ss_hot      +0.355 V    +0.333 V    XSH Vds (VDRVI), 1.617 V                0.815 V (XHA2)
ss_cold     +0.388 V    +0.333 V    XSH Vds (VDRVI), 1.617 V                0.961 V (XHA2)
ff_hot      +0.237 V    +0.199 V    XSH Vds (VDRVI), 1.751 V                0.791 V (XHA2)
ff_cold     +0.224 V    +0.199 V    XSH Vds (VDRVI), 1.751 V                0.938 V (XHA2)
==========  ==========  ==========  ======================================  ================

At every corner the least margin is the shunt's Vds, which is VDRVI near its final level.

Mismatch
~~~~~~~~

``signoff sim signoff/navec.toml rail --corner C --samples 30 -j 1`` (row rail_mismatch) gave:

=========  ==================  ===========  ==================  ==================
Corner     Peak VDRVI          Worst        REFF, one standard  VDRV current, EN
                                            deviation           low
=========  ==================  ===========  ==================  ==================
ff_hot     1.766 to 1.832 V    sample 22    6.3 mV              2.17 to 4.72 mA
ff_cold    1.767 to 1.828 V    sample 22    5.5 mV              2.31 to 3.89 mA
=========  ==================  ===========  ==================  ==================

Row rail_mismatch is met at both corners, by 8.0 mV at ff_hot and 12.3 mV at ff_cold. That margin
is no larger than the move between two draws of the same seeds. With one more instance in the
rail's core, which re-draws the devices that follow it, sample 22 read 1.841 V at ff_hot (see
"Thin oxide in the rail over a VDRV ramp"). XRX raises the reference's share of the
set point to about 2.15 times REFF, so one standard deviation of REFF moves the set point by about
13 mV. The peak spreads less than the level with EN low, because the shunt's threshold moves with
REFF and the peak comes from the shunt. In the samples with the highest VDRV current the shunt
holds VDRVI with EN low.

The same samples spread the RF start's figures more than the nominal rows show. The sag is 73 to
136 mV at ff_hot and 64 to 120 mV at ff_cold, and the recovery 51 to 111 ns and 40 to 95 ns. Rows
rail_rf_sag and rail_rf_recovery hold the nominal figures only.

Loop stability
~~~~~~~~~~~~~~

``signoff sim signoff/navec.toml stab --corner C --samples 0 -j 1`` (tb/stab.sp)
breaks the rail's loop at FB (double injection) in seven copies of the rail, each with navec_decap.
Three run at VDRV 1.98 V with the full (71 ohm, about 25 mA), light (593 ohm, about 3 mA) and
RF-start (50 ohm, about 35 mA) load, and four at full load from 1.9 V down into dropout. A case at
1.98 V without a crossing fails the bench, and so does a case from the span whose gain at DC is above
0 dB. The ss corners with VDRV at 1.98 V come from tb/crossings.toml (``signoff sim
tb/crossings.toml stab --corner C --samples 0 -j 1``). The bench takes 25 to 45 s of CPU time.

==================  ========  ========  ========  =========  =========  ========  ========
Corner              1.98 V,   1.98 V,   1.98 V,   1.90 V,    1.86 V,    1.80 V,   1.62 V,
                    full      light     RF start  full       full       full      full
==================  ========  ========  ========  =========  =========  ========  ========
tt                  69.9      55.4      79.6      107.1      106.6      dropout   dropout
ss_hot              73.7      58.4      88.7      106.0      108.0      dropout   dropout
ss_cold             63.0      50.3      68.5      112.0      102.8      dropout   dropout
ff_hot              71.0      69.0      80.5      107.3      106.4      dropout   dropout
ff_cold             64.8      50.6      71.9      109.9      102.3      dropout   dropout
x_ss_hot_highdrv    73.7      58.4      88.7      106.0      108.0      dropout   dropout
x_ss_cold_highdrv   63.0      50.3      68.5      112.0      102.8      dropout   dropout
==================  ========  ========  ========  =========  =========  ========  ========

Each figure is the phase margin in deg at the only 0 dB crossing. In dropout the gain at DC is
-23 to -57 dB, and at 1.86 V it is 11.6 to 21.0 dB. The row stability's least margin over every
loop is 55.4 deg at tt, 58.4 deg at ss_hot, 50.3 deg at ss_cold, 69.0 deg at ff_hot and 50.6 deg at
ff_cold, and 58.4 and 50.3 deg at the two crossings, each set by the rail at light load, about
3 mA. The rails run from their own ideal 1.98 V source in every corner, so the two ss corners
differ from ss_hot and ss_cold only in the input and replica loops. The boost is off at every one
of these operating points, so the margins fell from those of commit 53f0621 (52.1 deg at ss_cold,
53.3 deg at ff_cold, 59.1 deg at tt) only through the larger decoupling, which lowers the output
pole at light load. The shrunk tail XHT moved them by 1.2 deg at most (ss_hot, 59.6 deg before, in
the datasheet's record on commit 6bd7f34).

With EN low, or enabled without drive, the rail's load is much less than 3 mA, and its phase margin
falls below 45 deg at ff_cold. The loop stays stable. The stab bench does not run these two states,
and no run of the project has measured their margin: the figure is the design review's, with the
loop broken at FB as in the stab bench. In the same review a small load step on VDRVI rang down
and settled. With EN low the rest of the circuit draws about 21 uA from VDRV and VDRVI together at
ff_cold: the whole circuit draws 2.457 mA from VDRV in the idle bench's operating point, and the
rail alone 2.436 mA in the rail bench, both in the datasheet's record on commit 320f420. No run
measured the load with EN high and no drive, and none has compared the rail bench's 3 mA of static
load while EN is high with the circuit's.

The bench sets .nodeset values for each rail's REF, REFS, REFF, REFSF and VDRVI, because Newton
alone does not converge and ngspice's transient fallback can stop before the rails' soft start has
settled. At x_ss_cold_highdrv the operating point now converges by gmin stepping with every rail
regulating (VDRVI 1.752 V in the first case), where the rail of commit 53f0621 printed the
transient fallback's VDRVI near 0.84 V.

Whole circuit
~~~~~~~~~~~~~

Each run is ``signoff sim signoff/navec.toml BENCH --corner C --samples 0 -j 1`` in the datasheet's
record, with the drawn core's merged netlist. The datasheet's rows give these runs' stress margins,
output power, PAE, DC power and start-up times. What the runs show of the rail is:

=========  ========  ========================================================================
Bench      Corner    Result
=========  ========  ========================================================================
stress     ff_cold   worst device xpa.xdriver.xn1, Vds 1.943 V in en_rise, outside the rail
stress     ff_hot    worst device xpa.xdriver.xn1, Vds 1.930 V in rf_gap_3ns, outside the rail
pa         tt        VDRV current 29.3 mA
pa         ff_hot    VDRV current 31.1 mA
function   ff_hot    drvok_ns 30.12
startup    ss_cold   settle_vdrvi_ns 52.5, vdrvi_droop_pct 2.58
=========  ========  ========================================================================

In the function bench EN rises at 20 ns with the RF already running, so the driver's current steps
from nothing to its full value, a larger step than the rail bench's. No device of the rail is the
worst of any stress sequence at any corner.

Open items
----------

- Steps too small to reach the boost's threshold still recover at the error amplifier's pace. After
  the 3 mA step at EN, VDRVI at ff is still 36 to 52 mV under its level with EN low 330 ns later
  (53 mV at x_ss_hot_highdrv). A threshold closer to the set point needs an offset that does not
  move with temperature, for example a tap of the FB divider compared by a pair of its own, since a
  nominal ratio of 1.4 already left the boost on at rest at ff_hot.
- When EN rises with the RF already running, the driver's current steps from nothing to its full
  value. Only the function bench holds that case, and it reads the output power, not VDRVI. With
  the first boost, VDRVI fell 145 mV under its level with EN low there at ff_hot, and was back
  within 50 mV 100 ns after EN.
- An RF start soon after a load stop finds the integrator discharged by XHK. In the rail bench at
  ff_hot with the first boost, the second burst, 100 ns after the stop, took VDRVI from 1.781 V to
  1.688 V and needed 166 ns to come back within 50 mV of that higher level.
- The rail draws 1.76 to 2.77 mA from VDRV with EN low at the corners, mostly the pass device's
  least current, which the shunt burns while nothing loads VDRVI. The boost's copies add 80 to
  120 uA to it, and in dropout the boost conducts as well.
- Over mismatch the RF start's sag reaches 136 mV and its recovery 111 ns at ff_hot (see
  "Mismatch"), because the boost's threshold moves with the shunt pair's offset.
- The peak VDRVI over mismatch keeps 8.0 mV of margin at ff_hot, no more than the move between two
  draws of the same 30 seeds (see "Mismatch").
- The decoupling takes 0.78 mm2 of thin-oxide gate, and the least phase margin, 50.3 deg at ss_cold
  with a 3 mA load, fell by 2 to 4 deg with it.
- Through XRX the set point carries REFF about 2.15 times, and it moves against VDRV by about
  0.44 V per V, so VDRV's own ripple below the loop's bandwidth reaches VDRVI at about 0.44 of its
  size.
