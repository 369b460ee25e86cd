Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come from
the schematic netlists in ngspice unless an entry says otherwise; "extracted" means the mixer_core layout
as Magic extracts it, with the other blocks as schematics.

iq_dac and bias
---------------

pfet_01v8 cascode out of range at ss_cold
   With a regular-threshold cascode the threshold of 1.12 V plus body effect put the VBPC that the cell
   needs below 0 V. The cascode is now pfet_01v8_lvt, and VBPC comes from a regular-threshold diode whose
   higher threshold sets the source's drain-source voltage.

VBP sink short of its current
   VBP sits only 0.28 to 0.54 V above ground, so its 40 µA sink gave 37 µA and I_FS read 368 µA. The sink
   was widened to W = 4.3 µm, which gives 397 µA at tt.

Slow creep after start-up
   The start-up pull-down's gate sat on a bare nfet diode, decayed logarithmically after release and
   leaked microamperes onto VBP for over 100 ns. Each pull-down gate now has a small sink of its own.

VBO start-up hidden by the bench
   The first bias_start bench tied the VBO load to ground, so VBO never started high. The pfet gate load
   now goes from VBO to VDD, which showed the fault, and VBO got a start-up detector.

Slow VBP tail
   Releasing the pull-down at 0.67 of the final current left 50 to 70 mV for the diode to finish. The
   threshold is now 0.8 of the final current, with a weaker gate sink.

Oversized VBN pull-up
   At W = 20 µm it loaded the VBO detector node, delayed the release and made both lines overshoot. It is
   back to W = 10 µm.

VBO and VBN too slow behind the larger buffer
   Once out_buffer grew to 36 VBO and 60 VBN units a side, one 20 µA definition unit drove 2 to 2.5 pF
   of gate, and the lines took 67 to 116 ns to settle in the startup bench. VBO now has two parallel
   definition units and VBN three, which keep the voltages and divide the time constants.

VBO detector released early
   The narrow sense pfet carried about 30% more current per micrometre than the definition unit, so the
   detector let go at 0.70 of the final current, about 80 mV above the final VBO. The sense pfet is now
   1.1 µm wide and the threshold nfet 1/2 µm, which gives a release at 0.83 to 0.88 over the corners.

VBN had no detector of its own
   It was pulled up only from the VBO detector and then slewed on 20 µA. It now has its own nfet-sense
   detector driving a pfet pull-up. A first version with a 0.5 µm sense device stuck on, because the
   ratio of a narrow nfet to the pfet threshold drifts by about 10% over the corners. Unit-width,
   long-channel sense and threshold devices hold the ratio within about 1%.

VBN overshoot
   The early pull-up at W = 10 µm, with its slow gate, overshot VBN by 30 to 40 mV. It is now W = 5 µm
   behind a stronger second mirror stage.

Loaded swing short of 0.4 V
   With the LO overlap removed the running commutators still load each DAC node to 0.81 of its
   open-circuit swing, so I_FS of 397 µA gave 324 mV of loaded full scale at tt. I_FS is now 518 µA,
   which gives 416 mV on the extracted core at tt.

Wider DAC fingers did not scale the current
   Widening each DAC unit source from 1.2 to 1.6 µm raised I_FS by only 21% instead of 33%, because the
   bias replica kept fingers of 1.17 µm and the kit's models set the threshold by finger width. The
   replica and its cascode now use fingers of the DAC's own width.

VBP and VBPC slow behind the wider DAC
   The wider DAC sources and cascodes put about a third more gate on VBP and VBPC, and in the startup
   bench VBP took 58 ns and VBPC 59 ns to settle at ff_hot. The replica now carries 52 µA and the VBPC
   diode 13 µA, 1.3 times their former currents at the same density, which gives 47 and 48 ns.

Carrier from the DAC's code transitions
   With the full-scale tone the settled staircase of each DAC pair was symmetric to 0.35 mV, but the
   mean of its differential voltage over the record sat -1.05 mV (I) and -0.84 mV (Q) away from it at
   tt, and -2.1 and -2.0 mV at ss_cold. The carrier with the tone read -49.5 dBc at tt and -43.3 dBc at
   ss_cold, against about -60 dBc from the static phasor. A 0 V source in series with every switch drain
   showed where it came from. The four cells on set-type flops (dfstp) each carried 0.21 to 0.24 µA of
   offset current at tt (0.49 to 0.53 µA at ss_cold), and the reset-type cells about a quarter of that.
   A set-type flop's output rises 119 ps later than it falls at tt (296 ps at ss_cold), so its cell keeps
   its current on the N side too long once in each tone period. The one-inverter and two-inverter switch
   drivers add a smaller asymmetry of about 25 to 30 ps. The charge on the cascode drain adds nothing:
   the sum of each pair's currents has no dynamic part. Every cell now has a latch, transparent while
   DCLK is low, whose two matched sides drive the switch drivers, so every cell switches on DCLK's
   falling edge whatever flop drives its line. The offset is now within ±0.21 mV in every sample, and
   the carrier with the tone reads -58 to -60 dBc without mismatch.

Clocked NAND latch over the supply goal
   A first latch of two clocked NANDs met the offset but drew 41 µA at tt and took the supply to
   3.606 mA, over the 3.6 mA goal of that time. The latch is now a cross-coupled pair written through
   two minimum access nfets, which draws 31 µA with its two DCLKB inverters.

