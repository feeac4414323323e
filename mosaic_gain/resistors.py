from __future__ import annotations

import ast
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterator, Mapping, Sequence

from mosaic_gain.netlist import KIT_PREFIX, RESISTOR, RESISTOR_WIDTHS

GENERIC = f"{KIT_PREFIX}{RESISTOR}"
FIXED = {f"{GENERIC}_{f'{width:.2f}'.replace('.', 'p')}": width for width in RESISTOR_WIDTHS}
NAMES = (GENERIC, *FIXED)  # every name that Magic extracts for the layer
PARAMETERS = ("l", "w", "mult", "m")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s=]+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class ResistorError(ValueError):
    pass


def _text(value: float) -> str:
    return f"{value:.12g}"


# KIT FILES
def _clean(line: str) -> str:
    return re.sub(r"\s;.*$|^;.*$", "", line).rstrip()


def logical_lines(text: str) -> list[str]:
    """Continuation lines joined, comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = _clean(raw)
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ResistorError(f"a continuation line '{stripped}' follows nothing")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _unquote(word: str) -> str:
    return word.strip("\"'")


def flat_lines(path: Path, section: str | None = None, seen: set[Path] | None = None) -> Iterator[tuple[str, Path]]:
    """The lines that ngspice reads from a file, with what it includes and the .lib sections it calls put in
    their places. A file included twice is read once."""
    path = Path(path)
    if not path.is_file():
        raise ResistorError(f"{path}: no such model {'library' if section else 'file'}")
    seen = set() if seen is None else seen
    lines = logical_lines(path.read_text(errors="replace"))
    if section is not None:
        starts = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()] ==
                  [".lib", section.lower()]]
        if not starts:
            raise ResistorError(f"{path}: no section '.lib {section}'")
        ends = [index for index in range(starts[0], len(lines)) if lines[index].split()[0].lower() == ".endl"]
        if not ends:
            raise ResistorError(f"{path}: section '{section}' has no .endl")
        lines = lines[starts[0] + 1:ends[0]]
    yield from _expanded(lines, path.parent, seen, path)


def _expanded(lines: Sequence[str], folder: Path | None, seen: set[Path],
              source: Path | str) -> Iterator[tuple[str, Path | str]]:
    for line in lines:
        words = [_unquote(word) for word in line.split()]
        keyword = words[0].lower()
        calls = keyword in (".include", ".inc") and len(words) == 2 or keyword == ".lib" and len(words) == 3
        if not calls:
            yield line, source
            continue
        if folder is None and not Path(words[1]).is_absolute():
            raise ResistorError(f"{source}: '{line}' names a relative path, but the lines come from no folder")
        target = Path(os.path.normpath(Path(words[1]) if folder is None else folder / words[1]))
        if keyword == ".lib":
            yield from flat_lines(target, words[2], seen)
        elif target not in seen:
            seen.add(target)
            yield from flat_lines(target, None, seen)


def _header_lines(header: Path | str | Sequence[str]) -> tuple[Iterator[tuple[str, Path | str]], str]:
    """The lines of a header file, or of a header given as lines whose includes are absolute paths, and a name
    for messages."""
    if isinstance(header, (str, os.PathLike)):
        return flat_lines(Path(header)), str(header)
    return _expanded(logical_lines("\n".join(header)), None, set(), "model lines"), "model lines"


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple[str, ...]
    parameters: Mapping[str, str]  # defaults and .param lines, by lower-case name
    lines: tuple[str, ...]
    source: str


TOKEN = re.compile(r"[({]|[)}]|(\w+)\s*=(?!=)")


def assignments(text: str) -> list[tuple[str, str]]:
    """name = value pairs, where a value runs to the next name = at the outer level."""
    marks, depth = [], 0
    for match in TOKEN.finditer(text):
        if match[0] in "({":
            depth += 1
        elif match[0] in ")}":
            depth -= 1
        elif depth == 0 and text[match.start() - 1:match.start()] not in "<>!" or match.start() == 0:
            marks.append((match.start(), match.end(), match[1].lower()))
    return [(name, text[value:marks[number + 1][0] if number + 1 < len(marks) else len(text)].strip())
            for number, (_, value, name) in enumerate(marks)]


def read_models(header: Path | str | Sequence[str]) -> tuple[dict[str, Block], "Parameters"]:
    """Every subcircuit that the header's model files define, first definition kept as ngspice keeps it, and their
    global parameters, last definition kept."""
    found: dict[str, Block] = {}
    parameters: dict[str, str] = {}
    current: list[str] | None = None
    source = None
    lines, name = _header_lines(header)
    for line, path in lines:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            current, source = [line], path
        elif current is not None and keyword == ".ends":
            block = _block(current, str(source))
            found.setdefault(block.name, block)
            current = None
        elif current is not None:
            current.append(line)
        elif keyword == ".param":
            parameters |= dict(assignments(line[6:]))
    return found, Parameters(parameters, name)


def _block(lines: list[str], source: str) -> Block:
    header = re.sub(r"\s*=\s*", "=", lines[0]).split()
    ports = tuple(word.lower() for word in header[2:] if "=" not in word and word.lower() != "params:")
    parameters = {name.lower(): _unbrace(value) for name, value in ASSIGNMENT.findall(" ".join(header[2:]))}
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".param"):
            parameters |= {name: _unbrace(value) for name, value in assignments(line[6:])}
        else:
            body.append(line)
    return Block(header[1].lower(), ports, parameters, tuple(body), source)


def _unbrace(value: str) -> str:
    value = value.strip()
    if value[:1] + value[-1:] in ("{}", "''"):
        return value[1:-1].strip()
    return value


def _element(line: str) -> tuple[str, list[str], dict[str, str]]:
    """Name, positional words and parameters of an element line."""
    parameters = {name.lower(): _unbrace(value) for name, value in ASSIGNMENT.findall(line)}
    rest = ASSIGNMENT.sub(" ", line).split()
    return rest[0], rest[1:], parameters


# EXPRESSIONS
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SCALED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])(?!\w)", re.IGNORECASE)
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt, "exp": math.exp, "log": math.log}
RANDOM = ("gauss", "agauss", "unif", "aunif")
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


class Parameters:
    """The kit's global parameters at one corner, evaluated as ngspice would where no random draw acts."""

    def __init__(self, expressions: Mapping[str, str], source: str):
        self.expressions = {name.lower(): value for name, value in expressions.items()}
        self.source = source

    def evaluate(self, expression: str, scope: Mapping[str, str | float] | None = None) -> float:
        # Each random function is tried at both ends of its range. A value that then differs rests on a draw, which
        # the edit cannot know.
        values = {self._evaluate(expression, scope or {}, draw, ()) for draw in (-1.0, 1.0)}
        if len(values) > 1:
            raise ResistorError(f"{self.source}: '{expression}' rests on a random draw of the kit")
        return values.pop()

    def _evaluate(self, expression: str, scope: Mapping[str, str | float], draw: float, path: tuple[str, ...]) -> float:
        text = SCALED.sub(lambda match: f"({match[1]}*{SCALES[match[2].lower()]!r})",
                          expression.replace("{", "(").replace("}", ")").replace("^", "**"))
        try:
            tree = ast.parse(text.strip().lower(), mode="eval")
        except SyntaxError:
            raise ResistorError(f"{self.source}: the kit's expression '{expression}' is not understood") from None

        def value(node: ast.AST) -> float:
            if isinstance(node, ast.Expression):
                return value(node.body)
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return float(node.value)
            if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
                return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
            if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
                return OPERATORS[type(node.op)](value(node.left), value(node.right))
            if isinstance(node, ast.Name):
                return self._name(node.id, scope, draw, path)
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
                arguments = [value(argument) for argument in node.args]
                if node.func.id in RANDOM:
                    return draw
                if node.func.id in FUNCTIONS:
                    return float(FUNCTIONS[node.func.id](*arguments))
            raise ResistorError(f"{self.source}: the kit's expression '{expression}' holds what the edit cannot "
                                "evaluate")

        try:
            return value(tree)
        except (ArithmeticError, ValueError, TypeError) as error:
            raise ResistorError(f"{self.source}: '{expression}' cannot be evaluated ({error})") from None

    def _name(self, name: str, scope: Mapping[str, str | float], draw: float, path: tuple[str, ...]) -> float:
        if name in path:
            raise ResistorError(f"{self.source}: the parameter {name} rests on itself")
        if name in scope:
            given = scope[name]
            if isinstance(given, (int, float)):
                return float(given)
            inner = {key: item for key, item in scope.items() if key != name}
            return self._evaluate(given, inner, draw, (*path, name))
        if name in self.expressions:
            return self._evaluate(self.expressions[name], {}, draw, (*path, name))
        raise ResistorError(f"{self.source}: the kit defines no parameter {name}")


