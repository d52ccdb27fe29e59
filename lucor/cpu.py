import re
import sys
from pathlib import Path

# ngspice's analysis time is process CPU time (getrusage); the lane command prints its own total.
PATTERNS = [re.compile(r"^cpu_seconds = ([0-9.eE+-]+)\s*$", re.M),
            re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)]


def bench_seconds(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no bench runs under {spec}")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        total, runs = 0.0, 0
        for run in sorted({log.parent for log in bench.rglob("*.log")}):
            command = PATTERNS[0].findall((run / "command.log").read_text(errors="replace")) \
                if (run / "command.log").is_file() else []
            if command:
                total += sum(map(float, command))
                runs += 1
                continue
            for log in sorted(run.glob("*.log")):
                found = PATTERNS[1].findall(log.read_text(errors="replace"))
                total += sum(map(float, found))
                runs += bool(found)
        table[bench.name] = (total, runs)
    return table


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m lucor.cpu SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        table = bench_seconds(argv[0])
    except FileNotFoundError as problem:
        print(problem, file=sys.stderr)
        return 1
    print(f"{'bench':<16}{'CPU s':>10}{'logs':>6}")
    for name, (seconds, runs) in table.items():
        print(f"{name:<16}{seconds:>10.1f}{runs:>6}" if runs else f"{name:<16}{'no timed log':>16}")
    print(f"{'total':<16}{sum(value[0] for value in table.values()):>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
