#!/usr/bin/env python3
"""Carrier trim: code offsets at the pins, and the start-up calibration checked on the same chip."""
import json
import math
import os
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(ROOT, "model"))
import codes  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402

TEMPLATE = os.path.join(ROOT, "benches", "ssb.sp")
TOP = os.path.join(ROOT, "spice", "iqmod.spice")
LOGIC = os.path.join(ROOT, "build", "logic", "iqmod_logic.spice")
IDLE = os.path.join(ROOT, "spice", "iqmod_calibration_idle.spice")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                         "spice", "sky130_fd_sc_hd.spice")
DAC_SAVES = tuple(f"v({node})" for node in spectrum.DAC_NODES)
SAVES = ("v(outp)", "v(outn)", "v(dclk)") + DAC_SAVES

# Response record: the tone; the I codes one LSB up from sample 10, which the registers take at
# 100.3 ns and the DAC cells at 105.3 ns; from sample 19 the Q codes one LSB up in their place. At
# tt the carrier is within 0.1% of its new value 5 ns after a step. The trims stay at zero: a trim
# change moves every DAC unit's bias for about 100 ns, so a trim is only ever set from the operating
# point of a record.
STEP_SAMPLE = 10
Q_STEP_SAMPLE = 19
RESPONSE_STOP_NS = 280
RESPONSE_WINDOWS = ((20e-9, 100e-9), (110e-9, 190e-9), (200e-9, 280e-9))

# Check records, each from its own operating point: the tone shifted by the stretch row's offsets, and
# the tone with the calibration's trims
CHECK_STOP_NS = 100
CHECK_WINDOW = (20e-9, 100e-9)

# The model's calibration runs with the detector's residual offset at the carrier_sense row's
# decision level, the widest dead zone that the detector's row allows
SENSE_LEVEL_V = 0.35e-3

# The check record is the parameter record's chip when its untrimmed carrier agrees within this
AGREEMENT_LSB = 0.03

# Pins of iqmod_analog that the bench drives in place of the logic's trim and detector outputs
DRIVEN = [f"TI{bit}" for bit in range(6)] + [f"TQ{bit}" for bit in range(6)] + ["SENSE_EN", "CHOP", "AZ", "STROBE"]


def code_offset(offset_i, offset_q):
    """Mean code less mid-scale that a tone offset gives after rounding."""
    values = np.array(codes.tone_codes(offset_i, offset_q), dtype=float)
    return values[:, 0].mean() - 63.5, values[:, 1].mean() - 63.5


def nearest_shift(target):
    """Tone shift, in LSB, whose rounded codes come nearest to a wanted mean offset."""
    shifts = np.arange(-400, 401) / 100.0
    means = np.array([code_offset(shift, 0.0)[0] for shift in shifts])
    best = np.argmin(np.abs(means - target) + 1e-6 * np.abs(shifts))
    return float(shifts[best])


def solve(carrier_zero, carrier_step):
    """Offsets in LSB that cancel the carrier, Q acting in quadrature with I."""
    gain = carrier_step - carrier_zero
    if abs(gain) == 0:
        raise spectrum.MeasureError("the I offset step moved no carrier")
    wanted = -carrier_zero / gain
    return wanted.real, wanted.imag


def kit_cells(logic=(LOGIC, IDLE)):
    """Subcircuits of the kit cells that the logic's netlists use; a command bench gets only its own cells."""
    used = set()
    for path in logic:
        with open(path) as handle:
            used |= {word for line in handle if line.startswith("x") for word in line.split()[-1:]
                     if word.startswith("sky130_fd_sc_hd__")}
    blocks, keep = [], False
    with open(KIT_CELLS) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".subckt"]:
                keep = words[1] in used
                used.discard(words[1])
            if keep:
                blocks.append(line)
            if words[:1] == [".ends"]:
                keep = False
    if used:
        raise spectrum.MeasureError(f"kit SPICE lacks {', '.join(sorted(used))}")
    return "".join(blocks)