# KIT RESISTOR
@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple[str, str]  # ports of the generic subcircuit
    width: str  # the capacitor's w, an expression in the resistor's
    extension: float  # um, the capacitor's l over the resistor's
    share: float  # its m
    capacitance: str  # F, an expression in the capacitor's l and w
    scope: Mapping[str, str]  # the capacitor model's own parameters


@dataclass(frozen=True)
class KitResistor:
    ports: tuple[str, ...]  # of the generic subcircuit
    body_nodes: tuple[str, str]
    length_offset: float  # um, l less the body's effective length
    tc1: float  # 1/K at the corner's sheet resistance
    tc2: float  # 1/K^2
    nominal: float  # degC
    head_tc1: float  # 1/K, both heads
    head_tc2: float  # 1/K^2
    head_nominal: float  # degC
    body: str  # the body's resistance at zero bias before mismatch, in w and l
    scope: Mapping[str, str]  # the generic subcircuit's own parameters
    capacitors: tuple[Capacitor, ...]
    fixed: Mapping[str, tuple[str, float, tuple[int, ...]]]  # name: inner instance, width, its nodes as ports
    parameters: Parameters

    def factor(self, temperature: float) -> float:
        """The body's resistance at the temperature over that at tnom."""
        return _factor(self.tc1, self.tc2, temperature - self.nominal)

    def head_factor(self, temperature: float) -> float:
        return _factor(self.head_tc1, self.head_tc2, temperature - self.head_nominal)

    def length(self, length: float, temperature: float) -> float:
        """The drawn l that gives the body its resistance at the temperature."""
        return self.length_offset + self.factor(temperature) * (length - self.length_offset)

    def resistance(self, width: float, length: float) -> float:
        return self.parameters.evaluate(self.body, {**self.scope, "w": width, "l": length})

    def capacitance(self, capacitor: Capacitor, width: float, length: float) -> float:
        """What one capacitor of the kit draws over l + extension, per um of l."""
        drawn = self.parameters.evaluate(capacitor.width, {**self.scope, "w": width, "l": length})
        return capacitor.share * self.parameters.evaluate(capacitor.capacitance,
                                                          {**capacitor.scope, "w": drawn, "l": 1.0})


