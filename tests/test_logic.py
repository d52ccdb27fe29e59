import re
import sys
from pathlib import Path

import pytest

from lucor import logic

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_passing_case_and_its_figure():
    assert logic.parse_case("wake_short_pos", text("logic_case_pass.txt")) == (0, {"wake_ns": 86.7})


def test_failing_case_counts_its_checks():
    failed, figures = logic.parse_case("offset_twice", text("logic_case_fail.txt"))
    assert failed == 2
    assert figures == {"offset_mv": 120.0, "cause": 9.0}


def test_lane_code_mean_is_taken_on_the_circle():
    failed, figures = logic.parse_case("lane_code_short", text("logic_case_lane_code.txt"))
    assert failed == 0
    assert figures["mean_code"] == pytest.approx(0.0, abs=1e-9)  # the plain mean is 24


@pytest.mark.parametrize("name, case", [
    ("logic_case_no_verdict.txt", "reset_mid_burst"),
    ("logic_case_mismatch.txt", "run_wake"),
    ("logic_case_pass.txt", "wake_long_pos"),
])
def test_case_output_that_cannot_be_trusted_raises(name, case):
    with pytest.raises(logic.LogicError):
        logic.parse_case(case, text(name))


def test_missing_check_count_raises():
    with pytest.raises(logic.LogicError):
        logic.parse_case("registers", "case registers: pass\n")


def test_correction_range_from_parameters():
    params = logic.read_params(CASES / "logic_params_ok.params")
    assert params["pi_data_delay"] == [1e-10, 2e-10, 3e-10]
    assert logic.correction_range(params) == pytest.approx(0.060)


@pytest.mark.parametrize("name", ["logic_params_bad_count.params", "logic_params_garbled.params",
                                  "logic_params_no_range.params", "missing.params"])
def test_bad_parameter_files_raise(name):
    with pytest.raises(logic.LogicError):
        logic.correction_range(logic.read_params(CASES / name))


def fake_binary(folder, outputs):
    """A stand-in for the bench binary that prints a stored output for each case."""
    script = folder / "fake_tb.py"
    table = {case: (CASES / name).read_text() for case, name in outputs.items()}
    script.write_text(f"""#!{sys.executable}
import re
import sys
table = {table!r}
case = [arg[6:] for arg in sys.argv if arg.startswith("+case=")][0]
print(table[case], end="")
sys.exit(1 if "Aborting" in table[case] else 0)
""")
    script.chmod(0o755)
    return script


def run_main(tmp_path, monkeypatch, capsys, outputs):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    binary = fake_binary(tmp_path, outputs)
    arguments = ["--binary", str(binary), "--params", str(CASES / "logic_params_ok.params")]
    for case in outputs:
        arguments += ["--case", case]
    code = logic.main(arguments)
    return code, capsys.readouterr().out


def test_bench_sums_failed_checks_over_cases(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, {"wake_short_pos": "logic_case_pass.txt",
                                                         "offset_twice": "logic_case_fail.txt"})
    assert code == 0
    assert "failures = 2\n" in out
    assert "cases = 2\n" in out
    assert "unknown_outputs = 0\n" in out
    assert "wake_short_pos_wake_ns = 86.7\n" in out


def test_bench_without_a_verdict_exits_non_zero(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, {"reset_mid_burst": "logic_case_no_verdict.txt",
                                                         "wake_short_pos": "logic_case_pass.txt"})
    assert code == 1
    assert "failures = 1\n" in out
    assert "cases = 1\n" in out


def test_bench_without_its_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--binary", str(tmp_path / "none"), "--params", str(CASES / "logic_params_ok.params")]) == 1


def test_every_case_is_selected_by_the_testbench():
    bench = (Path(logic.ROOT) / "tb" / "lucor_tb.sv").read_text()
    selected = re.findall(r'^\s+"([a-z0-9_]+)":\s+\w+\(', bench, re.M)
    assert sorted(selected) == sorted(logic.CASES + logic.DFE_BASES)
    assert logic.RANGE_CASES <= set(logic.CASES)


def test_every_dfe_case_runs_with_both_selections():
    assert sorted(logic.DFE_CASES) == sorted(logic.DFE_BASES + [base + "_ref" for base in logic.DFE_BASES])
    assert {logic.base_name(name) for name in logic.DFE_CASES} == set(logic.DFE_BASES)
    assert not set(logic.DFE_CASES) & set(logic.CASES)


def test_dfe_case_runs_on_the_dfe_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    binary = fake_binary(tmp_path, {"dfe_negative_ref": "logic_case_pass.txt"})
    code = logic.main(["--binary", str(tmp_path / "none"), "--dfe-binary", str(binary),
                       "--params", str(CASES / "logic_params_ok.params"), "--case", "dfe_negative_ref"])
    out = capsys.readouterr().out
    # The stored output names another case, so the run has no verdict of its own
    assert code == 1
    assert "failures = 1\n" in out


def test_fail_line_is_the_dfe_pulse_scaled(tmp_path):
    params = tmp_path / "line.params"
    params.write_text("correction_range 1 0.06\nchannel_dfe_pulse 3 0.1 -0.2 0.05\nchannel_long_pulse 1 0.3\n")
    scaled = logic.read_params(logic.fail_params(tmp_path, params))
    assert scaled["channel_dfe_pulse"] == pytest.approx([logic.FAIL_PULSE_SCALE * x for x in (0.1, -0.2, 0.05)])
    assert scaled["channel_long_pulse"] == [0.3]
    assert scaled["correction_range"] == [0.06]


def test_fail_line_needs_the_dfe_pulse(tmp_path):
    params = tmp_path / "line.params"
    params.write_text("correction_range 1 0.06\n")
    with pytest.raises(logic.LogicError):
        logic.fail_params(tmp_path, params)
