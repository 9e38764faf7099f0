# Prolinea

Prolinea is a 24 GHz up-conversion mixer IP for automotive radar transmitters on IHP SG13G2. It moves a 2.4 GHz IF to 24 GHz with a 21.6 GHz LO and drives a 100 ohm differential load. The transconductance stage uses improved derivative superposition: a primary MOS pair in strong inversion and a secondary pair in moderate inversion, each with its own source-degeneration coil, sized so that their third-order transconductance cancels. An npn13G2 quad takes the LO, a 24 GHz LC tank centre-tapped to the supply loads it, and push-pull npn13G2 emitter followers drive the output: each follower's NMOS sink is driven from the opposite output through a small MIM capacitor, so it pulls harder on its own output's down-swing. A temperature-flat bias generator and small control logic serve the duty-cycled radar frames. The core, both pairs and the quad, is drawn in common centroid, and the whole signal path is drawn and signed off extracted.

```
 if_p/n ──> if_input ──> mixer_core ─────────────> tank ──> ef_buffer ──> rf_p/n
            100 ohm,     primary pair   ┐  npn13G2  0.45 nH   push-pull     100 ohm diff
            DC blocks    secondary pair ├─> quad    half      npn13G2
                         (own Ls1, Ls2) ┘    ^      coils,    followers
 lo_p/n ──> lo_input ────────────────────────┘      lc_load
 en, hl ──> mixer_ctrl ──> bias_gen ──> gate, LO-base and follower biases
```

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.43 to 1.58 V, ground |
| if_p, if_n | in | IF at 2.4 GHz, 100 ohm differential termination, DC blocked on chip |
| lo_p, lo_n | in | LO at 21.6 GHz, 0 dBm nominal, 100 ohm differential termination, DC blocked on chip |
| rf_p, rf_n | out | RF at 24 GHz into 100 ohm differential. The outputs sit near vdd - Vbe, so the load must be differential or AC coupled |
| en | in | High enables the mixer, low powers it down. Left open, it is pulled low |
| hl | in | High selects the high-linearity range, low the low-power range. Left open, it is pulled low. It acts only while en is high |

## Results

