"""The ngspice runner that char/, benches/ and tests/ share: the kit's paths and models, the ngspice
command, one run folder a worker and the pool that feeds them, batch and pipe-mode runs, ngspice's
own counts of each run, the reading of measures, and `signoff extract` with the reading of its netlists."""
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

PDK = "ihp-sg13g2"
COUNT_MARK = "dds11t count"
COUNTERS = (("traniter", "Transient iterations"), ("accept", "Accepted timepoints"),
            ("rejected", "Rejected timepoints"))


class SimError(Exception):
    """A run that failed or can't be read, or a kit file that is missing."""


@dataclass
class Count:
    """What a group of runs cost: netlist loads, analyses and ngspice's transient counts. cost is
    transistors times (iterations + load_cost a load), summed run by run."""
    runs: int = 0
    loads: int = 0
    iterations: int = 0
    accepted: int = 0
    rejected: int = 0
    cost: int = 0
    seconds: float = 0.0           # CPU, information only

    def add(self, other):
        for name in ("runs", "loads", "iterations", "accepted", "rejected", "cost", "seconds"):
            setattr(self, name, getattr(self, name) + getattr(other, name))
        return self

    def as_dict(self):
        return {"runs": self.runs, "loads": self.loads, "iterations": self.iterations, "accepted": self.accepted,
                "rejected": self.rejected, "cost": self.cost, "seconds": round(self.seconds, 3)}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_library():
    path = pdk_root() / PDK / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not path.is_file():
        raise SimError(f"missing model library {path}")
    return path


def spiceinit():
    path = pdk_root() / PDK / "libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise SimError(f"missing {path}")
    return path


def number(value):
    return f"{value:.10g}"


def find_ngspice(which=shutil.which):
    path = which("ngspice")
    if not path:
        raise SimError("ngspice not found on PATH")
    return path


def prepare_workers(corner_dir, jobs, netlists):
    folders = []
    for index in range(jobs):
        folder = Path(corner_dir) / f"w{index}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(spiceinit(), folder / ".spiceinit")
        for name, text in netlists.items():
            (folder / f"{name}.spice").write_text(text)
        folders.append(folder)
    return folders


def run_deck(ngspice, deck, folder):
    """Run one deck; returns its output, exit code and the CPU seconds of the ngspice process."""
    (folder / f"{deck.name}.sp").write_text(deck.text)
    environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    log = folder / f"{deck.name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen([ngspice, "-b", f"{deck.name}.sp"], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)

        # Reap the child here rather than through Popen so that its own rusage is at hand.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return log.read_text(errors="replace"), process.returncode, usage.ru_utime + usage.ru_stime


def run_counted(ngspice, deck, folder, devices, load_cost):
    """A batch deck of one counted run: its output, exit code and Count."""
    text, returncode, seconds = run_deck(ngspice, deck, folder)
    return text, returncode, run_count(counted_runs(text, deck.label, 1, returncode), 1, devices, load_cost, seconds)


class Session:
    """One ngspice in pipe mode holding a circuit. Each run alters sources and loads and starts a new
    transient, so the netlist is expanded once for a whole sweep or search."""

    MARK = "dds11t run"

    def __init__(self, ngspice, deck, folder, devices, load_cost):
        (folder / f"{deck.name}.sp").write_text(deck.text)
        environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
        self.deck = deck
        self.count = 0
        self.devices, self.load_cost = devices, load_cost
        self.runs = []
        self.process = subprocess.Popen([ngspice, "-p", f"{deck.name}.sp"], cwd=folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True)
        self.send(["set num_threads=1"])

    def send(self, commands):
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimError(f"{self.deck.label}: ngspice has stopped") from None

    def run(self, before, analysis, after):
        """The output of one counted analysis: before alters the circuit, after measures."""
        self.count += 1
        marker = f"{self.MARK} {self.count}"
        self.send([*before, *counted(analysis), *after, "destroy all", f"echo {marker}"])
        lines = []
        for line in self.process.stdout:
            if line.strip() == marker:
                text = "".join(lines)
                self.runs += counted_runs(text, f"{self.deck.label}, run {self.count}", 1)
                return text
            lines.append(line)
        raise SimError(f"{self.deck.label}: ngspice stopped before run {self.count} ended")

    def close(self):
        """Stops ngspice and returns the Count of its runs and its one netlist load."""
        try:
            self.send(["quit"])
            self.process.stdin.close()
        except (SimError, OSError):
            pass
        self.process.stdout.read()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        return run_count(self.runs, 1, self.devices, self.load_cost, usage.ru_utime + usage.ru_stime)


