import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/la_first.toml"


def read(path):
    return tomllib.loads(path.read_text())


def test_signoff_reads_it():
    done = subprocess.run(["signoff", "validate", "signoff/la_first.toml"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "valid" in done.stdout


def test_la_first_is_the_only_cell():
    config = read(CONFIG)
    assert config["library"]["cells"] == ["la_first"]
    assert [cell["name"] for cell in config.get("cell", [])] in ([], ["la_first"])
    assert config["library"]["layout"] == "build/layout/la_first.gds"
    assert config["library"]["schematic"] == "circuits/la_first.spice"


def test_same_deck_as_the_lane_configuration():
    decks = {bench["name"]: bench["deck"] for bench in read(CONFIG)["bench"]}
    lane = {bench["name"]: bench.get("deck") for bench in read(ROOT / "signoff/lucor.toml")["bench"]}
    assert decks == {"la_dc": lane["la_dc"]}
    assert read(CONFIG)["include"] == "signoff/la_first.limits.toml"