Latch writes lost under mismatch
   With the latch's second input taken from its first, the access nfet pulled the first input to 0.22 V,
   which flipped the second and wrote the old state back. Four of 8 samples at ss_cold failed to write
   and read carriers up to -12.6 dBc. Each side now takes the line through its own inverter. A
   200-instance mismatch run of the latch, 5 writes each, saw no failure at ss_cold, ff_hot, sf at
   -40 °C and 1.62 V, or ss at 1.45 V, and caught 9 failures in 300 writes of the faulty version.

Thin latch hold at ff_hot
   With a 1 µm nfet in the DCLKB inverter, DCLKB was still at 0.28 V when the first switch line moved at
   ff_hot, about 25 ps of hold margin. The nfet is 2 µm, which closes the latches 89 ps before the lines
   move. Delay on the DCLK route to the DACs eats into this margin in the chip.

dac_op stopped on a clocked DCLK
   Driven through 50 Ohm with no capacitance on the node, the dac_op tone record stopped on a time step
   too small at a falling DCLK edge after 120 ns. A 10 fF wire load, as iqmod has, cured it.

Dynamic offset spread under mismatch
   The sign-off's 8 samples a corner hold the dynamic offset within ±0.21 mV, but ``make mismatch`` at
   ss_cold reads -0.32 to +0.18 mV over 32 samples (σ 0.11 mV), with 5 of its 64 values outside
   ±0.25 mV. At ff_hot all 64 lie within -0.21 to +0.12 mV. A fit of the 32 ss_cold samples against the
   threshold difference of each matched pair, weighted by cell current, explains 89% of the variance.
   The latch's minimum access nfets (σVth about 55 mV at 0.42/0.15 µm, with the kit's small-geometry
   factor) take 52% of it through the write race against the keeper, and the unary switch pair 15%. In
   sample 21 a 2σ access draw moved one unary cell's P/N crossover by 65 ps on rising codes only, which
   is -0.09 mV. Access nfets of 0.84/0.15 µm brought the bad samples in by 0.06 to 0.17 mV but left
   sample 21 at -0.26 mV, short of halving σ, so the change was not taken. Longer access nfets
   (0.84/0.3 µm, with a wider DCLKB inverter for the hold margin) and a larger switch pair were not
   tried.

