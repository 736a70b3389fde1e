GMSK record
===========

This record shows the spectrum of a GMSK carrier at the output of the Class-E model while VDDPA
ramps from 0.6 to 1.8 V, and in steady state at 1.8 V. You make it with ``make gmsk``, which runs
outside CI in about 4.5 minutes on one thread, most of it in the model bench. It fits the model
at tt with this command, and then runs ``python3 model/gmsk.py`` on the model's supply sweep,
which prints the table below and writes build/gmsk/gmsk.png. ::

   signoff sim signoff/navec.toml model --corner tt --samples 0 -j 1 --out build/gmsk_model

doc/gmsk.png is a copy of that picture.

Every figure here comes from the model, fitted to the extracted core with the schematic blocks
at tt, from ``make gmsk`` on commit 7f96186. The model's Pout at VDDPA 1.8 V was 17.51 dBm in that
run, 0.12 dB above the transistors (17.39 dBm).

Signal and supply
-----------------

The model is used quasi-statically. The ramp (29.5 us) and the symbol period (3.7 us) are slow
against the RF period (0.51 ns) and the few nanoseconds that the load network takes to settle,
so each sample takes the steady state at its own VDDPA. The supply sweep (model_sweep.csv, 0.6
to 1.8 V in 0.1 V steps) gives the output power and the output phase at each supply, and a
monotone cubic (Fritsch and Carlson) interpolates both. The output envelope is
sqrt(2 x 50 ohm x Pout(VDDPA)) in amplitude, and the GMSK phase plus the phase of the sweep at
that VDDPA in phase. Over the ramp the output rises by 10.4 dB and its phase turns by 27.2 deg.

=========================== ==========================================================
Item                        Value
=========================== ==========================================================
Modulation                  GMSK, BT 0.3, h = 0.5, 270.833 ksym/s
Symbols                     +1 and -1 from numpy's default generator, seed 1950 (ramp)
                            and 1951 (steady)
Sampling                    16 samples a symbol (4.33 MHz)
Ramp record                 16512 symbols: 64 at 0.6 V, then 128 cycles of a rising
                            ramp, 56 symbols at 1.8 V, a falling ramp and 56 symbols at
                            0.6 V, then 64 at 0.6 V
Ramp                        raised cosine from 0.6 to 1.8 V over 8 symbols (29.5 us)
Steady record               16512 symbols at 1.8 V
=========================== ==========================================================

The ramp is shaped as a power-control DAC followed by its smoothing filter would drive it. Its
length of 8 symbols fits within the 8.25-symbol guard period between GSM normal bursts, where a
power step must be made. A shorter ramp spreads more (see "Ramp length" below).

Measurement
-----------

The spectrum is read as the modulation spectrum is measured, in a 30 kHz resolution bandwidth
with a five-pole synchronously tuned filter, the analyser filter that the GSM limits assume. The
filter is applied to the whole record by FFT with zero phase, so that its output lines up in time
with the supply. Each reading is the mean
power of the filter's output over a gate, relative to the reading at the carrier over the same
gate. The ramp figures are gated on the 128 rising ramps (1024 symbols in all), and the steady
figures on the whole steady record less 64 symbols at each end. At each offset the worse of the
two sides is reported.

The mask is that of "Radio transmission and reception" (3GPP TS 45.005), section 4.2.1, for GMSK
from a mobile station, in the table's lowest power row, which covers 17.5 dBm. It stands at
+0.5 dB out to 100 kHz, -30 dB at 200 kHz, -33 dB at 250 kHz and -60 dB from 400 to 1200 kHz,
with straight lines between. These levels were written from that table as it is usually quoted,
and were not checked against the standard's own text, which was not at hand. It is drawn for
reference only. 1.95 GHz is not a GSM band, and
the mask is no limit of the specification. The standard's absolute floors, which relax the
relative mask at low power, are not drawn.

Results
-------

================ ================= ================= =========
Offset           During the ramp   Steady at 1.8 V   Mask
================ ================= ================= =========
200 kHz          -34.9 dB          -35.8 dB          -30 dB
400 kHz          -71.0 dB          -71.4 dB          -60 dB
600 kHz          -99.4 dB          -110.6 dB         -60 dB
================ ================= ================= =========

.. image:: gmsk.png

The left panel shows the 30 kHz readings from -1.2 to +1.2 MHz, gated on the ramps and on the
steady record, with the mask. The right panel shows VDDPA and the model's output power over the
first ramp cycle, with the gate shaded.

In steady state the model has a fixed supply and no memory, and GMSK has a constant envelope,
so the steady figures are those of the modulation itself. At 600 kHz the steady reading is set by
the filter's own skirt on the main lobe (a pure carrier reads -118.9 dB there). Taken from the
unrounded readings, the ramp adds 0.8 dB at 200 kHz, 0.5 dB at 400 kHz and 11.2 dB at 600 kHz,
and every figure stays at least 4.9 dB below the mask.

Ramp length
-----------

You can set the ramp with ``python3 model/gmsk.py --ramp-symbols N``. These rows come from the
same sweep and commit with N = 1, 2 and 4 (steady figures as above).

============ ============ ============ ============
Ramp         200 kHz      400 kHz      600 kHz
============ ============ ============ ============
1 symbol     -21.9 dB     -40.6 dB     -55.8 dB
2 symbols    -26.0 dB     -58.8 dB     -71.9 dB
4 symbols    -31.9 dB     -69.2 dB     -86.3 dB
8 symbols    -34.9 dB     -71.0 dB     -99.4 dB
============ ============ ============ ============

A ramp of 2 symbols (7.4 us) breaks the mask at 200 and 400 kHz, and a ramp of 1 symbol breaks
it at every offset. The shortest ramp tried that stays under the mask is 4 symbols (14.8 us), so
the power-control DAC should take at least that long over the full swing.

What was not run
----------------

- The record ran at tt only. The model was not fitted at the other corners for it.
- The supply ramp is the only disturbance. Supply ripple, the driver supply and the input's
  level are held constant.
- The model is static in VDDPA. The settling of the load network, the feed inductor's current
  and the cascode bias during the ramp are not modelled, and no transient of the transistors was
  compared with the record over a ramp.
- The falling ramps are in the record but are not gated.
- The mask's absolute floors and the spectrum due to switching transients were not evaluated.

The tests in tests/test_gmsk.py run in ``make unit``. They check the analyser on a carrier and
on tones of known level on either side, the gate, the modulator's frequency and its 99%
bandwidth against published figures, the interpolation, and that a missing or garbled sweep
fails.
