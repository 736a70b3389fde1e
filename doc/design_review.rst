Design review
=============

The plan was reviewed once before any design work, by reading the specification, the locked limits
and ratings, and the plan, with hand calculation and one numerically solved ideal-switch waveform.
No circuit was simulated in that review. Each finding below is carried into the first circuit, and the
last column names the bench, row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - At 50% duty the peak switch current is fixed by Cp. An M2 wide enough to hold Cp saturates at
       78 to 107 mA of a 147 mA peak at ss, and Pout falls 3 to 5 dB.
     - Duty near 42%, VCAS at 0.97 VDRV from the raw rail, M1 drop at most 0.1 V at the peak, M2
       saturation current at least 1.3 times the peak.
     - stack bench (rows stack_isat, stack_coss, stack_drop); rows pout and pae at ss_hot and ss_cold
   * - F2
     - serious
     - A series resonator of Q = 20 parts rejects the second harmonic by at most about 1.5 Q, so H2
       is at best -29 dBc.
     - A 2f0 trap at the output in tb/board.sp, included in the load-pull.
     - row h2 at every corner; the load-pull record, "Load-pull of the switch core"
   * - F3
     - serious
     - With a feedback-only match the input inverter stops loading the pad once it limits, and its
       gate swings -0.5 to 2.3 V.
     - Shunt res_high_po termination to an AC ground, DC block, feedback stage of several hundred
       ohms of input resistance.
     - input bench (s11_db, vgate_max_v); row stress
   * - F4
     - serious
     - The first budget did not add up: switch, feed-inductor and network losses give about
       15.7 dBm at tt.
     - Budgets rebuilt from a loss stack; Pout target 17 dBm at tt; stretch rows not expected.
     - rows pout, pae, pdc, ctrl_span
   * - F5
     - serious
     - VDRV reaches 1.98 V at the fast corners, above the 1.95 V rating of thin oxide.
     - navec_rail for every thin-oxide block; thick oxide or MIM on the raw VDRV.
     - navec_rail supplies VDRVI to the input stage, the driver and the core's last stage (see R2
       and R7). Rows stress and stress_restart at every corner, rail_mismatch and rail_ramp at
       ff_hot and ff_cold.
   * - F6
     - serious
     - Drive arriving after EN, or returning after a gap, starts the network from rest with the
       cascode on, and the first off phase rings the drain to about 8 V.
     - VCAS held at 0 and discharged fast while EN or DRV_OK is low, then ramped over 100 to 200 ns.
     - stress bench sequences; row stress
   * - F7
     - serious
     - A rest-off offset set by sizing shrinks by 0.4 V from tt to ss_cold, so mismatch can leave M1
       resting on.
     - Offset as a fixed fraction of the replica's trip voltage; DRV_OK as a second guard.
     - rows idle_mismatch, rest_level, rest_level_mismatch
   * - F8
     - minor
     - Cp returned to VDRV or VCAS puts 5.3 to 5.4 V across one MIM.
     - Two MIMs in series with a res_high_po path from their midpoint to VSS.
     - row stress (capacitors)
   * - F9
     - minor
     - Benches that start from EN low must run past the bias settling, and all RF runs together
       exceed the CI time.
     - RF benches start with EN high where the row allows; stress runs in short sequences.
     - CI run time, listed with each run in the datasheet
   * - F10
     - minor
     - M2 injects 6 to 7 pC into VCAS each cycle, more than a 17 to 32 pF node can hold within
       0.2 V.
     - At least 60 pF on VCAS, a 100 to 200 ns ramp, divider current up to 0.3 mA.
     - pa bench (vcas_ripple_v, row vcas_ripple); row startup

Cases from a second reading of the plan
---------------------------------------