Reconstruction pole outside its window at the crossed corners
   The pole read 88.6 MHz with ff transistors, 1.98 V and 85 °C and res and cap high, and 171.3 MHz with
   ss transistors, 1.62 V and -40 °C and res and cap low, against 100 to 165 MHz. R_L moves by 1.172 and
   0.829 there (res_high_po's corner and its 0.51e-3/K body coefficient) and the 27.6 µm MIM by 1.123
   and 0.884, so R·C spreads 1.80 and the measured pole 1.93, against the window's 1.65. Every other
   resistor of the kit also has a positive coefficient and the vertical-plate capacitors follow the cap
   corner more than the MIM, but the n+/p-well junction follows the transistor corner (1.13 fF/µm² at ff,
   1.55 at ss) and so moves against the MIM at these corners. About 55% of each node's capacitance is now
   an 800 µm² junction beside a 17.5 µm MIM, which gives 104 to 159 MHz over the sign-off and crossed
   passive corners and 111 to 148 MHz at the other five crossings (``make dac-attempts``). The junction's
   capacitance falls about 20% from the bottom of the swing to the top, a mild nonlinearity, and the
   image rejection and carrier of the ssb bench moved by under 0.2 and 0.4 dB.

quad_divider, lo_driver and switch_quad
---------------------------------------

Divider lost count at 1.5 GHz at ss_cold
   Minimum-size latches with 2 fF of wiring on the latch nodes missed setup before the keeper closed. The
   data stages were widened, and the divider now toggles to 1.8 GHz or more at ss_cold.

I/Q skew under mismatch
   The first cut, with minimum-size divider devices and a four-stage driver, took about 350 ps from CLK to
   LO and gave 4.8 ps (1σ) of I/Q timing error. The divider was widened about three times and the driver
   cut to two stages with a 1.5 µm first stage, which gives about 1.5 ps (1σ).

Slow LO rising edge at ss_cold
   The final pfet of the driver was 3.2 µm wide and gave 80 to 98 ps rising edges. It is now 10 µm, which
   gives 45 ps.

LO pairs conducting together
   Each latch's two outputs switch one after the other, so LO_I and LO_IB were both high for about
   93 ps at each transition at ss_cold. For 7% of the LO period each commutator joined DAC_IP to DAC_IN
   through two switches, and the overlap's mismatch between I and Q set a 4.3% swing error and 33.1 dB of
   image rejection in one sample. A first fix fed each gate back into a NOR at the head of a three-stage
   chain, which guaranteed the gap at the gates but made it 161 ps at tt and 258 ps at ss_cold. Each
   driver is now a NAND of its divider phase and its partner's NAND output, then the output inverter, so
   a gate rises only after its partner's has started to fall. The gap at the switch's own turn-on level
   is one NAND delay plus the edges (69 ps at tt, 115 ps at ss_cold and 47 ps at ff_hot, extracted), and
   the pair never conducts together.

Turn-on level measured by a DC sweep
   The LO bench first found the switch's turn-on level with a DC sweep of a replica after the transient.
   On the extracted core each point of that sweep re-solved the divider and both DACs, and the run did
   not finish in 6 minutes. The replica now sits on DAC_IP with its gate ramped through the transient.

LO rising edge at the limit after extraction
   The extracted LO wires carry about 10 fF each and couple 1.8 fF to their partner, and the LO rising
   edge at ss_cold grew from 45 ps to 60 ps against the 60 ps target. A 16/5.4 µm output inverter gave
   53 ps but raised the supply current at tt to 3.70 mA, over the 3.6 mA goal, so the inverter is
   13/4.4 µm with 6 µm NAND pullups. The crossed-corner run then read 65.9 ps with ss transistors at 85 C
   and 1.62 V. The saved waveforms showed MID falling in 174 ps through the NAND's two stacked 3 µm
   nfets, which sets when the output pfet turns on, and a wider output pfet alone gave only 64.3 ps. The
   stack is now 4.5 µm, which gives 56.6 ps there and 51.5 ps at ss_cold.

Commutator R_on at 85 C
   At the top of the loaded swing R_on read 864 Ohm with ss transistors at 85 C and 1.62 V, against the
   800 Ohm target, because the nfet's mobility falls at 85 C with only about 0.4 V of overdrive. The
   commutator nfets are now 3.3 µm, which gives 770 Ohm there and 713 Ohm at ss_cold.

Layout script details
   Tcl's integer division made W=10 and nf=4 come out as 2 µm fingers and shorted the LO and DAC nets to
   VSS in the first extraction, so sizes are parsed as doubles. The kit's via generator draws nothing
   when rounding leaves its box 5 nm short, which disconnected the driver inputs in one size, so via
   centres are snapped to the 5 nm grid. Unused poly-contact pads of single-finger devices were under the
   metal-1 minimum area and their gate bars are wider.

LO phase mismatch set in the divider
   ``make mismatch`` read a σ of 0.79° for the LO phase error at the TG gates at ss_cold, against the
   0.5° line of the image budget. A run of each device's threshold sensitivity on the divider and core
   put 0.67° of a predicted 0.71° in the divider and only 0.23° in the drivers, because the partner NAND
   lets only the falling divider outputs set the crossing. The small nfets were worst, since the kit
   scales the nfet's threshold mismatch up for short, narrow devices and the pfet's not. The divider's
   data-stage pull-ups are now 5.76 µm (from 3.84), its output pull-downs 3.0 µm (from 1.26), and its
   clocked keepers 1.26 and 0.84 µm (from 2.52 and 1.26), which never fight the data stage. The σ at
   ss_cold is 0.375° in 16 samples, for 0.008 mA more at tt.

Wider NAND pullup lengthened the commutator gap
   Widening the driver's MPA to 9 µm cut its share of the phase error from 0.21° to 0.09°, but it speeds
   only the break side of break-before-make, so the gap grew by 8 ps at tt for 0.014 mA more. It was left
   at 6 µm.

Sum pole low on the drawn core
   The switch_ron bench drove the switch_quad schematic, which lacks the drawn sum node's wiring, and
   read 849 to 869 MHz while the model's pole on the extracted core read 796 to 828 MHz. It now drives
   the extracted mixer_core with its LO inputs held. One MIM unit a side less still read 700 MHz with
   ff transistors at 85 °C and res and cap high, because the body of each 5.73 µm R_S puts about 16 fF on
   the sum node against 9.5 fF of a 2 µm MIM unit. R_S is now drawn 2.85 µm wide at 25.1 µm, the same
   3.0 kOhm, with one MIM unit a side, which gives 821 to 1279 MHz over the sign-off and crossed passive
   corners. The core's area fell from 3,944 to 2,790 µm².

out_buffer
----------

Bootstrap follower starved
   In the first cut the follower's drain node sat at 0.16 V at tt, below the sink's saturation voltage, so
   the bootstrap follower carried only 0.11 mA and the drain tracked the output by 0.59. The follower was
   lengthened to 0.4 µm and the bootstrap nfet widened to 200 µm, which puts the drain node at 0.26 to
   0.31 V and the bootstrap current at 0.215 to 0.256 mA.

Overshoot with wide followers
   Followers of 160 to 480 µm overshot by 9 to 16% in the buffer bench. The step draws the gate-source
   charge out of C_sum, R_S/2 refills it while the output rises, and the returning charge lifts the gate
   past its final value. A follower of 80/0.4 µm brought the overshoot to 3.8 to 5.9%.

Buffer gain too low for the ff_hot sideband
   At 0.5 mA a side the buffer's gain at 412.5 MHz was 0.76 at tt and 0.67 at ff_hot, and the whole
   circuit gave 104.6 mV of wanted sideband at ff_hot against the 120 mV row. The follower's gate-source
   capacitance divides with the load, and its gm/I_D is low at 0.28 mA and 85 °C. The buffer now takes
   about 0.95 mA a side (100/0.35 µm follower, 36-unit source), which gives a gain of 0.88 at tt and
   0.82 at ff_hot and a worst sideband of 134 mV. The 0.9 target of the buffer alone is still missed at
   tt and ff_hot and is on the pending list.

Bootstrap starved by a triode sink
   With the real bias the sink sat at 0.18 V against a saturation voltage of 0.23 V and carried
   0.41 mA instead of 0.5 mA, which left the bootstrap follower 0.15 mA. The sink is now sized for its
   measured current (60 units), which gives 0.30 to 0.33 mA in the bootstrap follower.

Ringing from a negative input conductance
   More follower gm raised the overshoot to 13 to 17%. The bootstrapped follower shows about -160 µS at
   its gate at 412.5 MHz, which rings with the 1.7 kOhm sum resistance and C_sum. A 10 kOhm and 60 fF
   series RC from each input to VSS damps it for about 18 fF of input capacitance.

Sum pole low with the real buffer input
   The buffer's input capacitance (44 to 79 fF) and the parasitic capacitance of the 5.73 µm R_S bodies
   put about 120 fF on each sum node, and the pole fell to 760 to 800 MHz. C_sum was cut from two
   3.6 µm to two 2.0 µm MIM units a side, which gives 838 to 851 MHz. R_S stays 5.73 µm wide for its
   matching, so the MIM is no longer the main part of the sum capacitance.

Supply current over its goal
   With the wider DAC and drivers the whole circuit drew 3.70 mA at tt against the 3.6 mA goal, then
   3.64 mA with the smaller output inverter. The follower source is now 34 units and the sink 57 (from
   36 and 60), which gave 3.54 mA, and 3.56 mA after the crossed-corner resizing of the LO drivers and
   commutators. The buffer gain at 412.5 MHz moved from 0.885 to 0.881 at tt.

Buffer gain target out of reach within the supply
   The 0.9 gain target of out_buffer alone is missed at tt and ff_hot. Three designs were recorded with
   ``make buffer-attempts``: the first cut at 0.5 mA a side (0.747 at tt, 0.655 at ff_hot), 34-unit
   sources with 57-unit sinks (0.881 and 0.823) and a copy with every MOS 1.3 times wider (0.907 and
   0.857), which draws 0.56 mA more and takes the whole circuit over the 4.0 mA row. The row carries
   ``out_of_reach`` with the three records and stays on the pending list with its best figure. The
   whole-circuit sideband rows hold.

Buffer current moved to the LO drivers and DAC latches
   The LO resizing for matching costs about 0.15 mA and the DAC latches a little more, against a
   supply goal of 3.6 mA that the circuit met by 0.04 mA. The follower sources are now 30 units and the
   sinks 50 (from 34 and 57), in the same ratio, which takes 0.24 mA from the buffer at tt. The gain at
   412.5 MHz falls from 0.881 to 0.870 at tt and from 0.823 to 0.809 at ff_hot, the overshoot stays
   under 0.9%, and the worst wanted sideband of the 8 samples at ff_hot falls from 185.7 to 180.4 mV.
   Cutting the sinks alone kept the follower current but left 0.03 mA in the bootstrap follower at the
   trough at ff_hot, and lost more full-scale gain (0.782 against 0.786 at ff_hot) for less current
   saved. The supply of each block was read at tt from one ssb run each, with a 0 V source in each
   block's supply (``make supply-split``):

   .. list-table::
      :header-rows: 1

      * - Block
        - Before, mA
        - After, mA
      * - out_buffer
        - 1.857
        - 1.620
      * - Both DACs
        - 1.048
        - 1.048
      * - bias
        - 0.177
        - 0.176
      * - LO (quad_divider 0.165, LO drivers 0.281)
        - 0.446
        - 0.446
      * - Logic
        - 0.036
        - 0.036
      * - Whole circuit
        - 3.564
        - 3.327

   The smaller buffer loads the sum node a little more, because the follower's lower gain bootstraps
   less of its gate-source capacitance. The input capacitance at ff_hot rises from 79.3 to 82.6 fF, and
   the sum pole with ff transistors at 85 °C and res and cap high falls from 684.5 to 671.0 MHz on the
   schematic bench.

   The LO resizing then cost only 0.008 mA, because the crossing was set in the divider rather than the
   drivers, and the DAC latches 0.031 mA (15.7 µA in the two DCLKB inverters, 15.4 µA in the writes).
   The final design draws 3.37 mA at tt in the sign-off's ``ssb`` run, 0.23 mA under the goal, which is
   left for the calibration blocks. The block split above was not remade on the final design, because
   each record with the 0 V sources takes about 20 minutes.

Buffer overshoot read from a broken operating point
   Fed by the real DACs and the extracted mixer_core, the buffer bench read 6.3% of step overshoot at
   ff_hot and 34.5% at ff and 85 C with 1.62 V. The gate cluster (step and tone sources, follower gate
   and its damper) has no conductance of its own to the rest of the circuit, and KLU's operating point
   put the gate 0.24 V off its sum node, so the step started from a disturbed state. The buffer deck now
   uses the sparse solver, which gives 1.1% at ff_hot and 0.4% at the crossed corner.

Whole circuit and benches
-------------------------

Whole-circuit time step
   With a 50 ps maximum step the ssb bench read the wanted sideband 1.7% high and the carrier 5 dB low
   against a 10 ps reference run at tt. The error comes from the coarse steps around the commutator
   edges. A 20 ps maximum step agrees with the reference within 0.4% in amplitude and 0.3 dB in image and
   carrier. KLU and device bypass, which change the result by less than that, cut the run time.

Device bypass distorts small signals
   With device bypass on, the buffer bench's 20 mV step rang at 0.5 GHz and read three times the
   overshoot of an exact run, and the bias lines in the startup bench wandered by 1 to 2 mV from one
   code slot to the next. Bypass is off in the buffer and startup benches. It stays on in the ssb
   record, where a 10 ps run without it gave the same figures (see the entry above). On the extracted
   core, the worst ss_cold sample of an 8-sample ssb run (sample 6, before the crossed-corner resizing
   of the NAND stack and the commutator nfets) was rerun with bypass off. The two agree within 0.03% in
   wanted sideband, 0.04 dB in image rejection (37.11 and 37.07 dB) and 0.12 dB in carrier leakage.

Bench duty cycle read on a grid locked to the clock
   The first duty-cycle measurement counted samples on a 1.25 ps grid, which holds exactly 1000 samples
   per CLK period, so its quantisation error did not average out and 49.75% read 49.70%. It now takes
   interpolated crossings.

Bias lines never settled to 1 mV with the tone running
   The bias lines carry LO and code ripple of a few millivolts, so a plain 1 mV settling test never
   passed. The startup bench now measures each line's mean over one DCLK period (10 ns, which holds a
   whole number of LO periods) against its final mean.

