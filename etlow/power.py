"""etlow power: the energy tables of a written library given the tails that etlow lib now adds, each point's
energy running on to the stop time of the slowest arc and edge of its cell (characterise.windowed_energy).

The index, the side states and the input edges are read from the library itself, the stop times from fresh
pilot runs and the leakage from fresh operating points, so the tail runs are those that etlow lib makes for
the same grid. A written entry is taken as the energy over its point's own window, and every point is taken
to have run to the stop time that the pilot gives: a point whose run etlow lib had to grow took a longer
window, and etlow power cannot see that. The default group of an input with several side states takes the
mean of its states again, as etlow lib writes it. Nothing else of the library changes but the first line,
which names this command.
"""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise, edges, liberty
from .characterise import CharacterisationError

STAMP = f"; {characterise.ENERGY_WINDOW_NOTE} by etlow power"
EDGES = ("rise", "fall")


def library_subjects(path: Path):
    """(prefix, condition, subjects, drives, first guess) of a library named PREFIX_CORNER.lib."""
    prefix, _, corner = path.stem.partition("_")
    condition = characterise.parse_corner(corner)
    if prefix == "twins":
        # the kit's own header declares a ramp, so the twins keep one
        return prefix, condition, characterise.twin_subjects(characterise.TWIN_CELLS), {}, None
    if prefix != "etlow":
        raise CharacterisationError(f"{path}: not a library of etlow lib (etlow_CORNER.lib or twins_CORNER.lib)")
    points = characterise.supplies()
    supply = min(points, key=lambda name: min(abs(points[name] * scale - condition.vdd) for scale in (0.9, 1.0, 1.1)))
    first = characterise.first_guess(supply, condition)
    return prefix, condition, characterise.own_subjects(characterise.LIBRARY_CELLS), edges.library_drives(path), first


def power_groups(path: Path) -> dict:
    """(cell, related pin, when) -> {edge: (slews s, loads F, values J)} of every internal_power group."""
    library = liberty.parse_liberty(path.read_text())
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("internal_power"):
                related = str(group["related_pin"]).strip('"')
                when = str(group.get("when") or "").strip('"')
                tables = {}
                for edge in EDGES:
                    table = group.get_groups(f"{edge}_power")
                    if len(table) != 1:
                        raise CharacterisationError(f"{path}: {name} {related} '{when}' has {len(table)} {edge}_power tables")
                    tables[edge] = liberty.table_arrays(table[0], liberty.ENERGY_SCALE,
                                                        f"{path}: {name} {related} '{when}' {edge}_power")
                key = (name, related, when)
                if key in found:
                    raise CharacterisationError(f"{path}: {name} has two internal_power groups from {related} "
                                                f"with when '{when}'")
                found[key] = tables
    return found


def replace_values(text: str, replacements: dict) -> str:
    """The library text with the values of the named tables replaced; replacements maps (cell, related pin,
    when, table name) to the lines of its values, as the writer formats them. Every one must be found once."""
    lines = text.split("\n")
    out, cell, related, when, table, done = [], None, None, None, None, set()
    index = 0
    while index < len(lines):
        line = lines[index]
        if match := re.fullmatch(r'    cell \("([^"]+)"\) \{', line):
            cell = match.group(1)
        elif line == "            internal_power () {":
            related, when = None, ""
        elif match := re.fullmatch(r'                related_pin : "([^"]+)";', line):
            related = match.group(1)
        elif match := re.fullmatch(r'                when : "([^"]*)";', line):
            when = match.group(1)
        elif match := re.fullmatch(r'                (rise_power|fall_power) \("[^"]+"\) \{', line):
            table = match.group(1)
        elif line == "                    values ( \\" and table is not None:
            key = (cell, related, when, table)
            end = index
            while not lines[end].endswith('");'):
                end += 1
            if key in replacements:
                if key in done:
                    raise CharacterisationError(f"the library holds {key} twice")
                out.append(line)
                out += replacements[key]
                done.add(key)
                index = end + 1
                table = None
                continue
            table = None
        out.append(line)
        index += 1
    missing = sorted(set(replacements) - done)
    if missing:
        raise CharacterisationError(f"the library holds no table {missing[0]}")
    return "\n".join(out)


def values_lines(values: np.ndarray) -> list[str]:
    body = [f'                        "{liberty.row(row, liberty.ENERGY_SCALE)}"' for row in values]
    return [line + ", \\" for line in body[:-1]] + [body[-1] + ");"]


