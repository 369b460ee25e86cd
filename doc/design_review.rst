Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan.
Each finding below was shown with a failing case. The table gives the fix that went into the design and
the test or run that covers it. "Open" means the covering test belongs to a part that is not built yet
and stands on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The carrier is exactly 4·f_s, so the DAC hold images at f_b ± 8·f_s mix onto the image bin through
       the LO fundamental and third harmonic. An ideal staircase reads only 32 to 39 dB of image rejection.
     - Serious
     - A MIM across each R_L puts a reconstruction pole at each DAC output (see case S2 below for its
       range).
     - ``ssb`` image_rejection_db at every corner; the recorded ``make dclk-phase`` sweep at tt.
   * - R2
     - At 51% CLK duty the I-to-Q spacing is 1.8° off and image rejection falls to 28 dB. A PULSE whose
       width is half the period is itself 54% at mid-swing.
     - Serious
     - CLK is specified at 50 ± 0.25% at the crossing. Bench pulse widths are half the period less one
       edge, and the ``ssb`` bench prints the mid-swing duty of its own CLK (duty_clk_pct).
     - Row bench_clock_duty on ``ssb`` duty_clk_pct; the recorded ``make duty`` runs at 49.75% and
       50.25% at tt and ss_cold.
   * - R3
     - A model whose V_LSB is read on the loaded DAC node is about 2 dB low, and it had no k_sw term.
     - Serious
     - V_LSB and V_OS are open-circuit values (R_L times the cell currents steered to each node, read
       at the operating point). The commutator's loss is in each path's complex gain, taken from the
       output phasors with the real divider and the extracted core, and G_buf from the same full-scale
       run of out_buffer.
     - Row model_agreement at every corner (worst 0.16 dB at ff_hot); the extraction's unit tests on
       records with a known answer.
   * - R4
     - With the on switch's gate at 0 V a pfet_01v8 switch sits near 1.0 V at ss_cold, so the source and
       cascode leave saturation.
     - Serious
     - pfet_01v8_lvt switch pairs, sized so that VDD - V_SG(switch) covers the stack at ss_cold.
     - Rows dac_source_headroom and dac_cascode_headroom on the ``dac_op`` bench at every corner;
       ``ssb`` carrier_leakage_dbc at ss_cold.
   * - R5
     - The sum node swings 0.06 to 0.36 V per side, so a small bootstrap current limits the falling slew
       at the output and costs up to 1.6 dB.
     - Serious
     - At least 0.2 mA of each side's 0.5 mA flows in the bootstrap follower, and its sink keeps 0.1 V at
       the trough at ss_cold.
     - ``ssb`` ssb_mv at every corner; ``buffer`` bench g_buf, boot_ma and sink_vds_min_mv.
   * - R6
     - A step applied ahead of the R_S/2·C_sum pole hides a 37% follower overshoot.
     - Serious
     - The ``buffer`` bench applies its step with a series source between C_sum and the follower's gate,
       with a 20 ps edge.
     - ``buffer`` overshoot_pct at every corner (buffer_stability).
   * - R7
     - VBP gates all 254 unit sources, and 20 µA alone takes 120 to 180 ns to pull it down after the
       supply ramp.
     - Serious
     - A start-up pull-down in bias releases once the mirror conducts.
     - ``startup`` ssb_mv (function_tt, function) and rows bias_settle_vbp, _vbpc, _vbo and _vbn on its
       settle_* figures at every corner; the ``bias_start`` bench.
   * - R8
     - The CI time rested on an estimated run cost.
     - Serious
     - Each whole-circuit bench was timed at all three corners (see the cost table in the design notes),
       every whole-circuit record ends at settling plus 80 ns, and the trim row runs 2 samples.
     - The cost table; CI's own time.
   * - R9
     - The TG PMOS never conducts at 0 to 0.44 V, and the NMOS has little overdrive at the top of the
       swing at ss_cold.
     - Minor
     - The NMOS alone is sized for R_on at most (R_L + R_S)/5 at 0.44 V and ss_cold, and the PMOS is
       minimum size.
     - Row switch_ron on the ``switch_ron`` bench at every corner; ``ssb`` at ss_cold.
   * - R10
     - The sum-node pole window was narrower than the kit's RC spread.
     - Minor
     - A window of 0.72 to 1.35 GHz, with each corner's |H_p| in the gain chain.
     - Row sum_pole on the ``switch_ron`` bench, with the output buffer as load, at every corner;
       later the model's f_p.
   * - R11
     - The head resistance of res_high_po carries 6.3%/√w of mismatch, so a narrow R_L pair alone
       breaks the offset budget.
     - Minor
     - R_L and R_S are drawn 5.73 µm wide.
     - ``ssb`` carrier_leakage_dbc with 8 samples at every corner.
   * - R12
     - The logic's supply line was about 60% low.
     - Minor
     - 0.2 mA is booked for the logic.
     - ``ssb`` supply_ma at tt.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The rows hold with the switch quad extracted, but the plan used the extracted mixer_core only on its
       own bench and then removed its wire loads. Unbalanced LO-to-sum coupling of 2 fF alone gives about
       -29 dBc of carrier, which no row would see.
     - Serious
     - mixer_core is drawn, and every bench that holds it (``ssb``, ``startup``, ``trim``, ``buffer``,
       ``lo_edges``, ``divider``) simulates its extracted netlist. Its CW* estimates are removed.
     - Every whole-circuit row on the extracted core, and the ``model_params``, ``model`` and ``evm``
       benches, which simulate it too.
   * - S2
     - With the reconstruction pole at 250 MHz at ff_hot and the DCLK phase at which the hold-image terms
       add, the hold image reaches -43.7 dBc and the budget closes at 29.5 dB. The locked bench holds one
       DCLK phase.
     - Serious
     - The reconstruction pole is designed for 100 to 165 MHz over the corners, which restores about
       -47 dBc. The DCLK phase is a parameter of the whole-circuit benches.
     - Row reconstruction_pole on the ``dac_op`` bench at every corner; the recorded
       ``make dclk-phase`` sweep at tt. The locked ``ssb`` bench keeps one DCLK phase.

