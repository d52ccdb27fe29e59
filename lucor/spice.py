import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


def failures(log):
    return [text for text in log.splitlines()
            if text.lower().startswith(("error", "fatal")) or "aborted" in text.lower()
            or "timestep too small" in text.lower()]


def run(deck, folder, name, error=SpiceError):
    """Write NAME.sp in folder, run ngspice in batch and return its log. A failed run raises error."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = failures(log)
    if done.returncode != 0 or bad:
        raise error(f"ngspice failed on {name} (exit {done.returncode}): " + "; ".join(bad[:3]))
    return log


def transient(stop, out_file, vectors, print_step="10p", max_step="10p", klu=True, digits=6):
    """Transient analysis that saves the vectors and writes them to out_file with one time column."""
    listed = " ".join(vectors)
    solver = ".option klu\n" if klu else ""
    return f"""
{solver}.tran {print_step} {stop:.{digits}g} 0 {max_step}
.control
save {listed}
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {out_file} {listed}
.endc
.end
"""