These cases were also found by reading. The timing figures in the fix of P1 come from the driver
bench in ``signoff run signoff/navec.toml`` on 2026-12-23, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 26

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - P1
     - A short RF gap or EN-low pulse could restart M1 while VCAS is still up, if DRV_OK and the VCAS
       discharge are slower than the gap.
     - The driver holds M1 off while EN or DRV_OK is low. DRV_OK falls within 3 ns of lost drive
       and rises only after a qualification delay of 22 to 50 ns, longer than the VCAS discharge,
       so a restart always begins with VCAS at 0 and ramps it. The input stage runs on for about
       3 ns after EN falls, so the driver stops M1 first and never stretches its last on-phase.
     - stress bench, RF gaps of 1 to 30 ns and EN-low pulses of 1 to 100 ns (rows m2_restart and
       stress_restart); driver bench (row drvok_fall)
   * - P2
     - The idle rows pass even with the rest-off bias on the wrong side of the trip point, because
       DRV_OK holds M2 off with no drive.
     - The idle bench also prints M1's resting gate and the first inverter's ungated resting output.
     - rows rest_gate, rest_level and rest_level_mismatch
   * - P3
     - The untrimmed rail's reference spread could put VDRVI over the thin-oxide rating at ff with
       VDRV at 1.98 V, and no row sees it.
     - navec_rail must hold its peak VDRVI, with the reference spread over mismatch and the ripple,
       within the rating at ff_hot and ff_cold.
     - Row rail_mismatch, 30 samples at ff_hot and ff_cold on the rail bench. The reference of
       the first rail spread by 0.203 V (one standard deviation) and put the worst peak at
       1.977 V. The mismatch-held reference of the rail in use meets the row (see R7 and
       "Local rail").

Review of the first circuit
---------------------------