def _factor(tc1: float, tc2: float, rise: float) -> float:
    return 1 + tc1 * rise + tc2 * rise * rise


def _number(text: str, what: str, source: str) -> float:
    if not NUMBER.fullmatch(text.strip()):
        raise ResistorError(f"{source}: {what} is '{text}', not a number")
    return float(text)


def _coefficients(models: list[tuple[str, list[str], dict[str, str]]], name: str, what: str, where: str,
                  parameters: Parameters, scope: Mapping[str, str]) -> tuple[float, float, float]:
    """tc1, tc2 and tnom of a resistor model of the subcircuit."""
    model = next((values for first, _, values in models if first.lower() == name), None)
    if model is None or not {"tc1", "tc2", "tnom"} <= set(model):
        raise ResistorError(f"{where}: no model {name} with tc1, tc2 and tnom for the {what}")
    values = []
    for key in ("tc1", "tc2"):
        try:
            value = parameters.evaluate(model[key], scope)
        except ResistorError as error:
            raise ResistorError(f"{where}: {key} of the {what} is '{model[key]}', not a number ({error})") from None
        if not math.isfinite(value):
            raise ResistorError(f"{where}: {key} of the {what} is '{model[key]}', not a finite number")
        values.append(value)
    return values[0], values[1], _number(model["tnom"], f"tnom of the {what}", where)


