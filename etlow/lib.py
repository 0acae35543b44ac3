import sys
from pathlib import Path

from . import characterise, edges, kit, waveform
from .characterise import Condition


def edge_measure(setup: waveform.Setup):
    def measure_edges(condition, slews, subjects, guide):
        return waveform.measure(condition, waveform.edge_slews(slews), waveform.receivers_of(subjects), guide, setup)
    return measure_edges


def command(args) -> int:
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    kit.kit_root(args.kit)
    if args.twins:
        subjects = characterise.twin_subjects(characterise.TWIN_CELLS, args.kit)
        jobs = [(Condition("tt", 25, 1.8), subjects, "twins", "etlow lib --twins", None)]
    else:
        points = characterise.supplies()
        if args.supply not in points:
            raise characterise.CharacterisationError(f"etlow/supplies.toml has no supply point '{args.supply}'")
        unknown = sorted(set(args.cells or []) - set(characterise.LIBRARY_CELLS))
        if unknown:
            raise characterise.CharacterisationError(f"{unknown[0]} is not a cell of the library")
        subjects = characterise.own_subjects(args.cells or characterise.LIBRARY_CELLS)
        generator = f"etlow lib --supply {args.supply}"
        if args.corner == "typical":
            conditions = [Condition("tt", 25, points[args.supply])]
        else:
            conditions = characterise.corner_conditions(args.corner, points[args.supply])
            generator += f" --corner {args.corner}"
        if args.temp is not None:
            conditions = [condition for condition in conditions if condition.temp == args.temp]
            if not conditions:
                raise characterise.CharacterisationError(f"no {args.corner} library at {args.temp:g} C")
            generator += f" --temp {args.temp:g}"
        if args.only:
            named = [characterise.parse_corner(name) for name in args.only]
            absent = [condition.name for condition in named if condition not in conditions]
            if absent:
                raise characterise.CharacterisationError(f"{absent[0]} is not a {args.corner} library of {args.supply}")
            conditions = [condition for condition in conditions if condition in named]
            generator += " --only " + " ".join(args.only)
        if args.setup != "chosen":
            generator += f" --setup {args.setup}"
        if args.cells:
            generator += " --cells " + " ".join(args.cells)
        jobs = [(condition, subjects, "etlow", generator, characterise.first_guess(args.supply, condition))
                for condition in conditions]
    setup = waveform.CHOSEN if args.setup == "chosen" else waveform.SETUPS[args.setup]
    for condition, subjects, prefix, generator, first in jobs:
        library = f"{prefix}_{condition.name}"
        # the kit's own header declares a ramp, so the twins keep one to stay like with like
        measure = None if prefix == "twins" or setup is None else edge_measure(setup)
        # a sample of cells takes the slew index of the whole library
        index = characterise.own_subjects(characterise.LIBRARY_CELLS) if args.cells else None
        # the twins keep the charge over the swing, as the kit defines their capacitance
        capacitance = "swing" if prefix == "twins" else characterise.CAPACITANCE
        result = characterise.characterise_library(subjects, condition, library, out / f"{library}.lib", generator,
                                                   measure, index, capacitance, first)
        print("\n".join(characterise.report_lines(result, condition)))
        characterise.write_summary(result, out / f"{library}.csv")
        if result.edges is not None:
            edges.write_rows(result.edges.rows, out / f"{library}.edges.csv")
        if result.left_out:
            print(f"etlow: {len(result.left_out)} cells left out of {library}", file=sys.stderr)
    return 0
