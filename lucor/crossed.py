import csv
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/lucor.toml")
LIMITS = Path("signoff/lucor.limits.toml")
FOLDER = Path("build/crossed")

# CROSSINGS
# ss_cold and ff_hot_low are ss_hot at -40 C and ff_cold at 1.71 V and 125 C, so a row can reach
# them with "at". The other crossings move the device or passive corner, which "at" cannot.
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ss_rc_low", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_rc_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    {"name": "sf_hot", "process": "sf", "vdd": 1.71, "temp": 125},
    {"name": "fs_hot", "process": "fs", "vdd": 1.71, "temp": 125},
    {"name": "sf_cold", "process": "sf", "vdd": 1.89, "temp": -40},
    {"name": "fs_cold", "process": "fs", "vdd": 1.89, "temp": -40},
]

BENCHES = ["ctle_ac", "la_dc", "loop_ac", "pi_sweep", "demux_timing", "bias_dc"]

# Decks that CI does not run, so the locked corners go with them for comparison
OWN_BENCHES = [{"name": "term_ac", "deck": "benches/term_ac.sp"}]
LOCKED = ["tt", "ss_hot", "ff_cold"]


class CrossedError(RuntimeError):
    pass


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossedError(f"no TOML form for {value!r}")


def table(name, entries, single=False):
    head = f"[{name}]" if single else f"[[{name}]]"
    lines = [head] + [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def rows_for(benches, configs):
    """Every [[spec]] of the project whose figure comes from one of the benches, held at every corner."""
    rows = []
    for config in configs:
        for spec in config.get("spec", []):
            if spec["figure"].split(".")[0] not in benches:
                continue
            row = {key: value for key, value in spec.items() if key not in ("corners", "reason", "at")}
            rows.append(row)
    return rows


def write_config(project, folder, benches=BENCHES, own=OWN_BENCHES):
    project = Path(project)
    configs = [tomllib.loads((project / path).read_text()) for path in (CONFIG, LIMITS)]
    main, limits = configs
    known = {bench["name"]: bench for bench in main.get("bench", [])}
    missing = [name for name in benches if name not in known]
    if missing:
        raise CrossedError(f"no [[bench]] for {', '.join(missing)} in {CONFIG}")
    locked = {corner["name"]: corner for corner in limits.get("corner", [])}
    if any(name not in locked for name in LOCKED):
        raise CrossedError(f"{LIMITS} lacks one of the corners {', '.join(LOCKED)}")

    parts = [f"kind = {toml_value(limits['kind'])}\nkit = {toml_value(limits['kit'])}\n",
             table("models", limits["models"], single=True)]
    parts += [table("corner", corner) for corner in CROSSINGS]
    parts += [table("corner", locked[name]) for name in LOCKED]
    parts.append(table("library", main["library"], single=True))
    parts += [table("bench", known[name]) for name in benches]
    parts += [table("bench", bench) for bench in own]
    parts += [table("spec", row) for row in rows_for(benches, configs)]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "crossed.toml"
    path.write_text("\n".join(parts))
    return path


def read_values(path):
    """Rows of signoff's values.csv as (row, corner, value); a garbled file raises CrossedError."""
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"no values file at {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossedError(f"{path} has no row, where and value columns")
        values = []
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CrossedError(f"{path} line {number}: value {record['value']!r} is not a number")
            if value != value or value in (float("inf"), float("-inf")):
                raise CrossedError(f"{path} line {number}: value is not finite")
            values.append((record["row"], record["where"], value))
    return values


def judge(rows, values, corners):
    """(row, corner, value or None, verdict) for each row at each corner. A missing figure fails."""
    found = {(row, corner): value for row, corner, value in values}
    results = []
    for row in rows:
        for corner in corners:
            value = found.get((row["name"], corner))
            if value is None:
                verdict = "no figure"
            elif "min" in row and value < row["min"]:
                verdict = "missed"
            elif "max" in row and value > row["max"]:
                verdict = "missed"
            else:
                verdict = "met"
            results.append((row["name"], corner, value, verdict))
    return results


def summary(results):
    lines = [f"{'row':<22}{'corner':<14}{'value':>12}  verdict"]
    for row, corner, value, verdict in results:
        shown = "-" if value is None else f"{value:.4g}"
        lines.append(f"{row:<22}{corner:<14}{shown:>12}  {verdict}")
    return "\n".join(lines)


def main(argv):
    cores = argv[0] if argv else "2"
    path = write_config(".", FOLDER)
    out = FOLDER / "run"
    names = [corner["name"] for corner in CROSSINGS]
    commands = [
        ["signoff", "sim", str(path), *BENCHES, "--corner", ",".join(names),
         "--out", str(out / "blocks"), "-j", cores],
        ["signoff", "sim", str(path), *(bench["name"] for bench in OWN_BENCHES),
         "--corner", ",".join(names + LOCKED), "--out", str(out / "own"), "-j", cores],
    ]
    failed = False
    for command in commands:
        print(" ".join(command), flush=True)
        if subprocess.run(command).returncode != 0:
            failed = True

    configs = [tomllib.loads(Path(item).read_text()) for item in (CONFIG, LIMITS)]
    try:
        values = read_values(out / "blocks" / "spec" / "values.csv")
    except CrossedError as problem:
        print(problem, file=sys.stderr)
        return 1
    results = judge(rows_for(BENCHES, configs), values, names)
    print(summary(results))
    if failed or any(verdict != "met" for *_, verdict in results):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
