import sys
from pathlib import Path

from . import characterise, edges, kit, waveform
from .characterise import Condition


def measure_edges(condition, slews, subjects, guide):
    return waveform.measure(condition, waveform.edge_slews(slews), waveform.receivers_of(subjects), guide)


def command(args) -> int:
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    kit.kit_root(args.kit)
    if args.twins:
        subjects = characterise.twin_subjects(characterise.TWIN_CELLS, args.kit)
        jobs = [(Condition("tt", 25, 1.8), subjects, "twins", "etlow lib --twins")]
    else:
        points = characterise.supplies()
        if args.supply not in points:
            raise characterise.CharacterisationError(f"etlow/supplies.toml has no supply point '{args.supply}'")
        subjects = characterise.own_subjects(characterise.LIBRARY_CELLS)
        generator = f"etlow lib --supply {args.supply}"
        if args.corner == "typical":
            conditions = [Condition("tt", 25, points[args.supply])]
        else:
            conditions = characterise.corner_conditions(args.corner, points[args.supply])
            generator += f" --corner {args.corner}"
        jobs = [(condition, subjects, "etlow", generator) for condition in conditions]
    for condition, subjects, prefix, generator in jobs:
        library = f"{prefix}_{condition.name}"
        # the kit's own header declares a ramp, so the twins keep one to stay like with like
        measure = None if prefix == "twins" else measure_edges
        result = characterise.characterise_library(subjects, condition, library, out / f"{library}.lib", generator,
                                                   measure)
        print("\n".join(characterise.report_lines(result, condition)))
        characterise.write_summary(result, out / f"{library}.csv")
        if result.edges is not None:
            edges.write_rows(result.edges.rows, out / f"{library}.edges.csv")
        if result.left_out:
            print(f"etlow: {len(result.left_out)} cells left out of {library}", file=sys.stderr)
    return 0