def adapt_template(text, name, stop_ns):
    """The ssb deck with its own code sources, record length and output file, saving the output alone."""
    lines, found = [], set()
    for line in text.splitlines()[1:]:
        if line.startswith(".include benches/tone.inc"):
            line = f".include {name}.inc"
            found.add("tone")
        elif line.startswith(".include "):
            line = f".include {os.path.join(ROOT, line.split()[1])}"
        elif line.startswith(".param t_stop="):
            line = f".param t_stop={stop_ns:g}n"
            found.add("stop")
        elif line.startswith(".save v(xdut."):
            continue
        elif line.startswith("wrdata "):
            line = f"wrdata {name}.dat v(outp) v(outn)"
            found.add("wrdata")
        lines.append(line)
    missing = {"tone", "stop", "wrdata"} - found
    if missing:
        raise spectrum.MeasureError(f"ssb template lacks its {', '.join(sorted(missing))} line")
    return lines


def deck_text(name, stop_ns, sources):
    """Whole-circuit deck from the ssb template, with the kit cells and the cells of this run."""
    with open(TEMPLATE) as handle:
        text = handle.read()
    lines = adapt_template(text, name, stop_ns)
    with open(f"{name}.inc", "w") as handle:
        handle.write(sources)
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    return f"{text.splitlines()[0]}\n{header}\n{netlist}\n{kit_cells()}\n" + "\n".join(lines) + "\n"


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def pins_top(text):
    """iqmod as iqmod_pins: the same instances in the same order, so a sample draws the same chip,
    with the trim and detector lines of iqmod_analog taken from ports and the logic's own left open."""
    body, inside, found = [], False, False
    for line in joined_lines(text):
        words = line.split()
        if words[:2] == [".subckt", "iqmod"]:
            inside, found = True, True
            body.append(" ".join([".subckt", "iqmod_pins"] + words[2:] + DRIVEN))
            continue
        if not inside:
            continue
        if words[:1] == [".ends"]:
            body.append(".ends iqmod_pins")
            break
        if words[:1] == ["xlogic"]:
            missing = [pin for pin in DRIVEN if pin not in words]
            if missing:
                raise spectrum.MeasureError(f"the logic instance has no {', '.join(missing)}")
            line = " ".join(f"LOGIC_{word}" if word in DRIVEN else word for word in words)
        body.append(line)
    if not found or body[-1] != ".ends iqmod_pins":
        raise spectrum.MeasureError("no whole iqmod subcircuit in the top netlist")
    return "\n".join(body) + "\n"


def session_text(header, netlist, vdd, delay_ns, check=True):
    """Whole-circuit deck from the ssb template: the response record, the plan, then the check record
    unless check is off."""
    with open(TEMPLATE) as handle:
        template = handle.read().splitlines()
    with open(TOP) as handle:
        top = pins_top(handle.read())
    response = [(0, 0.0, 0.0, 0, 0), (STEP_SAMPLE, 1.0, 0.0, 0, 0), (Q_STEP_SAMPLE, 0.0, 1.0, 0, 0)]
    lines, found = [], set()
    for line in template[1:]:
        if line.startswith(".include benches/tone.inc"):
            line = "* Code and trim lines\n" + codes.segment_sources(response, RESPONSE_STOP_NS, vdd, delay_ns)
            found.add("tone")
        elif line.startswith(".include "):
            line = f".include {os.path.join(ROOT, line.split()[1])}"
        elif line.startswith("xdut "):
            words = line.split()
            if words[-1] != "iqmod":
                raise spectrum.MeasureError("the ssb template's xdut is not iqmod")
            line = " ".join(words[:-1] + DRIVEN + ["iqmod_pins"])
            line += "\n\n* Detector lines held low\n" + "".join(f"v{pin.lower()} {pin} 0 0\n" for pin in DRIVEN[12:])
            found.add("xdut")
        elif line.startswith(".tran") or line.startswith(".save v(xdut.xanalog.xmix"):
            continue
        elif line.startswith(".control"):
            found.add("control")
            break
        lines.append(line)
    missing = {"tone", "xdut", "control"} - found
    if missing:
        raise spectrum.MeasureError(f"ssb template lacks its {', '.join(sorted(missing))} line")
    saves = " ".join(SAVES)
    plan = f"python3 {os.path.join(BENCHES, 'trim.py')} plan"
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {RESPONSE_STOP_NS}n", f"wrdata response.dat {saves}", f"shell {plan}"]
    if check:
        lines.append("source plan.ctl")
    lines += ["quit", ".endc", ".end"]
    title = "* trim: code offsets and the calibration's trims on one chip"
    return "\n".join([title, header, netlist, kit_cells(), top] + lines) + "\n"