Image prediction sign
   The image that the DAC-node and LO errors predict comes from the LO phase error less the DAC phase
   error, not their sum, because equal errors in both places only rotate the wanted sideband. The ssb
   bench's image_pred_db uses the difference, and a known-answer test checks it in both signs.

Bench stand-ins at the old operating point
   With I_FS raised, the DAC and sum nodes sit near 0.25 V and the full-scale DAC node near 0.5 V at
   ss_cold, while the block benches still held them at 0.2 V and took R_on at 0.44 V. The buffer, LO and
   R_on benches now drive their neighbours from the real DAC pair and bias, and dac_op sets its sum
   stand-in to I_FS·R_L/2 from its own open-circuit run.

Carrier goal that no run could read
   The carrier with the tone was first bounded by a goal on the model bench's own figure. signoff's
   goals read only the worst value of a row, so the goal could not run and failed the configuration. The
   figure now has a row of its own, carrier_excess, two-sided at ±3 dB, because the carrier with the
   tone reads 0.4 dB under the model's at ff_hot.

Model and logic
---------------

Divider metastable in the AC operating point
   The first parameter deck took the DAC and sum-node poles from AC runs of the whole analog part with
   the LO stopped. At ss_cold, without mismatch, ngspice settled the divider's holding latch at a
   metastable point (master 0.49 V, slave 0.74 V) despite a node set, so LO_I and LO_IB both sat at
   0.91 V, the I pair barely conducted and no sum-node pole was found. In one ss_cold sample the same
   fault read a sum pole of 128 MHz and a path gain of 2.5. The poles now come from a second deck in
   which sources hold the LO drivers' inputs, so the drivers, the core and the buffer have one
   operating point.

