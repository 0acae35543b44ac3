import math
from decimal import Decimal
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from . import kit

# attributes whose values the written header takes from the kit's typical library
HEADER_ATTRIBUTES = [
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]
COMPLEX_ATTRIBUTES = ["capacitive_load_unit"]
TIME_SCALE = 1e9          # seconds to ns
CAP_SCALE = 1e12          # farads to pF
ENERGY_SCALE = 1e12       # joules to pF V^2
POWER_SCALE = 1e9         # watts to nW
UNITS = {"time_unit": '"1ns"', "voltage_unit": '"1V"', "leakage_power_unit": '"1nW"'}


class LibertyError(Exception):
    pass


def read_library(path, error=LibertyError):
    """The parsed library, or the error class given, for a file that cannot be read or parsed."""
    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from failure
    except LibertyParserError as failure:
        raise error(f"{path} is not readable Liberty: {failure}") from failure


def header_text(path) -> str:
    text = open(path).read()
    end = text.find("\n    cell (")
    if end < 0:
        end = text.find("cell (")
    if end < 0:
        raise LibertyError(f"{path} holds no cell, so its header cannot be cut out")
    return text[:end] + "\n}\n"


def read_header(path=None) -> dict:
    """The header attributes of a Liberty file, as written there (strings keep their quotes)."""
    path = path or kit.twin_liberty()
    try:
        library = parse_liberty(header_text(path))
    except Exception as error:
        raise LibertyError(f"cannot parse the header of {path}: {error}") from None
    found = {}
    for name in HEADER_ATTRIBUTES:
        value = library.get(name)
        if value is None:
            raise LibertyError(f"{path} has no {name}")
        found[name] = value
    for name in COMPLEX_ATTRIBUTES:
        values = library.get(name)
        if values is None:
            raise LibertyError(f"{path} has no {name}")
        found[name] = values
    return found


def check_units(header: dict):
    """The writer scales to ns, pF, V and nW, so a header in other units is refused."""
    for name, unit in UNITS.items():
        if str(header[name]) != unit:
            raise LibertyError(f"the header's {name} is {header[name]}, and the writer needs {unit}")
    scale, unit = header["capacitive_load_unit"]
    if float(scale) != 1.0 or str(unit).strip('"').lower() != "pf":
        raise LibertyError(f"the header's capacitive_load_unit is {scale}, {unit}, and the writer needs 1, pf")


def _attribute(value) -> str:
    if isinstance(value, float):
        return number(value)
    return str(value)


def number(value: float) -> str:
    text = np.format_float_positional(float(value), precision=6, unique=False, fractional=False, trim="-")
    return text.rstrip(".") if "." in text else text


def row(values, scale=1.0) -> str:
    return ", ".join(number(value * scale) for value in values)


# WRITER

@dataclass
class Table:
    name: str                     # cell_rise, cell_fall, rise_transition, fall_transition
    slews: list                   # s
    loads: list                   # F
    values: np.ndarray            # s


@dataclass
class Timing:
    related_pin: str
    sense: str
    tables: list
    when: str = ""
    sdf_cond: str = ""
    sigmas: list = field(default_factory=list)    # LVF: Tables named in SIGMA_TABLES, values in s


# LVF sigma tables of a timing group, each written with sigma_type : early_and_late
SIGMA_TABLES = ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition")
SIGMA_TYPE = "early_and_late"


@dataclass
class InternalPower:
    related_pin: str
    tables: list                  # rise_power and fall_power, values in J
    when: str = ""


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = 0.0
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    max_transition: float = 0.0
    function: str = ""
    max_capacitance: float = 0.0
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)


@dataclass
class CellView:
    name: str
    area: float
    pins: list
    leakage: list = field(default_factory=list)       # (when, W) for every input state


def template_name(table: Table) -> str:
    kind = "energy" if table.name.endswith("_power") else "lvf" if table.name.startswith("ocv_sigma") else "delay"
    return f"{kind}_template_{len(table.slews)}x{len(table.loads)}"


