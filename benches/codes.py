#!/usr/bin/env python3
"""Code sources of the full-scale 12.5 MHz tone for the whole-circuit benches."""
import argparse
import math

SAMPLES = 8
PERIOD_NS = 10.0
EDGE_NS = 0.05
TRIM_BITS = 6


def tone_codes(offset_i=0.0, offset_q=0.0):
    """I follows the cosine and Q the sine, each shifted by an offset in LSB before rounding."""
    codes = []
    for n in range(SAMPLES):
        phase = 2 * math.pi * n / SAMPLES + math.pi / 8
        code_i = math.floor(63.5 + 63.5 * math.cos(phase) + offset_i + 0.5)
        code_q = math.floor(63.5 + 63.5 * math.sin(phase) + offset_q + 0.5)
        codes.append((min(max(code_i, 0), 127), min(max(code_q, 0), 127)))
    return codes


def pin_points(patterns, stop_ns):
    """Breakpoints (ns, level) of one pin: sample n is set up at the falling DCLK edge before rising
    edge n, and patterns holds (first sample, bits) pairs in order, each bits list repeating."""
    first_bits = patterns[0][1]
    points = [(0.0, first_bits[-1])]
    level = first_bits[-1]
    time = -PERIOD_NS / 2
    n = 0
    while time + PERIOD_NS < stop_ns:
        bits = [bits for first, bits in patterns if first <= n][-1]
        new = bits[n % len(bits)]
        if new != level and time > 0:
            points.append((time, level))
            points.append((time + EDGE_NS, new))
        elif time <= 0:
            points[0] = (0.0, new)
        level = new
        time += PERIOD_NS
        n += 1
    return points


def bit_source(name, node, bits, stop_ns, later_bits=None, step_sample=None):
    """PWL of one pin through 50 Ohm; from sample step_sample on, the pin follows later_bits."""
    patterns = [(0, bits)] + ([(step_sample, later_bits)] if step_sample is not None else [])
    text = " ".join(f"{t:.3f}n {{{v}*vdd}}" for t, v in pin_points(patterns, stop_ns))
    return f"{name} {node}_src 0 pwl({text}) td={{dclk_delay}}\nr{name} {node}_src {node} 50\n"


def segment_pins(segments, stop_ns, trims=True):
    """Breakpoints of every code and trim pin for a run in segments.

    Each segment is (first sample, tone offset I, tone offset Q, trim I, trim Q): the tone shifted
    before rounding, and the two's complement trim codes held from that sample on.
    """
    pins = {}
    tones = [(first, tone_codes(offset_i, offset_q)) for first, offset_i, offset_q, _, _ in segments]
    for bit in range(7):
        for path, name in ((0, "i"), (1, "q")):
            patterns = [(first, [(code[path] >> bit) & 1 for code in tone]) for first, tone in tones]
            pins[f"v{name}{bit}"] = (f"{name.upper()}{bit}", pin_points(patterns, stop_ns))
    for bit in range(TRIM_BITS if trims else 0):
        for index, name in ((3, "ti"), (4, "tq")):
            patterns = [(segment[0], [(segment[index] >> bit) & 1]) for segment in segments]
            pins[f"v{name}{bit}"] = (f"{name.upper()}{bit}", pin_points(patterns, stop_ns))
    return pins


def segment_sources(segments, stop_ns, vdd, delay_ns, trims=True):
    """Deck lines of segment_pins through 50 Ohm, levels in volts and the DCLK delay in the times, so
    that a later record can alter them."""
    lines = []
    for name, (node, points) in segment_pins(segments, stop_ns, trims).items():
        text = " ".join(f"{t + delay_ns:.4f}n {v * vdd:g}" for t, v in points)
        lines.append(f"{name} {node}_src 0 pwl({text})\nr{name} {node}_src {node} 50\n")
    return "".join(lines)


def segment_alters(segments, stop_ns, vdd, delay_ns):
    """ngspice control lines that give the sources of segment_sources a new run in segments."""
    lines = []
    for name, (_, points) in segment_pins(segments, stop_ns).items():
        text = " ".join(f"{t + delay_ns:.4f}n {v * vdd:g}" for t, v in points)
        lines.append(f"alter @{name}[pwl] = [ {text} ]\n")
    return "".join(lines)


def code_list(codes):
    return f"I: {' '.join(str(i) for i, _ in codes)}, Q: {' '.join(str(q) for _, q in codes)}"


def source_text(offset_i=0.0, offset_q=0.0, stop_ns=400.0, step_sample=None, step_i=0.0, step_q=0.0):
    """Code sources of the tone; from sample step_sample on, the tone shifts further by step_i and step_q."""
    codes = tone_codes(offset_i, offset_q)
    later = tone_codes(offset_i + step_i, offset_q + step_q) if step_sample is not None else codes
    lines = [f"* Codes {code_list(codes)}\n"]
    if step_sample is not None:
        lines.append(f"* From sample {step_sample} on, codes {code_list(later)}\n")
    for bit in range(7):
        for path, name in ((0, "i"), (1, "q")):
            bits = [(code[path] >> bit) & 1 for code in codes]
            later_bits = [(code[path] >> bit) & 1 for code in later]
            lines.append(bit_source(f"v{name}{bit}", f"{name.upper()}{bit}", bits, stop_ns, later_bits,
                                    step_sample))
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offset-i", type=float, default=0.0)
    parser.add_argument("--offset-q", type=float, default=0.0)
    parser.add_argument("--stop-ns", type=float, default=400.0)
    parser.add_argument("out")
    args = parser.parse_args()
    with open(args.out, "w") as handle:
        handle.write("* Generated by benches/codes.py; do not edit\n")
        handle.write(source_text(args.offset_i, args.offset_q, args.stop_ns))


if __name__ == "__main__":
    main()
