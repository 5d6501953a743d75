# Known misses of the project's own checks, as rows of signoff/pending

import fnmatch
from pathlib import Path


def rows(path, check):
    """The rows of a pending list whose key starts with CHECK:, as {pattern: reason}; * in a pattern
    matches any text. A missing list is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no pending list {path}")
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith(f"{check}:"):
            key, _, reason = line.partition(" ")
            pattern = key.removeprefix(f"{check}:")
            if not pattern or not reason.strip():
                raise ValueError(f"{path}: the row {line!r} needs an item and a reason")
            found[pattern] = reason.strip()
    return found


def judge(misses, listed):
    """Splits (key, text) misses into those that no row lists and those that one does, and returns
    the rows under which no miss falls, which must go."""
    unlisted = [miss for miss in misses if not any(fnmatch.fnmatchcase(miss[0], row) for row in listed)]
    known = [miss for miss in misses if miss not in unlisted]
    stale = [row for row in listed if not any(fnmatch.fnmatchcase(key, row) for key, _ in misses)]
    return unlisted, known, stale


def report(check, misses, listed, listing):
    """Judges the misses of a check against its rows and prints each: listed, unlisted, and the rows
    with no miss under them. Returns what judge returns."""
    unlisted, known, stale = judge(misses, listed)
    for key, text in known:
        print(f"listed miss: {text} (key {key})")
    for key, text in unlisted:
        print(f"miss: {text} (key {key})")
    for row in stale:
        print(f"stale row: nothing misses under {check}:{row} in {listing}: remove it")
    print(f"{check}: {len(unlisted)} misses, {len(known)} listed misses, {len(stale)} stale rows")
    return unlisted, known, stale
