# Prolinea

Prolinea is a 24 GHz up-conversion mixer IP for automotive radar transmitters on IHP SG13G2. It moves a 2.4 GHz IF to 24 GHz with a 21.6 GHz LO and drives a 100 ohm differential load. The transconductance stage uses improved derivative superposition: a primary MOS pair in strong inversion and a secondary pair in moderate inversion, each with its own source-degeneration coil, sized so that their third-order transconductance cancels. An npn13G2 quad takes the LO, a 24 GHz LC tank centre-tapped to the supply loads it, and npn13G2 emitter followers drive the output. A temperature-flat bias generator and small control logic serve the duty-cycled radar frames. The core, both pairs and the quad, is drawn in common centroid and signed off extracted.

```
 if_p/n ──> if_input ──> mixer_core ─────────────> tank ──> ef_buffer ──> rf_p/n
            100 ohm,     primary pair   ┐  npn13G2  0.45 nH   npn13G2       100 ohm diff
            DC blocks    secondary pair ├─> quad    half      followers
                         (own Ls1, Ls2) ┘    ^      coils,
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

The figures below come from the clean-clone CI run of 2026-12-22 (`bash .ci/run` with an empty HOME on 8 cores), from `signoff run signoff/prolinea.toml` over the five corners typical, slow_cold, fast_hot, slow_hot and fast_cold. The benches that simulate the whole circuit (upconv, compression, enable, powerdown, leakage, stability) and the ds_null bench use the extracted mixer_core, from its drawn layout, with every other block as its schematic. The bias and startup benches simulate the bias generator and control logic alone, from their schematics. signoff's table writes "met on the schematic" for every row of a configuration of kind models, but its report notes no longer list mixer_core among the cells simulated from their SPICE netlists. Each row gives the worst value over the five corners, with where it falls, and the best for comparison.

| Row | Limit | Source | Worst | Where | Best |
|---|---|---|---|---|---|
| Upconversion, -20 dBm IF, whole circuit | at least 0 dB | extracted core | +6.58 dB | typical, hl=1 | |
| Conversion gain, high-linearity | at least 0 dB | extracted core | +1.18 dB | slow_hot | +9.92 dB |
| Conversion gain, low-power | at least -3 dB | extracted core | -1.89 dB | slow_hot | +5.77 dB |
| Output P1dB, high-linearity | at least -6 dBm | extracted core | -4.74 dBm | slow_hot | -0.79 dBm |
| Quad Vce at the 1 dB point | at most 1.6 V | extracted core | 1.567 V | fast_cold | 1.274 V |
| Supply power, high-linearity | at most 30 mW | extracted core | 27.98 mW | typical | |
| Supply power, low-power | at most 15 mW | extracted core | 14.26 mW | typical | |
| Enable edge to RF within 1 dB | at most 100 ns | extracted core | 42.1 ns | slow_hot, hl=0 | 18.8 ns |
| Power-down supply current | at most 10 uA | extracted core | 3.74 uA | fast_hot | |
| LO leakage at the RF port, 10 mismatch samples | at most -20 dBm | extracted core | -25.1 dBm | typical, hl=1, sample 9 | -51.0 dBm |
| Least tank-node conductance, 1 to 100 GHz | at least 0 mS | extracted core | 0.475 mS | fast_cold, hl=0 | 1.79 mS |
| Bias start-up, supply ramp and en edge | at most 100 ns | schematic | 64.6 ns | slow_hot | 43.3 ns |
| Null ratio, gm3 of both pairs against the primary's (own row, hl 0 and 1) | at most 0.3 | extracted core | 0.218 | slow_cold, hl=0 | 0.0005 |
| OP1dB, high-linearity, 5 mismatch samples (own row) | at least -6 dBm | extracted core | -4.25 dBm | slow_cold, sample 5 | -3.33 dBm |
| Primary replica current (own rows, hl=1 and hl=0) | 0.85 to 1.2 of typical | schematic | 153.6 and 123.3 uA | slow_hot | |
| Secondary gate reference sink current (own rows) | 0.85 to 1.2 of typical | schematic | 176.1 and 177.6 uA | slow_hot | |
| Follower-sink diode current (own rows) | 0.85 to 1.2 of typical | schematic | 374.4 and 124.0 uA | slow_hot | |
| OIP3, two tones, model (stretch) | at least +8 dBm | model | not measured | | |
| Model against transistors | within 1 dB | model | not measured | | |
| Control logic bench, routing and slack | 0 failures, 0 violations, slack at least 0 | logic | not measured | | |

All twelve locked transistor rows are met at every corner. The same run's `signoff run signoff/mixer_core.toml` ends SIGNOFF PASS: mixer_core is clean in the kit's DRC deck, matches its schematic in LVS, and gives at least +1.18 dB of high-linearity gain extracted at every corner, and its planted layout fault is caught by the centroid check. The faults check of signoff/prolinea.toml catches the planted secondary-reference fault through the null row. `signoff run signoff/crossings.toml` ends SIGNOFF OPEN, with the null missed at two slow cold crossings (doc/crossings.rst). At the typical corner in the high-linearity range the output carries the lower sideband at -20.9 dBm and the LO at -54.1 dBm (upconv, extracted core, the run of `make upconv` that drew the spectrum below).

![Output spectrum at the typical corner, extracted core, from make upconv](doc/img/upconv_spectrum.png)

![gm1, gm2 and gm3 of the pairs against the gate step at three corners, high-linearity, extracted core, from make ds-null-plot](doc/img/ds_null.png)

![mixer_core layout, from make layout](doc/img/mixer_core_layout.png)

The core is 44.5 by 36 um. The primary and secondary pairs are rows of single-finger units interdigitated in common centroid with dummies at both ends, and the quad is two by two with the outp devices Q1 and Q4 on one diagonal. Its LO and collector wiring is point-symmetric about the quad's centre, so each collector net couples to both LO nets alike (0.261 fF to outp and 0.316 fF to outn from each, `signoff extract`).

The derivative-superposition null holds in both ranges at the five corners, with the secondary gate taken from a Vbe less a flat I·R drop (doc/design_notes.rst). Extraction moved the tank lower than on the schematic, so the high-linearity gain at slow_hot fell from +2.15 dB to +1.18 dB, and the tank's least conductance at fast_cold from 1.10 to 0.48 mS. Both still meet their rows. The rows not measured wait for the Python model and the control logic's bench and flow, and stand in signoff/pending with every other part not built yet.

CI took 20 min 25 s on 8 cores, of which `signoff run signoff/prolinea.toml` took 1176 s, signoff/mixer_core.toml 17 s and signoff/crossings.toml 15 s. A second clean-clone run of the final tree gave the same figures in 21 min 45 s. The longest single run was the enable bench at slow_cold with hl=0, about 636 s of one core (from its run folder's file times), a little above the plan's ten minutes a run.

## Commands

Run the main job, the upconv bench at the typical corner. It prints the conversion gain and supply power in both ranges and writes the output spectrum to build/upconv_spectrum.png:

    make upconv

Pass the tests (the known-answer tests of the measurement code, the model and the centroid check, the centroid check on the drawn core, then `signoff run` whole on every configuration in signoff/, which runs the model, the control logic's bench and its OpenROAD flow too):

    bash .ci/run

| Target | What it does |
|---|---|
| `make netlist` | Builds the leaf netlists from the xschem schematics and synthesises the control logic |
| `make layout` | Draws mixer_core with Magic into build/layout/mixer_core.gds and redraws doc/img/mixer_core_layout.png |
| `make centroid` | Checks the common centroids and dummies of the drawn core |
| `make python` | Sets up the Python environment in build/venv |
| `make model` | Runs the model bench in both ranges at one corner (`MODEL_CORNER=slow_hot`, default typical) |
| `make ds-null-plot` | Redraws doc/img/ds_null.png from the ds_null bench at three corners |
| `make compression-plot` | Redraws doc/img/compression.png from the compression bench at typical and slow_hot in both ranges |
| `make crossings` | Runs each row's bench once at six crossing corners outside CI (`SCHEMATIC=1` for the core's schematic) |
| `make mismatch` | Runs the leakage bench over 100 samples at typical and the compression bench over 20 at slow_cold |

## Tools

The project needs `signoff`, its sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the list in signoff/pending, which CI prints. It also uses ngspice, xschem, Yosys, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, Magic, netgen and KLayout's Python module (`$PYTHON_EXE`) with the IHP SG13G2 kit under PDK_ROOT, and Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, which `make python` installs from PyPI.

## Documents

doc/datasheet.rst is the datasheet, with every figure's source and run. doc/design_review.rst holds the review of the plan and of the first cut, each finding with the test or run that covers it. doc/design_notes.rst holds each design failure met so far with its cause and fix. doc/crossings.rst holds the runs at the crossing corners and the mismatch sweeps.
