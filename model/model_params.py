#!/usr/bin/env python3
"""Model parameters from one transistor run of the blocks that set gain, phase and offset."""
import cmath
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import codes  # noqa: E402
import spectrum  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_run  # noqa: E402

LO_HZ = spectrum.CARRIER_HZ
TWO_OVER_PI = 2.0 / math.pi

# Codes held static for each measurement: mid-scale, then each path alone at both ends
CODE_SETS = (
    ("mid", 64, 64),
    ("i_high", 127, 64),
    ("i_low", 0, 64),
    ("q_high", 64, 127),
    ("q_low", 64, 0),
)

# Each record starts from the operating point with the LO static. The DAC nodes settle with their
# own pole (1.2 ns at ff_hot to 1.9 ns at ss_cold) once the commutators run, so two LO periods after
# 7.5 ns are taken.
SETTLE_S = 7.5e-9
STOP_S = 12.5e-9

DAC_NODES = ("dac_ip", "dac_in", "dac_qp", "dac_qn")
DACS = ("xdaci", "xdacq")
LOADS = ("xrlp", "xrln")
CELLS = ("u1", "u2", "u3", "u4", "u5", "u6", "u7", "b0", "b1", "b2", "b3")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM_BITS = 6

# Divider outputs that drive the detector's I and Q mixers in iqmod_analog
DETECTOR_LO = ("lo_qb", "lo_i")
SENSE_LINES = ("sense_en", "chop", "az", "strobe")

# Tone record for the dynamic offsets: the first code is held for 20 ns while the DAC nodes settle
# from the operating point to the running commutators' load; then the lines change 0.7 ns after DCLK
# rises, while the latches hold, and the cells update as DCLK falls; the window is one tone period
# from the first update
TONE_PERIOD = 10e-9
TONE_DCLK_DELAY = 20.3125e-9
TONE_LINE_DELAY = 21.0e-9
TONE_EDGE = 50e-12
TONE_STOP = 105.5e-9
TONE_WINDOW = (25.0e-9, 105.0e-9)
# Each settled level is the mean over the last LO period before its update: one whole period holds
# none of the 400 MHz ripple on the DAC nodes, and at ss_cold the nodes still move 10 mV in the
# last 4 ns of a slot (design notes)
TONE_SETTLED = 2.5e-9

# Trim codes of the operating point that gives the trim steps, against mid-scale at zero trim
TRIM_CODES = (16, 16)


class ParameterError(Exception):
    pass


def switch_bits(code):
    """DAC switch lines of a code, in the DAC's port order: seven unary lines, then four binary lines."""
    if not 0 <= code <= 127:
        raise ParameterError(f"code {code} out of range")
    unary = [1 if (code >> 4) > k else 0 for k in range(7)]
    binary = [(code >> k) & 1 for k in range(4)]
    return unary + binary


def line_bits(code):
    """The same lines in iqmod_logic's order: four binary lines, then seven unary lines."""
    bits = switch_bits(code)
    return bits[7:] + bits[:7]


def trim_lines(path, code):
    """alterparam lines that set one path's trim lines to a two's complement code."""
    if not -2 ** (TRIM_BITS - 1) <= code < 2 ** (TRIM_BITS - 1):
        raise ParameterError(f"trim code {code} out of range")
    return [f"alterparam t{path}{bit}={(code >> bit) & 1}" for bit in range(TRIM_BITS)]


def code_lines(path, code):
    return [f"alterparam s{path}{k}={bit}" for k, bit in enumerate(line_bits(code))]


