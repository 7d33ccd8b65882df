import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from irlpi.errors import IrlpiError, SimulationError
from irlpi.spice.cache import Cache, CacheError, file_digest, included_files, point_key
from irlpi.spice.output import parse_points, parse_state, problems
from irlpi.spice.workfolder import hold_work_folder

MAX_CHUNK = 4
# seconds that an ngspice run gets to end after SIGTERM before it is killed
END_WAIT = 1.0
# progress in a log: a line for each tenth of the points, or after this many seconds without one
PROGRESS_PARTS = 10
PROGRESS_SECONDS = 60.0


@dataclass
class Point:
    """One run of a sweep; with state, every node voltage at the run's end joins its figures as v(NODE)."""
    value: object
    block: str
    names: tuple
    extra: dict = field(default_factory=dict)
    optional: tuple = ()
    state: bool = False

    @property
    def text(self):
        return self.block + ("\nwrnodev" if self.state else "")


@dataclass
class Sweep:
    """One circuit and the points that alterparam steps through in it."""
    label: str
    circuit: str
    points: list
    save: tuple = ()
    results: dict = field(default_factory=dict)
    # the run that made each point, as recorded in the cache
    run: str = ""
    origins: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Tally:
    """Points of one Engine.run call: simulated by ngspice, and read from the cache."""
    simulated: int = 0
    cached: int = 0


class Progress:
    """Points done of points asked, on a stream.

    On a terminal the line is rewritten in place after every chunk. Elsewhere a
    line is written when another tenth of the points is done, the last tenth
    included, or when a chunk ends PROGRESS_SECONDS or more after the last line.
    """

    def __init__(self, asked, cached, stream=None, clock=time.monotonic):
        self.stream = sys.stderr if stream is None else stream
        self.live = self.stream.isatty()
        self.asked = asked
        self.cached = cached
        self.clock = clock
        self.started = self.written_at = clock()
        self.part = self._part(cached)
        self.width = 0

    def _part(self, count):
        return count * PROGRESS_PARTS // self.asked

    def update(self, done):
        count = self.cached + done
        now = self.clock()
        text = f"  {count}/{self.asked} points done ({self.cached} from the cache), {now - self.started:.0f} s"
        if self.live:
            # spaces clear what is left of a longer line before it
            self.stream.write("\r" + text.ljust(self.width))
            self.width = len(text)
            self.stream.flush()
            return
        part = self._part(count)
        if part > self.part or now - self.written_at >= PROGRESS_SECONDS:
            self.stream.write(text + "\n")
            self.stream.flush()
            self.part, self.written_at = part, now

    def close(self):
        """End a line rewritten in place, so that the next message starts on a line of its own."""
        if self.live and self.width:
            self.stream.write("\n")
            self.stream.flush()
            self.width = 0


class Stopped(Exception):
    """A chunk whose ngspice run was ended because its Engine.run stopped."""


class Children:
    """The live ngspice runs of one Engine.run call, so that a stop can end every one."""

    def __init__(self):
        self.stop = threading.Event()
        self._lock = threading.Lock()
        self._live = {}

    def start(self, arguments, folder):
        # the stop check and the start share the lock with end_all, so no run starts after a stop.
        # ngspice in batch mode runs on after SIGINT, so end_all ends it; it stays in irlpi's
        # process group, so that a kill of the whole group still reaches it
        with self._lock:
            if self.stop.is_set():
                raise Stopped()
            process = subprocess.Popen(arguments, cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True,
                                       errors="replace")
            self._live[process.pid] = process
        return process

    def finish(self, process):
        """Wait for the run and give its standard error; a run ended by a stop raises Stopped."""
        _, errors = process.communicate()
        with self._lock:
            self._live.pop(process.pid, None)
            if self.stop.is_set():
                raise Stopped()
        return errors

    def end_all(self):
        with self._lock:
            self.stop.set()
            live = list(self._live.values())
        for process in live:
            process.send_signal(signal.SIGTERM)
        deadline = time.monotonic() + END_WAIT
        for process in live:
            try:
                process.wait(max(0.0, deadline - time.monotonic()))
            except subprocess.TimeoutExpired:
                process.send_signal(signal.SIGKILL)
                process.wait()


class Terminated(BaseException):
    """SIGTERM, raised in the main thread so that Engine.run ends its ngspice runs as on Ctrl-C."""


def end_runs_on_sigterm():
    """Raise Terminated on SIGTERM; returns a function that puts the previous handler back."""

    def terminate(number, frame):
        raise Terminated()

    previous = signal.signal(signal.SIGTERM, terminate)
    return lambda: signal.signal(signal.SIGTERM, previous)


