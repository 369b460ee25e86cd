#!/usr/bin/env python3
"""One whole calibration on transistors, from CAL to CAL_DONE, against the model's on the same chip."""
import json
import os
import subprocess
import sys


BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(ROOT, "model"))
import codes  # noqa: E402
import model_params  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402

CALIBRATION = os.path.join(ROOT, "build", "logic", "iqmod_calibration.spice")

# CAL rises between DCLK edges once reset is over; the tone plays at the pins throughout and the
# logic takes it again from CAL_DONE
CAL_NS = 20.0
SETTLE_NS = 20.0
WINDOW_NS = 80.0
TRIM_LINES = [f"ti{bit}" for bit in range(6)] + [f"tq{bit}" for bit in range(6)]
SAVES = ["v(outp)", "v(outn)", "v(dclk)", "v(cal_done)"] + [f"v(xdut.{line})" for line in TRIM_LINES] + [
    f"v(xdut.{line})" for line in ("dec_i", "dec_q", "sense_en", "chop", "az", "strobe")]


def calibration_text(header, netlist, vdd, delay_ns, stop_ns):
    """The ssb template with a CAL edge and the tone for the whole record."""
    with open(trim.TEMPLATE) as handle:
        template = handle.read().splitlines()
    lines, found = [], set()
    for line in template[1:]:
        if line.startswith(".include benches/tone.inc"):
            line = "* Codes of the tone\n" + codes.segment_sources([(0, 0.0, 0.0, 0, 0)], stop_ns, vdd, delay_ns,
                                                                 trims=False)
            found.add("tone")
        elif line.startswith(".include spice/iqmod_calibration_idle.spice"):
            # The calibration acts here, so its own gate netlist replaces the one at rest
            line = f".include {CALIBRATION}"
            found.add("calibration")
        elif line.startswith(".include "):
            line = f".include {os.path.join(ROOT, line.split()[1])}"
        elif line.startswith("vcal "):
            line = f"vcal CAL 0 pwl(0 0 {CAL_NS}n 0 {CAL_NS + 0.05}n {{vdd}})"
            found.add("cal")
        elif line.startswith(".tran") or line.startswith(".save "):
            continue
        elif line.startswith(".control"):
            found.add("control")
            break
        lines.append(line)
    missing = {"tone", "cal", "calibration", "control"} - found
    if missing:
        raise spectrum.MeasureError(f"ssb template lacks its {', '.join(sorted(missing))} line")
    saves = " ".join(SAVES)
    lines += [f".save {saves}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {stop_ns:g}n", f"wrdata calibration.dat {saves}", "quit", ".endc", ".end"]
    title = "* calibrate: one calibration on transistors, from CAL to CAL_DONE"
    return "\n".join([title, header, netlist, trim.kit_cells((trim.LOGIC, CALIBRATION))] + lines) + "\n"


def circuit_result(waves, vdd):
    """CAL_DONE time, trim codes at the end, and the carrier with the tone after CAL_DONE."""
    time = spectrum.column(waves, "time")
    done = spectrum.crossings(time, spectrum.column(waves, "v(cal_done)"), vdd / 2, rising=True)
    if len(done) != 1:
        raise spectrum.MeasureError(f"CAL_DONE rose {len(done)} times, once expected")
    trims = []
    for path in "iq":
        bits = [int(spectrum.column(waves, f"v(xdut.t{path}{bit})")[-1] > vdd / 2) for bit in range(6)]
        code = sum(bit << k for k, bit in enumerate(bits))
        trims.append(code - 64 if bits[5] else code)
    start = done[0] + SETTLE_NS * 1e-9
    figures = spectrum.ssb_figures(time, spectrum.difference(waves, "outp", "outn"), start, start + WINDOW_NS * 1e-9)
    periods = (done[0] - CAL_NS * 1e-9) / (codes.PERIOD_NS * 1e-9)
    return {"trim_i": trims[0], "trim_q": trims[1], "periods": periods, "done_s": float(done[0]), **figures}


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    os.chdir(workdir)
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()

        # The model's parameters and calibration for this chip, as the trim bench takes them
        os.makedirs("params", exist_ok=True)
        model_params.run_bench(os.path.join(workdir, "params"))
        with open("session.sp", "w") as handle:
            handle.write(trim.session_text(header, netlist, vdd, trim.bench_delay_ns(), check=False))
        print("calibrate: response record and the model's calibration", file=sys.stderr)
        with open("session.log", "w") as log:
            subprocess.run(["ngspice", "-b", "session.sp"], stdout=log, stderr=subprocess.STDOUT, check=False)
        with open("plan.json") as handle:
            model = json.load(handle)
        if "error" in model:
            raise spectrum.MeasureError(f"plan failed: {model['error']}")

        # The same chip calibrates itself: CAL, the detector, the logic, CAL_DONE, then the tone
        stop_ns = CAL_NS + (model["periods"] + 4) * codes.PERIOD_NS + SETTLE_NS + WINDOW_NS + 10
        with open("calibration.sp", "w") as handle:
            handle.write(calibration_text(header, netlist, vdd, trim.bench_delay_ns(), stop_ns))
        print(f"calibrate: whole circuit from CAL to CAL_DONE and the tone, {stop_ns:g} ns", file=sys.stderr)
        with open("calibration.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "calibration.sp"], stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise spectrum.MeasureError("ngspice failed on calibration.sp, see calibration.log")
        circuit = circuit_result(spectrum.read_wrdata("calibration.dat"), vdd)
    except (spectrum.MeasureError, model_params.ParameterError, OSError, KeyError, ValueError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1

    zero, wanted = complex(*model["zero"]), complex(*model["wanted"])
    print(f"untrimmed_dbc = {trim.dbc(zero, wanted):.3f}")
    print(f"model_trim_i = {model['trim_i']}")
    print(f"model_trim_q = {model['trim_q']}")
    print(f"model_periods = {model['periods']}")
    print(f"model_carrier_dbc = {model['model_carrier_dbc']:.3f}")
    print(f"circuit_trim_i = {circuit['trim_i']}")
    print(f"circuit_trim_q = {circuit['trim_q']}")
    print(f"circuit_periods = {circuit['periods']:.2f}")
    print(f"circuit_carrier_dbc = {circuit['carrier_leakage_dbc']:.3f}")
    print(f"circuit_ssb_mv = {circuit['ssb_mv']:.3f}")
    print(f"trim_difference = {max(abs(circuit['trim_i'] - model['trim_i']), abs(circuit['trim_q'] - model['trim_q']))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
