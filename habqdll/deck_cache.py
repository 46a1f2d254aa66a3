"""Content-keyed cache of ngspice runs, shared by the processes of one tree.

A run is cached only inside ``enabled()``, for the callers that know every file their decks read.
"""

import contextlib
import contextvars
import errno
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import uuid
from pathlib import Path

FORMAT = 1
MANIFEST = "manifest.json"
RUN_TOKEN = "<run folder>"
POLL_SECONDS = 0.5
STAMP_SECONDS = 2.0

# models and control commands that read files this cache cannot follow
UNFOLLOWED = re.compile(r"(?i)\b(?:d_cosim|filesource|sim_args|sourcepath|inputdir)\b|\bfile\s*=")
UNFOLLOWED_COMMANDS = {"load", "source", "codemodel", "osdi", "pre_osdi", "shell", "cd", "edit", "inventory"}
INCLUDE = re.compile(r"(?i)^\s*\.(?:inc|include|lib)\s+(.*)$")
OUTPUT = re.compile(r"(?i)^\s*(?:wrdata|write|wrs2p|wrnodev)\s+(\S+)")
REDIRECT = re.compile(r">\s*(\S+)")

_scope = contextvars.ContextVar("deck_cache", default=None)
_busy_lock = threading.Lock()
_busy = {}
_shared = set()
_hashes = {}
_hashes_lock = threading.Lock()
_simulator = []


class CacheError(RuntimeError):
    pass


class Tally:
    def __init__(self, root):
        self.root = Path(root)
        self.runs = 0
        self.hits = 0
        self.unkeyed = []
        self._lock = threading.Lock()

    def count(self, hit):
        with self._lock:
            self.runs += 1
            self.hits += int(hit)

    def skip(self, name, reason):
        with self._lock:
            self.runs += 1
            self.unkeyed.append(f"{name}: {reason}")


@contextlib.contextmanager
def enabled(root):
    """Cache the runs of this context (and of the threads that copy it) under root."""
    tally = Tally(root)
    token = _scope.set(tally)
    try:
        yield tally
    finally:
        _scope.reset(token)


@contextlib.contextmanager
def disabled():
    token = _scope.set(None)
    try:
        yield
    finally:
        _scope.reset(token)


def active():
    return _scope.get()


# run folders in use in this process

@contextlib.contextmanager
def occupying(folder):
    """Mark folder as running a deck; a run that shared its folder with another is flagged in _shared."""
    folder = str(Path(folder).resolve())
    mark = object()
    with _busy_lock:
        others = _busy.setdefault(folder, set())
        if others:
            _shared.update(others)
            _shared.add(mark)
        others.add(mark)
    try:
        yield lambda: mark in _shared
    finally:
        with _busy_lock:
            _busy[folder].discard(mark)
            _shared.discard(mark)
            if not _busy[folder]:
                del _busy[folder]


# key

def file_hash(path):
    """sha256 of a file, kept for this process while its size and time stamps stay."""
    path = Path(path)
    status = path.stat()
    stamp = (str(path), status.st_size, status.st_mtime_ns, status.st_ctime_ns, status.st_ino)
    with _hashes_lock:
        known = _hashes.get(stamp)
    if known:
        return known
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    value = digest.hexdigest()
    # a file changed within the file system's time stamp resolution can keep its stamp, so only a file
    # left alone for a while is remembered
    if time.time() - status.st_mtime_ns * 1e-9 > STAMP_SECONDS:
        with _hashes_lock:
            _hashes[stamp] = value
    return value


def simulator():
    """ngspice -v and the binary's hash, once a process."""
    with _hashes_lock:
        if _simulator:
            return _simulator[0]
    binary = shutil.which("ngspice")
    if binary is None:
        raise CacheError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    version = result.stdout + result.stderr
    if result.returncode != 0 or "ngspice" not in version:
        raise CacheError(f"ngspice -v gave exit {result.returncode}: {version[-200:]}")
    value = {"version": version, "binary": file_hash(Path(binary).resolve())}
    with _hashes_lock:
        _simulator[:] = [value]
    return value


class Unkeyed(Exception):
    """A deck that reads something the key cannot hold."""


def joined(text):
    """Deck lines with their + continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def words(line):
    return [word.strip("\"'(),=") for word in line.split()]


def resolve(word, folder, including):
    """Every file that a relative path may name: ngspice 45 takes the working folder, then the
    including file's folder."""
    if "$" in word or "{" in word or "~" in word:
        raise Unkeyed(f"include path {word} is not a plain path")
    path = Path(word)
    if path.is_absolute():
        candidates = [path]
    else:
        candidates = [Path(folder) / path, Path(including).parent / path]
    found = []
    for candidate in candidates:
        if candidate.is_file() and candidate.resolve() not in [item.resolve() for item in found]:
            found.append(candidate)
    if not found:
        raise Unkeyed(f"include {word} names no file")
    return found


