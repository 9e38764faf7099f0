# Prolinea

Prolinea is a 24 GHz up-conversion mixer IP for automotive radar transmitters on IHP SG13G2. It moves a 2.4 GHz IF to 24 GHz with a 21.6 GHz LO and drives a 100 ohm differential load. The transconductance stage uses improved derivative superposition: a primary MOS pair in strong inversion and a secondary pair in moderate inversion, each with its own source-degeneration coil, sized so that their third-order transconductance cancels. An npn13G2 quad takes the LO, a 24 GHz LC tank centre-tapped to the supply loads it, and npn13G2 emitter followers drive the output. A temperature-flat bias generator and small control logic serve the duty-cycled radar frames.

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

Every figure below comes from the schematic (no layout is drawn yet), in the CI run of `signoff run signoff/prolinea.toml` on 8 cores that closed the first cut. The worst value over the corners typical, slow_cold and fast_hot is given with where it falls, and the best for comparison. The lower sideband and LO leakage with the typical input come from the same run's upconv bench at the typical corner.

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| Upconversion, -20 dBm IF, whole circuit | at least 0 dB | +5.14 dB | typical, hl=1 | |
| Conversion gain, high-linearity | at least 0 dB | +3.98 dB | fast_hot | +5.14 dB |
| Conversion gain, low-power | at least -3 dB | -1.49 dB | slow_cold | -0.41 dB |
| Output P1dB, high-linearity | at least -6 dBm | -4.99 dBm | slow_cold | -0.52 dBm |
| Quad Vce at the 1 dB point | at most 1.6 V | 1.40 V | slow_cold | 1.39 V |
| Supply power, high-linearity | at most 30 mW | 26.8 mW | typical | |
| Supply power, low-power | at most 15 mW | 12.6 mW | typical | |
| Enable edge to RF within 1 dB | at most 100 ns | 40.0 ns | slow_cold, hl=0 | 19.2 ns |
| Power-down supply current | at most 10 uA | 3.67 uA | fast_hot, en released, hl=0 | |
| LO leakage at the RF port, 10 mismatch samples | at most -20 dBm | -34.3 dBm | typical, hl=1, sample 8 | -63.5 dBm |
| Least tank-node conductance, 1 to 100 GHz | at least 0 mS | 1.98 mS | fast_hot, hl=0, common mode | 2.29 mS |
| Bias start-up, supply ramp and en edge | at most 100 ns | 54.6 ns | slow_cold | 41.5 ns |
| Null ratio, gm3 of both pairs against the primary's (own row) | at most 0.3 | 0.071 | fast_hot | 0.0079 |
| OIP3, two tones, model (stretch) | at least +8 dBm | not measured | | |
| Model against transistors | within 1 dB | not measured | | |
| Control logic bench, routing and slack | 0 failures, 0 violations, slack at least 0 | not measured | | |

At the typical corner in the high-linearity range the output carries the lower sideband at -23.3 dBm (8.4 dB below the upper one at -14.9 dBm) and the LO at -54.5 dBm. The rows not measured wait for the Python model and the control logic's bench and flow, and stand in signoff/pending with every other part not built yet.

![Output spectrum at the typical corner, schematic, from make upconv](doc/img/upconv_spectrum.png)

![gm1, gm2 and gm3 of the pairs against the gate step at the three corners, schematic, from make ds-null-plot](doc/img/ds_null.png)

The derivative-superposition null holds in the high-linearity range, where the secondary pair's positive gm3 cancels the primary's negative gm3. In the low-power range it does not hold yet: the ds_null bench run with hl=0 (`signoff sim signoff/prolinea.toml ds_null --at hl=0`, schematic) gives a null ratio of 0.34 to 0.48 over the three corners, which doc/design_notes.rst records.

CI took 7 min 56 s on 8 cores (49 CPU-minutes), of which `signoff run` took 459 s. The longest single run was the enable bench at slow_cold with hl=0, 393 s of one core.

## Commands

Run the main job, the upconv bench at the typical corner. It prints the conversion gain and supply power in both ranges and writes the output spectrum to build/upconv_spectrum.png:

    make upconv

Pass the tests (the measurement code's and the centroid check's known-answer tests, the centroid check on the drawn core, then `signoff run` whole on every configuration in signoff/):

    bash .ci/run

| Target | What it does |
|---|---|
| `make netlist` | Builds the leaf netlists from the xschem schematics and synthesises the control logic |
| `make layout` | Draws mixer_core with Magic into build/layout/mixer_core.gds and redraws doc/img/mixer_core_layout.png |
| `make centroid` | Checks the common centroids and dummies of the drawn core |
| `make python` | Sets up the Python environment in build/venv |
| `make ds-null-plot` | Redraws doc/img/ds_null.png from the ds_null bench at three corners |
| `make crossings` | Runs each row's bench once at six crossing corners outside CI (`SCHEMATIC=1` for the core's schematic) |
| `make mismatch` | Runs the leakage bench over 100 samples at typical and the compression bench over 20 at slow_cold |

## Tools

The project needs `signoff`, its sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the list in signoff/pending, which CI prints. It also uses ngspice, xschem, Yosys, Magic, netgen and KLayout's Python module (`$PYTHON_EXE`) with the IHP SG13G2 kit under PDK_ROOT, and Python 3 with numpy, scipy, matplotlib and pytest, which `make python` installs from PyPI.

## Documents

doc/design_review.rst holds the review of the plan and of the first cut, each finding with the test or run that covers it. doc/design_notes.rst holds each design failure met so far with its cause and fix. doc/crossings.rst holds the runs at the crossing corners and the mismatch sweeps.