def window_phasors(time, output, windows):
    """Carrier and wanted phasors in each window, phase referred to time zero."""
    result = []
    for start, stop in windows:
        pair = []
        for freq in (spectrum.CARRIER_HZ, spectrum.CARRIER_HZ + spectrum.BASEBAND_HZ):
            value = spectrum.phasor(time, output, freq, start, stop)
            pair.append(value * np.exp(-2j * math.pi * freq * start))
        result.append(tuple(pair))
    return result


def dbc(carrier, wanted):
    return 20 * math.log10(max(abs(carrier), 1e-12) / abs(wanted))


def real_pair(value, first, second):
    """Real x and y with value = x * first + y * second."""
    matrix = np.array([[first.real, second.real], [first.imag, second.imag]])
    if abs(np.linalg.det(matrix)) < 1e-9 * abs(first) * abs(second):
        raise spectrum.MeasureError("the two path responses are parallel")
    x, y = np.linalg.solve(matrix, [value.real, value.imag])
    return float(x), float(y)


def path_figures(waves, updates):
    """Loaded LSB, mean level, the moves of the I and Q code steps and the dynamic offset of each DAC
    pair, in loaded volts."""
    time = spectrum.column(waves, "time")
    tone = codes.tone_codes()
    figures = {}
    for path, index, (positive, negative) in (("i", 0, spectrum.DAC_NODES[:2]), ("q", 1, spectrum.DAC_NODES[2:])):
        value = spectrum.difference(waves, positive, negative)
        means, dynamic, lsb = [], None, None
        for window in RESPONSE_WINDOWS:
            # The level before each update holds the sample that the update before it took
            levels, offset = model_params.tone_path(time, value, updates, window)
            means.append(float(np.mean(levels)))
            if dynamic is None:
                dynamic = offset
                lsb, _ = model_params.tone_fit(np.roll(levels, 1), [code[index] - 63.5 for code in tone],
                                               [code[1 - index] - 63.5 for code in tone])
        figures[path] = {"lsb": lsb, "mean": means[0], "i_step": means[1] - means[0],
                         "q_step": means[2] - means[0], "dynamic": dynamic}
    return figures


def chip_parameters(base, paths, carrier, gain_i, gain_q):
    """The model's parameters for this chip: poles, path gains, trim steps and detector from the
    parameter run, and the offsets and dynamic offsets of the whole circuit's own record.

    The carrier with the tone is split along the two path responses into equivalent offsets at the
    DAC nodes, so the carrier phasor of the model is zero and its offsets carry the whole carrier.
    """
    params = dict(base)
    x, y = real_pair(carrier, gain_i, gain_q)
    window = RESPONSE_WINDOWS[0][1] - RESPONSE_WINDOWS[0][0]
    tone = codes.tone_codes()
    for path, equivalent, index in (("i", x, 0), ("q", y, 1)):
        name = path.upper()
        ratio = base[f"V_LSB_{name}"] / paths[path]["lsb"]
        units = model_params.units_switched([code[index] for code in tone]) * window / (len(tone) * codes.PERIOD_NS * 1e-9)
        params[f"DYN_{name}"] = paths[path]["dynamic"] * ratio * window / units
        params[f"V_OS_{name}"] = (equivalent - paths[path]["dynamic"]) * ratio
    params["CARRIER_RE"] = params["CARRIER_IM"] = 0.0
    return params


def path_gains(change_i, change_q, paths):
    """Carrier per loaded DAC volt of each path, from the carrier changes of the I and Q code steps."""
    matrix = np.array([[paths["i"]["i_step"], paths["q"]["i_step"]], [paths["i"]["q_step"], paths["q"]["q_step"]]])
    if abs(np.linalg.det(matrix)) < 1e-3 * abs(matrix[0, 0] * matrix[1, 1]):
        raise spectrum.MeasureError("the code steps do not move the two DAC pairs apart")
    gains = np.linalg.solve(matrix.astype(complex), np.array([change_i, change_q]))
    return complex(gains[0]), complex(gains[1])


