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


# STATISTICS

import ast
import math
import numbers
import operator
from collections.abc import Mapping
from dataclasses import dataclass

CELL_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
FET_FILE = "models_fet.spice"
SCORE = "mm_z"
DRAW = "etlow_draw"
MODES = ("mismatch", "process", "both")
DISTRIBUTIONS = ("gauss", "lognormal")
ORIGINS = ("switch", "vary")
SIGMA_TOLERANCE = 0.05     # relative, simulated against computed threshold sigma

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MISMATCH_DRAW = re.compile(r"MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*0\s*,\s*1\.0\s*,\s*1\s*\)", re.IGNORECASE)
RANDOM_CALL = re.compile(r"(?<![\w.])(?:a?gauss|a?unif|limit)\s*\(", re.IGNORECASE)
SWITCH_TERM = re.compile(r"^(.+?)\s*\+\s*((?:\w+\s*\*\s*)*)MC_PR_SWITCH\s*\*\s*(.+?)$", re.IGNORECASE)
SWITCH_DRAWS = (
    ("gauss", False, re.compile(rf"^AGAUSS\(\s*({NUMBER})\s*,\s*({NUMBER})\s*,\s*({NUMBER})\s*\)$", re.IGNORECASE)),
    ("gauss", True, re.compile(rf"^GAUSS\(\s*(0(?:\.0*)?)\s*,\s*({NUMBER})\s*,\s*({NUMBER})\s*\)$", re.IGNORECASE)),
    ("lognormal", False,
     re.compile(rf"^EXP\(\s*AGAUSS\(\s*(0(?:\.0*)?)\s*,\s*({NUMBER})\s*,\s*({NUMBER})\s*\)\s*\)$", re.IGNORECASE)),
)
VARY_LINE = re.compile(r"^\*\s*vary\s+(\w+)\s+(.*?)\s*$", re.IGNORECASE)
VARY_DISTRIBUTIONS = {"gauss": "gauss", "lnorm": "lognormal"}
ASSIGNMENT = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)")
IDENTIFIER = re.compile(r"(?<![\w.])[A-Za-z_]\w*")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}
FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max,
    # random draws read at their nominal
    "agauss": lambda mean, deviation, sigma: mean,
    "gauss": lambda nominal, relative, sigma: nominal,
}


@dataclass(frozen=True)
class ProcessVariable:
    name: str
    nominal: float
    distribution: str  # "gauss" or "lognormal"
    std: float         # absolute, in percent of the nominal, or of the logarithm
    percent: bool
    source: str        # file:line under libs.tech/combined
    origin: str        # "switch" or "vary"

    def __post_init__(self):
        where = f"{self.source}: {self.name}"
        if self.distribution not in DISTRIBUTIONS:
            raise KitError(f"{where} has the distribution {self.distribution!r}, neither gauss nor lognormal")
        if self.origin not in ORIGINS:
            raise KitError(f"{where} comes from {self.origin!r}, neither switch nor vary")
        if self.percent and self.distribution != "gauss":
            raise KitError(f"{where}: only a gauss variable can be given in percent")
        if not math.isfinite(self.nominal):
            raise KitError(f"{where} has the nominal {self.nominal!r}")
        if not (math.isfinite(self.std) and self.std > 0):
            raise KitError(f"{where} has the standard deviation {self.std!r}, not a positive number")

    def value(self, z: float) -> float:
        if self.distribution == "lognormal":
            return self.nominal * math.exp(z * self.std)
        if self.percent:
            return self.nominal * (1 + z * self.std / 100)
        return self.nominal + z * self.std


# EXPRESSIONS