def rewrite(path: Path, out: Path) -> list[str]:
    """Adds the tails to the energy tables of every written cell of a library and writes it to out; returns
    the report lines."""
    if characterise.ENERGY_WINDOW_NOTE in path.read_text().split("\n", 1)[0]:
        raise CharacterisationError(f"{path}: its first line says that its energy runs to each cell's window "
                                    "already, and a second run would add the tails twice")
    prefix, condition, subjects, drives, first = library_subjects(path)
    groups = power_groups(path)
    written = {cell for cell, _, _ in groups}
    subjects = [subject for subject in subjects if subject.name in written]
    arcs = [arc for subject in subjects for arc in characterise.arcs_of(subject)]
    guide, _ = characterise.pilot(arcs, condition, first)
    guide.drives = drives
    static = characterise.leakage(subjects, condition)
    lines, replacements = [], {}
    for (cell, pin), states in characterise.pins_of(arcs).items():
        whens = [arc.when if len(states) > 1 else "" for arc in states]
        own = []
        for when in whens:
            if (cell, pin, when) not in groups:
                raise CharacterisationError(f"{path}: {cell} has no internal_power group from {pin} with when '{when}'")
            own.append(groups[(cell, pin, when)])
        xs, ys, _ = own[0]["rise"]
        if any(table[edge][:2] != (xs, ys) for table in own for edge in EDGES):
            raise CharacterisationError(f"{path}: the energy tables of {cell}/{pin} differ in their index")
        energy = {f"{k}_{edge}_energy": table[edge][2] for k, table in enumerate(own) for edge in EDGES}
        cell_arcs = [arc for arc in arcs if arc.subject.name == cell]
        settled, windows = characterise.windowed_energy(states, cell_arcs, condition, guide, xs, ys, energy,
                                                        static[cell])
        lines.append(characterise.energy_line(condition, f"{cell}/{pin}", states, windows))
        for edge in EDGES:
            for k, when in enumerate(whens):
                name = f"{k}_{edge}_energy"
                if not np.array_equal(settled[name], energy[name]):
                    replacements[(cell, pin, when, f"{edge}_power")] = values_lines(settled[name])
            if len(states) > 1:
                names = [f"{k}_{edge}_energy" for k in range(len(states))]
                if any(not np.array_equal(settled[name], energy[name]) for name in names):
                    mean = np.mean([settled[name] for name in names], axis=0)
                    replacements[(cell, pin, "", f"{edge}_power")] = values_lines(mean)
    text = replace_values(path.read_text(), replacements)
    first_line, rest = text.split("\n", 1)
    if not (first_line.startswith("/* Written by ") and first_line.endswith(". */")):
        raise CharacterisationError(f"{path}: its first line does not name the command that wrote it")
    first_line = first_line[:-len(". */")] + STAMP + ". */"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(first_line + "\n" + rest)
    return lines


def report(path: Path, found: dict, command: str):
    """reports/energy.md: the tails of every library that one run of etlow power took on."""
    lines = ["# Energy tails", "", f"Written by `{command}`. Each line names an input of a cell, the tables of its",
             "side states and output edges that took on a tail, how many of their points did, and the largest tail,",
             "also as a share of the rise plus fall energy at its point. A table that is not named ran to its",
             "cell's energy window in its own run (doc/liberty.md, section Power and capacitance).", ""]
    for name, rows in found.items():
        lines += [f"## {name}", "", *[f"- {row}" for row in rows], ""]
    path.write_text("\n".join(lines))


def command(args) -> int:
    paths = [Path(name) for name in args.library]
    for path in paths:
        if not path.is_file():
            raise CharacterisationError(f"{path} is missing")
    if len({path.name for path in paths}) != len(paths):
        raise CharacterisationError("two libraries of the same name would be written to one place")
    # the libraries run side by side, and the cores are shared out one ngspice run at a time
    with ThreadPoolExecutor(max_workers=len(paths)) as pool:
        found = dict(zip((path.stem for path in paths),
                         pool.map(lambda path: rewrite(path, Path(args.out) / path.name if args.out else path), paths)))
    for name, rows in found.items():
        print("\n".join(rows))
    if args.report:
        report(Path(args.report), found, "etlow power " + " ".join(args.library) + (f" --out {args.out}" if args.out else ""))
    return 0
