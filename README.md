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

RESULTS

## Commands

Run the main job, the upconv bench at the typical corner. It prints the conversion gain and supply power in both ranges and writes the output spectrum to build/upconv_spectrum.png:

    make upconv

Pass the tests (the measurement code's known-answer tests, then `signoff run` whole on every configuration in signoff/):

    bash .ci/run

`make netlist` builds the leaf netlists from the xschem schematics and synthesises the control logic, `make python` sets up the Python environment in build/venv, and `make ds-null-plot` redraws doc/img/ds_null.png from the ds_null bench at the three corners.

## Tools

The project needs `signoff`, its sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the list in signoff/pending, which CI prints. It also uses ngspice, xschem and Yosys with the IHP SG13G2 kit under PDK_ROOT, and Python 3 with numpy, scipy, matplotlib and pytest, which `make python` installs from PyPI.

## Documents

doc/design_review.rst holds the review of the plan, each finding with the test or run that covers it. doc/design_notes.rst holds each design failure met so far with its cause and fix.