def _evaluate(text: str, lookup, where: str) -> float:
    source = text.strip().strip("'").replace("{", "(").replace("}", ")")
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise KitError(f"{where}: cannot read the expression '{text.strip()}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id.lower())
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return value if isinstance(node.op, ast.UAdd) else -value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            try:
                value = OPERATORS[type(node.op)](walk(node.left), walk(node.right))
            except (ZeroDivisionError, OverflowError):
                value = None
            if not isinstance(value, float):
                raise KitError(f"{where}: '{text.strip()}' has no real value")
            return value
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords
                and node.func.id.lower() in FUNCTIONS):
            try:
                return float(FUNCTIONS[node.func.id.lower()](*[walk(argument) for argument in node.args]))
            except (TypeError, ValueError, OverflowError):
                raise KitError(f"{where}: cannot evaluate '{text.strip()}'") from None
        raise KitError(f"{where}: cannot read the expression '{text.strip()}'")

    return walk(tree)


def _assignments(text: str, start: int = 0) -> list[tuple[str, str, int]]:
    """Every name = value of a statement, with its offset; a value runs up to the next assignment."""
    found = list(ASSIGNMENT.finditer(text, start))
    pairs = []
    for match, following in zip(found, found[1:] + [None]):
        end = following.start() if following else len(text)
        pairs.append((match.group(1), text[match.end():end].strip(), match.start()))
    return pairs


def _names(text: str) -> set[str]:
    return {name.lower() for name in IDENTIFIER.findall(text)} - set(FUNCTIONS)


# LISTINGS

@dataclass(frozen=True)
class _Statement:
    line: int
    text: str
    marks: tuple       # (offset, line) where each joined line starts

    def line_at(self, offset: int) -> int:
        found = self.line
        for start, number in self.marks:
            if start > offset:
                break
            found = number
        return found


@dataclass
class _Listing:
    params: list       # (name, expression, line) of top-level .param
    subckts: dict      # lower-case name -> [_Statement, ...], header first
    varies: list       # (line, text) of vary comments inside a process block


def _statements(lines) -> list[_Statement]:
    """Logical lines: continuations joined, comments between them skipped, ; comments cut."""
    found, text, marks = [], None, []
    for number, line in enumerate(lines, 1):
        stripped = line.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if text is not None:
                marks.append((len(text) + 1, number))
                text += " " + stripped[1:].strip()
            continue
        if text is not None:
            found.append(_Statement(marks[0][1], text, tuple(marks)))
        text, marks = stripped, [(0, number)]
    if text is not None:
        found.append(_Statement(marks[0][1], text, tuple(marks)))
    return found


def _listing_of(lines: list[str]) -> _Listing:
    listing = _Listing([], {}, [])
    inside = None
    for statement in _statements(lines):
        words = statement.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            listing.subckts[inside] = []
        if inside is not None:
            listing.subckts[inside].append(statement)
            if keyword == ".ends":
                inside = None
            continue
        if keyword == ".param":
            for name, expression, offset in _assignments(statement.text, len(".param")):
                listing.params.append((name, expression, statement.line_at(offset)))

    block = False
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped.startswith("*"):
            block = False
            continue
        if re.match(r"^\*\s*process\s*\{", stripped, re.IGNORECASE):
            block = True
        elif block and re.match(r"^\*\s*\}", stripped):
            block = False
        elif block and re.match(r"^\*\s*vary\b", stripped, re.IGNORECASE):
            listing.varies.append((number, stripped))
    return listing


def _listing(path: Path) -> _Listing:
    stat = path.stat()
    return _cached_listing(str(path), stat.st_size, stat.st_mtime_ns)


@lru_cache(maxsize=None)
def _cached_listing(path: str, size: int, mtime: int) -> _Listing:
    return _listing_of(Path(path).read_text(errors="replace").splitlines())


def _where(path: Path, line: int, root: Path) -> str:
    try:
        name = Path(path).resolve().relative_to(Path(root).resolve())
    except ValueError:
        name = Path(path).name
    return f"{name}:{line}"


