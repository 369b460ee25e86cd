#!/usr/bin/env bash
# Switch and calibration logic bench on the RTL and on the gate netlist
set -euo pipefail

build=build/logic
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$build"

# Compile both views
echo "logic_sim: compiling RTL and gate netlist" >&2
iverilog -g2012 -o "$build/rtl.vvp" rtl/iqmod_logic.sv model/iqmod_model.sv tb/iqmod_logic_tb.sv
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$build/gate.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$build/iqmod_logic.v" model/iqmod_model.sv tb/iqmod_logic_tb.sv

# Run each and add up what the bench counts
failures=0
unknowns=0
for view in rtl gate; do
    log="$build/$view.log"
    vvp -n "$build/$view.vvp" > "$log"
    grep -E '^(FAIL|sideband|calibration)' "$log" >&2 || true
    fail=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
    unknown=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$log")
    if [ -z "$fail" ] || [ -z "$unknown" ]; then
        echo "logic_sim: $view bench ended without its counts" >&2
        exit 1
    fi
    echo "logic_sim: $view: $fail failures, $unknown unknown outputs at reset" >&2
    failures=$((failures + fail))
    unknowns=$((unknowns + unknown))
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