def run_tasks(work, tasks, folders):
    """work(task, folder) for each task on a pool of one thread a folder, results in task order."""
    local = threading.local()
    numbers = iter(range(len(folders)))
    lock = threading.Lock()

    def claim_folder():
        with lock:
            local.folder = folders[next(numbers)]

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(folders), initializer=claim_folder) as pool:
        return list(pool.map(lambda task: work(task, local.folder), tasks))


def run_decks(ngspice, decks, folders):
    runs = run_tasks(lambda deck, folder: run_deck(ngspice, deck, folder), decks, folders)
    return dict(zip((deck.name for deck in decks), runs))


def run_counted_decks(ngspice, decks, folders, weights, load_cost):
    """Batch decks of one counted run each on the pool: each deck's (output, exit code) by name, and
    the Count of them all. weights holds each deck's transistors by name."""
    runs = run_tasks(lambda deck, folder: run_counted(ngspice, deck, folder, weights[deck.name], load_cost),
                     decks, folders)
    count = Count()
    for _, _, deck_count in runs:
        count.add(deck_count)
    return {deck.name: (text, returncode) for deck, (text, returncode, _) in zip(decks, runs)}, count


def ngspice_problems(text, returncode):
    """Errors of the run. A failed .meas is left to read_measures, which names the measure."""
    problems = [] if returncode == 0 else [f"ngspice exited with {returncode}"]
    for line in re.split(r"\r\n|\r|\n", text):
        stripped = line.strip()
        if re.match(r"error: measure\s", stripped, re.I):
            continue
        if re.match(r"error", stripped, re.I) or "timestep too small" in stripped.lower():
            problems.append(stripped)
    return problems


def read_measures(text, names):
    """Values of the named measures, None for a failed one, and the windows of the integrals."""
    values, windows = {}, {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)(?:\s+from=\s*(\S+)\s+to=\s*(\S+))?",
                           text, re.I | re.M)
        # Take a statement marked failed as a failed measure, since ngspice-45 prints no value line
        # for it.
        failed = rf"^\s*\.?meas\w*\s+tran\s+{re.escape(name)}\s.*\bfailed!"
        if not found and re.search(failed, text, re.I | re.M):
            values[name] = None
            continue
        if len(found) != 1:
            raise SimError(f".meas {name} printed {len(found)} times, expected once")
        value, start, end = found[0]
        if value.lower() == "failed":
            values[name] = None
            continue
        try:
            values[name] = float(value)
            if start:
                windows[name] = float(end) - float(start)
        except ValueError:
            raise SimError(f".meas {name} printed {value!r}, not a number") from None
    return values, windows


def checked_measures(where, names, text, returncode, error=SimError):
    """Values and integral windows of the named measures of a run that must have no ngspice error and
    no failed or infinite measure; a failure raises error, naming where."""
    problems = ngspice_problems(text, returncode)
    if problems:
        raise error(f"{where}: " + "; ".join(problems))
    try:
        values, windows = read_measures(text, names)
    except SimError as failure:
        raise error(f"{where}: {failure}") from None
    failed = [name for name, value in values.items() if value is None or not math.isfinite(value)]
    if failed:
        raise error(f"{where}: measure {', '.join(failed[:5])} failed")
    return values, windows


def counted(command="run"):
    """Control lines that run one analysis between two prints of ngspice's counts."""
    prints = [f"rusage {key}" for key, _ in COUNTERS]
    return [f"echo {COUNT_MARK} before", *prints, command, f"echo {COUNT_MARK} after", *prints]


