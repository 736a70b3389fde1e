Local rail
==========

navec_rail makes VDRVI, the supply of navec_input, navec_driver and navec_core, from the raw VDRV.
At VDRV 1.8 V and below it sits in dropout, so VDRVI follows VDRV less a few tens of mV. At VDRV
1.98 V it regulates VDRVI near 1.78 V, so that thin oxide, rated 1.95 V, keeps room for the driver
logic's overshoot of up to about 100 mV above its rail. A series loop sets the level and carries
the load, and a shunt clamp catches what the series loop is too slow for, mainly a load stop.

Ports
-----

=======  ========  ======================================================================
Port     Kind      Use
=======  ========  ======================================================================
VDRV     supply    Raw driver supply, 1.62 to 1.98 V
VDRVI    output    Local rail for navec_input, navec_driver and navec_core
ENI      input     Enable at the VDRV level from navec_enable
VSS      ground    Common ground
=======  ========  ======================================================================

ip/navec.sp does not use navec_rail in this release, because the rail's start-up peak still misses
1.84 V at ff (see Open items), so VDRVI is still VDRV. The wiring that the rail is built for was
run at commit 4c7c93d, which gives the whole-circuit figures below. There navec_decap decouples
VDRVI, and navec_enable makes ENIV and ENBV, copies of ENI and ENB that swing to VDRVI, for
navec_input and navec_driver. navec_bias and the rail keep ENI and ENB, since every device they
drive is thick oxide. DRV_OK swings to VDRVI into navec_bias, which only holds its thick-oxide PMOS
off harder than VDRV would.

While EN is low the pass device's gate is held at VDRV and the integrator at the level where MN
barely conducts, so VDRVI decays toward VSS through the divider and the thin-oxide blocks see no
more than they see while enabled.

Design
------

Every device on VDRV is thick oxide (pfet_g5v0d10v5 and nfet_g5v0d10v5, L at least 0.5 um). The
shunt, its amplifier and its mirrors are thin oxide and run from VDRVI. The VDRVI decoupling (about
4 nF, 0.52 mm2 of gate) is a thin-oxide MOS capacitor.

Reference
~~~~~~~~~

A current-mode bandgap on VDRV gives REF (1.21 V) and REFS, 1.4% above REF, from one ladder (RO1
and RO2), so that the set point and the shunt's threshold move together. Three matched mirrors
(XBP1 to XBP3) feed EA, where one PNP (XQ1) and RA sit, EB, where RB sits and R1 leads to 24 PNPs
in parallel, and the ladder. An amplifier holds EA and EB equal, so R1 carries the PTAT current
and RA and RB the Veb current. The bases of all 25 PNPs and the lower ends of RA and RB sit on BL,
which XRL holds about 0.2 V above VSS. This lifts EA and EB to 0.74 to 1.04 V, high enough for the
amplifier's thick-oxide NMOS pair. Because BL carries the sum of both branches, a mismatch between
the branch currents cannot open a voltage between EA and EB.

The untrimmed spread of REF is set by the few mismatch terms below, and the devices are sized for
them.

=============================  =====================  ==========================================
Term                           Gain to REF            Sizing
=============================  =====================  ==========================================
Amplifier offset               about 7 (RO2 over R1)  XBA1, XBA2, XBL1 and XBL2 80/20 um
Ratio of XBP2 to XBP1          about 1.3 (relative)   80/20 um, 0.1 V of degeneration in XRS1
                                                      to XRS3
Ratio of XBP3 to XBP1          1 (relative)           as above
Ratio of R1, RA and RB to RO2  about 0.5 (relative)   high_po, 0.35 um wide, 83 to 570 um long
=============================  =====================  ==========================================

The 24 emitters give 64 mV across R1 at -40 C, against 42 mV with 8, which cuts the gain from the
amplifier's offset by a third. The mirrors are long and degenerated, because a wider mirror only
moves toward weak inversion, where its current mismatch per mV of threshold grows.

The degenerated mirrors need 40 to 75 mV more gate drive than short ones, so the tails (XBP4 and
XBP5) and XKP do not take PG. They take PT, the gate of a short 8/4 um diode (XBPD) fed with a copy
of the reference current through XBP6, XBD and XBE, which keeps their currents and VB those of the
short mirrors at every corner. XBCT filters PT as XBC filters PG.

The reference runs whether EN is high or low. The amplifiers' tails run from NT whether EN is high
or low as well, because switching them kicked REF by about 30 mV through NT and PG and the
reference took microseconds to recover.

Series loop
~~~~~~~~~~~

The error amplifier compares FB, a 64/93 divider of VDRVI, with REF and drives OUT1, which carries a
PI network (RZ and CI, zero near 800 kHz). OUT1 drives MN, which pulls the pass device's gate G
down through MD, a 1/50 replica of the pass device (16000/0.5 um). XML limits MN's current to about
0.8 mA and RMD keeps MD's current bounded once G nears VSS, which sets the rail's own current in
dropout. The loop has no comparator and no limit cycle. Its phase margin is at least 45 deg from
3 to 25 mA (see Results).

