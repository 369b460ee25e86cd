I/Q quadrature modulator datasheet
==================================

The modulator is an analog IP for the sub-GHz transmitter of a SKY130 wireless microcontroller. It
takes two 7-bit offset-binary baseband streams at 100 MS/s and gives a single-sideband carrier at
400 MHz plus the baseband frequency, which drives the PA-driver input (0.5 pF per side). It needs no
coil and no baseband amplifier. Two current-steering DACs give c(t) and -c(t) on resistor loads, two
transmission-gate commutators on a divide-by-two quadrature LO switch them onto a resistor sum node,
and a bootstrapped source follower drives the load.

::

   I[6:0] ─┐                 ┌─ iq_dac (I) ── DAC_IP/IN ─┐
   Q[6:0] ─┤ iqmod_logic ────┤                           ├─ mixer_core ── SUMP/SUMN ── out_buffer ── OUTP/OUTN
   DCLK  ──┘  (decoder,      └─ iq_dac (Q) ── DAC_QP/QN ─┘   (lo_driver ×4,                      (0.5 pF each)
               22 flops)                                       switch_quad)
   CLK/CLKB ── quad_divider ── LO_I, LO_IB, LO_Q, LO_QB ──────────┘
   IREF ────── bias ── VBP, VBPC (DACs), VBO, VBN (buffer)

The output is Re{(I + jQ)·e^(jωt)} with ω = 2π·400 MHz, so codes that follow I = cos and Q = sin of a
baseband tone put the wanted sideband above the carrier. To move it below, you negate Q.