Review of the first circuit
---------------------------

The first whole circuit was reviewed by reading its netlists and benches and by rerunning the ``ssb``
bench at ss_cold with the DAC nodes, sum nodes and LO gates saved, nominal and with the sign-off run's
8 samples.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - LO_I and LO_IB were both high for about 93 ps at each transition at ss_cold, so each commutator
       joined its DAC pair through two switches for 7% of the period. Sample 3 at ss_cold read a 4.3% I/Q
       swing error and 33.1 dB of image rejection.
     - Serious
     - Each lo_driver is a NAND of its divider phase and its partner's NAND output, then the output
       inverter, so the two nfets of a pair never conduct together.
     - Row lo_overlap on the ``lo_edges`` bench at every corner, with the gap printed (lo_gap_ps) and the
       turn-on level found by a replica at the DAC common mode; ``ssb`` image_rejection_db with 8 samples
       at every corner; ``make mismatch``.
   * - V2
     - The DAC swing loaded by the running commutators was 276 mV at ss_cold against the 400 mV that the
       specification sets at each DAC.
     - Serious
     - The overlap is gone and I_FS is 518 µA at tt, which gives 416 mV of loaded full scale in the sign-off run.
     - Row dac_swing_loaded on ``ssb`` dac_swing_mv at tt; ssb_amplitude and supply_current; the
       margin goals on them.
   * - V3
     - The buffer bench fed the follower from a network that the design no longer had.
     - Serious
     - The ``buffer`` bench drives out_buffer from the extracted mixer_core, with both real DACs at
       mid-code on the real bias, and applies its step between SUMP/SUMN and the gates.
     - buffer_stability at every corner.
   * - V4
     - A mismatch sample is not the same chip in two benches, so block benches cannot give one sample's
       model parameters.
     - Serious
     - The ``ssb`` bench prints the I/Q swing and phase errors at the DAC nodes and the LO phase error at
       the TG gates from the same run as its rows, each with its own printed row.
     - Rows iq_swing_error, iq_phase_error and lo_phase_error (printed, stretch) with 8 samples at every
       corner. The ``evm`` bench takes all of a sample's parameters from one ngspice run of iqmod_analog
       with alterparam between the sets of codes (row evm, 8 samples at every corner).
   * - V5
     - CI time headed for about 40 minutes.
     - Serious
     - The ``trim`` bench measures the carrier and its response to a code offset in one record and checks
       the result in a second.
     - The run-cost document; CI's own time.
   * - V6
     - The output carries hold-image and LO-harmonic spurs that no row limits.
     - Minor
     - None in the circuit.
     - The datasheet's output spectrum with its spur table, from the ``ssb`` run at tt.

