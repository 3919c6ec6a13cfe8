"""Parameters of the lorikeet-rx model from block netlists and block runs."""

import ast
import math
import operator
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
F0 = 2.44e9

# nets of the core that the model keeps; every other net is RF ground
MODEL_NETS = ("rfin", "padg", "g1", "s1", "d1", "s2", "g2", "d2", "rfout", "vddrf")

# extracted wiring between nets, as the model's parameters
COUPLINGS = (
    ("rfin", "padg"), ("rfin", "s2"), ("rfin", "vddrf"), ("padg", "g1"),
    ("g1", "s1"), ("g1", "d1"), ("s1", "d1"), ("d1", "s2"), ("d1", "g2"),
    ("s2", "g2"), ("s2", "d2"), ("s2", "vddrf"), ("g2", "d2"), ("d2", "rfout"),
    ("rfout", "vddrf"), ("padg", "vddrf"), ("g1", "vddrf"), ("s1", "g2"),
    ("d1", "vddrf"), ("s2", "rfout"),
)

# wiring between two kept nets that the model leaves out must stay below this
DROPPED_LIMIT = 0.5e-15

# MIMs by the nets of their plates, either order
MIM_ROLES = {
    ("rfin", "padg"): "c0",
    ("padg", "gnd"): "c1",
    ("g1", "gnd"): "c2",
    ("s2", "gnd"): "c3",
    ("d1", "g2"): "c4",
    ("d2", "rfout"): "c5",
    ("rfout", "gnd"): "c6",
    ("vddrf", "gnd"): "cdec",
}
MIM_NEEDED = ("c0", "c1", "c2", "c3", "c4", "c5", "c6", "cdec")

# coils by their element names in the inductors subcircuit
COIL_ROLES = {"llg": "lg", "rlg": "rlg", "lls": "ls", "rls": "rls",
              "ll1": "l1", "rl1": "rl1", "lld": "ld", "rld": "rld"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ModelError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (4.05n, 5meg, 1e-3, 33k)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", str(text))
    if not match:
        raise ModelError(f"not a number: {text!r}")
    value = float(match.group(1))
    unit = match.group(2).lower()
    if unit.startswith("meg"):
        return value * 1e6
    if unit and unit[0] in SUFFIXES:
        return value * SUFFIXES[unit[0]]
    if unit and unit[0] not in "vahsfwo":
        raise ModelError(f"unknown scale in {text!r}")
    return value


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
              ast.UAdd: operator.pos}


