import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROW = re.compile(r"(?P<key>\S+) {2,}(?P<reason>\S.*)")
PLAN_PART = re.compile(r"plan:\w+", re.ASCII)

# GATES NEVER LISTED
GATES = (
    ("kit median", ("reference",)),
    ("unseen points", ("unseen",)),
    ("timed paths", ("paths", "timed_path")),
    ("LVF sigma", ("lvf",)),
)


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def parse(text: str, source: str = "signoff/pending") -> tuple[list[Row], list[str]]:
    rows: list[Row] = []
    comments: list[str] = []
    seen: dict[str, int] = {}

    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        body = line.rstrip()
        if not body.strip():
            continue
        if body.lstrip().startswith("#"):
            comments.append(body.lstrip())
            continue

        match = ROW.fullmatch(body)
        if match is None:
            if body[0].isspace():
                raise PendingError(f"{where}: a row must start with its key in the first column")
            if len(body.split()) == 1:
                raise PendingError(f"{where}: {body} has no reason")
            raise PendingError(f"{where}: key and reason must be separated by two or more spaces")

        key = match["key"]
        if key in seen:
            raise PendingError(f"{where}: {key} is listed again (first on line {seen[key]})")
        seen[key] = number
        rows.append(Row(key, match["reason"], number))

    return rows, comments


def read(path) -> tuple[list[Row], list[str]]:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise PendingError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise PendingError(f"{path} is not UTF-8 text") from error
    return parse(text, str(path))


def gate(key: str) -> str | None:
    # A bare plan:PART key names a part that is not built, which has no
    # measurement that could miss. A plan key with a cell, arc or corner
    # after it is judged like any other key.
    if PLAN_PART.fullmatch(key):
        return None
    lowered = key.lower()
    for name, words in GATES:
        if any(word in lowered for word in words):
            return name
    return None


def accuracy_rows(rows: list[Row]) -> list[Row]:
    return [row for row in rows if gate(row.key)]


# SIGN-OFF VERDICT

LEFT_OUT = re.compile(r"(?P<cell>[A-Za-z]\w*)/(?P<corner>\w+)/present")


def open_misses(report: dict) -> tuple[list[str], list[str]]:
    """(what stops the verdict, cells left out). A SIGNOFF OPEN verdict is taken only while every item that
    failed is a cell left out of a library (NAME:liberty:CELL/CORNER/present) that the pending list holds."""
    verdict = report.get("verdict")
    if verdict == "PASS":
        return [], []
    if verdict != "OPEN":
        return [f"the verdict is {verdict!r}, not PASS or OPEN"], []
    misses, left_out = [], []
    for check, found in report.get("checks", {}).items():
        for item in found.get("items", []):
            if item.get("status") == "pass":
                continue
            name = item.get("name", "")
            match = LEFT_OUT.fullmatch(name)
            if check != "liberty" or not match or not item.get("pending"):
                misses.append(f"{check} {name}: {item.get('status')}, {item.get('text', '')}")
                continue
            left_out.append(f"{match['cell']} is not signed off at {match['corner']}: {item['pending']}")
    if not left_out and not misses:
        misses.append("the verdict is OPEN, yet no item failed")
    return misses, left_out


def read_report(path) -> dict:
    try:
        report = json.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise PendingError(f"cannot read {path}: {error.strerror}") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PendingError(f"{path} is not a sign-off report: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise PendingError(f"{path} is not a sign-off report: it has no checks")
    return report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m etlow.pending",
                                     description="print the pending list and refuse accuracy gates on it")
    parser.add_argument("path", nargs="?", default="signoff/pending")
    parser.add_argument("--verdict", metavar="REPORT",
                        help="a signoff report.json whose OPEN verdict is taken only for cells left out of a library")
    args = parser.parse_args(argv)

    if args.verdict:
        try:
            misses, left_out = open_misses(read_report(args.verdict))
        except PendingError as error:
            print(f"pending: {error}", file=sys.stderr)
            return 2
        for line in left_out:
            print(f"pending: {line}")
        for line in misses:
            print(f"pending: {args.verdict}: {line}", file=sys.stderr)
        return 1 if misses else 0

    try:
        rows, _ = read(args.path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2

    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"{row.key:<{width}}  {row.reason}")
    print(f"{len(rows)} rows pending in {args.path}")

    refused = accuracy_rows(rows)
    for row in refused:
        print(f"pending: {args.path}:{row.line}: {row.key} names the {gate(row.key)} gate, "
              "which must fail CI and never stand on the list", file=sys.stderr)
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
