"""Device mismatch from the kit's models"""

import ast
import itertools
import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import models

PREFIX = "sky130_fd_pr__"
READ = re.compile(r"continuous/(parameters_fet_\w+|models_global|models_fet)\.spice$")
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*")
NAME = re.compile(r"(?<![\w.])([a-z_]\w*)")
SCALED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])(?!\w)", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log,
             "abs": abs, "min": min, "max": max, "pow": pow}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
             ast.Pow: lambda a, b: a ** b}
DRAWS = ("agauss", "gauss")
BIN = ("lmin", "lmax", "wmin", "wmax")

# the models' dimensions are in um, their bin limits in m
MICRON = 1e-6
# bin edges match to a tenth of a nanometre, as the sizes are drawn on a grid
EDGE = 1e-10


class MismatchError(models.ModelError):
    """A model file that cannot be read, or a device or size that it does not hold."""


@dataclass(frozen=True)
class Sigma:
    """Standard deviations of one device's threshold voltage in V and of its
    current factor beta as a fraction."""
    vt: float
    beta: float

    def parallel(self, count):
        """The sigma of count such devices side by side, each with its own draw."""
        if count <= 0:
            raise ValueError(f"a count of {count} devices")
        return Sigma(self.vt / math.sqrt(count), self.beta / math.sqrt(count))


@dataclass(frozen=True)
class Pelgrom:
    """Pelgrom's area coefficients of the difference of two devices: a_vt in
    V um and a_beta as a fraction times um."""
    a_vt: float
    a_beta: float


@dataclass
class Block:
    """A subcircuit of the model file: its parameters, its one transistor
    statement and the size bins of its models."""
    name: str
    where: str
    params: dict
    instance: dict | None = None
    bins: list | None = None


@dataclass
class ModelFile:
    params: dict
    blocks: dict


def statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped,
    each with its file and line number."""
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as err:
        raise MismatchError(f"{path}: cannot read ({err})") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";", 1)[0].split(" $ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MismatchError(f"{path}:{number}: a continuation line with nothing to continue")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([f"{path}:{number}", line])
    return joined


def assignments(text, where):
    """The name = value pairs of a statement, values as written."""
    found = list(ASSIGNMENT.finditer(text))
    values = {}
    for match, following in zip(found, found[1:] + [None]):
        value = text[match.end():following.start() if following else len(text)].strip()
        if not value:
            raise MismatchError(f"{where}: {match.group(1)} has no value")
        values[match.group(1).lower()] = (value, where)
    return values


@lru_cache(maxsize=16)
def parse(path, stamp):
    """Top-level parameters and subcircuits of one model file; stamp is the
    file's time and size, so that a changed file is read again."""
    params, blocks = {}, {}
    block = None
    for where, line in statements(Path(path)):
        word = line.split(None, 1)[0].lower()
        if word == ".subckt":
            if block:
                raise MismatchError(f"{where}: .subckt inside {block.name}, which has no .ends")
            fields = line.split()
            if len(fields) < 2:
                raise MismatchError(f"{where}: .subckt without a name")
            block = Block(fields[1].lower(), where, assignments(line, where))
        elif word == ".ends":
            if not block:
                raise MismatchError(f"{where}: .ends outside a subcircuit")
            blocks[block.name] = block
            block = None
        elif word in (".param", ".params"):
            (block.params if block else params).update(assignments(line, where))
        elif block and word == ".model":
            limits = assignments(line, where)
            try:
                bounds = {key: float(limits[key][0]) for key in BIN if key in limits}
            except ValueError:
                raise MismatchError(f"{where}: unreadable size limits in {line[:60]!r}") from None
            block.bins = (block.bins or []) + [bounds]
        elif block and word.startswith("m"):
            if block.instance is not None:
                raise MismatchError(f"{where}: {block.name} holds more than one transistor")
            block.instance = assignments(line, where)
    if block:
        raise MismatchError(f"{path}: subcircuit {block.name} from {block.where} has no .ends")
    return ModelFile(params, blocks)


def read_kit(corner, pdk_root=None):
    """Global parameters and subcircuits of the model set of a corner, read
    from the files that the project's decks include."""
    lines = models.header(corner, mismatch=True, pdk_root=pdk_root)
    params = {}
    for line in lines:
        if line.startswith(".param "):
            params.update(assignments(line, "the deck header"))
    blocks = {}
    files = [line.split(" ", 1)[1] for line in lines if line.startswith(".include ")]
    for name in files:
        path = Path(name)
        if not READ.search(path.as_posix()):
            continue
        stat = path.stat()
        model = parse(str(path), (stat.st_mtime_ns, stat.st_size))
        params.update(model.params)
        blocks.update(model.blocks)
    return params, blocks


