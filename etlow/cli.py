import argparse
import sys

from . import kit, liberty, spice
from .characterise import CharacterisationError
from .corners import CornerError
from .mc import MonteCarloError
from .report import ReportError
from .chain import ChainError
from .edges import EdgeError
from .legal import LegalError
from .paths import PathError
from .sensitise import SensitiseError
from .stage import StageError
from .waveform import SETUPS, WaveformError


def _cells(args) -> int:
    from . import views
    if args.action == "build":
        views.build()
    return 0


def _vth(args) -> int:
    from . import vth
    return vth.command(args)


def _report(args) -> int:
    from . import report
    return report.command(args)


def _corners(args) -> int:
    from . import corners
    return corners.command(args)


def _mc(args) -> int:
    from . import mc
    return mc.command(args)


def _pelgrom(args) -> int:
    from . import mc
    return mc.pelgrom_command(args)


def _replay(args) -> int:
    from . import replay
    return replay.command(args)


def _boot(args) -> int:
    from . import boot
    return boot.command(args)


def _stage(args) -> int:
    from . import stage
    return stage.command(args)


def _edges(args) -> int:
    from . import stage
    return stage.edges_command(args)


def _waveform(args) -> int:
    from . import waveform
    return waveform.command(args)


def _paths(args) -> int:
    from . import paths
    return paths.command(args)


def _lib(args) -> int:
    from . import lib
    return lib.command(args)


