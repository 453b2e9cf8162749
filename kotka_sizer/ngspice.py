import os
import re
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from kotka_sizer.measure import MeasureError, parse_figures

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MODEL_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib",
               "cornerDIO.lib", "sg13g2_bondpad.lib")  # every file that header() names
STALL_WINDOW = 120.0  # s of wall time without CPU time before a run is ended

# Reason of every candidate of a process that failed before its first
# candidate, which no candidate's values can cause.
LOAD_FAILURE = "the deck did not reach its first candidate"

# The diode library has typical, slow and fast sections only.
DIODE_SECTION = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}

MARK = "@@kotka"
MARKER = re.compile(rf"^{MARK} (begin|end) (\d+) (\S+)\s*$")

# Text by which ngspice reports a failed or aborted run. Lines of figures are
# parsed apart, so a figure named error_mv is not taken for an error.
ERRORS = re.compile(
    r"\berror\b|\babort|\bfatal\b|timestep too small|out of bounds|singular|not available|failed!|"
    r"segmentation fault|no such vector|unknown (?:parameter|subckt|model)|simulation interrupted|"
    r"condition met: stop",
    re.IGNORECASE)
TITLE_ECHO = re.compile(r"^\s*(Circuit:|Reset re-loads circuit)")


class RunnerError(Exception):
    pass


class StalledError(RunnerError):
    pass


@dataclass
class Candidate:
    params: dict    # variable name -> value, given to alterparam
    commands: list  # the bench's .control lines rendered at this candidate


