Crossing corners and mismatch
=============================

The five signed-off corners pair slow MOS with slow passives and HBT, and fast with
fast. You can run each row's bench once at the crossings that they leave out with
``make crossings``, which uses the configuration crossings/crossings.toml outside
signoff/. The tables come from two runs of 2026-12-22, once with the core's
schematic (``make crossings SCHEMATIC=1``, every bench but enable) and once with the
extracted core (``make crossings``), on the tree before the secondary gate was
pulled toward a MOS diode. They were not run again after that change, and the null
case below gives the new figures. Rows that
the specification sets at the typical or the fast hot corner alone are shown for
information.

Crossing corners
----------------

============  =======  ======  =============  ======================
Corner        MOS      vdd     Temperature    res, cap, hbt
============  =======  ======  =============  ======================
ss_bcs_cold   ss       1.43 V  -40 C          bcs
ss_bcs_hot    ss       1.43 V  105 C          bcs
ff_wcs_cold   ff       1.58 V  -40 C          wcs
ff_wcs_hot    ff       1.58 V  105 C          wcs
ff_low_hot    ff       1.43 V  105 C          bcs
ss_high_cold  ss       1.58 V  -40 C          wcs
============  =======  ======  =============  ======================

Results, extracted core
-----------------------

Gain is from the upconv bench, OP1dB and Vce from the compression bench, the
conductance from the stability bench (least of both modes), the null from the
ds_null bench, and enable from the enable bench. Each cell gives the high-linearity
figure first and the low-power one second where the row has both.

============  =============  =====  =====  ===========  ===========  ===========  ========
Corner        Gain (dB)      OP1dB  Vce    Conductance  Null ratio   Enable       Start-up
============  =============  =====  =====  ===========  ===========  ===========  ========
ss_bcs_cold   +7.94 / +3.93  -0.45  1.573  0.71 / 0.52  0.34 / 0.26  27.5 / 26.3  55.5 ns
ss_bcs_hot    +4.80 / +1.62  -1.16  1.353  1.09 / 0.95  0.18 / 0.16  33.3 / 34.2  63.4 ns
ff_wcs_cold   +7.57 / +3.15  -4.13  1.411  1.26 / 1.03  0.23 / 0.21  32.9 / 24.2  44.4 ns
ff_wcs_hot    +2.64 / -0.24  -4.86  1.252  1.77 / 1.55  0.18 / 0.05  30.8 / 28.8  48.8 ns
ff_low_hot    +5.90 / +2.74  -1.62  1.319  1.17 / 1.01  0.22 / 0.16  26.7 / 25.8  51.6 ns
ss_high_cold  +6.01 / +1.98  -2.91  1.499  1.28 / 1.07  0.41 / 0.33  31.7 / 30.0  54.2 ns
============  =============  =====  =====  ===========  ===========  ===========  ========

OP1dB is in dBm, Vce in V at the 1 dB point, the conductance in mS and the enable
time in ns. Over two fixed-seed samples at each crossing the LO leakage was -30.9 dBm
at worst (ff_wcs_cold, high-linearity). The power-down current was 3.70 uA at
ff_wcs_hot and 3.36 uA at ff_low_hot.

Cases kept
----------

These cases failed or came near their limit, and each stands as a row at its own
corner in the crossings configuration that CI runs.

- The null misses at the two slow cold crossings, 0.34 at ss_bcs_cold and 0.41 at
  ss_high_cold in the high-linearity range (0.26 and 0.33 in low-power). At both the
  secondary pair over-cancels. At ss_high_cold the primary's larger Vds lowers its
  gm3 by about a fifth against slow_cold, and at ss_bcs_cold the low-resistance
  corner raises the primary current to 2.73 mA. A shift of the secondary gate alone
  trades these against fast_cold, so the gate reference's temperature slope has to
  change. The secondary gate is now pulled a third of the way toward a low-density
  NMOS diode, with a PTAT share in its I·R drop. The null then came to 0.079 and
  0.103 at ss_bcs_cold and 0.132 and 0.249 at ss_high_cold (high-linearity and
  low-power, ds_null, extracted core, runs after the table above), and both rows are
  met.
- The least tank-node conductance at ss_bcs_cold fell from 1.32 mS on the schematic
  to 0.52 mS with the extracted core, the least of every run. It still meets the
  specification and is kept as a row.
- In the schematic pass, the second leakage sample at ss_bcs_hot in low-power lost
  its operating point (timestep too small). The extracted pass and the crossings
  configuration measured it at -38.8 dBm. It is kept as a row.

Cases not measured
------------------

- The power-down extractor refused the four cold or slow crossings, because the
  current was still falling at the end of the record (60 to 300 nA and falling). The
  specification sets the power-down current at the fast corner and 105 C, which
  ff_wcs_hot and ff_low_hot cover.
- The schematic pass did not run the enable bench. Its figures come from the
  extracted pass only.
- ``--samples 2`` also started mismatch runs of the enable and power-down benches,
  which carry no samples in any row. Those runs were stopped to save time and gave no
  figure.

Supply power at ss_bcs_hot was 31.4 mW in high-linearity and 15.4 mW in low-power,
above the typical-corner limits of 30 and 15 mW, because the low-resistance corner
raises every bias current by about 17 %. The specification sets supply power at the
typical corner only.

Null over the supply range
--------------------------

