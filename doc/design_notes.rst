Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come from
the schematic netlists in ngspice unless an entry says otherwise.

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

Whole circuit and benches
-------------------------

Whole-circuit time step
   With a 50 ps maximum step the ssb bench read the wanted sideband 1.7% high and the carrier 5 dB low
   against a 10 ps reference run at tt. The error comes from the coarse steps around the commutator
   edges. A 20 ps maximum step agrees with the reference within 0.4% in amplitude and 0.3 dB in image and
   carrier. KLU and device bypass, which change the result by less than that, cut the run time.

Bias lines never settled to 1 mV with the tone running
   The bias lines carry LO and code ripple of a few millivolts, so a plain 1 mV settling test never
   passed. The startup bench now measures each line's mean over one DCLK period (10 ns, which holds a
   whole number of LO periods) against its final mean.