The figures below come from the clean-clone CI run of 2026-12-23 on commit 8cb19bb (`bash .ci/run` with an empty HOME on 8 cores), from `signoff run signoff/prolinea.toml` over the five corners typical, slow_cold, fast_hot, slow_hot and fast_cold. The benches that simulate the whole circuit (upconv, compression, enable, powerdown, leakage, stability, and the model bench's whole-circuit run) and the ds_null bench use the extracted signal path: mixer_core, ef_buffer, lc_load, lo_input and if_input from their drawn layouts with capacitance extracted, and the bias generator and control logic from their schematics. The wires between blocks stay estimates in the top. The whole-circuit transients integrate trapezoidally at a relative tolerance of 1e-4, and the enable runs at 1e-3, each read against a reference run of its own (doc/design_notes.rst). The bias and startup benches simulate the bias generator and control logic alone, from their schematics. The model rows come from the Python model, fitted at each corner to block runs of the same CI run. signoff's table writes "met on the schematic" for every row of a configuration of kind models, but its report notes list only bias_gen, mixer_ctrl and the kit's cells as simulated from their SPICE netlists. Each row gives the worst value over the five corners, with where it falls, and the best for comparison.

| Row | Limit | Source | Worst | Where | Best |
|---|---|---|---|---|---|
| Upconversion, -20 dBm IF, whole circuit | at least 0 dB | extracted | +7.29 dB | typical, hl=1 | |
| Conversion gain, high-linearity | at least 0 dB | extracted | +1.65 dB | slow_hot | +10.79 dB |
| Conversion gain, low-power | at least -3 dB | extracted | -1.24 dB | slow_hot | +6.48 dB |
| Output P1dB, high-linearity | at least -6 dBm | extracted | -4.88 dBm | slow_hot | -0.89 dBm |
| Quad Vce at the 1 dB point | at most 1.6 V | extracted | 1.491 V | fast_cold | 1.321 V |
| OIP3, two tones 10 MHz apart, high-linearity (stretch) | at least +8 dBm | model | +6.02 dBm, missed | slow_hot | +9.15 dBm |
| Supply power, high-linearity | at most 30 mW | extracted | 28.55 mW | typical | |
| Supply power, low-power | at most 15 mW | extracted | 14.85 mW | typical | |
| Enable edge to RF within 1 dB | at most 100 ns | extracted | 38.8 ns | slow_hot, hl=0 | 16.7 ns |
| Power-down supply current | at most 10 uA | extracted | 4.12 uA | fast_hot | |
| LO leakage at the RF port, 10 mismatch samples | at most -20 dBm | extracted | -25.7 dBm | typical, hl=1, sample 2 | -45.9 dBm |
| Least tank-node conductance, 1 to 100 GHz | at least 0 mS | extracted | 0.511 mS | fast_cold, hl=0 | 1.81 mS |
| Bias start-up, supply ramp and en edge | at most 100 ns | schematic | 64.6 ns | slow_hot | 42.9 ns |
| Model against transistors, conversion gain | within 1 dB | model and extracted | 0.45 dB | slow_hot, hl=0 | 0.003 dB |
| Control logic bench, RTL and gates | 0 failures | RTL and synthesised gates | 0 | | |
| Control logic routed | 0 violations | routed layout | 0 | | |
| Control logic slack, 1p35V and 1p65V, 5 % derate | at least 0 ns | routed layout with parasitics | +2.14 ns | fast corner, hold | |
| Null ratio, gm3 of both pairs against the primary's (own row, hl 0 and 1) | at most 0.3 | extracted | 0.291 | slow_hot, hl=1 | 0.001 |
| Model conversion gain, high-linearity (own row) | at least 0 dB | model | +1.80 dB | slow_hot | +10.79 dB |
| OP1dB, high-linearity, 5 mismatch samples (own row) | at least -6 dBm | extracted | -3.93 dBm | slow_cold, sample 4 | -3.41 dBm |
| Quad Vce at the 1 dB point, +3 dBm LO into 120 ohm (own row, window edge) | at most 1.6 V | extracted | 1.595 V | fast_cold, hl=1 | 1.502 V |
| OP1dB, +3 dBm LO, 5 mismatch samples (own row, window edge) | at least -6 dBm | extracted | -5.94 dBm | slow_hot, sample 1 | -5.49 dBm |
| Secondary pair current within the null's window (own rows, each corner and range) | from the window | extracted | 37.0 uA against at least 26.7 uA | slow_cold, hl=1 | |
| Primary replica current (own rows, hl=1 and hl=0) | 0.85 to 1.2 of typical | schematic | 153.6 and 123.3 uA | slow_hot | |
| Secondary gate reference sink current (own rows) | 0.85 to 1.2 of typical | schematic | 368.3 and 371.7 uA | slow_cold | |
| Follower-sink diode current (own rows) | 0.85 to 1.2 of typical | schematic | 374.4 and 124.0 uA | slow_hot | |

All sixteen binding locked rows are met at every corner: the twelve transistor rows, the model's agreement and the three logic rows. The stretch row oip3_hl is printed and missed at slow_hot (+6.02 dBm), slow_cold (+6.79 dBm) and typical (+7.77 dBm). `signoff run signoff/prolinea.toml` ends SIGNOFF PASS. Its faults check catches all four planted faults: the logic fault ctrl_hl_ungated (52 failures in ctrl_bench), the tank fault tank_capacitor_doubled, drawn and netlisted (conversion gain -6.23 dB at slow_hot), the MOS reference fault mos_reference_density (null ratio 0.947 at fast_cold) and the eight-emitter QV2 of secondary_reference_density, whose secondary pair current at slow_cold in high-linearity falls to 25.4 uA, under the 26.7 uA at which the null is lost at the slow cold crossings. The same run's `signoff run` of mixer_core.toml, ef_buffer.toml, lc_load.toml, lo_input.toml and if_input.toml each end SIGNOFF PASS: every drawn block is clean in the kit's DRC deck, matches its schematic in LVS and meets its own row extracted at every corner. `signoff run signoff/crossings.toml` ends SIGNOFF OPEN, only for its two pending rows, the null misses at fast MOS, 105 C and wcs passives below 1.58 V.

Simulating the whole signal path extracted moved some locked rows' worst-corner margins against the release before (commit c63150e, whose core alone was extracted). The drawn blocks' wiring tunes the tank lower, so the tank's cross capacitor is 2.5 fF smaller and its damping resistors are 1.2 kohm in place of 0.9 kohm, which raises the gain at every corner. The gain at slow_hot rose from +1.45 to +1.65 dB in high-linearity and from -1.56 to -1.24 dB in low-power, the locked Vce row fell from 1.561 to 1.491 V and the least tank conductance rose from 0.454 to 0.511 mS. The OP1dB at slow_hot fell from -4.72 to -4.88 dBm, the low-power supply power rose from 14.83 to 14.85 mW (the buffer's sinks in 4 um fingers run a little higher), the power-down current from 3.95 to 4.12 uA, the enable time from 38.3 to 38.8 ns and the LO leakage's worst sample from -28.2 to -25.7 dBm. The extracted buffer leaves the quad less room on +3 dBm LO peaks, so delta now comes from one rsil strip and is 20 mV larger at slow_hot (0.121 V) and 3 mV smaller at fast_cold (0.057 V). That holds the window's OP1dB row at -5.94 dBm but takes the null ratio at slow_hot from 0.246 to 0.291 and the pending null misses at the hot fast crossings from 0.384 to 0.431 (doc/design_notes.rst).

