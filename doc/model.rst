Class-E model
=============

The model in model/classe.py gives the drain's periodic steady state over one RF period, so that
you can sweep VDDPA, read AM and PM against the supply and run records that are too long for the
transistors, such as the GMSK record. Its bench, tb/model.py, fits it at one corner from block
runs and compares it with the whole circuit on transistors.

Equations
---------

The drain node carries three currents whose sum is zero at every instant.

   i_switch(v, vg(t)) + dq(v)/dt + i_network(t) = 0

============== ================================================================================
Part           Form
============== ================================================================================
Switch         M1 under M2, I = Isat x / (1 + x^n)^(1/n) with x = v / (Ron Isat). Ron, Isat
               and the knee n each follow the gate level vg. Below ground the off switch
               conducts through its drain junction.
Gate           A trapezoid of the measured high level, duty and mean 10 to 90% edges.
Cp             The charge q(v) of the drain's measured C(v), which holds M2's output
               capacitance, the MIM pair and the extracted wiring together, so Cp's detuning
               with the drain swing is in the model.
Network        The impedance Z(k f0) seen from RFOUT back to the chip's VSS at each harmonic k,
               which holds the finite feed inductor with its loss, the bondwires, the series
               resonator, the trap and the match, and the transimpedance T(k f0) to the
               50 ohm load.
============== ================================================================================

The drain obeys v = VDDPA - Z * (i_switch + dq/dt), where Z * x multiplies harmonic k of x by
Z(k f0). The period is cut into 256 samples, the derivative is taken in frequency, and damped
Newton steps solve for the samples. Each supply of a sweep starts from the last solution.

Supply ripple enters as AM and PM. The bench steps VDDPA by 20 mV about 1.79 V and gives the
change of the output's amplitude in dB/V and of its phase in deg/V. A ripple of amplitude a then
puts each sideband at the magnitude of m/2 + j b/2 of the carrier, with m the AM index and b the PM index in
radians, which the bench prints for a 10 mV ripple.

Where each parameter comes from
-------------------------------

No parameter is typed in. The bench runs three decks at the corner, each through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is its extracted netlist in each.

============================= ==============================================================
Parameter                     Run
============================= ==============================================================
Ron, Isat, n against vg       The core alone, a DC sweep of the drain from -1 to 3 V at 35
                              gate levels from 0.3 to 2.0 V, with VCAS from the whole run
Reverse current               The same sweep with G1 held low
C(v)                          The core alone with G1 low, an AC run at f0 at 31 drain
                              voltages from 0 to 7.5 V
Z(k f0), T(k f0)              The board network of tb/board.sp alone, an AC run at 128
                              harmonics and at 1 kHz
Gate level, duty, edges, VCAS The whole circuit at full power over 560 ns, read over its last
                              ten periods
============================= ==============================================================

The drive and VCAS come from the whole-circuit run, not from a separate driver run. The duty
trim sets G1's duty only in the closed circuit, with the replica, the rail and the core's load
in place, and a driver run alone would have to copy that loop. The same run gives the
transistors' Pout at full power, against which the model is judged.

Results
-------

These figures come from `signoff sim signoff/navec.toml model --corner C --samples 0 -j 1` at
each corner, run by ``make record`` for the datasheet. All five runs are on commit 320f420 with
no "+modified" mark. The model is fitted to the extracted core with the schematic blocks. The
transistors' column is the whole circuit at VDDPA 1.8 V in the same run, and it matches the pa
bench's Pout in the same record (17.39 dBm at tt, 16.06 dBm at ss_hot, both on commit 320f420).

======== =========== ========= ========== ========== ========= ========= ====== ======
Corner   Transistors Model     Pout error Span       Law error Vk        AM     PM
======== =========== ========= ========== ========== ========= ========= ====== ======
tt       17.39 dBm   17.51 dBm 0.1198 dB  10.36 dB   0.1575 dB 0.0755 V  4.69   16.6
ss_hot   16.06 dBm   16.43 dBm 0.3638 dB  10.10 dB   0.2433 dB 0.0510 V  4.37   20.5
ss_cold  16.52 dBm   16.83 dBm 0.3153 dB  9.50 dB    0.1626 dB -0.0070 V 4.41   15.8
ff_hot   17.45 dBm   17.53 dBm 0.0820 dB  11.10 dB   0.1349 dB 0.1416 V  4.86   19.0
ff_cold  17.97 dBm   17.99 dBm 0.0190 dB  10.73 dB   0.1193 dB 0.1085 V  4.84   15.9
======== =========== ========= ========== ========== ========= ========= ====== ======

