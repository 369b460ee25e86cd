Run cost
========

Every whole-circuit bench simulates the whole modulator with mixer_core as its extracted layout, the
other analog blocks as schematics and the logic as the kit's standard cells, about 1,000 MOS devices
in all. A record ends at settling plus exactly 80 ns: the ``ssb`` bench runs to 100 ns and the
``startup`` bench to 160 ns. The ``trim`` bench runs two records: one of 190 ns that measures the
carrier at zero offset and again with the I codes offset by one LSB, and one of 100 ns that checks the
trimmed carrier. Each run uses one ngspice thread, KLU and a 20 ps maximum step. Device bypass is on in
the ``ssb`` and ``trim`` records and off in the ``startup`` and ``buffer`` benches.

The model's parameters come from two short decks: three AC runs with the LO held static, and five
records of 12.5 ns of iqmod_analog with the switch lines held at fixed codes. The ``model`` bench adds a
100 ns whole-circuit tone, and the ``evm`` bench a 27.9 µs Icarus run of the model (about 3 s).

Cost of each bench in the sign-off
----------------------------------

Seconds of one run, read from the first and last files that each run writes in its folder inside one
whole ``make signoff`` on 8 cores, where up to eight runs share the machine. Each run is one ngspice
process on one core (the ``model`` and ``evm`` runs add an Icarus run of a few seconds, and
``logic_flow`` runs the OpenROAD flow on two threads), so the figures are close to CPU seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run, worst
     - Seconds in all
   * - ssb, 8 samples at three corners and the nominal tt run
     - 25
     - 115
     - 2,322
   * - trim, 2 samples at three corners, two records each
     - 6
     - 280
     - 1,560
   * - evm, 8 samples at three corners (parameter decks and the model)
     - 24
     - 39
     - 789
   * - startup, nominal at three corners
     - 3
     - 191
     - 549
   * - model, nominal at three corners (parameter decks, the model and a whole-circuit tone)
     - 3
     - 139
     - 394
   * - lo_edges (divider, both DACs and bias with the extracted core)
     - 3
     - 52
     - 148
   * - buffer (both DACs and bias with the extracted core)
     - 3
     - 36
     - 102
   * - logic_flow (the stock OpenROAD flow on iqmod_logic)
     - 1
     - 84
     - 84
   * - dac_op, divider, switch_ron, model_params and logic_sim
     - 11
     - 26
     - 124
   * - Total
     - 79
     -
     - 6,072

The spec check took 808 s of wall time and the fault phase 157 s. The LO-swap fault reruns the
``startup`` bench at tt, the Q DAC bias-swap fault reruns ``model_params`` at tt, and the logic fault
rebuilds the gate netlist and reruns ``logic_sim``. The whole ``make signoff``, with ``signoff run
signoff/mixer_core.toml`` first (DRC in KLayout and Magic, LVS, extraction, the skew bench at three
corners and the layout fault, 14 s), took 16 minutes 21 seconds of wall time and 6,170 CPU seconds.
``.ci/run`` on a clean clone, with the netlists, the logic synthesis, the layout, the unit tests and
both sign-off runs, took 16 minutes 42 seconds to 23 minutes 31 seconds in four runs on 8 cores (the
spec check took 789 to 1,130 s of them, with identical figures), under the 30-minute aim. On a machine
with 2 cores the same run would take about four times as long.

The ``startup`` bench stays near the target of 4 CPU minutes a run (191 s at its slowest corner in this
run, 260 s in an earlier one, when it shared the machine differently). Its 160 ns record is fixed by
the bench definition and device bypass spoils its settling figures, so it is left as it is.

``signoff run signoff/crossed.toml``, which ``make signoff`` now runs third, makes six runs: ``dac_op``
and ``switch_ron`` at the two crossed passive corners in 1 to 15 s each, and the ``ssb`` bench at each
corner's DCLK phase in 64 and 150 s. On one core it took 183 s of wall time, on a machine shared with
other work.

Recorded sweeps
---------------

``make crossed`` runs the six block benches once at each of seven crossed corners, 42 runs in about
900 CPU seconds (6 minutes at -j 6). ``make mismatch`` runs the ``ssb`` bench with 32 samples at
ss_cold and at ff_hot, 66 runs in about 8,000 CPU seconds. Neither is part of CI.

``make dclk-phase-crossed`` runs the ``ssb`` bench at five DCLK phases at each of the two crossed passive
corners, 10 runs of about 2 to 4 CPU minutes. ``make buffer-attempts`` and ``make dac-attempts`` run
9 ``buffer`` and 15 ``dac_op`` runs of 15 to 40 s. ``make supply-split`` runs two ``ssb`` records, each
of which took about 20 minutes with the 0 V sources in the block supplies, against 2 to 4 minutes for
the plain bench.
