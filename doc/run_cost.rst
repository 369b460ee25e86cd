Run cost
========

Every whole-circuit bench simulates the whole modulator with mixer_core as its extracted layout, the
other analog blocks as schematics and the logic as the kit's standard cells, about 1,000 MOS devices
in all (about 300 more since the DAC latches went in). A record ends at settling plus exactly 80 ns: the ``ssb`` bench runs to 100 ns and the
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
whole ``make release`` on 8 cores (``signoff run --release`` on the three configurations, the same
simulations as ``make signoff``), where up to eight runs share the machine and nothing else ran. Each
run is one ngspice process on one core (the ``model`` and ``evm`` runs add an Icarus run of a few
seconds, and ``logic_flow`` runs the OpenROAD flow on two threads), so the figures are close to CPU
seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run, worst
     - Seconds in all
   * - ssb, 8 samples at three corners and the nominal tt run
     - 25
     - 181
     - 3,708
   * - trim, 2 samples at three corners, two records each
     - 6
     - 404
     - 2,330
   * - evm, 8 samples at three corners (parameter decks and the model)
     - 24
     - 63
     - 1,201
   * - startup, nominal at three corners
     - 3
     - 338
     - 904
   * - model, nominal at three corners (parameter decks, the model and a whole-circuit tone)
     - 3
     - 166
     - 462
   * - lo_edges (divider, both DACs and bias with the extracted core)
     - 3
     - 126
     - 359
   * - buffer (both DACs and bias with the extracted core)
     - 3
     - 80
     - 202
   * - dac_op, divider, switch_ron, model_params, logic_flow and logic_sim
     - 12
     - 78
     - 335
   * - Total of ``signoff/iqmod.toml``
     - 79
     -
     - 9,500
   * - ``signoff/crossed.toml``: dac_op, switch_ron and ssb at two corners
     - 6
     - 122
     - 334

The spec check of ``signoff/iqmod.toml`` took 1,232 s of wall time and its fault phase 261 s. The whole
``make release``, with ``signoff/mixer_core.toml`` first (DRC in KLayout and Magic, LVS, extraction, the
skew bench at three corners and the layout fault, about 60 s) and ``signoff/crossed.toml`` last (123 s),
took 27 minutes 12 seconds of wall time and 10,000 CPU seconds.

Against the previous release the spec check costs 56% more CPU time (9,500 against 6,072 s). The DAC
cells' latches add 22 latches with their drivers, about 300 devices, to every whole-circuit netlist,
and their DCLK edges add time points to every record, so the ``ssb``, ``trim``, ``startup`` and ``evm``
runs are 40 to 70% longer. The LO-swap fault now reruns ``model_params`` at tt, about a minute, in place
of the ``startup`` bench at tt.

The ``startup`` bench's slowest run, 338 s at ff_hot, is over the target of 4 CPU minutes for a
whole-circuit run. Its 160 ns record is fixed by the bench definition and device bypass spoils its
settling figures, so it is left as it is. The longest single run, a ``trim`` sample at ff_hot (404 s),
sets the floor of the spec check's wall time.

``.ci/run`` on a clean clone with an empty HOME, on the commit that aimed the LO-swap fault at
``model_params``, took 20 minutes 31 seconds of wall time and about 8,270 CPU seconds on 8 cores, with the
netlists, the logic synthesis, the layout, the unit tests and the three sign-off runs. Its spec check of
``signoff/iqmod.toml`` took 1,012 s and its fault phase 56 s. A second clean-clone run, on the commit
that added the design note on the carrier goal (no simulated file changed), took 28 minutes 36 seconds
and about 11,150 CPU seconds, with a spec check of 1,402 s and a fault phase of 82 s. The same spec check
took 1,232 s in the ``make release`` run above. The CPU time of the same simulations thus varies by
about a third from run to run on this machine, and the whole ``make test`` stays under the 30-minute
aim in both runs, by 1.4 minutes in the slower.

With the carrier calibration
----------------------------

The calibration adds two trim DACs and the detector to every whole-circuit netlist, the calibration
logic to the logic, a second model-parameter run and a longer whole-circuit session to each ``trim``
sample, the model's calibration to each ``evm`` run, and the ``trim_dac`` and ``carrier_sense`` block
benches with 8 samples at each corner. The decks in which no calibration runs hold the calibration
logic at rest (see the design notes), which took an ssb record at tt over 30 ns from 262 back to 95 CPU
seconds, against 63 before the calibration.

A clean-clone ``.ci/run`` of the design was started with an empty HOME, while a second job ran two
carrier_sense simulations beside it, and had not finished when this was written. From its run folders,
first to last file of each run:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run, worst
     - Seconds in all
   * - ssb, 8 samples at three corners and the nominal tt run
     - 25
     - 571
     - 9,388
   * - startup, nominal at three corners
     - 3
     - 983
     - 2,801
   * - buffer
     - 3
     - 278
     - 810

Single runs at tt without mismatch, under a load of four to six jobs: ``trim`` 28 CPU minutes (the
parameter decks and one session of a 280 ns record and two 100 ns records), ``model`` 11 CPU minutes
with the parameter deck's tone record, ``evm`` about 1.5 CPU minutes once that record was left out of
it (5.8 with it), ``trim_dac`` 7 s a run, and ``carrier_sense`` about 3 to 5 CPU minutes a run. The whole
``make test`` therefore runs well over the 30-minute aim, at an estimated 90 to 105 minutes on 8 cores.
The largest shares are the ``trim`` bench's six sessions, the 25 ``ssb`` records and the 24
``carrier_sense`` runs. The aim is not met, and the cost table is to be remade from a finished run.

The project's CI then ran the whole ``.ci/run`` on that submission and took 5,460 s (91 minutes) to its
end, where it failed on rows (exit status 2); its spec check alone took 4,889 s. Its run folders were not
kept, so no bench's share is read from it. A clean-clone ``.ci/run`` with an empty HOME on commit 06eda31,
with nothing else running, took 96 minutes from start to its last line (4,958 s in the iqmod spec
check, 152 s in its faults, 354 s in the crossed configuration's spec check). The whole ``make test`` is
thus about three times the 30-minute aim.

The ``logic_spice`` bench, the logic's SPICE view alone on transistors over 121 ns, took 65 to 76 s a
run at the three corners in single-bench runs (``signoff sim signoff/iqmod.toml logic_spice --corner C``),
with device bypass and a 100 ps maximum step. Its planted fault reruns it at the three corners, about
70 s a run.

Recorded sweeps
---------------

``make crossed`` runs the six block benches once at each of seven crossed corners, 42 runs in about
900 CPU seconds (6 minutes at -j 6). ``make mismatch`` runs the ``ssb`` bench with 32 samples at
ss_cold and at ff_hot, 66 runs in about 11,000 CPU seconds on the present design. Neither is part of CI.

``make dclk-phase-crossed`` runs the ``ssb`` bench at five DCLK phases at each of the two crossed passive
corners, 10 runs of about 2 to 4 CPU minutes. ``make buffer-attempts`` and ``make dac-attempts`` run
9 ``buffer`` and 15 ``dac_op`` runs of 15 to 40 s. ``make supply-split`` runs two ``ssb`` records, each
of which took about 20 minutes with the 0 V sources in the block supplies, against 2 to 4 minutes for
the plain bench.
