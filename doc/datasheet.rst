Prolinea datasheet
==================

Prolinea is a 24 GHz up-conversion mixer for the transmit path of an automotive
radar on IHP SG13G2. It moves a 2.4 GHz IF to 24 GHz with a 21.6 GHz LO and drives
a 100 ohm differential load. Its transconductance stage uses improved derivative
superposition, so you get a high output compression point from one 1.5 V supply.
You select the range with ``hl`` and power the mixer down with ``en`` between radar
frames.

::

   if_p/n ──> if_input ──> mixer_core ─────────────> tank ──> ef_buffer ──> rf_p/n
              100 ohm,     primary pair   ┐  npn13G2  0.45 nH   push-pull    100 ohm diff
              DC blocks    secondary pair ├─> quad    half      npn13G2
                           (own Ls1, Ls2) ┘    ^      coils     followers
   lo_p/n ──> lo_input ────────────────────────┘
   en, hl ──> mixer_ctrl ──> bias_gen ──> gate, LO-base and follower biases

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.43 to 1.58 V, ground
   * - if_p, if_n
     - in
     - IF at 2.4 GHz, 100 ohm differential termination, DC blocked on chip
   * - lo_p, lo_n
     - in
     - LO at 21.6 GHz, 0 dBm nominal, 100 ohm differential termination, DC blocked
       on chip
   * - rf_p, rf_n
     - out
     - RF at 24 GHz into 100 ohm differential. The outputs sit near vdd - Vbe, so
       the load must be differential or AC coupled
   * - en
     - in
     - CMOS. High enables the mixer, low powers it down. Left open, it is pulled low
   * - hl
     - in
     - CMOS. High selects the high-linearity range, low the low-power range. Left
       open, it is pulled low. It acts only while en is high

Operating modes
---------------

====  ====  ================  ==============================================
en    hl    Mode              What runs
====  ====  ================  ==============================================
1     1     High-linearity    Pairs 2.5 mA a side, follower sinks 5.3 mA each
1     0     Low-power         Pairs 2.0 mA a side, follower sinks 1.5 mA each
0     x     Power-down        Reference stopped, gate biases at vss, LO-base
                              and follower sinks open
====  ====  ================  ==============================================

In power-down the IF and LO terminations stay in place, so the ports still present
100 ohm. The follower sinks are open, so the RF pins carry no bias current. An
undriven ``en`` or ``hl`` is pulled low, and the control logic gives every bias
switch a known state for ``hl`` at 0, 1, x or z while ``en`` is low.

Operating conditions
--------------------

The performance table holds at 0 dBm LO into 100 ohm. The window's edges are held by
rows of their own at the corner where each is worst, and the table after the next
paragraph gives their figures with the gain at the lowest LO level.

=========================  ==================================================
Condition                  Range
=========================  ==================================================
Supply                     1.43 to 1.58 V
Temperature                -40 to 105 C
IF                         2.4 GHz, 100 ohm differential source, at most
                           -10 dBm available
LO                         21.6 GHz, -3 to +3 dBm (0 dBm nominal), 100 ohm
                           differential source
Load                       100 to 120 ohm differential
=========================  ==================================================

The figures of the rows come from the CI run, and those of the lowest LO level from
runs of the compression bench at slow_hot on the same tree. The window is set by the quad's breakdown and by its saturation. In the kit's model
the quad's base current reverses at 1.606 to 1.614 V at the fast corners, so the
quad's collector-emitter voltage must stay at most 1.6 V at the 1 dB point. It is
largest fast and cold, with the highest LO level, load and IF drive. At the other
edge, the OP1dB is least slow and hot with the lowest load and the highest LO level,
where the quad saturates on the LO peaks. Do not drive the IF harder than -10 dBm
available: at fast_cold the quad reaches 1.65 V at -8 dBm. The row reads the worse of
the two sweep steps around the 1 dB point, which at fast_cold lies at -11.7 dBm in,
so the -10 dBm step (1.594 V) sets the figure.

