# ngspice runner

import fcntl
import hashlib
import json
import multiprocessing
import os
import re
import selectors
import shutil
import subprocess
import time
from concurrent.futures import Future, ProcessPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from importlib import resources
from pathlib import Path

from . import kits

BUILD = Path(os.environ.get("NUMTHRESHWAVE_BUILD", "build"))

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({_NUMBER})(?:\s+from=\s*{_NUMBER}\s+to=\s*{_NUMBER}"
                    rf"|\s+at=\s*({_NUMBER}))?\s*$")
_INCLUDE = re.compile(r"^\s*\.(?:lib\s+['\"]?([^'\"\s]+)['\"]?\s+\S+|(?:include|inc)\s+['\"]?([^'\"\s]+)['\"]?)", re.IGNORECASE)
_OSDI = re.compile(r"^\s*osdi\s+['\"]?([^'\"\s]+)['\"]?", re.IGNORECASE)
_SOURCEPATH = re.compile(r"sourcepath\s*=\s*\(([^)]*)\)", re.IGNORECASE)

# A stop time is printed with seven digits, so a point that ran to its stop can read a little short.
STOP_SHARE = 1e-6

# pipe mode echoes every command after its prompt
_PROMPT = re.compile(r"^ngspice \d+ -> ")

# stderr lines that a healthy session prints: blank lines, and the notes of an operating point
# that converged by gmin stepping (sg13g2_mux2_1 at gmin 1e-15)
CONVERGED = re.compile(r"^Note: Dynamic gmin stepping completed$")
HARMLESS = (
    re.compile(r"^\s*$"),
    re.compile(r"^Note: Starting dynamic gmin stepping$"),
    CONVERGED,
)
# A zero pivot at an internal gate node of the IHP PSP model, which ngspice reports at the start
# of an operating point (sg13g2_and2_1 behind its delay matching's drivers), is harmless only
# where that operating point then converged by gmin stepping.
SINGULAR = re.compile(r"^Warning: singular matrix:\s+check node \S+$")


class SpiceError(RuntimeError):
    def __init__(self, message, values=None, problems=()):
        super().__init__(message)
        self.values = values or {}
        self.problems = list(problems)


@dataclass
class Deck:
    """One batch ngspice run: its text, its kit and the names that it must print."""
    text: str
    kit: str
    expect: list = field(default_factory=list)
    label: str = "deck"


@dataclass
class Block:
    """Commands for a session: the names they must print and the (end time, stop time) pairs of their points."""
    commands: str
    expect: list = field(default_factory=list)
    stops: list = field(default_factory=list)
    label: str = "block"
    points: int = 0


def kit_env(kit, folder=None):
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kits.pdk_root())
    env["PDK"] = kit.name
    env["OMP_NUM_THREADS"] = "1"
    if folder is not None:
        env["HOME"] = str(Path(folder).resolve())
    return env


def _expand(text, env):
    """Replaces $VAR and ${VAR} by their values."""
    return re.sub(r"\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?", lambda m: env.get(m.group(1), m.group(0)), text)


def spiceinit_text(kit):
    """Gives the kit's own .spiceinit, or the project's short one where the kit needs none."""
    if kit.spiceinit is None:
        return resources.files(__package__).joinpath("decks", "session.spiceinit").read_text()
    return kit.path(kit.spiceinit).read_text()


def source_paths(kit):
    """Lists the folders that the .spiceinit adds to ngspice's sourcepath."""
    env = kit_env(kit)
    folders = []
    for match in _SOURCEPATH.finditer(spiceinit_text(kit)):
        for word in match.group(1).split():
            if not word.startswith("$sourcepath"):
                folders.append(Path(_expand(word, env)))
    return folders


@lru_cache(maxsize=None)
def _file_digest(path, size, mtime):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def file_digest(path):
    stat = os.stat(path)
    return _file_digest(str(path), stat.st_size, stat.st_mtime_ns)


def _resolve(name, here, folders):
    candidate = Path(name)
    if candidate.is_absolute():
        return candidate if candidate.is_file() else None
    for folder in [here, *folders]:
        if (folder / candidate).is_file():
            return folder / candidate
    return None