Review of the plan for the remaining work
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Faults rerun their rows after every other check with the cores shared, so a fault aimed at a
       whole-circuit or model row adds 9 to 18 minutes.
     - Serious
     - The layout fault is aimed at LVS of mixer_core, the circuit fault on the model at the
       ``model_params`` bench at tt alone (about 25 s), and the logic fault at the logic bench.
     - The run-cost document; CI's own time.
   * - W2
     - A pair crossing exactly at mid-swing still conducts together for about 16 ps at ff_hot, where the
       switch turns on near 0.6 V.
     - Serious
     - The overlap is judged at the DAC common mode plus V_th, found in the same run by a replica of the
       commutator nfet, and the pair keeps a gap there at every corner.
     - Row lo_overlap at every corner; ``make mismatch`` at ss_cold and ff_hot.
   * - W3
     - The model has no term for I/Q imbalance after the DAC nodes.
     - Serious
     - The model carries a complex gain for each path and a carrier phasor, taken from the output
       phasors with I alone, Q alone and both at mid-code, with the real divider and the extracted core.
     - Rows evm and model_agreement at every corner; rows model_iq_gain_balance and
       model_iq_phase_balance at tt.
   * - W4
     - A layout fault of one LO wire a track longer moves the skew by under 0.1 ps and is never caught.
     - Minor
     - The layout fault leaves out the via that lands the outer drivers' drops on their LO tracks, which
       LVS catches.
     - The [[fault]] of the mixer_core configuration.
   * - W5
     - The supply table was out of date, leaving about 0.6 mA of headroom, not 1.0.
     - Minor
     - The supply is measured on the extracted core at tt and held by a goal of 3.6 mA.
     - supply_current and its goal.
   * - W6
     - ff transistors at 85 °C with res and cap high put the sum pole near 0.60 GHz.
     - Minor
     - None in the circuit. ``make crossed`` reads 685 MHz there; only removing the sum MIMs met the
       floor, which departs from the specified low-pass node, so the case stands on the pending list.
     - ``make crossed`` (doc/records).
   * - W7
     - The benches' stand-ins held the DAC and sum nodes at the first cut's 0.2 V.
     - Minor
     - The ``buffer``, ``lo_edges`` and ``switch_ron`` benches drive their neighbours from the real DAC
       pair and bias, and ``dac_op`` sets its sum stand-in to I_FS·R_L/2 from its own open-circuit run.
     - The block rows at every corner.

Review of the drawn core and the model
--------------------------------------

The landed design, with every specification row met, was reviewed by reading its netlists, its sign-off
report and the ``ssb`` records of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The DAC transitions add a differential offset that depends on the signal. At tt the mean of
       DAC_IP - DAC_IN over the tone record sat about 1 mV from the mean of its settled levels, and the
       carrier with the tone read -49.5 dBc at tt and -43.3 dBc at ss_cold against about -60 dBc static.
     - Serious
     - A latch in every DAC cell, transparent while DCLK is low, with matched sides into the switch
       drivers, so every cell switches on DCLK's falling edge whatever flop drives its line.
     - Rows dac_dynamic_offset_i and dac_dynamic_offset_q (±0.25 mV) with 8 samples at every corner;
       carrier_leakage with its -45 dBc goal; the model bench's carrier_excess_db with its 3 dB goal.
   * - X2
     - The LO phase error at the TG gates had a σ of 0.79° at ss_cold against the budget's 0.5°, and 2 of
       32 samples fell under the 36 dB image goal.
     - Serious
     - The divider's falling-edge devices, which set the crossing, were widened and its keepers shrunk.
     - ``make mismatch`` at ss_cold and ff_hot, recorded.
   * - X3
     - Three block targets kept the sign-off open: the sum pole at ff, 85 °C, res and cap high, the
       reconstruction pole at the two crossed passive corners, and the buffer gain at ff_hot.
     - Minor
     - R_S drawn 2.85 µm wide with one sum MIM unit a side; part of each reconstruction MIM replaced by an
       n+/p-well junction that follows the transistor corner; buffer_gain given out_of_reach with three
       recorded designs.
     - ``signoff run --release`` on the three configurations; the records of ``make buffer-attempts`` and
       ``make dac-attempts``.
   * - X4
     - The core's configuration carried its own corners.
     - Minor
     - signoff/mixer_core.toml includes the locked mixer_core.limits.toml.
     - ``signoff lock``.
   * - X5
     - The datasheet's typical output common mode mixed nominal tt with sample 1 at the other corners,
       and the bias_start bench was listed with no row.
     - Minor
     - The model bench prints the output common mode of its nominal whole-circuit run at every corner,
       which the datasheet quotes. bias_start left the sign-off configuration and runs in ``make crossed``.
     - The datasheet's typical table; the crossed-corner records.
   * - X6
     - The sum-pole row read the switch_quad schematic of a drawn cell, 40 to 50 MHz above the drawn node.
     - Minor
     - switch_ron drives the extracted mixer_core with its LO inputs held.
     - Row sum_pole at every sign-off and crossed corner.

