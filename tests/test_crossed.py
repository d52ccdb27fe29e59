import shutil
import tomllib
from pathlib import Path

import pytest

from lucor import crossed

CASES = Path(__file__).parent / "cases"


def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "crossed_config.toml", tmp_path / "signoff/lucor.toml")
    shutil.copy(CASES / "crossed_limits.toml", tmp_path / "signoff/lucor.limits.toml")
    return tmp_path


def test_config_holds_crossings_and_rows_everywhere(tmp_path):
    path = crossed.write_config(project(tmp_path), tmp_path / "out", ["la_dc", "bias_dc"])
    config = tomllib.loads(path.read_text())

    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40,
                                  "res": "high", "cap": "high"}
    assert corners["ff_hot_low"]["res"] == "low" and corners["ff_hot_low"]["temp"] == 125
    assert {"tt", "ss_hot", "ff_cold"} <= set(corners)
    assert config["models"]["no_liberty"] == "judged by its own benches"
    assert [bench["name"] for bench in config["bench"]] == ["la_dc", "bias_dc", "term_ac"]

    rows = {row["name"]: row for row in config["spec"]}
    assert set(rows) == {"correction_range", "bias_start"}  # the lane row stays out
    assert "at" not in rows["bias_start"] and rows["bias_start"]["min"] == 10
    assert "include" not in config


def test_missing_bench_fails(tmp_path):
    with pytest.raises(crossed.CrossedError, match="pi_sweep"):
        crossed.write_config(project(tmp_path), tmp_path / "out", ["la_dc", "pi_sweep"])


def test_rows_judged_at_each_corner():
    rows = [{"name": "correction_range", "min": 40}, {"name": "boost_short", "max": 3}]
    values = crossed.read_values(CASES / "crossed_values.csv")
    results = crossed.judge(rows, values, ["ss_cold", "ff_rc_high", "sf_hot"])
    assert results == [
        ("correction_range", "ss_cold", 69.59, "met"),
        ("correction_range", "ff_rc_high", 38.5, "missed"),
        ("correction_range", "sf_hot", None, "no figure"),
        ("boost_short", "ss_cold", 2.5, "met"),
        ("boost_short", "ff_rc_high", 3.5, "missed"),
        ("boost_short", "sf_hot", None, "no figure"),
    ]


@pytest.mark.parametrize("name", ["crossed_values_bad_number.csv", "crossed_values_not_finite.csv",
                                  "crossed_values_no_columns.csv", "crossed_values_absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(crossed.CrossedError):
        crossed.read_values(CASES / name)