def read_counts(text, where):
    """(iterations, accepted, rejected) of each counted run, as the differences of the counts printed
    just after and just before it. Without a reset between runs ngspice's counts add up, and after one
    they start from zero; the difference is right either way. A block with a count missing, garbled or
    printed twice, or a count line outside a block, fails."""
    runs, block, before = [], None, None
    for number, line in enumerate(re.split(r"\r\n|\r|\n", text), 1):
        stripped = line.strip()
        if stripped in (f"{COUNT_MARK} before", f"{COUNT_MARK} after"):
            side = stripped.rsplit(" ", 1)[1]
            if block is not None:
                raise SimError(f"{where}: line {number}: counts before {side} are incomplete")
            if (side == "after") != (before is not None):
                raise SimError(f"{where}: line {number}: counts {side} a run without counts "
                                f"{'before' if side == 'after' else 'after'} the last one")
            block = (side, [])
            continue
        label = next((label for _, label in COUNTERS if stripped.startswith(label)), None)
        if label is None:
            continue
        if block is None:
            raise SimError(f"{where}: line {number}: {stripped!r} outside the counts of a run")
        side, values = block
        expected = COUNTERS[len(values)][1]
        match = re.fullmatch(rf"{re.escape(expected)} = (\d+)", stripped)
        if not match:
            raise SimError(f"{where}: line {number}: {stripped!r} where {expected} = N belongs")
        values.append(int(match.group(1)))
        if len(values) < len(COUNTERS):
            continue
        block = None
        if side == "before":
            before = tuple(values)
            continue
        differences = tuple(after - first for after, first in zip(values, before))
        if min(differences) < 0:
            raise SimError(f"{where}: line {number}: counts fell during a run, {before} to {tuple(values)}")
        runs.append(differences)
        before = None
    if block is not None or before is not None:
        raise SimError(f"{where}: the output ends inside the counts of a run")
    return runs


def counted_runs(text, where, expected, returncode=0):
    """The counts of a run's output that must hold this many counted runs. Where they can't be read,
    ngspice's own errors come first in the message, since they are the likelier cause."""
    try:
        runs = read_counts(text, where)
        if len(runs) != expected:
            raise SimError(f"{where}: counts of {len(runs)} runs, expected {expected}")
    except SimError as error:
        problems = ngspice_problems(text, returncode)
        if problems:
            detail = str(error).removeprefix(f"{where}: ")
            raise SimError(f"{where}: " + "; ".join(problems + [detail])) from None
        raise
    return runs


def transistors(text, where):
    """MOSFETs of a netlist, the unit that a run's iterations are weighed by."""
    found = len(re.findall(r"^[ \t]*[xm]\S*[ \t].*\bsg13_\w*mos\b", text, re.I | re.M))
    if not found:
        raise SimError(f"{where}: no MOSFET in the netlist")
    return found


def run_count(runs, loads, devices, load_cost, seconds=0.0):
    """The Count of counted runs with this many netlist loads on a deck of this many transistors."""
    iterations = sum(run[0] for run in runs)
    return Count(len(runs), loads, iterations, sum(run[1] for run in runs), sum(run[2] for run in runs),
                 devices * (iterations + load_cost * loads), seconds)


def pwl(name, points):
    """The alter command that gives a PWL source these (seconds, volts) corners."""
    return f"alter @{name}[pwl] = [ {' '.join(f'{number(time)} {number(level)}' for time, level in points)} ]"


def timed(body, times):
    """A measure body whose {tN} marks take the slot times, in seconds."""
    return re.sub(r"\{t(\d+)\}", lambda match: number(times[int(match.group(1))]), body)


def ngspice_version(ngspice):
    """ngspice's own name for its version, as `ngspice -v` prints it."""
    try:
        output = subprocess.run([ngspice, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    except OSError as error:
        raise SimError(f"cannot run {ngspice} ({error.strerror})") from None
    found = re.search(r"ngspice-\S+", output)
    if not found:
        raise SimError(f"`{ngspice} -v` names no version")
    return found.group()


# NETLISTS
def subckt_ports(text, cell, source):
    found = re.findall(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.I | re.M)
    if len(found) != 1:
        raise SimError(f"{source}: {len(found)} subcircuits {cell}, expected one")
    return tuple(port.upper() for port in found[0].split())


def extract(config, cells, root, run=subprocess.run):
    """Writes build/extracted/CELL.spice for each cell, kit cells too, with `signoff extract`, and
    returns the time at which it started, so that a netlist left from an earlier layout is caught."""
    command = ["signoff", "extract", config, *cells]
    started = time.time()
    try:
        result = run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError("signoff not found on PATH, cannot extract the cells") from None
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip()
        raise SimError(f"`{' '.join(command)}` exited with {result.returncode}:\n{output}")
    return started


def extracted(folder, cell, ports, started):
    """The text of build/extracted/CELL.spice, which must have these ports and be no older than the
    extraction that started at started (a second of slack covers coarse file times)."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise SimError(f"missing netlist {path}")
    if path.stat().st_mtime < started - 1:
        raise SimError(f"{path} was not rewritten by signoff extract")
    text = path.read_text()
    found = subckt_ports(text, cell, path)
    if found != tuple(ports):
        raise SimError(f"{path}: {cell} has ports {' '.join(found)}, expected {' '.join(ports)}")
    return text
