import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

TIMING = "report_checks output\nsetup_slack_ns = -30.828\nhold_slack_ns = 0.156\n"
ROUTE = ("[INFO DRT-0199]   Number of violations = 3048.\n"
         "[INFO DRT-0199]   Number of violations = 12.\n"
         "[INFO DRT-0199]   Number of violations = 0.\n")
POWER = """vcd         22834
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
Sequential           1.000000e-04 0.000000e+00 0.000000e+00 1.000000e-04  55.6%
Combinational        0.000000e+00 8.000000e-05 0.000000e+00 8.000000e-05  44.4%
------------------------------------------------------------------------
Total                1.000000e-04 8.000000e-05 0.000000e+00 1.800000e-04 100.0%
                            55.6%        44.4%         0.0%
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(tmp_path, capsys, timing=TIMING, route=ROUTE, power=POWER):
    status = figures.main([str(write(tmp_path, "timing.log", timing)), str(write(tmp_path, "route.log", route)),
                           str(write(tmp_path, "power.log", power))])
    return status, capsys.readouterr().out


def test_known_figures(tmp_path, capsys):
    status, out = run(tmp_path, capsys)
    assert status == 0
    assert out.splitlines() == ["setup_slack_ns = -30.828", "hold_slack_ns = 0.156",
                                "route_violations = 0", "logic_ua = 100.00"]


def test_current_follows_power(tmp_path, capsys):
    status, out = run(tmp_path, capsys, power=POWER.replace("1.800000e-04", "3.600000e-04")
                      .replace("8.000000e-05 0.000000e+00 3.6", "2.600000e-04 0.000000e+00 3.6"))
    assert status == 0
    assert "logic_ua = 200.00" in out


def test_antenna_diodes_may_go_without_activity(tmp_path, capsys):
    power = POWER.replace("unannotated     0", "unannotated     1\nUnannotated pins:\n ANTENNA_1/DIODE")
    status, out = run(tmp_path, capsys, power=power)
    assert status == 0
    assert "logic_ua = 100.00" in out


def test_last_router_count_stands(tmp_path, capsys):
    status, out = run(tmp_path, capsys, route=ROUTE + "[INFO DRT-0199]   Number of violations = 4.\n")
    assert status == 0
    assert "route_violations = 4" in out


@pytest.mark.parametrize("change", [
    {"timing": "setup_slack_ns = -30.828\n"},
    {"timing": TIMING + "setup_slack_ns = 1.0\n"},
    {"timing": TIMING.replace("0.156", "0.1x6")},
    {"route": "detailed route did not start\n"},
    {"power": POWER.replace("Total ", "Totals ")},
    {"power": POWER.replace("1.800000e-04", "2.800000e-04")},
    {"power": ""},
    {"power": POWER.replace("unannotated     0", "unannotated     40")},
    {"power": POWER.replace("unannotated     0", "unannotated     2\nUnannotated pins:\n ANTENNA_1/DIODE\n _123_/A")},
    {"power": POWER.replace("vcd         22834", "vcd         0")},
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, change):
    status, out = run(tmp_path, capsys, **change)
    assert status == 1
    assert out == ""


def test_missing_file_fails(tmp_path, capsys):
    status = figures.main([str(tmp_path / "none.log")] * 3)
    assert status == 1
