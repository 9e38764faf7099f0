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

Secondary gate bias over five corners
-------------------------------------

With the corners slow_hot and fast_cold added, a current-density replica of the
secondary pair at a flat current could not hold the null. The secondary's gm3
peak falls with heat faster than the primary's gm3, so at slow_hot no secondary
current took the null ratio below 0.19, while fast_cold needed more than 140 uA
(ds_null grid runs with ideal gate sources in scratch decks, schematic). The
replica left the secondary gate about 65 mV too high at slow_hot and as much too
low at fast_cold. The secondary gate is now an npn13G2 diode's Vbe less a flat
I·R drop over rppd, which falls about 0.9 mV/K and hardly moves with process.
The null ratio is now 0.0005 to 0.22 over the five corners in both ranges
(ds_null, schematic). The plan's replica for the secondary gate is replaced by
this reference, and the primary gate keeps its replica.

Secondary gate sink in triode
-----------------------------

The sink that sets the I·R drop was first mirrored from the reference diode,
whose gate sits at 0.79 to 0.92 V. At a drain near 0.3 V the sink lost 20 % at
fast_hot, the secondary gate rose by 0.1 V and the null ratio reached 0.37
(ds_null, fast_hot, schematic). The sink now mirrors a low-density 2/1 um diode
of its own at 13 uA.

No null in the low-power range
------------------------------

At 1.7 mA a side the primary's gm3 was too small for the secondary at any bias,
and the low-power null ratio was 0.34 to 0.48 at three corners and 1.23 at
fast_cold (ds_null, hl=0, schematic). The low-power primary current was raised
to 2.0 mA a side and the secondary gate sits 25 mV higher in low-power. The worst
low-power ratio is now 0.22, at slow_cold.

Tank detuned by the wire loads
------------------------------

Raising the wire-load estimates on the collectors, LO nets and common emitters
moved the tank to 22.2 GHz at slow_hot, where the lower sideband came within
2.2 dB of the upper one and the gain fell to +0.11 dB (hl=1) and -4.31 dB (hl=0)
(upconv, slow_hot, schematic). The cross capacitor was cut from 3.9 to 3.5 um
square and the damping resistors raised from 700 to 900 ohm. The tank now peaks
at 23.2 to 25.4 GHz over the corners and the least tank-node conductance stays at
1.10 mS or more (stability, schematic).

Quad Vce at fast_cold
---------------------

The retuned and less damped tank raised the quad Vce at the 1 dB point to 1.58 V
at fast_cold (compression, schematic). The LO base offset was cut from 0.10 to
0.07 V, which gave 1.56 V. This meets the specification's 1.6 V but not the plan's
1.5 V target. A smaller offset would bring the quad's base-collector junction close
to saturation at the hot corners.

Follower sink diode
-------------------

One 2/0.13 um diode finger set both follower sinks, so its threshold spread moved
both by 6 to 7 %. The diode is now four fingers identical to the sink fingers, in
the sink row with dummies, with a series NMOS whose gate is at vdd to bring its
drain near the emitter level. Longer sink fingers were tried first. At L = 0.3 um
OP1dB at slow_cold fell from -4.89 to -5.36 dBm and the least common-mode tank
conductance at fast_cold fell by about 0.5 mS, because the sinks enter triode at
the emitter troughs, where their drain capacitance grows with W times L
(compression and stability, schematic). L stays at 0.13 um and the matching comes
from the four diode fingers. No fixed resistor could set the diode's drain, because
the gap between its Vgs and the emitter level runs from +0.28 V at slow_cold to
-0.13 V at fast_hot.

Start-up bench without an operating point
-----------------------------------------

The start-up bench gained an instance of the bias generator enabled from the start,
as the steady state that each settled current is compared with. Beside the instance
at zero supply the operating point failed at slow_cold, and gear integration,
tolerances, node sets, gmin steps and KLU did not help. The supply ramp now starts
at 10 mV. The bench loads the sink bias with a copy of the follower sink devices,
because the operating point also failed with the whole follower buffer, so that
copy must follow ef_buffer.

Layout: Metal2 beside a wide emitter bar
----------------------------------------

The Metal2 pads on the npn base bars sat 0.235 um from the wide emitter bar, where
the deck asks 0.24 um beside a wide line with more than 1 um of parallel run
(M2.e). The pads are trimmed on the emitter side to leave 0.26 um.

Layout: substrate rings joined in Activ
---------------------------------------

The MOS substrate ring shared Activ with the npn PCell's substrate ring, so the
deck counted it as an npn substrate tie, which needs 0.20 um of pSD around its
Activ (npnG2.c). The MOS ring's Activ is now kept apart from the quad's and the
two rings are joined by Metal1 straps.

Layout: LO leakage from unequal tail capacitance
------------------------------------------------

The first extracted core gave -35.3 dBm of LO leakage against -54.1 dBm on the
schematic, although the LO-to-collector coupling was balanced (upconv, typical,
extracted). The common emitters carried 77 fF (tp) and 89 fF (tn), because every
MOS unit faced one way and the B sources crossed more buses. The emitters swing
at twice the LO frequency, and the unequal capacitive currents, switched by the
quad, land at the LO frequency. Units of half a face up and of half b face down,
and the tp and tn bars and risers are of equal length. The tails now differ by
0.3 fF and the leakage is -54.3 dBm (upconv, typical, extracted). Keep tp and tn
balanced in any later edit.

The extracted core (``signoff extract signoff/mixer_core.toml mixer_core``) keeps
the coupling between the LO and collector nets. Each collector net sees both LO
nets alike, to the extraction's resolution.

