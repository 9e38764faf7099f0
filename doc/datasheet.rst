Prolinea datasheet
==================

Prolinea is a 24 GHz up-conversion mixer for the transmit path of an automotive
radar on IHP SG13G2. It moves a 2.4 GHz IF to 24 GHz with a 21.6 GHz LO and drives
a 100 ohm differential load from one 1.5 V supply. Its transconductance stage uses
improved derivative superposition, and push-pull emitter followers drive the port.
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
runs of the compression bench at slow_hot on a clone of commit 59b3672, whose
circuit is the same (``signoff sim``, extracted signal path). The window is set by the quad's breakdown and by its saturation. In the kit's model
the quad's base current reverses at 1.606 to 1.614 V at the fast corners, so the
quad's collector-emitter voltage must stay at most 1.6 V at the 1 dB point. It is
largest fast and cold, with the highest LO level, load and IF drive. At the other
edge, the OP1dB is least slow and hot with the lowest load and the highest LO level,
where the quad saturates on the LO peaks. Do not drive the IF harder than -10 dBm
available: at fast_cold with +3 dBm LO into 120 ohm the quad reaches 1.591 V at
-8 dBm, 9 mV from the limit. The row reads the worse of the two sweep steps around
the 1 dB point, which there lies at -11.2 dBm in, so the -10 dBm step (1.498 V) sets
the figure.

=================================  ============  =========  ==========  =========================
Edge                               Corner        Figure     Limit       Run
=================================  ============  =========  ==========  =========================
+3 dBm LO into 120 ohm, hl=1       fast_cold     1.498 V    1.6 V       quad_vce_window
+3 dBm LO into 120 ohm, hl=0       fast_cold     1.213 V    1.6 V       quad_vce_window
+3 dBm LO, 100 ohm, 5 samples      slow_hot      -4.30 dBm  -6 dBm      op1db_mismatch_lo_high
-3 dBm LO, 100 ohm, hl=1           slow_hot      -3.92 dBm  -6 dBm      compression bench
-3 dBm LO, gain at -24 dBm, hl=1   slow_hot      +3.74 dB   0 dB        compression bench
-3 dBm LO, gain at -24 dBm, hl=0   slow_hot      -0.74 dB   -3 dB       compression bench
=================================  ============  =========  ==========  =========================

Performance
-----------

