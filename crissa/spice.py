"""ngspice runs for the benches"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np


STARTED = time.monotonic()


class SimulationError(RuntimeError):
    pass


FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open input file|undefined parameter|too (few|many) parameters")


def corner():
    """The corner that signoff asked for, from its environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "rscale": float(os.environ["SIGNOFF_RSCALE"]),
            "cscale": float(os.environ["SIGNOFF_CSCALE"]),
            "cwire": float(os.environ["SIGNOFF_CWIRE"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None


def includes(netlist=None):
    """The header (models, temperature, corner parameters) and the cells' netlist, signoff's unless netlist names another."""
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{netlist}"\n'


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


# Transients solve their matrices with KLU, which gave the same crossings as ngspice's default
# solver to 0.2 fs in the loop's alignment run and the same zero-charge offsets to 0.001 ps in the
# mismatch bench, in 5 to 28% less processor time (doc/notes/benches.md). It goes into the
# control section before the run, and never into a .noise run, which KLU breaks.
SOLVER = "option klu"


def run(deck, name, where=None):
    """Run one deck in batch mode and return its log. Any error in the log fails the run.

    A deck that solves with KLU and fails runs once more with ngspice's default solver, under the
    same name; the KLU run's log stays as NAME.klu.log. At ss, 125 C and 0.665 V the operating point
    of some ring decks failed with KLU and passed with the default solver.
    """
    try:
        return _run_once(deck, name, where)
    except SimulationError:
        line = f"\n{SOLVER}\n"
        if line not in deck:
            raise
    where = Path(where or folder())
    (where / f"{name}.log").rename(where / f"{name}.klu.log")
    # Name the log but never quote ngspice: signoff takes its error words in a bench's output as a failed run
    print(f"  {name}: the run with KLU stopped (log in {name}.klu.log); again with ngspice's default solver",
          file=sys.stderr, flush=True)
    return _run_once(deck.replace(line, "\n"), name, where)


def _run_once(deck, name, where=None):
    where = Path(where or folder())
    (where / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {where / name}.log")
    if bad := FATAL.search(log):
        raise SimulationError(f"{name}: ngspice said '{bad.group(0).strip()}'; see {where / name}.log")
    return log


def run_first_passing(decks, name, fallback):
    """Run the decks in turn until one passes, and return its log. A failure of the last deck raises.

    fallback says, for the progress report, how the later decks differ from the first.
    """
    if not decks:
        raise SimulationError(f"{name}: no deck to run")
    for deck in decks[:-1]:
        try:
            return run(deck, name)
        except SimulationError:
            # Name the log but never quote ngspice: signoff takes its error words in a bench's output
            # as a failed run, even when the next deck passes.
            print(f"  {name}: the first deck failed; again {fallback}",
                  file=sys.stderr, flush=True)
    return run(decks[-1], name)


def transient(step, stop, name, probes):
    """A fixed-step-limited transient that writes the probes to NAME.txt for read_wrdata()."""
    return f""".tran {step:.1e} {stop:.6e} 0 {step:.1e}

.control
set num_threads=1
{SOLVER}
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(probes)}
.endc
"""


def values(log):
    """The 'name = number' lines that a deck printed, as floats."""
    found = {}
    # Measures may print their points after the value (at=, targ=, trig=)
    for key, number in re.findall(r"(?mi)^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?[\d.]+(?:e[-+]?\d+)?)(?:[ \t]+\w+[ \t]*=.*)?[ \t]*$", log):
        found[key.lower()] = float(number)
    return found


def read_wrdata(path, stop=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name.

    stop is the transient's end: a file that ends earlier comes from an aborted run and fails.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: the waveform file is empty")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: garbled waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: the waveform holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path}: time does not increase")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path}: the run stopped at {time[-1]:.4g} s, before {stop:.4g} s")
    return {name: data[:, index] for index, name in enumerate(names)}


def cpu_minutes():
    """Processor time of this process and of every child it has waited for, ngspice runs included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def print_minutes():
    """Print the bench's wall time and processor time so far as figures."""
    print(f"bench_minutes = {(time.monotonic() - STARTED) / 60:.2f}")
    print(f"bench_cpu_minutes = {cpu_minutes():.2f}")
