import os
import re
import signal
import subprocess
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

from .liberty import read_library

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "legal.tcl"
TIMEOUT = 300  # seconds for one OpenROAD run
BUFFER = "etlow_buf_1"  # input port buffers
PASSES = 3  # repair_design runs in one legalisation

# SKY130 HD ROW
SITE = Decimal("0.46")  # um
ROW = Decimal("2.72")  # um
PIN_HALF = Decimal("0.085")  # um, half the li1 minimum width
PIN_BOTTOM = Decimal("1.275")
PIN_TOP = Decimal("1.445")
RAIL_HALF = Decimal("0.24")  # um

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


class LegalError(Exception):
    pass


@dataclass(frozen=True)
class Violator:
    check: str  # max slew, max capacitance or max fanout
    pin: str
    limit: float
    value: float
    slack: float


@dataclass
class Legalised:
    netlist: Path
    log: Path
    buffers: int  # inserted by repair_design
    resized: int
    port_buffers: int  # inserted by buffer_ports
    violators: list[Violator]


# ABSTRACT LEF

def _micron(value: Decimal) -> str:
    return f"{value:.3f}"


def _sites(area: float, pins: int) -> int:
    # Decimal keeps an area of exactly n sites at n, where float division can land a hair above
    needed = (Decimal(repr(area)) / (ROW * SITE)).to_integral_value(rounding=ROUND_CEILING)
    return max(2, int(needed), pins)


def _macro(name: str, area: float, pins: list[tuple[str, str]]) -> list[str]:
    width = _sites(area, len(pins)) * SITE
    lines = [f"MACRO {name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {_micron(width)} BY {_micron(ROW)} ;",
             "  SYMMETRY X Y R90 ;",
             "  SITE unithd ;"]

    for column, (pin, direction) in enumerate(pins):
        centre = SITE / 2 + column * SITE
        lines += [f"  PIN {pin}",
                  f"    DIRECTION {direction} ;",
                  "    USE SIGNAL ;",
                  "    PORT",
                  "      LAYER li1 ;",
                  f"        RECT {_micron(centre - PIN_HALF)} {_micron(PIN_BOTTOM)} "
                  f"{_micron(centre + PIN_HALF)} {_micron(PIN_TOP)} ;",
                  "    END",
                  f"  END {pin}"]

    for pin, use, height in (("VPWR", "POWER", ROW), ("VGND", "GROUND", Decimal(0))):
        lines += [f"  PIN {pin}",
                  "    DIRECTION INOUT ;",
                  f"    USE {use} ;",
                  "    PORT",
                  "      LAYER met1 ;",
                  f"        RECT 0.000 {_micron(height - RAIL_HALF)} {_micron(width)} "
                  f"{_micron(height + RAIL_HALF)} ;",
                  "    END",
                  f"  END {pin}"]

    return lines + [f"END {name}", ""]


def abstract_lef(liberty: Path, out: Path) -> None:
    liberty = Path(liberty)
    library = read_library(liberty, LegalError)

    cells = library.get_groups("cell")
    if not cells:
        raise LegalError(f"{liberty} holds no cell")

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for cell in cells:
        name = str(cell.args[0]).strip('"')
        area = cell.get("area")
        if area is None or float(area) <= 0:
            raise LegalError(f"{liberty}: cell {name} has no area")

        pins = []
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            direction = str(pin.get("direction") or "").strip('"')
            if direction not in DIRECTIONS:
                raise LegalError(f"{liberty}: pin {name}/{pin_name} has direction '{direction}'")
            pins.append((pin_name, DIRECTIONS[direction]))
        lines += _macro(name, float(area), pins)

    lines.append("END LIBRARY")
    Path(out).write_text("\n".join(lines) + "\n")


# CHECK REPORT

COLUMNS = {"max slew": "Slew", "max capacitance": "Cap", "max fanout": "Fanout"}
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
HEADER = re.compile(r"Pin\s+Limit\s+(\w+)\s+Slack")
RULE = re.compile(r"-{8,}")
LINE = re.compile(rf"(?P<pin>\S+)\s+(?P<limit>{NUMBER})\s+(?P<value>{NUMBER})\s+(?P<slack>{NUMBER})"
                  r"\s+\((?P<state>VIOLATED|MET)\)")


def violators(report: str) -> list[Violator]:
    found = []
    check = None
    expect = "title"  # then header, rule and rows
    for number, line in enumerate(report.splitlines(), start=1):
        text = line.strip()
        if not text:
            continue

        if text in COLUMNS:
            check, expect = text, "header"
            continue

        header = HEADER.fullmatch(text)
        if expect == "header" and header and header[1] == COLUMNS[check]:
            expect = "rule"
            continue
        if expect == "rule" and RULE.fullmatch(text):
            expect = "rows"
            continue

        row = LINE.fullmatch(text)
        if expect == "rows" and row:
            if row["state"] == "VIOLATED":
                found.append(Violator(check, row["pin"], float(row["limit"]), float(row["value"]),
                                      float(row["slack"])))
            continue

        raise LegalError(f"line {number} of the check report does not parse: {text!r}")
    return found


# WIRED LIBRARY