def read_kit(header: Path | str | Sequence[str]) -> KitResistor:
    """What the edit needs of the kit's res_xhigh_po at the header's corner, read from the model files that the
    header includes. The header is a file or its lines."""
    found, parameters = read_models(header)
    if missing := [name for name in NAMES if name not in found]:
        raise ResistorError(f"{parameters.source}: the kit's model files define no {', '.join(missing)}")
    generic = found[GENERIC]
    where = f"{generic.source}: {GENERIC}"
    if len(generic.ports) != 3:
        raise ResistorError(f"{where} has ports {' '.join(generic.ports)}, not two ends and a substrate")
    scope = {name: value for name, value in generic.parameters.items() if name not in ("w", "l")}

    # BODY
    elements = [_element(line) for line in generic.lines]
    behavioural = [(name, words, values) for name, words, values in elements
                   if name[0].lower() == "r" and "v(" in values.get("r", "").replace(" ", "").lower()]
    if len(behavioural) != 1:
        raise ResistorError(f"{where} has {len(behavioural)} voltage-dependent resistors, not the one body")
    body, words, _ = behavioural[0]
    if len(words) != 3:
        raise ResistorError(f"{where}: the body {body} is not two nodes and a model")
    body_nodes = (words[0].lower(), words[1].lower())
    models = [_element(line[6:]) for line in generic.lines if line.lower().startswith(".model")]
    tc1, tc2, nominal = _coefficients(models, words[2].lower(), "body", where, parameters, scope)

    # HEADS
    heads = [(name, words) for name, words, _ in elements if name[0].lower() == "r" and name != body]
    if len(heads) != 2 or any(len(words) != 3 for _, words in heads):
        raise ResistorError(f"{where} has {', '.join(name for name, _ in heads) or 'no resistor'} beside the body, "
                            "not two heads of two nodes and a model")
    head_models = sorted({words[2].lower() for _, words in heads})
    if len(head_models) != 1:
        raise ResistorError(f"{where}: the heads use the models {', '.join(head_models)}, not one")
    head_tc1, head_tc2, head_nominal = _coefficients(models, head_models[0], "heads", where, parameters, scope)

    leff = generic.parameters.get("leff", "")
    match = re.fullmatch(rf"l\s*-\s*({NUMBER.pattern})", leff.replace(" ", ""))
    if not match:
        raise ResistorError(f"{where}: the body's effective length is '{leff}', not l less a constant")
    if "rbody0" not in generic.parameters:
        raise ResistorError(f"{where}: no rbody0, the body's resistance before mismatch and voltage")

    # CAPACITANCE TO SUBSTRATE
    capacitors = []
    for name, words, values in elements:
        if name[0].lower() != "x":
            continue
        extension = re.fullmatch(rf"l\+({NUMBER.pattern})", values.get("l", "").replace(" ", ""))
        if len(words) != 3 or not extension or "w" not in values:
            raise ResistorError(f"{where}: {name} is not a capacitor of length l plus a constant")
        if not set(word.lower() for word in words[:2]) <= set(generic.ports):
            raise ResistorError(f"{where}: {name} is not on the ports of the resistor")
        model_block = found.get(words[2].lower())
        plates = [(first, rest, given) for first, rest, given in map(_element, model_block.lines)
                  if first[0].lower() == "c"] if model_block else []
        if len(plates) != 1 or "c" not in plates[0][2] or len(model_block.lines) != 1:
            raise ResistorError(f"{where}: {words[2]} is not one capacitor the edit can read")
        capacitors.append(Capacitor(name.lower(), (words[0].lower(), words[1].lower()), values["w"],
                                    float(extension[1]), _number(values.get("m", "1"), f"m of {name}", where),
                                    plates[0][2]["c"], dict(model_block.parameters)))
    if not capacitors:
        raise ResistorError(f"{where} draws no capacitance to substrate")

    # FIXED WIDTHS
    fixed = {}
    for name, width in FIXED.items():
        block = found[name]
        inner = [_element(line) for line in block.lines]
        if len(inner) != 1 or [word.lower() for word in inner[0][1][-1:]] != [GENERIC]:
            raise ResistorError(f"{block.source}: {name} is not one {GENERIC}")
        instance, words, values = inner[0]
        drawn = _number(values.get("w", ""), f"the width of {name}", block.source)
        if not math.isclose(drawn, width, abs_tol=1e-9):
            raise ResistorError(f"{block.source}: {name} draws {drawn:g} um, not {width:g} um")
        if values.get("l", "").lower() != "l" or len(words) != 4:
            raise ResistorError(f"{block.source}: {name} does not pass its l to {GENERIC}")
        nodes = tuple(word.lower() for word in words[:3])
        if not set(nodes) <= set(block.ports):
            raise ResistorError(f"{block.source}: {instance} in {name} is not on its ports")
        fixed[name] = (instance.lower(), width, tuple(block.ports.index(node) for node in nodes))
    return KitResistor(generic.ports, body_nodes, float(match[1]), tc1, tc2, nominal, head_tc1, head_tc2, head_nominal,
                       generic.parameters["rbody0"], scope, tuple(capacitors), fixed, parameters)


# NETLIST EDIT
@dataclass(frozen=True)
class Edit:
    text: str
    bodies: int
    noisy: int


def _positive(text: str, what: str, where: str) -> float:
    value = _number(text, what, where)
    if not math.isfinite(value) or value <= 0:
        raise ResistorError(f"{where}: {what} is {text}, not a positive number")
    return value


def _scope_names(lines: Sequence[str]) -> set[str]:
    names = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] not in ".+*":
            names.add(words[0].lower())
            names.update(word.lower() for word in re.sub(r"\s*=\s*", "=", line).split()[1:] if "=" not in word)
    return names


