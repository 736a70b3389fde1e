Local rail
==========

navec_rail makes VDRVI, the supply of every thin-oxide block, from the raw VDRV. At VDRV 1.8 V and
below it sits in dropout, so VDRVI follows VDRV less a few tens of mV. At VDRV 1.98 V it regulates
VDRVI near 1.78 V, so that thin oxide, rated 1.95 V, keeps room for the driver logic's overshoot of
up to about 100 mV above its rail. While EN is low the pass device is off and VDRVI decays toward
VSS through the rail's bleed.

Ports
-----

=======  ========  ======================================================================
Port     Kind      Use
=======  ========  ======================================================================
VDRV     supply    Raw driver supply, 1.62 to 1.98 V
VDRVI    output    Local rail for navec_input, navec_driver, navec_core and the VDRVI-level enables
ENI      input     Enable at the VDRV level from navec_enable
VSS      ground    Common ground
=======  ========  ======================================================================

navec_rail is not used by ip/navec.sp in this release, because it limit-cycles at ff (see Results),
so VDRVI is still VDRV. Its block bench, the rail bench, runs in `signoff run` with rows rail_dropout
and rail_mismatch. The whole-circuit runs below used a working copy in which navec_enable also made
ENIV and ENBV, copies of ENI and ENB that swing to VDRVI, for navec_input and navec_driver, and
navec_bias kept ENI and ENB. That wiring comes with the rail once it regulates.

Design
------

Every device on VDRV is thick oxide (pfet_g5v0d10v5 and nfet_g5v0d10v5, L at least 0.5 um). Only
the overshoot comparator and its two inverters are thin oxide, and they run from VDRVI. The VDRVI
decoupling (about 4 nF) is a thin-oxide MOS capacitor, since VDRVI stays below the thin-oxide
rating.

The reference is a current-mode bandgap on VDRV: a PNP at EA, eight at EB behind R1, RA and RB to
VSS, mirrors, and an amplifier that holds QA and QB equal. RXA and RXB, in series with each branch's
whole current, lift QA and QB by about 0.38 V so that thick-oxide inputs can hold them, and because
both carry the same mirrored current they leave EA and EB equal. The reference runs whether EN is
high or low, so REF is valid before EN rises (see "Local rail start-up at ff"). Its start-up device
returns PG to VSS. A ladder gives REF (1.21 V), REFC 2.3% above it and REFL 1.2% below it.

The series loop compares FB, a 30/64 divider of VDRVI, with REF. It drives the pass device
(pfet_g5v0d10v5, W 16000 um, L 0.5 um) through MN and the replica MD, and an integrator with a zero
near 500 kHz sets the DC level. Two comparators act on the pass gate:

- the undershoot comparator pulls the gate toward VSS while FB is below REFL,
- the overshoot comparator, from VDRVI through a thick-oxide level shifter, pulls the gate to VDRV
  while FB is above REFC.

There is no shunt, so no path from VDRVI to VSS conducts more than the 0.3 mA of bleed and divider.
The earlier loops and the shunt's failure are in "Local rail loop at the fast corners".

Results
-------

Every figure comes from the schematic, from ``signoff sim signoff/navec.toml rail --corner C
--samples 0 -j 1`` (tb/rail.sp: the rail with navec_decap, the board's VDRV bondwire, 3 mA of static
load while enabled and 10 pC a cycle at 1.95 GHz while the RF runs).

=========  ==========  ==========  =========  ==========  ===========  ===========
Corner     VDRVI, no   VDRVI at    VDRV less  Peak VDRVI  Lowest       Start-up
           RF          load        VDRVI                  VDRVI, RF
=========  ==========  ==========  =========  ==========  ===========  ===========
tt         1.782 V     1.760 V     39.8 mV    1.794 V     1.723 V      326 ns
ss_cold    still rising 1.573 V    46.8 mV    1.618 V     1.062 V      350 ns
ff_hot     1.785 V     1.499 V     481 mV     1.865 V     1.281 V      239 ns
ff_cold    1.771 V     1.358 V     622 mV     1.893 V     1.316 V      188 ns
=========  ==========  ==========  =========  ==========  ===========  ===========

At tt and ss_cold the rail is in dropout under load and meets its drop. At ff it limit-cycles while
the RF runs ("Local rail loop at the fast corners"), so the peak misses 1.84 V and the loaded level
is far below the set point.

The whole circuit with the rail gave these figures, each from the schematic with the drawn core's
merged netlist.

=============================================================================  ========  ==================================
Run                                                                            Corner    Result
=============================================================================  ========  ==================================
``signoff sim signoff/navec.toml pa --corner ff_hot --samples 0 -j 1``         ff_hot    Pout 17.62 dBm, PAE 43.1%,
                                                                                         VDRV current 2.69 mA
``signoff sim signoff/navec.toml pa --corner ss_hot --samples 0 -j 1``         ss_hot    Pout 16.50 dBm, PAE 32.3%,
                                                                                         VDRV current 20.4 mA
``signoff sim signoff/navec.toml stress --corner ff_cold --samples 0 -j 1``    ff_cold   margin_v -0.757 V, steady
                                                                                         margin +0.028 V
``signoff sim signoff/navec.toml stab --corner ff_cold --samples 0 -j 1``      ff_cold   pm_rail_deg 180 (not measured),
                                                                                         pm_deg 82.5
=============================================================================  ========  ==================================

The PAE at ff_hot is not a valid figure. The pa testbench averages the VDRV current from 520 to
560 ns, which falls in a phase of the rail's limit cycle with the pass device off, so the driver runs
from the VDRVI decoupling and its charge is drawn from VDRV outside the window.

No device of the rail is the worst device of any stress case. The worst overall is the core's cascode
(xpa.xcore.x1, Vgd 6.26 V against 5.5 V) in rf_stop_96. Every other case is led by the driver's logic
above VDRVI: xn1 and xn2a at Vds 1.99 to 2.05 V in en_rise, rf_after_en, the RF stops and the RF gaps,
xnd4 at Vgs up to 2.00 V in the short EN-low cases, and xpgl at Vds 2.11 V in en_low_100ns. These
come from the logic's own overshoot on top of a VDRVI that reaches 1.89 V in the rail's limit cycle.

Open items
----------

- The rail limit-cycles at ff while the RF runs, so the peak VDRVI (1.865 V at ff_hot, 1.893 V at
  ff_cold) misses 1.84 V, and the row rail_mismatch was not run over its 30 samples.
- The core's cascode reaches Vgd 6.26 V in rf_stop_96 at ff_cold. Whether the rail's limit cycle
  causes it is not known yet.
- The PAE at ff_hot needs a rail that regulates in steady state before it means anything.
- Start-up at ss_cold is slow (VDRVI averages 0.87 V from 350 to 395 ns), and the startup bench was not run on this
  version.
- In tb/stab.sp the rail's operating point again lands in dropout (VDRVI 1.980 V with no load and
  1.965 V at 25 mA, ff_cold), so its loop gain never crosses 0 dB and its phase margin is still not
  measured.
