Model: Newton stall and the switch's knee
=========================================

Newton stall near full power
----------------------------

The first cut of the model's solver took damped Newton steps that had to lower the largest
sample of the residual, and started every supply from a flat drain at VDDPA. At tt it stalled at
VDDPA 1.2 V with 1.08 V of residual, and near 1.78 V with 14.5 mV. The reverse-current table
gives the Jacobian a step at ground, so the largest sample can rise while the whole residual
falls.

The fix damps on the residual's 2-norm and starts each supply of the sweep, and the comparison at
full power, from the last solution scaled to its supply. Every supply then converged at all five
corners (`signoff sim signoff/navec.toml model --corner C --samples 0 -j 1`, branch commit
a0d7b6f).

Switch knee
-----------

The switch was first fitted as I = Isat tanh(g V / Isat). The core's measured I-V bends more
softly than tanh at ss, and the fit missed it by up to 11.7% of the largest current at some gate
level. The model's Pout then read 0.63 dB above the transistors at ss_hot and 0.59 dB at ss_cold,
against 0.19 dB at tt (same runs as above).

The fix fits a knee of sharpness n, I = Isat x / (1 + x^n)^(1/n) with x = g V / Isat, n from 0.75
to 8 at each gate level. Refitted on the same runs' data, the fit stays within 5.9% at tt and
3.9% at ss_hot, and the model's error falls to 0.17 dB at tt, 0.39 dB at ss_hot and 0.40 dB at
ss_cold.

Whole-circuit run too short at ss
---------------------------------

The first bench stopped the whole circuit at 240 ns to save CPU. VCAS and the duty trim still
creep there at ss, so the transistors' Pout read 15.85 dBm at ss_hot, against 16.35 dBm from the
pa bench at 560 ns. The model read its drive and VCAS from the same periods, so the two agreed,
but the row compared an unsettled circuit.

The fix stops the whole circuit at 560 ns, as the pa bench does, for about 370 s of CPU a corner
in place of 150 s. The transistors' Pout then matches the pa bench, 17.48 dBm at tt and 16.35 dBm
at ss_hot (`signoff sim signoff/navec.toml model --corner C --samples 0 -j 1`, branch commit
5fb667f).