Every figure below names the run that made it and whether it comes from the extracted layout of
mixer_core (the other analog blocks as schematics and the logic as the kit's standard cells), from
schematics alone, or from the real-number model. Unless a row says otherwise, the figures are from one
``make signoff`` run (``signoff run signoff/mixer_core.toml`` and ``signoff run signoff/iqmod.toml``)
at the three sign-off corners, with 8 fixed-seed mismatch samples a corner where a row takes samples.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. VSS is the substrate tie as well.
   * - CLK, CLKB
     - input
     - Complementary 800 MHz CMOS clock, 50 ± 0.25% duty cycle at the crossing
   * - DCLK
     - input
     - 100 MHz DAC clock. Codes are taken on its rising edge, and the DAC outputs change on its
       falling edge.
   * - RST_N
     - input
     - Asynchronous reset, active low. Sets the switch registers to mid-scale (code 64).
   * - I0 to I6, Q0 to Q6
     - input
     - Offset-binary codes. c(t) = (2·code - 127)/127 of full scale, so zero is 63.5.
   * - IREF
     - input
     - 20 µA into the pin from the SoC's reference
   * - OUTP, OUTN
     - output
     - Differential single-sideband output, 0.5 pF per side

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 °C
   * - CLK
     - 800 MHz, so the carrier is 400 MHz, duty cycle 50 ± 0.25% at the crossing
   * - DCLK
     - 100 MHz, CLK/8 and locked to it. Codes change on its falling edge.
   * - IREF
     - 20 µA
   * - Load
     - 0.5 pF on each of OUTP and OUTN

The benches drive CLK, CLKB and DCLK through 50 Ω with 50 ps edges, with the DCLK rising edge 312.5 ps
after a CLK rising edge. The recorded ``make dclk-phase`` run moves that edge through the LO period
and reads 50.2 to 55.1 dB of image rejection at tt, and ``make duty`` reads 40.9 dB at tt with CLK at
50.25% duty (extracted mixer_core, no mismatch).

Electrical characteristics
--------------------------

Transistor rows use a full-scale 12.5 MHz tone (I = cos, Q = sin, 8 codes a period) and are taken
before any trim. "Extracted" means mixer_core as Magic extracts it, with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 22 20

   * - Characteristic
     - Limit
     - Worst value
     - Where
     - Source
   * - Image rejection before trim
     - at least 30 dB
     - 37.6 dB
     - ss_cold, sample 7
     - extracted, ``ssb``
   * - Carrier leakage before trim
     - at most -30 dBc
     - -40.4 dBc
     - ss_cold, sample 4
     - extracted, ``ssb``
   * - Single-sideband output, peak differential, 0.5 pF per side
     - at least 120 mV
     - 185.7 mV
     - ff_hot, sample 6
     - extracted, ``ssb``
   * - Supply current, tt, 1.8 V, 27 °C, full-scale tone
     - at most 4.0 mA
     - 3.56 mA
     - tt
     - extracted, ``ssb``
   * - EVM, 10 Msymbol/s π/4-QPSK, roll-off 0.5, with each sample's gain, phase and offset
     - at most 6%
     - 1.77%
     - ss_cold, sample 6
     - model, ``evm``
   * - Wanted sideband, model against transistors
     - within 0.5 dB
     - 0.16 dB
     - ff_hot
     - model and extracted, ``model``
   * - Wanted sideband from power-up
     - at least 120 mV
     - 192.2 mV (225.9 mV at tt)
     - ff_hot
     - extracted, ``startup``
   * - Output buffer step overshoot
     - at most 10%
     - 1.1%
     - ff_hot
     - extracted, ``buffer``
   * - Carrier leakage after offsetting the codes (stretch)
     - at most -40 dBc
     - -52.2 dBc
     - ss_cold, sample 1
     - extracted, ``trim``
   * - Logic testbench failures and unknown outputs after reset
     - 0
     - 0 and 0
     - RTL and gate netlist
     - Icarus, ``logic_sim``
   * - Logic setup and hold slack, slow and fast Liberty, 5% derate, 10 ns
     - at least 0 ns
     - 1.757 ns and 0.411 ns
     - setup slow, hold fast
     - OpenROAD flow, ``logic_flow``
   * - Logic routing violations
     - 0
     - 0
     - routed layout
     - OpenROAD flow, ``logic_flow``

The image-rejection and carrier figures at every corner and sample are plotted below. Over the 24
samples the worst I/Q gain error that the model takes is 0.57% and the worst phase error 1.53° (both
ss_cold). A recorded 32-sample run (``make mismatch``) at ss_cold found 2 samples under 36 dB of image
rejection (34.6 dB at worst), because the LO phase error at the TG gates has a σ of 0.79° there. Every
row held in all 64 of its samples.

Typical values at the three corners, without mismatch, from the ``model`` bench's whole-circuit run and
the ``ssb`` run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Wanted sideband, mV peak differential
     - 225.9
     - 234.6
     - 192.1
   * - Image rejection, dB
     - 50.2
     - 55.0
     - 47.6
   * - Carrier leakage, dBc
     - -49.5
     - -43.3
     - -52.6
   * - Output common mode, V (``ssb``, nominal tt, sample 1 at the others)
     - 0.86
     - 1.03
     - 0.69

.. image:: plots/corners.png

Image rejection and wanted sideband of every corner and sample in the sign-off's ``ssb`` runs
(extracted mixer_core), against the specification's limit and the design's goal.

Output spectrum
---------------

.. image:: plots/spectrum_tt.png

Spectrum of OUTP - OUTN in the sign-off's ``ssb`` run at tt without mismatch (extracted mixer_core),
taken over the 80 ns record in 12.5 MHz bins. The 100 MS/s hold and square-wave commutation leave
strong spurs that no row of the specification limits. The PA driver, or a filter ahead of it, must
take them.

.. list-table::
   :header-rows: 1

   * - Component
     - Frequency
     - Level, tt
   * - Wanted sideband
     - 412.5 MHz
     - 0 dBc (225.9 mV)
   * - Image
     - 387.5 MHz
     - -50.2 dBc
   * - Carrier
     - 400 MHz
     - -49.5 dBc
   * - DAC hold image, lower
     - 312.5 MHz
     - -18.1 dBc
   * - DAC hold image, upper
     - 512.5 MHz
     - -22.9 dBc
   * - LO third harmonic with the image
     - 1187.5 MHz
     - -21.7 dBc
   * - LO third harmonic with the wanted tone
     - 1212.5 MHz
     - -66.3 dBc
   * - Baseband feedthrough and its hold images
     - 12.5, 112.5, 212.5 MHz
     - -39.6, -34.5, -28.3 dBc
   * - Hold images mixed by the LO
     - 612.5, 712.5 MHz
     - -33.2, -40.6 dBc

The levels are printed by ``scripts/datasheet_plots.py`` from the same run. At ss_cold the first
circuit read -18.5 dBc at 312.5 MHz, -22.4 dBc at 512.5 MHz and -19.6 dBc at 1187.5 MHz.

Modulation accuracy
-------------------

.. image:: plots/constellation.png

The ``evm`` bench takes every parameter of the model for one chip from one ngspice run of the analog
part of the modulator (both DACs with bias, the divider, the extracted mixer_core and the buffer), then
transmits 256 judged symbols of 10 Msymbol/s π/4-shift QPSK from a fixed seed through iqmod_logic and
the model. The symbols are shaped by a root-raised-cosine filter of roll-off 0.5 at 100 MS/s, and the
receiver applies the matching filter, so the pair forms the raised cosine. EVM is the RMS error vector
over the RMS reference after gain and carrier phase are fitted, with neither origin offset nor I/Q
imbalance removed (Kamo, *All-digital design of a low-IF transmitter with Weaver image rejection*,
section 3.2.2). The plot shows the worst sample, ss_cold sample 6 (1.77%), whose model has a 1.53° I/Q
phase error and a 3.96 mV open-circuit offset on the I DAC. Over the 24 samples EVM is 0.44 to 1.77%.
The 7-bit codes alone leave 0.3%.

Real-number model
-----------------

``model/iqmod_model.sv`` is a real-number model for chip simulations in Icarus (Verilator 5 also builds
it, as a two-state simulator that never sees unknown lines). It takes CLK and the 22 switch lines of
iqmod_logic, and gives OUTP and OUTN as real ports. Its parameters follow the gain equation: each DAC
holds V_LSB·(code - 63.5) + V_OS and passes its reconstruction pole, each commutator multiplies by a ±1
square wave with a complex gain of its own, the sum halves the two paths and adds a carrier phasor, and
the result passes the sum-node pole and the follower gain. ``model/README.md`` lists the ports and
parameters, and ``benches/model_run.py`` runs it from Python.

The parameters come from block runs at the same corner: the open-circuit DAC steps and offsets from
R_L and the cell currents at the operating point, the complex path gains and the carrier phasor from
the output phasors with I alone, Q alone and both at mid-code (the real divider driving the extracted
mixer_core), the follower gain from the same full-scale run, and the poles from AC runs with the LO
held static. The defaults in the model are the tt column.

.. list-table::
   :header-rows: 1

   * - Parameter (``model`` bench, no mismatch)
     - tt
     - ss_cold
     - ff_hot
   * - V_LSB, open-circuit, mV
     - 8.176
     - 8.715
     - 7.248
   * - Path gain \|k\|
     - 0.905
     - 0.857
     - 0.933
   * - Carrier phasor at the sum node, mV
     - 0.27
     - 0.27
     - 0.22
   * - DAC pole, MHz
     - 104
     - 84
     - 132
   * - Sum-node pole, MHz
     - 818
     - 796
     - 828
   * - Follower gain G_buf
     - 0.882
     - 0.911
     - 0.822
   * - Wanted sideband, model against extracted, dB
     - +0.10
     - +0.05
     - +0.16
   * - Image rejection, model and extracted, dB
     - 51.1, 50.2
     - 51.8, 55.0
     - 49.4, 47.6
   * - Carrier leakage, model and extracted, dBc
     - -60.5, -49.5
     - -59.6, -43.3
     - -60.3, -52.6

The model's carrier leakage is 8 to 16 dB below the transistors' with the tone. Its carrier phasor is
taken with static codes, while the full-scale tone moves the mean of the loaded DAC nodes by about
-1 mV on both I and Q at tt (read from the nominal ``ssb`` record), which the static runs do not
contain. Use the transistor figures for carrier leakage. The sum-node pole of the model is taken with
every DAC port of the core at AC ground and reads lower than the ``sum_pole`` block row (849 MHz at
worst), which holds the DAC nodes through the commutators with the buffer as load.

Reset and clocks
----------------

RST_N low sets every switch register to mid-scale (64) at once, so both DACs sit half an LSB above
zero. The output then carries a carrier of 2.6 mV at tt (2.9 mV at ss_cold, 2.2 mV at ff_hot, about
-39 dBc of the full-scale sideband), which is the ``model`` bench's own mid-scale record with the LO
running. The logic testbench checks in Icarus that no switch line is unknown during and after reset,
with and without DCLK, on the RTL and the gate netlist.

With DCLK stopped, the registers hold their last codes and the output is a steady carrier whose
amplitude and phase the held codes set. The ``model`` bench's records with static codes show it: I at
127 and Q at 64 give 237 mV at tt. With CLK stopped, the divider holds its state, one switch of each
pair stays on and the DAC voltages reach the output at baseband with no carrier. That case was not
simulated.

The bias lines settle within 1 mV 47.6 ns after VDD reaches 1.62 V at worst (ff_hot, extracted,
``startup``). The same bench measures the wanted sideband from 80 ns after the start of a 5 ns supply
ramp, and reads 192.2 mV at worst (ff_hot).

Logic
-----

iqmod_logic decodes the three MSBs of each code to seven unary lines and registers them with the four
binary lines on DCLK, 22 flops in all. The stock OpenROAD flow places and routes it on sky130_fd_sc_hd
in a 60 µm by 60 µm die (106 cells without fill), with a 10 ns clock on DCLK, the slow
(ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners and a 5% derate. Setup slack is
1.757 ns at the slow corner, hold slack 0.411 ns at the fast corner, and detailed routing ends with no
violation. The switch lines reach the DACs 1.49 to 2.14 ns after DCLK at the slow corner, because the
flops that reset to 1 are slower set-type cells. Each DAC cell holds its line in a latch that is
transparent while DCLK is low, so every cell switches on DCLK's falling edge, 5 ns after the codes are
taken, whatever flop drives it. This aligns the switch edges, which would otherwise leave a carrier
that depends on the signal. The latches close 89 ps before the first line moves at ff_hot, so the DCLK
route to the DACs must not lag the logic's clock by more than that.

The logic testbench walks every code through the decoder on the RTL and on the gate netlist, then
drives the model from iqmod_logic with the full-scale tone. It checks that the wanted sideband lies on
the side that the sign of Q selects, at least 30 dB above the other, and within 2.5% of the level that
the model's own gain equation gives.

Layout
------

.. image:: mixer_core_layout.png

mixer_core (the four LO driver chains and the switch quad with its sum resistors and MIMs) is drawn by
``layout/mixer_core.tcl`` in 2,790 µm². ``signoff run signoff/mixer_core.toml`` finds no DRC error in
KLayout's and Magic's rules, an LVS match, and an I/Q skew of 0.0005 ps on the extracted core (limit
2 ps). The other blocks are not drawn.

Open items
----------

The following are measured and unmet, and stand on the pending list (``signoff/pending``):

* The buffer's own gain target at 412.5 MHz (0.9) reads 0.823 at ff_hot and 0.881 at tt after three
  attempts. The whole-circuit sideband rows hold.
* At the crossed corner of ff transistors, 85 °C and res and cap high, the sum-node pole falls to
  685 MHz against its 720 MHz floor (``make crossed``).
* The reconstruction pole reads 88.6 MHz and 171.3 MHz at the two crossed corners where transistors and
  passives move apart, against 100 to 165 MHz.

The plots in this document are generated by ``scripts/datasheet_plots.py`` (``make plots``) from the
runs that ``make signoff`` leaves in ``build/signoff/iqmod/spec``, and the layout picture by
``scripts/layout_png.py`` (``make picture``).
