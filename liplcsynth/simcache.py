"""Runs of identical decks within one sign-off run, simulated once.

Several runs of a sign-off simulate the same deck on the same netlists: every
mismatch sample of the detector-pump bench characterises the oscillator at its
corner without mismatch, the model bench measures the same blocks for each
reference frequency, and the loop and power benches find the same lock point.
ngspice is deterministic, so such a deck is run once and the files it wrote are
copied into each later run's folder.

A deck is the same when its text and every file that it names (followed through
includes) are the same, with the run folder's path replaced in each. Full-line comments of the
files it includes are left out, since ngspice ignores them. Files under the kit's
root are installed and not edited, so their path, size and time stand for their
content. The store lives in the sign-off run's own folder (build/signoff/NAME/
simcache), which signoff empties at the start of every run, so nothing carries from
one sign-off run to the next. Outside a sign-off run nothing is stored.
A lock on each deck's entry makes runs that reach the same deck at once wait for
the first, rather than simulate it twice.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

# the files named by a deck: any token that is an existing file
_TOKEN = re.compile(r"[^\s'\"=(),]+")
# files read for their names as well as their content
_TEXT_SUFFIXES = {".sp", ".spice", ".cir", ".inc", ".lib", ".net", ".mod"}
_TEXT_LIMIT = 20 << 20
_INSTALLED = tuple(str(Path(p).resolve()) for p in
                   {os.environ.get("PDK_ROOT", "/opt/pdk"), "/opt/pdk", "/usr", "/opt/eda"} if p)
MANIFEST = "manifest.json"


class CacheError(RuntimeError):
    pass


def store_root(environ=None):
    """The sign-off run's store: LIPLCSYNTH_SIMCACHE if set ("off" for none), else the folder beside spec/ of
    SIGNOFF_DIR, else None."""
    environ = os.environ if environ is None else environ
    chosen = environ.get("LIPLCSYNTH_SIMCACHE")
    if chosen:
        return None if chosen == "off" else Path(chosen)
    run = environ.get("SIGNOFF_DIR")
    if not run:
        return None
    for parent in Path(run).resolve().parents:
        if parent.name == "spec":
            return parent.parent / "simcache"
    return None


def _installed(path):
    return str(path).startswith(_INSTALLED)


def _file_digest(path, folder, seen, memo):
    """Digest of one named file: its content (comment lines left out) and the files it names."""
    path = path.resolve()
    if path in seen:
        return b"cycle"
    stat = path.stat()
    identity = (str(path), stat.st_size, stat.st_mtime_ns, str(folder))
    if identity in memo:
        return memo[identity]
    digest = hashlib.sha256()
    if _installed(path):
        digest.update(repr(identity[:3]).encode())
    else:
        data = path.read_bytes()
        if path.suffix.lower() in _TEXT_SUFFIXES and len(data) <= _TEXT_LIMIT:
            text = data.decode(errors="replace")
            kept = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
            digest.update(kept.replace(str(folder), "@DIR@").encode())
            digest.update(_named(kept, path.parent, folder, (*seen, path), memo))
        else:
            digest.update(data)
    memo[identity] = digest.digest()
    return memo[identity]


def _named(text, base, folder, seen, memo):
    """Digest of every existing file that a text names, relative to base or to the run's folder."""
    digest = hashlib.sha256()
    for token in dict.fromkeys(_TOKEN.findall(text)):
        if "/" not in token and "." not in token:
            continue
        for root in (base, folder):
            candidate = Path(token) if token.startswith("/") else Path(root) / token
            try:
                is_file = candidate.is_file()
            except OSError:
                is_file = False
            if is_file:
                digest.update(token.replace(str(folder), "@DIR@").encode())
                digest.update(_file_digest(candidate, folder, seen, memo))
                break
    return digest.digest()


def deck_key(deck, folder, context=b"", memo=None):
    """The key of a deck run in folder: its text with folder's path replaced, the files it names, and context."""
    folder = Path(folder).resolve()
    memo = {} if memo is None else memo
    digest = hashlib.sha256(context)
    digest.update(deck.replace(str(folder), "@DIR@").encode())
    digest.update(_named(deck, folder, folder, (), memo))
    return digest.hexdigest()


def snapshot(folder):
    """Size and time of each file in folder."""
    return {p.name: (p.stat().st_size, p.stat().st_mtime_ns) for p in Path(folder).iterdir() if p.is_file()}


def written(folder, before, skip):
    """Files in folder that are new or changed since before, less those in skip."""
    after = snapshot(folder)
    return sorted(name for name, state in after.items() if before.get(name) != state and name not in skip)


def fetch(entry, folder):
    """Copy a stored run's files into folder and return its log, or None if the entry is missing or
    does not match its manifest (it is then simulated again)."""
    manifest = entry / MANIFEST
    if not manifest.is_file():
        return None
    try:
        listed = json.loads(manifest.read_text())
        files, log = listed["files"], listed["log"]
    except (ValueError, KeyError, TypeError):
        return None
    for name, digest in files.items():
        stored = entry / "files" / name
        if not stored.is_file() or hashlib.sha256(stored.read_bytes()).hexdigest() != digest:
            return None
    for name in files:
        shutil.copyfile(entry / "files" / name, Path(folder) / name)
    return log


def keep(entry, folder, names, log):
    """Store the named files of folder and the log as entry, replacing any earlier one."""
    staging = entry.with_name(entry.name + ".new")
    shutil.rmtree(staging, ignore_errors=True)
    (staging / "files").mkdir(parents=True)
    files = {}
    for name in names:
        shutil.copyfile(Path(folder) / name, staging / "files" / name)
        files[name] = hashlib.sha256((staging / "files" / name).read_bytes()).hexdigest()
    (staging / MANIFEST).write_text(json.dumps({"files": files, "log": log}))
    shutil.rmtree(entry, ignore_errors=True)
    staging.rename(entry)


class Lock:
    """An exclusive lock on a deck's entry, held while it is looked up, simulated and stored."""

    def __init__(self, root, key):
        root.mkdir(parents=True, exist_ok=True)
        self.path = root / f"{key}.lock"

    def __enter__(self):
        self.handle = self.path.open("w")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        return False
