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
baseband tone put the wanted sideband above the carrier. To move it below, you set SB, and the logic
takes 127 - code for Q, an exact negation about 63.5.

Every figure below names the run that made it and whether it comes from the extracted layout of
mixer_core (the other analog blocks as schematics and the logic as the kit's standard cells), from
schematics alone, or from the real-number model. Unless a row says otherwise, the figures are from one
clean-clone ``make test`` run (``signoff run`` on ``signoff/mixer_core.toml``, ``signoff/iqmod.toml``
and ``signoff/crossed.toml``) at the three sign-off corners, with 8 fixed-seed mismatch samples a corner
where a row takes samples.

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
     - Asynchronous reset, active low. Sets the switch registers to mid-scale (code 64), both trims to
       zero and CAL_DONE low. Hold it low while VDD comes up, because the logic has no power-on reset.
   * - CAL
     - input
     - A rising edge, taken on DCLK, starts a carrier calibration. The pins' codes are ignored until
       CAL_DONE.
   * - CAL_DONE
     - output
     - High once the trim is found, low from a CAL edge or reset until then
   * - SB
     - input
     - Sideband select. 0 puts the wanted sideband above the carrier, 1 below it.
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
and reads 49.8 to 55.7 dB of image rejection at tt, and ``make duty`` reads 40.4 dB at tt with CLK at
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
     - 41.7 dB
     - ss_cold, sample 5
     - extracted, ``ssb``
   * - Carrier leakage before trim
     - at most -30 dBc
     - -46.4 dBc
     - ss_cold, sample 1
     - extracted, ``ssb``
   * - Single-sideband output, peak differential, 0.5 pF per side
     - at least 120 mV
     - 197.2 mV
     - ff_hot, sample 5
     - extracted, ``ssb``
   * - Supply current, tt, 1.8 V, 27 °C, full-scale tone
     - at most 4.0 mA
     - 3.37 mA
     - tt
     - extracted, ``ssb``
   * - EVM, 10 Msymbol/s π/4-QPSK, roll-off 0.5, with each sample's gain, phase and offset
     - at most 6%
     - 1.20%
     - ss_cold, sample 1
     - model, ``evm``
   * - Wanted sideband, model against transistors
     - within 0.5 dB
     - 0.15 dB
     - ff_hot
     - model and extracted, ``model``
   * - Wanted sideband from power-up
     - at least 120 mV
     - 204.9 mV (251.3 mV at tt)
     - ff_hot
     - extracted, ``startup``
   * - Output buffer step overshoot
     - at most 10%
     - 2.7%
     - tt
     - extracted, ``buffer``
   * - Carrier leakage after offsetting the codes (stretch)
     - at most -40 dBc
     - -58.1 dBc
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
   * - Calibration periods with a code other than 63 or 64 (project row)
     - 0
     - 0 of 6
     - every corner
     - logic's SPICE view on transistors, ``logic_spice``
   * - Dynamic offset of each DAC pair with the tone (project row)
     - within ±0.25 mV
     - -0.18 mV (I), -0.23 mV (Q)
     - ff_hot sample 3, ss_cold sample 3
     - extracted, ``ssb``

The image-rejection and carrier figures at every corner and sample are plotted below. Over the 24
samples the worst I/Q gain error that the model takes is 1.01% (tt, sample 8) and the worst phase
error 0.45° (ss_cold, sample 1). A recorded 32-sample run (``make mismatch``) at ss_cold and ff_hot
holds every specification row and at least 39.7 dB of image rejection in all 64 samples, with a σ of
0.36° for the LO phase error at the TG gates at ss_cold. Outside the sign-off's own samples, sample 32
reads -44.1 dBc of carrier at both corners, and the dynamic offset reaches -0.32 mV in one ss_cold
sample (see the recorded runs).

Typical values at the three corners, without mismatch, from the ``model`` bench's whole-circuit run
(extracted mixer_core), which is the ``ssb`` bench's record without mismatch:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Wanted sideband, mV peak differential
     - 251.4
     - 272.0
     - 204.9
   * - Image rejection, dB
     - 52.1
     - 57.0
     - 49.9
   * - Carrier leakage, dBc
     - -58.0
     - -56.9
     - -59.4
   * - Output common mode, V
     - 0.84
     - 1.01
     - 0.66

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
     - 0 dBc (251.4 mV)
   * - Image
     - 387.5 MHz
     - -52.1 dBc
   * - Carrier
     - 400 MHz
     - -58.0 dBc
   * - DAC hold image, lower
     - 312.5 MHz
     - -18.5 dBc
   * - DAC hold image, upper
     - 512.5 MHz
     - -22.8 dBc
   * - LO third harmonic with the image
     - 1187.5 MHz
     - -21.7 dBc
   * - LO third harmonic with the wanted tone
     - 1212.5 MHz
     - -65.0 dBc
   * - Baseband feedthrough and its hold images
     - 12.5, 112.5, 212.5 MHz
     - -40.2, -35.3, -28.9 dBc
   * - Hold images mixed by the LO
     - 612.5, 712.5 MHz
     - -33.0, -40.5 dBc

The levels down to the LO's third harmonic are printed by ``scripts/datasheet_plots.py`` from the same
run, and the baseband and mixed hold-image levels are single-bin DFTs of the same record over the same
80 ns. At ss_cold the first circuit read -18.5 dBc at 312.5 MHz, -22.4 dBc at 512.5 MHz and -19.6 dBc at
1187.5 MHz.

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
section 3.2.2). The plot shows the worst sample, ss_cold sample 1 (1.20%), whose model has a 0.45° I/Q
phase error and open-circuit offsets of 1.87 mV on the I DAC and -2.76 mV on the Q DAC. Over the 24
samples EVM is 0.52 to 1.20%.
The 7-bit codes alone leave 0.3%.