class _Scope:
    """Names of a section: its own .param lines, then every top-level .param of its files, later ones winning."""

    def __init__(self, params, includes, root: Path):
        self.definitions = {}
        for line in params:
            for name, expression, _ in _assignments(line.strip(), len(".param")):
                self.definitions[name.lower()] = (name, expression, "section parameters")
        for path in includes:
            for name, expression, line in _listing(Path(path)).params:
                self.definitions[name.lower()] = (name, expression, _where(path, line, root))
        self.values = {}

    def lookup(self, name: str) -> float:
        if name in self.values:
            if self.values[name] is None:
                raise KitError(f"parameter {name} depends on itself")
            return self.values[name]
        if name not in self.definitions:
            raise KitError(f"parameter {name} is defined nowhere in the section")
        self.values[name] = None
        _, expression, where = self.definitions[name]
        self.values[name] = _evaluate(expression, self.lookup, where)
        return self.values[name]


# READING THE STATISTICS

def _switch_variable(name: str, expression: str, where: str, scope: _Scope) -> ProcessVariable:
    garbled = KitError(f"{where}: cannot read the MC_PR_SWITCH term of {name} in '{expression}'")
    match = SWITCH_TERM.match(expression)
    if not match:
        raise garbled
    nominal = _evaluate(match.group(1), scope.lookup, where)
    factor = 1.0
    for word in re.findall(r"\w+", match.group(2)):
        factor *= scope.lookup(word.lower())
    for distribution, relative, pattern in SWITCH_DRAWS:
        draw = pattern.match(match.group(3).strip())
        if not draw:
            continue
        mean, spread, sigma = (float(value) for value in draw.groups())
        if sigma <= 0:
            raise garbled
        std = spread / sigma * factor
        if relative:
            # ngspice reads GAUSS(0, r, s) as exactly zero, so the relative spread is taken from the nominal
            return ProcessVariable(name, nominal, distribution, std * 100, True, where, "switch")
        return ProcessVariable(name, nominal + mean, distribution, std, False, where, "switch")
    raise garbled


def _vary(text: str, where: str, scope: _Scope) -> tuple[str, str, float, bool]:
    garbled = KitError(f"{where}: cannot read the vary statement '{text}'")
    match = VARY_LINE.match(text)
    if not match:
        raise garbled
    fields = {}
    for word in match.group(2).split():
        key, equals, value = word.partition("=")
        if not equals or not value or key.lower() in fields:
            raise garbled
        fields[key.lower()] = value
    if set(fields) - {"dist", "std", "percent"} or not {"dist", "std"} <= set(fields):
        raise garbled
    distribution = VARY_DISTRIBUTIONS.get(fields["dist"].lower())
    percent = fields.get("percent", "no").lower()
    if distribution is None or percent not in ("yes", "no"):
        raise garbled
    std = _evaluate(fields["std"], scope.lookup, where)
    return match.group(1), distribution, std, percent == "yes"


def _agrees(first: ProcessVariable, second: ProcessVariable) -> bool:
    return (first.distribution == second.distribution and first.percent == second.percent
            and math.isclose(first.std, second.std, rel_tol=1e-9))


def _device_names(model: str, listings, root: Path, scope: _Scope) -> dict:
    """Every global name a device subcircuit depends on, with the place of its first use."""
    body = None
    for path, listing in listings:
        if model.lower() in listing.subckts:
            body, home = listing.subckts[model.lower()], path
            break
    if body is None:
        raise KitError(f"no file of the section defines the subcircuit {model}")
    local = set()
    for statement in body:
        if statement.text.split()[0].lower() in (".subckt", ".param"):
            local |= {name.lower() for name, _, _ in _assignments(statement.text)}
    reached, pending = {}, []
    for statement in body:
        for match in IDENTIFIER.finditer(statement.text):
            name = match.group(0).lower()
            if name not in reached and name not in local and name not in FUNCTIONS:
                reached[name] = _where(home, statement.line_at(match.start()), root)
                pending.append(name)
    while pending:
        name = pending.pop(0)
        if name not in scope.definitions:
            continue
        _, expression, where = scope.definitions[name]
        for used in sorted(_names(expression)):
            if used not in reached:
                reached[used] = where
                pending.append(used)
    return reached


