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
(upconv and stability at the three corners, schematic). The narrower follower
sinks below moved the tuning again, and the cross capacitor was set to about
24 fF for the final figures in the README.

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
derivative-superposition null ratio rose to 0.40 to 0.64 (ds_null block runs
with one emitter and bench replicas, schematic). Three emitters a device
keep fT near 230 GHz and the null ratio below 0.08 at every corner (ds_null in the
CI run of the first cut, schematic).

Secondary replica current
-------------------------

The secondary pair runs at about 3.6 uA a finger. A replica with fewer fingers
than the pair would carry far less than the 0.1 mA that each gate line needs at
enable to recharge its DC block. The secondary replica therefore has 46 fingers,
more than the pair's 13, at the same current density.

Reference mirror ratios
-----------------------

Short output mirrors in weak inversion gave ratio errors of up to 66 % between
corners (bias bench at the three corners, schematic). Every mirror of the bias generator now uses 1 um PMOS and 2 um NMOS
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

Output compression at slow_cold
-------------------------------

The first whole-circuit sweep gave an OP1dB of -6.5 dBm at slow_cold, below the
-6 dBm row (compression, slow_cold, schematic). Probing the gate-to-drain current
showed the gm stage linear up to the 1 dB point, so the loss was in the quad and
above all in the followers. Each follower sink was 300 um wide at 0.2 um, and its
drain capacitance at 24 GHz drew more current from the emitter than the 50 ohm
load did, so the follower cut off on the falling half cycles. The sink is now
120 um at minimum length, in 60 fingers of 2 um against the diode's single
finger of the same width, which also removed a mirror error from unequal finger
widths. OP1dB at slow_cold rose to -5.0 dBm and the sinks run 5.26, 5.98 and
6.93 mA at slow_cold, typical and fast_hot (operating points of the upconv deck,
schematic).

Compression window outside its record
--------------------------------------

The compression bench first saved each step from 1.3333 ns, and the first saved
point fell just after the start of the four-period window, so the extractor
refused every step. The bench now saves from 1.3 ns. The extractor's refusal
was right, because a window that reaches past the record would be filled by
extrapolation.

Power-down runs too long
------------------------

With the IF and LO running through the whole 160 ns power-down transient, each
of the four cases took about 5 minutes, 20 minutes for the one corner. The IF
and LO now run with en high and stop at a common zero crossing 2 ns after en
falls, so the solver can take long steps while the current settles. The four
cases take 2.5 minutes in all (powerdown, fast_hot, schematic).

Netlists ending in .end
-----------------------

xschem ends every leaf netlist with an .end line, which would end a deck that
includes it. The Makefile deletes that line along with uncommenting the
.subckt line.

Python environment rebuilt over another interpreter
---------------------------------------------------

Running ``make python`` over an environment made by a different Python broke
numpy inside it, and a bench's post script failed in the middle of a run.
The environment is made by /usr/bin/python3 only, and ``make clean`` or removing
build/venv starts it afresh.

Open at the first cut
---------------------

These are known and not yet mended.

- The null does not hold in the low-power range. The ds_null bench run with hl=0
  gives a ratio of 0.34 to 0.48 over the three corners (schematic), because the
  primary's gm3 falls faster than the secondary's as both currents scale.
- OP1dB at slow_cold is -5.0 dBm, which meets the row but not the -3 dBm design
  target. The followers still set it.
- The tank resonance moves with the cap corner, so the gain in the high-linearity
  range spreads from +5.1 dB at typical to +4.0 dB at fast_hot.