def _power(args) -> int:
    from . import power
    return power.command(args)


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="etlow", description="Near-threshold characterisation of sky130 cells")
    sub = top.add_subparsers(dest="command", required=True)

    cells = sub.add_parser("cells", help="cell netlists and functional models")
    cells.add_argument("action", choices=["build"])
    cells.set_defaults(run=_cells)

    vth = sub.add_parser("vth", help="device thresholds and the proposed supply points")
    vth.add_argument("--temps", type=float, nargs="+", default=[-40.0, 25.0, 125.0], help="temperatures in C")
    vth.add_argument("--out", default=".", help="project root to write etlow/supplies.toml and reports/vth.md in")
    vth.set_defaults(run=_vth)

    lib = sub.add_parser("lib", help="characterise and write Liberty")
    which = lib.add_mutually_exclusive_group(required=True)
    which.add_argument("--supply", choices=["nom", "mid", "near"], help="supply point of etlow/supplies.toml")
    which.add_argument("--twins", action="store_true", help="the kit's own cells at tt_025C_1v80")
    lib.add_argument("--corner", choices=["typical", "slow", "fast", "skewed"], default="typical",
                     help="tt at 25 C, the slow (ss) or fast (ff) corner of the supply's 10 %% band at -40 and at "
                     "125 C, or sf and fs at both ends of the band and both temperatures (skewed)")
    lib.add_argument("--cells", nargs="+", help="a sample of the library's cells, on the whole library's slew index")
    lib.add_argument("--temp", type=float, help="with --corner, the one temperature to write (-40 or 125)")
    lib.add_argument("--only", nargs="+", metavar="CORNER", help="with --corner, the libraries to write by corner "
                     "name, such as sf_n40C_0v72")
    lib.add_argument("--setup", choices=["chosen", *SETUPS], default="chosen",
                     help="how the input edge is made: the chosen set-up, or a candidate of etlow waveform")
    lib.add_argument("--out", default="lib", help="folder for the Liberty files (default: lib)")
    lib.add_argument("--kit", default="sky130")
    lib.set_defaults(run=_lib)

    stage = sub.add_parser("stage", help="every driving arc into every receiving arc, simulated whole, against "
                           "the library")
    stage.add_argument("--library", nargs="+", required=True, help="libraries of our cells, lib/etlow_CORNER.lib")
    stage.add_argument("--out", default="build/stage/stage.csv", help="the rows of every case")
    stage.add_argument("--summary", help="a report of every library by driver kind; the rows of the first library "
                       "alone then go to --out")
    stage.add_argument("--compare", help="committed rows that the figures of this run must match")
    stage.add_argument("--pending", help="the pending list, which must name every goal miss of this run")
    stage.set_defaults(run=_stage)

    edges = sub.add_parser("edges", help="a rebuilt library's input edge rows against the committed ones")
    edges.add_argument("library", help="the rebuilt library, with its .edges.csv beside it")
    edges.add_argument("--compare", required=True, help="the committed edge rows")
    edges.set_defaults(run=_edges)

    waveform = sub.add_parser("waveform", help="reports/waveform.md: the choice of input edge and pin capacitance")
    waveform.add_argument("--candidates", required=True, help="folder with a subfolder of libraries for each set-up "
                          "of etlow lib --setup")
    waveform.add_argument("--receiver-commit", help="the commit whose lib/ the receiver subfolder copies, if it does")
    waveform.add_argument("--report", default="reports/waveform.md")
    waveform.add_argument("--rows", default="build/stage/candidates.csv", help="the stage rows of the choice")
    waveform.set_defaults(run=_waveform)

    corners = sub.add_parser("corners", help="worst-case PVT corner search, scored against the full factorial")
    corners.add_argument("--method", nargs="+", choices=["factorial", "ofat", "adaptive"],
                         default=["factorial", "ofat", "adaptive"], help="searches to score (the factorial always runs)")
    corners.add_argument("--vdd", type=int, default=3, help="supply levels over the 10 %% band (default 3)")
    corners.add_argument("--supply", nargs="+", choices=["nom", "mid", "near"], default=["nom", "mid", "near"])
    corners.add_argument("--cell", nargs="+", help="cells of the study (default: every library cell)")
    corners.add_argument("--temps", type=float, nargs="+", default=[-40.0, 25.0, 125.0], help="temperatures in C")
    corners.add_argument("--out", default="build/corners", help="folder for the factorial tables")
    corners.add_argument("--report", default="reports/corners.md", help="report; its summary goes beside it as .csv")
    corners.add_argument("--compare", help="a committed summary that the figures of this run must match")
    corners.add_argument("--skew", action="store_true", help="measure the thresholds of the kit's sf and fs sections")
    corners.set_defaults(run=_corners)

    mc = sub.add_parser("mc", help="Monte Carlo of every arc through the kit's statistics, against the reference")
    mc.add_argument("--cell", nargs="+", default=["etlow_a21oi_1"])
    mc.add_argument("--supply", nargs="+", choices=["nom", "mid", "near"], default=["near"])
    mc.add_argument("--variation", nargs="+", choices=["mismatch", "process", "both"], default=["both"])
    mc.add_argument("--sampler", nargs="*", choices=["random", "lhs", "sobol"], default=["random", "lhs", "sobol"],
                    help="samplers to compare with the reference (none: the reference alone)")
    mc.add_argument("--reference-n", type=int, default=200, help="samples of the plain reference (default 200)")
    mc.add_argument("-n", type=int, default=50, help="samples of each sampler (the reference takes 200)")
    mc.add_argument("--seed", type=int, default=1)
    mc.add_argument("--out", default="build/mc", help="folder for the result files")
    mc.add_argument("--report", default="reports/mc.md", help="report; its summary goes beside it as .csv")
    mc.add_argument("--compare", help="a committed summary that the sigmas of this run must match")
    mc.set_defaults(run=_mc)

    pelgrom = sub.add_parser("pelgrom", help="mismatch sigma against a hand calculation from the threshold sigmas")
    pelgrom.add_argument("--cell", default="etlow_inv_1")
    pelgrom.add_argument("--supply", choices=["nom", "mid", "near"], default="near")
    pelgrom.add_argument("--sampler", choices=["random", "lhs", "sobol"], default="lhs")
    pelgrom.add_argument("-n", type=int, default=100)
    pelgrom.add_argument("--seed", type=int, default=1)
    pelgrom.add_argument("--out", default="build/mc")
    pelgrom.set_defaults(run=_pelgrom)

    replay = sub.add_parser("replay", help="a reference's own draws run again through the samplers' decks")
    replay.add_argument("--cell", default="etlow_a21oi_1")
    replay.add_argument("--supply", choices=["nom", "mid", "near"], default="near")
    replay.add_argument("--variation", choices=["mismatch", "process", "both"], default="both")
    replay.add_argument("-n", type=int, default=200, help="samples of the reference (default 200)")
    replay.add_argument("--seed", type=int, default=1000, help="first seed of the reference's block (default 1000)")
    replay.add_argument("--blocks", type=int, nargs="*", default=[],
                        help="first seeds of other blocks whose reference sigmas go beside this one")
    replay.add_argument("--out", default="build/mc", help="folder for the result files")
    replay.add_argument("--report", default="reports/replay.md")
    replay.set_defaults(run=_replay)

    boot = sub.add_parser("boot", help="bootstrap intervals on sigma, skewness and the 3-sigma quantile, and the tail flag")
    boot.add_argument("--input", nargs="+", default=["build/mc"], help="result files or folders of etlow mc")
    boot.add_argument("--runs", default="*_reference_n*", help="result names to read from a folder")
    boot.add_argument("--report", default="reports/boot.md", help="report; its summary goes beside it as .csv")
    boot.add_argument("--compare", help="a committed summary that the figures of this run must match")
    boot.set_defaults(run=_boot)

    paths = sub.add_parser("paths", help="whole timed paths of OpenSTA against ngspice, with SPEF and SDF")
    paths.add_argument("--supply", choices=["nom", "mid", "near"])
    paths.add_argument("--corner", choices=["typical", "slow", "fast", "skewed"], default="typical")
    paths.add_argument("--temp", type=float, choices=[-40, 125], help="one temperature of the slow or fast corner")
    paths.add_argument("--design", nargs="+", help="designs of the designs file (default: every one)")
    paths.add_argument("--designs", default="tests/cases/paths/designs.toml")
    paths.add_argument("--output", nargs="+", help="outputs of each design to time (default: every one); the "
                       "design is still mapped, made legal and checked whole")
    paths.add_argument("--lib", default="lib", help="the folder of the libraries")
    paths.add_argument("--library", nargs="+", help="libraries of our cells, lib/etlow_CORNER.lib, instead of --supply")
    paths.add_argument("--rows", help="the row of every path (default: paths.csv in --out)")
    paths.add_argument("--out", default="build/paths")
    paths.add_argument("--report", help="a Markdown report of every path")
    paths.add_argument("--pending", help="the pending list, which must name every path past our goal of 5 %%")
    paths.set_defaults(run=_paths)

    power = sub.add_parser("power", help="the energy tables of written libraries with each point's tail up to its "
                           "cell's energy window added")
    power.add_argument("library", nargs="+", help="libraries written by etlow lib (etlow_CORNER.lib or twins_CORNER.lib)")
    power.add_argument("--out", help="folder for the rewritten libraries (default: each in place)")
    power.add_argument("--report", help="a Markdown report of the tails of every library")
    power.set_defaults(run=_power)

    report = sub.add_parser("report", help="reports/cells.md from the libraries in lib/")
    report.add_argument("--root", default=".")
    report.set_defaults(run=_report)
    return top


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (kit.KitError, spice.SpiceError, CharacterisationError, CornerError, MonteCarloError, liberty.LibertyError,
            ReportError, StageError, WaveformError, ChainError, EdgeError, PathError, LegalError, SensitiseError,
            OSError) as error:
        print(f"etlow: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