=================================  ============  =========  ==========  =========================
Edge                               Corner        Figure     Limit       Run
=================================  ============  =========  ==========  =========================
+3 dBm LO into 120 ohm, hl=1       fast_cold     1.595 V    1.6 V       quad_vce_window
+3 dBm LO into 120 ohm, hl=0       fast_cold     1.502 V    1.6 V       quad_vce_window
+3 dBm LO, 100 ohm, 5 samples      slow_hot      -5.94 dBm  -6 dBm      op1db_mismatch_lo_high
-3 dBm LO, 100 ohm, hl=1           slow_hot      -4.44 dBm  -6 dBm      compression bench
-3 dBm LO, gain at -24 dBm, hl=1   slow_hot      +0.74 dB   0 dB        compression bench
-3 dBm LO, gain at -24 dBm, hl=0   slow_hot      -1.80 dB   -3 dB       compression bench
=================================  ============  =========  ==========  =========================

Performance
-----------

Every figure below is the worst over the five corners of the sign-off (typical, and
slow_cold, fast_hot, slow_hot and fast_cold as in the table of corners), with the
corner where it falls. Each comes from the clean-clone CI run of 2026-12-23 on commit
8cb19bb, from ``signoff run signoff/prolinea.toml``. The source column says what was
simulated. The whole-circuit benches integrate trapezoidally at a relative tolerance
of 1e-4 (the enable runs at 1e-3, read against a reference run of their own).
"Extracted" means the drawn signal path from its layouts (mixer_core, ef_buffer,
lc_load, lo_input and if_input, with capacitance extracted) and the bias generator
and control logic from their schematics. "Model" means the Python model, fitted at
each corner to block runs of the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 18 18

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
   * - Conversion gain, -20 dBm IF, high-linearity
     - at least 0 dB
     - +1.65 dB
     - slow_hot
     - extracted
   * - Conversion gain, -20 dBm IF, low-power
     - at least -3 dB
     - -1.24 dB
     - slow_hot
     - extracted
   * - Output P1dB, high-linearity
     - at least -6 dBm
     - -4.88 dBm
     - slow_hot
     - extracted
   * - Output P1dB, 5 mismatch samples, high-linearity
     - at least -6 dBm
     - -3.93 dBm
     - slow_cold
     - extracted
   * - Quad Vce at the 1 dB point
     - at most 1.6 V
     - 1.491 V
     - fast_cold
     - extracted
   * - OIP3, two tones 10 MHz apart, high-linearity (stretch)
     - at least +8 dBm
     - +6.02 dBm, missed
     - slow_hot
     - model
   * - Supply power, high-linearity
     - at most 30 mW
     - 28.55 mW
     - typical
     - extracted
   * - Supply power, low-power
     - at most 15 mW
     - 14.85 mW
     - typical
     - extracted
   * - Enable edge to RF within 1 dB
     - at most 100 ns
     - 38.8 ns
     - slow_hot, low-power
     - extracted
   * - Power-down supply current
     - at most 10 uA
     - 4.12 uA
     - fast_hot
     - extracted
   * - LO leakage at the RF port, 0 dBm LO, 10 mismatch samples
     - at most -20 dBm
     - -25.7 dBm
     - typical
     - extracted
   * - Least real admittance at the tank nodes, 1 to 100 GHz
     - at least 0 mS
     - 0.511 mS
     - fast_cold, low-power
     - extracted
   * - Bias start-up, supply ramp and en edge
     - at most 100 ns
     - 64.6 ns
     - slow_hot
     - schematic
   * - Model against transistors, conversion gain
     - within 1 dB
     - 0.45 dB
     - slow_hot, low-power
     - model and extracted
   * - Control logic bench and unknown-input test
     - 0 failures
     - 0
     -
     - RTL and gates
   * - Control logic routed, 1p35V and 1p65V, 5 % derate
     - 0 violations, slack at least 0
     - 0, +2.14 ns
     - fast, hold
     - routed layout