The mixer is specified inside an operating window: LO from -3 to +3 dBm, a differential load from 100 to 120 ohm and at most -10 dBm of IF drive. Its edges are the rows quad_vce_window and op1db_mismatch_lo_high above (doc/datasheet.rst). At the typical corner in the high-linearity range the output carries the lower sideband at -20.8 dBm and the LO at -49.3 dBm (upconv, extracted signal path, the run of `make upconv` that drew the spectrum below). doc/datasheet.rst gives every figure with its source, gain against temperature, the model's figures at each corner and the compression curves of both ranges.

![Output spectrum at the typical corner, extracted signal path, from make upconv](doc/img/upconv_spectrum.png)

![gm1, gm2 and gm3 of the pairs against the gate step at three corners, high-linearity, extracted core, from make ds-null-plot](doc/img/ds_null.png)

![Output power and conversion gain against IF power, typical and slow_hot, both ranges, extracted signal path, from make compression-plot](doc/img/compression.png)

![Conversion gain against temperature, typical process, both ranges, extracted signal path, from make gain-temp-plot](doc/img/gain_temp.png)

![mixer_core layout, from make layout](doc/img/mixer_core_layout.png)

The core is 45.6 by 35.7 um. The primary and secondary pairs are rows of single-finger units interdigitated in common centroid with dummies at both ends, and the quad is two by two with the outp devices Q1 and Q4 on one diagonal. Its LO and collector wiring is point-symmetric about the quad's centre, so each collector net couples to both LO nets alike (0.261 fF to outp and 0.316 fF to outn from each, `signoff extract`).

The derivative-superposition null holds in both ranges at the five corners and at the slow cold and fast cold crossings, from 1.43 to 1.58 V. The secondary gate is an npn13G2 Vbe less an I·R drop with a PTAT share, pulled about half way toward a low-density NMOS diode so that it follows the MOS corner, and fed from the supply through RV2V so that it follows the primary pair's Vds (doc/design_notes.rst). The null misses at fast MOS, 105 C and wcs passives at every supply (0.301 in high-linearity at 1.58 V, 0.431 at 1.43 V), where the secondary pair cannot reach the primary's gm3 at any gate bias (doc/crossings.rst).

## Drawn blocks

Every block of the signal path but the bias generator and the control logic is drawn, each by its own Magic script in layout/, and `make layout` builds every GDS and picture. Each drawn block has its own configuration of kind analog (signoff/BLOCK.toml) that takes it through the kit's DRC, LVS against its schematic, capacitance extraction and one row on the extracted block at the five corners. The centroid check covers the core's pairs and quad and the buffer's sink row, and each has a planted layout fault that the check catches. signoff/prolinea.toml simulates all five drawn blocks extracted, and lists only bias_gen, mixer_ctrl and the kit's cells as simulated from their netlists. The wires between blocks (the LO and collector routes the tank is tuned with, the RF and bias lines) stay estimates in the top until a top-level layout exists.

| Block | Size | Matching | Row of its own configuration | Worst, extracted |
|---|---|---|---|---|
| mixer_core | 45.6 by 35.7 um | pairs interdigitated in common centroid with dummies, quad two by two | conversion gain, high-linearity, at least 0 dB (whole circuit) | +3.17 dB, slow_hot, the other blocks from their schematics |
| ef_buffer | 31.6 by 39.6 um | followers and dampers mirror-symmetric; two rows of 4 um fingers, each sink quadrant a run of 15, the two sinks crossed by quadrant, a diode finger at the centre of each row, a dummy at each end of each row | each sink's current against 15 times its reference, 0.85 to 1.2 | 1.112, fast_hot |
| lc_load | 14.6 by 18.5 um | both resistors mirror-symmetric, the capacitor on the axis | resonance with the top's 0.45 nH half coils and 66 fF a side, 22.2 to 26 GHz | 22.90 GHz, slow_hot |
| lo_input | 72.1 by 60.6 um | mirror-symmetric about the axis | lop against lon at 21.6 GHz, at most 0.1 dB | 0.000 dB |
| if_input | 56.6 by 144.6 um | mirror-symmetric, both halves of each gate pair alike | secondary against primary gate amplitude at 2.4 GHz, at most 0.1 dB | 0.026 dB, fast_hot |