def described(text, folder, source, seen, depth=0):
    """text as it enters the key: the run folder's path replaced by a token, each included file by
    its own described content, and each other file of the run folder that the text names by its hash."""
    if depth > 20:
        raise Unkeyed(f"includes nest deeper than 20 levels at {source}")
    folder = Path(folder)
    places = sorted({str(folder), str(folder.resolve())}, key=len, reverse=True)
    lines, control = [], False
    for line in joined(text):
        command = line.split()[0].lower() if line.split() else ""
        if command == ".control":
            control = True
        elif command == ".endc":
            control = False
        if UNFOLLOWED.search(line) or (control and command in UNFOLLOWED_COMMANDS):
            raise Unkeyed(f"{Path(source).name} reads files the cache cannot follow: {line.strip()[:80]}")
        include = INCLUDE.match(line)
        if include:
            arguments = words(include.group(1))
            if command == ".lib" and len(arguments) < 2:
                # a section header inside a library file
                lines.append(line)
                continue
            parts = []
            for path in resolve(arguments[0], folder, source):
                real = path.resolve()
                if real in seen:
                    raise Unkeyed(f"{path} includes itself")
                # signoff's netlist names its bench in a comment, so comments of an included file are left out
                included = "\n".join(row for row in path.read_text(errors="surrogateescape").split("\n")
                                     if not row.startswith("*"))
                body = described(included, folder, real, seen | {real}, depth + 1)
                parts.append(hashlib.sha256(body.encode(errors="surrogateescape")).hexdigest())
            lines.append(f".include <{' '.join(parts)}> {' '.join(arguments[1:])}")
            continue
        targets = []
        if control:
            targets = [match.group(1) for match in (OUTPUT.match(line), REDIRECT.search(line)) if match]
        for target in targets:
            if "/" in target:
                raise Unkeyed(f"{Path(source).name} writes outside its run folder: {target}")
        named = []
        for word in words(line):
            if word and word not in targets and (folder / word).is_file():
                named.append(f"{word.replace(str(folder), RUN_TOKEN)}={file_hash(folder / word)}")
        for place in places:
            line = line.replace(place, RUN_TOKEN)
        lines.append(line + (f"  <{' '.join(named)}>" if named else ""))
    return "\n".join(lines)


def startup_files(deck, folder):
    """The .spiceinit files that ngspice may read for this run, with the OSDI files they load."""
    entries = {}
    for place in (Path(deck).parent, Path(folder)):
        path = place / ".spiceinit"
        if not path.is_file() or str(path.resolve()) in entries:
            continue
        text = path.read_text()
        loaded = []
        for line in text.split("\n"):
            parts = line.split()
            if not parts or parts[0].startswith("*"):
                continue
            if parts[0] in ("set", "unset"):
                continue
            if parts[0] == "osdi" and len(parts) == 2:
                loaded.append(file_hash(parts[1].strip("\"'")))
                continue
            raise Unkeyed(f"{path} holds a line the cache cannot follow: {line.strip()[:80]}")
        entries[str(path.resolve())] = {"text": text, "osdi": loaded}
    return list(entries.values())


def key(deck, folder, name):
    """The cache key of a run of deck in folder under name."""
    deck, folder = Path(deck), Path(folder)
    real = deck.resolve()
    environment = {name: value for name, value in sorted(os.environ.items())
                   if (name.startswith(("SPICE_", "NGSPICE")) and name != "SPICE_USERINIT_DIR")}
    content = {"format": FORMAT, "name": name,
               "deck": described(deck.read_text(errors="surrogateescape"), folder, real, {real}),
               "startup": startup_files(deck, folder), "environment": environment, "simulator": simulator()}
    return hashlib.sha256(json.dumps(content, sort_keys=True).encode(errors="surrogateescape")).hexdigest()[:40]


# store

def snapshot(folder):
    state = {}
    with os.scandir(folder) as entries:
        for entry in entries:
            if entry.is_file(follow_symlinks=False):
                status = entry.stat(follow_symlinks=False)
                state[entry.name] = (status.st_mtime_ns, status.st_size, status.st_ino)
    return state


def changed(before, after):
    return sorted(name for name, stamp in after.items() if before.get(name) != stamp)


def read_entry(entry):
    """The manifest of a published entry, with every file checked against its hash."""
    path = entry / MANIFEST
    try:
        manifest = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CacheError(f"{entry.name}: no readable manifest ({error})") from None
    if not isinstance(manifest, dict) or manifest.get("format") != FORMAT or not isinstance(manifest.get("files"), dict) \
            or not isinstance(manifest.get("measures"), dict):
        raise CacheError(f"{entry.name}: garbled manifest")
    for file, digest in manifest["files"].items():
        stored = entry / "files" / file
        if Path(file).name != file or not stored.is_file() or file_hash(stored) != digest:
            raise CacheError(f"{entry.name}: file {file} is missing or changed")
    return manifest