Every figure below is the worst over the five corners of the sign-off (typical, and
slow_cold, fast_hot, slow_hot and fast_cold as in the table of corners), with the
corner where it falls. Each comes from the clean-clone CI run of 2026-12-24 on commit
5fca6e9, from ``signoff run signoff/prolinea.toml``. The source column says what was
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
     - +4.83 dB
     - slow_hot
     - extracted
   * - Conversion gain, -20 dBm IF, low-power
     - at least -3 dB
     - +0.22 dB
     - slow_hot
     - extracted
   * - Output P1dB, high-linearity
     - at least -6 dBm
     - -3.83 dBm
     - slow_hot
     - extracted
   * - Output P1dB, 5 mismatch samples, high-linearity
     - at least -6 dBm
     - -3.16 dBm
     - slow_cold
     - extracted
   * - Quad Vce at the 1 dB point
     - at most 1.6 V
     - 1.494 V
     - fast_cold
     - extracted
   * - OIP3, two tones 10 MHz apart, high-linearity (stretch)
     - at least +8 dBm
     - +6.42 dBm, missed
     - slow_hot
     - model
   * - OIP3 at the port, tones at 2.4 and 2.5 GHz, -20 dBm each, high-linearity
       (the project's own row)
     - at least +8 dBm
     - +6.02 dBm, missed
     - slow_hot (+7.75 dBm at typical)
     - extracted
   * - Supply power, high-linearity
     - at most 30 mW
     - 26.49 mW
     - typical
     - extracted
   * - Supply power, low-power
     - at most 15 mW
     - 13.33 mW
     - typical
     - extracted
   * - Enable edge to RF within 1 dB
     - at most 100 ns
     - 38.3 ns
     - slow_hot, low-power
     - extracted
   * - Power-down supply current
     - at most 10 uA
     - 4.21 uA
     - fast_hot
     - extracted
   * - LO leakage at the RF port, 0 dBm LO, 10 mismatch samples
     - at most -20 dBm
     - -29.0 dBm
     - typical
     - extracted
   * - Least real admittance at the tank nodes, 1 to 100 GHz
     - at least 0 mS
     - 0.723 mS
     - fast_cold, low-power
     - extracted
   * - Bias start-up, supply rising in 100 ns, and en edge
     - at most 100 ns
     - 78.1 ns
     - slow_cold
     - schematic
   * - Model against transistors, conversion gain
     - within 1 dB
     - 0.29 dB
     - fast_cold, low-power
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
high-linearity range the gain is +10.17 dB, the lower sideband is 10.2 dB below the
upper one at the output, and the OP1dB is -1.55 dBm. The low-power range has no
compression row, and its OP1dB is -12.50 dBm at typical and -13.98 dBm at slow_hot
(compression bench, extracted signal path, ``make compression-plot``).
The start-up figures hold for a supply that rises from 0 V in 100 ns, as the
start-up benches ramp it (from 10 mV, where the simulator finds an operating point).
A supply that rises in about 1 ns keeps the secondary gate's PTAT core from its
start-up kick, and at slow_cold the bias then takes longer than 100 ns to settle
(263 ns in low-power, from a transient of the whole top with the signal path
extracted and the bias generator and control logic from their netlists, run outside
the project's benches and not repeated for this datasheet).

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

Output stage
------------

The tank is two 0.45 nH half coils from the collectors to vdd, tuned by a 4.0 um MIM
capacitor from each collector to vss and damped by 1.2 kohm from each collector to
vdd. Tuning each node to ground, not across the tank, lets the common mode at twice
the LO frequency, which the quad puts on both collectors alike, see the tuning
capacitance too. The followers are npn13G2 emitter followers with NMOS sinks driven
in push-pull: each sink's gate is fed from the opposite output through a 100 fF MIM
capacitor and biased from the sink reference through 80 ohm of rsil, so a sink pulls
harder on its own output's down-swing. The sinks carry 5.3 mA each in high-linearity
and 1.5 mA in low-power, 12 times the reference diode's current.

The table gives the followers' gain from tank to port at the reference step and how
far the tank itself has compressed when the port is 1 dB down, high-linearity,
0 dBm LO into 100 ohm (compression bench, extracted signal path, the CI run). The
followers give the rest of the port's 1 dB.

==========  ==========  =================  =============================
Corner      OP1dB       Follower gain      Tank compression at the port's
                                           1 dB point
==========  ==========  =================  =============================
typical     -1.55 dBm   0.81 V/V           0.39 dB
slow_cold   -2.37 dBm   0.79 V/V           0.44 dB
fast_hot    -0.37 dBm   0.83 V/V           0.30 dB
slow_hot    -3.83 dBm   0.76 V/V           0.50 dB
fast_cold   +0.26 dBm   0.84 V/V           0.03 dB
==========  ==========  =================  =============================

The class-A followers of the release before gave 0.67 V/V at typical and the tank
compressed 0.34 to 0.55 dB at the port's 1 dB point. The cross drive also lifts the
tank's Q, so the tank's peak moves about 1.1 GHz either way over the corners (24.14
to 24.28 GHz at typical, 23.21 GHz at slow_hot and 25.37 GHz at fast_cold, stability
bench with the quad switched by a DC offset on its bases).

Compression and spectrum
------------------------

.. image:: img/compression.png

Output power against the available IF power, and the gain at the port and at the
tank each against its own small-signal value, at typical and at slow_hot, the corner
of least gain, in both ranges (compression bench, extracted signal path,
``make compression-plot`` on commit 3e71651). The tank's gain is its differential
voltage across the quad's collectors against the IF. A circle marks each 1 dB point.
The sweep jumps from its reference step at -24 dBm to -16 dBm in high-linearity and
to -20 dBm in low-power. The low-power range has no compression row, and its OP1dB is
-12.50 dBm at typical and -13.98 dBm at slow_hot.

.. image:: img/upconv_spectrum.png

Output spectrum for a -20 dBm IF tone at the typical corner in the high-linearity
range (upconv bench, extracted signal path, ``make upconv`` on commit 3e71651). The
upper sideband is at -9.8 dBm, the lower sideband at -20.0 dBm and the LO at
-51.4 dBm.

Gain against temperature
------------------------

.. image:: img/gain_temp.png

Conversion gain for a -20 dBm IF tone at the typical process and 1.5 V from -40 to
105 C in both ranges (upconv bench, extracted signal path, ``make gain-temp-plot``
on commit 3e71651). The pairs' bias currents are flat with temperature, so the gain
follows the pairs' mobility and falls about 0.03 dB/K.

===========  ================  ==========  ==============  ==============
Temperature  High-linearity    Low-power   Power, hl=1     Power, hl=0
===========  ================  ==========  ==============  ==============
-40 C        +11.75 dB         +6.53 dB    26.28 mW        13.28 mW
0 C          +10.89 dB         +5.76 dB    26.39 mW        13.30 mW
27 C         +10.17 dB         +5.12 dB    26.49 mW        13.33 mW
65 C         +9.00 dB          +4.08 dB    26.63 mW        13.40 mW
105 C        +7.61 dB          +2.85 dB    26.79 mW        13.50 mW
===========  ================  ==========  ==============  ==============

If your transmit chain needs a flat output power, plan a gain trim or power control
of about 4 dB over temperature. The supply power rises with heat. The specification
sets it at 27 C, and at 105 C the low-power range draws 13.50 mW.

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
slow_cold, typical and fast_hot, high-linearity, extracted signal path,
``make ds-null-plot`` on commit 3e71651). The secondary pair's gm3 cancels the primary's at the bias
point. The project holds gm3 of both pairs together to at most 0.3 of the primary's
alone at every corner in both ranges, and at the slow cold and fast cold crossings
of process and temperature from 1.43 to 1.58 V. It misses by 0.001 at fast MOS,
1.43 V, 105 C and wcs passives, in one of five mismatch samples at slow_hot (0.370),
and at two slow MOS cases at 105 C with bcs passives in the supply table (Open
items).

Derivative superposition at the port
------------------------------------

The table compares the port's figures with the secondary pair working and with its
gate bias tied to vss, a test patch applied to a copy of the design, so that the
transconductance stage is the primary pair alone (``make ds-benefit`` on commit
3e71651, twotone, compression and upconv benches, high-linearity, extracted signal
path). OIP3 is for two IF tones at 2.4 and 2.5 GHz at -20 dBm each.

========  ===========  =======================  =======================  ==========
Corner    Figure       With the secondary pair  Secondary gate grounded  Difference
========  ===========  =======================  =======================  ==========
typical   OIP3 (dBm)   +7.75                    +8.03                    -0.28
typical   OP1dB (dBm)  -1.55                    -1.48                    -0.07
typical   Gain (dB)    +10.17                   +9.34                    +0.83
slow_hot  OIP3 (dBm)   +6.02                    +5.93                    +0.09
slow_hot  OP1dB (dBm)  -3.83                    -3.97                    +0.14
slow_hot  Gain (dB)    +4.83                    +4.65                    +0.17
========  ===========  =======================  =======================  ==========

At the port the secondary pair buys 0.2 to 0.8 dB of gain and moves OIP3 and OP1dB by
less than 0.3 dB either way, so the port's linearity is set by the output stage
(the tank and the followers), not by the transconductance stage. Because grounding
the secondary gate moves the port's OIP3 by less than 1 dB at typical, no planted
fault is aimed at the two-tone row.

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
typical     +10.25       +10.17               0.07   +8.94   -1.6    -152.0       11.7
slow_cold   +10.52       +10.43               0.09   +8.13   -2.4    -153.4       10.1
fast_hot    +8.51        +8.40                0.11   +9.45   -1.0    -151.8       13.7
slow_hot    +4.91        +4.83                0.08   +6.42   -4.1    -154.6       14.5
fast_cold   +11.43       +11.22               0.22   +9.70   -0.8    -153.4       9.1
==========  ===========  ===================  =====  ======  ======  ===========  ====

==========  ===========  ===================  =====  ======  ======  ===========  ====
Corner      Gain, model  Gain, whole circuit  Error  OIP3    OP1dB   Noise at RF  NF
            dB           dB                   dB     dBm     dBm     dBm/Hz       dB
==========  ===========  ===================  =====  ======  ======  ===========  ====
typical     +5.32        +5.12                0.20   -1.71   -12.3   -156.4       12.3
slow_cold   +5.05        +4.90                0.15   -2.95   -13.6   -158.1       10.8
fast_hot    +4.44        +4.21                0.22   -0.04   -10.6   -155.5       14.1
slow_hot    +0.46        +0.22                0.24   -2.97   -13.5   -158.7       14.8
fast_cold   +7.34        +7.04                0.29   -0.50   -11.1   -156.8       9.8
==========  ===========  ===================  =====  ======  ======  ===========  ====

The model's LO feedthrough of the balanced circuit is -47.1 dBm at worst
(slow_cold, high-linearity). The model's OIP3 in high-linearity meets the stretch
+8 dBm at four corners and misses at slow_hot. It leaves out the quad's own
distortion, and it reads higher than the port's two-tone bench on transistors
(+8.94 against +7.75 dBm at typical, with tones 10 against 100 MHz apart).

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

The follower buffer, the tank's resistors and capacitors and both input networks are
drawn too, each clean in the kit's DRC deck, matched in LVS and held by one row of
its own on the extracted block (signoff/ef_buffer.toml, lc_load.toml, lo_input.toml
and if_input.toml in the same CI run). The coils are lumped models with a quality
factor of 12, and the bias generator and control logic are not drawn.

========== ================  =================================================
Block      Size              Matching
========== ================  =================================================
ef_buffer  31.6 by 54.6 um   followers, dampers, cross capacitors and gate
                             resistors mirror-symmetric; two rows of 4 um fingers,
                             each sink quadrant a run of 12, the sinks crossed by
                             quadrant, a diode finger at the centre of each row, a
                             dummy at each end of each row
lc_load    14.6 by 23.7 um   resistors and capacitors mirror-symmetric
lo_input   72.1 by 60.6 um   mirror-symmetric, lop and lon alike
if_input   56.6 by 144.6 um  mirror-symmetric, both halves of each gate pair
                             alike
========== ================  =================================================

The performance table simulates all five blocks extracted. The tank is tuned in the
whole extracted circuit by a 4.0 um cmim from each node to vss, with 1.2 kohm
dampers, and the LO-base offset (delta) is the drop of one rsil strip carrying a PTAT
current less a flat share, 0.028 V at fast_cold and 0.101 V at slow_hot, so that it
holds the quad's Vce cold and keeps the quad out of saturation on +3 dBm LO peaks
hot. The buffer's sinks are drawn in 4 um fingers, each sink quadrant a run of 12,
and its extracted netlist carries 74 fF of wiring. The wires between blocks (the LO and collector routes, the
RF and bias lines) stay estimates in the top until a top-level layout exists.

.. image:: img/ef_buffer_layout.png

.. image:: img/lc_load_layout.png

.. image:: img/lo_input_layout.png

.. image:: img/if_input_layout.png

Quadrature variant
------------------

``prolinea_iq`` is a single-sideband up-converter from the same leaves. Two cores
share one tank and the output stage, IF I drives one and IF Q, lagging IF I by 90
degrees, the other, and the lower sidebands cancel. Its pins are those of
``prolinea`` with the IF port doubled (``ifi_p``, ``ifi_n``, ``ifq_p``, ``ifq_n``,
each 100 ohm differential and DC blocked). The LO reaches the quads through a
passive network, an RC-CR pair (lo_quadrature) matched to the port by a 0.423 nH
series coil a side and followed by one RC polyphase stage (lo_polyphase), with half
coils to lob at the outputs of both stages. The tank's half coils are 0.335 nH.

The figures are the worst over the five corners from
``signoff run signoff/prolinea_iq.toml`` in the clean-clone CI run of commit
c8084fc, with mixer_core,
ef_buffer, lc_load, if_input, lo_quadrature and lo_polyphase extracted and the bias
generator and control logic from their schematics, at 0 dBm LO with both IF ports at
-20 dBm into 100 ohm. The gain is the upper sideband over one IF port's available
power.

===================================================  ===============  ==============  =============
Quantity                                             Limit            Worst           Where
===================================================  ===============  ==============  =============
Conversion gain, high-linearity                      >= +3 dB         +9.57 dB        slow_hot
Conversion gain, low-power                           >= 0 dB          +4.88 dB        slow_hot
Image rejection                                      >= 30 dB         45.4 dB         fast_cold, lp
Image rejection, 10 samples                          >= 25 dB         42.7 dB         typical
Gain of the I core against the Q core                <= 0.2 dB        0.050 dB        typical
LO at the quad bases, 21.6 GHz                       >= 0.35 V        0.435 V         slow_hot
LO phase error, 21.6 to 21.85 GHz                    <= 1 degree      0.018 degrees   slow_hot
LO return loss                                       >= 10 dB         21.1 dB         slow_hot
Output P1dB, high-linearity                          >= -6 dBm        -2.85 dBm       slow_hot
Quad Vce at the 1 dB point                           <= 1.6 V         1.244 V         fast_cold
Same, +3 dBm LO into 120 ohm                         <= 1.6 V         1.304 V         fast_cold
LO leakage, 10 samples                               <= -20 dBm       -30.7 dBm       typical
Supply power, typical                                <= 40 / 24 mW    34.36 / 20.04   typical
Enable time                                          <= 100 ns        66.3 ns         slow_hot, lp
Power-down current                                   <= 10 uA         6.02 uA         fast_hot
Bias start-up, supply rising in 100 ns, and en edge  <= 100 ns        99.4 ns         slow_hot, lp
Least tank conductance                               >= 0 mS          1.98 mS         fast_cold
Tank peak, both quads switched                       23.2 to 24.8     25.26 GHz       fast_cold
===================================================  ===============  ==============  =============

The enable, power-down and start-up rows run at one corner each in CI.
``make iq-corners`` runs them at all five (clean clone of commit df6e7ab, whose
circuit is that of e2052cc). Away from fast_hot the power-down current is below
1 uA and still falling when its run ends, so the post gives no figure there; the
last values of the run are given instead.

===========  ===================  ===================  =========================
Corner       Enable, hl=1 / hl=0  Start-up, hl=1 / 0   Power-down
===========  ===================  ===================  =========================
typical      38.8 / 41.7 ns       58.7 / 65.6 ns       falling, 0.40 uA at end
slow_cold    46.3 / 49.6 ns       79.5 / 79.7 ns       falling, 0.28 uA at end
fast_hot     32.1 / 35.8 ns       52.6 / 59.9 ns       6.02 uA
slow_hot     53.3 / 66.3 ns       84.4 / 99.4 ns       falling, 0.71 uA at end
fast_cold    32.5 / 25.4 ns       59.4 / 59.5 ns       falling, 0.32 uA at end
===========  ===================  ===================  =========================

At typical in high-linearity the gain is +14.92 dB and the lower sideband is 61.0 dB
below the upper one (same CI run, extracted; ``make iq-upconv`` gives the same). In the low-power range the output stage
compresses first: at fast_cold the OP1dB is -12.03 dBm with the tank only 0.14 dB
compressed and the followers at 0.68 V/V (``signoff sim`` of iq_compression at
fast_cold, hl=0, 0 dBm LO into 100 ohm, on commit fa62a18, extracted; no row holds
it). The tank's peak spreads over 2.0 GHz with the corners, as in ``prolinea``, and misses its window
at fast_cold. The start-up row holds by 0.6 ns, because the least replica current
charges four DC blocks on vb1.

.. image:: img/iq_spectrum.png

.. image:: img/lo_quadrature_layout.png

.. image:: img/lo_polyphase_layout.png

Open items
----------

These items are not met or not built, and stand in signoff/pending or are stated
here plainly.

- The output stage's rows of the project's own miss at slow_hot: OP1dB -3.83 dBm
  against -3 dBm, and the port's OIP3 +6.02 dBm against +8 dBm (+7.75 dBm at
  typical). The tank's peak misses its 0.8 GHz window at fast_cold (25.37 GHz) and
  at fast_hot in high-linearity (24.82 GHz). Each has its attempts in
  signoff/pending.