The figures come from `signoff run` of each configuration in the clean-clone CI run of commit 8cb19bb (extracted blocks).

![ef_buffer layout, from make layout](doc/img/ef_buffer_layout.png)

![lc_load layout, from make layout](doc/img/lc_load_layout.png)

![lo_input layout, from make layout](doc/img/lo_input_layout.png)

![if_input layout, from make layout](doc/img/if_input_layout.png)

CI took 30 min 57 s on 8 cores in the clean-clone run of commit 8cb19bb (`bash .ci/run` with an empty HOME, 10 passed, 0 failed), which misses both the 25 minutes that the release aimed at and the 30 minutes allowed with the signal path extracted (signoff/pending). `signoff run signoff/prolinea.toml` took 1806 s (1720 s of rows and 85 s of planted faults), and the other configurations ran beside it (crossings.toml 103 s, mixer_core.toml 78 s, ef_buffer.toml 56 s, lc_load.toml 47 s, if_input.toml 44 s, lo_input.toml 42 s). By the file times of their run folders the spec runs spent 173 minutes of one core, of which the compression runs took 77 and the enable runs 60, besides the model bench's. The longest single run is an enable run, 454 s at fast_cold in high-linearity, under the 8 minutes aimed at; the power-down run at fast_hot took 413 s. The release before (commit c63150e, only the core extracted) took 21 min 46 s with its longest run at 551 s. This tree cuts the enable runs to about 0.6 of their time points (reltol 1e-3 against a reference run of their own, same settle times) and the power-down run to a third (100 ps steps once its sources stop), and the buffer's sinks in 4 um fingers halve the transistors that the extracted buffer brings into every whole-circuit run (68 in place of 130). The four extracted blocks still make each whole-circuit time point costlier, and with eight runs at once every run takes about 1.7 times as long as alone (a signoff run of prolinea.toml alone, on the tree that became commit dc7bea9, took 25 min 11 s, its longest run 362 s).

## Commands

Run the main job, the upconv bench at the typical corner. It prints the conversion gain and supply power in both ranges and writes the output spectrum to build/upconv_spectrum.png:

    make upconv

Pass the tests (the known-answer tests of the measurement code, the model and the centroid check, the centroid check on the drawn core and buffer, then `signoff run` whole on every configuration in signoff/, which runs the model, the control logic's bench and its OpenROAD flow too):

    bash .ci/run

| Target | What it does |
|---|---|
| `make netlist` | Builds the leaf netlists from the xschem schematics and synthesises the control logic |
| `make layout` | Draws every block of the signal path with Magic into build/layout/ and redraws its picture in doc/img/ |
| `make centroid` | Checks the common centroids and dummies of the drawn core and buffer |
| `make python` | Sets up the Python environment in build/venv |
| `make model` | Runs the model bench in both ranges at one corner (`MODEL_CORNER=slow_hot`, default typical) |
| `make ds-null-plot` | Redraws doc/img/ds_null.png from the ds_null bench at three corners |
| `make compression-plot` | Redraws doc/img/compression.png from the compression bench at typical and slow_hot in both ranges |
| `make gain-temp-plot` | Redraws doc/img/gain_temp.png from the upconv bench at the typical corner from -40 to 105 C in both ranges, and prints the gain and power at each temperature |
| `make ds-null-supply` | Runs the ds_null bench in both ranges at the 24 corners of crossings/supply.toml outside CI (ss and ff, 1.43, 1.50 and 1.58 V, -40 and 105 C, bcs and wcs), and writes the null table for doc/crossings.rst to build/ds_null_supply/table.rst |
| `make crossings` | Runs each row's bench once at six crossing corners outside CI (`SCHEMATIC=1` for the core's schematic) |
| `make mismatch` | Runs the leakage bench over 100 samples at typical and the compression bench over 20 at slow_cold |

## Tools

The project needs `signoff`, its sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the list in signoff/pending, which CI prints. It also uses ngspice, xschem, Yosys, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, Magic, netgen and KLayout's Python module (`$PYTHON_EXE`) with the IHP SG13G2 kit under PDK_ROOT, and Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, which `make python` installs from PyPI.

## Documents

doc/datasheet.rst is the datasheet, with every figure's source and run. doc/design_review.rst holds the review of the plan and of the first cut, each finding with the test or run that covers it. doc/design_notes.rst holds each design failure met so far with its cause and fix. doc/crossings.rst holds the runs at the crossing corners and the mismatch sweeps.