Real-number model
-----------------

``model/iqmod_model.sv`` is a real-number model for chip simulations in Icarus (Verilator 5 also builds
it, as a two-state simulator that never sees unknown lines). It takes CLK and the 22 switch lines of
iqmod_logic, and gives OUTP and OUTN as real ports. Its parameters follow the gain equation: each DAC
holds V_LSB·(code - 63.5) + V_OS and passes its reconstruction pole, each commutator multiplies by a ±1
square wave with a complex gain of its own, the sum halves the two paths and adds a carrier phasor, and
the result passes the sum-node pole and the follower gain. ``model/README.md`` lists the ports and
parameters, and ``model/model_run.py`` runs it from Python.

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
     - 0.989
     - 0.959
     - 0.994
   * - Carrier phasor at the sum node, mV
     - 0.31
     - 0.34
     - 0.29
   * - DAC pole, MHz
     - 104
     - 85
     - 132
   * - Sum-node pole, MHz
     - 980
     - 1032
     - 946
   * - Follower gain G_buf
     - 0.868
     - 0.901
     - 0.803
   * - Wanted sideband, model against extracted, dB
     - +0.08
     - +0.04
     - +0.15
   * - Image rejection, model and extracted, dB
     - 51.2, 52.1
     - 51.8, 57.0
     - 49.5, 49.9
   * - Carrier leakage, model and extracted, dBc
     - -60.0, -58.0
     - -58.8, -56.9
     - -59.0, -59.4

The model's carrier phasor is taken with static codes. With the DAC latches the code transitions add
little to it, and the transistors' carrier with the tone lies within 3 dB of the model's static carrier
at every corner (row carrier_excess). The model also carries a dynamic offset per switched DAC unit for
each path. The trim bench takes it from the whole circuit's own tone record. The model bench takes it
from the parameter deck's tone record, and there it reads worse than the transistors: at tt the model's
carrier with the tone is -56.6 dBc with it and -59.6 dBc without it, against -59.7 dBc on the extracted
core. Use the transistor figures for carrier leakage under mismatch. The model updates its DACs when the switch lines
move, while the transistors' DAC cells switch on DCLK's falling edge, half a DCLK period later, which
delays the output but changes no figure above.

Carrier calibration
-------------------

A start-up calibration nulls the carrier that the DAC offsets, the commutators and the code transitions
leave. You start it with a rising edge on CAL, and CAL_DONE rises when the trims are found. Each DAC has
a 6-bit trim DAC (trim_dac) that steers a trim current into its positive or negative node, biased from
the DAC's own VBP and VBPC so that its step tracks the LSB. One trim step is LSB/16, and the range is
-32 to +31 steps. A carrier detector (carrier_sense) takes OUTP and OUTN through two passive mixers on
the divider's LO phases, a quarter period later than the commutators' phases so that its axes follow
the trims, into RC filters and two auto-zeroed comparators that integrate over exactly two DCLK periods.

The sequence is as follows:

1. CAL passes two synchronizer flops on DCLK, and its rising edge starts the calibration on the third
   DCLK rising edge. CAL_DONE falls and both trims return to zero. From the next DCLK period both paths
   take codes 63 and 64 alternating on every DCLK, whose mean is exactly 63.5, and the pins' codes and
   SB are ignored.
