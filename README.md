# I/Q quadrature modulator

A coil-free I/Q quadrature modulator for the sub-GHz transmitter of a SKY130 wireless microcontroller.
Two 7-bit offset-binary baseband streams, taken at 100 MS/s, become a single-sideband carrier at
400 MHz plus the baseband frequency, which drives the PA-driver input (0.5 pF per side).

The design carries the digital double-balanced mixer of the GaAs original into CMOS. Each current-steering
DAC gives c(t) and -c(t) as two node voltages on res_high_po loads. Transmission-gate commutators, driven
by a divide-by-two quadrature LO, switch those voltages through equal sum resistors onto a low-pass
node, and a bootstrapped source follower drives the load. There is no coil, Gilbert cell or baseband
amplifier, so the conversion gain is set by resistor ratios and the LO waveform.

```
 I[6:0] ─┐                 ┌─ iq_dac (I) ── DAC_IP/IN ─┐
 Q[6:0] ─┤ iqmod_logic ────┤  + trim_dac               ├─ mixer_core ── SUMP/SUMN ── out_buffer ──┬── OUTP/OUTN
 DCLK  ──┤  (decoder,      └─ iq_dac (Q) ── DAC_QP/QN ─┘   (drawn: lo_driver ×4,                   │   (0.5 pF each)
 SB    ──┤   registers,        + trim_dac                    switch_quad)                           │
 CAL   ──┤   calibration) ◄── DEC_I, DEC_Q ─────────────────────────────────────── carrier_sense ◄──┘
CAL_DONE ◄┘
 CLK/CLKB ── quad_divider ── LO_I, LO_IB, LO_Q, LO_QB ── mixer_core, carrier_sense
 IREF ────── bias ── VBP, VBPC (DACs, trim DACs), VBO, VBN (buffer, detector)
```

## Results

The table below is from the sign-off of the design before the carrier calibration went in. The
clean-clone sign-off of the calibration's first cut failed on four counts. Each is fixed here and
rerun one bench at one corner at a time, with the corner's 8 samples where the row has them (the
design notes give each cause):

- Three ssb runs stopped at the start with a time step too small: the kit's tie cell, which held the
  idle calibration's outputs, draws a negative resistance in about one mismatch sample in nine. The
  ties are plain resistors now, and 27 starts (3 corners, nominal and 8 samples) run clean.
- VBP and VBPC settled in 59 to 71 ns (row 50 ns) behind the trim DACs' gates. With the VBP replica
  and the VBPC diode strengthened (0.12 mA more), the nominal startup runs read VBP 42.4, 39.0 and
  44.6 ns and VBPC 38.0, 34.8 and 40.5 ns at tt, ss_cold and ff_hot
  (`signoff sim signoff/iqmod.toml startup --corner C --samples 0`, on the DAC before the next change).
- The Q DAC's dynamic offset read 0.2577 mV in ss_cold sample 7 (row ±0.25 mV). With the DAC latch's
  access devices four times the area, the ssb runs at 8 samples read -0.185 to 0.092 mV over the
  three corners (`signoff sim signoff/iqmod.toml ssb --corner C --samples 8`).
- The model bench stopped at ss_cold on its tone record's level check. Each level is now the mean over
  the last whole LO period, and the bench meets its rows there (model against transistors 0.047 dB,
  carrier excess 1.03 dB).

The same ssb runs read image rejection at least 40.8 dB, wanted sideband at least 192.1 mV and supply
current 3.488 mA at tt. The untrimmed carrier reads -44.53 dBc at worst (ff_hot sample 4), inside the
-30 dBc row but 0.5 dB short of the -45 dBc margin goal, which stands on the pending list with the
calibration's residual below it.

