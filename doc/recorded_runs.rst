Recorded runs
=============

The make targets below run, outside CI, what the sign-off holds fixed and the design attempts that a
row's ``out_of_reach`` or a proposed change rests on. ``doc/records/`` keeps what each printed, with the
command that made it and every row value, failures too. Each record names the netlists it simulated in
its ``Not a sign-off`` line, and a record made in a project copy starts with the copy's changes.

Every record below was remade on the final design of this release, with mixer_core as its extracted
layout, except the design attempts, which name the design they changed.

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
     - LO phase error at the TG gates
   * - tt
     - 49.75%
     - 45.9 dB
     - -59.0 dBc
     - 0.50°
   * - tt
     - 50.25%
     - 40.4 dB
     - -57.9 dBc
     - -0.52°
   * - ss_cold
     - 49.75%
     - 51.3 dB
     - -57.7 dBc
     - 0.45°
   * - ss_cold
     - 50.25%
     - 45.2 dB
     - -57.5 dBc
     - -0.44°

The LO phase error follows the 0.45° that the image budget books for a 0.25% duty error. The bench's
own duty-cycle row (bench_clock_duty, 50 ± 0.05%) reads missed in these records by design, because the
sweep moves the duty cycle, so the command ends with exit status 1. The loaded-swing row holds at tt
alone and reads outside its window in the ss_cold record only because the command names that corner.

DCLK phase (``make dclk-phase``)
--------------------------------

The DCLK rising edge, and the code changes with it, is moved through five points of the 2.5 ns LO
period at tt: 0.3125, 0.8125, 1.3125, 1.8125 and 2.3125 ns after a CLK rising edge. The DAC cells switch
on the falling edge, two LO periods later, so these are also the update's places in the LO period.
Image rejection reads 49.8 to 55.7 dB and carrier leakage -58.0 to -58.8 dBc, with the wanted sideband
between 251.4 and 251.5 mV.

Crossed corners (``make crossed``)
----------------------------------

The six block benches run once, without mismatch, at the crossings that the operating range allows,
with mixer_core as its extracted layout where a bench holds it. ``scripts/crossed.toml`` adds these
corners to the project's configuration.

.. list-table::
   :header-rows: 1

   * - Row
     - ss, 85 °C, 1.62 V
     - ff, -40 °C, 1.98 V
     - ff, 85 °C, 1.62 V
     - sf, 27 °C, 1.8 V
     - fs, 27 °C, 1.8 V
     - ss with res and cap low
     - ff with res and cap high
   * - LO rise, ps (at most 60)
     - 56.9
     - 32.2
     - 50.6
     - 45.1
     - 42.2
     - 52.2
     - 39.9
   * - LO overlap, ps (at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - R_on, Ohm (at most 800)
     - 728
     - 226
     - 504
     - 353
     - 432
     - 427
     - 343
   * - Sum pole, MHz (720 to 1350)
     - 896
     - 1089
     - 847
     - 1045
     - 903
     - 1267
     - 804
   * - Reconstruction pole, MHz (100 to 165)
     - 112
     - 147
     - 124
     - 147
     - 111
     - 152
     - 104
   * - Source, cascode margin, mV (at least 0)
     - 98, 151
     - 300, 483
     - 253, 136
     - 122, 298
     - 273, 289
     - 141, 144
     - 259, 425
   * - Buffer overshoot, % (at most 10)
     - 2.1
     - 3.1
     - 1.6
     - 2.5
     - 1.9
     - 2.2
     - 2.0
   * - Buffer gain (at least 0.9)
     - **0.841**
     - **0.894**
     - **0.804**
     - **0.885**
     - **0.822**
     - 0.903
     - **0.822**

The records were remade on the final design (DAC latches, reconstruction junctions, the resized
divider, R_S drawn 2.85 µm wide with one sum MIM unit a side, and the smaller buffer). Every row is met
at every crossed corner except the buffer's own gain target, which misses at six of the seven as it does
at tt and ff_hot and is recorded out of reach. The divider toggles at every crossed corner, and the
``bias_start`` bench, which runs only in this sweep, settles every bias line within 46.3 ns. The first
run of this sweep found four more misses, which were mended at their cause and are in the design
notes: the LO rise at ss, 85 °C and 1.62 V (65.9 ps), R_on there (864 Ohm), and the buffer overshoot at
ff, 85 °C (34.5% and 13.1%), which came from the bench's operating point. The sum pole (685 MHz with ff
transistors at 85 °C and res and cap high, on the schematic) and the reconstruction pole (88.6 and
171.3 MHz at the two crossed passive corners) missed in the previous release's run. The design notes
give their cures, and ``signoff/crossed.toml`` now holds both rows at those two corners.