_version_lock = threading.Lock()
_versions = {}


def ngspice_version(program="ngspice"):
    with _version_lock:
        if program not in _versions:
            if shutil.which(program) is None:
                raise IrlpiError(f"{program} is not on PATH")
            done = subprocess.run([program, "-v"], capture_output=True, text=True, check=False)
            lines = [line.strip("* ").strip() for line in done.stdout.splitlines()]
            named = [line for line in lines if line.lower().startswith("ngspice-")]
            if done.returncode != 0 or not named:
                raise IrlpiError(f"{program} -v printed no version")
            _versions[program] = named[0].split()[0]
        return _versions[program]


class Engine:
    def __init__(self, work, osdi, jobs=None, program="ngspice", progress=True):
        if jobs is not None and jobs < 1:
            raise IrlpiError(f"--jobs must be at least 1, not {jobs}")
        self.work = hold_work_folder(work)
        self.osdi = Path(osdi)
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.program = program
        self.progress = progress
        self.cache = Cache(self.work / "cache")
        self.version = ngspice_version(program)
        self._slots = list(range(self.jobs))
        self._slot_lock = threading.Lock()
        self._cpu_start = _children_cpu()
        self.runs = 0
        self.cached = 0

    def folder(self, slot):
        folder = self.work / "run" / f"worker{slot}"
        folder.mkdir(parents=True, exist_ok=True)
        init = folder / ".spiceinit"
        text = f"set num_threads=1\nosdi {self.osdi}\n"
        if not init.is_file() or init.read_text() != text:
            init.write_text(text)
        return folder

    def run(self, sweeps):
        """Fill every sweep's results, from the cache or from ngspice.

        On any exception, Ctrl-C included, every live ngspice run is ended and
        the exception is raised again once the workers are back. Points that
        finished before it stay in the cache. Returns the Tally of this call.
        """
        cached = self.cached
        chunks = self._pending(sweeps)
        tally = Tally(sum(len(members) for _, members in chunks), self.cached - cached)
        if not chunks:
            return tally
        asked = sum(len(sweep.points) for sweep in sweeps)
        children = Children()
        executor = ThreadPoolExecutor(max_workers=self.jobs)
        progress = Progress(asked, tally.cached) if self.progress else None
        try:
            failures = self._collect(executor, chunks, children, progress)
        except BaseException:
            if progress is not None:
                progress.close()
            _stop(executor, children)
            raise
        if progress is not None:
            progress.close()
        executor.shutdown(wait=True)
        if failures:
            raise SimulationError("; ".join(failures[:5]) + (" ..." if len(failures) > 5 else ""))
        return tally

    def cpu_seconds(self):
        return _children_cpu() - self._cpu_start

    def _pending(self, sweeps):
        """Chunks of the points that the cache does not hold; cached points go into results."""
        chunks = []
        digests = {}
        osdi_digest = file_digest(self.osdi)
        for sweep in sweeps:
            includes = {}
            for path in included_files(sweep.circuit):
                if not path.is_absolute():
                    raise IrlpiError(f"sweep {sweep.label} includes {path} by a relative path; ngspice reads "
                                     f"it from its worker folder, so the deck must name it absolutely")
                if str(path) not in digests:
                    digests[str(path)] = file_digest(path)
                includes[str(path)] = digests[str(path)]
            pending = []
            for index, point in enumerate(sweep.points):
                key = point_key(sweep.circuit + point.text, point.value, self.version, includes, osdi_digest)
                try:
                    entry = self.cache.entry(key, point.value)
                except CacheError as error:
                    raise CacheError(error.path, f"of {sweep.label} point {point.value} {error.problem}",
                                     error.remedy) from None
                if entry is None:
                    pending.append((index, key))
                    continue
                figures, run = entry
                missing = [name for name in point.names if name not in figures]
                if missing:
                    raise CacheError(self.cache.path(key), f"of {sweep.label} point {point.value} has no "
                                     f"{', '.join(missing)}")
                sweep.results[index] = figures
                sweep.origins[index] = run
                self.cached += 1
            chunks.extend(_chunk(sweep, pending, self.jobs))
        return chunks

    def _collect(self, executor, chunks, children, progress):
        done = 0
        failures = []
        futures = {executor.submit(self._run_chunk, sweep, members, children): (sweep, members)
                   for sweep, members in chunks}
        for future in as_completed(futures):
            sweep, members = futures[future]
            try:
                future.result()
            except SimulationError as error:
                failures.append(f"{sweep.label}: {error}")
            done += len(members)
            if progress is not None:
                progress.update(done)
        return failures

    def _claim(self):
        with self._slot_lock:
            return self._slots.pop()

    def _release(self, slot):
        with self._slot_lock:
            self._slots.append(slot)

    def _run_chunk(self, sweep, members, children):
        slot = self._claim()
        try:
            folder = self.folder(slot)
            deck = _deck(sweep, members)
            (folder / "deck.sp").write_text(deck)
            log_path = folder / "deck.log"
            log_path.unlink(missing_ok=True)
            for stale in folder.glob("state*.ic"):
                stale.unlink()
            # -o keeps ngspice's notes, warnings and results in one file, in order
            process = children.start([self.program, "-b", "-o", log_path.name, "deck.sp"], folder)
            errors = children.finish(process)
            with self._slot_lock:
                self.runs += len(members)
            log = (log_path.read_text(errors="replace") if log_path.is_file() else "") + errors
            try:
                parsed = _read_log(sweep, members, process.returncode, log)
                _read_states(sweep, members, folder, parsed)
            except SimulationError as error:
                kept = self._keep_failure(sweep, deck, log, members[0][1])
                raise SimulationError(f"{error} (deck and log in {kept})") from None
            for position, (index, key) in enumerate(members):
                point = sweep.points[index]
                self.cache.put(key, point.value, parsed[position], note=f"{sweep.label} {point.value}",
                               run=sweep.run)
                sweep.results[index] = parsed[position]
                sweep.origins[index] = sweep.run
        finally:
            self._release(slot)

    def _keep_failure(self, sweep, deck, log, key):
        folder = self.work / "failed"
        folder.mkdir(parents=True, exist_ok=True)
        stem = "".join(character if character.isalnum() else "_" for character in sweep.label)
        stem = f"{stem}_{key[:12]}"
        (folder / f"{stem}.sp").write_text(deck)
        (folder / f"{stem}.log").write_text(log)
        return folder / f"{stem}.sp"