The figures below come from one clean-clone `.ci/run` (`make test`, which runs `signoff run` on
`signoff/mixer_core.toml`, `signoff/iqmod.toml` and `signoff/crossed.toml`). mixer_core (the four LO
drivers and the switch quad) is simulated as its extracted layout in every bench that holds it. The
other blocks are simulated as their schematic netlists, as the specification has them stay schematic.
Rows with samples hold at every corner (tt, ss_cold and ff_hot) and in each of 8 fixed-seed mismatch
samples at each corner. The worst value is given, with where it fell.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| Wanted sideband from power-up, tt (function_tt) | at least 120 mV | 251.3 mV | tt | met, extracted core |
| Wanted sideband from power-up (function) | at least 120 mV | 204.9 mV | ff_hot | met, extracted core |
| Image rejection before trim | at least 30 dB | 41.7 dB | ss_cold, sample 5 | met, extracted core |
| Carrier leakage before trim | at most -30 dBc | -46.4 dBc | ss_cold, sample 1 | met, extracted core |
| Single-sideband output, 0.5 pF per side | at least 120 mV | 197.2 mV | ff_hot, sample 5 | met, extracted core |
| Supply current, tt, 1.8 V, 27 °C | at most 4.0 mA | 3.37 mA | tt | met, extracted core |
| Output buffer step overshoot | at most 10% | 2.7% | tt | met, extracted core |
| EVM, 10 Msymbol/s π/4-QPSK, roll-off 0.5 | at most 6% | 1.20% | ss_cold, sample 1 | met, model with each sample's parameters |
| Wanted sideband, model against transistors | within 0.5 dB | 0.15 dB | ff_hot | met, model and extracted core |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | RTL and gate netlist | met |
| Logic setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 1.757 ns, 0.411 ns | slow, fast | met, OpenROAD flow |
| Logic routing violations | 0 | 0 | routed layout | met, OpenROAD flow |
| Carrier leakage after trim (stretch) | at most -40 dBc | -58.1 dBc | ss_cold, sample 1 | met, extracted core |

The configuration also holds margin goals on the locked rows, worst of every corner and sample: image
rejection at least 36 dB, carrier leakage at most -45 dBc, wanted sideband at least 160 mV and supply
current at most 3.6 mA. All four are met in the same run.

The real-number model, `model/iqmod_model.sv`, takes its parameters from block runs at each corner
(the `model_params`, `model` and `evm` benches, on the extracted core), and the `evm` bench takes all of
one sample's parameters from one ngspice run. Two more rows hold the systematic I/Q balance of the
model's parameters at tt against the image budget's systematic lines: gain 0.02% (limit ±1%) and phase
0.03° (limit ±0.8°). The [datasheet](doc/datasheet.rst) gives the output spectrum with its spurs, the
model's parameters at each corner and the behaviour at reset.

The drawn core has a configuration of its own, `signoff/mixer_core.toml`, which includes the locked
corners and ends `SIGNOFF PASS`: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS
match, and an I/Q timing skew of 0.0005 ps at most (limit 2 ps) on the extracted core at the three
corners, without mismatch. The layout is 2,790 µm² and is drawn by `layout/mixer_core.tcl`.

![mixer_core layout](doc/mixer_core_layout.png)

The picture is drawn by `scripts/layout_png.py` from the GDS that `layout/mixer_core.tcl` writes. I is on
the left and Q on the right, the LO drivers along the top, the commutators below them, then the
interdigitated sum resistors with a dummy at each end and one sum MIM unit a side at the bottom.

The configuration adds rows for the block targets that these rows rest on. They run at the three
corners without mismatch, on the extracted core where the bench holds it, unless a row says otherwise.

| Block row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| DAC reconstruction pole | 100 to 165 MHz | 105.7 to 159.4 MHz | ss_cold, ff_hot | met |
| DAC source and cascode saturation margin | at least 0 mV | 140 mV, 133 mV | ss_cold | met |
| Loaded full-scale DAC swing, tt | 400 to 440 mV | 429 mV | tt | met |
| DAC dynamic offset, I and Q, 8 samples a corner | within ±0.25 mV | -0.18 mV, -0.23 mV | ff_hot sample 3, ss_cold sample 3 | met |
| Carrier with the tone less the model's static carrier | within ±3 dB | 2.1 dB | tt | met |
| Bias lines within 1 mV after VDD reaches 1.62 V | at most 50 ns | 47.7 ns (VBPC) | ff_hot | met |
| Divider toggles on a 1.2 GHz clock | toggles | toggles | every corner | met |
| LO edges at the TG gates, 10 to 90% | at most 60 ps | 51.7 ps | ss_cold | met |
| Conduction overlap of a commutator pair | at most 0 ps | 0 ps | every corner | met |
| Commutator on-resistance at the top of the loaded swing | at most 800 Ohm | 671 Ohm | ss_cold | met |
| Sum-node pole with the buffer as load | 0.72 to 1.35 GHz | 957 to 1045 MHz | ff_hot, ss_cold | met |
| Output buffer gain at 412.5 MHz | at least 0.9 | 0.809 | ff_hot | out of reach, three recorded designs |
| Mid-swing duty cycle of the bench's CLK | 50 ± 0.05% | 50.002% | tt | met |

The `ssb` bench also prints, from the same run, the I/Q swing and phase errors at the DAC nodes and the
LO phase error at the TG gates, as printed stretch rows with their budget lines of 1.5% and 1.5°. The
worst values are 0.65%, -0.15° and 1.10°, all at ss_cold.

