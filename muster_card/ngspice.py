"""Batch ngspice runs in their own folders, cached by the hash of everything they read."""

import hashlib
import multiprocessing
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import kits, raw

BUILD = Path("build")

_ERROR_LINE = re.compile(
    r"\berror\b|\bfatal\b|aborted|timestep too small|unable to open|can't find|cannot open|"
    r"no such (file|parameter|vector|command|device)|undefined parameter|is not a valid|unknown (model|subckt|parameter)|"
    r"unrecognized parameter",
    re.I)
_INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\S+)(?:[ \t]+(\S+))?", re.I | re.M)
_OSDI = re.compile(r"^[ \t]*osdi[ \t]+(\S+)", re.I | re.M)


class NgspiceError(RuntimeError):
    pass


@dataclass
class Result:
    key: str
    raw_path: Path
    plots: list
    log: str
    cached: bool

    def plot(self, name):
        return raw.plot_named(self.plots, name)


@lru_cache(maxsize=1)
def version_line():
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    for line in text.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise NgspiceError(f"ngspice -v printed no version line: {text!r}")


def expand_variables(text, environment, where):
    def value(match):
        name = match[1] or match[2]
        if not environment.get(name):
            raise NgspiceError(f"{where} names ${name} in {text}, but {name} is not set")
        return environment[name]

    return re.sub(r"\$(\w+)|\$\{(\w+)\}", value, text)


def opened_files(deck, spiceinit, environment, folder=None):
    """Every file that ngspice opens for the deck: includes and libraries, nested, and OSDI binaries.

    A .lib with a section is followed into every file that the library names, not only the
    section's, so the key is wider than the run needs and never narrower.
    """
    found = []
    seen = set()

    def visit(text, base):
        for match in _INCLUDE.finditer(text):
            # a .lib line with one word opens a section; it includes nothing
            if match[1].lower() == "lib" and not match[3]:
                continue
            name = expand_variables(match[2].strip("\"'"), environment, f"an include line read from {base}")
            path = Path(name) if os.path.isabs(name) else (base / name)
            if not path.is_file():
                raise NgspiceError(f"deck includes {name}, which is not a file (from {base})")
            path = path.resolve()
            if path in seen:
                continue
            seen.add(path)
            found.append(path)
            visit(path.read_text(errors="replace"), path.parent)

    visit(deck, Path(folder or os.getcwd()))
    for match in _OSDI.finditer(spiceinit):
        name = expand_variables(match[1].strip("\"'"), environment, "the .spiceinit")
        path = Path(name)
        if not path.is_file():
            raise NgspiceError(f".spiceinit loads {name}, which is not a file")
        found.append(path.resolve())
    return found


def cache_key(deck, spiceinit, environment, files):
    digest = hashlib.sha256()
    for part in (deck, spiceinit, version_line(), raw.READER_VERSION,
                 environment.get("PDK_ROOT", ""), environment.get("PDK", "")):
        digest.update(part.encode())
        digest.update(b"\0")
    for path in files:
        digest.update(str(path).encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def error_lines(log):
    return [line for line in log.splitlines() if _ERROR_LINE.search(line)]


def run_deck(deck, name, kit=None, build=None, spiceinit_lines=()):
    """Run one deck in its own folder and return the plots of out.raw.

    kit is a kit name or None for decks that load no kit. Dot analyses reach out.raw through
    ngspice -r. A .control section may write out.raw itself, but must end with quit, because
    ngspice otherwise replaces that file with the -r output at exit.
    """
    build = Path(build or BUILD)
    kit_record = kits.get(kit) if kit else None
    environment = kit_record.environment() if kit_record else {}
    init = "\n".join((kit_record.spiceinit if kit_record else kits.PLAIN_INIT) + tuple(spiceinit_lines)) + "\n"
    files = opened_files(deck, init, {**os.environ, **environment})
    key = cache_key(deck, init, environment, files)

    cache = build / "cache"
    cached_raw = cache / f"{key}.raw"
    cached_log = cache / f"{key}.log"
    if cached_raw.is_file() and cached_log.is_file():
        return Result(key, cached_raw, raw.read(cached_raw), cached_log.read_text(), True)

    folder = build / "runs" / f"{name}-{key[:12]}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(init)

    # HOME and the start-up folder point at the run folder, so no .spiceinit
    # from the user's home reaches the run
    run_environment = {key_: value for key_, value in os.environ.items() if not key_.startswith("SPICE_")}
    run_environment.update(environment)
    run_environment.update({"HOME": str(folder.resolve()), "SPICE_USERINIT_DIR": str(folder.resolve()),
                            "OMP_NUM_THREADS": "1"})
    process = subprocess.run(["ngspice", "-b", "-r", "out.raw", "deck.sp"], cwd=folder, env=run_environment,
                             capture_output=True, text=True, check=False)
    log = process.stdout + process.stderr
    (folder / "run.log").write_text(log)

    def fail(reason):
        tail = "\n".join(log.splitlines()[-15:])
        raise NgspiceError(f"ngspice run {name} {reason}\n  deck: {folder / 'deck.sp'}\n  log tail:\n{tail}")

    if process.returncode != 0:
        fail(f"exited with status {process.returncode}")
    errors = error_lines(log)
    if errors:
        fail(f"logged an error: {errors[0]}")
    raw_path = folder / "out.raw"
    if not raw_path.is_file():
        fail("wrote no raw file")
    try:
        plots = raw.read(raw_path)
    except raw.RawError as error:
        fail(f"wrote a raw file that does not read: {error}")

    cache.mkdir(parents=True, exist_ok=True)
    _place(raw_path, cached_raw)
    _place_text(log, cached_log)
    return Result(key, cached_raw, plots, log, False)


def _place(source, target):
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=".part-")
    os.close(handle)
    shutil.copyfile(source, temporary)
    os.replace(temporary, target)


def _place_text(text, target):
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=".part-")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, target)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def process_pool(count):
    """A pool of count worker processes, which import each task's function by its module path."""
    # spawn: fork can deadlock a process that runs threads, and a forkserver's workers keep the
    # environment of the server's own start, not the one at the pool's
    return ProcessPoolExecutor(max_workers=count, mp_context=multiprocessing.get_context("spawn"))


def run_decks(jobs, count=None):
    """Run (deck, name, kit) jobs side by side, one worker per run folder."""
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(run_deck, *job) for job in jobs]
        return [future.result() for future in futures]
