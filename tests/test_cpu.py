import os

import pytest

from lucor import cpu


def make_run(folder, files, times=None):
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    for name, stamp in (times or {}).items():
        os.utime(folder / name, (stamp, stamp))


def test_each_kind_of_run_is_timed(tmp_path):
    make_run(tmp_path / "spec/lane_long/tt", {"command.log": "errors = 0\ncpu_seconds = 12.5\n",
                                              "lane.log": "Total analysis time (seconds) = 99\n"})
    make_run(tmp_path / "spec/lane_long/ss_hot", {"command.log": "cpu_seconds = 7.5\n"})
    make_run(tmp_path / "spec/ctle_ac/tt", {"run.sp": "* deck\n", "run.log": "boost = 1\n"},
             {"run.sp": 1000.0, "run.log": 1042.0})
    make_run(tmp_path / "spec/tran/tt", {"run.log": "Total analysis time (seconds) = 3.25\n"})
    make_run(tmp_path / "spec/broken/tt", {"run.log": "nothing timed\n"})

    table = cpu.bench_seconds(tmp_path)
    assert table["lane_long"] == (20.0, 0.0, 2, 0)  # the command's own count, not its ngspice logs
    assert table["ctle_ac"] == (0.0, 42.0, 1, 0)
    assert table["tran"] == (3.25, 0.0, 1, 0)
    assert table["broken"] == (0.0, 0.0, 1, 1)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu.bench_seconds(tmp_path)
    assert cpu.main([str(tmp_path)]) == 1
    assert cpu.main([]) == 2


def test_figures_printed_in_order_with_cpu_last(capsys):
    figures = cpu.print_figures({"errors": 0, "eye_width_ui": 0.7596667})
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["errors = 0", "eye_width_ui = 0.759667"]
    assert lines[2].startswith("cpu_seconds = ") and list(figures)[-1] == "cpu_seconds"
    assert figures["cpu_seconds"] >= 0