The third configuration, `signoff/crossed.toml`, holds the two corners where the passives move against
the transistors (ff at 1.98 V and 85 °C with res and cap high, ss at 1.62 V and -40 °C with res and cap
low), without mismatch, and ends `SIGNOFF PASS`. Each corner sets DCLK to the phase that gave its worst
image rejection in `make dclk-phase-crossed`.

| Row | Limit | ff, res and cap high | ss, res and cap low | Status |
|---|---|---|---|---|
| Image rejection at the worst DCLK phase | at least 36 dB | 51.3 dB | 50.2 dB | met, extracted core |
| Sum-node pole with the buffer as load | 0.72 to 1.35 GHz | 804 MHz | 1267 MHz | met, extracted core |
| DAC reconstruction pole | 100 to 165 MHz | 104.1 MHz | 151.7 MHz | met, schematic |

At the release before the carrier calibration, every row of the specification was built and met. `make release` (`signoff run --release` on the three
configurations), run once on the commit before the LO-swap fault was aimed at its present row, ended
`SIGNOFF PASS` on `signoff/mixer_core.toml` and `signoff/crossed.toml`. On `signoff/iqmod.toml` it ended
`SIGNOFF OPEN` with exit status 0, because the buffer's own gain target stays unmet and carries `out_of_reach` with
three recorded designs (best 0.857 at ff_hot, from a buffer that draws 0.56 mA more) while the
whole-circuit sideband rows hold. signoff gives OPEN rather than PASS for a row out of reach, and fails
a release on any open row without it. That row was then the only one on the pending list, `signoff/pending`.
Four planted faults are caught: the Q LO phases swapped at the core (model_iq_phase_balance), VBP and
VBPC swapped at the Q DAC (model_iq_gain_balance), a via left out of the core's layout (LVS) and an
off-by-one thermometer decode (logic_bench). The documents in `doc/` give the Design review, the Design
notes and the Run cost of each bench, and `doc/records/` keeps what the recorded sweeps and design
attempts printed (`make duty`, `make dclk-phase`, `make dclk-phase-crossed`, `make crossed`, `make
mismatch`, `make buffer-attempts`, `make dac-attempts` and `make supply-split`).

The recorded 32-sample runs (`make mismatch`) hold every specification row and 36 dB of image rejection
in all 64 samples, with the LO phase error's σ at 0.36° at ss_cold. Outside the sign-off's own 8
samples they miss two margins: sample 32 reads -44.1 dBc of carrier against the -45 dBc goal at both
corners, and the dynamic offset lies outside ±0.25 mV in 5 of 64 values at ss_cold (-0.32 mV at worst).
The design notes give the cause of the second.

### Carrier calibration and sideband select

