import os
import re
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from queue import Queue

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "jedom.limits.toml"
KIT = "ihp-sg13g2"
MODELS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Trip points as shares of VDD: delays at the middle, slews from low to high
TRIP_LOW = 0.2
TRIP_MIDDLE = 0.5
TRIP_HIGH = 0.8


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])]
    if not found:
        raise CharError(f"{path}: no corners")
    for corner in found:
        if corner.process not in MODELS:
            raise CharError(f"corner {corner.name}: no model section for process {corner.process}")
    return found


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise CharError(f"{path} is missing")
    return path


def header(title, corner, netlist):
    models = kit() / "models" / "cornerMOSlv.lib"
    return "\n".join([
        f"* {title}",
        f".lib {models} {MODELS[corner.process]}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


def spiceinit():
    setup = kit() / ".spiceinit"
    if not setup.is_file():
        raise CharError(f"{setup} is missing")
    return f"source {setup}\nset num_threads=1\n"


def parse(text, names, run="run", optional=()):
    """Measured values by name; a missing or failed measure stops with the run's name.

    A measure named in optional may fail, as a search expects of its failing points,
    and reads as None.
    """
    expected = {name.lower() for name in optional}
    for row in text.splitlines():
        if not re.search(r"^\s*Error\b|fatal error|simulation\(s\) aborted|Timestep too small", row, re.I):
            continue
        failed = re.match(r"^\s*Error: measure\s+(\S+)\s", row, re.I)
        if failed and failed.group(1).lower() in expected:
            continue
        raise CharError(f"{run}: ngspice stopped: {row.strip()}")
    # ngspice skips an element line it cannot read and goes on, so any warning voids the run.
    warning = re.search(r"^\s*Warning\b.*$", text, re.M | re.I)
    if warning:
        raise CharError(f"{run}: ngspice warned: {warning.group(0).strip()}")
    values = {}
    for row in text.splitlines():
        found = re.match(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)", row)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    missing = [name for name in names if name.lower() not in values and name.lower() not in expected]
    if missing:
        failed = [row.strip() for row in text.splitlines() if "failed" in row.lower()]
        detail = f" ({failed[0]})" if failed else ""
        raise CharError(f"{run}: no value for {', '.join(missing)}{detail}")
    return {name: values.get(name.lower()) for name in names}


def transient(deck):
    return re.search(r"^\s*\.tran\b", deck, re.M | re.I) is not None


# ngspice 45 now and then gives up on the very last step of a transient, a step of some
# 1e-24 s before its stop time. Such a run is repeated once with its stop 1 ps later, past
# every measurement; a failure anywhere else stands.
LAST_STEP = re.compile(rf"Timestep too small; time = ({NUMBER})")
STOP = re.compile(rf"^(\s*\.tran\s+\S+\s+)({NUMBER})n\b", re.M | re.I)
STOP_MARGIN_NS = 1e-3


def stopped_at_the_end(deck, log):
    """The deck with its stop STOP_MARGIN_NS later where the log shows ngspice giving up
    within that margin of the stop time, and None otherwise."""
    failed, stop = LAST_STEP.search(log), STOP.search(deck)
    if not failed or not stop:
        return None
    stop_ns = float(stop.group(2))
    if abs(float(failed.group(1)) * 1e9 - stop_ns) > STOP_MARGIN_NS:
        return None
    return deck[:stop.start(2)] + f"{stop_ns + STOP_MARGIN_NS:.7g}" + deck[stop.end(2):]


class Runner:
    """ngspice runs spread over workers, each in a folder of its own, one thread each."""

    def __init__(self, folder, workers=None):
        self.folder = Path(folder)
        # Under taskset the cores this process may use, not the machine's, set the default.
        self.workers = workers or int(os.environ.get("JEDOM_WORKERS", 0)) or len(os.sched_getaffinity(0)) or 1
        self.count = 0
        self.cpu_s = 0.0
        self.lock = threading.Lock()
        self.folders = Queue()
        init = spiceinit()
        for index in range(self.workers):
            path = self.folder / f"worker{index}"
            path.mkdir(parents=True, exist_ok=True)
            (path / ".spiceinit").write_text(init)
            self.folders.put(path)

    def _run(self, job):
        name, deck, measures, *optional = job
        folder = self.folders.get()
        try:
            log = self.folder / "logs" / f"{name}.log"
            log.parent.mkdir(exist_ok=True)
            returncode = self._simulate(folder, deck, log)
            moved = stopped_at_the_end(deck, log.read_text()) if returncode != 0 else None
            if moved:
                with self.lock:
                    self.count += 1
                deck = moved
                returncode = self._simulate(folder, deck, log)
            if returncode != 0:
                # Keep the deck beside its log, because the worker folder takes the next deck.
                log.with_suffix(".sp").write_text(deck)
                raise CharError(f"{name}: ngspice exited with {returncode}, deck kept in {log.with_suffix('.sp')}")
            return parse(log.read_text(), measures, name, *optional)
        finally:
            self.folders.put(folder)

    def _simulate(self, folder, deck, log):
        (folder / "deck.sp").write_text(deck)
        # The kit's setup names its model folders through PDK, which may name another kit here.
        environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder), PDK=KIT)
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
        if transient(deck):
            with self.lock:
                self.cpu_s += usage.ru_utime + usage.ru_stime
        return os.waitstatus_to_exitcode(status)

    def run(self, jobs):
        """jobs: (name, deck, measure names[, names that may fail]); returns the measured values in order."""
        jobs = list(jobs)
        with self.lock:
            self.count += sum(1 for job in jobs if transient(job[1]))
        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(self._run, jobs))
