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
ENI      input     Not used inside, kept for navec's wiring
VSS      ground    Common ground
=======  ========  ======================================================================

In ip/navec.sp navec_decap decouples VDRVI, and navec_enable makes ENIV and ENBV, copies of ENI and
ENB that swing to VDRVI, for navec_input and navec_driver. navec_bias keeps ENI and ENB.

Design
------

Every device on VDRV is thick oxide (pfet_g5v0d10v5 and nfet_g5v0d10v5, L at least 0.5 um), a
res_high_po resistor or a MIM capacitor. The shunt, its amplifier and its mirrors are thin oxide and
run from VDRVI. The VDRVI decoupling (about 4 nF, 0.52 mm2 of gate) is a thin-oxide MOS capacitor.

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
amplifier's degeneration lets only about 15 uA reach its 36 pF for a 90 mV error, so after the RF
starts the rail takes microseconds to return to its set point. At 1.8 V the rail sits in dropout
instead, where OUT1 is already at its limit, and the drop under load stays within 50 mV.

Shunt clamp
~~~~~~~~~~~

A thin-oxide differential pair on VDRVI compares FB with REFSF. Each side's current is mirrored five
times, FB's into HX and REFS's into a sink at HX, so that only FB's excess over REFS reaches the
shunt's replica XHN (1/600 of the shunt XSH, 1500/0.35 um). XHK, a 1/600 copy of the shunt on the
integrator node PIZ, discharges the integrator while the shunt conducts, so that the series loop
takes the load back after a load stop. With EN low and no load, the pass device's least current
exceeds what VDRVI draws, so the shunt holds VDRVI at its threshold.

Results
-------

Every figure comes from the schematic, at commit c9decc9 unless another is named. Commit 1b4e3c4 only
corrected XSN's junction areas, and the rail and rail_ramp benches at ff_cold gave the same figures
there to the last printed digit.

Block bench
~~~~~~~~~~~

``signoff sim signoff/navec.toml rail --corner C --samples 0 -j 1`` runs tb/rail.sp: the rail with
navec_decap, the board's VDRV bondwire, 3 mA of static load while EN is high and 10 pC a cycle at
1.95 GHz while the RF runs, from EN low, EN high at 20 ns, RF from 400 to 700 ns and from 800 to
1000 ns, and EN low at 1100 ns. It takes about 40 s of CPU time.

=========  =========  ==========  =========  ==========  ==========  ==========  ==========
Corner     VDRVI, EN  VDRVI at    VDRV less  Peak VDRVI  Lowest      VDRV        VDRV
           low        load        VDRVI                  VDRVI, RF   current,    current,
                                                                     EN low      EN high
=========  =========  ==========  =========  ==========  ==========  ==========  ==========
tt         1.797 V    1.765 V     34.8 mV    1.797 V     1.764 V     2.26 mA     2.26 mA
ss_hot     1.617 V    1.576 V     43.6 mV    1.617 V     1.576 V     1.78 mA     1.78 mA
ss_cold    1.618 V    1.582 V     37.7 mV    1.618 V     1.582 V     1.69 mA     1.69 mA
ff_hot     1.758 V    1.656 V     regulates  1.802 V     1.514 V     2.75 mA     3.15 mA
ff_cold    1.759 V    1.698 V     regulates  1.805 V     1.574 V     2.26 mA     3.15 mA
=========  =========  ==========  =========  ==========  ==========  ==========  ==========

VDRVI with EN low is averaged from 5 to 18 ns, at load from 650 to 700 ns. The VDRV currents are
the rail's own (the load's current is taken off) with no RF, with EN low from 5 to 18 ns and with
EN high from 350 to 395 ns, and include the shunt. The row rail_dropout is met at tt, ss_hot and
ss_cold. At ff the peak comes from the load stop at 700 ns, and the loaded level and the RF's sag
come from the slow integrator (see Series loop). The pa bench starts from an operating point with
EN high and is not affected.