def plan(workdir):
    """Between the records: parameters, the stretch row's offsets and the model's calibration."""
    waves = spectrum.read_wrdata(os.path.join(workdir, "response.dat"))
    time = spectrum.column(waves, "time")
    output = spectrum.difference(waves, "outp", "outn")
    updates = dac_updates(waves)
    (zero, wanted), (step, _), (step_q, _) = window_phasors(time, output, RESPONSE_WINDOWS)
    paths = path_figures(waves, updates)

    # Path responses per loaded DAC volt: each code step also moves the other pair a little through
    # the shared sum node, so both steps are solved together
    gain_i, gain_q = path_gains(step - zero, step_q - zero, paths)

    # Stretch row: code offsets at the pins
    target_i, target_q = solve(zero, step)
    shift_i, shift_q = nearest_shift(target_i), nearest_shift(target_q)

    # The model's calibration on this chip's parameters
    base = model_params.read_params(os.path.join(workdir, "params", "params.txt"))
    params = chip_parameters(base, paths, zero, gain_i, gain_q)
    model_params.write_params(os.path.join(workdir, "chip_params.txt"), params)
    result, model = model_run.calibrated_tone(model_run.with_sense_offset(params, SENSE_LEVEL_V),
                                              os.path.join(workdir, "calibration"))
    return {
        "zero": [zero.real, zero.imag], "wanted": [wanted.real, wanted.imag],
        "step": [step.real, step.imag], "step_q": [step_q.real, step_q.imag],
        "gain_i": [gain_i.real, gain_i.imag], "gain_q": [gain_q.real, gain_q.imag],
        "paths": paths, "shift_i": shift_i, "shift_q": shift_q,
        "trim_i": result.trim_i, "trim_q": result.trim_q, "periods": result.periods,
        "model_carrier_dbc": model["carrier_leakage_dbc"],
    }


def write_plan(workdir, figures, vdd, delay_ns):
    with open(os.path.join(workdir, "plan.json"), "w") as handle:
        json.dump(figures, handle, indent=1)
    saves = " ".join(SAVES)
    with open(os.path.join(workdir, "plan.ctl"), "w") as handle:
        handle.write("*ng_script\n")
        for name, segment in (("stretch", (0, figures["shift_i"], figures["shift_q"], 0, 0)),
                              ("calibrated", (0, 0.0, 0.0, figures["trim_i"], figures["trim_q"]))):
            handle.write(codes.segment_alters([segment], CHECK_STOP_NS, vdd, delay_ns))
            handle.write(f"tran 20p {CHECK_STOP_NS}n\nwrdata {name}.dat {saves}\n")


def agreement_lsb(plan_figures, calibrated, moves):
    """Untrimmed carrier that the check record implies, against the response record's, in LSB of carrier.

    moves holds how far the trims moved each DAC pair's mean level, in loaded volts.
    """
    zero = complex(*plan_figures["zero"])
    gain_i, gain_q = complex(*plan_figures["gain_i"]), complex(*plan_figures["gain_q"])
    applied = moves["i"] * gain_i + moves["q"] * gain_q
    return abs(calibrated - applied - zero) / abs(gain_i * plan_figures["paths"]["i"]["lsb"])


def dac_updates(waves):
    """Instants at which the DAC cells take new codes, DCLK's falling crossings of half the supply."""
    time = spectrum.column(waves, "time")
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    return spectrum.crossings(time, spectrum.column(waves, "v(dclk)"), level, rising=False)


def trim_moves(waves, plan_figures):
    """Mean level of each DAC pair in the calibrated record less the response record's, loaded volts."""
    time = spectrum.column(waves, "time")
    updates = dac_updates(waves)
    moves = {}
    for path, (positive, negative) in (("i", spectrum.DAC_NODES[:2]), ("q", spectrum.DAC_NODES[2:])):
        # The same window as the response record's levels, so that the LO ripple drops out alike
        levels = spectrum.settled_levels(time, spectrum.difference(waves, positive, negative), updates, *CHECK_WINDOW,
                                         settled=model_params.TONE_SETTLED)
        moves[path] = float(np.mean(levels)) - plan_figures["paths"][path]["mean"]
    return moves


