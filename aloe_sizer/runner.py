"""Batch ngspice runs through spicelib"""

import dataclasses
import logging
import os
import re
import shutil
from pathlib import Path

import numpy as np

from spicelib import RawRead, SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# Any of these in a log makes the run's figures worthless.
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|^undefined parameter|unable to open input file|unknown subckt|"
                    r"^too (few|many) parameters for subcircuit|could not find include file|no such vector|"
                    r"is not a valid .* line|too many args", re.I | re.M)
STOPPED = re.compile(r"condition met: stop\s+after", re.I)
RUSAGE = {
    "elapsed": "Total elapsed time (seconds)",
    "loading": "Netlist loading time",
    "expansion": "Subckt and Param expansion time",
    "parsing": "Netlist parsing time",
    "points": "Accepted timepoints",
}

# Lines that every run's .spiceinit holds: the kit's own compatibility mode and one thread.
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# A run that takes longer than this is stuck; it fails the evaluation like any other broken run.
STUCK_SECONDS = 3600


class RunError(Exception):
    pass


class KitNgspice(NGspiceSimulator):
    """ngspice in the kit's compatibility mode hsa, which spicelib would set to kiltpsa."""
    _compatibility_mode = "hsa"


@dataclasses.dataclass
class Run:
    """One deck. The deck's control block writes its vectors to RAW (replaced by the raw file's path)
    and ends with rusage; steps is the limit of time points that 'stop after' enforces."""
    name: str
    deck: str
    steps: int = 0


@dataclasses.dataclass
class Result:
    name: str
    folder: Path
    log: str
    usage: dict
    plots: list  # one dict of name to numpy array for each raw file written

    def vector(self, name, plot=0):
        try:
            return self.plots[plot][name.lower()]
        except (IndexError, KeyError):
            raise RunError(f"{self.name}: the run wrote no vector {name} (see {self.folder / 'run.log'})") from None


def control(analyses, vectors, raw_name="run", steps=0):
    """A control block that runs each analysis and writes the vectors after each to its own raw file
    (RAW/name_0.raw, name_1.raw, ...), with the step limit and rusage. A run may take exactly steps
    time points; one more stops it."""
    lines = [".control"]
    if steps:
        lines.append(f"stop after {steps + 1}")
    for index, analysis in enumerate(analyses):
        lines.append(analysis)

        # Give an operating point a scale of its own. ngspice writes the plot's first vector as the
        # scale, and a raw file that names it twice can't be read.
        if analysis.split()[0].lower() == "op":
            lines += ["let op_scale = 0", "setscale op_scale"]
        lines.append(f"write RAW/{raw_name}_{index}.raw {' '.join(vectors[index])}")
    lines += ["rusage everything", ".endc", ".end", ""]
    return "\n".join(lines)


def _usage(text):
    """ngspice's own account of the run; rusage prints the elapsed time twice, so the last value counts."""
    found = {}
    for key, label in RUSAGE.items():
        values = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)", text, re.M)
        if values:
            found[key] = float(values[-1])
    return found


def _read_raw(path):
    raw = RawRead(str(path), verbose=False)
    plot = {}
    for name in raw.get_trace_names():
        wave = np.asarray(raw.get_trace(name).get_wave(0))
        plot[name.lower()] = wave

    # Refuse an empty plot, which spicelib returns for a header it can't parse.
    if not plot or any(wave.size == 0 for wave in plot.values()):
        raise ValueError("it holds no vectors or no points")
    return plot


def _log(folder):
    """The run's log; spicelib names it run.fail when ngspice ends with an error."""
    if not (folder / "run.log").is_file() and (folder / "run.fail").is_file():
        return folder / "run.fail"
    return folder / "run.log"


def check(name, folder, retcode, log_text, raws):
    """The run's figures, or RunError saying why the run can't give any."""
    log = _log(folder)
    if STOPPED.search(log_text):
        raise RunError(f"{name}: stopped at its limit of time points (see {log})")
    errors = [line.strip() for line in log_text.splitlines() if ERRORS.search(line)]
    if errors:
        raise RunError(f"{name}: ngspice reported {errors[0][:160]!r} (see {log})")
    if retcode != 0:
        raise RunError(f"{name}: ngspice ended with status {retcode} (see {log})")
    if "Total elapsed time" not in log_text:
        raise RunError(f"{name}: the run ended before its control block did (see {log})")
    plots = []
    for raw in raws:
        if not raw.is_file():
            raise RunError(f"{name}: no raw file {raw.name} (see {log})")
        try:
            plots.append(_read_raw(raw))
        except Exception as error:
            raise RunError(f"{name}: can't read {raw.name}: {error}") from None
    return plots


def cores():
    """The cores this process may run on, as nproc counts them."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def simulate(runs, folder, jobs=None, progress=None):
    """Run the decks, each in its own folder under folder, jobs at a time (nproc by default).
    Returns {name: Result}, or RunError for the first run that failed, naming all that did."""
    folder = Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise RunError("two runs share a name")
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)

    # Set the init folder and the thread count for these runs only. spicelib passes no environment
    # of its own to ngspice, and a SPICE_USERINIT_DIR left behind would override the .spiceinit of
    # every later ngspice in this process.
    saved = {key: os.environ.get(key) for key in ("SPICE_USERINIT_DIR", "OMP_NUM_THREADS")}
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        runner = SimRunner(simulator=KitNgspice, parallel_sims=jobs or cores(), timeout=STUCK_SECONDS)
        tasks = {}
        for run in runs:
            place = folder / run.name
            place.mkdir(parents=True, exist_ok=True)
            for stale in place.glob("run*"):
                stale.unlink()
            (place / "deck.sp").write_text(run.deck.replace("RAW/", f"{place}/"))
            tasks[run.name] = (runner.run(place / "deck.sp", run_filename="run.sp", exe_log=True), place, run)
        runner.wait_completion()
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value

    results, failures = {}, []
    for name, (task, place, run) in tasks.items():
        log_path = _log(place)
        log_text = log_path.read_text(errors="replace") if log_path.is_file() else ""
        if task is None:
            failures.append(f"{name}: spicelib did not start the run")
            continue
        if task.exception_text:
            failures.append(f"{name}: {task.exception_text}")
            continue
        raws = sorted(place.glob("run_*.raw"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
        expected = run.deck.count("RAW/")
        try:
            plots = check(name, place, task.retcode, log_text, raws)
            if len(raws) != expected:
                raise RunError(f"{name}: {len(raws)} raw files of the {expected} that the deck writes (see {log_path})")
        except RunError as error:
            failures.append(str(error))
            continue
        results[name] = Result(name, place, log_text, _usage(log_text), plots)
        if progress:
            progress(name)
    if failures:
        raise RunError("; ".join(failures))
    return results