The gain, OP1dB and Vce rows hold in the high-linearity range at every corner, the
gain, enable, leakage and conductance rows in both ranges. Supply power is set at the
typical corner and power-down current at fast_hot. At the typical corner in the
high-linearity range the gain is +7.29 dB, the lower sideband is 8.1 dB below the
upper one at the output, and the OP1dB is -2.5 dBm. The low-power range has no
compression row, and its OP1dB is -8.5 dBm at typical and -11.4 dBm at slow_hot
(compression bench, extracted signal path, ``make compression-plot``).

Corners
-------

==========  ===  ======  ===========  =============
Corner      MOS  vdd     Temperature  res, cap, hbt
==========  ===  ======  ===========  =============
typical     tt   1.50 V  27 C         typ
slow_cold   ss   1.43 V  -40 C        wcs
fast_hot    ff   1.58 V  105 C        bcs
slow_hot    ss   1.43 V  105 C        wcs
fast_cold   ff   1.58 V  -40 C        bcs
==========  ===  ======  ===========  =============

Compression and spectrum
------------------------

.. image:: img/compression.png

Output power and conversion gain against the available IF power, at typical and at
slow_hot, the corner of least gain, in both ranges (compression bench, extracted
signal path, ``make compression-plot`` on the tree of the CI run).
A circle marks each 1 dB point. The sweep jumps from its reference step at -24 dBm
to -16 dBm. The low-power range has no compression row, and its OP1dB is -8.5 dBm
at typical and -11.4 dBm at slow_hot.

.. image:: img/upconv_spectrum.png

Output spectrum for a -20 dBm IF tone at the typical corner in the high-linearity
range (upconv bench, extracted signal path, ``make upconv`` on the tree of the CI
run). The upper sideband is at -12.7 dBm, the lower sideband at -20.8 dBm and the LO
at -49.3 dBm.

Gain against temperature
------------------------

.. image:: img/gain_temp.png

Conversion gain for a -20 dBm IF tone at the typical process and 1.5 V from -40 to
105 C in both ranges (upconv bench, extracted signal path, ``make gain-temp-plot``
on the tree of the CI run). The bias currents are flat with temperature, so the gain
follows the pairs' mobility and falls about 0.03 dB/K.

===========  ================  ==========  ==============  ==============
Temperature  High-linearity    Low-power   Power, hl=1     Power, hl=0
===========  ================  ==========  ==============  ==============
-40 C        +9.12 dB          +4.89 dB    28.16 mW        14.59 mW
0 C          +8.07 dB          +4.20 dB    28.40 mW        14.75 mW
27 C         +7.29 dB          +3.66 dB    28.55 mW        14.85 mW
65 C         +6.10 dB          +2.82 dB    28.75 mW        15.00 mW
105 C        +4.74 dB          +1.82 dB    28.96 mW        15.15 mW
===========  ================  ==========  ==============  ==============

If your transmit chain needs a flat output power, plan a gain trim or power control
of about 4 dB over temperature. The supply power rises with heat. The specification
sets it at 27 C, and at 105 C the low-power range draws 15.15 mW.

Wiring resistance
-----------------

