Design review
=============

The plan was reviewed before any circuit was designed, by reading the specification
and the plan and working each case by hand. The first cut was reviewed again by
reading its netlists and benches and simulating its schematic at corners and with
offsets outside the three it was signed off at (R17 to R22). The release candidate
was reviewed at supplies, LO levels and loads between and beyond the five corners
(R23 to R27). The landing of the drawn signal path was reviewed from its clean-clone
CI run and simulated beyond the five corners (R33 to R37, and M1 to M3 for its minor
findings). The plan of the quadrature variant was reviewed before it was built
(R28 to R32). The cases that failed
or came near a limit at the crossing corners follow as C1 to C4. The table keeps
every finding with its failing case, the fix and the test or run that covers it.
A finding whose test is not built yet names the pending entry that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A constant-gm reference left the pair and sink currents at 0.48 to 0.7 of
       typical at slow_cold and 1.4 to 2.0 at fast_hot, so OP1dB fell to -6.3 to
       -9.4 dBm and supply power reached 51 mW.
     - blocker
     - Temperature-flat reference (PTAT plus CTAT currents over rppd, self-biased,
       no amplifier); replicas only set gate voltages.
     - Block bench ``bias`` at the three corners; rows op1db_hl and quad_vce.
   * - R2
     - The emitter followers show a negative input conductance above 20 GHz, and the
       differential load does nothing for common mode, so the tank nodes reached
       -2.8 mS at 36 GHz in common mode.
     - blocker
     - rppd damping from each collector to vdd, a base stopper in each follower and a
       series RC from each emitter to vss.
     - Row output_stability, both modes and both ranges.
   * - R3
     - At 14 to 30 uA a line the IF DC blocks took 100 to 185 ns to recharge at
       enable, and a final level taken at 140 ns hid a 50 ns tail.
     - serious
     - At least 0.1 mA a bias line at enable, and settling measured against a
       reference run with en held high, with a drift check on the reference.
     - Rows enable_time and bias_startup; the settling extractor's tests.
   * - R4
     - Low-power gain fell to about -3.4 dB at slow_cold.
     - serious
     - Flat currents, the secondary pair kept on in low-power, +1 dB typical target.
     - Row conversion_gain_lp.
   * - R5
     - The 19.2 GHz lower sideband, 8 to 9 dB down, raised the peak collector and load
       currents by 1.35 to 1.5 times and was left out of the swing budget.
     - serious
     - Sinks and Vce sized on the peak of both sidebands; the lower sideband level is
       printed by the upconv bench for the datasheet.
     - Rows op1db_hl and quad_vce; ``upconv`` prints lsb_dbm.
   * - R6
     - Current-density replicas with a constant-gm current left 12 to 90 % of the
       primary's gm3 uncancelled at the temperature extremes.
     - serious
     - The flat reference of R1.
     - Block bench ``ds_null`` at every corner under the project's row ds_null_ratio;
       stretch row oip3_hl (model bench).
   * - R7
     - An undriven en near mid-rail drew about 0.1 mA through a kit inverter with the
       bias half on, and an unknown en gave unknown controls.
     - serious
     - Weak pull-downs on en and hl in the bias generator, hl gated by en, and the
       unknown-input test defined with en low and hl at 0, 1, x and z.
     - ``powerdown`` bench with en released through a kit tri-state buffer; row
       ctrl_bench (the ``ctrl_rtl`` bench on the RTL and the synthesised gates) with
       the planted fault ctrl_hl_ungated.
   * - R8
     - A clockless decoder has no timed path, so its slack came out infinite or
       missing, and the stock platform timed at 1.08 and 1.32 V.
     - minor
     - Virtual clock on every port, the 1p35V and 1p65V libraries, 5 % derate, and a
       flow bench that fails when no path is timed.
     - Rows ctrl_routed and ctrl_slack (the ``ctrl_flow`` bench).
   * - R9
     - A sweep sized at typical could end below the 1 dB point where the currents are
       higher.
     - minor
     - The compression sweep steps on until the gain is past 1 dB down, and the
       extractor fails when it finds no crossing.
     - Compression extractor tests, including a record with no crossing.
   * - R10
     - About 2.2 million whole-circuit time steps fit two cores only at 3 ms a step.
     - note
     - A 2 ps step ceiling in the enable bench and no planted fault on enable_time.
     - CI log and the run times in the README.
   * - R11
     - Extracted gain and leakage could miss while every row passed on the schematic
       core, and nothing asked for DRC or LVS.
     - serious
     - ``mixer_core`` gets its layout key in the models configuration and a
       configuration of kind analog of its own.
     - The configuration of kind analog for the core (DRC, LVS and row
       conversion_gain_hl on the extracted core) and the layout key in the models
       configuration, so every row that simulates the core simulates it extracted.
   * - R12
     - A power-down bench that held en low from the start could find the reference in
       its zero state and miss the current left running in a frame gap.
     - serious
     - en is high with IF and LO on, then driven low, and in a second run released
       through a tri-state buffer, at hl 0 and 1.
     - Row powerdown_current from the ``powerdown`` bench.
   * - R13
     - Crossing cases kept in a configuration that CI skips could be undone later.
     - serious
     - One-off crossing runs outside signoff/, and every failed or mended case as a row
       in the crossings configuration that CI runs.
     - ``make crossings`` and the crossing rows in the configuration that CI runs
       (see the crossings report).
   * - R14
     - A command bench that included the leaves ahead of the signed-off netlist
       simulated the schematic core.
     - serious
     - The top includes no leaf; a command bench includes only the signed-off netlist
       and the top, and fails on a redefinition warning.
     - The ``model`` bench's log check and the row model_agreement on the
       extracted core.
   * - R15
     - LVS does not look at placement, so a quad drawn in a plain row passes every
       check.
     - serious
     - A geometry check of the project's own on the built GDS, with its planted fault.
     - The centroid check on the built GDS in CI, its known-answer layouts, and the
       planted fault quad_out_of_centroid.
   * - R16
     - A half-current follower fault was caught on transistors without moving the
       model, and a replica fault moved no binding row.
     - serious
     - The project's rows ds_null_ratio and the model's own gain row, each with its
       planted fault.
     - Row ds_null_ratio in both ranges with the planted fault
       mos_reference_density; row secondary_current_slow_hot_hl with the planted
       fault secondary_reference_density; rows conversion_gain_hl and model_gain_hl
       with the planted fault tank_capacitor_doubled, one entry each (R35).
   * - R17
     - The gain and null corner, slow and hot at low supply, was not among the
       three corners. There the first cut gave -3.53 dB of low-power gain and a null
       ratio of 0.376.
     - blocker
     - Corner slow_hot. Tank retuned and damped to a loaded Q near 5.5, low-power
       primary current raised to 2.0 mA a side, and the secondary gate taken from
       a Vbe less a flat I·R drop in place of its replica.
     - Every row at slow_hot, and ds_null_ratio in both ranges.
   * - R18
     - The quad Vce corner, fast and cold at high supply, was not among the three,
       with 1.50 V at the 1 dB point and a null ratio of 0.33.
     - serious
     - Corner fast_cold. LO base offset cut from 0.10 to 0.07 V.
     - Rows quad_vce and ds_null_ratio at fast_cold.
   * - R19
     - One minimum-size diode set both follower sinks, and a 15 mV offset on it took
       OP1dB at slow_cold below -6 dBm.
     - serious
     - A four-finger diode of the sink fingers in the sink row with dummies, its
       drain brought near the emitter level by a series device.
     - Row op1db_mismatch_hl, five fixed-seed samples at slow_cold, and
       ``make mismatch``.
   * - R20
     - The flat-current claim of R1 was guarded by no row, so CI never ran the bias
       bench.
     - serious
     - Rows bounding the primary replica, secondary gate reference and follower
       sink currents to 0.85 to 1.2 of typical in both ranges.
     - Rows bias_primary_hl, bias_primary_lp, bias_secondary_hl,
       bias_secondary_lp, bias_sink_hl and bias_sink_lp.
   * - R21
     - The start-up check passed any settled current above 1 uA.
     - serious
     - Each settled current is compared with an instance enabled from the start,
       within 10 %.
     - Row bias_startup.
   * - R22
     - About 6 fF of unbalanced LO-to-collector coupling reaches -20 dBm of leakage
       once drawn, and the core's inner nets had no wire-load estimate.
     - serious
     - Wire-load estimates on the common emitters before drawing, point-symmetric
       quad wiring, and balanced common-emitter buses.
     - Row lo_leakage on the extracted core; the extracted coupling capacitances
       in the design notes.
   * - R23
     - The null missed at ff, 1.43 V, -40 C: 0.340 with bcs and 0.356 with wcs
       passives in high-linearity, and twelve of twenty mismatch samples above 0.3,
       because the primary's Vds follows the supply and the secondary gate did not.
     - serious
     - The secondary gate is fed from vdd through RV2V, so it follows the supply by
       0.17 V a volt (bias generator at typical, 1.43 and 1.58 V, schematic), with
       a stronger pull toward the MOS diode and a larger high-linearity step. At
       fast MOS, 105 C and wcs passives the null stays open: 0.431 at 1.43 V,
       where no secondary gate held it, 0.366 at 1.50 V and 0.301 at 1.58 V
       (``make ds-null-supply``, extracted signal path, after delta was raised
       20 mV hot for the window's OP1dB). It needs a larger secondary pair.
     - Rows ds_null_ratio_ff_low_cold_bcs (five fixed-seed samples) and
       ds_null_ratio_ff_low_cold_wcs in the crossings configuration; the supply
       table from ``make ds-null-supply``; rows secondary_current_* for the
       secondary pair's operating point.
   * - R24
     - The quad's Vce reached 1.588 V with +3 dBm LO and 1.681 V into 200 ohm at the
       1 dB point at fast_cold, against a base-current reversal at 1.606 V.
     - serious
     - An operating window in the datasheet: LO -3 to +3 dBm, load 100 to 120 ohm,
       IF at most -10 dBm. Delta now falls cold: the LO-base sink is a PTAT current
       less a flat share, so delta is 0.028 V at fast_cold and 0.101 V at slow_hot
       (0.061 and 0.114 V before), which holds the cold Vce with the tank centred
       (R36).
     - Row quad_vce_window at fast_cold in both ranges, +3 dBm LO into 120 ohm.
   * - R25
     - With +3 dBm LO the OP1dB at slow_hot fell to -5.83 dBm, and -5.98 dBm in the
       worst of five mismatch samples.
     - minor
     - Delta from the LO-base sink's PTAT share, 0.101 V at slow_hot, keeps the quad
       out of saturation on +3 dBm LO peaks there while it falls cold (R24).
     - Row op1db_mismatch_lo_high at slow_hot, +3 dBm LO, five fixed-seed samples.
   * - R26
     - Wire resistance is not extracted. With it the high-linearity gain at slow_hot
       is +0.95 dB against +1.31 dB with capacitance alone.
     - note
     - None in CI. The datasheet gives the figure as an estimate of the wiring's
       resistance.
     - The datasheet's gain notes.
   * - R27
     - The gain falls about 0.03 dB/K, from +8.53 dB at -40 C to +4.11 dB at 105 C
       at the typical process in high-linearity.
     - note
     - None. The datasheet plots gain against temperature, so that a transmit chain
       can plan its gain trim.
     - ``make gain-temp-plot`` and its plot in the datasheet.
   * - R28
     - A resistive quadrature network cannot drive two quads: a one-stage RC network
       at +3 dBm gives at most 0.26 V at the bases and a two-stage one 0.15 V,
       against the 0.39 to 0.42 V that the double-sideband top puts there at 0 dBm.
     - blocker
     - An RC-CR pair of 200 ohm differential (lo_quadrature) matched to the port by a
       0.423 nH series coil a side, a polyphase stage behind it (lo_polyphase), and
       half coils to lob at the outputs of both stages, tuned above the loads'
       resonance. The bases get 0.425 V or more over the band at every corner, small
       signal, and 0.45 V or more in operation at 21.6 GHz.
     - Rows iq_lo_drive_i, iq_lo_drive_q and iq_lo_drive_band of the quadrature top;
       the block rows of lo_quadrature and lo_polyphase.
   * - R29
     - The image-rejection budget went to the LO network alone.
     - serious
     - The network gets at most 1 degree and the cores' gains at most 0.2 dB apart.
       A single RC-CR stage of kit devices left 1.8 dB between the phases at the res
       and cap corners and 28.2 dB of rejection at fast_cold (design notes), so the
       polyphase stage was added.
     - Rows iq_image_rejection (every corner), iq_image_rejection_mismatch (10
       samples at typical), iq_core_balance and iq_lo_phase.
   * - R30
     - LO followers broke the low-power budget.
     - serious
     - A passive network, and budgets of 40 and 24 mW at typical.
     - Rows iq_power_hl and iq_power_lp.
   * - R31
     - A second top with its own enable runs at five corners cannot fit CI's time.
     - serious
     - The variant's enable, power-down and start-up rows run at their governing
       corner only, each with its reason, and ``make iq-corners`` runs them at all
       five outside CI.
     - The CI log's time; ``make iq-corners``.
   * - R32
     - The tank cannot be retuned inside lc_load for the second core.
     - serious
     - Half coils of 0.335 nH in the variant's top in place of the planned 0.37 nH,
       which put typical at 23.13 GHz. The common-mode damping holds with 1.84 mS at
       worst. The peak misses its window at fast_cold (signoff/pending).
     - Rows iq_tank_peak, iq_output_stability and iq_conversion_gain_hl and _lp.
   * - R33
     - The null at slow_hot in high-linearity read 0.291 nominal, and two of five
       fixed-seed samples exceeded 0.3 (0.309 and 0.319).
     - serious
     - A larger PTAT share in the secondary gate's I·R drop, from a PTAT core of its
       own so that vb2 no longer carries the shared core's emitter-area mismatch,
       and a 2 um sink mirror. The spread of vb2 fell from 20.6 to 9.4 mV rms.
       One of five samples still reads 0.370 in the CI run of commit 5fca6e9
       (signoff/pending), since slow MOS wants the gate higher hot than the
       reference follows.
     - Row ds_null_ratio_mismatch_slow_hot, five fixed-seed samples in both ranges.
   * - R34
     - The pending reason for the null at ff, 105 C, wcs said that no gate bias held
       it. An offset on the secondary gate of -80 to -140 mV held it at 1.43 V.
     - serious
     - The PTAT share of R33 lowers the gate hot. The crossings rows at ff, 1.43 and
       1.50 V, 105 C, wcs read 0.301 and 0.256 in high-linearity (CI run of commit
       5fca6e9), so the first still misses by 0.001. The pending text now gives the
       true cause, that slow MOS wants the gate about 55 mV above fast MOS hot and
       the reference follows the MOS corner by 4 mV there. Three further changes
       were tried and recorded (design notes).
     - Rows ds_null_ratio_ff_low_hot_wcs and ds_null_ratio_ff_nom_hot_wcs in the
       crossings configuration; the supply table in the crossings report.
   * - R35
     - No planted circuit fault moved a model figure.
     - serious
     - A second entry of tank_capacitor_doubled aimed at model_gain_hl.
     - The faults check of signoff/prolinea.toml.
   * - R36
     - The tank peaked at 23.15 to 23.5 GHz at typical and 22.25 to 22.55 GHz at
       slow_hot, and lc_load's row could not see it.
     - serious
     - The tank is tuned by a 4.0 um cmim from each node to vss in place of the
       cross capacitor, with delta falling cold (R24). The tank peaks at 24.14 to
       24.28 GHz at typical and 23.21 to 25.37 GHz over the corners, where the cmim
       and HBT corners and temperature move it about 1.1 GHz either way, so the
       0.8 GHz window is missed at fast_cold (signoff/pending). lc_load's bench
       takes the load measured in the whole extracted circuit, and its window is
       23.5 to 24.6 GHz.
     - Rows tank_peak_typ and tank_peak (stability bench, quad switched by a DC
       offset on its bases); lc_load's row tank_resonance.
   * - R37
     - The followers, not the derivative-superposition stage, set the port's
       linearity, lost 3.5 dB from tank to port and drew 12 of the 19 mA.
     - serious
     - Push-pull followers: each sink's gate is fed from the opposite output through
       100 fF and biased from ibf through 80 ohm of rsil, with 5.3 mA sinks, and the
       tank tuned from each node to vss. At slow_hot the gain rose from +1.65 to
       +4.83 dB and OP1dB from -4.88 to -3.83 dBm, and the power at typical fell to
       26.49 mW (CI run of commit 5fca6e9). OP1dB with margin and the port's OIP3
       still miss (signoff/pending). Grounding the secondary gate moves the port's
       OIP3 by less than 1 dB, so no fault is planted on the two-tone row.
     - Rows op1db_hl_margin, conversion_gain_hl_margin, conversion_gain_lp_margin,
       power_hl_margin, power_lp_margin and oip3_port (twotone bench); the
       datasheet's table of ``make ds-benefit``.
   * - M1
     - The secondary current windows were not derived again after delta moved.
     - minor
     - Windows derived again from offset sweeps of the secondary gate, on the
       circuit before the PTAT share got its own core (fast_hot in high-linearity
       on the final circuit).
     - Rows secondary_current_*.
   * - M2
     - lo_input's row read 1.4e-14 dB and could not fail, and the base drive was held
       by no row.
     - minor
     - A row on the base drive at 0 dBm LO, at least 0.3 V peak differential.
     - Row lo_base_drive in lo_input's configuration.
   * - M3
     - ef_buffer's sink_ratio was the mean of the two sinks.
     - minor
     - The block bench reads each sink.
     - Rows sink_ratio_p_hl and sink_ratio_n_hl in ef_buffer's configuration.
   * - M4
     - 1 ns supply rise: secondary PTAT core misses its start-up kick; bias settles
       in 263 ns at slow_cold, low-power (whole top, signal path extracted, no bench).
     - note
     - None to the circuit; the documents name the 100 ns rise.
     - None.
   * - C1
     - At the slow cold crossings the secondary pair over-cancels the primary's gm3:
       null ratio 0.34 at ss_bcs_cold and 0.41 at ss_high_cold, high-linearity
       (``make crossings``).
     - serious
     - The secondary gate is pulled a third of the way toward a low-density NMOS
       diode, with a PTAT fifth in its I·R drop, so it follows the MOS corner
       (0.079 and 0.132 at the two crossings, high-linearity, extracted core).
     - Rows ds_null_ratio_ss_bcs_cold and ds_null_ratio_ss_high_cold in the
       crossings configuration.
   * - C2
     - The least tank-node conductance at ss_bcs_cold fell from 1.32 to 0.52 mS
       with the extracted core (``make crossings``).
     - minor
     - None needed, the row is met. Kept so that a later cut in damping shows.
     - Row output_stability_ss_bcs_cold in the crossings configuration.
   * - C3
     - One leakage sample at ss_bcs_hot in low-power lost its operating point on the
       schematic core (``make crossings SCHEMATIC=1``).
     - minor
     - None. The extracted core converges there, at -38.8 dBm.
     - Row lo_leakage_ss_bcs_hot in the crossings configuration.
   * - C4
     - At the four slow or cold crossings the power-down current was still falling
       at the end of the record, so the extractor gave no figure.
     - note
     - None. The specification sets power-down current at the fast corner and
       105 C, which two crossings and the signed-off corner cover.
     - Row powerdown_current at fast_hot; the crossings report.