def read_process_variables(params, includes, models=CELL_MODELS, root: Path | None = None) -> list[ProcessVariable]:
    """The process variables that move the given devices, read from the section's files."""
    includes = [Path(path) for path in includes]
    root = Path(root) if root is not None else combined_dir()
    scope = _Scope(params, includes, root)
    listings = [(path, _listing(path)) for path in includes]

    switched, varied = {}, {}
    for path, listing in listings:
        for name, expression, line in listing.params:
            if "mc_pr_switch" in expression.lower() or RANDOM_CALL.search(expression):
                switched[name.lower()] = _switch_variable(name, expression, _where(path, line, root), scope)
        for line, text in listing.varies:
            where = _where(path, line, root)
            name, distribution, std, percent = _vary(text, where, scope)
            if name.lower() in scope.definitions:
                nominal = scope.lookup(name.lower())
                varied[name.lower()] = ProcessVariable(scope.definitions[name.lower()][0], nominal, distribution,
                                                       std, percent, where, "vary")
            else:
                varied[name.lower()] = (name, where)

    chosen = {}
    for model in models:
        for name, used in _device_names(model, listings, root, scope).items():
            if name in chosen:
                continue
            found = switched.get(name)
            statement = varied.get(name)
            if isinstance(statement, tuple):
                raise KitError(f"{statement[1]}: {statement[0]} is varied but defined nowhere in the section")
            if found and statement and not _agrees(found, statement):
                raise KitError(f"{found.source} and {statement.source} give {found.name} different spreads")
            if found or statement:
                chosen[name] = found or statement
            elif name.endswith("_mc"):
                raise KitError(f"{used}: {name} moves {model}, but no vary statement or MC_PR_SWITCH term "
                               f"gives its spread")
    rank = {_where(path, 0, root).rsplit(":", 1)[0]: index for index, path in enumerate(includes)}

    def place(variable):
        name, line = variable.source.rsplit(":", 1)
        return rank.get(name, len(rank)), int(line)

    return sorted(chosen.values(), key=place)


def process_variables(process: str = "tt", models=CELL_MODELS, kit_name: str = "sky130") -> list[ProcessVariable]:
    params, includes = corner_section(process, kit_name)
    return read_process_variables(params, includes, models, combined_dir(kit_name))


def _spice(value: float) -> str:
    return f"{value:.12g}"


def process_params(variables, scores) -> list[str]:
    """Lines that set every variable at its normal score, placed after the section's includes.

    scores is a mapping by variable name or a sequence in the order of variables. ngspice turns a kit
    .param that draws (AGAUSS, GAUSS) into a function of the same name, and a later .param of that name
    is then ignored, so those variables are set by a .func instead.
    """
    variables = list(variables)
    names = [variable.name.lower() for variable in variables]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"process variables repeat: {', '.join(repeated)}")
    if isinstance(scores, Mapping):
        given = {str(name).lower(): value for name, value in scores.items()}
    else:
        scores = list(scores)
        if len(scores) != len(variables):
            raise KitError(f"{len(scores)} scores for {len(variables)} process variables")
        given = dict(zip(names, scores))
    missing = [variable.name for variable in variables if variable.name.lower() not in given]
    extra = sorted(set(given) - set(names))
    if missing or extra:
        raise KitError(f"scores missing for {missing} and given for unknown {extra}")
    lines = []
    for variable in variables:
        z = given[variable.name.lower()]
        if not isinstance(z, numbers.Real) or isinstance(z, bool) or not math.isfinite(z):
            raise KitError(f"{variable.name}: score {z!r} is not a number")
        value = variable.value(float(z))
        if not math.isfinite(value):
            raise KitError(f"{variable.name}: score {z} gives {value!r}")
        if variable.origin == "switch":
            lines.append(f".func {variable.name}() {{{_spice(value)}}}")
        else:
            lines.append(f".param {variable.name} = {_spice(value)}")
    return lines


# MISMATCH SCORES

DERIVATION = f"{MISMATCH_DRAW.pattern} -> MC_MM_SWITCH*{SCORE}"