CAP_SCALE = 1e12  # farads to pF, the library's capacitance unit


def wired_library(liberty: Path, out: Path, wire: float) -> Path:
    """A copy of the library whose input pins carry the capacitance of their wire (F) as well, so that a
    repair on it without parasitics sees each load as a check on fixed wires per load pin does."""
    liberty = Path(liberty)
    library = read_library(liberty, LegalError)
    cells = library.get_groups("cell")
    if not cells:
        raise LegalError(f"{liberty} holds no cell")
    for cell in cells:
        for pin in cell.get_groups("pin"):
            if str(pin.get("direction") or "").strip('"') != "input":
                continue
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                value = pin.get(name)
                if value is None:
                    raise LegalError(f"{liberty}: input {str(cell.args[0]).strip(chr(34))}/"
                                     f"{str(pin.args[0]).strip(chr(34))} has no {name}")
                pin[name] = round(float(value) + wire * CAP_SCALE, 9)
    Path(out).write_text(str(library) + "\n")
    return Path(out)


# REPAIR

def _count(pattern: str, log: str) -> int:
    return sum(int(match) for match in re.findall(pattern, log))


def legalise(liberty: Path, netlist: Path, top: str, out: Path, work: Path, load: float,
             driver=("etlow_buf_1", "X"), margin: float = 10, parasitics: str = "placement",
             avoid: tuple = ()) -> Legalised:
    """repair_design on a placement of the netlist. parasitics "placement" estimates the wires from the
    placement, and "none" leaves them to the library, as wired_library writes it. The cells of avoid are
    never inserted or sized to."""
    if parasitics not in ("placement", "none"):
        raise LegalError(f"no parasitics {parasitics!r}: placement or none")
    liberty, netlist, out, work = (Path(path).resolve() for path in (liberty, netlist, out, work))
    design = f"{top} ({netlist.name})"
    for path in (liberty, netlist):
        if not path.is_file():
            raise LegalError(f"{design}: {path} does not exist")

    if not os.environ.get("FLOW_HOME"):
        raise LegalError(f"{design}: FLOW_HOME does not name the OpenROAD flow scripts")
    flow_home = Path(os.environ["FLOW_HOME"])
    tech_lef = flow_home / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"
    if not tech_lef.is_file():
        raise LegalError(f"{design}: no sky130hd technology LEF at {tech_lef}")

    work.mkdir(parents=True, exist_ok=True)
    cell_lef = work / f"{liberty.stem}.lef"
    report = work / f"{top}.check.rpt"
    log = work / f"{top}.legal.log"
    try:
        abstract_lef(liberty, cell_lef)
    except LegalError as error:
        raise LegalError(f"{design}: {error}") from error

    # Outputs of an earlier run are removed so that one left behind is never taken for this run's
    for stale in (out, report):
        stale.unlink(missing_ok=True)

    cell, pin = driver
    environment = dict(os.environ, FLOW_HOME=str(flow_home), LEGAL_TECH_LEF=str(tech_lef),
                       LEGAL_CELL_LEF=str(cell_lef), LEGAL_LIBERTY=str(liberty), LEGAL_NETLIST=str(netlist),
                       LEGAL_TOP=top, LEGAL_DRIVER=cell, LEGAL_DRIVER_PIN=pin, LEGAL_BUFFER=BUFFER,
                       LEGAL_LOAD=repr(float(load)), LEGAL_OUT=str(out), LEGAL_REPORT=str(report),
                       LEGAL_MARGIN=repr(float(margin)), LEGAL_PARASITICS=parasitics, LEGAL_AVOID=" ".join(avoid),
                       LEGAL_PASSES=str(PASSES))
    with log.open("w") as stream:
        try:
            process = subprocess.Popen(["openroad", "-no_init", "-exit", str(SCRIPT)], stdout=stream,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=work,
                                       env=environment, start_new_session=True)
        except FileNotFoundError as error:
            raise LegalError(f"{design}: openroad is not on PATH") from error

        # Kill the whole process group, so that no child process outlives a hung run
        try:
            process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LegalError(f"openroad did not finish {design} in {TIMEOUT} s, see {log}") from error

    said = log.read_text()
    errors = [line.strip() for line in said.splitlines() if line.lstrip().startswith("[ERROR")]
    if process.returncode != 0 or errors:
        last = errors or said.strip().splitlines()[-6:]
        raise LegalError(f"openroad failed on {design} (exit {process.returncode}): " + " | ".join(last))
    if not out.is_file():
        raise LegalError(f"openroad wrote no netlist for {design}, see {log}")
    if not report.is_file():
        raise LegalError(f"openroad wrote no check report for {design}, see {log}")

    try:
        remaining = violators(report.read_text())
    except LegalError as error:
        raise LegalError(f"{design}: {error}") from error

    return Legalised(netlist=out, log=log,
                     buffers=_count(r"\[INFO RSZ-\d+\] Inserted (\d+) buffers in \d+ nets\.", said),
                     resized=_count(r"\[INFO RSZ-\d+\] Resized (\d+) instances", said),
                     port_buffers=_count(r"\[INFO RSZ-\d+\] Inserted (\d+) \S+ input buffers\.", said),
                     violators=remaining)