While EN is low, XMK holds OUT1 at VB, the gate voltage of a 10-times copy of MN that carries about
100 uA, so that the integrator starts near its working level.

Shunt clamp
~~~~~~~~~~~

A thin-oxide differential pair on VDRVI compares FB with REFS. Each side's current is mirrored five
times, FB's into HX and REFS's into a sink at HX, so that only FB's excess over REFS reaches the
shunt's replica XHN (1/600 of the shunt XSH, 1500/0.35 um). The shunt therefore conducts only
leakage while FB is below REFS and reaches 25 mA within about 20 mV above its threshold. A DC
sweep of VDRVI on the schematic, outside the project's benches, gave 30 uA at 1.778 V and 25 mA at
1.817 V at ff_hot, and 30 uA at 1.803 V and 25 mA at 1.824 V at ff_cold, with the series loop's
set point near 1.78 V.

XHK, a 1/600 copy of the shunt on the integrator node PIZ, discharges the integrator while the shunt
conducts, so that the series loop takes the load back after a load stop instead of leaving the
shunt to burn it.

Results
-------

Every figure comes from the schematic.

Block bench
~~~~~~~~~~~

``signoff sim signoff/navec.toml rail --corner C --samples 0 -j 1`` (tb/rail.sp: the rail with
navec_decap, the board's VDRV bondwire, 3 mA of static load while enabled and 10 pC a cycle at
1.95 GHz while the RF runs, from EN low through start-up, RF from 400 to 700 ns and from 800 to
1000 ns, and EN low at 1100 ns), on the working tree of branch rail4 as committed with this text.

=========  ==========  ==========  =========  ==========  ==========  ==========  ==========
Corner     VDRVI, no   VDRVI at    VDRV less  Peak VDRVI  Peak after  Lowest      Rail's own
           RF          load        VDRVI                  load stop   VDRVI, RF   current
=========  ==========  ==========  =========  ==========  ==========  ==========  ==========
tt         1.793 V     1.766 V     34.3 mV    1.796 V     1.793 V     1.765 V     2.3 mA
ss_hot     1.612 V     1.576 V     43.6 mV    1.616 V     1.612 V     1.576 V     1.8 mA
ss_cold    1.613 V     1.582 V     37.7 mV    1.616 V     1.613 V     1.582 V     1.7 mA
ff_hot     1.814 V     1.745 V     regulates  1.860 V     1.842 V     1.648 V     5.8 mA
ff_cold    1.815 V     1.757 V     regulates  1.878 V     1.842 V     1.663 V     3.4 mA
=========  ==========  ==========  =========  ==========  ==========  ==========  ==========

REF averages 1.228 V at tt, 1.218 V at ss_hot, 1.192 V at ss_cold, 1.225 V at ff_hot and
1.224 V at ff_cold over the same window as the quiet level. At ss_cold it sits lower because
the reference's amplifier is short of headroom with VDRV at 1.62 V. This does not matter there,
since the set point (1.73 V) is still above VDRV and the rail stays in dropout.