The extracted core carries the wiring's capacitance, not its resistance. An
extraction of resistance as well, with 861 resistors in the core, gave +0.95 dB of
high-linearity gain at slow_hot against +1.31 dB from capacitance alone (the design
review of the release candidate, ``parasitics = "rc"`` in the core's configuration).
Take the worst-corner gain as about 0.4 dB lower than the table gives, as an
estimate of the wiring's resistance. The figure was not run again on this tree, nor
with trapezoidal integration, and it covers the core's wiring only, not that of the
other drawn blocks.

Derivative-superposition null
-----------------------------

.. image:: img/ds_null.png

The first, second and third derivatives of the pairs' drain current against a step
of both gate voltages from their bias, at -40, 27 and 105 C (ds_null bench,
slow_cold, typical and fast_hot, high-linearity, extracted core,
``make ds-null-plot``). The secondary pair's gm3 cancels the primary's at the bias
point. The project holds gm3 of both pairs together to at most 0.3 of the primary's
alone at every corner in both ranges, and at the slow cold and fast cold crossings
of process and temperature from 1.43 to 1.58 V. It misses at fast MOS, 105 C and wcs
passives (Open items).

Model
-----

The Python model (prolinea/model.py) is for system budgets. It carries the
conversion gain, AM-AM compression, third-order products for two IF tones 10 MHz
apart, LO feedthrough and output noise. Its parameters come from block runs at the
same corner: a two-tone run and a power sweep of the transconductance stage at the
IF, the collector current into held collectors with the LO on, the tank, followers
and core output as a two-port from an AC sweep (written as Touchstone), the output
stage driven by both sidebands with the LO on, and .noise on the transconductance
stage. The model bench (``make model``) also runs the whole circuit once for a
-20 dBm IF tone and prints the gain error against it.

The model's figures at each corner follow, for a -20 dBm IF tone, in the
high-linearity range and then the low-power range (model bench, the same CI run).
The whole-circuit gain is the model bench's own run with the extracted signal path. The
noise at RF and the noise figure (NF) are estimates.

==========  ===========  ===================  =====  ======  ======  ===========  ====
Corner      Gain, model  Gain, whole circuit  Error  OIP3    OP1dB   Noise at RF  NF
            dB           dB                   dB     dBm     dBm     dBm/Hz       dB
==========  ===========  ===================  =====  ======  ======  ===========  ====
typical     +7.32        +7.29                0.03   +7.77   -2.8    -155.1       11.5
slow_cold   +6.54        +6.37                0.17   +6.79   -3.8    -157.2       10.3
fast_hot    +7.23        +7.30                0.07   +8.56   -2.0    -153.6       13.2
slow_hot    +1.80        +1.65                0.15   +6.02   -4.6    -157.9       14.3
fast_cold   +10.79       +10.79               0.00   +9.15   -1.4    -154.0       9.2
==========  ===========  ===================  =====  ======  ======  ===========  ====

==========  ===========  ===================  =====  ======  ======  ===========  ====
Corner      Gain, model  Gain, whole circuit  Error  OIP3    OP1dB   Noise at RF  NF
            dB           dB                   dB     dBm     dBm     dBm/Hz       dB
==========  ===========  ===================  =====  ======  ======  ===========  ====
typical     +3.88        +3.66                0.22   +2.13   -8.4    -158.3       11.8
slow_cold   +2.57        +2.34                0.23   +0.91   -9.6    -160.9       10.5
fast_hot    +4.42        +4.22                0.20   +3.11   -7.5    -156.1       13.4
slow_hot    -0.79        -1.24                0.45   -0.30   -10.9   -160.3       14.5
fast_cold   +6.67        +6.48                0.19   +3.49   -7.1    -157.9       9.4
==========  ===========  ===================  =====  ======  ======  ===========  ====

The model's LO feedthrough of the balanced circuit is -47.4 dBm at worst
(slow_cold, high-linearity).

The OIP3 takes the third-order products of the drain current from the two-tone run
and those of the followers from their compression, added in phase. The quad's own
distortion is left out. The noise figures are estimates. They come from .noise on
the transconductance stage at the IF, carried to RF as the signal is, and leave out
the noise of the quad, tank and followers and the noise folded from the LO's
harmonics, so the true output noise is higher. The LO feedthrough is that of the
balanced circuit. With mismatch the LO leakage bench gives the figure to use.

Layout
------

.. image:: img/mixer_core_layout.png

mixer_core is 45.6 by 35.7 um. The primary and secondary pairs are rows of
single-finger units interdigitated in common centroid with dummies at both ends,
and the quad is two by two in common centroid. Its LO and collector wiring is
point-symmetric about the quad's centre, so each collector net couples to both LO
nets alike. The core is clean in the kit's DRC deck and matches its schematic in
LVS (``signoff run signoff/mixer_core.toml`` in the same CI run).

The follower buffer, the tank's resistors and capacitor and both input networks are
drawn too, each clean in the kit's DRC deck, matched in LVS and held by one row of
its own on the extracted block (signoff/ef_buffer.toml, lc_load.toml, lo_input.toml
and if_input.toml in the same CI run). The coils are lumped models with a quality
factor of 12, and the bias generator and control logic are not drawn.

========== ================  =================================================
Block      Size              Matching
========== ================  =================================================
ef_buffer  31.6 by 39.6 um   followers and dampers mirror-symmetric; two rows of
                             4 um fingers, each sink quadrant a run of 15, the
                             sinks crossed by quadrant, a diode finger at the
                             centre of each row, a dummy at each end of each row
lc_load    14.6 by 18.5 um   resistors mirror-symmetric, capacitor on the axis
lo_input   72.1 by 60.6 um   mirror-symmetric, lop and lon alike
if_input   56.6 by 144.6 um  mirror-symmetric, both halves of each gate pair
                             alike
========== ================  =================================================

The performance table simulates all five blocks extracted. Their wiring tunes the
tank lower than the schematics did, so the tank's cross capacitor is 2.5 fF smaller
(3.25 um square) and its damping resistors are 1.2 kohm, and the LO-base offset
(delta) comes from one rsil strip, 0.057 V at fast_cold and 0.121 V at slow_hot, to
keep the quad out of saturation on +3 dBm LO peaks behind the extracted buffer. The
buffer's sinks are drawn in 4 um fingers, each sink quadrant a run of 15, so the
extracted buffer has 68 transistors and rf_p and rf_n carry 5.3 fF of wiring each
and 0.52 fF between them. The wires between blocks (the LO and collector routes, the
RF and bias lines) stay estimates in the top until a top-level layout exists.

.. image:: img/ef_buffer_layout.png

.. image:: img/lc_load_layout.png

.. image:: img/lo_input_layout.png

.. image:: img/if_input_layout.png

Open items
----------

These items are not met or not built, and stand in signoff/pending or are stated
here plainly.

- The null misses at fast MOS, 105 C and wcs passives: 0.431 and 0.367 at 1.43 V
  in the two ranges and 0.366 and 0.303 at 1.50 V (signoff/crossings.toml in the
  same CI run). The 20 mV more delta at slow_hot that holds the OP1dB with +3 dBm LO
  behind the extracted buffer raised them from 0.384, 0.309 and 0.316, and at 1.58 V
  the high-linearity figure from 0.251 to 0.301 (``make ds-null-supply``,
  doc/crossings.rst). There the secondary pair's gm3 cannot reach the primary's at
  any gate bias, and a larger secondary pair needs the core redrawn. The project's
  null row holds at the five corners and at the slow cold and fast cold crossings.
- The gain at slow_hot with the wiring's resistance extracted is an estimate, about
  0.4 dB below the table (Wiring resistance above).
- The stretch row oip3_hl is missed at slow_hot (+6.02 dBm), slow_cold
  (+6.79 dBm) and typical (+7.77 dBm) and met at the other two corners. It gates nothing.
- The noise figures are estimates from the transconductance stage alone.
- The low-power range has no compression row.
- The worst LO leakage sample of ten is 5.7 dB inside the limit. A 100-sample
  sweep (``make mismatch``) was last run before the secondary gate was pulled
  toward a MOS diode, and its worst sample was then 3.7 dB inside.
- The crossing tables in doc/crossings.rst were run before the secondary gate
  changes, and the supply table before the signal path was extracted. Only the rows
  kept in signoff/crossings.toml were run on this tree.