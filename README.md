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
--samples N -j 1` at each corner in the datasheet's record (`make record`, 2026-12-25), the drawn
core's merged netlist with the schematic blocks, with N = 0 except for the mismatch rows. Every
bench that holds navec_rail ran on commit 320f420. The bias and stack benches and the core's own
configuration, which do not hold the rail, ran on commit 6bd7f34, and the trimpair bench on commit
7f96186, where the circuits that they simulate are the same. The commits after 320f420 change only
documents and the comments of tb/ramp_stress.py. The datasheet's rows and runs name each run. Over
its 10 mismatch samples at tt the output power is at least 17.35 dBm. Over 30 samples the VDDPA
current with no drive is at most 1.22 nA at tt, and the first inverter's resting output is at least
0.9868 of VDRVI at tt and ss_cold.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Output power | at least 15 dBm | 17.39 dBm | 16.06 dBm at ss_hot | met |
| PAE, driver supply and input counted | at least 25% | 30.6% | 27.7% at ss_hot | met |
| Second harmonic | at most -30 dBc | -39.9 dBc | -37.4 dBc at ff_cold | met |
| Total DC power at tt | at most 170 mW | 158.2 mW | | met |
| Switch-on with RF running (function) | at least 15 dBm | 17.39 dBm | 16.00 dBm at ss_hot | met |
| Supply-control span, VDDPA 0.6 to 1.8 V | at least 8 dB | 9.96 dB | | met |
| Fit to the (VDDPA - Vk)^2 law | at most 1 dB | 0.133 dB | | met |
| VDDPA current, EN low | at most 20 uA | 1.2 nA | 10.8 nA at ff_hot | met |
| VDDPA current, enabled with no drive | at most 20 uA | 1.2 nA | 10.7 nA at ff_hot | met |
| Voltage stress margin, every device and sequence | at least 0 V | +0.035 V | +0.007 V at ff_cold | met |
| Voltage stress margin over VDRV ramps of 30 and 100 us, every device | at least 0 V | +0.164 V | +0.164 V at tt | met |
| Least phase margin (input stage, replica, and navec_rail loaded by 3 to 35 mA) | at least 45 deg | 55.4 deg | 50.3 deg at ss_cold | met |
| Duty trim loop phase margin | at least 45 deg | 87.38 deg | 78.14 deg at ss_hot | met |
| Start-up, enable to settled biases | at most 1000 ns | 290.8 ns | 378.5 ns at ss_hot | met |
| Core alone into the board network (navec_core configuration) | at least 15 dBm | 17.44 dBm | 16.14 dBm at ss_cold | met |
| Peak VDRVI over 30 mismatch samples | at most 1.84 V | | 1.832 V at ff_hot | met |
| Peak VDRVI over VDRV ramps of 1 to 100 us | at most 1.84 V | | 1.758 V at ff_cold | met |
| Stretch: Pout at tt | at least 18 dBm | 17.39 dBm | | missed |
| Stretch: PAE at tt | at least 40% | 30.6% | | missed, not expected |
| Model Pout against the transistors at VDDPA 1.8 V (model) | at most 1 dB | 0.120 dB | 0.364 dB at ss_hot | met |
| Model span, VDDPA 0.6 to 1.8 V (model) | at least 8 dB | 10.36 dB | 9.50 dB at ss_cold | met |
| Model fit to the (VDDPA - Vk)^2 law (model) | at most 1 dB | 0.158 dB | 0.243 dB at ss_hot | met |

With EN low, or enabled without drive, the rail's load is much less than 3 mA, and its phase margin
falls below 45 deg at ff_cold. The loop stays stable. No bench of the project runs these two
states: the figure is the design review's, with the rail's loop broken at FB as in the stab bench
(see "Loop stability" under "Local rail").

The stress margin is least at ff_cold (+0.0067 V, the driver's XN1 with VDS at 1.943 V as EN rises,
and +0.0068 V when the RF arrives after EN) and at ff_hot (+0.020 V, the same device when the RF
returns after a 3 ns gap), where the rail holds VDRVI near 1.76 V with VDRV at 1.98 V. At tt it is
+0.035 V (the input stage's XH). The ff_cold margin is thin: it was +0.025 V before the driver's
rest bias moved to a fifth below its trip (see "Drive dropout at a slow, cold crossing"). The
cascode M2 keeps at least 1.89 V of margin over every RF stop at eight phases of the cycle, every
gap and every EN-low pulse. The stress bench also steps VDDPA down and up by 0.2 V within 2 ns with
the RF running.

The ramp_stress bench holds every device to its rating while VDRV comes up from 0 over 30 and
100 us with EN tied to it and no RF (row stress_ramp, every corner). Its least margin is the local
rail's shunt at VDRVI, +0.164 V at tt, and the thin-oxide pair of the rail's shunt amplifier sees at
most 0.961 V (ss_cold). The pair's tail is sized so that its turn-on does not lift the pair's
common source far (see "Thin oxide in the rail over a VDRV ramp").

navec_rail runs whether EN is high or low, so it draws from VDRV while EN is low. Only the VDDPA
current is limited in idle. The figures come from the rail bench (`signoff sim signoff/navec.toml
rail --corner C --samples 0 -j 1`) in the datasheet's record, on the schematic blocks.

| Corner | VDRV current, EN low | VDRVI sag at RF start | Recovery within 50 mV |
|---|---|---|---|
| tt | 2.30 mA | 28.1 mV, in dropout | 0 ns |
| ss_hot | 1.78 mA | 35.0 mV, in dropout | 0 ns |
| ss_cold | 1.76 mA | 30.9 mV, in dropout | 0 ns |
| ff_hot | 2.77 mA | 80.2 mV | 54.2 ns |
| ff_cold | 2.44 mA | 70.7 mV | 45.9 ns |

The peak VDRVI over 30 mismatch samples keeps 8.0 mV of margin at ff_hot. That is no more than the
move between two draws of the same seeds: with one more instance in the rail's core, which re-draws
the devices after it, the worst sample read 1.841 V (see "Thin oxide in the rail over a VDRV
ramp").

The project's own rows hold the block budgets and the cases found in review. The switch duty is held
by a trim loop that senses a 1/40 replica of the core's last stage and M1's gate. It stays within
0.4195 to 0.4375 at every corner, with the loop's trim voltage inside its range at every corner, so
the loop has authority at ss_cold too (see "Switch duty across corners"). The stack bench takes the
switch's peak at the drain pin with G1's duty trimmed to 0.43. M2's knee current is at least 1.73
times that peak (ss_cold) and M1's drop at most 0.0928 V (ff_hot), against 1.3 and 0.1 V (stack
bench in the record, extracted core). The
core's gate and current-path resistances, computed from its geometry, are within their budgets.

These rows miss and stand in signoff/pending:

- gate_rise and gate_fall at ss_cold (116.0 and 91.35 ps against 60 ps). Within pdc at tt
  they are out of reach. Three attempts on the present M1 and last stage ("Gate edges, attempt 8",
  "9" and "10") and seven on earlier cores are recorded, with the analysis in "Gate edges on the
  drawn core", section "Attempts on the 2160 um core". Both rows name the three records in their
  out_of_reach key. The redraw of M2 left G1's load as it was, and moved these edges by under 1 ps.

The same gate edges miss at the crossings of the ranges, and signoff/pending lists them there too
("Crossing runs", `make crossings` on commit 7f96186, before the rail's shunt tail shrank to
120/2 um). Every other row that those runs judge is met, at x_ss_cold_lowrc too (ss, -40 C,
VDRV 1.62 V, low res and cap), where the drive into M1 once dropped out in bursts: the pa bench
there reads 16.57 dBm, and row carrier_steady holds every period of the last 300 ns within 1 dB of
their median at every corner and crossing (0.43 dB at ss_hot at worst, where VCAS is still
settling until about 500 ns). On commit 320f420 the stab bench was run again at all seven crossings
and the rail bench at the two with VDRV at 1.98 V, and their rows are met there, with 47.2 deg of
phase margin at least (x_ss_cold_lowrc). The other crossing runs were not made again. The two
stretch rows, Pout and PAE at tt, miss as the table shows. signoff notes them and does not gate
them, and signoff/pending lists them under its own key.

M2 is 5280 um with 40 x 40 um MIM units, and the board load is 14 ohm. At VDDPA 0.6 V M2 conducts
with its drain below VCAS less its threshold, so the drain sees M2's gate. The 6400 um core put
M2 and the drain wiring at 0.964 of Cp at x_ff_hot_low against 0.9 (row stack_coss), and the
redrawn core reads 0.896 there (stack bench on the extracted core, "Crossing runs" on commit
7f96186). The larger Cp needs a lower load, and 14 ohm keeps the switch's
peak within M2's knee and M1's drop budget, where 10 ohm did not (see "M2's share of Cp at VDDPA
0.6 V", attempts 5 and 6).

The trim loop's own offset moves the duty by -0.00583 to +0.00370 over 30 samples at ss_cold
against 0.008 (row duty_trim_mismatch, trimpair bench in the record), since the loop's 9/16
reference is drawn on wider poly units (see "Trim pair area and the duty's spread"). The trim
loop's phase margin is 78.14 deg at worst, at ss_hot (row trim_margin, trim bench in the record).

The load-pull was rerun on the redrawn core's extracted netlist ("Load-pull of the drawn core",
from `python3 tb/loadpull.py --drawn` on commit b5d7a6a). The network of tb/board.sp (14 ohm, X/R
-0.15) gives 17.60 dBm, 30.8% and -38.8 dBc there, while the best point in the duty window
(10 ohm, X/R -0.15) gives 17.92 dBm, 32.6% and -36.1 dBc. The network is kept at 14 ohm, since
10 ohm raises the switch's peak current beyond M2's knee at ss_cold and ss_hot and M1's drop
beyond 0.1 V at ff_hot.

### Runs

Each figure comes from one bench, and each RF bench is one transient of the whole circuit at one
corner. The datasheet ("navec datasheet", section "Runs") lists every run of its record with its
simulated length and its CPU time from the operating system. The longest are the pa bench at tt
with its 10 mismatch samples (69 CPU-minutes), the stress bench (23 to 27 CPU-minutes a corner),
the rail bench with 30 samples at the fast corners (about 26 CPU-minutes each) and the trim bench
(18 to 21 CPU-minutes a corner, 3680 ns of the whole circuit with nine tones). The model bench
takes 5.7 to 7.8 CPU-minutes a corner, most of it in its 560 ns run of the whole circuit, and the
ramp_stress bench about 2.2 CPU-minutes a corner. These times were taken with up to ten
simulations sharing the machine's eight cores.

## Commands

You need the sign-off command `signoff`, which is installed on the project's machines and is the
project's sign-off. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list, signoff/pending, which `make test` prints at its end.

| Command | What it does |
|---|---|
| `make` | Draws the switch core into build/gds/navec_core.gds with layout/navec_core.py, extracts it with `signoff extract`, and merges its parallel fingers into build/extracted/navec_core_merged.spice, the netlist that every row simulates (about 20 s) |
| `make layout-png` | Redraws doc/navec_core.png from that GDS |
| `make run` | Simulates the whole circuit at tt with no mismatch samples, the pa, function and ctrl benches at once on one thread each, prints when each starts and finishes, and then prints their results table (441 s on commit 6747317, the 6400 um core). It exits 1 when a row misses, which at tt includes gate_rise and gate_fall. The corners, the mismatch samples, the stress sequences and the block benches are left to `make test` |
| `make test` | Runs the tests of the measurement code and the merge, draws and extracts the core, then runs `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make crossings` | Runs each block's shortest bench, and the pa bench for the duty and gate edges, at the crossings of the ranges in tb/crossings.toml and writes doc/crossings.rst (outside CI) |
| `make record` | Runs every bench of both configurations at each corner that its rows are judged at, with the configuration's mismatch samples, three runs at once on one thread each, and appends each run's CPU time to build/record/runs.csv (520 CPU-minutes for 80 runs on 2026-12-25 with up to ten simulations at once, outside CI; the runs table of doc/datasheet.rst gives each) |
| `make datasheet` | Writes the generated tables and plots of doc/datasheet.rst from that record, with no simulation |
| `make loadpull` | Sweeps the load, Cp and the duty of the switch core's schematic at tt and writes doc/loadpull.rst and doc/loadpull.png (about 25 minutes on 3 threads), then sweeps the load and the duty of the drawn core's extracted netlist and writes doc/loadpull_drawn.rst (about 10 minutes on 2 threads) |
| `make gmsk` | Fits the model at tt with its bench, then runs a GMSK carrier through a VDDPA ramp on it and prints the spectral regrowth at 200, 400 and 600 kHz, recorded in doc/gmsk.rst (about 4.5 minutes, outside CI) |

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

`signoff run signoff/navec_core.toml --release` ends SIGNOFF PASS on the redrawn core (commit
e9bde8b): the core's DRC, LVS, extraction, its row at every corner, its resistances and its
layout fault. The core, its benches and its configuration have not changed since.

The whole circuit is not signed off. `signoff run signoff/navec.toml --release -j 7` was last run on
commit e3f4cde, before the driver's rest bias moved to a fifth below its trip and before the rail's
shunt tail shrank, in a fresh clone with
an empty HOME, and ended SIGNOFF OPEN (48 minutes, 347 CPU-minutes). The lock and both planted
circuit faults passed, and 42 of the 44 spec items passed. The two open items were gate_rise
(116.12 ps) and gate_fall (91.29 ps) at ss_cold against 60 ps, which carry an out_of_reach key with
their three records and stand on signoff/pending. `signoff help spec` says that such a row may
stand at a release, and the release run reports them as open rather than failed, so navec is not
signed off until the edges are met. The release run was not made again on the present circuit; in
the present datasheet record the same two rows are the only rows of the specification that miss,
besides the two stretch rows. The crossings row of signoff/pending is the project's own key, not a
row of the configuration, and lists the same gate edges at the crossing corners.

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
