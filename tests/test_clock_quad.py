import subprocess
from pathlib import Path

import numpy as np
import pytest

from lucor import waveform

CLOCK = Path(__file__).resolve().parent.parent / "benches" / "clock_quad.spice"
PERIOD = 1.25e-9
LEGS = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]


def run_clock(folder, delay, max_step, stop=5e-9):
    """Open-circuit legs of the bench clock as ngspice computes them."""
    deck = f"""* bench clock alone
.include {CLOCK}
Xclock ip in qp qn 0 clock_quad delay={delay:g}
.tran 1p {stop:g} 0 {max_step:g}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata clock.txt {" ".join(LEGS)}
.endc
.end
"""
    (Path(folder) / "clock.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return waveform.read_wrdata(Path(folder) / "clock.txt", LEGS)


@pytest.fixture(scope="module", params=[0.0, 200e-12])
def fine(request, tmp_path_factory):
    delay = request.param
    return delay, run_clock(tmp_path_factory.mktemp("clock"), delay, 1e-12)


def test_levels(fine):
    delay, (t, legs) = fine
    high = delay + 362.5e-12 + np.arange(3) * PERIOD  # middle of I high
    low = high + PERIOD / 2
    assert np.interp(high, t, legs["v(ip)"]) == pytest.approx(1.6, abs=1e-6)
    assert np.interp(low, t, legs["v(ip)"]) == pytest.approx(1.0, abs=1e-6)
    assert np.interp(high, t, legs["v(in)"]) == pytest.approx(1.0, abs=1e-6)
    assert np.all(np.abs(legs["v(ip)"] + legs["v(in)"] - 2.6) < 1e-9)
    assert np.all(np.abs(legs["v(qp)"] + legs["v(qn)"] - 2.6) < 1e-9)


def test_edges(fine):
    delay, (t, legs) = fine
    for name, lag in [("v(ip)", 0.0), ("v(qp)", PERIOD / 4)]:
        mid = np.array(waveform.crossings(t, legs[name], 1.3, rising=True))
        assert mid[:3] == pytest.approx(delay + lag + 50e-12 + np.arange(3) * PERIOD, abs=0.2e-12)
        fall = np.array(waveform.crossings(t, legs[name], 1.3, rising=False))
        assert fall[:3] - mid[:3] == pytest.approx(np.full(3, PERIOD / 2), abs=0.2e-12)
        low = np.array(waveform.crossings(t, legs[name], 1.12, rising=True))
        high = np.array(waveform.crossings(t, legs[name], 1.48, rising=True))
        assert high[:3] - low[:3] == pytest.approx(np.full(3, 60e-12), abs=0.2e-12)


def test_step_at_each_ramp_end(tmp_path):
    delay = 200e-12
    t, _ = run_clock(tmp_path, delay, 25e-12)
    ends = delay + 100e-12 + np.arange(12) * PERIOD / 4
    nearest = np.abs(t[:, None] - ends[None, :]).min(axis=0)
    assert np.all(nearest < 1e-15)