Sum pole read through the DAC-node shelf
   The first sum-pole figure was the roll-off of the sum node against the driven DAC node. The other
   three paths end on DAC nodes whose impedance falls from R_L to the MIM near 100 MHz, so the curve
   carried a shelf and read 680 MHz at ss_cold. The model's F_SUM is now taken with every DAC port of a
   second core held at the DAC common mode, where the MIMs put them at the LO frequency (796 MHz).

Stale resistor current in a transient
   R_L was first read as the mean node voltage over the mean current of its body resistor in the
   transient. ngspice does not update a resistor's current vector at every time point, and the ratio
   wandered from 926 to 1027 Ohm on one resistor. R_L and the cell currents are now read at the
   operating point of each set of codes, where they are exact.

Model sideband read from its own samples
   A single-bin DFT of the model's 6.4 GHz samples folds LO harmonics 15 and 17 onto the sideband and
   reads it 1.3% high, and linear interpolation before the DFT reads it 1.4% low. The model bench runs
   its tone at half the step (0.4% folding) and takes the DFT on the samples themselves.

Model output unknown with known switch lines
   In Icarus 13, $isunknown of the concatenated switch buses returned 1 with every line known, so the
   model's outputs stayed NaN. The model tests each bus on its own.

Reset missed by a two-state simulator
   With rst_n starting at X, reset acts only on the X-to-0 edge, which Verilator does not see, and its
   registers started at code 0. The model testbench starts rst_n at 1 and drops it at time 0.

Root-raised-cosine filter cut too short
   Cut at a span of 10 symbols, the transmit and receive filters left 0.7% EVM on an ideal record,
   because the cut falls where the tails are largest. A span of 12 symbols leaves 0.06%.

Slack rounded to zero
   The flow script first printed slacks with four decimals, so a setup slack of -0.04 ps read -0.0000
   and would have met a row of at least 0 ns. Slacks are now printed to six significant digits, and a
   timing key that appears twice in a metrics file is refused.

Gate netlist of a decode with a constant line
   With the thermometer decode off by one, synthesis ties one switch line high with a conb_1 cell
   whose LO pin stays unconnected, and the SPICE conversion of the gate netlist stops on it. The logic
   fault therefore rebuilds the Verilog gate netlist alone, which is what the logic bench reads.

