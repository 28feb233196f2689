import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FORMAT = "simcache 1"
INCLUDE = re.compile(r"^\.inc(?:lude)?\s+(\S+)$", re.IGNORECASE)
LIBRARY = re.compile(r"^\.lib\s+(\S+)\s+\S+$", re.IGNORECASE)
TOKEN = re.compile(r"[^\s\"'\[\](){},=]+")
SKIPPED = (".spiceinit",)

_file_digests = {}
_version = []


class CacheError(RuntimeError):
    pass


def folder_of_cache():
    """The cache folder, or None where BAMSPREAD_SIMCACHE is off.

    It lies in build/, which signoff copies with the project for each planted fault, so a
    fault's rerun simulates again only the decks whose inputs the fault changed.
    """
    setting = os.environ.get("BAMSPREAD_SIMCACHE", "")
    if setting.lower() == "off":
        return None
    return Path(setting) if setting else ROOT / "build" / "simcache"


# KEY

def file_digest(path):
    path = Path(path)
    status = path.stat()
    stamp = (str(path.resolve()), status.st_size, status.st_mtime_ns)
    if stamp not in _file_digests:
        _file_digests[stamp] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_digests[stamp]


def ngspice_version():
    if not _version:
        try:
            ran = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        except OSError as error:
            raise CacheError("ngspice not found") from error
        _version.append(ran.stdout.strip())
    return _version[0]


def logical_lines(text):
    """Lines with continuations joined, and blank and comment lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def expand(text, base, folder, depth=0):
    """The logical lines of a deck with every include read in its place.

    Tokens of the deck itself and of files in the run folder that name a file (a compiled
    model, a stimulus) are followed by that file's digest.
    """
    if depth > 20:
        raise CacheError("includes nested more than 20 deep")
    lines = []
    local = Path(base).resolve() == Path(folder).resolve()
    for line in logical_lines(text):
        match = INCLUDE.match(line)
        if match:
            path = Path(match.group(1).strip("\"'"))
            if not path.is_absolute():
                path = Path(base) / path
            if path.is_file():
                lines += expand(path.read_text(errors="replace"), path.parent, folder, depth + 1)
                continue

        # A library section is read by ngspice, not here, so the whole file's digest stands in.
        match = LIBRARY.match(line)
        if match:
            path = Path(match.group(1).strip("\"'"))
            if not path.is_absolute():
                path = Path(base) / path
            if path.is_file():
                line += " @" + file_digest(path)
        if local:
            digests = [file_digest(Path(folder) / token) for token in TOKEN.findall(line)
                       if not token.startswith(".") and (Path(folder) / token).is_file()]
            if digests:
                line += " @" + " @".join(digests)
        lines.append(line)
    return lines


def subckt_of(words):
    """The subcircuit name of an instance line's words."""
    names = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    return names[-1].lower() if names else None


def pruned(lines):
    """The lines of the top level and of every subcircuit the top level reaches.

    Where an instance names no subcircuit of the deck, or a name is defined twice, every line
    stays.
    """
    top, bodies, order, current = [], {}, [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None and len(words) > 1:
            current = words[1].lower()
            if current in bodies:
                return lines
            order.append(current)
            bodies[current] = [line]
        elif keyword == ".ends" and current is not None:
            bodies[current].append(line)
            current = None
        elif current is not None:
            bodies[current].append(line)
        else:
            top.append(line)
    if current is not None:
        return lines

    def called(body):
        return [subckt_of(line.split()) for line in body if line[0] in "xX"]

    reached, waiting = set(), called(top)
    while waiting:
        name = waiting.pop()
        if name not in bodies:
            return lines
        if name not in reached:
            reached.add(name)
            waiting += called(bodies[name][1:-1])
    kept = list(top)
    for name in order:
        if name in reached:
            kept += bodies[name]
    return kept


def key(text, folder, spiceinit):
    """The digest of everything a batch run reads: deck, includes, init file and simulator."""
    folder = Path(folder).resolve()
    digest = hashlib.sha256()
    for part in (FORMAT, ngspice_version(), spiceinit):
        digest.update(part.encode() + b"\0")
    for line in logical_lines(spiceinit):
        words = line.split()
        if words[0].lower() == "osdi" and len(words) == 2:
            digest.update(file_digest(words[1]).encode())
    for line in pruned(expand(text, folder, folder)):
        line = line.replace(str(folder), "<run>").replace(str(ROOT), "<root>")
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


# ENTRIES

def snapshot(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size)
            for path in Path(folder).iterdir() if path.is_file()}


def outputs(before, after, name):
    inputs = {f"{name}.sp", f"{name}.log", *SKIPPED}
    return sorted(file for file, stamp in after.items()
                  if file not in inputs and before.get(file) != stamp)


def load(cache, digest, folder):
    """Copies a stored run into folder; returns its log, or None where there is none."""
    if cache is None:
        return None
    entry = Path(cache) / digest[:2] / digest
    try:
        files = (entry / "files").read_text().split()
        log = (entry / "log").read_text()
    except OSError:
        return None
    for file in files:
        shutil.copyfile(entry / "out" / file, Path(folder) / file)
    return log


def store(cache, digest, folder, files, log):
    """Stores a run's new files and log, whole or not at all."""
    if cache is None:
        return
    entry = Path(cache) / digest[:2] / digest
    if entry.exists():
        return
    entry.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(dir=entry.parent))
    (staging / "out").mkdir()
    for file in files:
        shutil.copyfile(Path(folder) / file, staging / "out" / file)
    (staging / "log").write_text(log)
    (staging / "files").write_text("\n".join(files) + "\n")
    try:
        staging.rename(entry)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