AM is in dB/V and PM in deg/V near full power. The Pout error, the law error and Vk are given
to the four places that the bench prints. The specification's rows hold the Pout error within
1 dB (model_pout), the span from 0.6 to 1.8 V at 8 dB or more (model_ctrl_span) and the law
error within 1 dB (model_ctrl_fit). All three are met at every corner, and the Pout error is
within 0.37 dB. A 10 mV ripple on VDDPA near full power puts spurs at -49.8 to -50.8 dBc.

The parameters that the bench fitted at G1's level in the same runs follow.

======== ======== ====== ========= ========= ======== ======== ======== ============
Corner   G1 level Duty   Rise      Fall      VCAS     Ron      Isat     Cp at 1.8 V
======== ======== ====== ========= ========= ======== ======== ======== ============
tt       1.758 V  0.4269 88.5 ps   75.9 ps   1.741 V  1.38 ohm 0.3575 A 5.02 pF
ss_hot   1.572 V  0.4294 110.3 ps  104.4 ps  1.564 V  2.01 ohm 0.2206 A 5.20 pF
ss_cold  1.579 V  0.4375 116.0 ps  91.3 ps   1.565 V  1.46 ohm 0.2468 A 5.19 pF
ff_hot   1.746 V  0.4195 89.4 ps   80.7 ps   1.918 V  1.45 ohm 0.4355 A 4.88 pF
ff_cold  1.748 V  0.4232 81.8 ps   58.9 ps   1.919 V  0.97 ohm 0.5476 A 4.85 pF
======== ======== ====== ========= ========= ======== ======== ======== ============

Ron is the slope of the switch's I-V below 0.1 V on the drain, M1 and M2 together, so it holds
the start of the knee and reads above the on-resistance of M1 alone. The knee fit stays within
6.2% of the largest current at every gate level (6.16% at tt, the worst corner).

As the bench prints them, the whole circuit took 320 to 348 s of CPU in each run, the board
under 1 s, and the core 4 to 8 s at four corners and 139 s at ff_cold. At ff_cold the core's log
shows that dynamic gmin stepping failed and true gmin stepping completed. The record's runs.csv
gives 341 to 469 s of CPU for each whole run, signoff's own steps included, with up to nine other
runs sharing the machine's eight cores.

The planted fault that moves the model
--------------------------------------

tests/faults/rail_divider_resistor.patch draws the bottom leg of navec_rail's set-point divider
at 74 um in place of 64 um. signoff's fault check aims it at row rail_dropout, the shortest bench
that shows it. On a patched copy at tt the rail bench read a dropout of 111.65 mV against 50 mV.
The model bench on the same copy read G1's level at 1.6925 V in place of 1.7582 V, and the
model's Pout fell from 17.622 to 17.567 dBm while the transistors fell from 17.480 to
17.398 dBm, so the model still agreed within 0.17 dB (`signoff sim signoff/navec.toml BENCH
--corner tt --samples 0 -j 1` on a copy of commit 50d4f87 with the patch applied).

Limits of the model
-------------------

- The model is static. It holds one periodic steady state a supply, so it does not show the
  feed inductor's or VCAS's settling after a supply step.
- The drive is the same at every supply, as measured at full power. The driver's supply is
  VDRVI, which VDDPA does not move, so the gate does not change with VDDPA to first order.
- Its PAE leaves out the driver and the input. It gives the drain efficiency only.

Tests in tests/test_model.py check the solver against the ideal finite-feed Class-E of the
specification, catch Cp or the feed inductor slipped by a factor of 2 or a swapped sign, check
the square law, check the bench's fits with their inputs in either order, and check that a
missing or garbled run fails.
