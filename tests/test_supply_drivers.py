# The start-up bench's drivers: the outputs that follow vccd are those that reset holds high

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply_drivers  # noqa: E402


def reset_outputs(folder):
    """Each controller output's value while rst_n is held low, from Icarus."""
    binary = folder / "reset.vvp"
    sources = [ROOT / "tests" / "cases" / "reset_outputs_tb.sv", ROOT / "rtl" / "lamcaldac_cosim.sv", ROOT / "rtl" / "lamcaldac_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    values = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[1] in ("0", "1", "x", "z"):
            values[fields[0]] = fields[1]
    assert len(values) == 86, f"read {len(values)} outputs, not 86:\n{output}"
    return values


def test_reset_high_outputs_follow_the_supply(tmp_path):
    values = reset_outputs(tmp_path)
    assert all(value in "01" for value in values.values()), values
    high = sorted(name for name, value in values.items() if value == "1")
    assert high == sorted(supply_drivers.RESET_HIGH)


def test_every_listed_driver_is_converted():
    text, count = supply_drivers.on_supply((ROOT / "spice" / "lamcaldac.sp").read_text())
    assert count == len(supply_drivers.RESET_HIGH)
    for name in supply_drivers.RESET_HIGH:
        assert f"bdrv_{name} dv_{name} vssd v = v(vccd, vssd) * v(dr_{name}) / {{vdd}}" in text
    assert text.count("bdrv_") == len(supply_drivers.RESET_HIGH)


def test_missing_driver_fails():
    text = (ROOT / "spice" / "lamcaldac.sp").read_text().replace("rdrv_pd_a dr_pd_a pd_a 1k", "")
    with pytest.raises(ValueError):
        supply_drivers.on_supply(text)
