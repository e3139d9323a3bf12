# ==============================================================================
# runcache.py           One simulation of each deck in a build
# ==============================================================================

# The blocks and loop benches start from the same calibration at a corner. A
# run here is made once: its key is the text that ngspice reads, with every
# include and the definition of every subcircuit that the deck instantiates
# written out, and a later run with the same key takes the outputs of the
# first. The key leaves out comments and the subcircuits that the deck never
# instantiates, since neither changes what ngspice computes, so a fault copy
# that patches a cell reruns exactly the decks that hold it. Files of the kit
# under PDK_ROOT enter by path: the kit is installed once and read only.
#
# A run that failed is never kept. A kept run whose folder is incomplete is an
# error, not a miss.

import errno
import fcntl
import hashlib
import os
import re
import shutil
from contextlib import contextmanager

ENTRY_NOTE = "reused.txt"


class CacheError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# The text that ngspice reads
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, comments, blanks and the title dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines()):
        line = raw.strip()
        if number == 0 or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CacheError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def include_target(line, folder):
    """The file that an .include or .lib line names, with its section, or None."""
    words = line.split()
    if words[0].lower() not in (".include", ".inc", ".lib") or len(words) < 2:
        return None
    name = words[1].strip("'\"")
    section = " ".join(words[2:])
    return os.path.normpath(os.path.join(folder, name)), section


def expand(text, folder, kit_root, seen=()):
    """Lines of a deck with its includes read in, those of the kit by name."""
    out = []
    for line in logical_lines("* title\n" + text):
        target = include_target(line, folder)
        if target is None:
            out.append(line)
            continue
        name, section = target
        if kit_root and name.startswith(kit_root.rstrip("/") + "/"):
            out.append(f".kitfile {name} {section}".rstrip())
            continue
        if name in seen:
            raise CacheError(f"{name} includes itself")
        try:
            with open(name) as handle:
                body = handle.read()
        except OSError as error:
            raise CacheError(f"include not readable: {name}: {error}")
        if section:
            out.append(f".section {section}")
        out += expand(body, os.path.dirname(name), kit_root, seen + (name,))
    return out


QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")


def instance_target(line):
    """Subcircuit name of an X line, or None for any other line: the last
    word before the first parameter, with quoted expressions taken whole."""
    if not line[0] in "xX":
        return None
    words = QUOTED.sub("expression", line).split()[1:]
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            words = words[:index]
            break
    return words[-1].lower() if words else None


def split_subcircuits(lines):
    """Top-level lines, and each subcircuit's lines by name."""
    top, subcircuits, current = [], {}, None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise CacheError(f"nested .subckt: {line}")
            current = line.split()[1].lower()
            if current in subcircuits:
                raise CacheError(f"subcircuit {current} defined twice")
            subcircuits[current] = [line]
        elif word == ".ends":
            if current is None:
                raise CacheError(f".ends without .subckt: {line}")
            subcircuits[current].append(line)
            current = None
        elif current is not None:
            subcircuits[current].append(line)
        else:
            top.append(line)
    if current is not None:
        raise CacheError(f"subcircuit {current} has no .ends")
    return top, subcircuits


def used_text(lines):
    """The top-level lines and, in name order, every subcircuit reached from
    them. A name defined nowhere here is the kit's, read in by path."""
    top, subcircuits = split_subcircuits(lines)
    wanted = [name for name in map(instance_target, top) if name]
    used = set()
    while wanted:
        name = wanted.pop()
        if name in used or name not in subcircuits:
            continue
        used.add(name)
        wanted += [target for target in map(instance_target, subcircuits[name][1:-1]) if target]
    return top + [line for name in sorted(used) for line in subcircuits[name]]


def run_key(text, folder, init_text, program="ngspice", kit_root=None):
    """Hash of all that decides the run's outputs."""
    kit_root = kit_root if kit_root is not None else os.environ.get("PDK_ROOT", "")
    binary = shutil.which(program)
    if binary is None:
        raise CacheError(f"{program} not found")
    stat = os.stat(binary)
    digest = hashlib.sha256()
    for part in [f"{binary} {stat.st_size} {stat.st_mtime_ns}", init_text,
                 *used_text(expand(text, folder, kit_root))]:
        digest.update(part.encode())
        digest.update(b"\n")
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# The store
# ------------------------------------------------------------------------------

class RunCache:
    """Runs kept by key in a folder of the build."""

    def __init__(self, folder):
        self.folder = folder

    @contextmanager
    def held(self, key):
        """The key's lock, so that a second run of the same deck waits for the
        first and takes its outputs."""
        os.makedirs(self.folder, exist_ok=True)
        with open(os.path.join(self.folder, key + ".lock"), "w") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    def entry(self, key):
        return os.path.join(self.folder, key)

    def fetch(self, key, folder, keep):
        """Copies a kept run's outputs into folder. False when none is kept."""
        entry = self.entry(key)
        if not os.path.isdir(entry):
            return False
        note = os.path.join(entry, ENTRY_NOTE)
        if not os.path.isfile(note):
            raise CacheError(f"kept run {entry} lacks {ENTRY_NOTE}")
        with open(note) as handle:
            listed = handle.read().split("\n", 1)[1].split()
        for name in listed:
            source = os.path.join(entry, name)
            if not os.path.isfile(source):
                raise CacheError(f"kept run {entry} lacks {name}")
            if name not in keep:
                shutil.copy2(source, os.path.join(folder, name))
        shutil.copy2(note, os.path.join(folder, ENTRY_NOTE))
        return True

    def store(self, key, folder, keep):
        """Keeps a finished run's outputs, every file of its folder but those
        in keep, which the caller writes itself."""
        names = sorted(name for name in os.listdir(folder)
                       if name not in keep and name != ENTRY_NOTE
                       and os.path.isfile(os.path.join(folder, name)))
        staging = self.entry(key) + f".part{os.getpid()}"
        shutil.rmtree(staging, ignore_errors=True)
        os.makedirs(staging)
        for name in names:
            shutil.copy2(os.path.join(folder, name), os.path.join(staging, name))
        with open(os.path.join(staging, ENTRY_NOTE), "w") as handle:
            handle.write(f"outputs of the run in {folder}, key {key}, reused by every run "
                         f"of the same deck and included text in this build:\n")
            handle.write("\n".join(names) + "\n")
        try:
            os.rename(staging, self.entry(key))
        except OSError as error:
            shutil.rmtree(staging, ignore_errors=True)
            if error.errno not in (errno.EEXIST, errno.ENOTEMPTY):
                raise


def run_with_cache(cache, folder, deck_name, init_text, run):
    """Fills folder with the outputs of deck_name, from the cache where the
    same run is kept, else by run(), which must raise on any failure.
    Returns True where the outputs were reused."""
    with open(os.path.join(folder, deck_name)) as handle:
        text = handle.read()
    key = run_key(text, folder, init_text)
    keep = {deck_name, ".spiceinit"}
    with cache.held(key):
        if cache.fetch(key, folder, keep):
            return True
        run()
        cache.store(key, folder, keep)
    return False
