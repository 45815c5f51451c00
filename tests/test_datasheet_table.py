import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_table  # noqa: E402

SPECS = {
    "droop": {"name": "droop", "figure": "load_step.droop_mv", "max": 200, "unit": "mV"},
    "full_code_current": {"name": "full_code_current", "figure": "full_code.iout_ma", "min": 2.4, "unit": "mA"},
    "ring_count": {"name": "ring_count", "figure": "ring_pair.count_mv", "min": 7, "max": 11, "unit": "mV"},
}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_per_corner_follows_the_limit(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "droop,tt,150,mV,schematic\n"
                 "droop,ss_cold,186,mV,schematic\n"
                 "full_code_current,ss_cold iload=0.5m,2.9,mA,schematic\n"
                 "full_code_current,ss_cold iload=2m,2.6,mA,schematic\n"
                 "ring_count,ff_cold,7.5,mV,schematic\n"
                 "ring_count,ff_cold sample 2,7.1,mV,schematic\n")
    text = datasheet_table.render(datasheet_table.read_values(path), SPECS, "run")
    lines = [line.strip() for line in text.splitlines()]
    droop = lines.index("* - droop")
    assert lines[droop + 1] == "- <= 200 mV"
    assert lines[droop + 2:droop + 4] == ["- 150", "- 186"]
    full = lines.index("* - full_code_current")
    assert lines[full + 3] == "- 2.6"
    count = lines.index("* - ring_count")
    assert lines[count + 5] == "- 7.1 to 7.5"


def test_a_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ndroop,tt,abc,mV,schematic\n")
    with pytest.raises(ValueError):
        datasheet_table.read_values(path)


def test_a_table_without_values_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet_table.read_values(write(tmp_path, "row,where\n"))
    with pytest.raises(ValueError):
        datasheet_table.read_values(write(tmp_path, "row,where,value,unit,netlist\n"))
