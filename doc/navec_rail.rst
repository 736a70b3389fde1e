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

ip/navec.sp does not use navec_rail in this release, because its reference does not hold under
mismatch (see Mismatch), so VDRVI is still VDRV. The wiring that the rail is built for was run at
commit 4c7c93d, which gives the whole-circuit figures below. There navec_decap decouples VDRVI, and
navec_enable makes ENIV and ENBV, copies of ENI and ENB that swing to VDRVI, for navec_input and
navec_driver. navec_bias and the rail keep ENI and ENB, since every device they drive is thick
oxide. DRV_OK swings to VDRVI into navec_bias, which only holds its thick-oxide PMOS off harder than
VDRV would.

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

A current-mode bandgap on VDRV, with PNPs at EA (one) and EB (eight, behind R1), RA and RB to VSS
and an amplifier that holds QA and QB equal, gives REF (1.21 V) and REFS, 1.4% above REF, from one
ladder, so that the set point and the shunt's threshold move together. The reference runs whether
EN is high or low. The amplifiers' tails run from NT whether EN is high or low as well, because
switching them kicked REF by about 30 mV through NT and PG and the reference took microseconds to
recover.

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
1000 ns, and EN low at 1100 ns), at commit 4c7c93d.

=========  ==========  ==========  =========  ==========  ==========  ==========  ==========
Corner     VDRVI, no   VDRVI at    VDRV less  Peak VDRVI  Peak after  Lowest      Rail's own
           RF          load        VDRVI                  load stop   VDRVI, RF   current
=========  ==========  ==========  =========  ==========  ==========  ==========  ==========
tt         1.793 V     1.766 V     34.2 mV    1.796 V     1.793 V     1.765 V     2.3 mA
ss_hot     1.612 V     1.576 V     43.7 mV    1.615 V     1.612 V     1.576 V     1.8 mA
ss_cold    1.613 V     1.582 V     37.6 mV    1.616 V     1.613 V     1.582 V     1.8 mA
ff_hot     1.814 V     1.745 V     regulates  1.859 V     1.841 V     1.648 V     5.8 mA
ff_cold    1.822 V     1.764 V     regulates  1.884 V     1.849 V     1.670 V     3.5 mA
=========  ==========  ==========  =========  ==========  ==========  ==========  ==========

VDRVI with no RF is averaged from 350 to 395 ns, at load from 650 to 700 ns. The rail's own current
is taken with no RF and includes the shunt. The row rail_dropout is met at tt, ss_hot and ss_cold.
At ff the peak comes from start-up (about 40 ns after VDRVI first reaches the shunt's threshold),
and the load-stop peak is the next highest. Both miss 1.84 V, so the row rail_mismatch misses on
its nominal run already (see Open items). At ff the quiet level and current are still recovering
from the start-up overshoot at 350 to 395 ns, with the shunt conducting, and the loaded level is
still recovering from the sag at the RF's start (from 1.78 V to 1.648 V at ff_hot).

Mismatch
~~~~~~~~

``signoff sim signoff/navec.toml rail --corner ff_cold --samples 30 -j 2`` at commit 4c7c93d
gave a peak VDRVI from 0.004 to 1.977 V, with 18 of 30 samples above 1.84 V, because
REF itself spreads from 0.72 to 1.57 V (mean 1.227 V, standard deviation 0.203 V). The series loop
and the shunt track REF as designed. In the samples with a high REF the rail sits at VDRV, and in
those with a low REF it regulates far below the driver's range (one sample never starts). The
bandgap's error amplifier and its lift resistors RXA and RXB act directly on the 54 mV across R1,
so a few mV of offset moves REF by several percent. The reference must be redesigned before the
row rail_mismatch means anything (larger and longer amplifier devices, RXA and RXB matched or
removed, or a larger PTAT voltage).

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

- The reference spreads by 0.203 V (one standard deviation) over mismatch, so the rail is
  unusable on a real part and the row rail_mismatch misses by 0.137 V at ff_cold (see Mismatch).
  This is the first item to fix.
- The start-up overshoot (1.859 V at ff_hot, 1.884 V at ff_cold) and the load-stop peak (1.841 V
  and 1.849 V) miss 1.84 V, so the row rail_mismatch misses, and the stress bench misses at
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
- The rail is not wired into ip/navec.sp until the reference holds, so the figures under "Whole
  circuit" come from commit 4c7c93d, and the stab and rail benches run the rail on its own.
- The benches function, idle, ctrl, trim, bias and crossings were not run with the rail. The idle
  bench still takes the first driver inverter's rest level over VDRV, not over VDRVI.