def circuit_text():
    """iqmod_analog with its switch lines held static by parameters, as the logic would hold them."""
    lines = [f".include {os.path.join(ROOT, 'spice', 'iqmod.spice')}", "",
             "* Supply, clocks through 50 Ohm and the reference current",
             "vdd vdd 0 {vdd}",
             "vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {0.5*1.25n-50p} 1.25n)",
             "vclkb clkb_src 0 pulse({vdd} 0 0 50p 50p {0.5*1.25n-50p} 1.25n)",
             "rclk clk_src clk 50", "rclkb clkb_src clkb 50",
             "iref 0 iref 20u", "rref iref 0 1meg", ""]

    # Hold the switch lines at mid-scale until the control section sets them
    lines.append("* DAC switch lines through 50 Ohm")
    for path in "iq":
        for k, bit in enumerate(line_bits(64)):
            lines.append(f".param s{path}{k}={bit}")
            lines.append(f"vs{path}{k} sw{path}{k}_src 0 pwl(0 {{s{path}{k}*vdd}} 1 {{s{path}{k}*vdd}})")
            lines.append(f"rs{path}{k} sw{path}{k}_src sw{path}{k} 50")
    lines += ["", "* Trim lines through 50 Ohm, two's complement codes held by parameters"]
    for path in "iq":
        for bit in range(TRIM_BITS):
            lines.append(f".param t{path}{bit}=0")
            lines.append(f"vt{path}{bit} t{path}{bit}_src 0 {{t{path}{bit}*vdd}}")
            lines.append(f"rt{path}{bit} t{path}{bit}_src t{path}{bit} 50")
    lines += ["", "* Detector lines held low"] + [f"v{pin} {pin} 0 0" for pin in SENSE_LINES]
    switch_i = " ".join(f"swi{k}" for k in range(11))
    switch_q = " ".join(f"swq{k}" for k in range(11))
    trims = " ".join(f"t{path}{bit}" for path in "iq" for bit in range(TRIM_BITS))
    lines += ["", "* The analog part of iqmod and the PA-driver input",
              "* DCLK low: the DAC latches stay transparent and pass the held lines, until the tone record",
              "vdclk dclk_src 0 pwl(0 0 1 0)", "rdclk dclk_src dclk 50",
              f"xdut {switch_i} {switch_q} {trims} {' '.join(SENSE_LINES)} dec_i dec_q clk clkb dclk iref outp outn vdd 0 "
              "iqmod_analog",
              "cloadp outp 0 0.5p", "cloadn outn 0 0.5p", "",
              "* Divider state at t=0",
              ".ic v(xdut.xdiv.master)={vdd} v(xdut.xdiv.master_b)=0 v(xdut.xdiv.slave)=0 v(xdut.xdiv.slave_b)={vdd}"]
    return "\n".join(lines) + "\n"


