# Real-number model

iqmod_model.sv is a real-number SystemVerilog model of the modulator for chip simulations. It takes the
switch lines and trim codes of iqmod_logic and the 800 MHz CLK, and gives OUTP and OUTN as real ports.
Each DAC holds V_LSB·(code − 63.5) + V_OS + TRIM·trim and passes it through its reconstruction pole.
Each commutator multiplies by a ±1 square wave with a complex gain of its own, the sum halves the two
paths, and a carrier phasor adds what reaches the sum node after the DACs. The sum then passes the
sum-node pole and the follower gain G_BUF. A carrier detector with two comparators closes the loop of
the start-up calibration in iqmod_logic.

The model updates once per STEP. Each update samples the switch lines and the LO, and advances every
pole by its exact response to an input held over the step, 1 − exp(−2π·f·STEP). The update instants
sit half a step off the CLK grid, at (k + ½)·STEP, so a CLK or DCLK edge on the grid never races an
update.

## Ports and parameters

The defaults are the parameters that the model_params bench takes at the typical corner (tt, 1.8 V,
27 °C) without mismatch, with mixer_core extracted. The model bench and the evm bench take their own at
each corner and sample and pass them in.

| Port | Direction | Type | Function |
|---|---|---|---|
| clk | input | logic | 800 MHz CLK, divided by two inside the model |
| i_sw, q_sw | input | logic [10:0] | switch lines of iqmod_logic, [10:4] unary of 16 LSB each, [3:0] binary |
| trim_i, trim_q | input | logic [5:0] | trim codes of iqmod_logic, two's complement |
| sense_en, chop, az, strobe | input | logic | detector controls of iqmod_logic (SENSE_EN, CHOP, AZ, STROBE) |
| outp, outn | output | real | V_CM ± G_BUF·y/2, in V |
| dec_i, dec_q | output | logic | comparator decisions, held while strobe is high |

| Parameter | Default | Unit | Meaning |
|---|---|---|---|
| V_LSB_I, V_LSB_Q | 8.18e-3 | V | open-circuit DAC step, differential |
| V_OS_I, V_OS_Q | 0 | V | open-circuit DAC offset at code 63.5, differential |
| F_DAC_I, F_DAC_Q | 104e6 | Hz | reconstruction pole of each DAC |
| K_I_RE, K_I_IM | 0.989, 0 | | complex gain of the I commutator path against ideal ±1 commutation |
| K_Q_RE, K_Q_IM | 0.989, 0 | | the same for Q |
| CARRIER_RE, CARRIER_IM | 0.20e-3, -0.24e-3 | V | carrier phasor at the sum node before the sum pole, peak differential |
| F_SUM | 980e6 | Hz | sum-node pole |
| G_BUF | 0.868 | | follower gain |
| V_CM | 0.84 | V | output common mode |
| STEP | 156.25e-12 | s | update step, 1/8 of the CLK period |
| TRIM_I, TRIM_Q | 0.511e-3 | V | open-circuit DAC step per trim code, differential (V_LSB/16) |
| DYN_I, DYN_Q | 0 | V·s | dynamic offset of the DAC per switched unit |
| F_DET | 50e6 | Hz | pole after each detector mixer |
| DET_ROT | 0.6 | rad | lag of the detector's axes beyond the lag of the sum pole |
| DET_GAIN | 1 | | detector gain to the comparator input |
| DET_OS_I, DET_OS_Q | 0 | V | comparator offset at its input, the same with either CHOP |

The I LO (lo_i) toggles on each rising CLK edge, and the Q LO takes −lo_i on each falling edge, as the
divider's second latch does. Q therefore leads I by 90°, and the output is Re{(I + jQ)·e^(jωt)}, so
I = cos and Q = sin put the wanted sideband above the carrier. The complex gains act on the
fundamentals of the two square waves:

u = ½·[v_I·(K_I_RE·lo_i + K_I_IM·lo_q) + v_Q·(K_Q_RE·lo_q − K_Q_IM·lo_i)] + (π/4)·(CARRIER_RE·lo_i + CARRIER_IM·lo_q)

At each update where a path's switch lines change, the held value of that path takes DYN·n/STEP for
that one step, where n is the number of units that changed side (16 for each unary line, 2^k for
binary line k). The mean of the record therefore moves by DYN·n per switching event, as a dynamic
offset of the DAC does.

## Carrier detector

While sense_en is high, each axis multiplies OUTP − OUTN by its own LO (lo_i or lo_q, ±1), negated
while chop is high, and filters the product through a first-order pole at F_DET. The two filtered
values d_I and d_Q are rotated by DET_ROT and scaled:

e_I = DET_GAIN·(d_I·cos DET_ROT + d_Q·sin DET_ROT) + DET_OS_I
e_Q = DET_GAIN·(d_Q·cos DET_ROT − d_I·sin DET_ROT) + DET_OS_Q

Each comparator averages its e over the updates while az is low and strobe is low, and takes its
sign on the rising edge of strobe (dec = 1 for a positive mean). The decision holds until strobe
falls. While sense_en is low, the detector state is cleared and both decisions are 0.

A carrier of positive I offset gives dec_i = 1 with chop low and dec_i = 0 with chop high. An offset
larger than the carrier gives the same decision with either chop, which the logic takes as a tie.
The model's own sum pole and step already make the detector's axes lag the trims' by about 10° at
the default F_SUM, so the default DET_ROT puts the total near 44°. The sign-sign search of iqmod_logic
leaves at most 2.3 trim steps of residual for a total lag up to 50°, 2.7 at 55° and 6.5 at 60°, as
`python3 scripts/cal_search.py` shows.

## Running the model

model/model_run.py compiles the model with rtl/iqmod_logic.sv and tb/iqmod_model_tb.sv in Icarus
and plays a list of (I, Q) codes, one per 10 ns DCLK period. CLK starts with a rising edge at t = 0,
DCLK rises 312.5 ps after a CLK rising edge, the codes change on falling DCLK edges, and reset is
released before the first code is taken. You call it from Python:

```python
time_s, differential = model_run.run_model({"K_I_RE": 0.80}, codes, workdir)
```

It returns OUTP − OUTN at every step, stamped with the instant of the update that made it. Missing
parameters keep their defaults. An unknown parameter, a code outside 0 to 127, a failed compile or
simulation, and a record that is short, garbled or unknown all raise ModelError. From the shell,
`python3 model/model_run.py WORKDIR --set K_I_RE=0.80` plays the full-scale tone and prints its
sidebands. A 25.6 µs record (163,840 steps) takes about 3 s.

To run the start-up calibration first, you call run_calibration:

```python
result = model_run.run_calibration({"V_OS_I": 4e-3}, codes, workdir, sb=False)
print(result.trim_i, result.trim_q, result.periods)
```

The testbench raises CAL one falling DCLK edge after reset for four DCLK periods, waits for CAL_DONE
and prints the trim codes and the calibration time in DCLK periods from the CAL edge. The codes then
start on the first falling DCLK edge after CAL_DONE, and the record (result.time_s and
result.differential) is stamped from the start of the codes, a whole number of DCLK periods after
time 0, so phasors keep their phase reference. The calibration time printed is 388 DCLK periods. No CAL_DONE
within 2,000 DCLK periods, a missing, repeated or unknown print and a trim outside −32 to +31 raise
ModelError, as the record checks of run_model do.

tb/run_logic_sim.sh runs the logic bench, which drives the model from iqmod_logic (RTL and gate
netlist) with the full-scale tone, Q = +sine, Q = −sine and Q = +sine with SB high. It checks that
the wanted sideband is on the right side of the carrier by at least 30 dB, and that its level is
within 2.5% of the gain equation of the model's own parameters. It then runs calibrations on the
default model, checking the comparison sequence in every DCLK period, a CAL edge in a calibration and
reset in a calibration. Four more models, with 0.8 LSB of carrier in four directions, DET_ROT of 30°
and 40° and comparator offsets of 0.2 and 0.25 mV, must each reach −50 dBc of carrier with the
full-scale tone after CAL_DONE. The bench takes about 20 s for both views.

## Behaviour to be aware of

A real port carries no X. While any switch line is unknown, both outputs are NaN. When the lines are
known again, the states restart settled at the new codes, as they would after reset. A warning is
printed when the lines turn unknown after having been known, but not for the stretch before reset.

A single-bin DFT taken on the step samples reads the sideband about 1.3% above the continuous gain
equation, because the 6.4 GHz update folds LO harmonics 15 and 17 onto it. spectrum.ssb_figures
interpolates the record linearly before its DFT, which lowers the sideband by about 1.4%, so the two
nearly cancel there.

The rounded full-scale tone codes have a fundamental of 63.4 LSB, which the logic testbench's expected
level uses.

Verilator 5.046 with `--binary --timing -Wno-INITIALDLY` builds the model, the logic and the model
testbench in about 7 s and runs a 25.6 µs record in 0.3 s, with a record identical to the Icarus one.
It is a two-state simulator, so unknown switch lines are never seen, and the runner uses Icarus.