class Evaluator:
    """Values of the kit's expressions for one transistor, with each draw of
    the subcircuit's own set to a given number of sigmas and all others at
    their nominal."""

    def __init__(self, params, block, sizes, draws):
        self.params = params
        self.block = block
        self.sizes = sizes
        self.draws = draws
        self.sites = []
        self.memo = {}

    def name(self, name, stack):
        if name in self.sizes:
            return self.sizes[name]
        if name in self.memo:
            return self.memo[name]
        if name in stack:
            raise MismatchError(f"{self.block.name}: {name} is defined through itself")
        if name in self.block.params:
            text, where = self.block.params[name]
            own = True
        elif name in self.params:
            text, where = self.params[name]
            own = False
        else:
            raise MismatchError(f"{self.block.name}: {name} is not defined in the model set")
        value = self.expression(text, where, own, stack + (name,), name)
        self.memo[name] = value
        return value

    def instance(self, key):
        text, where = self.block.instance[key]
        return self.expression(text, where, True, (), f"instance {key}")

    def expression(self, text, where, own, stack, label):
        source = SCALED.sub(lambda match: repr(float(match.group(1)) * SCALES[match.group(2).lower()]), text)
        source = source.replace("{", "(").replace("}", ")").lower().strip()

        # prefix every name, since SPICE allows names such as as and if
        source = NAME.sub(r"v_\1", source)
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise MismatchError(f"{where}: cannot read the expression {text!r}") from None
        counter = itertools.count()
        try:
            return self.node(tree.body, where, own, stack, (where, label, counter))
        except MismatchError:
            raise
        except (ZeroDivisionError, ValueError, OverflowError) as err:
            raise MismatchError(f"{where}: {text!r} does not evaluate ({err})") from None

    def node(self, node, where, own, stack, site):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.name(node.id[2:], stack)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.node(node.operand, where, own, stack, site)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left = self.node(node.left, where, own, stack, site)
            right = self.node(node.right, where, own, stack, site)
            return OPERATORS[type(node.op)](left, right)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            function = node.func.id[2:]
            if function in DRAWS:
                return self.draw(node, where, own, stack, site)
            if function in FUNCTIONS:
                return FUNCTIONS[function](*(self.node(arg, where, own, stack, site) for arg in node.args))
        raise MismatchError(f"{where}: {ast.unparse(node)!r} is not an expression this reader evaluates")

    def draw(self, node, where, own, stack, site):
        # each call is its own random variable, named by where it is written
        place = (site[0], site[1], next(site[2]))
        if len(node.args) != 3:
            raise MismatchError(f"{where}: {ast.unparse(node)!r} needs three arguments")
        nominal, spread, sigmas = (self.node(arg, where, own, stack, site) for arg in node.args)
        sigmas_drawn = 0.0
        if own:
            self.sites.append(place)
            sigmas_drawn = self.draws.get(place, 0.0)
        if node.func.id == "v_agauss":
            return nominal + spread / sigmas * sigmas_drawn
        return nominal * (1 + spread / sigmas * sigmas_drawn)


def find_block(blocks, device):
    name = device.lower()
    if not name.startswith(PREFIX):
        name = PREFIX + name
    block = blocks.get(name)
    if block is None:
        raise MismatchError(f"the model set has no device {device!r}")
    if block.instance is None:
        raise MismatchError(f"{block.where}: {block.name} holds no transistor")
    return block


def check_size(block, w, l):
    # find a model bin that holds the finger
    if not block.bins:
        raise MismatchError(f"{block.where}: {block.name} has no models")
    length, width = l * MICRON, w * MICRON
    for bounds in block.bins:
        if (bounds.get("lmin", 0) - EDGE <= length < bounds.get("lmax", math.inf) - EDGE
                and bounds.get("wmin", 0) - EDGE <= width < bounds.get("wmax", math.inf) - EDGE):
            return
    raise MismatchError(f"{block.name}: no model of the kit holds w={w:g} l={l:g} um")