VDRV ramps
~~~~~~~~~~

``signoff sim signoff/navec.toml rail_ramp --corner C --samples 0 -j 1`` runs tb/rail_ramp.sp: the
same rail, decoupling, bondwire and 3 mA of static load, with VDRV ramped from 0 over 1, 5 and
100 us with EN high, and over 1 us with EN rising 1 us after VDRV. Each case runs 150 us past its
ramp with a step of at most 50 or 100 ns, since nothing switches. It takes about 4.5 s of CPU time.
Row rail_ramp holds the highest VDRVI of the four cases to 1.84 V at ff_hot and ff_cold.

=========  ==========  ==========  ==========  ==========  ==========
Corner     1 us        5 us        100 us      EN 1 us     Highest REF
                                               later
=========  ==========  ==========  ==========  ==========  ==========
ff_hot     1.7571 V    1.7571 V    1.7572 V    1.7571 V    1.326 V
ff_cold    1.7575 V    1.7575 V    1.7576 V    1.7575 V    1.462 V
=========  ==========  ==========  ==========  ==========  ==========

In every case VDRVI rises monotonically to its final level, and after the 1 us ramp it reaches 98%
of that level 60 us (ff_hot) and 59 us (ff_cold) later, because of the soft start. These figures
come from commit 53f0621.

Mismatch
~~~~~~~~

``signoff sim signoff/navec.toml rail --corner C --samples 30 -j 2`` (row rail_mismatch) gave:

=========  ==================  ===========  ==================  ==================
Corner     Peak VDRVI          Worst        REFF, one standard  VDRV current, EN
                                            deviation           low
=========  ==================  ===========  ==================  ==================
ff_hot     1.773 to 1.835 V    sample 22    6.3 mV              2.13 to 4.70 mA
ff_cold    1.773 to 1.833 V    sample 22    5.5 mV              2.15 to 3.70 mA
=========  ==================  ===========  ==================  ==================

Row rail_mismatch is met at both corners, by 4.8 mV at ff_hot. XRX raises the reference's share of
the set point to about 2.15 times REFF, so one standard deviation of REFF moves the set point by
about 13 mV. The peak spreads less than the quiet level (25 mV at ff_cold, 36 mV at ff_hot),
because the shunt's threshold moves with REFF and the peak comes from the shunt. In the samples with
the highest VDRV current the shunt holds VDRVI with EN low.

Loop stability
~~~~~~~~~~~~~~

``signoff sim signoff/navec.toml stab --corner C --samples 0 -j 1`` (tb/stab.sp) at commit 53f0621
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
tt                  71.6      59.1      83.1      108.3      106.7      dropout   dropout
ss_hot              76.2      63.1      92.7      106.9      108.1      dropout   dropout
ss_cold             63.0      52.1      68.5      116.6      103.0      dropout   dropout
ff_hot              75.2      71.2      84.6      109.6      106.6      dropout   dropout
ff_cold             65.4      53.3      72.8      114.7      102.5      dropout   dropout
x_ss_hot_highdrv    76.2      63.1      92.7      106.9      108.1      dropout   dropout
x_ss_cold_highdrv   60.9      52.0      68.0      115.3      102.9      dropout   dropout
==================  ========  ========  ========  =========  =========  ========  ========

Each figure is the phase margin in deg at the only 0 dB crossing. In dropout the gain at DC is
-33 to -51 dB, and at 1.86 V it is 11.7 to 21.1 dB. The row stability's least margin over every
loop is 59.1 deg at tt, 63.1 deg at ss_hot, 52.1 deg at ss_cold, 71.2 deg at ff_hot and 53.3 deg at
ff_cold, and 63.1 and 52.0 deg at the two crossings, each set by the rail at light load. The rails
run from their own ideal 1.98 V source in every corner, so the two ss corners differ from ss_hot and
ss_cold only in the input and replica loops.

