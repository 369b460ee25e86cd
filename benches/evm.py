#!/usr/bin/env python3
"""EVM of the model with this run's parameters, 10 Msymbol/s pi/4-QPSK with roll-off 0.5, then the
start-up calibration in the model and its residual carrier with the full-scale tone."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import model_params  # noqa: E402
import model_run  # noqa: E402
import qpsk  # noqa: E402

# The logic takes code n on the DCLK rising edge at 0.3125 ns + n * 10 ns
FIRST_CODE_S = 0.3125e-9

# The calibration runs with the detector's residual offset at the carrier_sense row's decision level,
# the widest dead zone that the detector's row allows
SENSE_LEVEL_V = 0.35e-3


def main():
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        # Take every parameter of this sample from one run of the blocks. The deck's own tone record
        # does not reproduce the whole circuit's dynamic offset and costs about 4.5 CPU minutes, so this
        # model carries none; the trim bench's model takes the whole circuit's own.
        params = model_params.run_bench(workdir)

        # Transmit the fixed symbol sequence through the logic and the model
        transmission = qpsk.transmit_codes()
        codes = [(int(code_i), int(code_q)) for code_i, code_q in transmission.codes]
        print(f"evm: {len(codes)} code pairs, {len(transmission.evaluated)} symbols judged", file=sys.stderr)
        time, output = model_run.run_model(params, codes, workdir)
        result = qpsk.evm_percent(time, output, transmission.symbols, transmission.evaluated, FIRST_CODE_S)

        # Calibrate the same chip in the model, then play the tone with its trims
        untrimmed = model_run.tone_figures(params, os.path.join(workdir, "untrimmed"))
        calibration, calibrated = model_run.calibrated_tone(
            model_run.with_sense_offset(params, SENSE_LEVEL_V), os.path.join(workdir, "calibration"))
    except (model_params.ParameterError, model_run.ModelError, qpsk.MeasureError, OSError, KeyError) as error:
        print(f"evm: {error}", file=sys.stderr)
        return 1

    # Keep the symbol points for the datasheet's constellation
    with open(os.path.join(workdir, "constellation.txt"), "w") as handle:
        handle.writelines(f"{point.real:.6f} {point.imag:.6f}\n" for point in result.points)
    print(f"evm_pct = {result.evm_pct:.4f}")
    print(f"delay_ns = {1e9 * result.delay:.4f}")
    print(f"untrimmed_carrier_dbc = {untrimmed['carrier_leakage_dbc']:.3f}")
    print(f"cal_carrier_dbc = {calibrated['carrier_leakage_dbc']:.3f}")
    print(f"cal_trim_i = {calibration.trim_i}")
    print(f"cal_trim_q = {calibration.trim_q}")
    print(f"cal_periods = {calibration.periods}")
    for key, value in model_params.summary(params).items():
        print(f"{key} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
