Run cost
========

Every whole-circuit bench simulates the whole modulator with mixer_core as its extracted layout, the
other analog blocks as schematics and the logic as the kit's standard cells, about 1,000 MOS devices
in all. A record ends at settling plus exactly 80 ns: the ``ssb`` bench runs to 100 ns and the
``startup`` bench to 160 ns. The ``trim`` bench runs two records: one of 190 ns that measures the
carrier at zero offset and again with the I codes offset by one LSB, and one of 100 ns that checks the
trimmed carrier. Each run uses one ngspice thread, KLU and a 20 ps maximum step. Device bypass is on in
the ``ssb`` and ``trim`` records and off in the ``startup`` and ``buffer`` benches.

Cost of each bench in the sign-off
----------------------------------

Seconds of one run, read from the start and end of each run's log inside one whole
``signoff run signoff/iqmod.toml`` on 8 cores, where up to eight runs share the machine. Each run is
one ngspice process on one core, so the figures are close to CPU seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run, worst
     - Seconds in all
   * - ssb, 8 samples at three corners and the nominal tt run
     - 25
     - 129
     - 2,894
   * - trim, 2 samples at three corners, two records each
     - 6
     - 311
     - 1,726
   * - startup, nominal at three corners
     - 3
     - 260
     - 764
   * - lo_edges (divider, both DACs and bias with the extracted core)
     - 3
     - 57
     - 150
   * - buffer (both DACs and bias with the extracted core)
     - 3
     - 38
     - 104
   * - dac_op, divider, switch_ron and logic_sim
     - 10
     - 22
     - 97
   * - Total
     - 50
     -
     - 5,735

The spec check took 787 s of wall time and the fault phase 188 s: the LO-swap fault reruns the
``startup`` bench at tt alone. The whole ``signoff run signoff/iqmod.toml`` took 16 minutes 16 seconds
of wall time and 5,788 CPU seconds. ``signoff run signoff/mixer_core.toml`` (DRC in KLayout and Magic,
LVS, extraction, the skew bench at three corners and the layout fault) took 14 s of wall time and 38 CPU
seconds. With the netlists, the logic synthesis, the layout and the unit tests, ``make test`` takes
about 18 minutes on 8 cores, under the 30-minute aim. On a machine with 2 cores the same run would take
about four times as long.

The ``startup`` bench is still over the target of 4 CPU minutes a run (260 s at its slowest corner).
Its 160 ns record is fixed by the bench definition and device bypass spoils its settling figures, so
the overrun is recorded here rather than traded for accuracy.

Recorded sweeps
---------------

``make crossed`` runs the six block benches once at each of seven crossed corners, 42 runs in about
900 CPU seconds (6 minutes at -j 6). ``make mismatch`` runs the ``ssb`` bench with 32 samples at
ss_cold and at ff_hot, 66 runs in about 8,000 CPU seconds. Neither is part of CI.