def write(path, library: str, corner: str, process: float, vdd: float, temp: float,
          driver_slews: list, cells: list, generator: str, header: dict, drives: dict | None = None):
    check_units(header)
    lines = [f"/* Written by {generator}. */", f'library ("{library}") {{', '    technology (cmos);']
    for name in HEADER_ATTRIBUTES:
        lines.append(f"    {name} : {_attribute(header[name])};")
    scale, unit = header["capacitive_load_unit"]
    lines.append(f"    capacitive_load_unit ({number(scale)}, {unit});")
    lines += [
        f"    nom_process : {number(process)};",
        f"    nom_voltage : {number(vdd)};",
        f"    nom_temperature : {number(temp)};",
        f'    operating_conditions ("{corner}") {{',
        f"        process : {number(process)};",
        f"        voltage : {number(vdd)};",
        f"        temperature : {number(temp)};",
        "        tree_type : balanced_tree;",
        "    }",
        f'    default_operating_conditions : "{corner}";',
        f'    voltage_map ("VPWR", {number(vdd)});',
        '    voltage_map ("VGND", 0);',
        f'    voltage_map ("VPB", {number(vdd)});',
        '    voltage_map ("VNB", 0);',
        f"    default_max_transition : {number(max(driver_slews) * TIME_SCALE)};",
    ]

    lines += waveform_lines(driver_slews, drives)

    # TEMPLATES
    shapes = sorted({template_name(table): (len(table.slews), len(table.loads))
                     for cell in cells for pin in cell.pins for group in pin.timings + pin.powers
                     for table in group.tables + getattr(group, "sigmas", [])}.items())
    for name, (rows, columns) in shapes:
        energy = name.startswith("energy")
        lines += [
            f'    {"power_lut_template" if energy else "lu_table_template"} ("{name}") {{',
            f"        variable_1 : {'input_transition_time' if energy else 'input_net_transition'};",
            "        variable_2 : total_output_net_capacitance;",
            f'        index_1 ("{", ".join(str(k + 1) for k in range(rows))}");',
            f'        index_2 ("{", ".join(str(k + 1) for k in range(columns))}");',
            "    }",
        ]

    for cell in cells:
        lines += _cell(cell, drives or {})
    lines.append("}")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def waveform_lines(driver_slews: list, drives: dict | None) -> list[str]:
    """Without drives, one straight ramp for every input whose 20 to 80 % time is the index slew, so the
    full swing takes slew / 0.6. With drives, one named waveform for each input and input edge."""
    lines = [
        '    lu_table_template ("driver_waveform_template") {',
        "        variable_1 : input_net_transition;",
        "        variable_2 : normalized_voltage;",
        '        index_1 ("1, 2");',
        '        index_2 ("1, 2");',
        "    }",
    ]
    if not drives:
        lines += [
            '    normalized_driver_waveform ("driver_waveform_template") {',
            f'        index_1 ("{row(driver_slews, TIME_SCALE)}");',
            '        index_2 ("0, 0.5, 1");',
            "        values ( \\",
        ]
        waveform = [f'            "{row([0, slew / 1.2, slew / 0.6], TIME_SCALE)}"' for slew in driver_slews]
        return lines + [", \\\n".join(waveform) + ");", "    }"]
    # inputs that share one edge name the same two groups
    for drive in {drive.name: drive for drive in drives.values()}.values():
        missing = sorted(set(driver_slews) - set(drive.slews))
        if missing:
            raise LibertyError(f"the waveform {drive.name} has no row at the library's slew {missing[0] * 1e12:.4g} ps")
        for edge in ("rise", "fall"):
            lines += [
                '    normalized_driver_waveform ("driver_waveform_template") {',
                f'        driver_waveform_name : "{drive.name}_{edge}";',
                f'        index_1 ("{row(drive.slews, TIME_SCALE)}");',
                f'        index_2 ("{", ".join(number(level) for level in drive.levels)}");',
                "        values ( \\",
                ", \\\n".join(f'            "{row(times, TIME_SCALE)}"' for times in drive.rows(edge)) + ");",
                "    }",
            ]
    return lines