@dataclass
class Result:
    number: int
    figures: dict = field(default_factory=dict)
    failed: bool = False
    reason: str = ""
    plot: str = ""
    process: int = 0  # 1 for the first ngspice process of the batch, 2 after one restart


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {KIT / 'osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def header(corner, sample=None, options=""):
    """Model sections, seed, temperature and rail parameters of one corner or mismatch sample."""
    models = KIT / "models"
    tail = "_mismatch" if sample is not None else ""
    what = f"mismatch sample {sample}" if sample is not None else "nominal"
    lines = [
        f"* {corner.name}, {what}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}{tail}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}{tail}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}{tail}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}{tail}",
        f".lib {models / 'cornerHBT.lib'} hbt_{corner.hbt}{tail}",
        f".lib {models / 'cornerDIO.lib'} dio_{DIODE_SECTION[corner.process]}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".option seed={sample if sample is not None else 1} {options}".rstrip(),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".param {name}={value:g}" for name, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def _value(value):
    return repr(float(value))


def _check_commands(commands):
    for line in commands:
        if "{" in line or "}" in line:
            raise RunnerError(f"control line holds an unevaluated expression: {line}")
        if line.strip().lower() in (".control", ".endc", ".end"):
            raise RunnerError(f"control line {line!r} belongs to the deck, not to a candidate")


def batch_deck(circuit, cell, head, defaults, candidates, numbers, step_limit=None):
    """One deck that loads the models once and runs the given candidates in turn."""
    title, _, body = circuit.partition("\n")
    lines = [title, head.rstrip("\n")]
    lines += [f".param {name}={_value(value)}" for name, value in defaults.items()]
    lines += [cell.rstrip("\n"), body.rstrip("\n"), ".control"]
    # A stop counts the time points of each analysis. One that is met leaves a
    # pause that would cut the next analysis short, even when it was met on the
    # last point, so a candidate that reaches the count fails and the next one
    # starts in a fresh process.
    stop = ["delete all", f"stop after {int(step_limit)}"] if step_limit is not None else []
    for number in numbers:
        candidate = candidates[number]
        _check_commands(candidate.commands)
        unknown = set(candidate.params) - set(defaults)
        if unknown:
            raise RunnerError(f"candidate {number}: parameters the deck does not define: {sorted(unknown)}")
        # Old plots go first, so a failed analysis cannot leave the last
        # candidate's vectors behind to be printed again. Every parameter is
        # set, so none keeps the value that the candidate before it gave.
        values = dict(defaults, **candidate.params)
        lines += ["destroy all", f"echo {MARK} begin {number} $curplot"]
        lines += [f"alterparam {name}={_value(value)}" for name, value in values.items()]
        lines += ["reset"] + stop + list(candidate.commands) + [f"echo {MARK} end {number} $curplot"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def plain_deck(circuit, cell, head, commands, params=None):
    """The same bench as one ordinary deck, for a fresh process and for comparison."""
    _check_commands(commands)
    title, _, body = circuit.partition("\n")
    lines = [title, head.rstrip("\n")]
    lines += [f".param {name}={_value(value)}" for name, value in (params or {}).items()]
    lines += [cell.rstrip("\n"), body.rstrip("\n"), ".control", *commands, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _blocks(output):
    """Split the output at the candidate markers into blocks of lines with their begin and end plots."""
    blocks = {}
    order = []
    current = None
    stray = []
    for line in output.splitlines():
        match = MARKER.match(line.strip())
        if not match:
            if current is not None:
                blocks[current]["lines"].append(line)
            continue
        kind, number, plot = match.group(1), int(match.group(2)), match.group(3)
        if kind == "begin":
            if current is not None or number in blocks:
                stray.append(line)
            blocks[number] = {"lines": [], "begin": plot, "end": None}
            order.append(number)
            current = number
        else:
            if current != number:
                stray.append(line)
                continue
            blocks[number]["end"] = plot
            current = None
    return blocks, order, stray


def judge(number, block, process):
    """The result of one complete candidate block."""
    result = Result(number=number, plot=block["end"] or "", process=process)
    try:
        result.figures = parse_figures("\n".join(block["lines"]))
    except MeasureError as error:
        result.failed, result.reason = True, f"unparsed output ({error})"
        return result
    errors = error_lines(block["lines"])
    if errors:
        result.failed, result.reason = True, f"ngspice reported: {errors[0]}"
    elif block["begin"] != "const":
        result.failed, result.reason = True, f"old plot {block['begin']} was still current at the start"
    elif block["end"] == "const":
        result.failed, result.reason = True, "the candidate made no new plot"
    if result.failed:
        result.figures = {}
    return result


def _is_figure(line):
    try:
        return bool(parse_figures(line))
    except MeasureError:
        return False


def error_lines(lines):
    """Lines that report an error, leaving out figures and the echoed title."""
    return [line.strip() for line in lines if ERRORS.search(line) and not TITLE_ECHO.match(line)
            and not _is_figure(line)]


class Batch:
    """Candidates of one bench at one corner or mismatch sample, in one run folder."""

    def __init__(self, folder, circuit, cell, corner, defaults, sample=None, options="", ngspice="ngspice",
                 step_limit=None):
        self.folder = Path(folder)
        self.step_limit = step_limit  # time points a candidate may take before it counts as failed
        self.circuit = circuit
        self.cell = cell
        self.corner = corner
        self.defaults = dict(defaults)
        self.sample = sample
        self.head = header(corner, sample, options)
        self.ngspice = ngspice
        self.processes = 0

    def _start(self, numbers, candidates):
        self.processes += 1
        deck = self.folder / f"batch{self.processes}.sp"
        deck.write_text(batch_deck(self.circuit, self.cell, self.head, self.defaults, candidates, numbers,
                                   self.step_limit))
        returncode, output = _ngspice(self.ngspice, deck, self.folder)
        return returncode, output, _log(deck)

    def run(self, candidates):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        results = {}
        remaining = list(range(len(candidates)))

        # Every restart leaves at least one candidate judged, so the loop ends
        # after at most one process per candidate.
        while remaining:
            returncode, output, log = self._start(remaining, candidates)
            blocks, order, stray = _blocks(output)
            process = self.processes
            if stray:
                for number in remaining:
                    results[number] = Result(number, failed=True, process=process,
                                             reason=f"candidate markers out of order: {stray[0].strip()}")
                break
            if not order or order[0] != remaining[0]:
                reason = _load_failure(output, self.ngspice, returncode, log)
                for number in remaining:
                    results[number] = Result(number, failed=True, reason=reason, process=process)
                break

            restart_from = None
            for position, number in enumerate(remaining):
                if number not in blocks:
                    restart_from = position
                    break
                block = blocks[number]
                if block["end"] is None:
                    results[number] = Result(number, failed=True, process=process,
                                             reason=f"{_exit(self.ngspice, returncode, log)} during the candidate")
                    restart_from = position + 1
                    break
                results[number] = judge(number, block, process)
                if results[number].failed:
                    # A failed reset can leave the process without its deck
                    # ("No internal deck available"), so the next candidate
                    # starts in a fresh process.
                    restart_from = position + 1
                    break
            if restart_from is None and returncode != 0:
                for number in remaining:
                    if not results[number].failed:
                        results[number].failed = True
                        results[number].reason = _exit(self.ngspice, returncode, log)
            remaining = remaining[restart_from:] if restart_from is not None else []
        return [results[number] for number in range(len(candidates))]


def _log(deck):
    return deck.with_suffix(".log")


def _exit(command, returncode, log):
    if returncode < 0:
        return f"{command} was ended by signal {-returncode} (log {log})"
    return f"{command} exited with exit code {returncode} (log {log})"


def _load_failure(output, command, returncode, log):
    errors = error_lines(output.splitlines())
    detail = errors[0] if errors else _exit(command, returncode, log)
    return f"{LOAD_FAILURE}: {detail}"


# TOOLS

def _check_simulator(command):
    if shutil.which(command) is None and not Path(command).is_file():
        raise RunnerError(f"{command} is not on PATH")


def check_tools(ngspice_command="ngspice"):
    """Raise RunnerError when the simulator or a file of the kit that every deck loads is missing."""
    _check_simulator(ngspice_command)
    needed = [KIT, *(KIT / "models" / name for name in MODEL_FILES), *(KIT / "osdi" / name for name in OSDI)]
    for path in needed:
        if not path.exists():
            raise RunnerError(f"the IHP SG13G2 kit is not at {KIT.parents[1]} (PDK_ROOT={PDK_ROOT}): no {path}")


# PROCESSES

_STOPPING = threading.Event()  # set while run_batches ends its batches after an interrupt


def _group_cpu(group):
    """Clock ticks of CPU time used by the processes of a group, children they waited for included."""
    ticks = 0
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            with open(f"/proc/{entry.name}/stat") as stream:
                stat = stream.read()
        except OSError:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        if int(fields[2]) == group:
            ticks += sum(int(value) for value in fields[11:15])
    return ticks


def _end(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def _watch(process, command, folder, window):
    # A run that computes uses CPU time however loaded the machine is. Only a
    # process that used none for a whole window (asleep or blocked) is ended,
    # where a wall-time limit would also end slow runs on a busy machine. The
    # whole group is counted because a wrapper (strace, a shell script) waits
    # while its child computes.
    poll = min(1.0, window / 4)
    used = _group_cpu(process.pid)
    changed = time.monotonic()
    while True:
        try:
            process.wait(timeout=poll)
            return
        except subprocess.TimeoutExpired:
            pass
        if _STOPPING.is_set():
            _end(process)
            raise RunnerError(f"{command} was ended by an interrupt; run folder {folder}")
        now = _group_cpu(process.pid)
        if now != used:
            used, changed = now, time.monotonic()
        elif time.monotonic() - changed >= window:
            _end(process)
            raise StalledError(f"{command} made no progress for {window:g} s (no CPU time used) and was ended; "
                               f"run folder {folder}")


def _ngspice(command, deck, folder):
    _check_simulator(command)
    if _STOPPING.is_set():
        raise RunnerError(f"{command} was not started after an interrupt; run folder {folder}")
    line_buffered = ["stdbuf", "-oL", "-eL"] if shutil.which("stdbuf") else []
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = Path(folder) / _log(deck).name

    # Ctrl-C at the terminal never reaches a process of its own session. The
    # finally clause ends it instead.
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen([*line_buffered, command, "-b", deck.name], cwd=folder, env=env,
                                       stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise RunnerError(f"{command} could not be started: {error}") from None
    try:
        _watch(process, command, folder, STALL_WINDOW)
    finally:
        if process.returncode is None:
            _end(process)
    return process.returncode, log.read_text(errors="replace")


def run_plain(folder, circuit, cell, corner, commands, params=None, sample=None, options="", ngspice="ngspice"):
    """One fresh ngspice process for one deck, with the parameters given as .param lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / "plain.sp"
    deck.write_text(plain_deck(circuit, cell, header(corner, sample, options), commands, params))
    returncode, output = _ngspice(ngspice, deck, folder)
    result = Result(number=0, process=1)
    try:
        result.figures = parse_figures(output)
    except MeasureError as error:
        result.failed, result.reason = True, f"unparsed output ({error})"
        return result
    errors = error_lines(output.splitlines())
    if errors or returncode != 0:
        result.failed = True
        result.reason = f"ngspice reported: {errors[0]}" if errors else _exit(ngspice, returncode, _log(deck))
    return result


def workers():
    """Cores this process may use, so a run under taskset shares only those."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def run_batches(jobs, jobs_at_once=None, progress=None):
    """Run Batch jobs side by side, one run folder each; jobs is a list of (key, Batch, candidates)."""
    errors = []  # of the batches, in the order they were raised

    def run(batch, candidates):
        # A worker takes the next batch as soon as its own one fails, before
        # the queue is cancelled, so it looks for an earlier error first.
        if errors:
            raise RunnerError("not started after an earlier batch failed")
        try:
            return batch.run(candidates)
        except Exception as error:
            errors.append(error)
            raise

    outcome = {}
    pool = ThreadPoolExecutor(max_workers=jobs_at_once or workers())
    try:
        futures = {pool.submit(run, batch, candidates): key for key, batch, candidates in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            key = futures[future]
            outcome[key] = future.result()
            if progress:
                progress(done, len(futures), key, outcome[key])
    except BaseException as error:
        # Queued batches are cancelled. Running ones are left to finish, which
        # takes at most one stall window when they hang, but after an
        # interrupt their processes are ended at once.
        if not isinstance(error, Exception):
            _STOPPING.set()
        try:
            pool.shutdown(wait=True, cancel_futures=True)
        finally:
            _STOPPING.clear()
        if isinstance(error, Exception) and errors and error is not errors[0]:
            raise errors[0] from None
        raise
    pool.shutdown()
    return outcome
