"""Our own release rows of signoff/pending, held against what the library already has."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from gorse.cells import NAMES
from gorse.lists import read_configuration

ROW = re.compile(r"(?P<key>\S+)\s+(?P<reason>\S.*)")
RELEASE_KINDS = ("cell", "study", "fault", "case")


class PendingError(Exception):
    pass


def read_rows(path):
    """Each row of the pending list as (line number, key, reason)."""
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: byte {error.start} is not UTF-8") from None
    except OSError as error:
        raise PendingError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = ROW.fullmatch(line.strip())
        if found is None:
            raise PendingError(f"{path}:{number}: row has a key but no reason: {line.strip()!r}")
        rows.append((number, found["key"], found["reason"]))
    return rows


def read_built(path):
    """Names of the faults and benches that the sign-off file and its included files list."""
    try:
        configuration = read_configuration(path)
    except OSError as error:
        raise PendingError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{path}: not TOML ({error})") from None

    # Both kinds must be listed
    for kind, rows in (("fault", "release:fault"), ("bench", "release:study")):
        entries = configuration.get(kind, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise PendingError(f"{path}: {kind} is not a list of [[{kind}]] tables")
        if not entries:
            raise PendingError(f"{path}: no [[{kind}]] entry, so {rows} rows cannot be checked")

    faults = set()
    for entry in configuration["fault"]:
        if "name" in entry:
            faults.add(entry["name"])
        elif "patch" in entry:
            faults.add(Path(entry["patch"]).stem)
        else:
            raise PendingError(f"{path}: a [[fault]] has neither name nor patch")
    benches = set()
    for entry in configuration["bench"]:
        if "name" not in entry:
            raise PendingError(f"{path}: a [[bench]] has no name")
        benches.add(entry["name"])
    return faults, benches


def stale(rows, cells, faults, benches):
    """Release rows whose part is already in the library, and release rows of an unknown kind."""
    found = []
    for number, key, _ in rows:
        parts = key.split(":")
        if parts[0] != "release":
            continue
        if len(parts) != 3 or parts[1] not in RELEASE_KINDS or not parts[2]:
            found.append(f"line {number}: {key} is not release:KIND:NAME with KIND one of {', '.join(RELEASE_KINDS)}")
            continue
        kind, name = parts[1], parts[2]
        if kind == "cell" and name in cells:
            found.append(f"line {number}: {key} names a cell that the library has")
        elif kind == "fault" and name in faults:
            found.append(f"line {number}: {key} names a fault that has a [[fault]] entry")
        elif kind == "study" and name in benches:
            found.append(f"line {number}: {key} names a study whose bench is listed")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gorse.pending")
    parser.add_argument("pending", nargs="?", default="signoff/pending")
    parser.add_argument("--configuration", default="signoff/gorse.toml")
    arguments = parser.parse_args(argv)
    try:
        rows = read_rows(arguments.pending)
        faults, benches = read_built(arguments.configuration)
    except PendingError as error:
        print(f"gorse.pending: {error}", file=sys.stderr)
        return 1

    found = stale(rows, set(NAMES), faults, benches)
    for line in found:
        print(f"gorse.pending: {arguments.pending} {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
