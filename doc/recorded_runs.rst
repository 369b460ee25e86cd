Recorded runs
=============

Two make targets sweep what the locked ``ssb`` bench holds fixed. Each runs the schematic netlists at one
nominal sample, and ``doc/records/`` keeps what it printed, with the command that made it.

CLK duty cycle (``make duty``)
------------------------------

The ``ssb`` bench is run with the CLK pulse set to 49.75% and 50.25% at mid-swing, the ends of the
specified range, at tt and ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK duty
     - Image rejection
     - Carrier leakage
   * - tt
     - 49.75%
     - 48.4 dB
     - -52.0 dBc
   * - tt
     - 50.25%
     - 43.8 dB
     - -51.4 dBc
   * - ss_cold
     - 49.75%
     - 53.1 dB
     - -44.3 dBc
   * - ss_cold
     - 50.25%
     - 44.0 dB
     - -44.1 dBc

The bench's own duty-cycle row (bench_clock_duty, 50 ± 0.05%) reads missed in these records by
design, because the sweep moves the duty cycle, so the command ends with exit status 1.

DCLK phase (``make dclk-phase``)
--------------------------------

The DCLK rising edge, and the code changes with it, is moved through five points of the 2.5 ns LO
period at tt: 0.3125, 0.8125, 1.3125, 1.8125 and 2.3125 ns after a CLK rising edge. Image rejection
reads 47.0 to 53.1 dB and carrier leakage -48.0 to -51.6 dBc, with the wanted sideband between
160.7 and 161.0 mV.