The first circuit was reviewed on the schematic at the five corners, by reading the netlists and
running single benches and scratch copies of them. The figures under "Fix" come from
``signoff sim signoff/navec.toml BENCH --corner C`` runs on 2026-12-23, on the schematic blocks and
the drawn core's merged extracted netlist unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 34 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - RF stopped at 0.81 to 0.88 of its cycle leaves the coupling capacitor holding g1 above its
       trip. The last M1 pulse stretches from 226 to 416 ps and M2's Vgd reaches 6.08 V at tt. The
       stress bench stopped the RF at one phase and missed it.
     - The stress bench now stops and restarts the RF at eight phases of the cycle (k/8 + 0.09),
       and before the fix it gave -0.554 V at phase 0.84 (Vgd 6.05 V). The driver now ends every
       M1 pulse at a trimmed on-time (see "M1 on-time after a stopped input"). At tt M2 keeps
       1.49 V of margin over every stop, gap and pulse. The cut's floating nodes (n2, og and the
       nodes behind the enable switches) are now held, and row stress is met at tt (+0.021 V) and
       ss_cold (+0.148 V) (see "Thin-oxide overshoot in the on-time cut").
     - stress bench (rows stress, stress_restart, m2_restart) at every corner
   * - R2
     - serious
     - On an ideal 1.92 V VDRVI, ENI and ENB still reach thin-oxide gates at 1.98 V, and driver
       logic overshoots VDRVI by 85 to 110 mV, so stress at ff_cold stays at -0.134 V.
     - Four cuts of navec_rail were built before the one that is used. The first locked up near
       1.15 V when it started at ff_cold (see "Local rail start-up at ff"), the second fought its
       own shunt and put thin oxide on VDRV, and the third limit-cycled at ff while the RF runs
       (see "Local rail loop at the fast corners"). The fourth, a linear series loop with a shunt
       clamp on VDRVI, regulates at ff and meets rail_dropout, but its bandgap reference did not
       hold under mismatch. The rail that ip/navec.sp now uses carries a mismatch-held reference
       with a soft start (see R7), and the enables into thin oxide (ENIV and ENBV) come from
       VDRVI. Row stress is met at every corner (see "Local rail").
     - rows stress and stress_restart at every corner; rail_mismatch and rail_ramp at ff_hot and
       ff_cold
   * - R3
     - serious
     - Gate and current-path resistance that a capacitance-only extraction cannot see takes PAE at
       ss_hot from 25.35% to 23.87%.
     - The core's gates are contacted at both ends and M1 has 5 um fingers. The layout script
       computes the resistances from its own geometry and the resistance bench of
       signoff/navec_core.toml holds each to a budget: M1's gate 0.66 ohm, M2's 0.39 ohm, and
       0.063, 0.100 and 0.038 ohm in M1's source, S2 and M2's drain (see "Drawn switch core").
       The path comes to 0.20 ohm against the review's 0.15 ohm case.
     - resistance rows of signoff/navec_core.toml; row pae at ss_hot on the extracted core
   * - R4
     - serious
     - H2 at ss_cold follows M1's slow on-pulse, and fails with 200 fF on G1 instead of 60 fF.
     - The duty trim holds the duty near 0.42 to 0.44 (driver bench at tt and ss_cold). The drawn
       G1 carries 0.88 pF of extracted wiring, so the rows now run on the real load. The rising
       edge is still about 90 ps at ss_cold, and row gate_rise is listed. Four attempts met the
       edges and each broke pdc, the duty, the trim margin or PAE at ff_hot (see "Gate edges on
       the drawn core").
     - rows duty, gate_rise and h2 at ss_cold on the extracted core

The lesser cases of the same review:

- The pa bench was not settled at the ss corners (0.6 PAE points at ss_hot). It now judges 520 to
  560 ns, where VCAS is within 0.2% of its final value.
- The stack bench's operating point came from the transient fallback, and its saturation current
  was read at a drain of 3 V. It now reads M2's saturation current at its knee and M1's drop from a
  drain sweep, and no analysis falls back. Once the core was drawn, its ground pin also carried the
  last stage's current, so the bench now takes the switch's peak at the drain pin and trims DIN
  until G1's duty is 0.43 (see "Switch peak current in the stack bench"). Rows stack_isat and
  stack_drop are met at every corner, the drop at ss_hot by 0.2 mV.
- The rest-bias mismatch row ran at tt only. Row rest_level_mismatch now runs 30 samples at tt and
  ss_cold, and is met at both (0.99992 worst at ss_cold).
- The duty trim loop had no margin run. The trim bench now breaks it at the trim device's gate with
  the RF running and reads the margin from six injected tones. With a 2 pF integrator it gave
  37 deg at ff_cold, and the integrator is now 4 pF (see "Duty trim loop margin at ff_cold").
  Row trim_margin holds it to 45 deg at every corner.
- The input bench reads the input stage's current through an @m probe. navec_input stays a
  schematic, so the probe keeps its name and needs no change.
- The stale size comments of navec_core (M1's drop, the last stage's edge) now give the stack and
  driver benches' figures.
- The RFOUT pads and any ESD are not in the netlist, and navec_bias keeps an unused ENB port. These
  are open. VDRVI's decoupling against the driver's charge is now part of navec_rail (see "Local
  rail").

Review of the drawn core and the rail
-------------------------------------

The drawn core and the rail's mismatch-held reference were reviewed by reading the layout script,
the merge and the benches, and by running scratch copies of the benches with the core's
resistances in series and the rail wired in. The figures under "Fix" come from
``signoff sim signoff/navec.toml BENCH --corner C --samples 0 -j 1`` runs on commit e89b22d, on the
drawn core's merged netlist with its resistances and the schematic blocks, unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 34 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5
     - serious
     - The resistances that the layout script computes from its geometry reached only the
       resistance bench's budgets, not the simulated netlist. In series at the core's terminals
       they gave M1 a drop of 0.121 V at ss_hot, with Pout 16.43 dBm and PAE 31.07%.
     - The merge writes the six resistances in series at G1, VCAS, VSS, S2 (both sides) and RFOUT,
       and the resistance bench fails unless the simulated netlist carries them. The resistance
       rows count the met4 buses up to the met5 landings where the level above joins them (see
       "Pad landings"). M1 is 2160 um wide with narrow gate bars, and its drop is 0.0871 V at ff_hot at
       worst (see "M1's drop with the drawn wire resistance").
     - every row of signoff/navec.toml on the merged netlist; rows stack_drop, stack_isat, pout,
       pae and core_pout at every corner; the resistance bench of signoff/navec_core.toml
   * - R6
     - serious
     - The driver bench read M1's gate against the simulator's ground, while M1's source is the
       chip's VSS, which swings by about 0.15 V on the downbond inductance. The duty at ss_cold
       read 0.010 high and the rising edge 15 ps fast.
     - Every bench reads a gate or a drain against VSS or the device's own source, with
       thresholds as fractions of VDRVI less VSS. The duty and the gate edges are read by the pa
       bench over its last eight periods, where VCAS has settled. The gate-edge attempts are
       recorded anew against these figures (see "Gate edges on the drawn core"). The duty trim now senses a replica of the last stage, and the duty stays within 0.4195 to 0.4375 at every corner on the redrawn core. The edges at ss_cold are 116.0 and 91.35 ps, so rows gate_rise and gate_fall stay in signoff/pending as out of reach.
     - rows duty, gate_rise and gate_fall (pa bench), duty_trim_mismatch (trimpair bench)
   * - R7
     - serious
     - With the mismatch-held reference, a 5 us VDRV ramp with EN high at ff_cold made the
       reference overshoot and held VDRVI at 1.974 V for nearly 4 us. No bench ramped VDRV.
     - The reference soft-starts through a 3 Mohm and MIM filter, and the shunt's threshold
       follows an identical filter, so neither can run ahead of the other. The rail runs whether
       EN is high or low, which removes the EN start-up transient, and its set point falls with
       VDRV. The peak over VDRV ramps of 1, 5 and 100 us and a late EN is 1.758 V, and over 30
       mismatch samples 1.832 V at ff_hot and 1.828 V at ff_cold (see "Local rail").
     - rows rail_ramp and rail_mismatch at ff_hot and ff_cold; rows stress and stress_restart
       at every corner

The lesser cases of the same review:

- The duty trim pair's own offset, which the loop cannot integrate away, had no mismatch row. The
  trimpair bench now takes the pair, its bias, the reference divider and the sense path from the
  simulated netlist, finds the shift of its balance point over 30 samples at ss_cold, and row
  duty_trim_mismatch holds the duty shift to 0.008. Row duty_trim_room keeps the pa bench's duty at
  ss_cold within 0.408 to 0.442, so that the duty with the shift stays within 0.40 to 0.45 (see
  "Switch duty across corners").
- The idle and driver benches divided the first inverter's resting output by VDRV. With the rail
  wired in they divide it by VDRVI (rows rest_level and rest_level_mismatch).
- The stab bench ran the rail at VDRV 1.98 V and two loads only. It now breaks the rail's loop in
  seven copies, at 1.98 V with the full, light and RF-start loads and from 1.9 V down into
  dropout, and tb/crossings.toml adds ss at 85 C and at -40 C with VDRV at 1.98 V for the rail
  and stab benches (row stability).
- The rail's integrator was slow, so VDRVI sagged by up to 200 mV when the RF started at ff. An
  undershoot boost and 6 nF of decoupling hold the sag to 81 mV at ff_hot in the rail bench (rows
  rail_rf_sag and rail_rf_recovery, see "Local rail RF start").
- No stress sequence stepped VDDPA. The stress bench now steps it down and up by 0.2 V within 2 ns
  with the RF running, as the ctrl bench does (row stress at every corner).
- Nothing checked the current density of the core's straps and vias. The layout script computes it
  for 60 mA DC and a 300 mA peak against the kit's limits, and every figure is within its limit
  (see "Current density").
- The stack bench's search of DIN's low time did not settle at ss_cold once the last stage grew,
  and now steps by the secant (see "Switch peak current in the stack bench").
- At ss, -40 C, VDRV 1.62 V and low passives, which no crossing ran, the drive dropped out. The
  rest bias is now a fifth below the trip, and carrier_steady holds each period ("Drive dropout at
  a slow, cold crossing").
- No bench read stress over VDRV ramps. At ff_cold the shunt pair's floating source gave XHA2
  2.009 V. Its tail now carries a quarter of the charge, and stress_ramp covers it ("Thin oxide in
  the rail over a VDRV ramp").
- The stab bench loads the rail by 3 to 35 mA. With EN low or no drive, broken at FB, its margin
  falls below 45 deg at ff_cold; a load step settles. No bench runs these states ("Loop
  stability").