The start-up carrier calibration (CAL, CAL_DONE) and the sideband select (SB) are a first cut: two
trim DACs, a carrier detector on the output and a sign-sign search in iqmod_logic, with the model's
calibration and its check on transistors. The configuration holds their rows: the trim DAC's step,
range, monotonicity and zero current, and the detector's decisions at 0.35 mV, input load, idle current
and kick, at 8 samples a corner, the model's calibrated carrier (``evm``, 8 samples a corner) and
calibration time, and the transistors' carrier with the model's trims (``trim``, 2 samples a corner).
The figures below come from single-bench runs on the present design, each bench at one corner with that
corner's samples (the run is named in each row). A clean-clone `.ci/run` with an empty HOME on commit
06eda31, the design of these runs, then ended `SIGNOFF PASS` on `signoff/mixer_core.toml` and
`signoff/crossed.toml` and `SIGNOFF OPEN` on `signoff/iqmod.toml`, where only the four items of the
pending list failed, in 96 minutes; its figures differ from the table's by a few tenths of a dB where a
row is read in both (transistor carrier with the model's trims -59.6 dBc at worst, ss_cold sample 1).

| Figure | Value | Run |
|---|---|---|
| Carrier with the tone before and after the model's calibration, 8 samples, ss_cold | -52.6 to -42.5 dBc, then -71.0 to -59.1 dBc | ``signoff sim signoff/iqmod.toml evm --corner ss_cold --samples 8``, model |
| The same, 8 samples, ff_hot | -52.0 to -43.3 dBc, then -64.1 to -55.7 dBc | ``evm --corner ff_hot --samples 8``, model |
| Calibration time | 388 DCLK periods in every sample (limit 2,000) | the same runs, model |
| Carrier with the tone and the model's trims on transistors, 2 samples a corner | -61.0 dBc (tt), -60.6 dBc (ss_cold), -62.8 dBc (ff_hot) at worst (limit -50, goal -55) | ``trim --corner C --samples 2``, extracted core |
| Untrimmed carrier, check record against parameter record | at most 0.0072 LSB (limit 0.03) | the same runs |
| Trim step against LSB/16, 8 samples a corner | 0.948 to 1.108 (limit 0.75 to 1.25) | ``trim_dac --corner C --samples 8``, schematic |
| Trim range, 8 samples a corner | at least 1.84 LSB each way (limit 1.25) | the same runs |
| Detector input load at 400 MHz, 8 samples a corner | 9.22 to 9.72 fF (limit 10) | ``sense_load --corner C --samples 8``, schematic |
| Detector decisions at 0.35 mV on each axis, 8 samples a corner | wrong in 1 (tt), 1 (ss_cold) and 3 (ff_hot) of 8 samples (limit 0 wrong); on the pending list | ``carrier_sense --corner C --samples 8``, schematic |
| Detector idle current, 20 ns after SENSE_EN falls | 17 to 18 nA (tt), 66 to 74 nA (ss_cold), 530 to 609 nA (ff_hot) (limit -100 to 1,000 nA) | the same runs |
| Carrier added by the enabled detector | at most 32.1 µV (limit 100 µV; the 30 µV aim is missed at tt and ss_cold) | the same runs |
| Detector supply, enabled | 53.8 to 74.1 µA | the same runs |
| Calibration periods whose switch lines hold a code other than 63 or 64, logic's SPICE view alone on transistors | 0 of 6 at tt, ss_cold and ff_hot (limit 0) | ``logic_spice --corner C`` |

`make calibrate`, one whole calibration on transistors, has not been recorded (see the pending list).

## Getting started

The machine needs ngspice, xschem, Yosys (with read_slang), Icarus Verilog, Magic, netgen, KLayout,
OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and the project's
sign-off command `signoff`, a tool that the project needs and does not contain. The last line that `signoff run`
prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list, `signoff/pending`.

Two commands do the work:

```
make        # netlists, logic synthesis, then the typical whole-circuit bench (ssb at tt)
make test   # unit tests, then signoff run on each configuration in signoff/, with the pending list
```

`.ci/run` installs the Python packages and calls `make test`. `make plots` remakes the datasheet's
plots from the runs of the last `make signoff`, and `make flow` runs the logic's OpenROAD flow alone.
`make release` runs `signoff run --release` on each configuration, which fails on any open row that
does not carry `out_of_reach`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK, CLKB | input | complementary 800 MHz CMOS clock, 50 ± 0.25% duty cycle at the crossing |
| DCLK | input | 100 MHz DAC clock, codes are taken on its rising edge and the DAC outputs change on its falling edge |
| RST_N | input | resets the switch registers to mid-scale (64), both trims to zero and CAL_DONE to low. Hold it low while VDD comes up, because the logic has no power-on reset. |
| I0 to I6, Q0 to Q6 | input | offset-binary codes, c(t) = (2·code - 127)/127 of full scale |
| CAL | input | a rising edge, taken on DCLK, starts a carrier calibration; the pins' codes are ignored until CAL_DONE |
| CAL_DONE | output | high once the trim is found, low from a CAL edge or reset until then |
| SB | input | sideband select: 0 puts the wanted sideband above the carrier, 1 below it (the logic takes 127 - code for Q) |
| IREF | input | 20 µA into the pin |
| OUTP, OUTN | output | differential single-sideband output, 0.5 pF per side |

The output is Re{(I + jQ)·e^(jωt)}, so I = cos and Q = sin put the wanted sideband at 412.5 MHz.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: quad_divider, lo_driver, iq_dac, switch_quad, out_buffer, bias, trim_dac, carrier_sense |
| `spice/` | hand-written levels above them: mixer_core and the top, iqmod, and the calibration logic at rest for the decks in which no calibration runs |
| `layout/` | the Magic script that draws mixer_core |
| `rtl/`, `tb/` | iqmod_logic with its calibration in SystemVerilog, its self-checking Icarus testbench and the model's stimulus testbench |
| `model/` | the real-number SystemVerilog model of the modulator, its parameter extraction and its runner |
| `flow/` | the configuration and constraints of the logic's OpenROAD flow |
| `benches/` | ngspice decks and the measurement scripts that read their waveforms |
| `signoff/` | the sign-off configurations (iqmod, mixer_core, crossed), the locked limits and the pending list |
| `scripts/` | logic synthesis and flow, gate-netlist conversion, the layout picture, the datasheet plots, the recorded sweeps and the design variants they run in project copies |
| `tests/` | unit tests of the measurement code and the gate netlist's SPICE conversion, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots, design review, design notes, run cost and recorded runs |
