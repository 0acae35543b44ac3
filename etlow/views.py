from pathlib import Path

from . import cells, liberty
from .characterise import Condition, supplies


def near_library(root=".") -> Path:
    return Path(root) / "lib" / f"etlow_{Condition('tt', 25, supplies()['near']).name}.lib"


def verilog(cell: cells.Cell, delays: dict | None = None) -> str:
    """The functional model; delays maps each input to (rise, fall) in ns for its specify path."""
    expression = cell.function.replace("!", "~")
    ports = [cell.output] + list(cell.inputs)
    power = ["VPWR", "VGND", "VPB", "VNB"]
    lines = [
        f"// {cells.COMMAND} wrote this file: functional model of {cell.name}",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {cell.name} (",
        ",\n".join(f"    {port}" for port in ports),
        "`ifdef USE_POWER_PINS",
        "    ,",
        ",\n".join(f"    {pin}" for pin in power),
        "`endif",
        ");",
        f"    output {cell.output};",
    ]
    lines += [f"    input  {pin};" for pin in cell.inputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    input  {pin};" for pin in power] + ["`endif", ""]
    lines.append(f"    assign {cell.output} = {expression};")
    if delays:
        lines += ["", "    specify"]
        for pin in cell.inputs:
            rise, fall = delays[pin]
            lines.append(f"        ({pin} => {cell.output}) = ({rise:.4g}:{rise:.4g}:{rise:.4g}, "
                         f"{fall:.4g}:{fall:.4g}:{fall:.4g});")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def write_views(root=".") -> list[Path]:
    root = Path(root)
    written = []
    timing = near_library(root)
    for folder in ("netlists", "verilog"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    for cell in cells.CELLS.values():
        spice_path = root / "netlists" / f"{cell.name}.spice"
        spice_path.write_text(f"* {cells.COMMAND} wrote this file: {cell.name}, function {cell.function}, "
                              f"twin {cell.twin}\n{cell.netlist()}")
        verilog_path = root / "verilog" / f"{cell.name}.v"
        delays = liberty.verilog_delays(timing, cell.name) if timing.is_file() else None
        if delays is None:
            print(f"{cells.COMMAND}: {cell.name} gets no specify delays, because {timing} does not hold it")
        verilog_path.write_text(verilog(cell, delays))
        written += [spice_path, verilog_path]
    return written


def build(root=".") -> list[Path]:
    """Writes the netlists and Verilog models, measures the on-currents and writes reports/sizing.md."""
    root = Path(root)
    written = write_views(root)
    balances = cells.onstate_currents()
    (root / "reports").mkdir(parents=True, exist_ok=True)
    path = root / "reports" / "sizing.md"
    path.write_text(cells.report(balances, root))
    written.append(path)
    misses = cells.balance_misses(balances)
    if misses:
        raise cells.CellError("on-currents out of balance (reports/sizing.md): " + "; ".join(misses))
    return written
