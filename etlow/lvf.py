"""LVF sigma tables read back through OpenSTA (design review case DR20).

OpenSTA reads an LVF group with a misspelt name, or with a sigma_type that it does not know, without a
warning: it drops the one and times the other with a sigma of zero. So the written sigmas of one arc are read
back through OpenSTA itself, at one point of their index, on a one-stage design with a lumped load: the delay
sigma of each output edge from report_checks -fields variation, and both sigmas of each edge from
report_dcalc. sta_pocv_mode is set to normal before any library is read, because switching it after timing
ends OpenSTA with a segmentation fault. OpenSTA runs as the timed paths run it (paths.run_sta), so a warning
or an error fails the read-back.
"""
import re
from pathlib import Path

from . import liberty, paths

DIGITS = 6
# a reported sigma agrees with the written one within a unit of the last digit that OpenSTA prints
TOLERANCE_NS = 1.5 * 10 ** -DIGITS

EDGE_MARK = {"^": "rise", "v": "fall"}


class LvfError(Exception):
    pass


def verilog(cell: str, pin: str, output: str, side: dict) -> str:
    """One instance of cell between ports of the same names, its output on the port y."""
    inputs = [pin, *side]
    connections = ", ".join([f".{name}({name})" for name in inputs] + [f".{output}(y)"])
    declarations = "\n".join(f"  input {name};" for name in inputs)
    return (f"module top ({', '.join([*inputs, 'y'])});\n{declarations}\n  output y;\n"
            f"  {cell} u1 ({connections});\nendmodule\n")


def script(library: Path, netlist: Path, pin: str, output: str, side: dict, slew: float, load: float) -> list[str]:
    """Tcl lines that read the one-stage netlist, drive pin with slew (s), hold the other inputs at the levels
    of side ({pin: 0 or 1}) and load the output with load (F), and print the delay sigma of the path to each
    output edge and OpenSTA's delay calculation."""
    return [
        "set sta_pocv_mode normal",
        f"read_liberty {{{library}}}",
        f"read_verilog {{{netlist}}}",
        "link_design top",
        "create_clock -name clk -period 1000000",
        "set_input_delay 0 -clock clk [all_inputs]",
        "set_output_delay 0 -clock clk [get_ports y]",
        f"set_input_transition {liberty.number(slew * liberty.TIME_SCALE)} [get_ports {pin}]",
        f"set_load {liberty.number(load * liberty.CAP_SCALE)} [get_ports y]",
        *[f"set_case_analysis {level} [get_ports {name}]" for name, level in side.items()],
        "puts \"== checks rise\"",
        f"report_checks -through [get_pins u1/{pin}] -rise_to [get_ports y] -fields {{variation}} -digits {DIGITS}",
        "puts \"== checks fall\"",
        f"report_checks -through [get_pins u1/{pin}] -fall_to [get_ports y] -fields {{variation}} -digits {DIGITS}",
        "puts \"== dcalc\"",
        f"report_dcalc -from [get_pins u1/{pin}] -to [get_pins u1/{output}] -digits {DIGITS}",
        "puts \"== end\"",
    ]


def parse(text: str) -> dict:
    """{(source, output edge, table name): sigma in ns} from the script's output: "checks" for the sigma of the
    path's stage, "early" and "late" for report_dcalc's."""
    if "== end" not in text:
        raise LvfError("OpenSTA stopped before the end of the read-back script")
    found = {}
    checks = re.findall(r"== checks (rise|fall)\n(.*?)(?=\n== )", text, re.S)
    if len(checks) != 2:
        raise LvfError("OpenSTA printed no report_checks of both output edges")
    for edge, body in checks:
        sigmas = re.findall(r"^\s+(-?\d+\.\d+)\s+sigma\s*$", body, re.M)
        if len(sigmas) > 1:
            raise LvfError(f"report_checks to a {edge} output printed {len(sigmas)} stage sigmas on a one-stage path")
        found[("checks", edge, f"ocv_sigma_cell_{edge}")] = float(sigmas[0]) if sigmas else None
    dcalc = text.split("== dcalc", 1)[1]
    arcs = re.split(r"^\S+ ([v^]) -> \S+ ([v^])$", dcalc, flags=re.M)
    if len(arcs) < 4:
        raise LvfError("report_dcalc printed no arc")
    for start in range(1, len(arcs) - 1, 3):
        edge = EDGE_MARK[arcs[start + 1]]
        body = arcs[start + 2]
        for figure, name in (("Delay", f"ocv_sigma_cell_{edge}"), ("Slew", f"ocv_sigma_{edge}_transition")):
            for side in ("early", "late"):
                match = re.search(rf"^{figure} sigma\({side}\) = (-?\d+\.\d+)$", body, re.M)
                found[(side, edge, name)] = float(match.group(1)) if match else None
    return found


def readback(library: Path, cell: str, pin: str, output: str, side: dict, slew: float, load: float,
             expected: dict, work: Path) -> list[str]:
    """Misses of the sigmas that OpenSTA reports for one arc at one point against expected, {table name: s}
    (every table of SIGMA_TABLES). A sigma that OpenSTA does not report, or reports apart from the written one
    by more than a unit of its last printed digit, is a miss."""
    missing = [name for name in liberty.SIGMA_TABLES if name not in expected]
    if missing:
        raise LvfError(f"no written sigma of {missing[0]} to read back")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "top.v"
    netlist.write_text(verilog(cell, pin, output, side))
    try:
        output_text = paths.run_sta(script(Path(library).resolve(), netlist, pin, output, side, slew, load), work,
                                    f"the read-back of {cell}", "readback")
    except paths.PathError as error:
        raise LvfError(str(error)) from None
    reported = parse(output_text)
    misses = []
    for (source, edge, name), value in sorted(reported.items()):
        written = expected[name] * liberty.TIME_SCALE
        where = f"{cell} {pin} to {output} {edge}, {name} by {'report_checks' if source == 'checks' else source}"
        if value is None:
            misses.append(f"{where}: OpenSTA reports no sigma, the library writes {written:.6g} ns")
        elif abs(value - written) > TOLERANCE_NS:
            misses.append(f"{where}: OpenSTA reports {value:.6g} ns, the library writes {written:.6g} ns")
    wanted = {(source, edge, name) for source in ("early", "late") for edge in ("rise", "fall")
              for name in (f"ocv_sigma_cell_{edge}", f"ocv_sigma_{edge}_transition")}
    misses += [f"{cell} {pin} to {output}: report_dcalc printed no {side} {name}"
               for side, edge, name in sorted(wanted - set(reported))]
    return misses
