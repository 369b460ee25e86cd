#!/usr/bin/env python3
"""Model parameters from one transistor run of the blocks that set gain, phase and offset."""
import cmath
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spectrum  # noqa: E402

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
            lines.append(f"vs{path}{k} sw{path}{k}_src 0 {{s{path}{k}*vdd}}")
            lines.append(f"rs{path}{k} sw{path}{k}_src sw{path}{k} 50")
    switch_i = " ".join(f"swi{k}" for k in range(11))
    switch_q = " ".join(f"swq{k}" for k in range(11))
    lines += ["", "* The analog part of iqmod and the PA-driver input",
              "* DCLK tied low: the DAC latches stay transparent and pass the held lines",
              f"xdut {switch_i} {switch_q} clk clkb 0 iref outp outn vdd 0 iqmod_analog",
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


def control_text():
    """R_L and cell currents at each operating point, and one transient for each set of codes."""
    saves = " ".join([f"v(xdut.{node})" for node in DAC_NODES] + ["v(xdut.sump)", "v(xdut.sumn)", "v(outp)", "v(outn)"])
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
        lines += [f"tran 20p {STOP_S * 1e9:g}n", f"wrdata {name}.dat {saves}", ""]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_text(header, netlist):
    title = "* Model parameters: DACs, bias, divider, mixer core and buffer with static codes"
    return f"{title}\n{header}\n{netlist}\n{circuit_text()}\n{control_text()}"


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
    return {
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


def read_operating(path):
    """R_L of each DAC node and the cell currents of each set of codes, from the deck's echoed lines."""
    loads, cells = {}, {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0].startswith("r_") and words[0][2:] in DAC_NODES:
                loads[words[0][2:]] = float(words[2])
            elif len(words) == 6 and words[0] == "cell" and words[4] == "=":
                cells.setdefault(words[1], {}).setdefault(words[2], {})[words[3]] = float(words[5])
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
    return loads, cells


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


def run(workdir, header, netlist):
    """Run both decks in workdir; return the model parameters."""
    simulate(workdir, "bandwidth", f"* Model parameters: DAC and sum poles, LO static\n{header}\n{netlist}\n"
             + bandwidth_text())
    freq, (dac_i,) = read_ac(os.path.join(workdir, "ac_i.dat"), ["mag_dac_i"])
    freq_q, (dac_q,) = read_ac(os.path.join(workdir, "ac_q.dat"), ["mag_dac_q"])
    freq_sum, (sum_network,) = read_ac(os.path.join(workdir, "ac_sum.dat"), ["mag_sum"])
    f_dac_i, f_dac_q = pole_frequency(freq, dac_i), pole_frequency(freq_q, dac_q)
    f_sum = pole_frequency(freq_sum, sum_network)

    simulate(workdir, "params", deck_text(header, netlist))
    loads, cells = read_operating(os.path.join(workdir, "params.log"))
    records, open_volts = {}, {}
    for code_set, code_i, code_q in CODE_SETS:
        waves = spectrum.read_wrdata(os.path.join(workdir, f"{code_set}.dat"))
        records[code_set] = record_figures(waves)
        open_volts[code_set, "i"] = open_circuit(loads, cells[code_set], code_i, "i")
        open_volts[code_set, "q"] = open_circuit(loads, cells[code_set], code_q, "q")
    return extract(records, open_volts, f_dac_i, f_dac_q, f_sum)


def write_params(path, params):
    with open(path, "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} = {value:.9g}\n")


def run_bench(workdir):
    """Parameters of the corner and sample that signoff sets up, kept in workdir/params.txt as well."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    params = run(workdir, header, netlist)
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
