# Real-number model

iqmod_model.sv is a real-number SystemVerilog model of the modulator for chip simulations. It takes the
switch lines of iqmod_logic and the 800 MHz CLK, and gives OUTP and OUTN as real ports. Each DAC holds
V_LSB·(code − 63.5) + V_OS and passes it through its reconstruction pole. Each commutator multiplies by
a ±1 square wave with a complex gain of its own, the sum halves the two paths, and a carrier phasor adds
what reaches the sum node after the DACs. The sum then passes the sum-node pole and the follower gain G_BUF.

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
| outp, outn | output | real | V_CM ± G_BUF·y/2, in V |

| Parameter | Default | Unit | Meaning |
|---|---|---|---|
| V_LSB_I, V_LSB_Q | 8.18e-3 | V | open-circuit DAC step, differential |
| V_OS_I, V_OS_Q | 0 | V | open-circuit DAC offset at code 63.5, differential |
| F_DAC_I, F_DAC_Q | 97e6 | Hz | reconstruction pole of each DAC |
| K_I_RE, K_I_IM | 0.901, 0 | | complex gain of the I commutator path against ideal ±1 commutation |
| K_Q_RE, K_Q_IM | 0.901, 0 | | the same for Q |
| CARRIER_RE, CARRIER_IM | 0.17e-3, -0.22e-3 | V | carrier phasor at the sum node before the sum pole, peak differential |
| F_SUM | 837e6 | Hz | sum-node pole |
| G_BUF | 0.882 | | follower gain |
| V_CM | 1.0 | V | output common mode |
| STEP | 156.25e-12 | s | update step, 1/8 of the CLK period |

The I LO (lo_i) toggles on each rising CLK edge, and the Q LO takes −lo_i on each falling edge, as the
divider's second latch does. Q therefore leads I by 90°, and the output is Re{(I + jQ)·e^(jωt)}, so
I = cos and Q = sin put the wanted sideband above the carrier. The complex gains act on the
fundamentals of the two square waves:

u = ½·[v_I·(K_I_RE·lo_i + K_I_IM·lo_q) + v_Q·(K_Q_RE·lo_q − K_Q_IM·lo_i)] + (π/4)·(CARRIER_RE·lo_i + CARRIER_IM·lo_q)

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

tb/run_logic_sim.sh runs the logic bench, which drives the model from iqmod_logic (RTL and gate
netlist) with the full-scale tone, Q = +sine and then Q = −sine. It checks that the wanted sideband is
on the right side of the carrier by at least 30 dB, and that its level is within 2.5% of the gain
equation of the model's own parameters.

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
