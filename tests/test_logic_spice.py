"""Known-answer tests of the gate netlist's conversion to a SPICE subcircuit of kit cells."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_spice"
sys.path.insert(0, str(ROOT / "scripts"))
import logic_spice  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = HD / "spice" / "sky130_fd_sc_hd.spice"
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
VDD = 1.8


def synthesise(tmp_path, case):
    """Yosys JSON of a case, mapped to the kit's cells as scripts/synth_logic.ys maps the logic."""
    shutil.copy(CASES / f"{case}.v", tmp_path / f"{case}.v")
    shutil.copy(HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib", tmp_path / "tt.lib")
    script = (f"read_liberty -lib tt.lib; read_verilog {case}.v; synth -top {case}; "
              f"abc -liberty tt.lib; opt_clean -purge; write_json {case}.json")
    subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, check=True, timeout=120,
                   env=dict(os.environ, TMPDIR="/tmp"))
    return tmp_path / f"{case}.json"


def convert(tmp_path, case):
    with open(synthesise(tmp_path, case)) as handle:
        netlist = json.load(handle)
    return logic_spice.convert(netlist, str(KIT_SPICE), case)


def test_every_port_of_a_shared_net_is_wired(tmp_path):
    text = convert(tmp_path, "shared_port_net")
    lines = text.splitlines()
    ports = lines[0].split()[2:]
    assert ports == ["a", "y0", "y1", "y2", "VDD", "VSS"]
    for port in ports:
        assert any(port in line.split() for line in lines[1:-1]), f"port {port} reaches no element"


def test_shared_port_bits_follow_the_inverter(tmp_path):
    """Each bit of y reads the inverse of a, on the kit's transistors, and none floats."""
    (tmp_path / "dut.spice").write_text(convert(tmp_path, "shared_port_net"))
    deck = f"""* shared port net: each output bit against the input
.lib {MODELS} tt
.include {KIT_SPICE}
.include dut.spice
vdd vdd 0 {VDD}
va a 0 0
x1 a y0 y1 y2 vdd 0 shared_port_net
r0 y0 0 1g
r1 y1 0 1g
r2 y2 0 1g
.control
set num_threads=1
dc va 0 {VDD} {VDD}
wrdata levels.dat v(y0) v(y1) v(y2)
quit
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    # wrdata writes a sweep and value column for each vector: rows at a = 0 and a = VDD
    rows = [[float(field) for field in line.split()] for line in (tmp_path / "levels.dat").read_text().splitlines()
            if line.strip()]
    assert len(rows) == 2
    for row, expected in zip(rows, (VDD, 0.0)):
        assert row[0] == pytest.approx(VDD - expected, abs=1e-6)
        levels = row[1::2]
        assert len(levels) == 3
        for level in levels:
            assert level == pytest.approx(expected, abs=0.05 * VDD)


def test_constant_port_bit_is_refused(tmp_path):
    """A port bit tied to a constant with no tie cell would float in the subcircuit."""
    with pytest.raises(SystemExit, match="constant"):
        convert(tmp_path, "constant_port")