def spread(params, block, sizes, key):
    """Nominal value and sigma of one transistor parameter over the
    subcircuit's own draws; the kit writes each term linear in its draw."""
    nominal_pass = Evaluator(params, block, sizes, {})
    nominal = nominal_pass.instance(key)
    variance = 0.0
    for place in dict.fromkeys(nominal_pass.sites):
        one = Evaluator(params, block, sizes, {place: 1.0}).instance(key) - nominal
        two = Evaluator(params, block, sizes, {place: 2.0}).instance(key) - nominal
        if not math.isclose(two, 2 * one, rel_tol=1e-9, abs_tol=1e-15):
            raise MismatchError(f"{block.instance[key][1]}: {key} is not linear in its draw")
        variance += one ** 2
    return nominal, math.sqrt(variance)


def device_sigma(device, w, l, nf=1, corner=models.TT, pdk_root=None):
    """Threshold and current-factor sigma of one device of nf fingers, each
    finger w by l um and its own subcircuit, as the project's netlists draw them.

    The kit's terms (continuous/models_fet.spice, constants in
    models_global.spice) draw one standard normal AGAUSS(0,1,1) per
    subcircuit instance, scaled by sw_mm_vth0_<device>, one device's sigma
    in V um, over sqrt(l*w*mult) in um:
    - nfet_01v8: the draw sits in swx_vth, and delvto = swx_vth * k(w, l),
      a size factor of l, w and l*w that grows for small fingers.
    - pfet_01v8, pfet_01v8_lvt: delvto adds the draw outside its size factor.
    - The deltox (oxide, so beta) and mulu0 (mobility) terms are commented
      out, so the kit draws no beta mismatch; nf enters no term.
    """
    if not (w > 0 and l > 0):
        raise ValueError(f"w={w} and l={l} must both be positive")
    if int(nf) != nf or nf < 1:
        raise ValueError(f"nf={nf} must be a whole number of fingers")
    params, blocks = read_kit(corner, pdk_root)
    block = find_block(blocks, device)
    check_size(block, w, l)
    sizes = {"w": float(w), "l": float(l), "nf": 1.0, "mult": 1.0}

    # read each transistor parameter's share of the draws
    vt, beta = 0.0, 0.0
    for key in block.instance:
        nominal, sigma = spread(params, block, sizes, key)
        if sigma == 0:
            continue
        if key == "delvto":
            vt = sigma
        elif key == "mulu0":
            beta = sigma / nominal
        else:
            raise MismatchError(f"{block.instance[key][1]}: {block.name} draws {key}, "
                                "which this reader does not turn into a threshold or beta")
    if vt == 0:
        raise MismatchError(f"{block.where}: {block.name} draws no threshold mismatch")
    return Sigma(vt, beta).parallel(int(nf))


def coefficients(device, w, l, corner=models.TT, pdk_root=None):
    """Pelgrom's coefficients that the kit gives at one finger size."""
    one = device_sigma(device, w, l, 1, corner, pdk_root)
    root = math.sqrt(2 * w * l)
    return Pelgrom(one.vt * root, one.beta * root)


def pair_offset(side, gm_id):
    """Input-referred offset sigma in V of a pair of two sides alike.

    A side's current moves by -(gm/ID) dVT + dbeta/beta, so the gate voltage
    that restores it is dVT - (dbeta/beta) / (gm/ID); the two sides draw
    independently, so their difference has sqrt(2) times one side's sigma:
    sigma_vos = sqrt(2) * sqrt(sigma_vt^2 + (sigma_beta / (gm/ID))^2).
    """
    if not gm_id > 0:
        raise ValueError(f"gm/ID of {gm_id} /V")
    return math.sqrt(2) * math.hypot(side.vt, side.beta / gm_id)


def mirror_ratio(unit, ratio, gm_id):
    """Sigma of a 1:ratio mirror's output over ratio times its input, as a
    fraction, where the output is ratio copies of the input device unit.

    The input's threshold moves the shared gate and the output's its own
    current, each by gm/ID; each beta moves the ratio by itself:
    sigma^2 = (gm/ID)^2 (vt_in^2 + vt_out^2) + beta_in^2 + beta_out^2.
    """
    if not gm_id > 0:
        raise ValueError(f"gm/ID of {gm_id} /V")
    output = unit.parallel(ratio)
    return math.sqrt((gm_id * unit.vt) ** 2 + (gm_id * output.vt) ** 2
                     + unit.beta ** 2 + output.beta ** 2)