Switch lines skewed by flop type
   The registers that reset to 1 are set-type flops (dfstp), slower from clock to output than the
   reset-type flops (dfrtp). After the flow the 22 lines reach the DACs between 1.49 and 2.14 ns after
   DCLK at the slow corner. The DAC cells' latches now take the lines half a DCLK period later, so the
   skew no longer reaches the switches (see Carrier from the DAC's code transitions).

Weak second circuit fault
   The first candidate for the second circuit fault, the Q DAC's cascode gates tied to VBP, moved the
   Q DAC step by only 0.48% at tt, inside the 1% balance row. The fault that went in swaps VBP and VBPC
   at the Q DAC, which a designer can do by transposing two ports, and moves the step by 52%.

Core configuration without its locked corners
   Once the core's corners were locked, ``signoff lock`` failed on every configuration until the project
   held a copy of the locked file. signoff/mixer_core.toml now includes it in place of its own kind, kit
   and corners.

Dynamic offset window holds part of the LO ripple
   The dynamic offset takes each settled level as the mean of the last 4 ns before an update, which is
   1.6 LO periods, so part of the 400 MHz ripple on the DAC nodes stays in it. At tt the I pair reads
   -0.13 mV with 4 ns and within ±0.02 mV with a window of one or two whole LO periods. The row keeps the
   4 ns window, which reads on the high side.

Carrier calibration
-------------------

Trim DAC leakage at code zero
   With both switches of an off unit open, its cascode drain rose to VDD and every pfet_01v8_lvt switch
   sat at V_GS = 0. At ff_hot the switches leaked 1.5 µA into the DAC nodes against the 10 nA row. The
   switches are regular-threshold 0.65/0.35 devices, which leak 0.05 nA there.

Trim DAC as a third of every whole-circuit run
   The first trim_dac built each 0.5 µA unit from seven pfet_01v8 1.6/1.2 in series, 358 devices a
   cell, with isolated nodes in every off group. An ssb record at tt over 30 ns took 436 CPU seconds
   with both cells and 282 without them. Each binary group is now one source device of 2^k fingers,
   1.6/8.2, with one cascode, 78 devices a cell, and an off group's nodes rest at VDD through their
   own channels. The two cells now add 2.3% to the record. The unit tracks 1/8 of the main unit
   within 3.4% over the corners.

Calibration logic in every whole-circuit deck
   The calibration added 139 cells and 31 flops to iqmod_logic, and the setup of every whole-circuit
   record grew from about 50 to about 200 CPU seconds before the first time step. Synthesis now keeps
   iqmod_calibration as a module of its own. The decks in which no calibration runs hold it at its
   reset state with the kit's tie cells and its three clock gates on DCLK with their enables low, and
   the calibrate bench simulates its gate netlist. The ssb record at tt over 30 ns went from 262 to 95
   CPU seconds (63 before the calibration).

Integrator that only low-passed
   The detector's first integrator, a 4/0.5 pair with short loads and no capacitor, leaked with about
   4 ns, so 60% of the 63/64 alternation was left after its 20 ns window. A 16/2 pair, 16/4 loads and
   100 fF give a leak time near 100 ns, which leaves 0.4% at tt.

Static offset of current-storing loads
   The integrator's loads store their own current during auto-zero, but their outputs still start a
   few millivolts apart, more than the integrated signal. A preamplifier of gain 9 with output offset
   storage capacitors removes it.

Slow latch and short window
   A 2 ns RC delay in the latch clock put DEC past 5 ns, and matched RC delays crossing their inverters
   on opposite edges cut the window by 0.7 ns, leaving 12 to 15% of the alternation. Inverter delays
   now set the order of freeze, reference release and input connection.

Two equal RC sections in the detector filter
   With two equal sections the slow pole sits at 2.6 times one section, and the first comparison read
   25% high. A single pole of about 15 ns settles within the 80 ns of auto-zero.

Mixer offset from LO kicks
   LO_I and LO_IB cross apart at the divider, and the mismatched gate kicks on the chop-side nodes mix
   down to 20 to 45 µV. A wider chop pair lowers it, at the cost of input load.

Detector creep when disabled
   The diode-connected loads crept up on the 0.8 pF hold capacitors and drew microamperes 40 ns after
   the detector was disabled. Pull-ups on the hold and output nodes and a switch above the preamplifier
   loads take it to leakage within about 20 ns.

Detector bench carrier phase
   After an operating point that did not converge, the divider sometimes started inverted, and one
   sample's carrier landed 180° off. The bench now builds its carrier from ideal 400 MHz tanks on
   LO_I and LO_Q.

Detector latch late at ff_hot
   At ff_hot the latch's inputs, on the common-mode tap at 0.66 V, leave DEC at 0.2 to 1.45 V 5 ns after
   STROBE, although it is right by the DCLK edge that samples it. Inputs resting near VDD lose the pair's
   gain, and one sample then decided against 7 to 9 mV. A reference near 0.9 to 1.0 V is not designed
   yet, so the detector's rows at ff_hot stand on the pending list.

Detector a quarter period behind the trims
   The detector first took LO_I and LO_Q for its I and Q mixers. The parameter deck at tt put the
   detector's axes 69° past the model's own, about 91° from the trim axes in all, because the LO
   drivers, the sum pole and the buffer together lag the output by about a quarter LO period. The
   model's sign-sign search then moved the trims the wrong way, and the calibrated carrier at tt read
   -46.7 dBc against -56.6 dBc before it. The detector's I mixer now runs on LO_QB and its Q mixer on
   LO_I.

Trim DAC gate load on VBP
   With 1.6/8.2 sources the two trim DACs put about 5 pF of gate on VBP, as much as both main DACs,
   and a clean-clone sign-off run read VBP settled 141 to 145 ns and VBPC 122 to 131 ns after VDD
   reached 1.62 V, against the 50 ns row. The sources are now 0.42 wide and 3.8 long, an eighth of the
   gate area. A length scaled with the width alone (2.15 µm) gave 1.75 of the wanted step, because the
   short device is stronger, and 3.8 µm gives 0.95 to 1.11 of it over the corners with every
   trim_dac row met with 8 samples a corner.

Slow trim turn-on with an enable alone
   A first trim_dac cut only a group's enable and left its sign-selected switch closed. The stack's
   channel charge then drained into the DAC node and had to be refilled from 0.5 µA, which left
   0.35 mV of error 80 ns after a change at ss_cold. An off group now has both switches open, so its
   nodes stay charged and the error 80 ns after a change is under 20 µV.

Trim unit length
   A single 1.6/9.6 source gave 0.83 to 0.88 of 1/8 of the main unit over the corners, because the
   long device is not eight main units in series. A comparison of lengths under the main unit's
   cascode chose 8.2 µm, which gives 0.974 to 1.034 of 1/8.

Bias kick from the trim DAC
   Switching all 32 trim units moves VBP and VBPC by 19 to 64 mV at ff_hot, and the bias recovers in
   about 25 ns, so every main DAC unit's current moves for about 100 ns. The first trim bench changed
   the trims inside a record and read trim steps off by a factor of ten on one path. The bench now sets
   trims only from a record's operating point and takes the Q response from a Q code step. In a
   calibration each trim update comes 80 ns before the comparators take their input, and the codes
   sit at 63 and 64, so the kick moves the decision by a fraction of a trim step. No fix went into
   the bias block.

Enable muxes in the calibration logic
   The first netlist of the calibration had 421 cells: the registers' enables became a multiplexer per
   flop, and a mean of the last four trims cost 127 cells. Three sky130_fd_sc_hd__dlclkp_1 clock gates
   and the trims of the last decision as the result gave 202 cells for the whole logic. A study of the
   search (scripts/cal_search.py) puts the mean's gain at half a step, and only without a dead zone.

Restart check ended after one period
   CAL_DONE of the previous calibration stays high through the three synchronizer periods, so the
   logic bench first read a restart as finished. The bench now reads CAL_DONE only after the logic's
   start edge.

Logic core too small
   The flow's 50 µm core would have been about 90% full with the calibration, so it was raised to
   75 µm (85 µm die).

Calibration on transistors stops early
   A transistor run of the calibration's gate netlist alone, with a calibration running, stops in
   ngspice with a time step too small 125 to 130 ns after the start, with Gear and trapezoidal
   integration, KLU and Sparse, and with CAL moved later. With CAL low the same netlist runs past
   140 ns. The cause is not found, so ``make calibrate`` has not been recorded.

Model carrier with the parameter deck's dynamic offsets
   At tt the whole circuit reads -59.7 dBc of carrier with the tone, and the model -59.6 dBc without
   dynamic offsets but -56.6 dBc with the dynamic offsets that the parameter deck's own tone record
   gives (-0.28 and -0.37 mV on I and Q, open circuit, against -0.14 and 0.01 mV loaded in the whole
   circuit's record). The parameter deck drives the switch lines from sources rather than from the
   logic's flops, and that record does not reproduce the whole circuit's dynamic offset. The trim
   bench therefore takes the dynamic offsets from the whole circuit's own record. The cause in the
   parameter deck is not found.

Dynamic offset read before the DAC nodes settled
   The parameter deck's tone record first started its code sequence at once. The DAC nodes were still
   settling from the operating point, with the commutators static, to the load of the running
   commutators, so the first settled level was about 4 mV low and the I pair read +0.13 mV of dynamic
   offset against -0.10 mV in the ssb record. The record now holds the first code for 20 ns before the
   sequence starts.

Loaded DAC levels follow the other path
   The fit of settled DAC levels against the tone's codes failed its residual check: two slots with
   the same I code read 0.19 and 0.14 V. Each pair's loaded voltage also follows the other path's code
   through the shared sum node, so the fit takes both paths' codes.

Logic state from the operating point
   The calibration's state flops would take whatever state the operating point leaves, so a plain
   record could start a calibration on its own. The ssb template now holds RST_N low through the
   operating point and releases it 250 ps before the first DCLK edge.

Tie cells with a negative resistance
   A clean-clone sign-off run stopped three ssb runs (tt sample 4 among them) with a time step too
   small within 60 ps of the start, at gates fed by the held calibration's outputs. The kit's conb_1
   netlist draws its tie as a 0.48 by 0.045 µm res_generic_po, whose mismatch term (12% over the
   square root of W·L) is 82% a sigma, so about one draw in nine is a negative resistor; in sample 4
   the enable's tie went negative and the node ran away to -8 V. The held calibration now ties its
   outputs through plain 5 Ohm resistors, the cell's nominal value, and 27 starts (3 corners, nominal
   and 8 samples, 0.3 ns each) run clean. The synthesised netlists hold no conb_1.

VBP and VBPC slow behind the trim DACs (second)
   With the trim DACs' 0.42/3.8 sources, a clean-clone sign-off run still read VBP settled 59 to
   68 ns and VBPC 64 to 71 ns (nominal at each corner, worst at ff_hot), against 50 ns. The trim
   sources and cascodes add about a fifth to the main DACs' gate area on each line. Doubling the VBP
   replica (104 µA) and the VBPC diode (26 µA) gave 44.1 and 47.7 ns at ff_hot
   (``signoff sim signoff/iqmod.toml startup --corner ff_hot --samples 0``), short of the cut
   expected from twice the gm. The record showed why: as VBP turns the DAC sources on, their rising
   source nodes kick VBPC about 80 mV up through the cascodes' gate capacitance, and VBPC, with about
   2 pF on a 26 µA diode, recovers with a time constant near 8 ns while VBP follows it. The VBPC diode
   now carries 52 µA.

Dynamic offset spread from the latch access devices (second)
   A clean-clone sign-off run read the Q dynamic offset at 0.2577 mV in ss_cold sample 7 (row
   ±0.25 mV), and 0.2675 mV after the trim DAC's change, the spread already recorded under "Dynamic
   offset spread under mismatch". The latch access nfets are now 0.84/0.3 µm, the strength of
   0.42/0.15 at four times the area, and the DCLKB inverter is twice as wide for their gate load.
   The same eight ss_cold draws then read -0.149 to 0.040 mV on I and -0.064 to 0.092 mV on Q
   (``signoff sim signoff/iqmod.toml ssb --corner ss_cold --samples 8``, with the bias change
   above except its VBPC step).

Model tone record unsettled at ss_cold
   The model bench at ss_cold stopped with "the settled levels are not the codes they should hold":
   one Q level of the parameter deck's tone record lay 0.55 LSB from the fit of levels against both
   paths' codes (limit 0.5 LSB). At ss_cold the DAC nodes still move about 10 mV in the last 4 ns of
   a slot, and a 4 ns window, 1.6 LO periods, also keeps part of the 400 MHz ripple. Each level of
   the model's and the trim bench's tone records is now the mean over the last LO period before its
   update (2.5 ns), which leaves a worst residual of 0.30 LSB in the same record and reads the Q
   dynamic offset at -0.44 mV instead of -0.83 mV. The ssb bench's dynamic offset rows keep their
   4 ns window.

Detector replica in the transient deck
   The carrier_sense bench held an unpowered replica of the detector beside the real one, for the
   input-load row's AC analysis. At ff_hot its floating nodes stopped the disabled-detector record
   with a time step too small in 7 of 9 sign-off runs, even with a 1 TOhm shunt on every node, so the
   input load, idle current and kick rows had no figure there. The replica now sits in a deck of its
   own (sense_load: bias, buffer for the common mode, replica, one operating point and one AC point),
   which reads 9.22 to 9.72 fF over 8 samples at each corner (row 10 fF).

Floating tails in the disabled detector
   With the replica gone, the ff_hot disabled-detector record still stopped with a time step too
   small 3 ns after SENSE_EN fell, at the Q integrator pair, in 7 of 8 samples. With the detector
   disabled, the integrator tails (ti, tq) and the preamplifier tails (ui, uq), with the open
   preamplifier loads behind their on pairs, had no path to either rail. A 0.42/0.15 pfet now holds
   each integrator tail at VDD (its pair then has no gate drive) and a 0.42/0.15 nfet each
   preamplifier tail at VSS (its loads are open, so nothing flows). Every ff_hot run of the bench then
   finished: idle current 530 to 609 nA (row -100 to 1000 nA), kick 0.6 to 22.4 µV (row 100 µV),
   ``signoff sim signoff/iqmod.toml carrier_sense --corner ff_hot --samples 8``. The clamps sit last in
   the cell, and the cell last in iqmod, so no other device's mismatch draw moves.

Detector latch offset at ff_hot
   With every ff_hot run finished, three of 8 samples still decide wrong, up to all four comparisons
   of one sample: its latch inputs hold the right sign by 3.6 to 21 mV, and DEC_I and DEC_Q stay high
   against -10 mV. The StrongARM's inputs rest near VDD, where its input pair has little gain, so the
   minimum cross-coupled devices' mismatch sets the decision. A cross-coupled pair of 4/0.3 µm, four
   times the area at the same strength, left ff_hot at three wrong samples, added one wrong decision
   at ss_cold and a failed operating point at tt sample 4, and was taken back. The latch reference
   near 0.9 to 1.0 V, or an offset store of the latch itself, is still to be designed.

Calibration lines unconnected in the logic's SPICE view
   Synthesis ends iqmod_calibration with ``assign alternate[5:1] = {5{alternate[0]}}``, so six output
   port bits share one net. The conversion of the gate netlist to SPICE gave each net one node name,
   which the last port bit on it took, so only alternate5 reached its inverter and alternate0 to
   alternate4 connected to nothing. They feed iqmod_logic's code override, and a calibration on
   transistors registered 63 and 95 in place of 63 and 64, wrong in 3 of 6 periods at tt
   (``logic_spice`` bench on the old view); the run's operating point also failed at a flop's internal
   node. The logic testbench reads only the Verilog, and every whole-circuit deck holds the calibration
   in its idle stand-in, so no bench had run this view. The conversion now names a shared net after its
   first port bit, joins each other port bit to it through a 0 V source, and refuses a port bit tied to
   a constant. The same bench then reads no wrong period of 6 at tt, ss_cold and ff_hot, and its
   operating point converges. iqmod_logic's own view does not change, so no whole-circuit deck does.
   The transistor calibration that stopped with a time step too small (see the pending list) ran on the
   old view and has not been repeated.