- The null misses by 0.001 at fast MOS, 1.43 V, 105 C and wcs passives (0.301 in
  high-linearity, signoff/crossings.toml in the same CI run), in one of five
  mismatch samples at slow_hot (0.370), and at slow MOS, 105 C, bcs passives at
  1.58 V (0.481, high-linearity) and 1.50 V (0.301, low-power) in the supply table
  (``make ds-null-supply``, doc/crossings.rst). At 105 C slow MOS wants the
  secondary gate about 55 mV above fast MOS, and the gate follows the MOS corner by
  only 4 mV there.
- The secondary gate's reference current is two thirds PTAT, so it reads 538.6 and
  548.6 uA at fast_hot against the 491.2 and 495.7 uA of the rows that hold it within
  1.2 of typical. Rows of their own hold it within 0.85 to 1.2 of the typical
  process at each temperature, and those are met.
- The gain at slow_hot with the wiring's resistance extracted is an estimate, about
  0.4 dB below the table (Wiring resistance above).
- The stretch row oip3_hl is missed at slow_hot (+6.42 dBm) and met at the other
  four corners. It gates nothing.
- The noise figures are estimates from the transconductance stage alone.
- The low-power range has no compression row.
- The quadrature variant's tank peak misses its window at fast_cold (25.26 GHz),
  and its start-up row holds by 0.6 ns (99.4 ns at slow_hot in low-power).
- The worst LO leakage sample of ten is 9.0 dB inside the limit. A 100-sample
  sweep (``make mismatch``) was last run before the secondary gate was pulled
  toward a MOS diode, and its worst sample was then 3.7 dB inside.
- The crossing tables in doc/crossings.rst were run before the secondary gate
  changes. The supply table was run on the working tree of the push-pull and null
  changes before they were committed, and the rows kept in signoff/crossings.toml in
  the CI run.