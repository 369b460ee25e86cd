#!/usr/bin/env python3
"""Model against transistors: parameters from block runs, then the same full-scale tone on both."""
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import codes  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402

# The whole circuit's record, as the ssb bench takes it
CIRCUIT_START, CIRCUIT_STOP = 20e-9, 100e-9

# The model starts from rest; its slowest pole (the DAC's, near 100 MHz) has settled by 100 ns.
# A DFT of the model's own samples folds the LO harmonics next to twice the update rate onto the
# sideband, 1.3% at the default step, so the tone runs at half that step (0.4%). The window starts on
# an update instant and spans whole steps, so the DFT takes the samples as they are.
MODEL_STEP = 78.125e-12
MODEL_START = 100e-9 + MODEL_STEP / 2
MODEL_STOP = MODEL_START + 80e-9
MODEL_PERIODS = 24


def circuit_tone():
    """Whole circuit with the extracted core, full-scale tone from the operating point."""
    stop_ns = CIRCUIT_STOP * 1e9
    with open("circuit.sp", "w") as handle:
        handle.write(trim.deck_text("circuit", stop_ns, codes.source_text(stop_ns=stop_ns)))
    print("model: whole circuit, full-scale tone", file=sys.stderr)
    with open("circuit.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "circuit.sp"], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise spectrum.MeasureError("ngspice failed on circuit.sp, see circuit.log")
    waves = spectrum.read_wrdata("circuit.dat")
    time = spectrum.column(waves, "time")
    figures = spectrum.ssb_figures(time, spectrum.difference(waves, "outp", "outn"), CIRCUIT_START, CIRCUIT_STOP)

    # Output common mode over the same record
    common = (spectrum.column(waves, "v(outp)") + spectrum.column(waves, "v(outn)")) / 2
    grid, samples = spectrum.resample(time, common, CIRCUIT_START, CIRCUIT_STOP)
    figures["output_cm_v"] = float(samples.mean())
    return figures


def model_tone(params, name="tone"):
    """The model with the same codes, through iqmod_logic."""
    print("model: real-number model, full-scale tone", file=sys.stderr)
    tone = codes.tone_codes() * MODEL_PERIODS
    settings = dict(params, STEP=MODEL_STEP)
    time, output = model_run.run_model(settings, tone, os.path.join(os.getcwd(), name), stop_ns=200)
    points = int(round((MODEL_STOP - MODEL_START) / MODEL_STEP))
    return spectrum.ssb_figures(time, output, MODEL_START, MODEL_STOP, points=points)


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    os.chdir(workdir)
    try:
        params = model_params.run_bench(workdir, tone=True)
        model = model_tone(params)
        static = model_tone(dict(params, DYN_I=0.0, DYN_Q=0.0), "static")
        circuit = circuit_tone()
    except (model_params.ParameterError, model_run.ModelError, spectrum.MeasureError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Agreement on the wanted sideband, the figure that the specification compares
    error_db = 20 * math.log10(model["ssb_mv"] / circuit["ssb_mv"])
    print(f"ssb_error_db = {abs(error_db):.4f}")
    print(f"ssb_error_signed_db = {error_db:.4f}")
    print(f"circuit_ssb_mv = {circuit['ssb_mv']:.3f}")
    print(f"circuit_image_rejection_db = {circuit['image_rejection_db']:.3f}")
    print(f"circuit_carrier_leakage_dbc = {circuit['carrier_leakage_dbc']:.3f}")
    print(f"circuit_output_cm_v = {circuit['output_cm_v']:.4f}")
    print(f"model_ssb_mv = {model['ssb_mv']:.3f}")
    print(f"model_image_rejection_db = {model['image_rejection_db']:.3f}")
    print(f"model_carrier_leakage_dbc = {model['carrier_leakage_dbc']:.3f}")
    print(f"model_static_carrier_dbc = {static['carrier_leakage_dbc']:.3f}")

    # Carrier that the code transitions add on top of the static phasor, which the model holds
    print(f"carrier_excess_db = {circuit['carrier_leakage_dbc'] - static['carrier_leakage_dbc']:.3f}")
    for key, value in model_params.summary(params).items():
        print(f"{key} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
