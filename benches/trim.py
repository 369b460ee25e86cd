#!/usr/bin/env python3
"""Carrier trim: measure the carrier phasor, offset the codes at the pins, measure again."""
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


def deck_text(name, offset_i, offset_q):
    """The ssb deck with its own code sources and output file."""
    lines = []
    with open(TEMPLATE) as handle:
        body = handle.read().splitlines()
    for line in body[1:]:
        if line.startswith(".include benches/tone.inc"):
            line = f".include {name}.inc"
        elif line.startswith(".include "):
            line = f".include {os.path.join(ROOT, line.split()[1])}"
        elif line.startswith("wrdata "):
            line = line.replace("ssb.dat", f"{name}.dat")
        lines.append(line)
    with open(f"{name}.inc", "w") as handle:
        handle.write(codes.source_text(offset_i, offset_q))
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    return f"{body[0]}\n{header}\n{netlist}\n{kit_cells()}\n" + "\n".join(lines) + "\n"


def simulate(name, offset_i, offset_q):
    """Run one whole-circuit transient; return the carrier and wanted phasors."""
    with open(f"{name}.sp", "w") as handle:
        handle.write(deck_text(name, offset_i, offset_q))
    print(f"trim: {name} with tone shifts {offset_i:+.2f} and {offset_q:+.2f} LSB", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=open(f"{name}.log", "w"),
                            stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise spectrum.MeasureError(f"ngspice failed on {name}, see {name}.log")
    waves = spectrum.read_wrdata(f"{name}.dat")
    time = waves["time"]
    differential = spectrum.column(waves, "v(outp)") - spectrum.column(waves, "v(outn)")
    carrier = spectrum.phasor(time, differential, spectrum.CARRIER_HZ, START, STOP)
    wanted = spectrum.phasor(time, differential, spectrum.CARRIER_HZ + spectrum.BASEBAND_HZ, START, STOP)
    return carrier, wanted


def dbc(carrier, wanted):
    return 20 * math.log10(max(abs(carrier), 1e-12) / abs(wanted))


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    try:
        carrier_zero, wanted_zero = simulate("untrimmed", 0.0, 0.0)
        carrier_step, _ = simulate("step", 1.0, 0.0)
        target_i, target_q = solve(carrier_zero, carrier_step)
        shift_i, shift_q = nearest_shift(target_i), nearest_shift(target_q)
        carrier, wanted = simulate("trimmed", shift_i, shift_q)
    except (spectrum.MeasureError, OSError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    mean_i, mean_q = code_offset(shift_i, shift_q)
    print(f"untrimmed_dbc = {dbc(carrier_zero, wanted_zero):.3f}")
    print(f"offset_i_lsb = {mean_i:.3f}")
    print(f"offset_q_lsb = {mean_q:.3f}")
    print(f"carrier_leakage_dbc = {dbc(carrier, wanted):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
