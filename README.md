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
 VDRV 1.8 V +-10% --+--------------------+-----------------+--------------------+
                    |  (VDRVI = VDRV)     |                 |                    |
 RFIN --bond--[navec_input]------[navec_driver]---DIN---[navec_core]--RFOUT--bond--+--Lfeed--VDDPA
  50 ohm, 8 dBm  termination,     AC coupling, rest-off    last stage, M1,         |
                 R-feedback       bias, taper, DRV_OK      M2, Cp (MIM pair)       +--series L, 2f0 trap,
                 inverter                 |                    |                      shunt C--50 ohm
                                          +--DRV_OK--[navec_bias]--VCAS               (off-core, Q = 20)
 EN ----[navec_enable]--ENI/ENB to every block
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
is the drain current. The local rail navec_rail, which will keep thin oxide below its rating at the
fast corners, does not regulate at ff yet and is not used, so VDRVI is VDRV in this release.

## Results

The switch core (the last driver stage, M1, M2 and the MIM pair) is drawn by layout/navec_core.py,
extracted with capacitance only, and simulated in every row on its merged netlist, which agrees with
Magic's own netlist to 0.001 dB (see "Drawn switch core"). Every other block is a schematic on SKY130
transistors with junction areas and estimated wire loads, with the off-core network of
tb/board.sp. VDDPA is 1.8 V and the input is 8 dBm available unless a row says otherwise.

The figures of the whole circuit come from `signoff sim signoff/navec.toml BENCH --corner C
--samples 0 -j 1` at each corner on commit 41445cd (2026-12-23), the drawn core's merged netlist
with the schematic blocks. The stress margins and the mismatch rows come from `signoff run
signoff/navec.toml` in the CI run of commit a064b13 (fresh clone, empty HOME), whose circuits are
the same. The phase margin comes from the stab bench on commit 6e38909, which also measures
navec_rail's loop on its own. Over its mismatch samples at tt, the output power is at least 17.64 dBm, the VDDPA
current with no drive at most 1.4 nA, and the first inverter's resting output at least 0.994 of
VDRV (also over 30 samples at ss_cold).

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Output power | at least 15 dBm | 17.67 dBm | 16.66 dBm at ss_hot | met |
| PAE, driver supply and input counted | at least 25% | 34.4% | 30.5% at ff_hot | met |
| Second harmonic | at most -30 dBc | -38.2 dBc | -35.7 dBc at ff_hot | met |
| Total DC power at tt | at most 170 mW | 151.8 mW | | met |
| Switch-on with RF running (function) | at least 15 dBm | | 16.61 dBm at ss_hot | met |
| Supply-control span, VDDPA 0.6 to 1.8 V | at least 8 dB | 10.10 dB | | met |
| Fit to the (VDDPA - Vk)^2 law | at most 1 dB | 0.133 dB | | met |
| VDDPA current, EN low | at most 20 uA | 1.4 nA | | met |
| VDDPA current, enabled with no drive | at most 20 uA | 1.4 nA | | met |
| Voltage stress margin, every device and sequence | at least 0 V | +0.022 V | -0.168 V at ff_cold | met at tt, ss_hot and ss_cold, missed at ff |
| Least phase margin (input stage, replica and navec_rail on its own) | at least 45 deg | 51.1 deg | 50.2 deg at ss_cold | met |
| Start-up, enable to settled biases | at most 1000 ns | | 383.7 ns at ss_hot | met |
| Core alone into the board network (signoff/navec_core.toml) | at least 15 dBm | 17.52 dBm | 16.33 dBm at ss_cold | met |
| Stretch: Pout at tt | at least 18 dBm | 17.67 dBm | | missed |
| Stretch: PAE at tt | at least 40% | 34.4% | | missed, not expected |
| Model rows | | | | not built yet |

The stress margin misses at ff because the thin oxide of the driver runs from VDRV at 1.98 V, as
navec_rail is not used yet, and its logic overshoots VDRV there. With the rail wired in (commit
4c7c93d, same benches) it was +0.043 V at ff_hot and -0.008 V at ff_cold, but the rail's reference
does not hold under mismatch yet (see "Blocks not built yet"). At tt it is met by 22 mV, at ss_hot by
138 mV and at ss_cold by 150 mV, now that the on-time cut's floating nodes are held (see "Thin-oxide overshoot in
the on-time cut"). The cascode M2 keeps at least 1.46 V of margin over every RF stop at eight phases
of the cycle, every gap and every EN-low pulse.

