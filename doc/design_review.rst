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
     - V_LSB and V_OS are open-circuit values, k_sw comes from a mixer_core bench and G_buf from a
       full-scale out_buffer run.
     - Open: the model and model_agreement.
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
     - Every whole-circuit bench, and every bench that feeds the model, is to use the extracted
       mixer_core once it is drawn. Until then mixer_core is simulated as its schematic with its CW*
       wire loads in place.
     - Open: the mixer_core layout. Until it lands, ``ssb`` and ``startup`` run the schematic with wire
       loads.
   * - S2
     - With the reconstruction pole at 250 MHz at ff_hot and the DCLK phase at which the hold-image terms
       add, the hold image reaches -43.7 dBc and the budget closes at 29.5 dB. The locked bench holds one
       DCLK phase.
     - Serious
     - The reconstruction pole is designed for 100 to 165 MHz over the corners, which restores about
       -47 dBc. The DCLK phase is a parameter of the whole-circuit benches.
     - Row reconstruction_pole on the ``dac_op`` bench at every corner; the recorded
       ``make dclk-phase`` sweep at tt. The locked ``ssb`` bench keeps one DCLK phase.