The bench sets .nodeset values for each rail's REF, REFS, REFF, REFSF and VDRVI, because Newton
alone does not converge and ngspice's transient fallback can stop before the rails' soft start has
settled. At x_ss_cold_highdrv the operating point printed by the bench still comes from that
fallback (VDRVI near 0.84 V), while the AC runs' own operating point regulates, as their margins,
within 1 deg of those at ss_cold, show.

The same rail bench at those two crossings (``signoff sim tb/crossings.toml rail --corner C
--samples 0 -j 1``) gave a peak VDRVI of 1.815 V at both, a loaded level of 1.632 V (85 C) and
1.681 V (-40 C), and a VDRV current with EN low of 1.93 and 1.78 mA.

Whole circuit
~~~~~~~~~~~~~

Each run is ``signoff sim signoff/navec.toml BENCH --corner C --samples 0 -j J`` (J is 2 for
stress, 1 otherwise) with the drawn core's merged netlist, at commit d7124f9 for stress at ff_cold
and at commit a7f00d0 for the others. The rail's netlist is the same as at commit c9decc9 in both.

=======  ========  ===========================================================================
Bench    Corner    Result
=======  ========  ===========================================================================
stress   ff_cold   margin_v +0.024 V (steady +0.138 V, restart +0.024 V), worst
                   xpa.xdriver.xnk3, Vgs 1.926 V in en_low_30ns
stress   ff_hot    margin_v +0.063 V (steady +0.178 V, restart +0.063 V), worst
                   xpa.xdriver.xnk3, Vgs 1.887 V in en_low_30ns
pa       tt        Pout 17.62 dBm, PAE 33.5%, pdc 153.7 mW, VDRV current 25.9 mA
pa       ff_hot    Pout 17.65 dBm, PAE 30.4%, pdc 170.6 mW, VDRV current 27.3 mA
startup  ss_cold   settle_ns 363.2 (VCAS), settle_vdrvi_ns 18.8, vdrvi_droop_pct 2.2
=======  ========  ===========================================================================

Rows stress and stress_restart are met at ff_hot and ff_cold, where the rail of commit 4c7c93d gave
+0.043 and -0.008 V. The cases in which EN rises (en_rise +0.046 V and rf_after_en +0.046 V at
ff_cold) no longer see a start-up of the rail, and the thin-oxide devices of the rail itself are
not the worst anywhere. The operating point of the stress decks converges by gmin stepping with the
rail regulating (VDRVI 1.759 V with EN low at ff_cold). pdc is held to 170 mW at tt only. At ff_hot
PAE is 30.4% against 30.5% with the rail of commit 4c7c93d, whose VDRVI sat about 60 mV higher.

Open items
----------

- The series loop's integrator is slow (see Series loop). After the RF starts, VDRVI sags to
  1.514 V at ff_hot, 1.574 V at ff_cold and 1.481 V at ss, 85 C with VDRV at 1.98 V, and is still 60
  to 100 mV below its quiet level 300 ns later. The loop's phase margin keeps a faster integrator
  out of reach with this amplifier. An amplifier whose output current grows with the error (a
  class-AB stage, or a copy of the shunt amplifier's REFS-side current into PIZ during an
  undershoot) is the next step. The pa bench starts from an operating point with EN high and does
  not see the sag.
- The rail draws 1.7 to 2.75 mA from VDRV with EN low (up to 4.7 mA over mismatch at ff_hot),
  mostly the pass device's least current, which the shunt burns while nothing loads VDRVI.
- Row rail_mismatch is met by only 4.8 mV at ff_hot. Through XRX the set point carries REFF about
  2.15 times, and it moves against VDRV by about 0.44 V per V, so VDRV's own ripple below the
  loop's bandwidth reaches VDRVI at about 0.44 of its size.
- ENI is not used inside the rail and can be dropped from navec_rail's instance in ip/navec.sp.
- The benches function, idle, ctrl, trim, bias and crossings were not run with this rail.
