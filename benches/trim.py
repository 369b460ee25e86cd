#!/usr/bin/env python3
"""Carrier trim: measure the carrier and its response to a code offset in one record, then check."""
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402
import spectrum  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "ssb.sp")
LOGIC = os.path.join(ROOT, "build", "logic", "iqmod_logic.spice")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                         "spice", "sky130_fd_sc_hd.spice")
START, STOP = 20e-9, 100e-9

# The I codes step by one LSB from sample 10, which the registers take at 100.3 ns. At tt the carrier
# is within 0.1% of its new value from 105 ns on, so the second window starts at 110 ns.
STEP_SAMPLE = 10
STEP_START, STEP_STOP = 110e-9, 190e-9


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


def kit_cells():
    """Subcircuits of the kit cells that the gate netlist uses; a command bench gets only its own cells."""
    with open(LOGIC) as handle:
        used = {word for line in handle if line.startswith("x") for word in line.split()[-1:]}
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


def simulate(name, stop_ns, sources, windows):
    """Run one whole-circuit transient; return the carrier and wanted phasors of each window."""
    with open(f"{name}.sp", "w") as handle:
        handle.write(deck_text(name, stop_ns, sources))
    print(f"trim: {name}, {stop_ns:g} ns", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=open(f"{name}.log", "w"),
                            stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise spectrum.MeasureError(f"ngspice failed on {name}, see {name}.log")
    waves = spectrum.read_wrdata(f"{name}.dat")
    time = spectrum.column(waves, "time")
    output = spectrum.difference(waves, "outp", "outn")
    return window_phasors(time, output, windows)


def dbc(carrier, wanted):
    return 20 * math.log10(max(abs(carrier), 1e-12) / abs(wanted))


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # Measure the carrier, then its response to one LSB on I, in one record
        sources = codes.source_text(stop_ns=STEP_STOP * 1e9, step_sample=STEP_SAMPLE, step_i=1.0)
        print(f"trim: I codes step by one LSB from sample {STEP_SAMPLE}", file=sys.stderr)
        zero, step = simulate("response", STEP_STOP * 1e9, sources, [(START, STOP), (STEP_START, STEP_STOP)])
        (carrier_zero, wanted_zero), (carrier_step, _) = zero, step
        target_i, target_q = solve(carrier_zero, carrier_step)
        shift_i, shift_q = nearest_shift(target_i), nearest_shift(target_q)

        # Check the trimmed codes in a record of their own
        print(f"trim: tone shifts {shift_i:+.2f} and {shift_q:+.2f} LSB", file=sys.stderr)
        sources = codes.source_text(shift_i, shift_q, stop_ns=STOP * 1e9)
        (carrier, wanted), = simulate("trimmed", STOP * 1e9, sources, [(START, STOP)])
    except (spectrum.MeasureError, OSError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    mean_i, mean_q = code_offset(shift_i, shift_q)
    print(f"untrimmed_dbc = {dbc(carrier_zero, wanted_zero):.3f}")
    print(f"lsb_carrier_dbc = {dbc(carrier_step - carrier_zero, wanted_zero):.3f}")
    print(f"offset_i_lsb = {mean_i:.3f}")
    print(f"offset_q_lsb = {mean_q:.3f}")
    print(f"carrier_leakage_dbc = {dbc(carrier, wanted):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
