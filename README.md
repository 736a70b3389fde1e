# navec

navec is a single-ended Class-E power amplifier in SKY130 for the transmitter of a low-power radio SoC
sending constant-envelope GFSK or GMSK. It delivers at least 15 dBm into 50 ohms at 1.95 GHz, and its
output power is set by its drain supply VDDPA (0.6 to 1.8 V). It carries a published single-stage GaAs
HBT Class-E to CMOS. The HBT becomes a cascoded switch (nfet_01v8 under nfet_g5v0d10v5), the base
overdrive becomes an inverter driver whose power counts against PAE, and the off-chip shunt capacitor
becomes the switch's own output capacitance plus a pair of cap_mim_m3_1 capacitors, on a Class-E load
with a finite DC-feed inductor.

## Block diagram

```
 VDRV 1.8 V +-10% --+--[navec_rail]--VDRVI about 1.75 V--+--------------------+
                    |                     |                 |                    |
 RFIN --bond--[navec_input]------[navec_driver]---DIN---[navec_core]--RFOUT--bond--+--Lfeed--VDDPA
  50 ohm, 8 dBm  termination,     AC coupling, rest-off    last stage, M1,         |
                 R-feedback       bias, taper, DRV_OK      M2, Cp (MIM pair)       +--series L, 2f0 trap,
                 inverter                 |                    |                      shunt C--50 ohm
                                          +--DRV_OK--[navec_bias]--VCAS               (off-core, Q = 20)
 EN ----[navec_enable]--ENI/ENB at VDRV, ENIV/ENBV at VDRVI into thin oxide
 VSS ---downbonds to the board          [navec_decap] thick-oxide decoupling of VDRV and VDRVI
```

| Port | Kind | Use |
|---|---|---|
| RFIN | input | 1.95 GHz sine, 8 dBm available from 50 ohms, terminated and AC-coupled on chip |
| RFOUT | output | Drain of M2. The off-core feed inductor brings VDDPA here, and the load network takes the power |
| EN | input | 1.8 V CMOS enable, high for on. An open pin is pulled low, which is off |
| VDRV | supply | 1.8 V plus or minus 10% for every block |
| VSS | ground | Common ground, returned to the board through many downbonds |