VDRVI with no RF is averaged from 350 to 395 ns, at load from 650 to 700 ns. The rail's own current
is taken with no RF and includes the shunt. The row rail_dropout is met at tt, ss_hot and ss_cold.
At ff the peak comes from start-up (about 40 ns after VDRVI first reaches the shunt's threshold),
and the load-stop peak is the next highest. Both miss 1.84 V, so the row rail_mismatch misses on
its nominal run already (see Open items). At ff the quiet level and current are still recovering
from the start-up overshoot at 350 to 395 ns, with the shunt conducting, and the loaded level is
still recovering from the sag at the RF's start (from 1.78 V to 1.648 V at ff_hot).

Mismatch
~~~~~~~~

``signoff sim signoff/navec.toml rail --corner ff_cold --samples 30 -j 2``, on the working tree of
branch rail4 as committed with this text, gives the figures below. Every sample starts and settles
within 129 to 150 ns of EN.

======================  ==========  ==========  ==========  ==========
Figure                  Nominal     Lowest      Highest     Std. dev.
======================  ==========  ==========  ==========  ==========
REF                     1.2241 V    1.2079 V    1.2354 V    5.95 mV
Peak VDRVI              1.878 V     1.860 V     1.898 V     7.9 mV
Peak after load stop    1.842 V     1.822 V     1.867 V     9.8 mV
VDRVI, no RF            1.815 V     1.794 V     1.841 V     10.4 mV
======================  ==========  ==========  ==========  ==========

The same run at ff_hot (``--corner ff_hot``) gives REF from 1.2106 to 1.2372 V (standard deviation
5.8 mV) and a peak VDRVI from 1.845 to 1.880 V against 1.860 V nominal, and every sample starts
within 142 to 159 ns. The peak stays within 20 mV of its nominal at both corners, so the row
rail_mismatch misses by the nominal run's start-up overshoot plus about 20 mV of spread, in all
30 samples at each corner. The earlier bandgap
spread REF from 0.72 to 1.57 V over the same samples (see "Local rail loop at the fast corners").

Stability
~~~~~~~~~

``signoff sim signoff/navec.toml stab --corner C --samples 0 -j 1`` on the same tree gives a phase
margin of the rail's loop (pm_rail_deg) of 50.0 deg at ss_cold and 51.1 deg at ff_cold.

Whole circuit
~~~~~~~~~~~~~

Each run is ``signoff sim signoff/navec.toml BENCH --corner C --samples 0 -j 1`` at commit
4c7c93d, with the drawn core's merged netlist.

=======  ========  ===========================================================================
Bench    Corner    Result
=======  ========  ===========================================================================
pa       tt        Pout 17.54 dBm, PAE 33.5%, pdc 150.7 mW, VDRV current 25.2 mA
pa       ss_hot    Pout 16.55 dBm, PAE 31.8%, pdc 122.2 mW, VDRV current 21.8 mA
pa       ff_hot    Pout 17.69 dBm, PAE 30.5%, pdc 172.2 mW, VDRV current 27.6 mA
stress   ff_hot    margin_v +0.043 V (steady +0.100 V), worst xpa.xdriver.xrestbias.xrf,
                   Vgs 1.907 V in en_low_3ns
stress   ff_cold   margin_v -0.008 V (steady +0.072 V), worst xpa.xdriver.xrestbias.xrf,
                   Vgs 1.958 V in en_low_3ns
stab     ff_cold   pm_rail_deg 51.3, pm_deg 51.3
stab     ss_cold   pm_rail_deg 50.2, pm_deg 50.2
startup  ss_cold   settle_ns 403.2 (VCAS), settle_vdrvi_ns 50.4, vdrvi_droop_pct 29.6
=======  ========  ===========================================================================

pdc is held to 170 mW at tt only. The PAE at ff_hot is now a valid figure, since VDRVI is settled
in the pa bench's window (it starts from an operating point with EN high). At ff_cold every steady,
RF-stop and RF-gap case of the stress bench passes, the least by +0.021 V (rf_stop_34 and
rf_stop_46). The misses are the cases in which EN rises: en_rise and rf_after_en
(xpa.xdriver.xn3, Vds 1.956 V), from the rail's start-up overshoot, and the EN-low pulses of 1 to
100 ns (the rest-bias footer xpa.xdriver.xrestbias.xrf, Vgs 1.954 to 1.958 V on ENIV). The stab
bench measures the rail at VDRV 1.98 V with 25 mA (71 ohm) and 3 mA (593 ohm), so that it
regulates at every corner. The startup bench now follows VDRVI rather than VDRV, so its droop
figure includes the rail's own rise after EN.

Open items
----------

- The reference's spread over mismatch is 5.95 mV (one standard deviation of REF at ff_cold), so
  the peak VDRVI over 30 samples stays within 20 mV of its nominal. The row rail_mismatch still
  misses, by the start-up overshoot below.
- The start-up overshoot (1.860 V at ff_hot, 1.878 V at ff_cold) and the load-stop peak (1.842 V
  at both) miss 1.84 V, so the row rail_mismatch misses, and the stress bench misses at
  ff_cold by 4 to 8 mV in the cases where EN rises. The overshoot comes from the integrator
  winding up while the loop is saturated during start-up (see "Local rail loop at the fast
  corners"). Lowering the set point and the shunt's threshold by about 10 mV (XRD1 L 28.5 instead
  of 29) was run on a working copy of commit 551e632 with the wiring of commit 4c7c93d, not kept.
  The rail bench kept its drop within 50 mV (34.3 mV at tt, 43.7 mV at ss_hot, 37.7 mV at
  ss_cold), and the stress bench gave +0.051 V at ff_hot and -0.0025 V at ff_cold, where only the
  cases in which EN rises (en_rise, rf_after_en) miss, from the start-up overshoot. Row
  stress_restart was met there (+0.0001 V). Each figure comes from ``signoff sim
  signoff/navec.toml BENCH --corner C --samples 0`` on the schematic with the drawn core's merged
  netlist.
- At ff the rail is still recovering 250 ns after start-up and after the RF's start, because the
  integrator slews slowly. The pa bench starts from an operating point with EN high and is not
  affected.
- The rail is not wired into ip/navec.sp, so the figures under "Whole circuit" come from commit
  4c7c93d, with the earlier reference, and the stab and rail benches run the rail on its own.
- The benches function, idle, ctrl, trim, bias and crossings were not run with the rail. The idle
  bench still takes the first driver inverter's rest level over VDRV, not over VDRVI.