def publish(entry, folder, files, measures, name):
    temporary = entry.parent / f".{entry.name}.{os.getpid()}.{uuid.uuid4().hex}"
    (temporary / "files").mkdir(parents=True)
    try:
        digests = {}
        for file in files:
            shutil.copyfile(folder / file, temporary / "files" / file)
            digests[file] = file_hash(temporary / "files" / file)
        manifest = {"format": FORMAT, "name": name, "files": digests, "measures": measures}
        (temporary / MANIFEST).write_text(json.dumps(manifest, indent=1, sort_keys=True))
        os.rename(temporary, entry)
    except OSError as error:
        shutil.rmtree(temporary, ignore_errors=True)
        # another process published the same key first
        if error.errno not in (errno.EEXIST, errno.ENOTEMPTY):
            raise


def take(entry, folder, manifest):
    """Copy an entry's files into folder and return its measures."""
    for file in manifest["files"]:
        partial = folder / f".{file}.{uuid.uuid4().hex}"
        shutil.copyfile(entry / "files" / file, partial)
        os.replace(partial, folder / file)
    return {name: float(value) for name, value in manifest["measures"].items()}


def set_aside(entry, reason):
    """Move a garbled entry out of the way so that the run is made again."""
    print(f"deck cache: {reason}; the deck runs again", file=sys.stderr)
    try:
        os.rename(entry, entry.parent / f".garbled.{entry.name}.{uuid.uuid4().hex}")
    except FileNotFoundError:
        pass


# lock

def holder(lock):
    """(pid, text) of a lock file, pid None when it names no process yet."""
    try:
        text = lock.read_text()
    except FileNotFoundError:
        return None, None
    parts = text.split()
    return (int(parts[0]) if parts and parts[0].isdigit() else None), text


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def acquire(lock):
    """The lock's token once this call has created it, else None."""
    token = f"{os.getpid()} {uuid.uuid4().hex}\n"
    try:
        handle = os.open(lock, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o644)
    except FileExistsError:
        return None
    with os.fdopen(handle, "w") as stream:
        stream.write(token)
    return token


def release(lock, token):
    if holder(lock)[1] == token:
        lock.unlink(missing_ok=True)


def clear_dead(lock, grace=10.0):
    """Remove a lock whose process has died, or that stayed empty past grace seconds. The check and
    the removal go under a second lock, so that a waiter never removes a lock that another waiter
    has just taken over."""
    pid, text = holder(lock)
    if text is None:
        return
    if pid is not None and alive(pid):
        return
    if pid is None:
        try:
            if time.time() - lock.stat().st_mtime < grace:
                return
        except FileNotFoundError:
            return
    with open(lock.with_name(lock.name + ".takeover"), "a") as guard:
        fcntl.flock(guard, fcntl.LOCK_EX)
        try:
            if holder(lock)[1] == text:
                lock.unlink(missing_ok=True)
        finally:
            fcntl.flock(guard, fcntl.LOCK_UN)


# run

def run(deck, folder, name, minutes, simulate):
    """simulate() -> (measures, cpu) through the cache of the active context, or directly without one."""
    tally = active()
    folder = Path(folder)
    with occupying(folder) as shared:
        if tally is None:
            return simulate()
        try:
            digest = key(deck, folder, name)
        except (Unkeyed, OSError) as reason:
            tally.skip(name, reason)
            if os.environ.get("HABQDLL_TRACE"):
                print(f"deck cache: {folder.name}/{name} not cached: {reason}", file=sys.stderr)
            return simulate()
        root = tally.root
        root.mkdir(parents=True, exist_ok=True)
        entry, lock = root / digest, root / f"{digest}.lock"
        deadline = time.monotonic() + minutes * 60
        while True:
            if entry.exists():
                try:
                    manifest = read_entry(entry)
                except CacheError as error:
                    set_aside(entry, str(error))
                    continue
                measures = take(entry, folder, manifest)
                tally.count(hit=True)
                if os.environ.get("HABQDLL_TRACE"):
                    print(f"deck cache: {folder.name}/{name} from {digest}", file=sys.stderr)
                return measures, 0.0
            token = acquire(lock)
            if token is not None:
                # the holder before this one may have published between the check and the lock
                if not entry.exists():
                    break
                release(lock, token)
                continue
            clear_dead(lock)
            if time.monotonic() > deadline:
                raise CacheError(f"{name}: waited {minutes} minutes for the same deck in another run")
            time.sleep(POLL_SECONDS)
        try:
            before = snapshot(folder)
            measures, cpu = simulate()
            files = changed(before, snapshot(folder))
            if not shared():
                publish(entry, folder, files, measures, name)
            tally.count(hit=False)
            return measures, cpu
        finally:
            release(lock, token)