Review of the plan for release and calibration
----------------------------------------------

The plan's sections on release and carrier calibration were reviewed against the landed design. The
calibration is not built yet, so its findings stay open except where this release carries them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - A loop that nulls the static carrier leaves the carrier that the transitions add, -42.0 to
       -44.7 dBc at ss_cold.
     - Serious
     - The cure of X1 first, with its dynamic-offset rows. The model carries a dynamic offset per
       switched DAC unit for each path (DYN_I, DYN_Q), taken from a tone record of the same chip: the
       whole circuit's record in the ``trim`` bench, and the parameter deck's own record in the
       ``model`` bench. The calibration's zero pattern then carries its own share of it. The parameter
       deck's record does not reproduce the whole circuit's dynamic offset (see the design notes), so
       the ``evm`` bench's model carries none.
     - Rows dac_dynamic_offset_i and dac_dynamic_offset_q, cal_residual_model (``evm``, 8 samples at
       every corner) and cal_residual (``trim``, the model's trims on transistors, 2 samples at every
       corner).
   * - Y2
     - The parameter run and the transistor check of a calibration would simulate different chips.
     - Serious
     - The ``trim`` bench takes the carrier, the trim steps and the dynamic offsets, runs the model's
       calibration on them and checks its trims, all in one ngspice session of one whole-circuit deck,
       whose trim lines the bench drives. The bench fails when the check record's untrimmed carrier
       is more than 0.03 LSB from the parameter record's.
     - Row cal_residual and the bench's own agreement check (cal_agreement_lsb).
   * - Y3
     - Taking eight trim steps off code 64 rests on the trim step's ratio to the LSB.
     - Serious
     - The logic alternates codes 63 and 64 on every DCLK during a calibration, and each decision spans
       whole pairs. trim_dac's range is at least 1.25 LSB each way at its smallest step.
     - Rows trim_step, trim_range_positive, trim_range_negative, trim_monotonic and the calibration
       rows; the logic bench checks the 63/64 pattern.
   * - Y4
     - The crossed rows could not reach a release, because they lived only in a recorded sweep.
     - Serious
     - signoff/crossed.toml holds the two crossed passive corners, nominal, with the sum-pole and
       reconstruction-pole rows and an ssb image-rejection row at the worst DCLK phase that
       ``make dclk-phase-crossed`` found there. The LO's cost went into the supply table of the design
       notes.
     - ``signoff run --release signoff/crossed.toml``.
   * - Y5
     - A transistor check of the calibration at 8 samples a corner takes CI past 30 minutes.
     - Minor
     - The transistor check runs at 2 samples a corner inside the ``trim`` bench's session, the model
       alone at 8. The whole run still exceeds the 30-minute aim (see Run cost).
     - The run-cost table and CI's own time.
   * - Y6
     - The logic's SPICE view left alternate0 to alternate4 unconnected, so calibrations on transistors
       ran wrong codes.
     - Minor
     - The conversion joins port bits that share a net.
     - Row cal_switch_codes (``logic_spice``), the conversion's unit tests and a planted fault.
   * - Y7
     - The port tables did not say to hold RST_N low through power-up, and the logic has no power-on
       reset.
     - Minor
     - The README and the datasheet say so.
     - The startup bench holds RST_N low until 10 ns after the ramp.