The project's own rows hold the block budgets and the cases found in review. The switch duty is held
by a trim loop that senses a 1/40 replica of the core's last stage and M1's gate, within 0.415 to
0.437 at every corner, with vtrim between 0.96 and 1.16 V, so the loop has authority at ss_cold too
(`signoff sim signoff/navec.toml pa --corner C --samples 0 -j 1` on commit 974c069). The duty at
ss_cold is 0.4362 at the project's reltol of 1e-3 and 0.4364 at 1e-4. The trim pair's own offset
moves the duty by -0.0082 to +0.0042 over 30 samples at ss_cold (trimpair bench), so row
duty_trim_mismatch misses by 0.0002, and the trim bench gives no trusted margin yet (see "Switch duty
across corners", "Trim authority at ss_cold and the trim bench at the fast corners"). The stack bench takes the switch's peak at the drain pin with G1's duty trimmed to 0.43, and M2's knee current
is at least 1.37 times that peak (ss_hot) and M1's drop at most 0.0998 V (ss_hot), against 1.3 and
0.1 V (`signoff sim signoff/navec.toml stack --corner C --samples 0 -j 1` on commit 75b785d,
extracted core). These rows miss and stand in signoff/pending: the gate edges at ss_cold (rise
90 ps, fall 61 ps against 60 ps, with the drawn G1's 0.88 pF of wiring) and rail_mismatch. The
four attempts at the gate edges each broke pdc, the duty, the trim margin or PAE at ff_hot, and are
recorded in "Gate edges on the drawn core". The core's gate and current-path resistances,
computed from its geometry, are within their budgets.

The load-pull was rerun on the drawn core's extracted netlist ("Load-pull of the drawn core", from
`python3 tb/loadpull.py --drawn` on commit e3ac89f). The network of tb/board.sp (16 ohm, X/R -0.15)
gives 17.7 dBm, 33.9% and -38.2 dBc at a duty of 0.426 there, while the best point in the duty
window (12 ohm, X/R 0) gives 18.1 dBm, 37.0% and -36.0 dBc. The network is kept, since the lower
load raises the switch's peak current, on which M1's drop has no margin left.

### Runs

Each figure comes from one bench; each RF bench is one transient of the whole circuit at one
corner. Times are wall-clock times of one `signoff sim` of that bench at tt on this machine, on one
thread a run, while other runs shared its cores, so they are upper figures.

| Bench | Simulated | Time at tt |
|---|---|---|
| pa | 560 ns | about 150 s a run |
| function | 420 ns | 95 s |
| ctrl | 540 ns | 134 s |
| idle | 700 ns, no RF | 2 s |
| startup | 900 ns | 114 s |
| stress | 4 transients, 20 sequences with RF stops at 8 phases | 854 s of CPU at tt, about 430 s on two threads |
| driver | transient of the whole circuit with an RF gap, duty read after the trim settles | about 4 min |
| rail | 1200 ns of the local rail alone, with its load profile | under a minute |
| trim | 880 ns of the whole circuit, six tones at the duty trim device's gate | 97 s of CPU |
| input, bias | short transients | 15 s, 25 s |
| stab, stack | AC, operating points, a drain sweep and a 25 ns switching run | 1 s, 3 s |
| core (signoff/navec_core.toml) | 25 ns of the core alone on its merged netlist | 20 s |

## Commands

You need the sign-off command `signoff`, which is installed on the project's machines and is the
project's sign-off. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list, signoff/pending, which `make test` prints at its end.

| Command | What it does |
|---|---|
| `make` | Draws the switch core into build/gds/navec_core.gds with layout/navec_core.py, extracts it with `signoff extract`, and merges its parallel fingers into build/extracted/navec_core_merged.spice, the netlist that every row simulates (about 20 s) |
| `make layout-png` | Redraws doc/navec_core.png from that GDS |
| `make run` | Simulates the whole circuit at tt through `signoff sim`, one bench at a time, and prints its results table |
| `make test` | Runs the tests of the measurement code and the merge, draws and extracts the core, then runs `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make crossings` | Runs each block's shortest bench at the crossings of the ranges in tb/crossings.toml and writes doc/crossings.rst (outside CI) |
| `make loadpull` | Sweeps the load, Cp and the duty of the switch core's schematic at tt and writes doc/loadpull.rst and doc/loadpull.png (about 25 minutes on 3 threads), then sweeps the load and the duty of the drawn core's extracted netlist and writes doc/loadpull_drawn.rst (about 10 minutes on 2 threads) |

CI runs `.ci/run`, which installs the packages that these commands use and then calls `make test`.

## Blocks not built yet

navec_rail, the local rail of every thin-oxide block, is built (ip/navec_rail.sp) and runs on its own
bench and in the stab bench, but ip/navec.sp does not use it in this release, so VDRVI is VDRV and
thin oxide sees 1.98 V at the fast corners against its 1.95 V rating. A linear series loop with a
shunt clamp on VDRVI regulates at ff without a limit cycle and is in dropout within 50 mV at tt
(34.2 mV), ss_hot (43.7 mV) and ss_cold (37.6 mV), so row rail_dropout is met. Its bandgap
reference spreads by 0.203 V (one standard deviation) over 30 mismatch samples at ff_cold, so the
peak VDRVI reaches 1.977 V against 1.84 V and one sample does not start, and its nominal peak at ff
(1.859 V at ff_hot, 1.884 V at ff_cold, from start-up) also misses. The figures come from the rail
bench at commit 4c7c93d (schematic). See "Local rail" and "Local rail loop at the fast corners". The Python model and the planted circuit fault that moves a model figure are not built
yet either. Each of these stands in signoff/pending.

## Files

| Folder | Contents |
|---|---|
| ip/ | One subcircuit a file, and the top navec.sp |
| tb/ | Benches, the board network board.sp, the locked ratings, and the scripts that benches run |
| model/ | Measurement code (harmonics, power, PAE, the square-law fit, the worst pick) |
| signoff/ | The locked limits, the configuration navec.toml with the project's own rows, and pending |
| layout/ | The core's layout script navec_core.py, the merge of its extracted netlist, and the script of its picture |
| tests/ | Tests of the measurement code and the netlist merge, with inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | Design review, layout, load-pull and crossing records, design failure notes |
