import re
import resource
import sys
from pathlib import Path

# ngspice's analysis time is process CPU time (getrusage); the lane command prints its own total.
COMMAND = re.compile(r"^cpu_seconds = ([0-9.eE+-]+)\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def used_seconds():
    """CPU seconds of this process and of every simulator it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def print_figures(figures):
    """Add cpu_seconds to figures and print each as sign-off reads it."""
    figures["cpu_seconds"] = used_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def run_seconds(run):
    """(CPU seconds, wall seconds) of one run folder; either may be None where nothing tells it."""
    command = run / "command.log"
    if command.is_file():
        found = COMMAND.findall(command.read_text(errors="replace"))
        if found:
            return sum(map(float, found)), None
    cpu = [float(value) for log in sorted(run.glob("*.log")) for value in ANALYSIS.findall(log.read_text(errors="replace"))]
    if cpu:
        return sum(cpu), None
    deck, log = run / "run.sp", run / "run.log"
    if deck.is_file() and log.is_file():
        # One ngspice thread: the time from writing the deck to the last line of its log.
        return None, max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
    return None, None


def bench_seconds(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no bench runs under {spec}")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        cpu, wall, runs, unknown = 0.0, 0.0, 0, 0
        for run in sorted({log.parent for log in bench.rglob("*.log")}):
            seconds = run_seconds(run)
            runs += 1
            if seconds[0] is not None:
                cpu += seconds[0]
            elif seconds[1] is not None:
                wall += seconds[1]
            else:
                unknown += 1
        table[bench.name] = (cpu, wall, runs, unknown)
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
    print(f"{'bench':<16}{'CPU s':>10}{'deck wall s':>13}{'runs':>6}  untimed")
    for name, (cpu, wall, runs, unknown) in table.items():
        print(f"{name:<16}{cpu:>10.1f}{wall:>13.1f}{runs:>6}  {unknown}")
    print(f"{'total':<16}{sum(row[0] for row in table.values()):>10.1f}{sum(row[1] for row in table.values()):>13.1f}")
    print("CPU s: ngspice analysis time or the lane command's own count. "
          "deck wall s: elapsed time of single-thread deck runs, which print no CPU time.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
