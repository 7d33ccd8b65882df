import hashlib
import json
import math
import os
import re
import tempfile
from pathlib import Path

from irlpi.errors import InputError

INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)\"?", re.IGNORECASE | re.MULTILINE)
# changed with the key or the entry layout, so entries of an older layout are never read
FORMAT = "irlpi cache 2"


class CacheError(InputError):
    """A cache entry that cannot be trusted; it is never used and never replaced silently."""

    def __init__(self, path, problem, remedy="remove the file to simulate the point again"):
        self.problem = problem
        self.remedy = remedy
        super().__init__(f"cache entry {problem}; {remedy}", path)


def included_files(deck_text):
    return [Path(match) for match in INCLUDE.findall(deck_text)]


def file_digest(path):
    path = Path(path)
    if not path.is_file():
        raise InputError("included file not found", path)
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def deck_contents(deck_text, include_digests):
    """The deck with every included path replaced by the digest of that file."""
    def replace(match):
        path = match.group(1)
        if path not in include_digests:
            raise InputError("included file has no digest", path)
        start = match.start(1) - match.start(0)
        end = match.end(1) - match.start(0)
        whole = match.group(0)
        return whole[:start] + "sha256:" + include_digests[path] + whole[end:]

    return INCLUDE.sub(replace, deck_text)


def point_key(deck_text, value, version, include_digests, osdi_digest):
    """SHA-256 of what the deck means, never of where its files lie."""
    digest = hashlib.sha256()
    for part in (FORMAT, deck_contents(deck_text, include_digests), repr(value), version, osdi_digest):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def entry_digest(key, value_text, figures):
    digest = hashlib.sha256()
    for part in (key, value_text, _canonical(figures)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def _canonical(figures):
    return json.dumps(figures, sort_keys=True, separators=(",", ":"), allow_nan=False)


class Cache:
    """One JSON file for each point, checked against the point on every read."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key, value):
        """The figures cached for the point, or None when there are none."""
        entry = self.entry(key, value)
        return None if entry is None else entry[0]

    def entry(self, key, value):
        """The figures cached for the point and the run that made them, or None when there are none."""
        path = self.path(key)
        try:
            with open(path, encoding="utf-8") as stream:
                text = stream.read()
        except FileNotFoundError:
            return None
        except (OSError, UnicodeDecodeError) as error:
            raise CacheError(path, f"cannot be read ({error})") from None
        try:
            entry = json.loads(text)
        except ValueError as error:
            raise CacheError(path, f"is not valid JSON ({error})") from None
        figures = _checked(path, entry, key, repr(value))
        run = entry.get("run", "")
        if not isinstance(run, str):
            raise CacheError(path, f"names its run as {run!r}, which is not a run name")
        return figures, run

    def put(self, key, value, figures, note="", run=""):
        path = self.path(key)
        problem = _figure_problem(figures)
        if problem:
            raise CacheError(path, f"not written, because it {problem}", "the run that gave it cannot be used")
        value_text = repr(value)
        entry = {"key": key, "value": value_text, "note": note, "run": run, "figures": figures,
                 "digest": entry_digest(key, value_text, figures)}
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
        try:
            with os.fdopen(handle, "w", encoding="utf-8") as stream:
                json.dump(entry, stream, sort_keys=True, allow_nan=False)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise


def _checked(path, entry, key, value_text):
    if not isinstance(entry, dict):
        raise CacheError(path, f"is a JSON {_json_type(entry)}, not an object")
    missing = [name for name in ("key", "value", "figures", "digest") if name not in entry]
    if missing:
        raise CacheError(path, f"has no {', '.join(missing)}")
    if entry["key"] != key:
        raise CacheError(path, f"belongs to key {entry['key']!r}, not to the key of its file name")
    if entry["value"] != value_text:
        raise CacheError(path, f"belongs to point value {entry['value']}, not {value_text}")
    figures = entry["figures"]
    problem = _figure_problem(figures)
    if problem:
        raise CacheError(path, problem)
    if entry["digest"] != entry_digest(key, value_text, figures):
        raise CacheError(path, "does not match its digest (a figure was changed after it was written)")
    return figures


def _figure_problem(figures):
    # parse_points gives finite floats only, so an int, a bool or a string was not written by a run
    if not isinstance(figures, dict):
        return f"has figures that are a JSON {_json_type(figures)}, not an object"
    for name, figure in figures.items():
        if type(figure) is not float:
            return f"has {name} = {figure!r}, which is not a number"
        if not math.isfinite(figure):
            return f"has {name} = {figure!r}, which is not finite"
    return None


def _json_type(data):
    names = {list: "array", str: "string", bool: "boolean", int: "number", float: "number", type(None): "null"}
    return names.get(type(data), type(data).__name__)