=========  ========  ========
Net        lop       lon
=========  ========  ========
outp       0.261 fF  0.261 fF
outn       0.316 fF  0.316 fF
=========  ========  ========

Tank tuned low by the extracted core
------------------------------------

The extracted core loads the collectors more than the wire-load estimates did, so
the tank sits lower than on the schematic. At slow_hot the high-linearity gain fell
from +2.15 dB on the schematic to +1.18 dB, and the low-power gain from -1.37 to
-1.89 dB, while at fast_cold it rose to +9.9 dB (upconv, extracted core, runs of
this release). Every gain row is still met. The cross capacitor is not retuned yet,
so the gain spread over the corners is larger than the plan's budget.

Null plot reading stale run folders
-----------------------------------

Once the null row ran in both ranges, signoff named each ds_null run folder by its
corner and range (slow_cold_hl_1.0), and ``make ds-null-plot`` failed on the
missing folder named by the corner alone. The target now runs the bench with
hl=1 and reads the folder of that range.

Crossing runs with one sample
-----------------------------

signoff takes ``--samples`` of 0 or at least 2, so the crossing target asks for
two. That also draws samples of benches whose rows carry none, such as enable and
power-down, which cost about 7 and 2.5 minutes a run. Those runs were stopped in
the crossing runs of this release and gave no figure.

Model gain 6 dB high
--------------------

The first fit took the difference of the two collector currents as the current into
the tank's port, while the two-port's AC sweep drives the port with a current into
outp and the same out of outn. The model's gain came out 6.0 dB above the whole
circuit's (model, typical, high-linearity). The held-collector run now records the
port current, half the difference, and the model then agreed within 0.01 dB.

Follower gain under the LO
--------------------------

With the output steps run with the LO port quiet, the model stood 1.9 dB above the
whole circuit at slow_hot in the low-power range (model bench, slow_hot, hl=0,
extracted core), while it agreed within 0.01 dB at typical in high-linearity. The
collector voltages of the whole-circuit run showed the cause. The switching quad
puts about 0.14 V of common-mode swing at 43.2 GHz on each collector, and the
followers, whose sinks carry 2 mA in low-power, pass 1.7 dB less of the 24 GHz
signal than their AC two-port says. A common-mode current injected at twice the LO
overshot at high-linearity (0.47 dB low at typical). The output steps now run with
the LO on, so the followers see the quad's own common-mode current, and the model
takes their gain from those steps.

Control flow on a small core
----------------------------

The stock IHP grid puts TopMetal straps at a 75.6 um pitch, so a 25 um core stopped
the flow at PDN-0185. The control logic's flow uses a 60 um core inside a margin for
the TopMetal ring, with its lower edge on the row grid. OpenROAD also crashed in
its fanout count on a freshly loaded design, so the flow's final check reports the
slew, capacitance and fanout violators before it counts them.

Null at the slow cold crossings
-------------------------------

A Vbe less a flat I·R drop does not move with the MOS threshold. At the slow cold
crossings the secondary pair over-cancelled, with null ratios of 0.34 at ss_bcs_cold
and 0.41 at ss_high_cold (ds_null, hl=1, extracted core), because those corners
needed the secondary gate 10 to 25 mV higher while fast_cold needed it lower. The
secondary gate is now pulled about a third of the way, through RV2M, toward a
low-density NMOS diode (MNV2M), and a PTAT fifth of the sink diode's current makes
the I·R drop grow with heat. The worst null ratio over the five corners and the six
crossings is now 0.249, at ss_high_cold in low-power (ds_null, extracted core).

Three screens on the way failed. Adding the diode with RV2 unchanged lowered the gate
by 30 mV at every corner and took the null to 0.72 at ss_high_cold, so RV2 was
shortened from 1.9 to 1.57 kohm. Feeding the diode from the CTAT mirror left 0.306 at
fast_cold, and a PTAT share of 40 % raised the gate too far at fast_cold (0.346), so
the share is a fifth. These screens replaced the bias generator in run decks by hand,
with the extracted core.

The mend diluted the planted fault of an eight-emitter QV2, which now moves the gate
too little to trip the null row at the five corners (0.274 at worst, fast_cold,
hl=0). It stays planted and listed as a miss, and a second fault, MNV2M at ten times
its density, is caught at 0.604.

OIP3 moved by the choice of output steps
----------------------------------------

The output stage's cubic term was first fitted to the output steps within 0.5 dB of
their small-signal gain. When the steps were thinned from 1.59 to 1.7 a step to keep
CI under 30 minutes, the fitted term moved by up to a quarter and the model's OIP3 at
slow_hot rose from 6.9 to 8.0 dBm, across the stretch row's limit, with no change to
the circuit (model bench, slow_hot, hl=1, extracted core). The term is now taken at
the output stage's 1 dB point, which moved by 5 % at most between the two step sets.
It is larger than the fit of the first tenths of a dB, so the OIP3 is the more
pessimistic estimate, 6.1 dBm at slow_hot.

Control bench output read as figures
------------------------------------

signoff reads every line of a command's output of the form ``name = number`` as a
figure, and voids a run on a line that starts with ``Error``. The control logic's
bench printed a failures line for each view, so the RTL view's count could have been
taken for the whole. The bench's failure lines now start with ``FAIL`` and carry no
``name = value``, and the driver prints one ``failures`` line, the sum of the RTL and
gate views. The driver also refuses a gate netlist older than the RTL, because a
patched RTL with an old netlist would count the old gates.

Null at fast, cold and low supply
---------------------------------