def evaluate(expression, names):
    """Arithmetic of a brace expression over known parameters, nothing else."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ModelError(f"unknown parameter {node.id} in {expression!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise ModelError(f"unsupported expression {expression!r}")

    text = expression.strip()
    if re.fullmatch(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]+", text):
        return spice_number(text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise ModelError(f"unreadable expression {expression!r}") from error
    return walk(tree)


def _value(token, names):
    token = token.strip()
    if token.startswith("{") and token.endswith("}"):
        return evaluate(token[1:-1], names)
    if token.startswith("'") and token.endswith("'"):
        return evaluate(token[1:-1], names)
    try:
        return spice_number(token)
    except ModelError:
        return evaluate(token, names)


def _logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ModelError("continuation without a line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    lines = _logical_lines(text)
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
            continue
        if body is not None:
            if words[0].lower() == ".ends":
                return body
            body.append(line)
    raise ModelError(f"no complete subcircuit {name}")


def read_inductors(path):
    """Each coil's L and series R, evaluated as the inductors subcircuit writes them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text()
    body = subckt_body(text, "inductors")
    names = {}
    values = {}

    # start from the instance parameters' defaults on the .subckt line
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "inductors":
            for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line):
                names[name.lower()] = _value(expression, names)
            break
    for line in body:
        words = line.split()
        if words[0].lower() == ".param":
            for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                names[name.lower()] = _value(expression, names)
            continue
        element = words[0].lower()
        if element in COIL_ROLES:
            if len(words) != 4:
                raise ModelError(f"{path}: unreadable element {line!r}")
            values[COIL_ROLES[element]] = _value(words[3], names)
    missing = [role for role in COIL_ROLES.values() if role not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    for role, value in values.items():
        if not value > 0:
            raise ModelError(f"{path}: {role} is {value}")
    return values


def parse_params(words):
    params = {}
    for word in words:
        if "=" not in word:
            raise ModelError(f"unreadable parameter {word!r}")
        name, _, value = word.partition("=")
        params[name.lower()] = value
    return params


def read_core(path):
    """The extracted core: its MIMs, wiring capacitors, MOS units and resistors."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    body = subckt_body(path.read_text(), "lna_core")
    core = {"mims": [], "wires": [], "mos": [], "resistors": []}
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) != 4:
                raise ModelError(f"{path}: unreadable capacitor {line!r}")
            core["wires"].append((words[1].lower(), words[2].lower(), spice_number(words[3])))
        elif kind == "x":
            model = next((w for w in words[1:] if "=" not in w and w.lower() in
                          ("cap_cmim", "sg13_lv_nmos", "rhigh", "rppd")), None)
            if model is None:
                raise ModelError(f"{path}: unknown device in {line!r}")
            position = words.index(model)
            nodes = [w.lower() for w in words[1:position]]
            params = parse_params(words[position + 1:])
            if model == "cap_cmim":
                core["mims"].append({"name": words[0], "nodes": nodes,
                                     "w": params["w"], "l": params["l"]})
            elif model == "sg13_lv_nmos":
                core["mos"].append({"name": words[0], "nodes": nodes, "params": params})
            else:
                core["resistors"].append({"name": words[0], "nodes": nodes, "model": model,
                                          "params": params})
        elif kind == "r" and words[0].lower().startswith("rfloat"):
            continue
        else:
            raise ModelError(f"{path}: unexpected line {line!r}")
    if not core["mos"] or not core["mims"]:
        raise ModelError(f"{path}: no devices in lna_core")
    return core


def model_net(net):
    return net if net in MODEL_NETS else "gnd"


def lump_wiring(wires):
    """Wiring capacitance by pair of kept nets, every other net taken as ground."""
    pairs = {}
    for a, b, value in wires:
        a, b = model_net(a), model_net(b)
        if a == b:
            continue
        key = tuple(sorted((a, b), key=lambda net: (net == "gnd", MODEL_NETS.index(net)
                                                     if net in MODEL_NETS else 0)))
        pairs[key] = pairs.get(key, 0.0) + value
    params = {f"cp_{net}": 0.0 for net in MODEL_NETS}
    params.update({f"cx_{a}_{b}": 0.0 for a, b in COUPLINGS})
    dropped = 0.0
    for (a, b), value in pairs.items():
        if b == "gnd":
            params[f"cp_{a}"] += value
        elif (a, b) in COUPLINGS:
            params[f"cx_{a}_{b}"] += value
        elif (b, a) in COUPLINGS:
            params[f"cx_{b}_{a}"] += value
        else:
            dropped += value
    if dropped > DROPPED_LIMIT:
        raise ModelError(f"{dropped * 1e15:.2f} fF of wiring between nets has no place in the model")
    return params, dropped


def mim_roles(mims):
    """The MIMs of the RF path by role, each a list of (w, l) sizes."""
    roles = {}
    for mim in mims:
        a, b = (model_net(net) for net in mim["nodes"][:2])
        role = MIM_ROLES.get((a, b)) or MIM_ROLES.get((b, a))
        if role:
            roles.setdefault(role, []).append((mim["w"], mim["l"]))
    missing = [role for role in MIM_NEEDED if role not in roles]
    if missing:
        raise ModelError(f"no MIM for {', '.join(missing)} in the core")
    return roles


def _orient(device, drain_net):
    """Unit with its drain on drain_net; source and drain swap with their areas."""
    d, g, s, b = device["nodes"]
    params = dict(device["params"])
    if s == drain_net and d != drain_net:
        d, s = s, d
        for x, y in (("ad", "as"), ("pd", "ps")):
            params[x], params[y] = params.get(y), params.get(x)
    return (d, g, s, b), params


def unit_groups(core, gate, drain, source):
    """Distinct units of one transistor (gate, drain and source nets) with their counts."""
    groups = {}
    for device in core["mos"]:
        nets = set(device["nodes"][:3])
        if device["nodes"][1] != gate or nets != {gate, drain, source}:
            continue
        nodes, params = _orient(device, drain)
        key = tuple(sorted(params.items()))
        groups[key] = groups.get(key, 0) + 1
    if not groups:
        raise ModelError(f"no units with gate {gate}, drain {drain}, source {source}")
    return [(dict(key), count) for key, count in sorted(groups.items(), key=lambda item: -item[1])]


TERMINALS = ("g", "d", "s")


def unit_admittance(gm, gmb, gds, ggs, gsd, gsb, cgs, cgd, cgb, cdb, csb, cds, cm, csd, csg, omega):
    """The 3 x 3 admittance of the element model (gate, drain, source; bulk at ground)."""
    jw = 1j * omega
    ygs = ggs + jw * cgs
    return np.array([
        [ygs + jw * (cgd + cgb), -jw * cgd, -ygs],
        [gm - jw * (cgd - cm), gds + jw * (cgd + cdb + cds), -gm - gmb - gds - jw * (cds + cm)],
        [-gm - ygs - jw * (cm - csg), -gds + gsd - jw * (cds - csd),
         gm + gmb + gds + ygs + gsb + jw * (csb + cds + cm)],
    ])


def unit_elements(y, omega):
    """Element values of a unit from its measured 3 x 3 admittance at omega."""
    y = np.asarray(y, dtype=complex)
    if y.shape != (3, 3) or not np.all(np.isfinite(y)) or not omega > 0:
        raise ModelError("need a finite 3 x 3 admittance and a positive frequency")
    b = y.imag / omega
    cgd = -b[0, 1]
    cgs = -b[0, 2]
    cgb = b[0].sum()
    cm = b[1, 0] + cgd
    cds = -b[1, 2] - cm
    cdb = b[1, 1] - cgd - cds
    csd = b[2, 1] + cds
    csg = b[2, 0] + cgs + cm
    csb = b[2, 2] - cgs - cds - cm
    gm = y[1, 0].real
    gds = y[1, 1].real
    gmb = -y[1, 2].real - gm - gds
    ggs = -y[0, 2].real
    gsd = y[2, 1].real + gds
    gsb = y[2, 2].real - gm - gmb - gds - ggs
    elements = {"gm": gm, "gmb": gmb, "gds": gds, "ggs": ggs, "gsd": gsd, "gsb": gsb,
                "cgs": cgs, "cgd": cgd, "cgb": cgb, "cdb": cdb, "csb": csb, "cds": cds, "cm": cm, "csd": csd, "csg": csg}
    rebuilt = unit_admittance(omega=omega, **elements)
    mismatch = np.max(np.abs(rebuilt - y)) / np.max(np.abs(y))
    return elements, mismatch


def resistor_between(core, a, b):
    found = [r for r in core["resistors"] if set(r["nodes"][:2]) == {a, b}]
    if len(found) != 1:
        raise ModelError(f"expected one resistor between {a} and {b}, found {len(found)}")
    return found[0]


def polynomial_terms(voltages, currents, centre):
    """Taylor coefficients a1, a2, a3 of I(V) about centre (a3 is gm3 in A/V^3)."""
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.shape != currents.shape or voltages.size < 7:
        raise ModelError("need at least seven points of the sweep")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise ModelError("non-finite points in the sweep")
    if not voltages.min() < centre < voltages.max():
        raise ModelError("the sweep does not straddle the operating point")
    step = voltages - centre
    scale = np.max(np.abs(step))
    coefficients = np.polynomial.polynomial.polyfit(step / scale, currents, 5)
    return tuple(coefficients[k] / scale ** k for k in (1, 2, 3))


def noise_pair(fmin, rn, yopt):
    """Gu, Gcor and Bcor of the (vn, in) pair from Fmin (a ratio), Rn and Yopt."""
    if not (math.isfinite(fmin) and math.isfinite(rn) and np.isfinite(yopt)):
        raise ModelError(f"non-finite noise parameters: Fmin {fmin}, Rn {rn}, Yopt {yopt}")
    if fmin < 1 or rn <= 0 or yopt.real <= 0:
        raise ModelError(f"unphysical noise parameters: Fmin {fmin}, Rn {rn}, Yopt {yopt}")
    gopt, bopt = yopt.real, yopt.imag
    gcor = (fmin - 1) / (2 * rn) - gopt
    gu = rn * (gopt ** 2 - gcor ** 2)
    if gu < 0:
        raise ModelError(f"negative uncorrelated noise: Gu {gu}")
    return gu, gcor, -bopt


def noise_factor(rn, gu, gcor, bcor, ys):
    """Noise factor of the pair with a source admittance ys."""
    return 1 + (gu + rn * abs(ys + complex(gcor, bcor)) ** 2) / ys.real


def gamma_to_admittance(gamma, z0=50.0):
    return (1 - gamma) / (1 + gamma) / z0


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_prints(text, names):
    """The 'name = value' lines that ngspice printed, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s+=\s+({NUMBER})\s*", line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise ModelError(f"{name} printed twice")
            found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"not printed: {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    return found


def write_params(path, params, model="lorikeet_rx"):
    """A .model card of the model with every parameter."""
    lines = [f".model lna {model}"]
    for name in sorted(params):
        lines.append(f"+ {name}={params[name]:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")