2. Sixteen decisions follow. A decision is two comparisons of 12 DCLK periods, the detector's input
   swapped by CHOP in the second, so that the mixers' own offsets cancel. Eight periods let the filters
   settle while the comparators store their offset, two periods are integrated, one strobes the
   comparators and one resets them. When the two comparisons of an axis disagree, the trim of that axis
   moves against the carrier by the decision's step (6, 4, 4, 3, 2, 2, then ten of 1). When they agree,
   the carrier is inside the detector's resolution and the trim holds.
3. CAL_DONE rises 387 DCLK periods (3.87 µs at 100 MHz) after the CAL edge is taken, and the pins'
   codes pass again from the next DCLK rising edge. The trims hold until the next calibration or reset.

A CAL edge during a calibration restarts it. RST_N clears both trims and CAL_DONE. CAL held high through
reset counts as a rising edge when reset ends. Outside a calibration the detector draws leakage only,
17 to 18 nA at tt, 66 to 74 nA at ss_cold and 530 to 609 nA at ff_hot 20 ns after SENSE_EN falls, and
it loads each output by 9.22 to 9.72 fF at 400 MHz (``carrier_sense`` and ``sense_load`` benches, 8
samples at each corner, schematic). Enabled, it draws 53.8 to 74.1 µA and adds at most 32.1 µV of
carrier at the output. Its decisions at 0.35 mV on each axis are wrong in 1 of 8 samples at tt, 1 at
ss_cold and 3 at ff_hot, from the latch's own offset (see the open items).

The trim DAC's rows hold at the three corners with 8 samples (``signoff sim signoff/iqmod.toml
trim_dac --corner C --samples 8``, schematic, on the present bias): its mean step is 0.948 to 1.108 of
LSB/16, its range at least 1.84 LSB each way, its smallest step 0.637 of LSB/16 (ff_hot), and at code
zero under 0.06 nA reaches either DAC node. It draws about 17 µA at full
code and nothing at code zero.

The model runs the whole calibration after the EVM record of each ``evm`` run, with each sample's
parameters and with the comparators' offset at the carrier_sense row's decision level, the widest dead
zone that the detector's row allows. At tt without mismatch the carrier with the full-scale tone reads
-56.6 dBc before and -64.7 dBc after it (trims 0 and +2), and the calibration takes 388 DCLK periods
from the CAL edge (``signoff sim signoff/iqmod.toml evm --corner tt --samples 0``, on the design
before the bias and DAC latch changes of the design notes' last entries). On the present design, with 8
samples at ss_cold and at ff_hot (``signoff sim signoff/iqmod.toml evm --corner C --samples 8``), the
untrimmed carrier reads -52.6 to -42.5 dBc and -52.0 to -43.3 dBc, and the calibrated carrier -71.0 to
-59.1 dBc and -64.1 to -55.7 dBc, with trims from -6 to +6 and 388 DCLK periods in every sample. On transistors, the
``trim`` bench measures the untrimmed carrier, the path responses and the dynamic offsets in one
whole-circuit record, runs the model's calibration on that chip and applies its trims in a second record
of the same ngspice session. At tt without mismatch the untrimmed carrier reads -58.7 dBc, the model's
trims are 0 and 0, the trimmed carrier reads -58.7 dBc, and the check record's untrimmed carrier agrees
with the parameter record's within 0.0009 LSB (extracted core). On the present design without
mismatch, ss_cold and ff_hot read -57.9 and -59.2 dBc untrimmed, trims 0 and 0 at both, and agreement
within 0.0003 LSB once both records' levels take the same LO period (``trim --corner C --samples 0``,
recomputed from its records after that change of window). The rows on these figures hold them at every
corner, 8 samples from the model and 2 on transistors. Their sign-off values are read in the sign-off
run, not here.

One whole calibration on transistors, from CAL to CAL_DONE with the detector and the logic, has not
been run (``make calibrate``).

Reset and clocks
----------------

The logic has no power-on reset. Hold RST_N low while VDD comes up, because until a reset the trims and
the calibration's state are undefined and a calibration can start by itself. RST_N low sets every
switch register to mid-scale (64) at once, so both DACs sit half an LSB above
zero. The output then carries a carrier of 2.9 mV at tt (3.3 mV at ss_cold, 2.4 mV at ff_hot, about
-39 dBc of the full-scale sideband), read over the last 10 ns of the ``model`` bench's own 12.5 ns
mid-scale record with the LO running. The logic testbench checks in Icarus that no switch line is unknown during and after reset,
with and without DCLK, on the RTL and the gate netlist.