The primary pair's drain sits at vdd - delta - Vbe, so its Vds follows the supply
(0.47 V at ff, 1.43 V, -40 C against 0.62 V at fast_cold) and its gm3 grows as the
supply falls, while the secondary gate had no supply term. The null missed at ff,
1.43 V, -40 C with 0.340 (bcs) and 0.356 (wcs) in high-linearity, and reached 0.30
at tt, 1.58 V in low-power (ds_null, extracted core). Sweeps of a DC offset on the
secondary gate at twelve supply, process and temperature cases showed the gate that
nulls each case. It rises about 0.25 V a volt of supply, sits about 45 mV higher at
slow MOS than at fast MOS when cold, and about 27 mV higher in low-power than in
high-linearity, where the gate was only 10 mV apart.

The gate is now fed from vdd through RV2V (4.0 kohm, 270 uA at typical), and the
sink MNV2 was raised from 15 to 32 fingers to take that current back. The pull
toward the MOS diode went from a third to about half (RV2M 2.9 to 1.1 kohm), and the
high-linearity extra sink from one to three fingers. The worst null ratio over the
five corners and seven other supply and crossing cases was then 0.22, and five
fixed-seed mismatch samples at ff, 1.43 V, -40 C gave at most 0.263 (ds_null,
extracted core). The change to delta below took slow_hot to 0.247 in the CI run of
this release. The supply table in the crossing notes has every case.

Three cuts on the way failed. Feeding RV2V with a flat sink alone gave a worst null
of 0.33, because the larger sink carried the CTAT reference's MOS corner into the
gate and the slow and fast cold gates came within 8 mV of each other. A single
finger for the sink diode MNV2R left one mismatch sample 24 mV low on the gate, as
the doubled sink multiplied its error, so MNV2R and its PMOS feeds have four
fingers. The power-down switch in series with RV2V first dropped 36 mV at fast
cold, which the retune had absorbed, and widening it moved every gate up by 5 mV, so
RV2V was lengthened from 15 to 15.4 um. The supply term costs 0.5 mW, and the
low-power supply power at typical is 14.82 mW against the specification's 15 mW.

The planted eight-emitter QV2 still moves the null too little to trip the null row at
the five corners (0.235 at worst). It is caught instead by the secondary current row
at slow_cold in high-linearity, 25.0 uA against the window's 26.7 uA in the CI run, because that
gate would lose the null at ss, 1.43 V, -40 C with bcs passives.

Quad saturation with +3 dBm LO
------------------------------

With +3 dBm LO the quad saturates on the LO peaks at slow_hot, where delta is only
0.075 V against the collector swing. After the supply term in the secondary gate,
five fixed-seed mismatch samples there gave an OP1dB down to -6.06 dBm against the
window's -6 dBm (compression bench, hl=1, extracted core). An R2 all in rsil, whose
resistance rises with heat, made delta 0.049 V at fast_cold and 0.10 V at slow_hot
and gained 0.25 dB, but the smaller delta cold cost 0.006 mS of the tank's least
conductance at fast_cold. R2 is now 0.55 kohm of rppd in series with 0.22 kohm of
rsil (R2T), sized so that delta stays as it was at fast_cold, where the quad's Vce is
largest, and rises 12 mV at slow_hot. The samples now give at least -5.80 dBm, and the
gain at slow_hot moved by 0.0007 dB, which a 0.02 um shorter RV2V took back.

Enable runs stopped by count
----------------------------

The first cut of the enable deck's stop loop summed each time step wholly into one
416.67 ps window, which put about 0.03 dB of noise on a window's amplitude against a
0.02 dB margin to the stop band. Each step now counts only its part inside the
window, which leaves under 0.003 dB. The same cut also failed with "vector pause is
not available", because vectors made with ``let`` before the second transient are
not seen once it starts, so they are now made after it starts. Measured in pairs on
one netlist, the finished deck cut a run's user time to 0.53 of the old deck at
slow_cold and 0.41 at fast_hot, with the same settle times (enable, hl=0, extracted
core). In the CI run of this release each time point cost about 1.6 times as much,
and CI took 42 min 59 s with the longest run at 1101 s, over the 25 minutes and
8 minutes aimed at. The slow corners run to about 90 ns after the edge, because the
envelope overshoots by up to 0.43 dB after it settles and takes 40 ns to come back
within 0.1 dB of the reference.

Plot targets and rows of one corner
-----------------------------------

signoff sim runs every row of a bench at the corners it is given. Once the secondary
current rows each named one corner, ``make ds-null-plot`` stopped on signoff's exit
status at every corner, and the window rows made ``make compression-plot`` run each
corner three times, once for each LO level and load that a row names. The plot
target now checks each run by the null ratio that it printed, and the compression
and mismatch targets give the LO level and load.

Integration error in the whole-circuit benches
----------------------------------------------

The whole-circuit benches ran with gear integration at a relative tolerance of
1e-4, which the kit's MOS models needed to avoid stopping on too small a time
step. Gear's second order damps a 24 GHz tone a little on every step, and at
this tolerance it read the gain 0.16 dB low and the quad's Vce 7 mV low. Runs
of the same bench at tighter tolerances and with trapezoidal integration agree
with each other and not with the release figures (single runs, extracted core):

====================  ==============  ===============  ===============
Run                   Gain, slow_hot  OP1dB, slow_hot  Vce, window row
====================  ==============  ===============  ===============
gear, 1e-4 (release)  +1.292 dB       -4.742 dBm       1.5963 V
gear, 3e-5                            -4.621 dBm       1.6028 V
gear, 1e-5            +1.456 dB       -4.649 dBm
trapezoidal, 1e-4     +1.453 dB       -4.708 dBm       1.6030 V
trapezoidal, 3e-5     +1.467 dB       -4.676 dBm       1.6048 V
====================  ==============  ===============  ===============