DCLK phase at the crossed passive corners (``make dclk-phase-crossed``)
----------------------------------------------------------------------

The same five DCLK phases run at the two corners where the passives move against the transistors,
without mismatch, through ``scripts/crossed.toml``, on the final design (DAC latches, reconstruction
junctions, the resized divider and the redrawn core). The DAC cells switch on DCLK's falling edge, which
is two LO periods after the rising edge, so each row also gives the update's place in the LO period.

.. list-table::
   :header-rows: 1

   * - DCLK after CLK
     - Image rejection, ff, res and cap high
     - Image rejection, ss, res and cap low
   * - 0.3125 ns
     - 52.3 dB
     - 52.8 dB
   * - 0.8125 ns
     - **51.3 dB**
     - 50.7 dB
   * - 1.3125 ns
     - 53.7 dB
     - **50.2 dB**
   * - 1.8125 ns
     - 58.0 dB
     - 50.7 dB
   * - 2.3125 ns
     - 56.9 dB
     - 54.1 dB

The worst phase (in bold) is 0.8125 ns at ff with res and cap high and 1.3125 ns at ss with res and cap
low, and ``signoff/crossed.toml`` sets each corner's DCLK phase to it. The wanted sideband reads 263.2
to 263.4 mV and 215.1 mV, and the carrier -58.0 to -61.1 dBc and -56.6 to -56.9 dBc. Before the latches
and junctions went in, the same sweep found 0.3125 ns (52.1 dB) and 0.8125 ns (49.8 dB).

Buffer gain attempts (``make buffer-attempts``)
-----------------------------------------------

The buffer_gain row (at least 0.9 at 412.5 MHz into 0.5 pF) was missed by three designs of out_buffer,
so it carries ``out_of_reach`` with their records. ``scripts/variant.py`` builds each design in a copy of
the project under ``build/variants/`` from the definition of the same name in ``scripts/variants/``, and
``scripts/in_copy.sh`` runs the ``buffer`` bench there at the three sign-off corners, with the extracted
core, exactly as the sign-off runs it. The first cut was never committed, so its copy is rebuilt from the
sizes that the design notes give.

.. list-table::
   :header-rows: 1

   * - Design
     - Gain, tt
     - Gain, ss_cold
     - Gain, ff_hot
     - Overshoot, worst
     - Buffer current, tt
   * - First cut, 0.5 mA a side (``buffer-first-cut``)
     - 0.747
     - 0.802
     - 0.655
     - 6.4%
     - 0.85 mA
   * - Sources of 34 units, sinks of 57 (``buffer-today``)
     - 0.881
     - 0.910
     - 0.823
     - 1.1%
     - 1.84 mA
   * - Every MOS 1.3 times wider (``buffer-wide``)
     - 0.907
     - 0.930
     - 0.857
     - 3.6%
     - 2.40 mA

The follower's gate-source capacitance divides with the 0.5 pF load and its g_m/I_D falls at 85 °C, so
the gain at ff_hot rises only slowly with current. The widest design adds 0.56 mA, which takes the
whole circuit over its 4.0 mA row, and still reads 0.857 at ff_hot.

Reconstruction pole at the crossed passive corners (``make dac-attempts``)
---------------------------------------------------------------------------

The reconstruction pole is set by R_L, the DAC's res_high_po load, and the capacitance of its node, of
which the MIM is most. In the kit's models the body of res_high_po moves from 325 Ω/sq to 370 (res high)
and 277 (res low), its head from 345.8 Ω·µm by ±12.5%, and the body has a temperature coefficient of
0.514·10⁻³/K (1.22·10⁻⁶/K²) about 30 °C, while cap_mim_m3_1 moves from 2.00 fF/µm² to 2.23 (cap high) and
1.78 (cap low), with 0.245 and 0.055 µm in place of 0.15 µm added to each side and no temperature
coefficient. For R_L (5.73 by 16.4 µm) and the 27.6 µm MIM that gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - R_L
     - MIM
     - R_L·C_MIM
   * - ff, 85 °C, res and cap high
     - ×1.172
     - ×1.123
     - ×1.316
   * - ss, -40 °C, res and cap low
     - ×0.829
     - ×0.884
     - ×0.733

The product spreads by 1.80 between the two corners, and the measured pole by 1.93 (88.6 to 171.3 MHz),
against the window's 1.65, so no MIM size holds both. Another passive cannot help, because every
resistor of the kit except res_xhigh_po has a positive temperature coefficient and follows the res
corner, and the vpp capacitors follow the cap corner more strongly than the MIM. The n+/p-well junction
(diode_pw2nd_05v5) follows the transistor corner instead: its capacitance per area is 1.35 fF/µm² at tt,
1.13 at ff and 1.55 at ss, so at the crossed corners it moves against the MIM. At the sign-off corners,
where the passives follow the transistors, it moves with the MIM and leaves their spread as it was.

