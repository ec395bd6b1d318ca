import hashlib
import inspect
import json
import math
import os
import re
import sys
from pathlib import Path

from nadir_load.config import ROOT

# .include FILE and .lib FILE SECTION reach a file; a lone .lib SECTION opens a section
INCLUDE_RE = re.compile(r"^\s*\.(?:include|inc)\s+['\"]?([^\s'\"]+)"
                        r"|^\s*\.lib\s+['\"]?([^\s'\"]+)['\"]?\s+\S", re.IGNORECASE)
OSDI_RE = re.compile(r"^\s*osdi\s+['\"]?([^\s'\"]+)", re.IGNORECASE)

CHECKOUT = ROOT
KIT = "ihp-sg13g2"


class CacheError(RuntimeError):
    pass


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _expand(text):
    return os.path.expandvars(text)


def included_files(deck_text, base):
    """Every file the deck reaches through .include and .lib, followed recursively."""
    found, queue = {}, [(line, Path(base)) for line in deck_text.splitlines()]
    while queue:
        line, folder = queue.pop()
        match = INCLUDE_RE.match(line)
        if not match:
            continue
        path = Path(_expand(match.group(1) or match.group(2)))
        if not path.is_absolute():
            path = folder / path
        if not path.is_file():
            raise CacheError(f"included file missing: {path}")
        key = str(path.resolve())
        if key in found:
            continue
        found[key] = file_digest(path)
        queue.extend((inner, path.parent) for inner in path.read_text(errors="replace").splitlines())
    return dict(sorted(found.items()))


def osdi_files(spiceinit_text):
    found = {}
    for line in spiceinit_text.splitlines():
        match = OSDI_RE.match(line)
        if match:
            path = Path(_expand(match.group(1)))
            if not path.is_file():
                raise CacheError(f"OSDI file missing: {path}")
            found[str(path)] = file_digest(path)
    return found


def code_digest(*objects):
    # Measurement code is part of the key, so a corrected measurement reruns.
    return hashlib.sha256("".join(inspect.getsource(o) for o in objects).encode()).hexdigest()


def places():
    """The checkout and the kit folder, each as typed and resolved, longest first, with the
    token that stands for it in a key."""
    found = {}
    roots = [(CHECKOUT, "<checkout>")]
    if os.environ.get("PDK_ROOT"):
        roots.append((Path(os.environ["PDK_ROOT"]) / KIT, "<kit>"))
    for root, token in roots:
        for form in (Path(os.path.abspath(root)), Path(root).resolve()):
            found.setdefault(str(form), token)
    return sorted(found.items(), key=lambda item: -len(item[0]))


def placeless(text, where=None):
    """text with the checkout and kit folders replaced by their tokens, so that a copied
    clone or another kit install finds the same keys; a longer folder name that merely
    begins with one of them is left alone."""
    for folder, token in where or places():
        text = re.sub(re.escape(folder) + r"(?![\w.+-])", token, text)
    return text


def point_key(*, deck, alters, stop, includes, spiceinit, osdi, version, options, max_step, measure):
    where = places()
    record = {
        "deck": placeless(deck, where),
        "alters": [placeless(alter, where) for alter in alters],
        "stop": stop,
        "includes": {placeless(name, where): digest for name, digest in includes.items()},
        "spiceinit": placeless(spiceinit, where),
        "osdi": {placeless(name, where): digest for name, digest in osdi.items()},
        "version": version,
        "options": options,
        "max_step": max_step,
        "measure": measure,
    }
    blob = json.dumps(record, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(blob.encode()).hexdigest()


def entry_digest(key, figures):
    blob = json.dumps({"key": key, "figures": figures}, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(blob.encode()).hexdigest()


def entry_problem(key, entry):
    """Why a stored entry cannot be used, or None."""
    if not isinstance(entry, dict) or set(entry) != {"key", "figures", "digest"}:
        return "not an entry of key, figures and digest"
    if entry["key"] != key:
        return f"holds key {str(entry['key'])[:12]}..., not its own"
    figures = entry["figures"]
    if not isinstance(figures, dict) or not figures:
        return "its figures are not a table of names and numbers"
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            return f"figure {name} is {value!r}, not a number"
        if not math.isfinite(value):
            return f"figure {name} is {value}, not finite"
    if entry["digest"] != entry_digest(key, figures):
        return "its figures do not match its digest"
    return None


class Cache:
    """Figures of finished points, one file per key. A damaged entry is named,
    removed and reported as absent, so the point runs again."""

    def __init__(self, folder, report=None):
        self.folder = Path(folder)
        self.report = report or (lambda text: print(text, file=sys.stderr))

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def entry(self, key):
        """The stored entry (key, figures and digest), or None if absent or damaged."""
        path = self._path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
            problem = entry_problem(key, entry)
        except (json.JSONDecodeError, UnicodeDecodeError):
            problem = "garbled JSON"
        if problem is None:
            return entry
        self.report(f"nadir_load: cache entry {path} discarded ({problem}); its point runs again")
        path.unlink(missing_ok=True)
        return None

    def get(self, key):
        entry = self.entry(key)
        return None if entry is None else entry["figures"]

    def put(self, key, figures):
        entry = {"key": key, "figures": figures, "digest": entry_digest(key, figures)}
        problem = entry_problem(key, entry)
        if problem:
            raise CacheError(f"figures of {key[:12]}... not stored: {problem}")
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(f".{key}.{os.getpid()}.tmp")
        try:
            temporary.write_text(json.dumps(entry, sort_keys=True))
            temporary.replace(path)
        finally:
            temporary.unlink(missing_ok=True)
        return entry["digest"]