The gain and OP1dB were pessimistic, but the quad's Vce in the window row
(fast_cold, high-linearity, +3 dBm LO into 120 ohm) was above its 1.6 V limit
once the error was removed. The upconv, compression, enable, power-down and
leakage benches and the model's transient block runs now use trapezoidal
integration at 1e-4, which is as close to the tight runs as gear at 1e-5 and
takes about 0.7 of the time of gear at 1e-4. No run stopped on its time step
at the five corners.

R2 in lo_input was then cut from 1.84 to 0.8 um and R2T lengthened from 14.9
to 30.5 um, so more of the delta resistance is rsil, whose resistance rises
with heat. Delta went from 0.070 to 0.060 V at fast_cold and stayed at 0.101 V
at slow_hot, and the window row's Vce fell to 1.5917 V (signoff run of signoff/prolinea.toml on this
tree, extracted core). The smaller delta costs
0.003 mS of the tank's least conductance at fast_cold in low-power (0.473 to
0.469 mS, stability bench) and 0.012 dB of OP1dB at slow_cold.

Enable tail from the gate-bias resistors
----------------------------------------

The enable runs at the slow corners ran to 90 ns after the edge, because the
envelope overshot by up to 0.49 dB (slow_cold, low-power) and came back within
0.1 dB only 40 ns later. A run that saved the bias nodes showed vb1 and the
primary gates still 30 mV low 45 ns after the edge, and closing in with a time
constant of about 10 ns: the 2 pF DC blocks of the primary gates charged from
vb1 through the 3 kohm gate-bias resistors. Those resistors (R2 and R3 in
if_input) are now 0.75 kohm, and the termination R1 was lengthened from 1.3 to
1.37 um so that the IF input keeps its gain (+6.78 dB at typical, hl=1, upconv,
extracted core). At slow_cold in low-power the settle time went from 33.3 to
29.6 ns and the record from 87.5 to 62.5 ns after the edge, and at slow_hot from
42.5 to 38.3 ns and from 90 to 72.5 ns (enable, extracted core, trapezoidal
integration). The overshoot itself stays, because the low-power gain at slow_cold
peaks below the final gate bias, so vb1's own charging of the DC blocks still
sets the tail. The LO leakage at the RF port rose from -54.1 to -49.8 dBm at
typical (upconv), against the -20 dBm of its row, and the tank's least
conductance at fast_cold in low-power fell from 0.469 to 0.454 mS (stability),
against the 0 mS of its row.

Follower sink row on the output
-------------------------------

The first drawn buffer put the sinks, the diode and the dummies in one row of 130
fingers at 1.1 um pitch, with the two sinks interleaved. Its rf_p and rf_n drain
buses ran side by side for 143 um and carried 74 and 63 fF to vss and 27 fF between
them, against 20 fF a side in the top's estimate, and with that buffer extracted the
whole circuit lost 2.7 dB of gain at slow_hot in high-linearity (upconv, signoff sim
with the buffer's layout). The sinks now sit in two rows of two-finger units with a
shared drain, crossed by quadrant, with a diode unit at the centre of each row, and
each sink's drains gather on a bus of its own quadrant. The outputs carry 10.5 fF
each and 0.56 fF between them, and the loss is 0.68 dB, most of it from the
followers' base side, which tunes the tank lower.

Two PCell builds sharing a temporary folder
-------------------------------------------

The first clean-clone CI run with the drawn buffer failed in its build. Under
``make -j4`` the three- and four-emitter npn13G2 cells were built at once with one
TMPDIR, and the kit's PCell library writes and then removes files of fixed names
there, so one build removed a file that the other still needed. The input networks'
layouts were then never built and their configurations failed. Each PCell build
now has a TMPDIR of its own.

Tank fault patch after the wires
--------------------------------

Once the drawn blocks' schematics got wires, the planted fault
tank_capacitor_doubled no longer applied, because its patch held the old lines
of the load's schematic, and a signoff run of prolinea.toml ended SIGNOFF FAIL in
its faults check. The patch was made again against the wired schematic. It
changes only C1's size, as before.

Enable and power-down runs over 8 minutes
-----------------------------------------

In the clean-clone CI run of commit c63150e the enable run at slow_hot in
low-power took 551 s and the power-down run 411 s, against 8 minutes of one core.
The enable runs had no idle stretch to cut: trapezoidal integration at 1e-4 took
a step of 1.16 ps on average (64 000 points for 74 ns), set by its error
estimate and not by the 2 ps step limit, which a 4 ps limit left unchanged.
Because the edge run is judged against its own reference run, both now use a
tolerance of 1e-3 (single runs, extracted core):

==================  ===========  ===========  ==============  ===========
Corner and range    reltol       Settle time  Record ends at  Time points
==================  ===========  ===========  ==============  ===========
slow_hot, lp        1e-4         38.33 ns     72.5 ns         64 004
slow_hot, lp        1e-3         38.33 ns     72.5 ns         37 536
slow_cold, lp       1e-4 (CI)    29.58 ns     62.5 ns
slow_cold, lp       1e-3         29.58 ns     65.0 ns
fast_cold, hl       1e-4 (CI)    20.00 ns     47.5 ns
fast_cold, hl       1e-3         20.00 ns     47.5 ns
==================  ===========  ===========  ==============  ===========

The reference level reads 0.10 dB lower at 1e-3 (0.03674 against 0.03718 V),
which both runs share. The power-down deck stopped its sources 2 ns after the
edge so that the rest of each case could take long steps, but a transient
without a step limit of its own is held to its print step, so each case still
took 20 000 steps of 10 ps. With a 100 ps limit a case takes about 6 300 steps,
the run at fast_hot 128 s where it took 427 s, and the figure is unchanged at
3.950 uA (powerdown, signoff sim, fast_hot, extracted core).

Sink fingers extracted one by one
---------------------------------

With the buffer's layout added to the whole circuit, every time point of the
upconv run at slow_hot cost about 1.7 times as much (26.9 s against 15.5 s),
because Magic extracts every finger as a transistor of its own and the sink
array of 2 um fingers came out as 130 MOS devices where the schematic has six.
The sinks and the diode are now drawn in 4 um fingers, each sink quadrant a run
of 15 on shared diffusion, so the extracted buffer has 68 MOS devices and a run
takes 19.5 to 21.5 s. The outputs carry 5.3 fF each of wiring to vss where they
carried 10.5 fF, and the gain at slow_hot rose by 0.08 dB in high-linearity and
0.16 dB in low-power (upconv, signoff sim with the four blocks extracted). The
end dummies stay one finger of 2 um each, the size of M5 and M6.

Tank retune with the signal path extracted
------------------------------------------

With all four blocks of the signal path extracted the gain at slow_hot fell to
-0.04 dB in high-linearity and -3.28 dB in low-power (upconv, signoff sim), below
the low-power row's -3 dB, because the followers' base side and the input
networks' wiring tune the tank lower. Three retunes were tried (signoff sim, extracted
blocks, capacitance and conductance changes first modelled in the top):