def derive_fet_text(text: str, name: str = FET_FILE) -> str:
    """The FET models with every mismatch draw replaced by the instance parameter mm_z (default 0).

    The switch stays in front of the score, so a sampled deck must set MC_MM_SWITCH=1 for mm_z to act."""
    lines = text.splitlines(keepends=True)
    replaced = 0
    for index, line in enumerate(lines):
        body = line.rstrip("\r\n")
        ending = line[len(body):]
        if re.match(r"^\s*\.subckt\s", body, re.IGNORECASE):
            if re.search(rf"(?<![\w.]){SCORE}\s*=", body, re.IGNORECASE):
                raise KitError(f"{name}:{index + 1}: the subcircuit already has a parameter {SCORE}")
            body = body.rstrip() + f" {SCORE}=0"
        body, count = MISMATCH_DRAW.subn(f"MC_MM_SWITCH*{SCORE}", body)
        replaced += count
        if not body.lstrip().startswith("*") and RANDOM_CALL.search(body):
            raise KitError(f"{name}:{index + 1}: a random draw other than the mismatch term is left")
        lines[index] = body + ending
    if not replaced:
        raise KitError(f"{name} holds no MC_MM_SWITCH*AGAUSS(0,1.0,1) mismatch term")
    return "".join(lines)


@lru_cache(maxsize=None)
def _derivation_digest(path: str, size: int, mtime: int) -> str:
    return hashlib.sha256(Path(path).read_bytes() + DERIVATION.encode()).hexdigest()[:16]


def derived_fet_models(source: Path, folder: Path) -> Path:
    """A copy of the FET models with mm_z, named by the digest of its source and of the derivation."""
    source, folder = Path(source), Path(folder)
    stat = source.stat()
    target = folder / f"{source.stem}_{_derivation_digest(str(source), stat.st_size, stat.st_mtime_ns)}{source.suffix}"
    if target.is_file():
        return target
    text = derive_fet_text(source.read_text(errors="replace"), source.name)
    folder.mkdir(parents=True, exist_ok=True)
    # written beside the target and renamed, so a parallel run never reads half a file
    partial = folder / f".{target.name}.{os.getpid()}"
    partial.write_text(text)
    os.replace(partial, target)
    return target


def derived_section(process: str, folder: Path, kit_name: str = "sky130") -> tuple[tuple[str, ...], tuple[Path, ...]]:
    """Like corner_section, with the FET models replaced by a copy that reads mm_z from each instance."""
    params, includes = corner_section(process, kit_name)
    fets = [path for path in includes if path.name == FET_FILE]
    if len(fets) != 1:
        raise KitError(f"section '{process}' includes {FET_FILE} {len(fets)} times, not once")
    copy = derived_fet_models(fets[0], folder)
    return params, tuple(copy if path == fets[0] else path for path in includes)


def derived_block(process: str, folder: Path, kit_name: str = "sky130") -> str:
    params, includes = derived_section(process, folder, kit_name)
    return "\n".join(list(params) + [f".include {path}" for path in includes])


def threshold_shift(model: str, w: float, l: float, mult: float = 1, values: dict | None = None,
                    process: str = "tt", kit_name: str = "sky130") -> float:
    """delvto of one device in V, from the kit's expression with mm_z and any parameter set in values.

    w and l are in um, as on the instance line and inside the kit's subcircuits (sw_mm_vth0 is in V um).
    """
    for what, number in (("w", w), ("l", l), ("mult", mult)):
        if not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
            raise KitError(f"{model}: {what}={number!r} is not a positive size")
    params, includes = corner_section(process, kit_name)
    root = combined_dir(kit_name)
    fets = [path for path in includes if path.name == FET_FILE]
    body = _listing(fets[0]).subckts.get(model.lower()) if fets else None
    if body is None:
        raise KitError(f"section '{process}' has no subcircuit {model} in {FET_FILE}")
    where = _where(fets[0], body[0].line, root)

    local = {SCORE: "0"}
    devices = []
    for statement in body:
        text = MISMATCH_DRAW.sub(SCORE, statement.text)
        keyword = text.split()[0].lower()
        if keyword in (".subckt", ".param"):
            local.update({name.lower(): expression for name, expression, _ in _assignments(text)})
        elif keyword.startswith("m"):
            pairs = {name.lower(): expression for name, expression, _ in _assignments(text)}
            found = re.search(r"(?<![\w.])delvto\s*=", statement.text, re.IGNORECASE)
            if "delvto" in pairs and found:
                devices.append((statement.line_at(found.start()), pairs["delvto"]))
    if len(devices) != 1:
        raise KitError(f"{where}: {model} has {len(devices)} devices with a delvto, not one")

    scope = _Scope(params, includes, root)
    given = {"w": float(w), "l": float(l), "mult": float(mult)}
    given.update({str(name).lower(): float(value) for name, value in (values or {}).items()})
    known, busy = {}, set()

    def lookup(name):
        if name in given:
            return given[name]
        if name in known:
            return known[name]
        if name in local:
            if name in busy:
                raise KitError(f"{where}: parameter {name} depends on itself")
            busy.add(name)
            known[name] = _evaluate(local[name], lookup, where)
            busy.discard(name)
            return known[name]
        return scope.lookup(name)

    line, expression = devices[0]
    return _evaluate(expression, lookup, _where(fets[0], line, root))


