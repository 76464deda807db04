# Interpolation against OpenSTA

import re
import subprocess
from pathlib import Path

import pytest

from grazespan.kit import root
from grazespan.liberty import read_tables
from grazespan.table import interpolate

SLEW_NS, LOAD_PF = 0.1234, 0.0567


def test_same_value_as_opensta(tmp_path):
    lib = root() / "lib" / "sg13g2" / "typ_1p20V_25C" / "sg13g2_inv_4.lib"
    script = tmp_path / "dcalc.tcl"
    script.write_text("\n".join([
        f"read_liberty {lib}",
        f"read_verilog {Path(__file__).parent / 'cases' / 'sta_inv_4.v'}",
        "link_design top",
        f"set_input_transition {SLEW_NS} [get_ports a]",
        f"set_load {LOAD_PF} [get_ports y]",
        "report_dcalc -from u1/A -to u1/Y -digits 6",
        "exit", ""]))
    print("running OpenSTA report_dcalc on sg13g2_inv_4 at typ_1p20V_25C")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    values = [float(value) for value in re.findall(r"Table value = ([-0-9.eE+]+)", result.stdout)]
    assert result.returncode == 0 and len(values) == 4, result.stdout + result.stderr
    tables = read_tables(lib)
    key = ("sg13g2_inv_4", "A", "Y", "negative_unate", None)
    # OpenSTA prints the rising input first: cell_fall, fall_transition, then cell_rise, rise_transition
    for name, sta_value in zip(("cell_fall", "fall_transition", "cell_rise", "rise_transition"), values):
        index_1, index_2, table = tables[key + (name,)]
        own = interpolate(index_1, index_2, table, SLEW_NS * 1e-9, LOAD_PF * 1e-12) * 1e9
        assert own == pytest.approx(sta_value, abs=2e-6), name