- Half coils of 0.41 nH in place of 0.45 nH gave +1.69 and -1.28 dB at slow_hot, but
  the window row's quad Vce at fast_cold rose to 1.630 V, since the 1 dB point
  there moved past the -10 dBm step of the sweep.
- Damping resistors of rsil, whose resistance rises with heat, gave +2.46 and
  -0.42 dB at slow_hot with 0.41 nH, but the lower gain cold moved fast_cold's 1 dB
  point further out and the window row's Vce to 1.659 V.
- A smaller cross capacitor alone: 4 fF less across the tank gave +1.75 and
  -1.09 dB, with the window row's Vce at 1.636 V (1 dB point at -9.6 dBm in).

The tank now keeps its 0.45 nH half coils, C1 is 3.25 um square (2.5 fF less than
before) and the damping resistors are 1.2 kohm (9 um of rppd). The higher
resistance raises the gain at every corner, so fast_cold compresses at -11.7 dBm
in, below the sweep's -10 dBm step, while slow_hot gains. A run of
signoff/prolinea.toml on that tree met every row but one: the gain at slow_hot was
+1.67 and -1.24 dB, the window row's Vce 1.599 V, the locked Vce row's 1.495 V and the
least tank conductance 0.49 mS (fast_cold, low-power).

The row that missed was op1db_mismatch_lo_high, -6.10 dBm in one of its five
samples. The extracted buffer and inputs leave the quad less room on +3 dBm LO
peaks, and the nominal OP1dB there is -5.80 dBm whether the damping resistors are
1.2 or 0.9 kohm. A current drawn from the lob node, which raised delta by 20 mV at
slow_hot, gave at least -5.97 dBm over the five samples and moved the null ratio at
slow_hot from 0.246 to 0.271 (ds_null). lo_input's delta resistor is now one
55.5 um rsil strip, so delta rises to about 0.121 V at slow_hot and falls to 0.057 V
at fast_cold, where the window row's Vce sits.

Mask hints lost on the LO input
-------------------------------

With its rppd delta resistor removed, lo_input failed LVS: its base resistors came
out as plain poly. The EXTBlock boxes that the block's script set as a mask-hint
list on the block were written to GDS only up to the first, for reasons not found,
though the same list with one more rppd had worked. Each rppd cell now carries its
own EXTBlock hint, set in the shared device helper, and the input networks' GDS
have one box on every resistor (KLayout listing of layer 111/0, if_input unchanged).

CI over 30 minutes with the signal path extracted
-------------------------------------------------

The clean-clone CI run of commit 8cb19bb passed but took 30 min 57 s, against the
30 minutes allowed with the whole signal path extracted. signoff/prolinea.toml
alone on the tree that became commit dc7bea9 took 25 min 11 s with a longest run
of 362 s, and inside CI
1806 s with a longest run of 454 s, because eight runs at once each take about 1.7
times as long. Its spec runs spent 173 minutes of one core, 77 of them in the
compression runs. The project's rows were moved to a file included ahead of the
locked limits, so that their twelve mismatch compression runs would start early,
but signoff still ran the locked rows first and those runs formed the tail, so the
rows went back into prolinea.toml. The next cut is in the compression bench's
steps.

Load's capacitor joint after the plate shrank
---------------------------------------------

The first drawing of the 3.25 um cross capacitor kept the TopMetal1 strip that
joined outp to the old plate. It now ended 0.075 um inside the new plate, which left a
TopMetal1 notch (TM1.b) and no joint. LVS found the top plate on a net of its own,
and the resonance row read 28 GHz with no capacitor. The strip now runs 0.43 um
into the plate, and the block is clean in DRC and matched in LVS.

Tank fault with the load extracted
----------------------------------

Once lc_load entered prolinea.toml extracted, the planted fault
tank_capacitor_doubled would no longer have reached the simulation, because its
patch changed only the schematic. The patch now doubles C1 in both the drawing and
the schematic, and the fault's build draws the load again. In the run of
signoff/prolinea.toml after the change it reads -6.23 dB at slow_hot. ef_buffer and
lc_load still set their EXTBlock hints as a list on the block, which writes every
box today (LVS of both blocks in CI), though the same form lost boxes in lo_input.

Cross drive with a high-value gate bias
---------------------------------------