Each attempt moves part of each DAC node's capacitance from the MIM into such a junction and runs the
``dac_op`` bench at the three sign-off corners and the two crossed passive corners. Its reverse bias is
the node voltage, 0.06 to 0.55 V, so its capacitance falls by about 20% from the bottom of the swing to
the top, where the bench reads the pole.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - ff, res and cap high
     - ss, res and cap low
   * - Today: MIM 27.6 µm, no junction
     - 124.5
     - 101.8
     - 154.8
     - **88.6**
     - **171.3**
   * - MIM 20.5 µm, junction 560 µm² (``dac-load-junction-40``)
     - 130.3
     - 107.5
     - 162.3
     - 101.8
     - 161.1
   * - MIM 17.1 µm, junction 800 µm² (``dac-load-junction-55``)
     - 130.0
     - 107.6
     - 162.1
     - 106.1
     - 154.0
   * - MIM 17.5 µm, junction 800 µm² (``dac-load-junction-centred``)
     - 127.7
     - 105.7
     - 159.4
     - 104.1
     - 151.7

All three meet the window at the five corners. The last leaves 4.1% at the floor and 3.5% at the
ceiling, where the sign-off corners ff_hot and ss_cold now set the spread (1.51), and reads 110.6 to
147.5 MHz at the other five corners of ``make crossed`` (``dac-load-junction-centred-crossed``). The
source and cascode margins are those of today's design, because the DC operating point does not change.
In the ``ssb`` bench without mismatch, the same copy reads within 0.03 mV of today's wanted sideband,
0.2 dB of its image rejection and 0.4 dB of its carrier at ss_cold and ff_hot, so the junction's
nonlinearity does not show in the whole-circuit rows. iq_dac now carries the last of these designs.

Mismatch (``make mismatch``)
----------------------------

The ``ssb`` bench runs with 32 fixed-seed mismatch samples at ss_cold and at ff_hot, with the extracted
mixer_core, on the final design. Samples 1 to 8 are the sign-off's own. The records keep every sample's
row values, the I/Q swing and phase errors at the DAC nodes and the LO phase error at the TG gates among
them. The loaded-swing and bench-duty rows hold at tt alone and are printed at these corners only
because the command names the corner.

.. list-table::
   :header-rows: 1

   * - Figure, worst of 32 samples
     - ss_cold
     - ff_hot
   * - Image rejection (at least 30 dB; goal 36 dB)
     - 39.7 dB (sample 24)
     - 43.3 dB (sample 4)
   * - Carrier leakage (at most -30 dBc; goal -45 dBc)
     - -44.1 dBc (sample 32)
     - -44.0 dBc (sample 32)
   * - Wanted sideband (at least 120 mV; goal 160 mV)
     - 261.4 mV (sample 32)
     - 197.0 mV (sample 32)
   * - Dynamic offset, I and Q (within ±0.25 mV)
     - -0.32 mV (I, sample 21), -0.30 mV (Q, sample 31)
     - -0.21 mV (I, sample 21), +0.12 mV (Q, sample 27)
   * - LO phase error at the TG gates, spread (σ)
     - -0.53 to 1.10° (0.36°)
     - -0.15 to 0.19° (0.09°)
   * - I/Q swing error at the DAC nodes, spread (σ)
     - -0.99 to 0.75% (0.37%)
     - -0.85 to 0.66% (0.31%)
   * - I/Q phase error at the DAC nodes, spread
     - -0.18 to 0.15°
     - -0.04 to 0.10°

Every specification row holds in all 64 samples, and image rejection is at least 36 dB in every one.
The σ of the LO phase error at ss_cold is 0.36°, under the 0.5° of the image budget's mismatch line,
against 0.79° before the divider was resized.

Two margins are missed outside the sign-off's 8 samples. Sample 32 reads -44.1 dBc of carrier at ss_cold
and -44.0 dBc at ff_hot, against the -45 dBc goal, from the static offset of its R_L pair and current
cells. The dynamic offset lies outside ±0.25 mV in 5 of the 64 values at ss_cold (I in samples 19, 21,
25 and 31, Q in sample 31, -0.25 to -0.32 mV), with a σ of 0.11 mV on each pair. The design notes give
its cause, the latch's minimum access nfets and the unary switch pairs. At ff_hot all 64 lie within
-0.21 to +0.12 mV. The sign-off's own samples hold both rows at every corner.