def _scopes(lines: Sequence[str]) -> list[int]:
    """The scope of each line: the index of its .subckt line, or -1 at the top."""
    scope, current = [], -1
    for index, line in enumerate(lines):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            current = index
        scope.append(current)
        if keyword == ".ends":
            current = -1
    return scope


def edit(text: str, kit: KitResistor, temperature: float, noise: bool = False, source: str = "netlist") -> Edit:
    """A copy of the netlist with every res_xhigh_po body at its length for the temperature, the capacitance that
    the longer or shorter body moved put back, and with noise, a 4kT/R current across each body."""
    if not math.isfinite(temperature):
        raise ResistorError(f"{source}: the temperature {temperature} is not a number")
    lines = logical_lines(text)
    scopes = _scopes(lines)
    taken: dict[int, set[str]] = {}
    for index, line in enumerate(lines):
        taken.setdefault(scopes[index], set()).update(_scope_names([line]))

    out: list[str] = []
    instances, bodies, noisy, unknown = 0, 0, 0, []
    for index, line in enumerate(lines):
        words = line.split()
        first = words[0].lower()
        if first.startswith((".", "+")) or RESISTOR not in line.lower():
            out.append(line)
            continue
        instances += 1
        name, positional, values = _element(line)
        where = f"{source}: {name}"
        model = positional[-1].lower() if positional else ""
        if first[0] != "x" or model not in NAMES:
            unknown.append(f"{name} ({positional[-1] if positional else 'no model'})")
            out.append(line)
            continue
        if len(positional) != 4:
            raise ResistorError(f"{where} has {len(positional) - 1} nodes, not two ends and a substrate")
        if extra := sorted(set(values) - set(PARAMETERS)):
            raise ResistorError(f"{where}: the parameter {', '.join(extra)} is not one the edit knows")
        if "l" not in values:
            raise ResistorError(f"{where} gives no l")
        length = _positive(values["l"], "l", where)
        if length <= kit.length_offset:
            raise ResistorError(f"{where}: l = {length:g} um leaves no body")
        for key in ("mult", "m"):
            if key in values and _positive(values[key], key, where) != 1:
                raise ResistorError(f"{where}: {key} = {values[key]} in parallel is not edited; repeat the instance")
        if model == GENERIC:
            if "w" not in values:
                raise ResistorError(f"{where} gives no w")
            width = _positive(values["w"], "w", where)
            inner = f"{name}"
            order = tuple(range(3))
        else:
            inner_name, width, order = kit.fixed[model]
            if "w" in values and not math.isclose(_positive(values["w"], "w", where), width, abs_tol=1e-9):
                raise ResistorError(f"{where}: w = {values['w']} differs from the {width:g} um of {model}")
            inner = f"{name}.{inner_name}"
        nodes = dict(zip(kit.ports, (positional[position] for position in order)))

        # LENGTH
        edited = kit.length(length, temperature)
        out.append(re.sub(r"(?i)(?<![\w.])l\s*=\s*\S+", f"L={_text(edited)}", line, count=1))
        bodies += 1

        # CAPACITANCE
        # The kit draws the capacitance over the edited l too. Plain capacitors put the difference back, negative
        # where the body grew, because an instance of the kit's capacitor would draw its random numbers again and
        # move every mismatch sample.
        added: list[tuple[str, str]] = []
        for capacitor in kit.capacitors:
            shift = (length - edited) * kit.capacitance(capacitor, width, length)
            added.append((f"c{name}_{capacitor.name}",
                          f"{nodes[capacitor.nodes[0]]} {nodes[capacitor.nodes[1]]} {_text(shift)}"))

        # NOISE
        if noise:
            resistance = kit.resistance(width, edited)
            loop = f"{name}_noise"
            added += [(f"rnoise_{name}", f"{loop} 0 {_text(resistance)}"),
                      (f"vnoise_{name}", f"{loop} 0 dc 0"),
                      (f"fnoise_{name}", f"{inner}.{kit.body_nodes[0]} {inner}.{kit.body_nodes[1]} vnoise_{name} 1")]
            if loop.lower() in taken[scopes[index]]:
                raise ResistorError(f"{where}: the net {loop} is taken")
            noisy += 1
        for element, rest in added:
            if element.lower() in taken[scopes[index]]:
                raise ResistorError(f"{where}: the name {element} is taken")
            taken[scopes[index]].add(element.lower())
            out.append(f"{element} {rest}")

    if bodies != instances:
        raise ResistorError(f"{source}: {bodies} res_xhigh_po bodies edited of {instances} instances; the edit does "
                            f"not know {', '.join(unknown)}")
    return Edit("\n".join(out) + "\n", bodies, noisy)