def _cell(cell: CellView, drives: dict) -> list[str]:
    lines = [f'    cell ("{cell.name}") {{', f"        area : {number(cell.area)};"]
    for when, power in cell.leakage:
        lines += ["        leakage_power () {", f"            value : {number(power * POWER_SCALE)};",
                  f'            when : "{when}";', "        }"]
    if cell.leakage:
        mean = sum(power for _, power in cell.leakage) / len(cell.leakage)
        lines.append(f"        cell_leakage_power : {number(mean * POWER_SCALE)};")
    for name, kind, bias in [("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
                             ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")]:
        lines.append(f'        pg_pin ("{name}") {{')
        lines.append(f"            pg_type : {kind};")
        lines.append(f'            voltage_name : "{name}";')
        if bias:
            lines.append(f'            related_bias_pin : "{bias}";')
        else:
            lines.append("            physical_connection : device_layer;")
        lines.append("        }")
    for pin in cell.pins:
        lines.append(f'        pin ("{pin.name}") {{')
        lines.append(f"            direction : {pin.direction};")
        lines.append('            related_power_pin : "VPWR";')
        lines.append('            related_ground_pin : "VGND";')
        if pin.direction == "input":
            lines.append(f"            capacitance : {number(pin.capacitance * CAP_SCALE)};")
            lines.append(f"            rise_capacitance : {number(pin.rise_capacitance * CAP_SCALE)};")
            lines.append(f"            fall_capacitance : {number(pin.fall_capacitance * CAP_SCALE)};")
            lines.append(f"            max_transition : {number(pin.max_transition * TIME_SCALE)};")
            if drives:
                if (cell.name, pin.name) not in drives:
                    raise LibertyError(f"no driver waveform for {cell.name}/{pin.name}")
                name = drives[(cell.name, pin.name)].name
                lines.append(f'            driver_waveform_rise : "{name}_rise";')
                lines.append(f'            driver_waveform_fall : "{name}_fall";')
        else:
            lines.append(f'            function : "{pin.function}";')
            lines.append(f"            max_capacitance : {number(pin.max_capacitance * CAP_SCALE)};")
            lines.append(f"            max_transition : {number(pin.max_transition * TIME_SCALE)};")
            for timing in pin.timings:
                lines += _timing(timing)
            for power in pin.powers:
                lines += _power(power)
        lines.append("        }")
    lines.append("    }")
    return lines


def _timing(timing: Timing) -> list[str]:
    lines = ["            timing () {",
             f'                related_pin : "{timing.related_pin}";',
             f"                timing_sense : {timing.sense};",
             "                timing_type : combinational;"]
    if timing.when:
        lines += [f'                when : "{timing.when}";', f'                sdf_cond : "{timing.sdf_cond}";']
    lines += _tables(timing.tables, TIME_SCALE)
    wrong = [table.name for table in timing.sigmas if table.name not in SIGMA_TABLES]
    if wrong:
        raise LibertyError(f"{wrong[0]} is not an LVF table of a timing group ({', '.join(SIGMA_TABLES)})")
    lines += _tables(timing.sigmas, TIME_SCALE, sigma_type=SIGMA_TYPE)
    lines.append("            }")
    return lines


def _power(power: InternalPower) -> list[str]:
    lines = ["            internal_power () {", f'                related_pin : "{power.related_pin}";']
    if power.when:
        lines.append(f'                when : "{power.when}";')
    lines += _tables(power.tables, ENERGY_SCALE)
    lines.append("            }")
    return lines


def _tables(tables: list, scale: float, sigma_type: str = "") -> list[str]:
    lines = []
    for table in tables:
        lines.append(f'                {table.name} ("{template_name(table)}") {{')
        if sigma_type:
            lines.append(f"                    sigma_type : {sigma_type};")
        lines.append(f'                    index_1 ("{row(table.slews, TIME_SCALE)}");')
        lines.append(f'                    index_2 ("{row(table.loads, CAP_SCALE)}");')
        body = [f'                        "{row(values, scale)}"' for values in table.values]
        lines.append("                    values ( \\\n" + ", \\\n".join(body) + ");")
        lines.append("                }")
    return lines


# READING

def verilog_delays(path: Path, cell: str) -> dict | None:
    """cell_rise and cell_fall in ns of each arc at the geometric middle of its slew and load index.

    The base index is geometric and refinement only adds points, so that entry is one of the first grid.
    """
    library = parse_liberty(Path(path).read_text())
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if not groups:
        return None
    delays = {}
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            delays[related] = tuple(_middle_entry(timing.get_groups(name)[0]) for name in ("cell_rise", "cell_fall"))
    return delays


def middle_position(index) -> int:
    """The place in an ascending index nearest its geometric middle."""
    index = np.asarray(index, dtype=float)
    return int(np.argmin(abs(np.log(index) - np.log(np.sqrt(index[0] * index[-1])))))


def _middle_entry(table) -> float:
    values = table.get_array("values")
    entry = [middle_position(np.array(table.get_array(axis)).ravel()) for axis in ("index_1", "index_2")]
    return float(values[entry[0], entry[1]])


def _descale(value, scale: float) -> float:
    """A value in the library's unit back in SI, scaled in decimal so that 2.2 ns reads as 2.2e-9 s exactly."""
    return float(Decimal(repr(float(value))).scaleb(-round(math.log10(scale))))


def timing_index(path: Path, cell: str) -> dict:
    """The slew (s) and load (F) index of each input's timing groups in a written library."""
    library = parse_liberty(Path(path).read_text())
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if not groups:
        raise LibertyError(f"{path} holds no cell {cell}")
    found = {}
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            table = timing.get_groups("cell_rise")[0]
            # scaled in decimal, so 2.2 ns reads as 2.2e-9 s exactly
            index = tuple(tuple(_descale(value, scale) for value in np.array(table.get_array(axis)).ravel())
                          for axis, scale in (("index_1", TIME_SCALE), ("index_2", CAP_SCALE)))
            if found.setdefault(related, index) != index:
                raise LibertyError(f"{path}: the timing groups of {cell} from {related} differ in their index")
    return found


def _timing_groups(path: Path):
    """(cell name, related pin, timing group) of every timing group of a library."""
    library = parse_liberty(Path(path).read_text())
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                yield name, str(timing["related_pin"]).strip('"'), timing


def default_tables(path: Path) -> dict:
    """The tables of the groups without when, by (cell, related pin, sense, table name)."""
    found = {}
    for name, related, timing in _timing_groups(path):
        if timing.get("when") is not None:
            continue
        sense = str(timing["timing_sense"])
        for table_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            group = timing.get_groups(table_name)[0]
            found[(name, related, sense, table_name)] = (
                np.array(group.get_array("index_1")).ravel(), np.array(group.get_array("index_2")).ravel(),
                group.get_array("values"))
    return found


def table_arrays(group, scale: float, where: str) -> tuple[list, list, np.ndarray]:
    """(slews in s, loads in F, values over scale) of one table group; values that do not fill the index fail."""
    slews = [_descale(value, TIME_SCALE) for value in np.array(group.get_array("index_1")).ravel()]
    loads = [_descale(value, CAP_SCALE) for value in np.array(group.get_array("index_2")).ravel()]
    values = np.asarray(group.get_array("values"), dtype=float) / scale
    if values.shape != (len(slews), len(loads)):
        raise LibertyError(f"{where} holds {values.shape} values on a {len(slews)} by {len(loads)} index")
    return slews, loads, values


def timing_tables(path: Path) -> dict:
    """Every timing group's tables in seconds and farads, by (cell, related pin, when, sense); when is ""
    in a group without it."""
    found = {}
    for name, related, timing in _timing_groups(path):
        when = str(timing.get("when") or "").strip('"')
        tables = {}
        for table_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            slews, loads, values = table_arrays(timing.get_groups(table_name)[0], TIME_SCALE,
                                                f"{path}: {name} {related} '{when}' {table_name}")
            tables[table_name] = (np.array(slews), np.array(loads), values)
        key = (name, related, when, str(timing["timing_sense"]))
        if key in found:
            raise LibertyError(f"{path}: {name} has two {key[3]} timing groups from {related} with when '{when}'")
        found[key] = tables
    return found


def sigma_tables(path: Path) -> dict:
    """Every LVF sigma table of every timing group, in seconds and farads, by (cell, related pin, when, sense,
    table name). A sigma table whose sigma_type is not early_and_late, a table of another name that begins
    ocv_sigma, or a table whose values do not fill its index fails."""
    found = {}
    for name, related, timing in _timing_groups(path):
        when = str(timing.get("when") or "").strip('"')
        sense = str(timing["timing_sense"])
        for group in timing.groups:
            table_name = group.group_name
            if not table_name.startswith("ocv_sigma"):
                continue
            where = f"{path}: {name} {related} '{when}' {table_name}"
            if table_name not in SIGMA_TABLES:
                raise LibertyError(f"{where} is not an LVF table that etlow writes ({', '.join(SIGMA_TABLES)})")
            kind = str(group.get("sigma_type") or "").strip('"')
            if kind != SIGMA_TYPE:
                raise LibertyError(f"{where} has sigma_type '{kind}', not {SIGMA_TYPE}")
            key = (name, related, when, sense, table_name)
            if key in found:
                raise LibertyError(f"{where} is written twice")
            found[key] = table_arrays(group, TIME_SCALE, where)
    return found


def pin_capacitances(path: Path) -> dict:
    """(cell, pin, input edge) -> F, from rise_capacitance and fall_capacitance of every input pin."""
    library = parse_liberty(Path(path).read_text())
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            if str(pin.get("direction")) != "input":
                continue
            pin_name = str(pin.args[0]).strip('"')
            for edge in ("rise", "fall"):
                value = pin.get(f"{edge}_capacitance")
                try:
                    farads = _descale(value, CAP_SCALE)
                except (TypeError, ValueError):
                    raise LibertyError(f"{path}: {cell_name}/{pin_name} has no {edge}_capacitance") from None
                if not (math.isfinite(farads) and farads > 0):
                    raise LibertyError(f"{path}: {cell_name}/{pin_name} {edge}_capacitance {value} is not positive")
                found[(cell_name, pin_name, edge)] = farads
    return found


def named_waveforms(path: Path, library=None) -> dict:
    """Every normalized_driver_waveform of a library by its name, as (slews, levels, rows) in seconds."""
    library = library or parse_liberty(Path(path).read_text())
    named = {}
    for group in library.get_groups("normalized_driver_waveform"):
        name = group.get("driver_waveform_name")
        if name is None:
            continue
        try:
            slews = tuple(_descale(value, TIME_SCALE) for value in np.array(group.get_array("index_1")).ravel())
            levels = tuple(float(value) for value in np.array(group.get_array("index_2")).ravel())
            values = np.atleast_2d(np.asarray(group.get_array("values"), dtype=float))
        except (TypeError, ValueError) as error:
            raise LibertyError(f"{path}: the driver waveform {name} is garbled ({error})") from None
        rows = tuple(tuple(_descale(value, TIME_SCALE) for value in row) for row in values)
        name = str(name).strip('"')
        if name in named:
            raise LibertyError(f"{path}: the driver waveform {name} is given twice")
        named[name] = (slews, levels, rows)
    return named


def waveform_drive(named: dict, names: list, where: str):
    """The Drive of an input from its rising and falling waveform names."""
    from .drive import Drive, DriveError, check_slews
    for name in names:
        if name not in named:
            raise LibertyError(f"{where} names the driver waveform {name}, which the library lacks")
    (slews, levels, rise), (fall_slews, fall_levels, fall) = named[names[0]], named[names[1]]
    if (slews, levels) != (fall_slews, fall_levels):
        raise LibertyError(f"{where}: its rise and fall waveforms differ in their index")
    try:
        found = Drive(names[0].removesuffix("_rise"), levels, slews, rise, fall)
        check_slews(found)
    except DriveError as error:
        raise LibertyError(f"{where}: {error}") from None
    return found


def driver_waveforms(path: Path) -> dict:
    """The named driver waveforms of the input pins, as (cell, pin) -> Drive. A library whose pins name
    none gives an empty dict, and its inputs take the straight ramp; one that names them for some inputs
    only is refused."""
    library = parse_liberty(Path(path).read_text())
    named = named_waveforms(path, library)
    found, bare = {}, []
    for cell in library.get_groups("cell"):
        cell_name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            if str(pin.get("direction")) != "input":
                continue
            names = [pin.get(f"driver_waveform_{edge}") for edge in ("rise", "fall")]
            if names == [None, None]:
                bare.append(f"{cell_name}/{str(pin.args[0]).strip(chr(34))}")
                continue
            pin_name = str(pin.args[0]).strip('"')
            where = f"{path}: {cell_name}/{pin_name}"
            if None in names:
                raise LibertyError(f"{where} names a driver waveform for one edge only")
            found[(cell_name, pin_name)] = waveform_drive(named, [str(name).strip('"') for name in names], where)
    if found and bare:
        raise LibertyError(f"{path}: {bare[0]} names no driver waveform while other inputs do")
    return found