def _read_log(sweep, members, status, log):
    """Figures of each point of a chunk, by position, from the log of the deck that was run."""
    preamble = log.split("irlpi point", 1)[0]
    trouble = problems(preamble)
    if status != 0:
        raise SimulationError(f"ngspice exited with status {status}" + (f": {trouble[0]}" if trouble else ""))
    if trouble:
        raise SimulationError(trouble[0])
    wanted = {position: sweep.points[index].names for position, (index, _) in enumerate(members)}
    optional = {position: sweep.points[index].optional for position, (index, _) in enumerate(members)}
    keys = {position: key for position, (_, key) in enumerate(members)}
    labels = {position: f"{sweep.points[index].value}" for position, (index, _) in enumerate(members)}
    return parse_points(log, wanted, optional, keys, labels)


def _read_states(sweep, members, folder, parsed):
    """Node voltages that each state point's wrnodev wrote, added to its figures."""
    for position, (index, _) in enumerate(members):
        if not sweep.points[index].state:
            continue
        path = folder / f"state{position}.ic"
        label = f"{sweep.label} {sweep.points[index].value}"
        if not path.is_file():
            raise SimulationError(f"point {label}: ngspice wrote no node voltages")
        parsed[position].update(parse_state(path.read_text(errors="replace"), label))


def _stop(executor, children):
    # a second Ctrl-C must not cut the cleanup short and leave ngspice running
    restore = _hold_interrupts()
    try:
        executor.shutdown(wait=False, cancel_futures=True)
        children.end_all()
        executor.shutdown(wait=True)
    finally:
        restore()


def _hold_interrupts():
    if threading.current_thread() is not threading.main_thread():
        return lambda: None
    previous = signal.getsignal(signal.SIGINT)
    if previous is None:
        return lambda: None
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    return lambda: signal.signal(signal.SIGINT, previous)


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def _chunk(sweep, pending, jobs):
    if not pending:
        return []
    size = max(1, min(MAX_CHUNK, len(pending) // jobs))
    return [(sweep, pending[start:start + size]) for start in range(0, len(pending), size)]


def _deck(sweep, members):
    lines = [sweep.circuit.rstrip(), ".control"]
    if sweep.save:
        lines.append("save " + " ".join(sweep.save))
    for position, (index, key) in enumerate(members):
        lines.append(f"echo \"irlpi point {position} {key}\"")
        lines.append(sweep.points[index].block.rstrip())
        if sweep.points[index].state:
            lines.append(f"wrnodev state{position}.ic")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