def threshold_sigma(model: str, w: float, l: float, mult: float = 1, process: str = "tt",
                    kit_name: str = "sky130") -> float:
    """The Pelgrom sigma in V: the change of delvto from mm_z = 0 to mm_z = 1.

    delvto is added to the model's signed vth0, so a positive figure lowers |Vth| of a pfet.
    """
    sigma = (threshold_shift(model, w, l, mult, {SCORE: 1}, process, kit_name)
             - threshold_shift(model, w, l, mult, {SCORE: 0}, process, kit_name))
    if sigma == 0:
        raise KitError(f"{model} has no threshold mismatch term")
    return sigma


def sigma_agrees(measured: float, predicted: float, tolerance: float = SIGMA_TOLERANCE) -> bool:
    """A simulated threshold sigma against the computed one, sign included."""
    for what, value in (("measured", measured), ("predicted", predicted)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"{what} threshold sigma {value!r} is not a number")
    if predicted == 0:
        raise KitError("the predicted threshold sigma is zero")
    return abs(measured / predicted - 1) <= tolerance


# REFERENCE DECKS

def _draw(variable: ProcessVariable) -> str:
    nominal, std = _spice(variable.nominal), _spice(variable.std)
    if variable.distribution == "lognormal":
        return f"{nominal}*exp({DRAW}(0, {std}))"
    if variable.percent:
        return f"{DRAW}({nominal}, {_spice(abs(variable.nominal) * variable.std / 100)})"
    return f"{DRAW}({nominal}, {std})"


def reference_lines(process: str = "tt", mode: str = "both", seed: int = 1, variables=None,
                    kit_name: str = "sky130") -> list[str]:
    """Lines after the section's includes for a Monte Carlo that draws with ngspice's own AGAUSS.

    Mismatch takes the switches of the section's _mm twin. Every process variable is drawn once per
    deck through a wrapper function: ngspice would draw a .param that calls AGAUSS anew at every
    reference, so that two devices of one deck saw different processes.
    """
    if mode not in MODES:
        raise KitError(f"unknown Monte Carlo mode {mode!r}: etlow has {', '.join(MODES)}")
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise KitError(f"seed {seed!r} is not a positive integer")
    # ngspice 45 takes the seed of these parse-time draws from .option only; set rndseed comes too late
    lines = [f".option seed={seed}"]
    if mode in ("mismatch", "both"):
        lines += list(corner_section(f"{process}_mm", kit_name)[0])
    if mode in ("process", "both"):
        variables = process_variables(process, kit_name=kit_name) if variables is None else list(variables)
        lines.append(f".func {DRAW}(nominal, deviation) {{agauss(nominal, deviation, 1)}}")
        for variable in variables:
            if variable.origin == "switch":
                lines += [f".param {DRAW}_{variable.name} = {{{_draw(variable)}}}",
                          f".func {variable.name}() {{{DRAW}_{variable.name}}}"]
            else:
                lines.append(f".param {variable.name} = {{{_draw(variable)}}}")
    return lines