VDDPA has no pin of its own. It reaches the core only through the feed inductor, so the VDDPA current
is the drain current. The local rail navec_rail supplies VDRVI to every thin-oxide block (the input
stage, the driver and the core's last stage) and keeps it below the thin-oxide rating at the fast
corners, where VDRV reaches 1.98 V. It runs whether EN is high or low, and only the cascode bias and
the enables run from VDRV itself.

## Results

The switch core (the last driver stage, M1, M2 and the MIM pair) is drawn by layout/navec_core.py,
extracted with capacitance only, and simulated in every row on its merged netlist, which carries
the wire resistances that the layout script computes at the switch's terminals (see "Drawn switch
core"). Every other block is a schematic on SKY130 transistors with junction areas and estimated
wire loads, with the off-core network of tb/board.sp. The thin-oxide blocks run from navec_rail's
VDRVI. VDDPA is 1.8 V and the input is 8 dBm available unless a row says otherwise.

Every figure of the whole circuit below comes from `signoff sim signoff/navec.toml BENCH --corner C
--samples N -j 1` at each corner on commit e89b22d (2026-12-24), the drawn core's merged netlist with
the schematic blocks, with N = 0 except for the mismatch rows. The trim loop's 9/16 reference was
then drawn on wider poly units (commit f4ebdaa), which keeps its ratio. On that commit the pa bench
at ss_cold, the function bench at tt and the model bench at every corner gave the same figures
within their last printed digit, and the datasheet's rows and runs name each run. Over its 10 mismatch samples at tt the
output power is at least 17.45 dBm. Over 30 samples the VDDPA current with no drive is at most
1.44 nA at tt, and the first inverter's resting output is at least 0.9947 of VDRVI at tt
and ss_cold.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Output power | at least 15 dBm | 17.48 dBm | 16.35 dBm at ss_hot | met |
| PAE, driver supply and input counted | at least 25% | 30.8% | 27.9% at ff_hot | met |
| Second harmonic | at most -30 dBc | -38.7 dBc | -36.5 dBc at ff_cold | met |
| Total DC power at tt | at most 170 mW | 161.0 mW | | met |
| Switch-on with RF running (function) | at least 15 dBm | 17.48 dBm | 16.30 dBm at ss_hot | met |
| Supply-control span, VDDPA 0.6 to 1.8 V | at least 8 dB | 10.19 dB | | met |
| Fit to the (VDDPA - Vk)^2 law | at most 1 dB | 0.144 dB | | met |
| VDDPA current, EN low | at most 20 uA | 1.4 nA | 11.4 nA at ff_hot | met |
| VDDPA current, enabled with no drive | at most 20 uA | 1.4 nA | 11.4 nA at ff_hot | met |
| Voltage stress margin, every device and sequence | at least 0 V | +0.035 V | +0.026 V at ff_cold | met |
| Least phase margin (input stage, replica and navec_rail) | at least 45 deg | 55.8 deg | 50.3 deg at ff_cold | met |
| Duty trim loop phase margin (trim bench on commit f4ebdaa) | at least 45 deg | 87.46 deg | 73.21 deg at ss_cold | met |
| Start-up, enable to settled biases | at most 1000 ns | 294.6 ns | 382.5 ns at ss_hot | met |
| Core alone into the board network (`signoff run signoff/navec_core.toml`, commit 4f7907d) | at least 15 dBm | | 16.31 dBm at ss_cold | met |
| Peak VDRVI over 30 mismatch samples | at most 1.84 V | | 1.831 V at ff_hot | met |
| Peak VDRVI over VDRV ramps of 1 to 100 us | at most 1.84 V | | 1.758 V at ff_cold | met |
| Stretch: Pout at tt | at least 18 dBm | 17.48 dBm | | missed |
| Stretch: PAE at tt | at least 40% | 30.8% | | missed, not expected |
| Model Pout against the transistors at VDDPA 1.8 V (model bench, commit 5fb667f) | at most 1 dB | 0.142 dB | 0.362 dB at ss_hot | met |
| Model span, VDDPA 0.6 to 1.8 V (model) | at least 8 dB | 10.64 dB | 9.69 dB at ss_cold | met |
| Model fit to the (VDDPA - Vk)^2 law (model) | at most 1 dB | 0.161 dB | 0.246 dB at ss_hot | met |

The worst output power fell from 16.66 to 16.35 dBm and the worst PAE from 30.5% to 27.9% once
the core's resistance was simulated, M1 grew to 2160 um to hold its drop, and the rail took the
thin-oxide blocks. The stress margin is least at ff_cold (+0.026 V, the driver's XN1 with VDS at
1.924 V when the RF returns after EN) and at ff_hot (+0.029 V), where the rail holds VDRVI near
1.76 V with VDRV at 1.98 V. At tt it is +0.035 V (the input stage's XH). The cascode M2 keeps at
least 1.77 V of margin over every RF stop at eight phases of the cycle, every gap and every EN-low
pulse. The stress bench also steps VDDPA down and up by 0.2 V within 2 ns with the RF running.

navec_rail runs whether EN is high or low, so it draws from VDRV while EN is low. Only the VDDPA
current is limited in idle. The figures come from the rail bench (`signoff sim signoff/navec.toml
rail --corner C --samples 0 -j 1`, commit e89b22d).

| Corner | VDRV current, EN low | VDRVI sag at RF start | Recovery within 50 mV |
|---|---|---|---|
| tt | 2.34 mA | 28.2 mV, in dropout | 0 ns |
| ss_hot | 1.88 mA | 35.0 mV, in dropout | 0 ns |
| ss_cold | 1.77 mA | 30.9 mV, in dropout | 0 ns |
| ff_hot | 2.84 mA | 81.9 mV | 55.3 ns |
| ff_cold | 2.35 mA | 68.2 mV | 44.3 ns |

The project's own rows hold the block budgets and the cases found in review. The switch duty is held
by a trim loop that senses a 1/40 replica of the core's last stage and M1's gate. It stays within
0.419 to 0.436 at every corner, with the loop's trim voltage inside its range at every corner, so
the loop has authority at ss_cold too (see "Switch duty across corners"). The stack bench takes the
switch's peak at the drain pin with G1's duty trimmed to 0.43. M2's knee current is at least 2.08
times that peak (ss_cold) and M1's drop at most 0.0871 V (ff_hot), against 1.3 and 0.1 V. The
core's gate and current-path resistances, computed from its geometry, are within their budgets.

These rows miss and stand in signoff/pending:

- gate_rise and gate_fall at ss_cold (116.7 and 91.6 ps against 60 ps). Within pdc at tt they are
  out of reach. Three attempts on the present core ("Gate edges, attempt 8", "9" and "10") and seven
  on earlier cores are recorded, with the analysis in "Gate edges on the drawn core", section
  "Attempts on the 2160 um core". Both rows name the three records in their out_of_reach key.

One crossing case is listed there too. At VDDPA 0.6 V, M2 and the drain wiring are 0.964 of Cp at
x_ff_hot_low against 0.9 (row stack_coss), because M2 conducts with its drain below VCAS less its
threshold. A narrower M2 with larger MIM units meets it, but costs about 2 points of PAE at tt on
the present load, so the core keeps its sizes (see "M2's share of Cp at VDDPA 0.6 V" and "Crossing
runs").

The trim loop's own offset moves the duty by -0.00583 to +0.00370 over 30 samples at ss_cold
against 0.008 (row duty_trim_mismatch, trimpair bench on commit f4ebdaa), since the loop's 9/16
reference is drawn on wider poly units (see "Trim pair area and the duty's spread"). The trim
loop's phase margin is 73.2 deg at worst, at ss_cold (row trim_margin, trim bench on commit
f4ebdaa).

The load-pull was rerun on the drawn core's extracted netlist ("Load-pull of the drawn core", from
`python3 tb/loadpull.py --drawn` on commit e3ac89f). The network of tb/board.sp (16 ohm, X/R -0.15)
gives 17.7 dBm, 33.9% and -38.2 dBc at a duty of 0.426 there, while the best point in the duty
window (12 ohm, X/R 0) gives 18.1 dBm, 37.0% and -36.0 dBc. The network is kept, since the lower
load raises the switch's peak current. That load-pull ran on the 1800 um core and was not rerun on
the 2160 um core.

### Runs

Each figure comes from one bench, and each RF bench is one transient of the whole circuit at one
corner. The datasheet ("navec datasheet", section "Runs") lists every run of its record with its
simulated length and its CPU time from the operating system. The longest are the pa bench at tt
with its 10 mismatch samples (76 CPU-minutes), the stress bench (23 to 29 CPU-minutes a corner),
the trim bench (20 to 25 CPU-minutes a corner, 3680 ns of the whole circuit with nine tones) and
the rail bench with 30 samples at the fast corners (about 24 CPU-minutes each). The model bench
takes about 7 CPU-minutes a corner, most of it in its 560 ns run of the whole circuit.

## Commands

You need the sign-off command `signoff`, which is installed on the project's machines and is the
project's sign-off. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list, signoff/pending, which `make test` prints at its end.

| Command | What it does |
|---|---|
| `make` | Draws the switch core into build/gds/navec_core.gds with layout/navec_core.py, extracts it with `signoff extract`, and merges its parallel fingers into build/extracted/navec_core_merged.spice, the netlist that every row simulates (about 20 s) |
| `make layout-png` | Redraws doc/navec_core.png from that GDS |
| `make run` | Simulates the whole circuit at tt with no mismatch samples, the pa, function and ctrl benches at once on one thread each, prints when each starts and finishes, and then prints their results table (441 s on commit 6747317). It exits 1 when a row misses, which at tt includes gate_rise and gate_fall. The corners, the mismatch samples, the stress sequences and the block benches are left to `make test` |
| `make test` | Runs the tests of the measurement code and the merge, draws and extracts the core, then runs `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make crossings` | Runs each block's shortest bench, and the pa bench for the duty and gate edges, at the crossings of the ranges in tb/crossings.toml and writes doc/crossings.rst (outside CI) |
| `make record` | Runs every bench of both configurations at each corner that its rows are judged at, with the configuration's mismatch samples, three runs at once on one thread each, and appends each run's CPU time to build/record/runs.csv (431 CPU-minutes for 70 runs, outside CI; the runs table of doc/datasheet.rst gives each) |
| `make datasheet` | Writes the generated tables and plots of doc/datasheet.rst from that record, with no simulation |
| `make loadpull` | Sweeps the load, Cp and the duty of the switch core's schematic at tt and writes doc/loadpull.rst and doc/loadpull.png (about 25 minutes on 3 threads), then sweeps the load and the duty of the drawn core's extracted netlist and writes doc/loadpull_drawn.rst (about 10 minutes on 2 threads) |
| `make gmsk` | Fits the model at tt with its bench, then runs a GMSK carrier through a VDDPA ramp on it and prints the spectral regrowth at 200, 400 and 600 kHz, recorded in doc/gmsk.rst (about 3.5 minutes, outside CI) |

CI runs `.ci/run`, which installs the packages that these commands use and then calls `make test`.

## The model

model/classe.py is the Class-E stage's periodic steady state over one RF period, with the switch's
on-resistance, saturation current and knee against its gate level, the drain's measured C(v), the
duty and edges of the gate, and the board network's impedance at each harmonic. The model bench
(tb/model.py) fits it at each corner from the core's extracted netlist, the board network and a
whole-circuit run at full power, sweeps VDDPA from 0.6 to 1.8 V, and compares it with the
transistors in that run. Every figure that it prints comes from the model, except
transistor_pout_dbm. The drive and VCAS are read from the whole-circuit run rather than from a
separate driver run, since the duty trim sets G1's duty only in the closed circuit. signoff labels
the model rows "on the schematic", as it does every row of signoff/navec.toml, though the core in
these runs is the extracted one. The model's equations, parameters and figures at every corner
are in "Class-E model", and its GMSK record in "GMSK record".

## Release check

`signoff run signoff/navec_core.toml --release` ends SIGNOFF PASS (commit 1b8f673): the core's
DRC, LVS, extraction, its row at every corner and its layout fault. `signoff run
signoff/navec.toml --release` was not run on its own, since it is the whole run of about 75
minutes, so its verdict is not known. The plain run in CI ends SIGNOFF OPEN because gate_rise and
gate_fall miss. Both carry an out_of_reach key with their three records, and `signoff help spec`
says that such a row may stand at a release. The crossing case in signoff/pending is the project's
own key, not a row of the configuration.

navec has no clocked logic, so the logic checks, the logic bench and the logic fault of the
specification do not apply to it.

## Files

| Folder | Contents |
|---|---|
| ip/ | One subcircuit a file, and the top navec.sp |
| tb/ | Benches, the board network board.sp, the locked ratings, and the scripts that benches run |
| model/ | Measurement code (harmonics, power, PAE, the square-law fit, the worst pick), the Class-E model and the GMSK record |
| signoff/ | The locked limits, the configuration navec.toml with the project's own rows, and pending |
| layout/ | The core's layout script navec_core.py, the merge of its extracted netlist, and the script of its picture |
| tests/ | Tests of the measurement code and the netlist merge, with inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | Design review, layout, load-pull and crossing records, design failure notes |
