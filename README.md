# Prolinea

Prolinea is a 24 GHz up-conversion mixer IP for automotive radar transmitters on IHP SG13G2. It moves a 2.4 GHz IF to 24 GHz with a 21.6 GHz LO and drives a 100 ohm differential load. The transconductance stage uses improved derivative superposition: a primary MOS pair in strong inversion and a secondary pair in moderate inversion, each with its own source-degeneration coil, sized so that their third-order transconductance cancels. An npn13G2 quad takes the LO, a 24 GHz LC tank centre-tapped to the supply loads it, and push-pull npn13G2 emitter followers drive the output: each follower's NMOS sink is driven from the opposite output through a small MIM capacitor, so it pulls harder on its own output's down-swing. A temperature-flat bias generator and small control logic serve the duty-cycled radar frames. The core, both pairs and the quad, is drawn in common centroid, and the whole signal path is drawn and signed off extracted. A quadrature variant, `prolinea_iq`, puts two cores on one tank and rejects the lower sideband (Quadrature variant below).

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

The figures below come from the clean-clone CI run of 2026-12-24 on commit 5fca6e9 (`bash .ci/run` with an empty HOME on 8 cores), from `signoff run signoff/prolinea.toml` over the five corners typical, slow_cold, fast_hot, slow_hot and fast_cold. The benches that simulate the whole circuit (upconv, compression, twotone, enable, powerdown, leakage, stability, and the model bench's whole-circuit run) and the ds_null bench use the extracted signal path: mixer_core, ef_buffer, lc_load, lo_input and if_input from their drawn layouts with capacitance extracted, and the bias generator and control logic from their schematics. The wires between blocks stay estimates in the top. The whole-circuit transients integrate trapezoidally at a relative tolerance of 1e-4, and the enable runs at 1e-3, each read against a reference run of their own (doc/design_notes.rst). The bias and startup benches simulate the bias generator and control logic alone, from their schematics. The model rows come from the Python model, fitted at each corner to block runs of the same CI run. signoff's table writes "met on the schematic" for every row of a configuration of kind models, but its report notes list only bias_gen, mixer_ctrl and the kit's cells as simulated from their SPICE netlists. Each row gives the worst value over the five corners, with where it falls, and the best for comparison.

An earlier clean-clone CI run, of commit 59b3672, ran with the output stage's rows of the project's own (op1db_hl_margin to oip3_port) lost to an edit and ended with one failure for that reason (doc/design_notes.rst). The run of 5fca6e9 judges every row, and its figures are the same to the last digit.

| Row | Limit | Source | Worst | Where | Best |
|---|---|---|---|---|---|
| Upconversion, -20 dBm IF, whole circuit | at least 0 dB | extracted | +10.17 dB | typical, hl=1 | |
| Conversion gain, high-linearity | at least 0 dB | extracted | +4.83 dB | slow_hot | +11.22 dB |
| Conversion gain, low-power | at least -3 dB | extracted | +0.22 dB | slow_hot | +7.04 dB |
| Output P1dB, high-linearity | at least -6 dBm | extracted | -3.83 dBm | slow_hot | +0.26 dBm |
| Quad Vce at the 1 dB point | at most 1.6 V | extracted | 1.494 V | fast_cold | 1.267 V |
| OIP3, two tones 10 MHz apart, high-linearity (stretch) | at least +8 dBm | model | +6.42 dBm, missed | slow_hot | +9.70 dBm |
| Supply power, high-linearity | at most 30 mW | extracted | 26.49 mW | typical | |
| Supply power, low-power | at most 15 mW | extracted | 13.33 mW | typical | |
| Enable edge to RF within 1 dB | at most 100 ns | extracted | 38.3 ns | slow_hot, hl=0 | 15.8 ns |
| Power-down supply current | at most 10 uA | extracted | 4.21 uA | fast_hot | |
| LO leakage at the RF port, 10 mismatch samples | at most -20 dBm | extracted | -29.0 dBm | typical, hl=1, sample 2 | -54.4 dBm |
| Least tank-node conductance, 1 to 100 GHz | at least 0 mS | extracted | 0.723 mS | fast_cold, hl=0 | 2.19 mS |
| Bias start-up, supply rising in 100 ns, and en edge | at most 100 ns | schematic | 78.1 ns | slow_cold | 49.9 ns |
| Model against transistors, conversion gain | within 1 dB | model and extracted | 0.29 dB | fast_cold, hl=0 | 0.07 dB |
| Control logic bench, RTL and gates | 0 failures | RTL and synthesised gates | 0 | | |
| Control logic routed | 0 violations | routed layout | 0 | | |
| Control logic slack, 1p35V and 1p65V, 5 % derate | at least 0 ns | routed layout with parasitics | +2.14 ns | fast corner, hold | |
| Null ratio, gm3 of both pairs against the primary's (own row, hl 0 and 1) | at most 0.3 | extracted | 0.264 | slow_hot, hl=1 | 0.002 |
| Null ratio, 5 mismatch samples at slow_hot (own row) | at most 0.3 | extracted | 0.370, missed | hl=1, sample 1 | 0.013 |
| Model conversion gain, high-linearity (own row) | at least 0 dB | model | +4.91 dB | slow_hot | +11.43 dB |
| OP1dB, high-linearity, 5 mismatch samples (own row) | at least -6 dBm | extracted | -3.16 dBm | slow_cold, sample 3 | -2.15 dBm |
| Quad Vce at the 1 dB point, +3 dBm LO into 120 ohm (own row, window edge) | at most 1.6 V | extracted | 1.498 V | fast_cold, hl=1 | 1.213 V |
| OP1dB, +3 dBm LO, 5 mismatch samples (own row, window edge) | at least -6 dBm | extracted | -4.30 dBm | slow_hot, sample 3 | -3.90 dBm |
| OP1dB, high-linearity, with 3 dB of margin (own row) | at least -3 dBm | extracted | -3.83 dBm, missed | slow_hot | +0.26 dBm |
| Conversion gain with 3 dB of margin (own rows) | at least +3 and 0 dB | extracted | +4.83 and +0.22 dB | slow_hot | |
| Supply power with 10 % of margin (own rows) | at most 27 and 13.5 mW | extracted | 26.49 and 13.33 mW | typical | |
| Tank's peak, quad switched (own rows) | 24 +/- 0.3 GHz at typical, 24 +/- 0.8 GHz at every corner | extracted | 24.28 GHz at typical, 25.37 GHz missed | fast_cold, hl=1 | 24.14 GHz |
| OIP3 at the port, tones at 2.4 and 2.5 GHz, -20 dBm each (own row) | at least +8 dBm | extracted | +6.02 dBm, missed | slow_hot | +7.75 dBm at typical |
| Secondary pair current within the null's window (own rows, each corner and range) | from the window | extracted | 7.12 uA against at least 7.0 uA | slow_hot, hl=1 | |
| Primary replica current (own rows, hl=1 and hl=0) | 0.85 to 1.2 of typical | schematic | 153.6 and 123.3 uA | slow_hot | |
| Secondary gate reference sink current (own rows) | 0.85 to 1.2 of typical | schematic | 538.6 and 548.6 uA, missed | fast_hot | |
| Secondary gate reference sink current at the corner's temperature (own rows) | 0.85 to 1.2 of typical process at -40 and 105 C | schematic | 353.4 and 356.0 uA | slow_cold | |
| Follower-sink diode current (own rows) | 0.85 to 1.2 of typical | schematic | 465.6 and 117.9 uA | fast_cold and slow_hot | |

All sixteen binding locked rows are met at every corner: the twelve transistor rows, the model's agreement and the three logic rows. The stretch row oip3_hl is printed and missed at slow_hot (+6.42 dBm) and met at the other four corners. `signoff run signoff/prolinea.toml` ends SIGNOFF OPEN: every row that misses stands in signoff/pending with its best figure and the attempts made. Its faults check catches all five planted faults: the logic fault ctrl_hl_ungated (52 failures in ctrl_bench), the tank fault tank_capacitor_doubled, drawn and netlisted, once on the transistors (conversion gain -2.10 dB at slow_hot) and once on the model (model gain -2.02 dB at slow_hot), the MOS reference fault mos_reference_density (null ratio 0.973 at fast_cold) and the eight-emitter QV2 of secondary_reference_density, whose secondary pair current at slow_hot in high-linearity falls to 4.4 uA, under the 7.0 uA at which the null is lost there. The same run's `signoff run` of mixer_core.toml, ef_buffer.toml, lc_load.toml, lo_input.toml and if_input.toml each end SIGNOFF PASS: every drawn block is clean in the kit's DRC deck, matches its schematic in LVS and meets its own rows extracted at every corner. `signoff run signoff/crossings.toml` ends SIGNOFF OPEN, only for its pending row at ff, 1.43 V, 105 C, wcs (0.301 in high-linearity).

The output stage moved most rows against the release before (commit 8cb19bb, class-A followers with 6 mA sinks and the tank tuned low). The push-pull followers and the centred tank raised the gain at slow_hot from +1.65 to +4.83 dB in high-linearity and from -1.24 to +0.22 dB in low-power, and the OP1dB there from -4.88 to -3.83 dBm, while the supply power fell from 28.55 to 26.49 mW and from 14.85 to 13.33 mW. The followers' gain from tank to port rose from 0.67 to 0.81 V/V at typical, and at the port's 1 dB point the tank has compressed 0.39 dB at typical and 0.50 dB at slow_hot (compression bench records of the CI run), against 0.42 and 0.34 dB before, and the followers give the rest. Delta falls cold (0.028 V at fast_cold, 0.101 V at slow_hot), so the locked Vce row reads 1.494 V against 1.491 V with the tank centred, and the window's Vce 1.498 V against 1.595 V. The least tank conductance rose from 0.511 to 0.723 mS, the power-down current from 4.12 to 4.21 uA and the bias start-up's worst case from 64.6 ns at slow_hot to 78.1 ns at slow_cold. The LO leakage's worst sample fell from -25.7 to -29.0 dBm. The port's OIP3 at typical fell from +7.92 to +7.75 dBm, because the cross drive raises the tank's Q.

The mixer is specified inside an operating window: LO from -3 to +3 dBm, a differential load from 100 to 120 ohm and at most -10 dBm of IF drive. Its edges are the rows quad_vce_window and op1db_mismatch_lo_high above (doc/datasheet.rst). doc/datasheet.rst gives every figure with its source, gain against temperature, the model's figures at each corner, the compression curves of both ranges with the tank's share, and what the derivative-superposition stage buys at the port.

![Output spectrum at the typical corner, extracted signal path, from make upconv](doc/img/upconv_spectrum.png)

![gm1, gm2 and gm3 of the pairs against the gate step at three corners, high-linearity, extracted core, from make ds-null-plot](doc/img/ds_null.png)

![Output power, and the port's and the tank's compression, against IF power, typical and slow_hot, both ranges, extracted signal path, from make compression-plot](doc/img/compression.png)

![Conversion gain against temperature, typical process, both ranges, extracted signal path, from make gain-temp-plot](doc/img/gain_temp.png)

![mixer_core layout, from make layout](doc/img/mixer_core_layout.png)

The core is 45.6 by 35.7 um. The primary and secondary pairs are rows of single-finger units interdigitated in common centroid with dummies at both ends, and the quad is two by two with the outp devices Q1 and Q4 on one diagonal. Its LO and collector wiring is point-symmetric about the quad's centre, so each collector net couples to both LO nets alike (0.261 fF to outp and 0.316 fF to outn from each, `signoff extract`).

The derivative-superposition null holds in both ranges at the five corners and at the slow cold and fast cold crossings, from 1.43 to 1.58 V. The secondary gate is an npn13G2 Vbe less an I·R drop of which two thirds is PTAT, from a PTAT core of its own, pulled about half way toward a low-density NMOS diode so that it follows the MOS corner, and fed from the supply through RV2V so that it follows the primary pair's Vds (doc/design_notes.rst). The larger PTAT share lowers the gate hot, so the null now holds at ff, 1.50 and 1.58 V, 105 C, wcs, and misses by 0.001 at 1.43 V (0.301). One of five mismatch samples at slow_hot reads 0.370, and the supply table has two misses at slow MOS, 105 C, bcs (doc/crossings.rst). Their cause is the MOS corner hot: slow MOS wants the gate about 55 mV above fast MOS, and the gate follows the MOS corner by only 4 mV there.

## Drawn blocks

Every block of the signal path but the bias generator and the control logic is drawn, each by its own Magic script in layout/, and `make layout` builds every GDS and picture. Each drawn block has its own configuration of kind analog (signoff/BLOCK.toml) that takes it through the kit's DRC, LVS against its schematic, capacitance extraction and its own rows on the extracted block at the five corners. The centroid check covers the core's pairs and quad and the buffer's sink row, and each has a planted layout fault that the check catches. signoff/prolinea.toml simulates all five drawn blocks extracted, and lists only bias_gen, mixer_ctrl and the kit's cells as simulated from their netlists. The wires between blocks (the LO and collector routes the tank is tuned with, the RF and bias lines) stay estimates in the top until a top-level layout exists.

| Block | Size | Matching | Row of its own configuration | Worst, extracted |
|---|---|---|---|---|
| mixer_core | 45.6 by 35.7 um | pairs interdigitated in common centroid with dummies, quad two by two | conversion gain, high-linearity, at least 0 dB (whole circuit) | +6.90 dB, slow_hot, the other blocks from their schematics |
| ef_buffer | 31.6 by 54.6 um | followers, dampers, cross capacitors and gate resistors mirror-symmetric; two rows of 4 um fingers, each sink quadrant a run of 12, the two sinks crossed by quadrant, a diode finger at the centre of each row, a dummy at each end of each row | each sink's current against 12 times its reference, read one sink at a time, 0.85 to 1.2 | 1.118, fast_hot |
| lc_load | 14.6 by 23.7 um | both resistors and both capacitors mirror-symmetric | resonance with the top's 0.45 nH half coils and the load that the extracted blocks present (67 fF and -2.9 kohm a side), 23.5 to 24.6 GHz | 23.77 and 24.38 GHz, slow_hot and fast_cold |
| lo_input | 72.1 by 60.6 um | mirror-symmetric about the axis | lop against lon at 21.6 GHz, at most 0.1 dB, and the base drive at 0 dBm LO, at least 0.3 V peak differential | 0.000 dB and 0.326 V, fast_hot |
| if_input | 56.6 by 144.6 um | mirror-symmetric, both halves of each gate pair alike | secondary against primary gate amplitude at 2.4 GHz, at most 0.1 dB | 0.026 dB, fast_hot |

The figures come from `signoff run` of each configuration in the clean-clone CI run of commit 59b3672 (extracted blocks).

![ef_buffer layout, from make layout](doc/img/ef_buffer_layout.png)

![lc_load layout, from make layout](doc/img/lc_load_layout.png)

![lo_input layout, from make layout](doc/img/lo_input_layout.png)

![if_input layout, from make layout](doc/img/if_input_layout.png)

CI passed (13 passed, 0 failed) in 40 min 43 s on 8 cores in the clean-clone run of commit c8084fc (`bash .ci/run` with an empty HOME, timed with `time`: 276.4 minutes of user CPU, 2.2 of system), over the 30 minutes that CI aims at (signoff/pending). `signoff run signoff/prolinea.toml` took 2395 s (spec 1969 s, faults 425 s), and `signoff run signoff/prolinea_iq.toml` took 1857 s beside it, with the block configurations (crossings.toml 132 s, mixer_core.toml 99 s, ef_buffer.toml 73 s, lo_quadrature.toml 67 s, lo_polyphase.toml 62 s, lc_load.toml 60 s, lo_input.toml 59 s, if_input.toml 57 s). Alone on 8 cores, the run of prolinea_iq.toml on commit e2052cc took 8 min 43 s and 63 CPU minutes, and the earlier clean-clone CI run of commit 59b3672, before the variant, took 20 min 53 s and 124 CPU minutes. The two large configurations each use every core, so beside each other they run 16 simulations on 8 cores, which costs CPU time as well as wall time. Every row that the runs of c8084fc and 59b3672 both judge gives the same figure to the last digit. In the run of 59b3672 the spec runs spent 105 minutes of one core by the file times of their run folders: compression 33, enable 28, the model bench 23 and upconv 7, and the longest single runs were the enable run at fast_cold in high-linearity and the power-down run at fast_hot, 261 s each. `make upconv` in a fresh clone of commit fa62a18 with an empty HOME and nothing built before it exits 0 in 70 s.

## Quadrature variant

`prolinea_iq` (spice/prolinea_iq.spice) is a single-sideband up-converter built from the same leaves. Two cores, I and Q, share one tank and the output stage, and their lower sidebands cancel while the upper ones add. `prolinea` and its signed-off rows are unchanged.

```
 ifi_p/n ──> if_input ──> mixer_core (I) ──┐
 ifq_p/n ──> if_input ──> mixer_core (Q) ──┴──> tank ──> ef_buffer ──> rf_p/n
                          collectors crossed    0.335 nH half coils
 lo_p/n ──> series coils ──> lo_quadrature ──> lo_polyphase ──> I and Q quad bases
            0.423 nH          RC-CR pair       one RC stage     (Q inverted)
 en, hl ──> mixer_ctrl ──> bias_gen ──> biases of both cores
```

| Pin | Direction | Description |
|---|---|---|
| ifi_p, ifi_n | in | IF I at 2.4 GHz, 100 ohm differential, DC blocked on chip |
| ifq_p, ifq_n | in | IF Q at 2.4 GHz, 100 ohm differential, lagging IF I by 90 degrees for the upper sideband |
| lo_p, lo_n, rf_p, rf_n, en, hl, vdd, vss | | as in `prolinea` |

The LO network is passive. lo_quadrature is an RC-CR pair of 200 ohm differential, whose Q output is exactly jwRC times its I output whatever their common load, and a 0.423 nH series coil a side matches its 100 - j100 ohm input to the port. The kit's rppd and cmim move the product RC about 15 % at the res and cap corners, which left 1.8 dB between the phases, so lo_polyphase, one RC polyphase stage, follows it and cuts that to 0.17 dB. Half coils from each output of both stages to lob resonate the loads and carry the quads' base bias. The variant needs ten coils besides the tank's and the degeneration coils, all lumped models with a quality factor of 12.

The figures below come from `signoff run signoff/prolinea_iq.toml` in the clean-clone CI run of commit c8084fc, the same to the last digit as a clean-clone run of that configuration alone on commit e2052cc: mixer_core, ef_buffer, lc_load, if_input, lo_quadrature and lo_polyphase extracted from their layouts, bias_gen and mixer_ctrl from their schematics. Each is the worst over the five corners, at 0 dBm LO, with both IF ports at -20 dBm in quadrature into 100 ohm. The gain is the upper sideband over one IF port's available power.

| Row | Limit | Worst | Where |
|---|---|---|---|
| iq_conversion_gain_hl | at least +3 dB | +9.57 dB | slow_hot |
| iq_conversion_gain_lp | at least 0 dB | +4.88 dB | slow_hot |
| iq_image_rejection | at least 30 dB | 45.4 dB | fast_cold, low-power |
| iq_image_rejection_mismatch, 10 samples | at least 25 dB | 42.7 dB | typical |
| iq_core_balance, each core alone | at most 0.2 dB | 0.050 dB | typical |
| iq_lo_drive_i and _q, in operation at 21.6 GHz | at least 0.35 V | 0.441 and 0.435 V | slow_hot |
| iq_lo_drive_band, small signal, 21.6 to 21.85 GHz | at least 0.35 V | 0.409 V | slow_hot |
| iq_lo_phase, 21.6 to 21.85 GHz | at most 1 degree | 0.018 degrees | slow_hot |
| iq_lo_return_loss | at least 10 dB | 21.1 dB | slow_hot |
| iq_op1db_hl | at least -6 dBm | -2.85 dBm | slow_hot |
| iq_quad_vce, at the 1 dB point | at most 1.6 V | 1.244 V | fast_cold |
| iq_quad_vce_window, +3 dBm LO into 120 ohm | at most 1.6 V | 1.304 V | fast_cold |
| iq_lo_leakage, 10 samples | at most -20 dBm | -30.7 dBm | typical |
| iq_power_hl and _lp, typical | at most 40 and 24 mW | 34.36 and 20.04 mW | typical |
| iq_enable_time, slow_hot only | at most 100 ns | 66.3 ns | low-power |
| iq_powerdown_current, fast_hot only | at most 10 uA | 6.02 uA | |
| iq_bias_startup, supply rising in 100 ns, and en edge, slow_hot only | at most 100 ns | 99.4 ns | low-power |
| iq_output_stability | at least 0 mS | 1.98 mS | fast_cold |
| iq_tank_peak | 23.2 to 24.8 GHz | 25.26 GHz, missed | fast_cold |

At typical in high-linearity the gain is +14.92 dB and the lower sideband 61.0 dB below the upper one (same CI run, extracted; `make iq-upconv` gives the same figures and plots the spectrum). The enable, power-down and start-up rows run at their governing corner only, each with its reason in signoff/parts/iq_control.toml, and `make iq-corners` runs them at all five outside CI (doc/datasheet.rst gives its figures). The start-up row holds by 0.6 ns: the least replica current charges four DC blocks on vb1. The tank's peak misses at fast_cold, as in `prolinea`, and stands in signoff/pending. A planted fault with the Q core's collectors wired straight is caught by iq_image_rejection (-51.3 dB).

| Block | Size | Row of its own configuration | Worst, extracted |
|---|---|---|---|
| lo_quadrature | 38.5 by 100.5 um, p and n mirror-symmetric, I and Q branches of equal length | phase of its outputs, at most 1 degree; drive at the bases behind the polyphase stage, at least 0.35 V; return loss, at least 10 dB | 0.050 degrees, 0.401 V, 20.5 dB |
| lo_polyphase | 60.5 by 71.4 um, four alike rows with shielded cross tracks | phase at most 1 degree and imbalance at most 0.3 dB at the bases, drive at least 0.35 V | 0.024 degrees, 0.165 dB, 0.414 V |

The block figures come from `signoff run signoff/lo_quadrature.toml` and `signoff run signoff/lo_polyphase.toml` in the same CI run. Both configurations run one bench of the whole LO network (benches/lo_network_block.sp), from the port's series coils to stand-ins of 20 fF and 2 kohm a side for the quad bases, with their own block extracted and the other from its schematic. The CI run used two copies of that bench, one for each configuration; the shared bench, which replaced them after that run, gives the same figures to the last digit (`signoff run` of each configuration on the tree that made the change).

![Spectrum of the quadrature top, from make iq-upconv](doc/img/iq_spectrum.png)

![lo_quadrature layout, from make layout](doc/img/lo_quadrature_layout.png)

![lo_polyphase layout, from make layout](doc/img/lo_polyphase_layout.png)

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
| `make ds-benefit` | Runs the twotone, upconv and compression benches at typical and slow_hot in high-linearity, on this tree and on a copy with the secondary gate bias tied to vss (a test patch), and writes the table of what the derivative-superposition stage buys at the port to build/ds_benefit/table.rst |
| `make crossings` | Runs each row's bench once at six crossing corners outside CI (`SCHEMATIC=1` for the core's schematic) |
| `make mismatch` | Runs the leakage bench over 100 samples at typical and the compression bench over 20 at slow_cold |
| `make iq-upconv` | Runs the quadrature top's upconversion at the typical corner in both ranges and writes its spectrum to doc/img/iq_spectrum.png |
| `make iq-corners` | Runs the quadrature top's enable, power-down and start-up benches at all five corners outside CI, into build/iq_corners |

## Tools

The project needs `signoff`, its sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the list in signoff/pending, which CI prints. It also uses ngspice, xschem, Yosys, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, Magic, netgen and KLayout's Python module (`$PYTHON_EXE`) with the IHP SG13G2 kit under PDK_ROOT, and Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, which `make python` installs from PyPI.

## Documents

doc/datasheet.rst is the datasheet, with every figure's source and run. doc/design_review.rst holds the review of the plan and of the first cut, each finding with the test or run that covers it. doc/design_notes.rst holds each design failure met so far with its cause and fix. doc/crossings.rst holds the runs at the crossing corners and the mismatch sweeps.
