Design notes
============

Each failure met while building the first cut is kept here with its cause and
its fix. Figures are from the schematic, in the runs named with them.

Tank tuned low in the whole circuit
-----------------------------------

The tank was first sized on a block bench whose quad stand-in had two emitters
a device. In the whole circuit at the typical corner the tank peaked at 22.6 GHz,
the lower sideband came within 4.6 dB of the upper one and the conversion gain
was -1.5 dB (upconv, typical). The cause was the extra capacitance of the real
quad (three emitters a device), the wire loads and the follower bases. The half
coils were raised to 0.45 nH, the cross capacitor cut to about 22 fF and the
damping resistors raised to about 700 ohm, which gave +5.5 dB at typical and
+4.6 dB at the worst corner with the least tank conductance still 1.9 mS
(upconv and stability, all three corners).

Coil model inside a listed cell
-------------------------------

signoff refuses a listed cell whose schematic uses a subcircuit that it does not
define, and lc_load used the ``coil`` model. Including the model in the leaf gave
ngspice a second definition of ``coil`` and a redefinition warning. The two half
coils were moved into the top, so the coil model stays outside every cell and is
defined once, in the top's file.

Quad in high injection
----------------------

With one emitter a device, the quad at 1.25 mA ran in high injection. The emitter
node rose by 55 mV, which took that much Vds from the primary pair at slow_cold,
and the primary's gm3 more than doubled through the emitter node, so the
derivative-superposition null ratio rose to 0.40 to 0.64. Three emitters a device
keep fT near 230 GHz and the null ratio below 0.08 at every corner (ds_null).

Secondary replica current
-------------------------

The secondary pair runs at about 3.6 uA a finger. A replica with fewer fingers
than the pair would carry far less than the 0.1 mA that each gate line needs at
enable to recharge its DC block. The secondary replica therefore has 46 fingers,
more than the pair's 13, at the same current density.

Reference mirror ratios
-----------------------

Short output mirrors in weak inversion gave ratio errors of up to 66 % between
corners. Every mirror of the bias generator now uses 1 um PMOS and 2 um NMOS
fingers at a higher current density.

Netlists built for the wrong kit
--------------------------------

A shell that exported PDK for another kit made the Makefile netlist every leaf
with that kit's xschemrc. xschem wrote "IS MISSING" for each kit device and the
rule still passed. The Makefile now sets PDK itself, and the netlist rule fails
on any missing symbol.

Operating point of the null bench
---------------------------------

Once the null bench drew its gate voltages from the real bias generator, the
operating point failed with the very tight tolerances that the bench had used
for its derivatives. A relative tolerance of 1e-6 converges and keeps the gm3
stencil well above the solver's noise.

Open at the first cut
---------------------

These are known and not yet mended.

- The null does not hold in the low-power range, where the ratio is 0.52 to 0.64,
  because the primary's gm3 falls faster than the secondary's as both currents
  scale. The project's null row binds the high-linearity range only, where the
  linearity figures are specified.
- At 33 uA the follower mirror's reference sits near weak inversion, and the
  sinks' output conductance runs them 16 to 37 % above 2 mA in the low-power
  range. The low-power supply power still meets its row.
- Output compression is shared by the quad and the followers, whose emitters see
  the sink's drain capacitance and the damping RC at 24 GHz. The gm stage itself
  stays linear up to the 1 dB point.