def bench_delay_ns():
    """DCLK delay that the ssb template sets, which the code sources carry in their times."""
    with open(TEMPLATE) as handle:
        for line in handle:
            if line.startswith(".param dclk_delay="):
                return float(line.split("=")[1].strip().rstrip("n"))
    raise spectrum.MeasureError("ssb template has no dclk_delay")


def run_plan():
    workdir = os.getcwd()
    try:
        figures = plan(workdir)
        write_plan(workdir, figures, float(os.environ["SIGNOFF_VDD"]), bench_delay_ns())
    except (spectrum.MeasureError, model_params.ParameterError, model_run.ModelError, OSError, KeyError,
            ValueError) as error:
        # The check record must not run on a failed plan
        with open(os.path.join(workdir, "plan.ctl"), "w") as handle:
            handle.write("*ng_script\necho trim plan failed\nquit\n")
        with open(os.path.join(workdir, "plan.json"), "w") as handle:
            json.dump({"error": str(error)}, handle)
        return 1
    return 0


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    os.chdir(workdir)
    try:
        # Model parameters of the corner and seed from the blocks' own run
        os.makedirs("params", exist_ok=True)
        model_params.run_bench(os.path.join(workdir, "params"))

        # One ngspice session: response record, plan, check record
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open("session.sp", "w") as handle:
            handle.write(session_text(header, netlist, vdd, bench_delay_ns()))
        print("trim: response record, plan and check record in one session", file=sys.stderr)
        with open("session.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "session.sp"], stdout=log, stderr=subprocess.STDOUT)
        with open("plan.json") as handle:
            figures = json.load(handle)
        if "error" in figures:
            raise spectrum.MeasureError(f"plan failed: {figures['error']}")
        if result.returncode != 0:
            raise spectrum.MeasureError("ngspice failed on session.sp, see session.log")

        records, phasors = {}, {}
        for name in ("stretch", "calibrated"):
            records[name] = spectrum.read_wrdata(f"{name}.dat")
            time = spectrum.column(records[name], "time")
            (phasors[name],) = window_phasors(time, spectrum.difference(records[name], "outp", "outn"), [CHECK_WINDOW])
        (stretch, stretch_wanted), (calibrated, calibrated_wanted) = phasors["stretch"], phasors["calibrated"]
        moves = trim_moves(records["calibrated"], figures)
    except (spectrum.MeasureError, model_params.ParameterError, OSError, KeyError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    zero, wanted = complex(*figures["zero"]), complex(*figures["wanted"])
    step = complex(*figures["step"])
    mean_i, mean_q = code_offset(figures["shift_i"], figures["shift_q"])
    agreement = agreement_lsb(figures, calibrated, moves)
    print(f"untrimmed_dbc = {dbc(zero, wanted):.3f}")
    print(f"lsb_carrier_dbc = {dbc(step - zero, wanted):.3f}")
    print(f"offset_i_lsb = {mean_i:.3f}")
    print(f"offset_q_lsb = {mean_q:.3f}")
    print(f"carrier_leakage_dbc = {dbc(stretch, stretch_wanted):.3f}")
    for path in "iq":
        print(f"dyn_offset_{path}_mv = {1e3 * figures['paths'][path]['dynamic']:.4f}")
    print(f"cal_trim_i = {figures['trim_i']}")
    print(f"cal_trim_q = {figures['trim_q']}")
    print(f"cal_periods = {figures['periods']}")
    print(f"cal_model_carrier_dbc = {figures['model_carrier_dbc']:.3f}")
    print(f"cal_carrier_dbc = {dbc(calibrated, calibrated_wanted):.3f}")
    print(f"cal_agreement_lsb = {agreement:.4f}")
    if agreement > AGREEMENT_LSB:
        print(f"trim: the check record's untrimmed carrier is {agreement:.3f} LSB from the parameter record's, "
              f"over {AGREEMENT_LSB} LSB, so the two records are not one chip", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["plan"]:
        sys.exit(run_plan())
    sys.exit(main())