The null depends on the supply, because the primary pair's Vds follows it. The
table below is one run of the supply corners of ``make ds-null-supply`` (at two jobs)
with the whole signal path extracted, on the working tree on top of commit a4833f7. The
secondary gate's sink mirror takes about two thirds of its current from a PTAT core of
its own, and the LO-base sink takes a PTAT share of its own, so that delta falls cold.
It covers the ds_null bench at 1.43, 1.50 and 1.58 V, at both temperature ends, both
MOS corners and both passive and HBT corners, in both ranges.

================  ===  ======  ===========  =============  ==========  ==========
Corner            MOS  vdd     Temperature  res, cap, hbt  Null, hl=1  Null, hl=0
================  ===  ======  ===========  =============  ==========  ==========
ss_low_cold_bcs   ss   1.43 V  -40 C        bcs            0.173       0.165
ss_low_hot_bcs    ss   1.43 V  105 C        bcs            0.051       0.257
ss_nom_cold_bcs   ss   1.50 V  -40 C        bcs            0.173       0.148
ss_nom_hot_bcs    ss   1.50 V  105 C        bcs            0.297       0.301 fail
ss_high_cold_bcs  ss   1.58 V  -40 C        bcs            0.168       0.095
ss_high_hot_bcs   ss   1.58 V  105 C        bcs            0.481 fail  0.199
ss_low_cold_wcs   ss   1.43 V  -40 C        wcs            0.116       0.188
ss_low_hot_wcs    ss   1.43 V  105 C        wcs            0.264       0.002
ss_nom_cold_wcs   ss   1.50 V  -40 C        wcs            0.129       0.179
ss_nom_hot_wcs    ss   1.50 V  105 C        wcs            0.037       0.075
ss_high_cold_wcs  ss   1.58 V  -40 C        wcs            0.128       0.127
ss_high_hot_wcs   ss   1.58 V  105 C        wcs            0.148       0.028
ff_low_cold_bcs   ff   1.43 V  -40 C        bcs            0.081       0.052
ff_low_hot_bcs    ff   1.43 V  105 C        bcs            0.115       0.042
ff_nom_cold_bcs   ff   1.50 V  -40 C        bcs            0.078       0.077
ff_nom_hot_bcs    ff   1.50 V  105 C        bcs            0.092       0.037
ff_high_cold_bcs  ff   1.58 V  -40 C        bcs            0.114       0.152
ff_high_hot_bcs   ff   1.58 V  105 C        bcs            0.067       0.140
ff_low_cold_wcs   ff   1.43 V  -40 C        wcs            0.046       0.070
ff_low_hot_wcs    ff   1.43 V  105 C        wcs            0.301 fail  0.196
ff_nom_cold_wcs   ff   1.50 V  -40 C        wcs            0.024       0.058
ff_nom_hot_wcs    ff   1.50 V  105 C        wcs            0.256       0.115
ff_high_cold_wcs  ff   1.58 V  -40 C        wcs            0.053       0.021
ff_high_hot_wcs   ff   1.58 V  105 C        wcs            0.226       0.009
================  ===  ======  ===========  =============  ==========  ==========

Three of the 48 figures miss. At ss, 1.58 V, 105 C with bcs passives the null is 0.481
in high-linearity, and at ss, 1.50 V, 105 C with bcs it is 0.301 in low-power. At ff,
1.43 V, 105 C with wcs passives it is 0.301 in high-linearity. The slow hot cases want
the gate higher and the fast hot cases want it lower, and the gate reference follows
the MOS corner by about half of what the null needs. A smaller RV2M, which gives the MOS
diode more of the gate, moved both cases by about 1 mV and was not kept.

The secondary gate has its own PTAT core because the shared core's 8:1 pair carries
the emitter-area mismatch of two single devices. Through the PTAT share of the sink it
moved the gate by 16 mV rms at slow_hot, against 4.5 mV from all the gate's own
devices. The core here is 4 unit emitters against 12 devices of 8 emitters, and the
gate's spread over five samples at slow_hot fell from 21 mV to 9 mV rms.

Mismatch sweeps
---------------

``make mismatch`` runs the leakage bench over 100 fixed-seed samples at the typical
corner in both ranges, and the compression bench over 20 samples at slow_cold in
the high-linearity range, both with the extracted core. The table is from the release before this tree, with gear integration, before
more of delta was taken from rsil and before the gate-bias resistors were cut to
0.75 kohm. It was not run again, and the smaller resistors raised the balanced
circuit's LO leakage by 4.3 dB at typical, so read the leakage rows as out of date.

==================  =======  ==============  ============  =========  ==================
Sweep               Samples  Worst           Where         Median     Standard deviation
==================  =======  ==============  ============  =========  ==================
Leakage, hl=1       100      -23.7 dBm       sample 17     -36.3 dBm  6.8 dB
Leakage, hl=0       100      -26.6 dBm       sample 17     -41.3 dBm  7.6 dB
OP1dB, slow_cold    20       -4.70 dBm       sample 19     -3.49 dBm  0.43 dB
==================  =======  ==============  ============  =========  ==================

Fourteen of the 100 high-linearity leakage samples lie above -30 dBm, and five of
the low-power ones.

The worst leakage sample meets the specification's -20 dBm with 3.7 dB to spare,
far less than the ten samples of the signed-off row suggest. The worst OP1dB sample
at slow_cold meets the specification's -6 dBm with 1.3 dB to spare, against -3.58 dBm
with no mismatch. Its spread comes from
the quad's and the pairs' mismatch, not from the drawn coupling, which is balanced.