With DCLK stopped, the registers hold their last codes and the output is a steady carrier whose
amplitude and phase the held codes set. The ``model`` bench's records with static codes show it: I at
127 and Q at 64 give 263 mV at tt, over the same window. With CLK stopped, the divider holds its state, one switch of each
pair stays on and the DAC voltages reach the output at baseband with no carrier. That case was not
simulated.

The bias lines settle within 1 mV 44.6 ns after VDD reaches 1.62 V at worst (VBP at ff_hot,
``signoff sim signoff/iqmod.toml startup --corner ff_hot --samples 0``, extracted core, run before the
DAC latch change, which adds no gate to the bias lines). The same bench measures the wanted sideband from 80 ns after the start of a
5 ns supply ramp, with RST_N held low until 10 ns after the ramp, and reads 203.8 mV at worst (ff_hot) in the same runs (250.9 mV at tt).

Logic
-----

iqmod_logic decodes the three MSBs of each code to seven unary lines and registers them with the four
binary lines on DCLK, 22 flops in all, after SB's inversion of Q and the calibration's 63/64 override.
iqmod_calibration, a module of its own behind three clock gates, holds the calibration's sequence,
decisions and trims, and the synchronizer of CAL sits beside the registers. The whole logic is 202
cells with 53 flops. The stock OpenROAD flow places and routes it on sky130_fd_sc_hd in an 85 µm by
85 µm die, with a 10 ns clock on DCLK, the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V)
Liberty corners and a 5% derate. Setup slack is 0.422 ns at the slow corner (a calibration flop to
SENSE_EN), hold slack 0.113 ns, and detailed routing ends with no violation (``logic_flow`` bench).
Each DAC cell holds its line in a latch that is transparent while DCLK is low, so every cell switches
on DCLK's falling edge, 5 ns after the codes are taken, whatever flop drives it. This aligns the switch
edges, which would otherwise leave a carrier that depends on the signal.

The whole-circuit benches simulate iqmod_logic as the kit's transistors. In the decks in which no
calibration runs, iqmod_calibration is held at its reset state by 5 Ohm ties to the rails (the kit's
tie cell draws a negative resistance in some mismatch samples, see the design notes), with its three
clock gates on DCLK and their enables low, because its flops never see a clock there. The calibrate
bench simulates its whole gate netlist.

These decks read the SPICE view that ``make logic`` generates from the gate netlist
(``scripts/logic_spice.py``). Where the gate netlist puts several output port bits on one net, as
iqmod_calibration does with the six alternate lines that carry the same bit of codes 63 and 64, the
view names the net after the first of them and joins each other to it through a 0 V source. The
``logic_spice`` bench runs that view of iqmod_logic and iqmod_calibration alone on the kit's
transistors, with DCLK at 100 MHz, 8 fF on each switch line, the pins at codes 100 and 20, RST_N
released at 12 ns and a CAL edge at 21 ns. It reads the switch lines midway between DCLK edges: 64
during reset, 100 and 20 from the pins, then 63 and 64 alternating in all 6 calibration periods of the
121 ns record on both paths, at tt, ss_cold and ff_hot (``signoff sim signoff/iqmod.toml logic_spice
--corner C``, row cal_switch_codes).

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

The buffer's own gain target at 412.5 MHz (0.9) reads 0.809 at ff_hot and 0.870 at tt. Three recorded
designs of out_buffer missed it (best 0.857 at ff_hot, drawing 0.56 mA more), so the row carries
``out_of_reach`` and stays on the pending list (``signoff/pending``). The whole-circuit sideband rows
hold.

The detector's decision row is not met: in 1 of 8 samples at tt, 1 at ss_cold and 3 at ff_hot the
StrongARM latch, whose inputs rest near VDD, has more offset than the 3.6 mV or more that the
preamplifier gives it, and decides against it. A latch reference near 0.9 V, or an offset store of the
latch itself, is not yet designed, and the row stands on the pending list. The untrimmed carrier's
margin goal of -45 dBc is missed by one mismatch sample (-44.53 dBc at worst, ff_hot sample 4), also
on the pending list; the row itself is -30 dBc, and the calibration takes the carrier under -55 dBc.

``make calibrate``, one whole calibration on transistors, has not been recorded. A transistor run of the
calibration's gate netlist alone stopped in ngspice with a time step too small about 100 ns into the
calibration, and the cause is not found. That run used the logic's SPICE view from before its
alternate lines were joined, in which five of them connected to nothing, and has not been repeated.

The plots in this document are generated by ``scripts/datasheet_plots.py`` (``make plots``) from the
runs that ``make signoff`` leaves in ``build/signoff/iqmod/spec``, and the layout picture by
``scripts/layout_png.py`` (``make picture``).