def included_files(text, here, folders, seen=None):
    """Follows .lib and .include lines transitively; returns the files in the order met."""
    seen = [] if seen is None else seen
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if not match:
            continue
        name = match.group(1) or match.group(2)
        path = _resolve(name, here, folders)
        if path is None:
            raise SpiceError(f"included file {name} not found from {here}")
        path = path.resolve()
        if path in seen:
            continue
        seen.append(path)
        included_files(path.read_text(errors="replace"), path.parent, folders, seen)
    return seen


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_SECTION = re.compile(r"^\s*\.(lib|endl)\s+(\S+)\s*$", re.IGNORECASE)
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def trim_subcircuits(text, used):
    """Keeps the lines outside every subcircuit and the subcircuits whose names are in used."""
    kept, keep = [], True
    for line in text.splitlines():
        match = _SUBCKT.match(line)
        if match:
            keep = match.group(1) in used
        if keep:
            kept.append(line)
        if _ENDS.match(line):
            keep = True
    return "\n".join(kept) + "\n"


def write_whole(path, text):
    """Writes a file whole, and leaves one with the same text untouched."""
    if path.is_file() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.part")
    partial.write_text(text)
    os.replace(partial, path)


def model_library(kit, corner):
    """Gives the library file for a corner's .lib line: the kit's own, or a trimmed copy in the build folder.

    sky130's tt section includes the models of every FET of the process, 42,000 lines that
    take several seconds a session to parse. The copy holds the same section with every
    include made absolute, and for each file named in corner.trim it includes a copy that
    keeps only the subcircuits that the kit's cell netlist names, so the cells' devices
    read the same cards.
    """
    source = kit.path(corner.models)
    if not corner.trim:
        return source
    if not source.is_file():
        raise SpiceError(f"the model library {source} of {kit.name} is missing")

    # cut the corner's section out of the library
    lines, inside, found = [], False, False
    for line in source.read_text().splitlines():
        match = _SECTION.match(line)
        if match and match.group(2).lower() == corner.section.lower():
            inside = match.group(1).lower() == "lib"
            found = True
            continue
        if inside:
            lines.append(line)
    if not found:
        raise SpiceError(f"{source} has no section {corner.section}")

    # point every include at the kit, or at a trimmed copy
    folder = BUILD / "models" / kit.name / corner.name
    used = set(_NAME.findall(kit.path(kit.netlist).read_text()))
    section = []
    for line in lines:
        match = _INCLUDE.match(line)
        if not match or not (match.group(2)):
            section.append(line)
            continue
        name = match.group(2)
        target = (source.parent / name).resolve()
        if name in corner.trim:
            trimmed = folder / name.replace("/", "__")
            write_whole(trimmed, f"* {target} with only the subcircuits of {kit.library}, written by numthreshwave\n"
                        + trim_subcircuits(target.read_text(), used))
            target = trimmed.resolve()
        section.append(f'.include "{target}"')
    library = folder / source.name
    write_whole(library, "\n".join([f"* section {corner.section} of {source}, written by numthreshwave",
                                    f".lib {corner.section}", *section, f".endl {corner.section}", ""]))
    return library.resolve()


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    if result.returncode != 0:
        raise SpiceError("ngspice --version failed; is ngspice installed?")
    return result.stdout.strip()


