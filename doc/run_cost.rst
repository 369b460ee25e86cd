Run cost
========

Every whole-circuit bench simulates the transistor netlist of the whole modulator, with the logic as
the kit's standard cells, about 1,000 MOS devices in all. A record ends at settling plus exactly 80 ns:
the ``ssb`` bench runs to 100 ns and the ``startup`` bench to 160 ns, and ``trim`` runs the ``ssb``
record three times. Each run uses one ngspice thread, KLU and a 20 ps maximum step. Device bypass is on in
the ``ssb`` record and off in the ``startup`` record, where it disturbs the bias-line settling figures.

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
     - 166
     - 165
     - 185
     - 149 to 180
   * - startup
     - 310
     - 305
     - 328
     - 281 to 312
   * - trim (three ssb records)
     - 502 (an earlier netlist)
     - not run alone
     - not run alone
     - 492 to 561
   * - buffer, dac_op, divider, lo_edges, switch_ron together
     - 80
     - 80
     - 80
     - under 40 each

The startup bench takes 305 to 328 CPU seconds, which is over the target of 4 CPU minutes a run. Its
160 ns record is fixed by the bench definition, a larger step moved the wanted sideband by 2%, and
device bypass spoils its settling figures (see the design notes), so the overrun is recorded here
rather than traded for accuracy. The ssb record stays under the target at every corner.

Runs of a whole sign-off
------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, from the table
   * - ssb, 8 samples at three corners and the nominal tt run
     - 25
     - 4,300
   * - startup, nominal at three corners
     - 3
     - 940
   * - trim, 2 samples at three corners, three records each
     - 18
     - 3,100
   * - the LO-swap fault, startup at tt
     - 1
     - 310
   * - block benches at three corners, and logic_sim
     - 16
     - 250
   * - Total
     - 63
     - 8,900

On 8 cores that projects to about 19 minutes. The measured ``make test`` on this machine, with the
unit tests and the logic bench, took 1,492 s of wall time (25 minutes) and 8,500 CPU seconds. The
difference from the projection is the load of eight simultaneous runs and the last wave of runs, which
leaves cores idle.
