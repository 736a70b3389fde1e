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
fast corners, is not built yet, so VDRVI is VDRV in this release.

## Results

The switch core (the last driver stage, M1, M2 and the MIM pair) is drawn by layout/navec_core.py,
extracted with capacitance only, and simulated in every row on its merged netlist, which agrees with
Magic's own netlist to 0.001 dB (see "Drawn switch core"). Every other block is a schematic on SKY130
transistors with junction areas and estimated wire loads, with the off-core network of
tb/board.sp. VDDPA is 1.8 V and the input is 8 dBm available unless a row says otherwise.

The figures of the whole circuit come from the benches of `signoff run signoff/navec.toml` in a fresh
clone of commit 64a7f99 on 2026-12-23. That run was stopped after these benches had finished,
because the next commit changed the stress bench's choice of the cascode. The stress margins below
are read from the peaks that its stress runs logged, with the stress bench of the next commit. The
driver and stack rows come from `signoff sim signoff/navec.toml BENCH --corner C` at each corner on
the same netlists. The mismatch rows were not reached in these runs; their last figures, on the
schematic core, were 18.06 dBm and 18 pA.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Output power | at least 15 dBm | 17.60 dBm | 16.57 dBm at ss_hot | met |
| PAE, driver supply and input counted | at least 25% | 34.5% | 30.6% at ff_hot | met |
| Second harmonic | at most -30 dBc | -38.8 dBc | -36.3 dBc at ff_hot | met |
| Total DC power at tt | at most 170 mW | 148.4 mW | | met |
| Switch-on with RF running (function) | at least 15 dBm | 17.59 dBm | 16.51 dBm at ss_hot | met |
| Supply-control span, VDDPA 0.6 to 1.8 V | at least 8 dB | 10.08 dB | | met |
| Fit to the (VDDPA - Vk)^2 law | at most 1 dB | 0.135 dB | | met |
| VDDPA current, EN low | at most 20 uA | 1.4 nA | 10 nA at ff_hot | met |
| VDDPA current, enabled with no drive | at most 20 uA | 1.4 nA | 10 nA at ff_hot | met |
| Voltage stress margin, every device and sequence | at least 0 V | -0.110 V | -0.272 V at ff_cold | missed at tt, ff_hot and ff_cold |
| Least phase margin | at least 45 deg | 77.6 deg | 75.8 deg at ss_hot | met |
| Start-up, enable to settled biases | at most 1000 ns | 290 ns | 382 ns at ss_hot | met |
| Core alone into the board network (signoff/navec_core.toml) | at least 15 dBm | 17.52 dBm | 16.33 dBm at ss_cold | met |
| Stretch: Pout at tt | at least 18 dBm | 17.60 dBm | | missed |
| Stretch: PAE at tt | at least 40% | 34.5% | | missed, not expected |
| Model rows | | | | not built yet |

The stress margin misses at tt because nodes of the driver's on-time cut overshoot thin oxide by up
to 110 mV when EN falls (xpgl's Vds reaches 2.06 V), and at ff because thin oxide runs from VDRV at
1.98 V until navec_rail is released. The cascode M2 keeps at least 1.91 V of margin over every RF
stop at eight phases of the cycle, every gap and every EN-low pulse at every corner.

The project's own rows hold the block budgets and the cases found in review. The switch duty is now
held by a trim loop within 0.406 to 0.433 at every corner, and the trim loop keeps at least 52 deg of phase margin (52.1 deg at ff_cold, trim bench on the schematic driver and the extracted core). These rows miss and stand in
signoff/pending: the gate edges at ss_cold (rise 91 ps, fall 62 ps against 60 ps, with the drawn
G1's 0.88 pF of wiring), M2's knee current over the switch's peak (1.23 at ss_hot against 1.3), and
M1's drop at the peak (0.113 V at ss_hot and 0.132 V at ff_hot against 0.1 V). The core's gate and
current-path resistances, computed from its geometry, are within their budgets.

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
| stress | 4 transients, 20 sequences with RF stops at 8 phases | 1560 s of CPU, about 800 s on two threads |
| driver | transient of the whole circuit with an RF gap, duty read after the trim settles | about 4 min |
| trim | 620 ns of the whole circuit, six tones at the duty trim device's gate | 97 s of CPU |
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
| `make loadpull` | Sweeps the load, Cp and the duty of the switch core at tt and writes doc/loadpull.rst and doc/loadpull.png (about 25 minutes on 3 threads) |

CI runs `.ci/run`, which installs the packages that these commands use and then calls `make test`.

## Blocks not built yet

navec_rail, the local rail of every thin-oxide block, is not in this release. Until it is, VDRVI is
VDRV, and thin oxide sees 1.98 V at the fast corners against its 1.95 V rating. The rail must hold
VDRVI at most 1.92 V at ff including its ripple, and within 50 mV of VDRV at tt and ss. Because its
bandgap is untrimmed, its peak VDRVI must also stay within 1.95 V over mismatch samples at ff_hot and
ff_cold with VDRV at 1.98 V, so its nominal level must leave room for the reference's spread and the
ripple. A first cut was built and locked up near 1.15 V when it started at ff_cold; doc/failure_rail_start.rst
records it. The Python model and the planted circuit fault that moves a model figure are not built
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