The first push-pull followers fed each sink's gate from ibf through 5 kohm and from
the opposite output through a 75 to 216 fF capacitor. The loop raised the tank's Q
and the gain by up to 6.8 dB but cost up to 1.6 dB of OP1dB, and the followers still
gave most of the port's 1 dB (compression bench, typical, high-linearity, every
block from its schematic). The emitter's capacitive current (sink drain, the cross
capacitor and the opposite gate in series) exceeds the load current at 24 GHz, so
the follower's Vbe swung about 0.34 V. About 80 ohm of rsil from ibf lets the gate
lead the opposite output, so the sink takes part of that current. It was the best of
the bias resistors tried (44 to 330 ohm and 5 kohm), with OP1dB at +0.16 dBm on the
schematic against -0.37 dBm for the class-A followers.

Gate drive from the opposite tank node
--------------------------------------

Driving each sink's gate from the opposite tank node, in place of the opposite
output, put the series capacitor and the gate straight on the tank. It detuned the
tank and the gain fell 2.4 to 4.9 dB with no retune, so the drive is taken from the
outputs.

Resistor head via too small
---------------------------

The first drawing of the buffer's rsil gate resistors put a 0.19 um tall Via2 on
their heads. Magic wrote no cut for it, so LVS found both resistors floating. The
via is now 0.29 um, the head's full Metal2 height.

Secondary gate spread from the shared PTAT core
-----------------------------------------------

Raising the PTAT share of the secondary gate's I·R drop to two thirds, from the
shared PTAT core, made vb2 carry that core's emitter-area mismatch. Over eight
fixed-seed samples at slow_hot in high-linearity it gave 16 of vb2's 20 mV rms
(copies of the null bench with mismatch left on in one group of devices at a
time), and the null reached 0.647 in five samples. The PTAT share now has a core of
its own with repeated devices, and the sink mirror runs at 2 um, since its 8/1 um
diode alone gave 5 mV rms. The spread fell to 9.4 mV rms. The longer mirror shifted
its ratio and lowered the gate 11 mV at slow_hot, which a longer PTAT resistor
restored.

Slow and fast MOS want different gates when hot
-----------------------------------------------

At 105 C the fast MOS case at 1.43 V with wcs passives wants the secondary gate
about 90 mV below the slow MOS case, and the pull toward the MOS diode gives about
half of that. A shorter diode (80/0.2 um) gave more and mended the hot cases, but
broke the fast cold low-power cases (0.31 to 0.67), so it was undone. A smaller
pull resistor moved neither case by more than 1 mV.

Delta that would not fall cold
------------------------------

