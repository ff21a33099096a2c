# ngspice runner

import hashlib
import json
import multiprocessing
import os
import re
import shutil
import subprocess
from concurrent.futures import Future, ProcessPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import kits

BUILD = Path(os.environ.get("NUMTHRESHWAVE_BUILD", "build"))

_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
_INCLUDE = re.compile(r"^\s*\.(?:lib\s+['\"]?([^'\"\s]+)['\"]?\s+\S+|(?:include|inc)\s+['\"]?([^'\"\s]+)['\"]?)", re.IGNORECASE)
_OSDI = re.compile(r"^\s*osdi\s+['\"]?([^'\"\s]+)['\"]?", re.IGNORECASE)
_SOURCEPATH = re.compile(r"sourcepath\s*=\s*\(([^)]*)\)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass
class Deck:
    """One ngspice run: its text, its kit and the names that it must print."""
    text: str
    kit: str
    expect: list = field(default_factory=list)
    label: str = "deck"


def kit_env(kit):
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kits.pdk_root())
    env["PDK"] = kit.name
    env["OMP_NUM_THREADS"] = "1"
    return env


def _expand(text, env):
    """Replaces $VAR and ${VAR} by their values."""
    return re.sub(r"\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?", lambda m: env.get(m.group(1), m.group(0)), text)


def spiceinit_text(kit):
    if kit.spiceinit is None:
        return None
    return kit.path(kit.spiceinit).read_text()


def source_paths(kit):
    """Lists the folders that the kit's .spiceinit adds to ngspice's sourcepath."""
    text = spiceinit_text(kit)
    if text is None:
        return []
    env = kit_env(kit)
    folders = []
    for match in _SOURCEPATH.finditer(text):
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


@lru_cache(maxsize=None)
def ngspice_version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SpiceError("ngspice --version failed; is ngspice installed?")
    return result.stdout.strip()


def cache_key(deck):
    """Hashes the deck, every file it includes, the .spiceinit, its OSDI files, PDK, PDK_ROOT and ngspice's version."""
    kit = kits.get(deck.kit)
    env = kit_env(kit)
    folders = source_paths(kit)
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    for path in included_files(deck.text, Path.cwd(), folders):
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode())
    init = spiceinit_text(kit)
    digest.update((init or "<no spiceinit>").encode())
    if init:
        for match in _OSDI.finditer(init):
            path = Path(_expand(match.group(1), env))
            digest.update(str(path).encode())
            digest.update(file_digest(path).encode() if path.is_file() else b"<missing>")
    digest.update(env["PDK"].encode())
    digest.update(env["PDK_ROOT"].encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def parse_output(text):
    """Reads the 'name = value' lines of an ngspice log."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def check_output(text, deck, returncode):
    problems = []
    if returncode != 0:
        problems.append(f"ngspice exited with {returncode}")
    for line in text.splitlines():
        lower = line.lower()
        if "error" in lower or "failed" in lower:
            problems.append(line.strip())
    values = parse_output(text)
    missing = [name for name in deck.expect if name.lower() not in values]
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        problems.append(f"missing values: {shown}")
    return values, problems


_WORKER = {"index": 0}


def _init_worker(counter):
    with counter.get_lock():
        _WORKER["index"] = counter.value
        counter.value += 1


def run_folder(kit):
    folder = BUILD / "run" / kit.name / str(_WORKER["index"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def prepare_folder(folder, kit):
    """Writes the kit's .spiceinit into the run folder, or removes a stale one."""
    target = folder / ".spiceinit"
    text = spiceinit_text(kit)
    if text is None:
        if target.exists():
            target.unlink()
    else:
        target.write_text(text)


def run(deck, use_cache=True):
    """Runs one deck in this worker's run folder and returns its values, from the cache where possible."""
    kit = kits.get(deck.kit)
    key = cache_key(deck)
    cached = BUILD / "cache" / key[:2] / f"{key}.json"
    if use_cache and cached.is_file():
        values = json.loads(cached.read_text())
        missing = [name for name in deck.expect if name.lower() not in values]
        if not missing:
            return values

    folder = run_folder(kit)
    prepare_folder(folder, kit)
    (folder / "deck.sp").write_text(deck.text)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=kit_env(kit),
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    log = result.stdout + "\n" + result.stderr
    (folder / "deck.out").write_text(log)
    values, problems = check_output(log, deck, result.returncode)
    if problems:
        keep = BUILD / "failed" / kit.name / key[:12]
        keep.mkdir(parents=True, exist_ok=True)
        shutil.copy(folder / "deck.sp", keep / "deck.sp")
        (keep / "deck.out").write_text(log)
        shown = "\n  ".join(problems[:10])
        raise SpiceError(f"{deck.label} on {kit.name} failed (deck and log in {keep}):\n  {shown}")

    cached.parent.mkdir(parents=True, exist_ok=True)
    cached.write_text(json.dumps(values))
    return values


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

    def __exit__(self, *exc):
        if self._executor:
            self._executor.shutdown()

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

    def submit(self, deck):
        return self.submit_call(run, deck)
