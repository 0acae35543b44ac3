import argparse
import json
import os
import signal
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

TIMEOUT = 300  # seconds for one Yosys run


class MappingError(Exception):
    pass


def library_cells(liberty) -> set[str]:
    path = Path(liberty)
    try:
        text = path.read_text()
    except OSError as error:
        raise MappingError(f"cannot read {path}: {error.strerror}") from error
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise MappingError(f"{path} is not readable Liberty: {error}") from error

    names = {str(cell.args[0]).strip('"') for cell in library.get_groups("cell")}
    if not names:
        raise MappingError(f"{path} holds no cell")
    return names


def map_design(liberty, design, top: str | None = None) -> dict[str, int]:
    liberty = Path(liberty).resolve()
    design = Path(design).resolve()
    for path in (liberty, design):
        if not path.is_file():
            raise MappingError(f"{path} does not exist")
    top = top or design.stem

    with tempfile.TemporaryDirectory(prefix="etlow-map-") as work:
        netlist = Path(work) / "mapped.json"
        script = "; ".join([
            f'read_liberty -lib "{liberty}"',
            f'read_verilog "{design}"',
            f"synth -top {top}",
            f'abc -liberty "{liberty}"',
            "opt_clean",
            f'stat -liberty "{liberty}"',
            f'write_json "{netlist}"',
        ])

        # Yosys's abc hangs when TERM is unset or dumb and TMPDIR is a long
        # path, so TMPDIR is pinned to a short one.
        environment = dict(os.environ, TMPDIR="/tmp")
        try:
            process = subprocess.Popen(["yosys", "-q", "-p", script], stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True, env=environment,
                                       start_new_session=True)
        except FileNotFoundError as error:
            raise MappingError("yosys is not on PATH") from error

        # A hung run leaves yosys-abc behind unless the whole group is killed
        try:
            stdout, stderr = process.communicate(timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise MappingError(f"yosys did not finish {design.name} with {liberty.name} "
                               f"in {TIMEOUT} s") from error
        if process.returncode != 0:
            said = (stdout + stderr).strip().splitlines()[-6:]
            raise MappingError(f"yosys failed on {design.name} with {liberty.name} "
                               f"(exit {process.returncode}): " + " | ".join(said))
        mapped = json.loads(netlist.read_text())

    counts = Counter()
    for module in mapped["modules"].values():
        if "blackbox" in module.get("attributes", {}):
            continue
        counts.update(cell["type"] for cell in module["cells"].values())
    return dict(counts)


def problems(counts: dict[str, int], library: set[str]) -> list[str]:
    found = []
    if not counts:
        found.append("the mapped netlist holds no cell")
    for kind in sorted(counts):
        if kind.startswith("$"):
            found.append(f"{counts[kind]} unmapped {kind}")
        elif kind not in library:
            found.append(f"{counts[kind]} {kind}, which is not in the library")
    return found


def check(liberty, design, top: str | None = None) -> dict[str, int]:
    library = library_cells(liberty)
    counts = map_design(liberty, design, top)
    found = problems(counts, library)
    if found:
        raise MappingError(f"{Path(design).name} with {Path(liberty).name}: " + ", ".join(found))
    return counts


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m etlow.mapping",
                                     description="map a design with each Liberty file and check the cells used")
    parser.add_argument("liberty", nargs="+")
    parser.add_argument("--design", required=True)
    parser.add_argument("--top")
    args = parser.parse_args(argv)

    failed = 0
    for liberty in args.liberty:
        try:
            counts = check(liberty, args.design, args.top)
        except MappingError as error:
            print(f"mapping: {error}", file=sys.stderr)
            failed += 1
            continue
        used = ", ".join(f"{kind} {count}" for kind, count in sorted(counts.items()))
        print(f"{liberty}: {used}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