def bandwidth_text():
    """The blocks after the divider, with the LO held static at the driver inputs, for the AC runs.

    A latch has a metastable operating point that ngspice can settle on whatever the node set, so
    the divider is left out of this deck and its outputs are held by sources.
    """
    lines = [f".include {os.path.join(ROOT, 'spice', 'iqmod.spice')}", "",
             "* Supply, reference current and a static LO: I and Q high",
             "vdd vdd 0 {vdd}", "iref 0 iref 20u", "rref iref 0 1meg",
             "vlo_high lo_high 0 {vdd}", "rlo_i lo_high lo_i 50", "rlo_q lo_high lo_q 50",
             "rlo_ib 0 lo_ib 50", "rlo_qb 0 lo_qb 50", ""]
    bits = " ".join(f"mid{k}" for k in range(11))
    lines.append("* Both DACs at mid-scale")
    for k, bit in enumerate(switch_bits(64)):
        lines.append(f"rmid{k} mid{k} {'vdd' if bit else '0'} 50")
    lines += ["", "* Blocks as iqmod_analog connects them, DCLK tied low so that the DAC latches stay transparent",
              f"xdaci {bits} 0 dac_ip dac_in vbp vbpc vdd 0 iq_dac",
              f"xdacq {bits} 0 dac_qp dac_qn vbp vbpc vdd 0 iq_dac",
              "xtrimi 0 0 0 0 0 0 dac_ip dac_in vbp vbpc vdd 0 trim_dac",
              "xtrimq 0 0 0 0 0 0 dac_qp dac_qn vbp vbpc vdd 0 trim_dac",
              "xbias iref vbp vbpc vbo vbn vdd 0 bias",
              "xmix lo_i lo_ib lo_q lo_qb dac_ip dac_in dac_qp dac_qn sump sumn vdd 0 mixer_core",
              "xbuf sump sumn outp outn vbo vbn vdd 0 out_buffer",
              "cloadp outp 0 0.5p", "cloadn outn 0 0.5p", "",
              "* AC probe currents into the DAC nodes, zero outside .ac",
              "iaci 0 dac_ip dc 0 ac 1", "iacq 0 dac_qp dc 0 ac 0", "",
              "* The sum network on its own: a second core and buffer whose DAC ports sit at the DAC",
              "* common mode and are AC ground, as the reconstruction MIMs make them at the LO frequency",
              "ecm dac_cm 0 value={(v(dac_ip) + v(dac_in)) / 2}",
              "vsip sip dac_cm dc 0 ac 0", "vsin sin dac_cm dc 0", "vsqp sqp dac_cm dc 0", "vsqn sqn dac_cm dc 0",
              "xmix2 lo_i lo_ib lo_q lo_qb sip sin sqp sqn sump2 sumn2 vdd 0 mixer_core",
              "xbuf2 sump2 sumn2 outp2 outn2 vbo vbn vdd 0 out_buffer",
              "cloadp2 outp2 0 0.5p", "cloadn2 outn2 0 0.5p", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "ac dec 40 1meg 10g",
              "let mag_dac_i = mag(v(dac_ip))",
              "wrdata ac_i.dat mag_dac_i",
              "alter @iaci[acmag] = 0",
              "alter @iacq[acmag] = 1",
              "ac dec 40 1meg 10g",
              "let mag_dac_q = mag(v(dac_qp))",
              "wrdata ac_q.dat mag_dac_q",
              "alter @iacq[acmag] = 0",
              "alter @vsip[acmag] = 1",
              "ac dec 40 1meg 10g",
              "let mag_sum = mag(v(sump2) - v(sumn2))",
              "wrdata ac_sum.dat mag_sum",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_lines(name):
    """Echo the differential voltage of each DAC pair at the operating point."""
    lines = []
    for path, positive, negative in (("i", "dac_ip", "dac_in"), ("q", "dac_qp", "dac_qn")):
        lines += [f"let dac = v(xdut.{positive}) - v(xdut.{negative})", f'echo "dac {name} {path} = $&dac"']
    return lines


def tone_lines(vdd):
    """alter lines that play the full-scale tone once through the DAC latches, as the logic would."""
    tone = codes.tone_codes()
    lines = []
    for path, index in (("i", 0), ("q", 1)):
        for k in range(11):
            levels = [line_bits(code[index])[k] for code in tone] + [line_bits(tone[0][index])[k]]
            points = [(0.0, levels[0])]
            for n in range(1, len(levels)):
                if levels[n] != levels[n - 1]:
                    edge = (n - 1) * TONE_PERIOD + TONE_LINE_DELAY
                    points += [(edge, levels[n - 1]), (edge + TONE_EDGE, levels[n])]
            points.append((TONE_STOP, levels[-1]))
            text = " ".join(f"{1e9 * t:.4f}n {level * vdd:g}" for t, level in points)
            lines.append(f"alter @vs{path}{k}[pwl] = [ {text} ]")
    points = []
    for n in range(len(tone)):
        rise = n * TONE_PERIOD + TONE_DCLK_DELAY
        points += [(rise, 0), (rise + TONE_EDGE, 1), (rise + TONE_PERIOD / 2, 1), (rise + TONE_PERIOD / 2 + TONE_EDGE, 0)]
    text = " ".join(f"{1e9 * t:.4f}n {level * vdd:g}" for t, level in [(0.0, 0)] + points + [(TONE_STOP, 0)])
    lines.append(f"alter @vdclk[pwl] = [ {text} ]")
    return lines


def units_switched(code_list):
    """Current units that one path's lines switch over one repeat of a code list, 16 for a unary line."""
    weights = [16] * 7 + [1, 2, 4, 8]
    total = 0
    for previous, code in zip(code_list[-1:] + code_list[:-1], code_list):
        old, new = switch_bits(previous), switch_bits(code)
        total += sum(weight for weight, a, b in zip(weights, old, new) if a != b)
    return total


def tone_path(time, value, updates, window):
    """Settled levels and dynamic offset of one DAC pair over one tone period.

    The level before each update holds the code that the previous update set, the window's first
    level the tone's first code.
    """
    tone = np.array(codes.tone_codes(), dtype=float) - 63.5
    levels = spectrum.settled_levels(time, value, updates, *window, settled=TONE_SETTLED)
    if len(levels) != len(tone):
        raise ParameterError(f"{len(levels)} settled levels in a tone period of {len(tone)} codes")
    return levels, spectrum.dynamic_offset(time, value, updates, *window, settled=TONE_SETTLED)


def tone_fit(levels, held, other):
    """Loaded LSB of one DAC pair from its settled levels against the codes less 63.5 that they hold.

    The pair's loaded voltage also follows the other path's code through the shared sum node, so the
    fit takes both paths' codes.
    """
    held = np.asarray(held, dtype=float)
    other = np.asarray(other, dtype=float)
    levels = np.asarray(levels, dtype=float)
    basis = np.column_stack([held, other, np.ones_like(held)])
    (lsb, cross, offset), *_ = np.linalg.lstsq(basis, levels, rcond=None)
    if not lsb > 0:
        raise ParameterError("the settled levels do not rise with the code")
    if np.max(np.abs(levels - basis @ [lsb, cross, offset])) > 0.5 * lsb:
        raise ParameterError("the settled levels are not the codes they should hold")
    return float(lsb), float(offset)


def dynamic_parameters(waves, vdd, lsb_i, lsb_q):
    """DYN of each path from the tone record: its dynamic offset, scaled to open circuit by the loaded
    LSB of the same record, times the tone period over the units that the period switches."""
    time = spectrum.column(waves, next(iter(waves)))
    updates = spectrum.crossings(time, spectrum.column(waves, "v(dclk)"), vdd / 2, rising=False)
    tone = codes.tone_codes()
    window = TONE_WINDOW[1] - TONE_WINDOW[0]
    params = {}
    for path, lsb, index, positive, negative in (("i", lsb_i, 0, "dac_ip", "dac_in"), ("q", lsb_q, 1, "dac_qp", "dac_qn")):
        value = spectrum.difference(waves, f"xdut.{positive}", f"xdut.{negative}")
        levels, dynamic = tone_path(time, value, updates, TONE_WINDOW)
        loaded, _ = tone_fit(levels, [code[index] - 63.5 for code in tone], [code[1 - index] - 63.5 for code in tone])
        units = units_switched([code[index] for code in tone])
        params[f"DYN_{path.upper()}"] = dynamic * (lsb / loaded) * window / units
    return params


def control_text(tone=False, vdd=1.8):
    """R_L and cell currents at each operating point, and one transient for each set of codes."""
    saves = " ".join([f"v(xdut.{node})" for node in DAC_NODES] + ["v(xdut.sump)", "v(xdut.sumn)", "v(outp)", "v(outn)"]
                     + [f"v(xdut.{lo})" for lo in DETECTOR_LO])
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ""]

    # Read each R_L at the operating point; a resistor's current is not kept up to date in a transient
    lines.append("op")
    for dac, node_p, node_n in (("xdaci", "dac_ip", "dac_in"), ("xdacq", "dac_qp", "dac_qn")):
        for load, node in zip(LOADS, (node_p, node_n)):
            lines += [f"let r_{node} = -v(xdut.{node}) / @r.xdut.{dac}.{load}.rbody[i]", f'echo "r_{node} = $&r_{node}"']
    lines.append("")

    # One operating point and one record for each set of codes; alterparam and reset keep the mismatch draws
    lines.append(f"save {saves}")
    for name, code_i, code_q in CODE_SETS:
        lines += code_lines("i", code_i) + code_lines("q", code_q) + ["reset", "op"]
        for dac in DACS:
            for cell in CELLS:
                vector = f"@m.xdut.{dac}.xmc{cell}.msky130_fd_pr__pfet_01v8_lvt[id]"
                lines += [f"let cell = abs({vector})", f'echo "cell {name} {dac} {cell} = $&cell"']
        lines += dac_lines(name)
        lines += [f"tran 20p {STOP_S * 1e9:g}n", f"wrdata {name}.dat {saves}", ""]

    # Trim steps against the main steps, both loaded alike at the operating point
    lines += code_lines("i", 64) + code_lines("q", 64)
    lines += trim_lines("i", TRIM_CODES[0]) + trim_lines("q", TRIM_CODES[1]) + ["reset", "op"]
    lines += dac_lines("trim")

    # The tone once through the latches, from the operating point at its first code
    if tone:
        first_i, first_q = codes.tone_codes()[0]
        lines += trim_lines("i", 0) + trim_lines("q", 0) + code_lines("i", first_i) + code_lines("q", first_q)
        lines += ["reset"] + tone_lines(vdd)
        lines += [f"save {' '.join(f'v(xdut.{node})' for node in DAC_NODES)} v(dclk)",
                  f"tran 20p {TONE_STOP * 1e9:g}n",
                  f"wrdata tone.dat {' '.join(f'v(xdut.{node})' for node in DAC_NODES)} v(dclk)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_text(header, netlist, tone=False, vdd=1.8):
    title = "* Model parameters: DACs, bias, divider, mixer core and buffer with static codes"
    return f"{title}\n{header}\n{netlist}\n{circuit_text()}\n{control_text(tone, vdd)}"


def pole_frequency(freq, magnitude):
    """First frequency at which magnitude falls 3 dB under its low-frequency value."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.size < 3 or freq.size != magnitude.size or not np.all(np.isfinite(magnitude)):
        raise ParameterError("AC record missing or garbled")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ParameterError("no 3 dB point in the AC record")
    k = below[0]
    # Interpolate in log frequency and decibels between the points either side
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = 20 * math.log10(magnitude[k - 1]), 20 * math.log10(magnitude[k])
    target = 20 * math.log10(level)
    return math.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def record_figures(waves, start=SETTLE_S, stop=STOP_S):
    """Phasors at the sum node and the output at the LO frequency, referred to time zero."""
    time = spectrum.column(waves, next(iter(waves)))
    figures = {}
    for name, positive, negative in (("sum", "xdut.sump", "xdut.sumn"), ("out", "outp", "outn")):
        value = spectrum.difference(waves, positive, negative)
        figures[name] = spectrum.phasor(time, value, LO_HZ, start, stop) * cmath.exp(-2j * math.pi * LO_HZ * start)
    return figures


def circuit_detector(records, vdd, start=SETTLE_S, stop=STOP_S):
    """Detector pair of the transistors for a carrier of the I path: the output difference between the
    I codes at both ends, times the squares of the divider outputs that drive the detector's mixers,
    as the two passive mixers take it."""
    pairs = []
    for waves in records:
        time = spectrum.column(waves, next(iter(waves)))
        grid, output = spectrum.resample(time, spectrum.difference(waves, "outp", "outn"), start, stop)
        squares = [np.where(spectrum.resample(time, spectrum.column(waves, f"v(xdut.{lo})"), start, stop)[1] > vdd / 2,
                            1.0, -1.0) for lo in DETECTOR_LO]
        pairs.append(complex(np.mean(output * squares[0]), np.mean(output * squares[1])))
    return pairs[0] - pairs[1]


def open_circuit(loads, cells, code, path):
    """Open-circuit differential DAC voltage: each R_L times the cell currents steered to its node."""
    dac, positive, negative = ("xdaci", "dac_ip", "dac_in") if path == "i" else ("xdacq", "dac_qp", "dac_qn")
    bits = switch_bits(code)
    current_p = sum(cells[dac][cell] for cell, bit in zip(CELLS, bits) if bit)
    current_n = sum(cells[dac][cell] for cell, bit in zip(CELLS, bits) if not bit)
    return loads[positive] * current_p - loads[negative] * current_n


def extract(records, open_volts, f_dac_i, f_dac_q, f_sum):
    """Model parameters from the five records, as the model's gain equation defines them.

    records holds the sum and output phasors of each set of codes, open_volts the open-circuit
    differential voltage of each DAC, keyed by (set, path).
    """
    missing = [name for name, _, _ in CODE_SETS if name not in records]
    if missing:
        raise ParameterError(f"no record for {', '.join(missing)}")
    sum_pole = 1.0 / (1.0 + 1j * LO_HZ / f_sum)

    # Open-circuit DAC steps and offsets
    swing_i = open_volts["i_high", "i"] - open_volts["i_low", "i"]
    swing_q = open_volts["q_high", "q"] - open_volts["q_low", "q"]
    if swing_i <= 0 or swing_q <= 0:
        raise ParameterError("a DAC does not step with its code")
    lsb_i, lsb_q = swing_i / 127, swing_q / 127
    mid_i, mid_q = open_volts["mid", "i"], open_volts["mid", "q"]

    # Path gains against ideal commutation; the Q path's LO leads by 90 degrees
    gain_i = (records["i_high"]["sum"] - records["i_low"]["sum"]) / (sum_pole * TWO_OVER_PI * swing_i)
    gain_q = (records["q_high"]["sum"] - records["q_low"]["sum"]) / (sum_pole * TWO_OVER_PI * swing_q * 1j)

    # Carrier left at mid-scale once both DAC offsets are accounted for
    carrier = records["mid"]["sum"] / sum_pole - TWO_OVER_PI * (gain_i * mid_i + 1j * gain_q * mid_q)

    # Follower gain on the I path's full-scale swing
    step_sum = records["i_high"]["sum"] - records["i_low"]["sum"]
    step_out = records["i_high"]["out"] - records["i_low"]["out"]
    buffer_gain = abs(step_out) / abs(step_sum)

    # Refer every phase to the I path
    turn = cmath.exp(-1j * cmath.phase(gain_i))
    gain_i, gain_q, carrier = gain_i * turn, gain_q * turn, carrier * turn
    return {
        "V_LSB_I": lsb_i, "V_OS_I": mid_i - 0.5 * lsb_i,
        "V_LSB_Q": lsb_q, "V_OS_Q": mid_q - 0.5 * lsb_q,
        "F_DAC_I": f_dac_i, "F_DAC_Q": f_dac_q,
        "K_I_RE": gain_i.real, "K_I_IM": gain_i.imag,
        "K_Q_RE": gain_q.real, "K_Q_IM": gain_q.imag,
        "CARRIER_RE": carrier.real, "CARRIER_IM": carrier.imag,
        "F_SUM": f_sum, "G_BUF": buffer_gain,
    }


def summary(params):
    """Figures for the table: DAC steps and offsets, path gains, I/Q balance and carrier."""
    gain_i = complex(params["K_I_RE"], params["K_I_IM"])
    gain_q = complex(params["K_Q_RE"], params["K_Q_IM"])
    carrier = complex(params["CARRIER_RE"], params["CARRIER_IM"])
    balance = params["V_LSB_Q"] * abs(gain_q) / (params["V_LSB_I"] * abs(gain_i)) - 1
    phase = cmath.phase(gain_q / gain_i)
    image = (balance ** 2 + phase ** 2) / 4
    figures = {
        "v_lsb_i_mv": 1e3 * params["V_LSB_I"], "v_lsb_q_mv": 1e3 * params["V_LSB_Q"],
        "v_os_i_mv": 1e3 * params["V_OS_I"], "v_os_q_mv": 1e3 * params["V_OS_Q"],
        "k_i": abs(gain_i), "k_q": abs(gain_q),
        "dac_gain_err_pct": 100 * (params["V_LSB_Q"] / params["V_LSB_I"] - 1),
        "path_gain_err_pct": 100 * (abs(gain_q) / abs(gain_i) - 1),
        "iq_gain_err_pct": 100 * balance,
        "iq_phase_err_deg": math.degrees(phase),
        "image_pred_db": -10 * math.log10(max(image, 1e-20)),
        "carrier_mv": 1e3 * abs(carrier),
        "f_dac_i_mhz": params["F_DAC_I"] / 1e6, "f_dac_q_mhz": params["F_DAC_Q"] / 1e6,
        "f_sum_mhz": params["F_SUM"] / 1e6, "g_buf": params["G_BUF"],
    }
    # The calibration's parameters, once the whole run has taken them
    if "TRIM_I" in params:
        figures["trim_i_lsb"] = params["TRIM_I"] / params["V_LSB_I"]
        figures["trim_q_lsb"] = params["TRIM_Q"] / params["V_LSB_Q"]
    if "DET_ROT" in params:
        figures["det_rot_deg"] = math.degrees(params["DET_ROT"])
    for name in ("DYN_I", "DYN_Q"):
        if name in params:
            figures[f"{name.lower()}_fvs"] = 1e15 * params[name]
    return figures


def read_operating(path):
    """R_L of each DAC node, the cell currents of each set of codes and the differential DAC voltages
    of each operating point, from the deck's echoed lines."""
    loads, cells, pairs = {}, {}, {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0].startswith("r_") and words[0][2:] in DAC_NODES:
                loads[words[0][2:]] = float(words[2])
            elif len(words) == 6 and words[0] == "cell" and words[4] == "=":
                cells.setdefault(words[1], {}).setdefault(words[2], {})[words[3]] = float(words[5])
            elif len(words) == 5 and words[0] == "dac" and words[3] == "=":
                pairs[words[1], words[2]] = float(words[4])
    missing = [node for node in DAC_NODES if node not in loads]
    if missing:
        raise ParameterError(f"{path}: no R_L for {', '.join(missing)}")
    if any(not 100 < value < 1e5 for value in loads.values()):
        raise ParameterError(f"{path}: R_L out of range: {loads}")
    for name, _, _ in CODE_SETS:
        for dac in DACS:
            found = cells.get(name, {}).get(dac, {})
            if sorted(found) != sorted(CELLS):
                raise ParameterError(f"{path}: cell currents of {dac} missing for {name}")
    missing = [f"{name} {side}" for name in [name for name, _, _ in CODE_SETS] + ["trim"] for side in "iq"
               if (name, side) not in pairs]
    if missing:
        raise ParameterError(f"{path}: no DAC voltage for {', '.join(missing)}")
    return loads, cells, pairs


def trim_steps(pairs, lsb_i, lsb_q):
    """Open-circuit trim step of each path: its loaded step at the operating point against the loaded
    full-scale step, both through the same network, times the open-circuit LSB."""
    steps = {}
    for path, lsb, code, high, low in (("i", lsb_i, TRIM_CODES[0], "i_high", "i_low"),
                                       ("q", lsb_q, TRIM_CODES[1], "q_high", "q_low")):
        full = pairs[high, path] - pairs[low, path]
        if full <= 0:
            raise ParameterError(f"the {path} DAC's loaded voltage does not step with its code")
        steps[f"TRIM_{path.upper()}"] = lsb * 127 * (pairs["trim", path] - pairs["mid", path]) / (code * full)
    return steps


def read_ac(path, columns):
    waves = spectrum.read_wrdata(path)
    freq = spectrum.column(waves, next(iter(waves)))
    return freq, [spectrum.column(waves, name) for name in columns]


def simulate(workdir, name, text):
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"model_params: running {deck}", file=sys.stderr)
    with open(os.path.join(workdir, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ParameterError(f"ngspice failed, see {name}.log")


def run(workdir, header, netlist, tone=False, vdd=1.8):
    """Run both decks in workdir; return the model parameters, with the dynamic offsets of a tone
    record when tone is set."""
    simulate(workdir, "bandwidth", f"* Model parameters: DAC and sum poles, LO static\n{header}\n{netlist}\n"
             + bandwidth_text())
    freq, (dac_i,) = read_ac(os.path.join(workdir, "ac_i.dat"), ["mag_dac_i"])
    freq_q, (dac_q,) = read_ac(os.path.join(workdir, "ac_q.dat"), ["mag_dac_q"])
    freq_sum, (sum_network,) = read_ac(os.path.join(workdir, "ac_sum.dat"), ["mag_sum"])
    f_dac_i, f_dac_q = pole_frequency(freq, dac_i), pole_frequency(freq_q, dac_q)
    f_sum = pole_frequency(freq_sum, sum_network)

    simulate(workdir, "params", deck_text(header, netlist, tone, vdd))
    loads, cells, pairs = read_operating(os.path.join(workdir, "params.log"))
    records, open_volts = {}, {}
    for code_set, code_i, code_q in CODE_SETS:
        waves = spectrum.read_wrdata(os.path.join(workdir, f"{code_set}.dat"))
        records[code_set] = record_figures(waves)
        open_volts[code_set, "i"] = open_circuit(loads, cells[code_set], code_i, "i")
        open_volts[code_set, "q"] = open_circuit(loads, cells[code_set], code_q, "q")
    params = extract(records, open_volts, f_dac_i, f_dac_q, f_sum)
    params.update(trim_steps(pairs, params["V_LSB_I"], params["V_LSB_Q"]))

    # The detector's axes against the model's own: the transistors' pair angle less the model's
    waves = [spectrum.read_wrdata(os.path.join(workdir, f"{name}.dat")) for name in ("i_high", "i_low")]
    circuit = cmath.phase(circuit_detector(waves, vdd))
    model = model_run.detector_angle(params, os.path.join(workdir, "model"))
    params["DET_ROT"] = math.remainder(model - circuit, 2 * math.pi)
    if tone:
        waves = spectrum.read_wrdata(os.path.join(workdir, "tone.dat"))
        params.update(dynamic_parameters(waves, vdd, params["V_LSB_I"], params["V_LSB_Q"]))
    return params


def write_params(path, params):
    with open(path, "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} = {value:.9g}\n")


def read_params(path):
    """Parameters as write_params keeps them, one NAME = VALUE a line."""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if len(words) != 3 or words[1] != "=":
                raise ParameterError(f"{path}:{number}: not NAME = VALUE")
            try:
                params[words[0]] = float(words[2])
            except ValueError:
                raise ParameterError(f"{path}:{number}: {words[2]} is not a number") from None
    if not params:
        raise ParameterError(f"{path}: no parameter")
    return params


def run_bench(workdir, tone=False):
    """Parameters of the corner and sample that signoff sets up, kept in workdir/params.txt as well."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    params = run(workdir, header, netlist, tone, float(os.environ["SIGNOFF_VDD"]))
    write_params(os.path.join(workdir, "params.txt"), params)
    return params


def main():
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        params = run_bench(workdir)
    except (ParameterError, spectrum.MeasureError, OSError, KeyError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for key, value in summary(params).items():
        print(f"{key} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