Holding the quad's Vce at fast_cold with the tank centred needs delta about four
times smaller there than at slow_hot. A flat sink current through the rsil strip
gives only about 1.9:1 between slow_hot and fast_cold, and a plain PTAT sink about
2.4:1. The LO-base sink is now a PTAT current less a flat share (0.6 of the
reference diode's), about 3.6:1, so delta is 0.028 V at fast_cold and 0.101 V at
slow_hot. A larger flat share (0.7) left the sink's diode at slow_cold with only a
few microamperes.

Window Vce read across a step boundary
--------------------------------------

The window row reads the larger Vce of the two sweep steps around the 1 dB point.
With the class-A followers, a cross capacitor 0.05 um smaller moved fast_cold's
input 1 dB point across -10 dBm, and the reading jumped from 1.568 to 1.636 V
because the upper step became the -8 dBm one. With the push-pull followers the input
1 dB point there lies at -13 dBm and even the upper step reads 1.573 V.

Push-pull raised the tank's Q
-----------------------------

The push-pull followers take the tank nodes' conductance below zero at 24 GHz
(-0.34 mS at typical), so the loaded Q rose from about 6.5 to about 9 and the spread
of the tank's peak over the corners from -0.9 and +1.0 GHz to -1.1 and +1.16 GHz,
wider than the 0.8 GHz allowed. The cmim and HBT corners move the peak about
0.35 GHz each and 105 C another 0.22 GHz. A smaller cross capacitor leaves the rest of
the node capacitance to weigh more, and 800 ohm dampers left the spread as it was.

Low-power window case below the sweep's jump
--------------------------------------------

The compression bench jumped from its reference step at -24 dBm to -16 dBm. With the
push-pull followers the low-power case of the window row (fast_cold, +3 dBm LO into
120 ohm) is already 1 dB down there, so the extractor refused the sweep. The jump now
goes to -20 dBm in low-power, where the 1 dB point lies at -17.7 dBm in.

Cross capacitor sized for gain
------------------------------

The 150 fF cross capacitors of the push-pull followers lift the tank's Q through the
cross loop, so the tank compresses at a smaller swing. 100 fF gave 0.3 dB more OP1dB
at slow_hot for 0.5 dB less gain, and 70 fF gave less (copies of one compression deck
at slow_hot, extracted signal path). A smaller emitter damper capacitor moved OP1dB by
-0.04 dB and more delta by nothing, so neither the damper's current nor the quad's
base-collector junction at the LO peaks limits the port there. At slow_hot the tank
nodes carry 139 mV of twice-LO common mode at 43.2 GHz, since the tank's common-mode
resonance lies near 28 GHz, and the image at 19.2 GHz is half the wanted tone, so the
followers and the quad spend headroom on tones other than 24 GHz.

A gate sink with gain on the MOS corner
---------------------------------------

To give the secondary gate the 55 mV between slow and fast MOS at 105 C that the null
wants, a degenerated NMOS sink (40/1 um over about 0.45 kohm) was added on vb2, its
gate on a divider of a Vbe of its own. It gave 48 mV hot and mended the fast hot
crossing (0.238 against 0.301), but it also multiplies its own Vbe by the node's
resistance over its source resistor, so vb2 moved 22 to 28 mV between the wcs and
bcs corners against 7 mV before, and the fast, cold, low-supply crossing with wcs
passives rose to 0.55 to 0.69 in low-power (ds_null, crossings configuration,
extracted signal path). Three sizings were tried and the sink was taken out. Any
extra sink on vb2 must also be fed through RV2 from a larger MPV2A, or the Vbe
reference collapses.

Tank capacitors moved to each node
----------------------------------

At slow_hot the tank nodes carried 139 mV of twice-LO common mode at 43.2 GHz, since a
cross capacitor is invisible to common mode and the common-mode resonance lay near
28 GHz. The tuning capacitance now goes from each tank node to vss (two 4.0 um
cmim), which keeps the differential tuning and lets the common mode see it. OP1dB at
slow_hot rose from -4.11 to -3.82 dBm and the low-power gain there from -0.69 to
+0.22 dB (compression and upconv benches, extracted signal path). Sized from the
cross capacitor's area (4.1 um), the extracted block tuned 0.13 GHz low, because the
new Metal5 and TopMetal1 routes bring their own capacitance.

Second capacitor lost a resistor's mask hint
--------------------------------------------

With the resistors placed before two identical cap_cmim cells in lc_load's script,
Magic wrote only R1's EXTBlock hint into the GDS, and LVS saw one rppd in place of
two. The hint list itself was right. Placing both capacitors before the resistors
writes both hints.

Output stage rows lost in a configuration edit
----------------------------------------------

Commit 42769b8 lost the output stage's rows of the project's own (op1db_hl_margin to
oip3_port) from signoff/prolinea.toml, because an edit of the null's rows restored
that file from a copy taken before the rows were added. The clean-clone CI run of
commit 59b3672 therefore did not judge them, and signoff ended FAIL on the three
pending rows under which nothing failed. Commit 3e71651 puts the rows back. Their
figures in the README come from the same CI run's records, and the two-tone figure
from a run of its bench on the same clone.

Fast hot secondary window from a short sweep
--------------------------------------------

The first sweep of the secondary gate's offset at fast_hot in high-linearity had no
run above 0 mV, so its window's upper bound was the sweep's end, 65.3 uA, not an edge
of the null. The final circuit sits at 70.3 uA there, where the null is 0.067. The
sweep was run again on this tree from -40 to +80 mV, and the null held at both ends
(0.138 and 0.132), so the bounds are now those ends.

Test copy inside the work tree
------------------------------

The first ``make ds-benefit`` copied the tree into build/ and applied the grounding
patch there, but both trees printed the same figures to the last digit. signoff
takes the project's root from git, and the copy sat inside the main checkout, so its
runs read the main tree's top. The script now makes the copy a repository of its
own, and the grounded runs show the patched instance line in their decks.

Vectors of one sweep lost at the next
-------------------------------------

Folding the stability bench's two fine sweeps into one loop first lost the crossing
figure, because a vector made with ``let`` belongs to the plot of its sweep and the
next ``ac`` starts a new plot. Each sweep now prints its figures before the next one
runs, and the figures match the bench before the change (typical, high-linearity).

Study copies of a listed cell
-----------------------------

A copy of bias_gen in a study deck was silently replaced by the listed schematic,
because signoff swaps every copy of a listed cell for its listed view. Study copies
need another subcircuit name. ``--at`` refuses a parameter that the deck never uses,
and a DC offset read with ``v()`` inside an AC plot is the AC response, so the
stability bench reads its base offset from an operating point after the sweeps.

IF quadrature source that stepped at the start
----------------------------------------------

The first runs of the quadrature top drove IF I as a cosine, whose source starts at
its peak. The operating point took that 89 mV as DC and charged the IF DC blocks,
which then discharged through the gate bias resistors during the run. The RF port
read -16.8 dBm at 21.6 GHz with a skirt of tones around it, and the lower sideband
moved by 6 dB between windows 60 ps apart (study deck of the quadrature top,
typical, not committed). With the IF off the LO read -45.9 dBm.
The bench source ``if_quadrature`` now starts IF I as a sine and delays IF Q by a
quarter period, so neither source steps, and the LO at the port reads -43 to -50 dBm.

Lower sideband selected
-----------------------

With the Q core's collectors crossed and its quad taking the Q phase as it leaves the
network, the lower sideband won. The network puts Q 90 degrees ahead of I, and IF Q
lags IF I, so the two products of the upper sideband cancel. The Q quad now takes
the Q phase inverted, and the upper sideband wins by 43 dB at typical (iq_upconv).

One RC-CR stage against the res and cap corners
-----------------------------------------------

A single RC-CR stage gives the Q output exactly jwRC times the I output, and a study
of it with ideal resistors and capacitors balanced the two phases within 0.04 dB at
every corner. With the kit's rppd and cmim, the product RC moves about +15 % at the
slow corners and -15 % at the fast ones, and the two phases differed by +1.8 and
-1.25 dB. The quads turned that into 1.1 dB of gain difference and about 13 degrees
of conversion phase at fast_cold, and the image rejection fell to 28.2 dB at
fast_cold and 29.1 dB at slow_hot (study deck, not committed). A polyphase stage
behind the network (lo_polyphase) passes the wanted sequence and cancels the other
where wRC = 1, so the residue of the first stage is cut to second order. The phases
now differ by at most 0.18 dB and 0.2 degrees, and the image rejection is 40 dB or
more at every corner (iq_lo and iq_upconv). Without half coils at the first stage's
outputs the bases got 0.36 V in place of 0.46 V (iq_lo study at typical), so both
stages have them.

Floating node between two series capacitors
-------------------------------------------

The I output's shunt capacitor was first two 74 fF units in series, to match the
Q path's units. Their middle node had no DC path, and ngspice found no operating
point. It is one 37 fF capacitor across the I outputs.

Common mode of the quadrature top's tank
----------------------------------------

With the RC-CR network's outputs wired straight to the bases, the tank of the
quadrature top showed -1.26 mS at 27.5 GHz in common mode at typical in
high-linearity and -1.38 mS in low-power (iq_stability, extracted signal path,
runs of the working tree before commit e2052cc). The I
bases had an inductive common-mode path through R1 and R2, the DC blocks and the
port's series coils to the source, and a quad with an inductive base is a
common-base stage with negative conductance at its collectors. Shorting the series
coils in a study copy gave +2.06 mS, and a resistor of 100 to 2000 ohm between the
base coils' centre tap and lob did not help. The polyphase stage and the half coils
at the first stage's outputs give the bases a common-mode path to lob alone, and the
least conductance is now 1.84 mS (fast_cold, low-power).

Tank of the quadrature top
--------------------------

The second core's collectors moved the tank's peak to 23.1 GHz at typical with the
planned 0.37 nH half coils (iq_stability, extracted signal path, runs of the working
tree before commit e2052cc). At 0.34 nH typical
was centred at 24.08 GHz, but slow_hot fell to 23.12 GHz and fast_cold rose to
25.08 GHz. At 0.335 nH typical reads 24.25 GHz and slow_hot 23.28 GHz, and fast_cold
still reads 25.26 GHz. The corners spread the peak over 2.0 GHz against a window of
1.6 GHz, as in the double-sideband top, so the coils favour slow_hot, where the gain
is least, and the row stays pending.

Compression sweep of the quadrature top
---------------------------------------

The stepped sweep of the double-sideband top starts at -24 dBm and jumps to -16 dBm.
The quadrature top has about 4 dB more gain, and at fast_cold with +3 dBm LO into
120 ohm it had already lost 2.2 dB at -16 dBm, so the extractor found no reference.
Its sweep starts at -30 dBm and jumps to -22 dBm in high-linearity, and -36 and
-32 dBm in low-power.

Cross connections of the polyphase stage
----------------------------------------

The first drawing of lo_polyphase ran each input on an unshielded TopMetal2 track.
The outer tracks had 1.2 to 1.6 fF more to vss than the inner ones, and the pair
that wraps from aq_n to ai_p coupled 1.07 fF against 2.7 to 3.0 fF for the others
(extracted netlist). Grounded TopMetal2 shields beside every track, grounded at the
bottom only, and a row pitch of 16 um in place of 13 um brought the spreads to
0.16 fF between inputs and 0.1 fF to vss, and the stage's own phase error at
typical to 0.013 degrees (LO network block bench of signoff/lo_polyphase.toml, extracted).

TopMetal1 enclosure of TopVia1
------------------------------

Magic places TopVia1 cuts 0.37 um inside the painted via area, so TopMetal1 drawn
flush with that area failed TV1.d in lo_quadrature. TopMetal1 overhangs each TopVia1
area by 0.1 um. In lo_polyphase the cross lane first ran 1.275 um above a capacitor's
TopMetal1 plate against the 1.64 um of TM1.b, and it was raised to 1.675 um.

Start-up under four DC blocks a line
------------------------------------

The startup bench loads vb1 and vb2 with a stand-in of 3 pF behind 5 kohm. Under the
quadrature top's load, two if_input blocks with four DC blocks on each line, vb1
settles in 99.4 ns at slow_hot in low-power against 59.9 ns with the stand-in, and
in 65.2 ns at slow_cold in high-linearity against 22.8 ns (startup and iq_startup,
schematic). The quadrature top's start-up bench therefore loads the lines with the
two if_input blocks themselves and runs in both ranges. Its row holds by 0.6 ns.

Power-down current below 1 uA
-----------------------------

Away from fast_hot the power-down current of either top is under 1 uA and still
falling when the run ends at 160 ns, by more than the post's 5 % settling tolerance,
so the post gives no figure there (0.31 to 0.82 uA in the last quarter of the run,
make iq-corners). The row is set at fast_hot, where the current settles, and
``make iq-corners`` checks power-down at fast_hot alone.

Capacitor of the I output sized from its area alone
---------------------------------------------------

The first lo_quadrature had C3 at 4.75 um, sized from the cmim's area term as half
of the 7 um series capacitors. With its edges the kit models it as 34.6 fF against
74.6 fF for C4, and the block bench read a phase error of 2.5 to 3.8 degrees at the
five corners (signoff run of signoff/lo_quadrature.toml, extracted, before the
resize). C3 is now 4.83 um and C4, C5 and the polyphase capacitors 6.85 um, which
centres wRC at 21.7 GHz with the rppd unit's 102 ohm, and the phase error is
0.05 degrees or less.

Loop variables in the balance bench's file names
------------------------------------------------

The first iq_balance deck wrote ``balance_$core.txt``, which ngspice reads as the
variable ``core.txt``, and compared the loop variable with ``eq``, which ngspice's
``if`` does not take for strings. Both runs failed. The deck now loops over the
numbers 1 and 2, compares them with ``=`` and writes ``balance_{$core}.txt``.

Lock check in a clone away from the shared folder
-------------------------------------------------

A clean clone of commit ce29f25 made under /tmp ran ``signoff run`` with its lock
check at N/A, "there is no ../shared/lock, so nothing was compared", and CI went
on; that run was stopped. Cloned beside the shared folder, the same commit's lock
check passed (2 of 2 items in signoff/prolinea.toml) and CI passed. Clean-clone CI
runs are made beside the shared folder, so that the lock is compared.