def circuit_digest(text, kit_name):
    """Hashes a circuit with every file it includes, the .spiceinit, its OSDI files, PDK, PDK_ROOT and ngspice's version."""
    kit = kits.get(kit_name)
    env = kit_env(kit)
    digest = hashlib.sha256()
    digest.update(text.encode())
    for path in included_files(text, Path.cwd(), source_paths(kit)):
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode())
    init = spiceinit_text(kit)
    digest.update(init.encode())
    for match in _OSDI.finditer(init):
        path = Path(_expand(match.group(1), env))
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode() if path.is_file() else b"<missing>")
    digest.update(env["PDK"].encode())
    digest.update(env["PDK_ROOT"].encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def cache_key(deck):
    return circuit_digest(deck.text, deck.kit)


def block_key(circuit_key, block):
    return hashlib.sha256(f"{circuit_key}\n{block.commands}".encode()).hexdigest()


def parse_output(text):
    """Reads the whole 'name = value' lines of an ngspice log; a max or min meas also gives its time as name_at."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
            if match.group(3) is not None:
                values[f"{match.group(1).lower()}_at"] = float(match.group(3))
    return values


def _missing(values, expect):
    missing = [name for name in expect if name.lower() not in values]
    if not missing:
        return []
    shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
    return [f"missing values: {shown}"]


_FAILURE_WORDS = ("error", "aborted", "timestep too small", "failed")


def _failure_lines(text):
    """Lists the lines that report an error, an abort or a failed measurement, passing over echoed commands."""
    return [line.strip() for line in text.splitlines()
            if not _PROMPT.match(line) and any(word in line.lower() for word in _FAILURE_WORDS)]


def check_output(text, deck, returncode):
    problems = []
    if returncode != 0:
        problems.append(f"ngspice exited with {returncode}")
    problems += _failure_lines(text)
    values = parse_output(text)
    problems += _missing(values, deck.expect)
    return values, problems


def check_block(stdout, stderr, block):
    """Applies the failure rules of a session block; gives the values and the list of problems."""
    problems = _failure_lines(stdout + "\n" + stderr)
    converged = any(CONVERGED.match(line) for line in stderr.splitlines())
    for line in stderr.splitlines():
        if converged and SINGULAR.match(line):
            continue
        if not any(pattern.match(line) for pattern in HARMLESS) and line.strip() not in problems:
            problems.append(f"stderr: {line.strip()}")
    values = parse_output(stdout)
    problems += _missing(values, block.expect)
    for end_name, stop_name in block.stops:
        end, stop = values.get(end_name.lower()), values.get(stop_name.lower())
        if end is not None and stop is not None and end < stop * (1.0 - STOP_SHARE):
            problems.append(f"{end_name} = {end:.6g} s, short of the stop {stop:.6g} s")
    return values, problems


_COLLAPSE = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)
_ABORTED = "tran simulation(s) aborted"


def collapsed_at_stop(error, block):
    """Tells whether a failed block's only problems are steps that collapsed at the very stop of points.

    ngspice now and then shrinks its last step to nothing just short of the stop time and aborts
    there. Such a point has every value, and the block can be sent again with other stops.
    """
    stops = []
    for end_name, stop_name in block.stops:
        end, stop = error.values.get(end_name.lower()), error.values.get(stop_name.lower())
        if end is not None and stop is not None and end >= stop * (1.0 - STOP_SHARE):
            stops.append(stop)
    collapses = aborts = 0
    for problem in error.problems:
        match = _COLLAPSE.search(problem)
        if match:
            try:
                when = float(match.group(1))
            except ValueError:
                return False
            if not any(abs(when - stop) <= 1e-5 * stop for stop in stops):
                return False
            collapses += 1
        elif problem.strip() == _ABORTED:
            aborts += 1
        else:
            return False
    return collapses > 0 and collapses == aborts


_WORKER = {"index": 0}


def _init_worker(counter):
    with counter.get_lock():
        _WORKER["index"] = counter.value
        counter.value += 1


_CLAIMS = {}


def run_folder(kit):
    """Gives this process a run folder of its own for the kit, held by a lock until the process exits.

    Two commands that share a build folder, such as a drive beside a characterise, would
    otherwise write and source each other's circuits. The claim is kept per process, because
    a forked worker inherits the parent's table but not its right to the folder.
    """
    parent = BUILD / "run" / kit.name
    key = (os.getpid(), str(parent.resolve()))
    if key in _CLAIMS:
        return _CLAIMS[key][0]
    parent.mkdir(parents=True, exist_ok=True)
    index = _WORKER["index"]
    while True:
        folder = parent / str(index)
        folder.mkdir(exist_ok=True)
        handle = open(folder / ".claim", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            index += 1
            continue
        _CLAIMS[key] = (folder, handle)
        return folder


def prepare_folder(folder, kit):
    """Writes the .spiceinit into the run folder, so that ngspice never reads one from elsewhere."""
    (folder / ".spiceinit").write_text(spiceinit_text(kit))


def _keep(kit, key, files):
    keep = BUILD / "failed" / kit.name / key[:12]
    keep.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (keep / name).write_text(text)
    return keep


def store(cached, values):
    """Writes a cache entry whole or not at all, since another process may read it at the same moment."""
    cached.parent.mkdir(parents=True, exist_ok=True)
    partial = cached.with_name(f"{cached.name}.{os.getpid()}.part")
    partial.write_text(json.dumps(values))
    os.replace(partial, cached)


def run(deck, use_cache=True):
    """Runs one standalone deck with ngspice -b in this worker's run folder, from the cache where possible."""
    kit = kits.get(deck.kit)
    key = cache_key(deck)
    cached = BUILD / "cache" / key[:2] / f"{key}.json"
    if use_cache and cached.is_file():
        values = json.loads(cached.read_text())
        if not _missing(values, deck.expect):
            return values

    folder = run_folder(kit)
    prepare_folder(folder, kit)
    (folder / "deck.sp").write_text(deck.text)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=kit_env(kit, folder),
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    log = result.stdout + "\n" + result.stderr
    (folder / "deck.out").write_text(log)
    values, problems = check_output(log, deck, result.returncode)
    if problems:
        keep = _keep(kit, key, {"deck.sp": deck.text, "deck.out": log})
        shown = "\n  ".join(problems[:10])
        raise SpiceError(f"{deck.label} on {kit.name} failed (deck and log in {keep}):\n  {shown}")

    store(cached, values)
    return values


def standalone(circuit, commands):
    """Joins a session's circuit and one block into a deck that ngspice -b runs alone."""
    body = circuit.rstrip()
    if body.lower().endswith(".end"):
        body = body[:-4].rstrip()
    return f"{body}\n\n.control\n{commands.rstrip()}\n.endc\n.end\n"


class _Exited(Exception):
    pass


def select_ready(stream):
    with selectors.DefaultSelector() as selector:
        selector.register(stream, selectors.EVENT_READ)
        return bool(selector.select(timeout=0))


class Session:
    """One ngspice -p process that holds one cell's circuit and takes blocks of commands.

    The process is started at the first block that misses the cache, so a cell whose blocks
    are all cached starts none.
    """

    def __init__(self, kit_name, circuit, name):
        self.kit = kits.get(kit_name)
        self.circuit = circuit
        self.name = name
        self.process = None
        self.folder = None
        self._key = None
        self._count = 0
        self._stdout = b""
        self.stats = {"sessions": 0, "restarts": 0, "blocks": 0, "cached_blocks": 0, "points": 0,
                      "load_seconds": 0.0, "load_cpu_seconds": 0.0, "cpu_seconds": 0.0, "peak_kb": 0}

    @property
    def key(self):
        if self._key is None:
            self._key = circuit_digest(self.circuit, self.kit.name)
        return self._key

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def run(self, block, use_cache=True):
        """Gives the values of one block, from the cache or from this cell's ngspice session."""
        key = block_key(self.key, block)
        cached = BUILD / "cache" / key[:2] / f"{key}.json"
        if use_cache and cached.is_file():
            values = json.loads(cached.read_text())
            if not _missing(values, block.expect):
                self.stats["cached_blocks"] += 1
                return values

        for attempt in (1, 2):
            if self.process is None:
                self._start()
            try:
                stdout, stderr = self._send(block.commands)
            except _Exited as exited:
                self._kill()
                if attempt == 1:
                    self.stats["restarts"] += 1
                    print(f"  {self.name}: ngspice session exited during {block.label}; restarting it once",
                          flush=True)
                    continue
                keep = _keep(self.kit, key, {"deck.sp": standalone(self.circuit, block.commands),
                                             "deck.out": str(exited)})
                raise SpiceError(f"{self.name}: the ngspice session exited twice during {block.label} "
                                 f"(deck and log in {keep})") from None
            break

        self.stats["blocks"] += 1
        self.stats["points"] += block.points
        self._note_peak()
        values, problems = check_block(stdout, stderr, block)
        if problems:
            keep = _keep(self.kit, key, {"deck.sp": standalone(self.circuit, block.commands),
                                         "deck.out": f"{stdout}\n--- stderr ---\n{stderr}"})
            shown = "\n  ".join(problems[:10])
            raise SpiceError(f"{self.name}: {block.label} on {self.kit.name} failed "
                             f"(deck and log in {keep}):\n  {shown}", values, problems)
        store(cached, values)
        return values

    def _start(self):
        """Starts ngspice in the worker's run folder and sources the circuit once."""
        self.folder = run_folder(self.kit)
        prepare_folder(self.folder, self.kit)
        (self.folder / "circuit.sp").write_text(self.circuit)
        started = time.monotonic()
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p"], cwd=self.folder, env=kit_env(self.kit, self.folder),
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
            )
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
        self._stdout = b""
        self.stats["sessions"] += 1
        try:
            stdout, stderr = self._send("set num_threads=1\nsource circuit.sp")
        except _Exited as exited:
            self._kill()
            keep = _keep(self.kit, self.key, {"circuit.sp": self.circuit, "deck.out": str(exited)})
            raise SpiceError(f"{self.name}: ngspice exited while loading the circuit (kept in {keep})") from None
        _values, problems = check_block(stdout, stderr, Block(""))
        if problems:
            self.close()
            keep = _keep(self.kit, self.key, {"circuit.sp": self.circuit,
                                              "deck.out": f"{stdout}\n--- stderr ---\n{stderr}"})
            shown = "\n  ".join(problems[:10])
            raise SpiceError(f"{self.name}: ngspice could not load the circuit (kept in {keep}):\n  {shown}")
        self.stats["load_seconds"] += time.monotonic() - started
        self.stats["load_cpu_seconds"] += self._usage(self.process.pid)[0]

    def _send(self, commands):
        """Sends commands and an echo sentinel; reads both streams up to the sentinel.

        stdin is written as the pipes allow, because a large block fills the stdin pipe while
        ngspice fills its stdout pipe, and a blocking write would stall both.
        """
        self._count += 1
        sentinel = f"@@numthreshwave-{os.getpid()}-{self._count}@@"
        process = self.process
        data = memoryview(f"{commands.rstrip()}\necho {sentinel}\n".encode())
        mark = re.compile(rb"(?:^|\n)" + re.escape(sentinel.encode()) + rb"\r?\n")
        out, err = bytearray(self._stdout), bytearray()
        selector = selectors.DefaultSelector()
        os.set_blocking(process.stdin.fileno(), False)
        selector.register(process.stdin, selectors.EVENT_WRITE)
        selector.register(process.stdout, selectors.EVENT_READ, out)
        selector.register(process.stderr, selectors.EVENT_READ, err)
        found, scanned = None, 0
        try:
            # write and read until the sentinel stands on a line of its own
            while found is None and process.stdout in selector.get_map():
                for key, _events in selector.select():
                    if key.fileobj is process.stdin:
                        try:
                            data = data[os.write(process.stdin.fileno(), data):]
                        except BrokenPipeError:
                            data = data[:0]
                        if not data:
                            selector.unregister(process.stdin)
                        continue
                    chunk = os.read(key.fileobj.fileno(), 1 << 16)
                    if not chunk:
                        selector.unregister(key.fileobj)
                        continue
                    key.data.extend(chunk)
                found = mark.search(out, max(0, scanned - len(sentinel) - 2))
                scanned = len(out)
            if found is None:
                raise _Exited(f"{bytes(out).decode(errors='replace')}\n--- stderr ---\n"
                              f"{bytes(err).decode(errors='replace')}")

            # take what stderr holds already: ngspice wrote it before the sentinel
            while process.stderr in selector.get_map() and select_ready(process.stderr):
                chunk = os.read(process.stderr.fileno(), 1 << 16)
                if not chunk:
                    break
                err.extend(chunk)
        finally:
            selector.close()
        self._stdout = bytes(out[found.end():])
        return bytes(out[:found.start()]).decode(errors="replace"), bytes(err).decode(errors="replace")

    def _usage(self, pid):
        """Reads a process's CPU time and peak memory from /proc; an exited process that is not reaped yet keeps its CPU time."""
        try:
            fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
            cpu = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
            peak = 0
            for line in Path(f"/proc/{pid}/status").read_text().splitlines():
                if line.startswith("VmHWM:"):
                    peak = int(line.split()[1])
            return cpu, peak
        except (OSError, IndexError, ValueError):
            return 0.0, 0

    def _kill(self):
        """Ends a session that stopped answering; its stdout is closed, so ngspice has exited or soon will."""
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
        self._reap()

    def _note_peak(self):
        if self.process is not None:
            self.stats["peak_kb"] = max(self.stats["peak_kb"], self._usage(self.process.pid)[1])

    def _reap(self):
        """Waits for the process to end, adds its CPU time, and then reaps it."""
        process, self.process = self.process, None
        if process is None:
            return
        if process.poll() is None:
            os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
        self.stats["cpu_seconds"] += self._usage(process.pid)[0]
        process.wait()
        for stream in (process.stdin, process.stdout, process.stderr):
            try:
                stream.close()
            except OSError:
                pass

    def close(self):
        if self.process is None:
            return
        self._note_peak()
        try:
            self.process.stdin.write(b"set noaskquit\nquit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        except OSError:
            pass
        self._reap()


def merge_stats(total, part):
    """Adds counts and times; keeps the largest of the peaks."""
    for name, value in part.items():
        if name.endswith("peak_kb"):
            total[name] = max(total.get(name, 0), value)
        else:
            total[name] = total.get(name, 0) + value
    return total


class Pool:
    """A process pool whose workers each own one run folder per kit."""

    def __init__(self, jobs=None):
        self.jobs = jobs or os.cpu_count() or 1
        self._executor = None

    def __enter__(self):
        if self.jobs > 1:
            counter = multiprocessing.Value("i", 0)
            self._executor = ProcessPoolExecutor(self.jobs, initializer=_init_worker, initargs=(counter,))
        return self

    def __exit__(self, kind, *exc):
        if self._executor:
            self._executor.shutdown(cancel_futures=kind is not None)

    def submit_call(self, function, *args):
        """Runs any function of this package in a worker, so that it uses that worker's run folder."""
        if self._executor is None:
            future = Future()
            try:
                future.set_result(function(*args))
            except Exception as error:
                future.set_exception(error)
            return future
        return self._executor.submit(function, *args)
