import os
from pathlib import Path

from nadir_load.config import ROOT
from nadir_load.engine.cache import Cache, file_digest
from nadir_load.kit import KIT


class StaleError(RuntimeError):
    pass


def file_name(path):
    """A file's name in a record or stamp: relative to the checkout, or <kit>/... inside the kit,
    so a copied checkout or kit with the same contents reads the same."""
    path = Path(os.path.normpath(path))
    folders = [("", ROOT)]
    if os.environ.get("PDK_ROOT"):
        folders.append(("<kit>/", Path(os.path.normpath(Path(os.environ["PDK_ROOT"]) / KIT))))
    for prefix, folder in folders:
        try:
            return prefix + path.relative_to(folder).as_posix()
        except ValueError:
            continue
    return str(path)


def record(files, entries):
    """What a tables file was made from: the digest of each file it depends on,
    and the cache entries (key:digest) of every figure in it."""
    entries = sorted(set(entries))
    if not entries or any(":" not in entry for entry in entries):
        raise StaleError("a tables file needs the cache entry of every figure in it")
    return {"files": {file_name(path): file_digest(path) for path in sorted(files)}, "entries": entries}


def changes(sources, files, cache_folder):
    """Every way in which the inputs recorded in sources differ from today's files and cache."""
    if not isinstance(sources, dict) or not sources.get("entries") or "files" not in sources:
        return ["it records no inputs"]
    found = []
    today = {file_name(path): path for path in files}
    for name in sorted(set(today) | set(sources["files"])):
        if name not in sources["files"]:
            found.append(f"{name} is new")
        elif name not in today or not today[name].is_file():
            found.append(f"{name} is gone")
        elif file_digest(today[name]) != sources["files"][name]:
            found.append(f"{name} changed")
    cache = Cache(cache_folder, report=found.append)
    missing = changed = 0
    for item in sources["entries"]:
        key, _, digest = item.partition(":")
        entry = cache.entry(key)
        if entry is None:
            missing += 1
        elif entry["digest"] != digest:
            changed += 1
    if missing:
        found.append(f"{missing} of its {len(sources['entries'])} cache entries are gone")
    if changed:
        found.append(f"{changed} of its {len(sources['entries'])} cache entries hold other figures")
    return found
