"""Process kit files: model sections, their digests and the shipped cell views."""

import hashlib
import os
import re
from functools import lru_cache
from pathlib import Path

KITS = {"sky130": "sky130A"}
TWIN_LIBRARY = "sky130_fd_sc_hd"
TWIN_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"


class KitError(Exception):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so no process kit can be found")
    return Path(root)


def kit_root(kit: str = "sky130") -> Path:
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': etlow knows {', '.join(sorted(KITS))}")
    root = pdk_root() / KITS[kit]
    if not root.is_dir():
        raise KitError(f"kit '{kit}' is not installed: {root} is missing")
    return root


def combined_dir(kit: str = "sky130") -> Path:
    return kit_root(kit) / "libs.tech" / "combined"


@lru_cache(maxsize=None)
def corner_section(process: str, kit: str = "sky130") -> tuple[tuple[str, ...], tuple[Path, ...]]:
    """The .param lines and the absolute include paths of one section of the kit's model library."""
    top = combined_dir(kit) / "sky130.lib.spice"
    if not top.is_file():
        raise KitError(f"kit '{kit}' has no model library {top}")
    params, includes = [], []
    inside = False
    for line in top.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1] == process
            continue
        if keyword == ".endl":
            if inside:
                break
            continue
        if not inside:
            continue
        if keyword == ".param":
            params.append(line.strip())
        elif keyword == ".include":
            path = top.parent / words[1].strip("\"'")
            if not path.is_file():
                raise KitError(f"section '{process}' of {top} includes the missing file {path}")
            includes.append(path)
    if not includes:
        raise KitError(f"kit '{kit}' has no model section '{process}' in {top}")
    return tuple(params), tuple(includes)


def model_block(process: str, kit: str = "sky130") -> str:
    """Deck lines that load one process corner file by file, never through .lib."""
    params, includes = corner_section(process, kit)
    return "\n".join(list(params) + [f".include {path}" for path in includes])


def _nested_includes(path: Path) -> list[Path]:
    stat = path.stat()
    return list(_includes_in(str(path), stat.st_size, stat.st_mtime_ns))


@lru_cache(maxsize=None)
def _includes_in(path: str, size: int, mtime: int) -> tuple[Path, ...]:
    path = Path(path)
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)", line, re.IGNORECASE)
        if match:
            child = (path.parent / match.group(1)).resolve()
            found.append(child)
    return tuple(found)


def file_digest(path: Path) -> str:
    stat = path.stat()
    return _digest(str(path), stat.st_size, stat.st_mtime_ns)


@lru_cache(maxsize=None)
def _digest(path: str, size: int, mtime: int) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def include_digests(paths) -> list[tuple[str, str]]:
    """SHA-256 of every included file, following includes inside them."""
    seen, order = set(), []
    pending = [Path(p) for p in paths]
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise KitError(f"included model file {path} is missing")
        order.append((str(path), file_digest(path)))
        pending.extend(_nested_includes(path))
    return order


def corner_name(process: str, temp: float, vdd: float) -> str:
    """A corner named as the kit names its libraries, for example tt_025C_1v80 or ss_n40C_0v72."""
    degrees = f"n{abs(round(temp)):02d}" if temp < 0 else f"{round(temp):03d}"
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"{process}_{degrees}C_{volts}"


def twin_netlist(cell: str, kit: str = "sky130") -> str:
    """The kit's own SPICE subcircuit of a shipped cell, as text."""
    source = kit_root(kit) / "libs.ref" / TWIN_LIBRARY / "spice" / f"{TWIN_LIBRARY}.spice"
    text = source.read_text()
    match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{source} has no subcircuit {cell}")
    return match.group(0) + "\n"


def twin_liberty(kit: str = "sky130") -> Path:
    path = kit_root(kit) / "libs.ref" / TWIN_LIBRARY / "lib" / TWIN_LIBERTY
    if not path.is_file():
        raise KitError(f"the kit's Liberty {path} is missing")
    return path
