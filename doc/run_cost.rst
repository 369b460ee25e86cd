Run cost
========

Every whole-circuit bench simulates the transistor netlist of the whole modulator, with the logic as
the kit's standard cells, about 1,000 MOS devices in all. A record ends at settling plus exactly 80 ns:
the ``ssb`` bench runs to 100 ns and the ``startup`` bench to 160 ns, and ``trim`` runs the ``ssb``
record three times. Each run uses one ngspice thread, KLU, device bypass and a 20 ps maximum step.

Cost of one run
---------------

CPU seconds of one nominal run with nothing else loading the machine, from ``/usr/bin/time`` around
``signoff sim signoff/iqmod.toml BENCH --corner CORNER --samples 0``, and the wall seconds of the same
runs inside the whole ``signoff run`` on 8 cores, where eight runs share the machine. Schematic netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, alone (CPU s)
     - ss_cold, alone (CPU s)
     - ff_hot, alone (CPU s)
     - In the whole run, per run (wall s)
   * - ssb
     - 152
     - 156
     - 169
     - 166 to 203
   * - startup
     - 227
     - 239
     - 267
     - 288 to 328
   * - trim (three ssb records)
     - 502
     - not run alone
     - not run alone
     - 446 to 496
   * - buffer
     - 9
     - 8
     - 8
     - under 10

The startup bench at ff_hot takes 267 CPU seconds, which is over the target of 4 CPU minutes a run.
Its 160 ns record is fixed by the bench definition, and a larger step moved the wanted sideband by 2%
(see the design notes), so the overrun is recorded here rather than traded for accuracy.

Runs of a whole sign-off
------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, from the table
   * - ssb, 8 samples at three corners and the nominal tt run for supply_current
     - 25
     - 4,100
   * - startup, nominal at three corners
     - 3
     - 730
   * - trim, 2 samples at three corners, three records each
     - 18
     - 3,000
   * - the LO-swap fault, startup at tt
     - 1
     - 230
   * - buffer and logic_sim
     - 4
     - 30
   * - Total
     - 51
     - 8,090

On 8 cores that projects to about 17 minutes. The measured ``make test`` on this machine, with the unit
tests and the logic bench, took 1,445 s of wall time (24 minutes) and 8,039 CPU seconds. The difference
from the projection is the load of eight simultaneous runs and the last wave of runs, which leaves
cores idle.
