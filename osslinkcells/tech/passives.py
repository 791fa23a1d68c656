from __future__ import annotations

import dataclasses
import functools
import re
from pathlib import Path

import sympy

from .layers import kit_root

CONTINUOUS = Path("libs.tech/combined/continuous")
CORNERS = ("nom", "high", "low")


class KitModelError(RuntimeError):
    """A model file of the kit is missing or does not hold a value the analysis reads."""


def _text(name: str) -> str:
    path = kit_root() / CONTINUOUS / name
    if not path.is_file():
        raise KitModelError(f"the kit's model file is missing: {path}")
    return path.read_text()


def corner_param(text: str, name: str, source: str = "") -> float:
    """A = nominal and A + B = corner value of `.param NAME = {A+corner_factor*B}`;
    returns A + B (corner_factor = 1 in the corner libraries)."""
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{([^}}]*)\}}", text, re.M)
    if not match:
        raise KitModelError(f"{source or 'model file'}: no .param {name} = {{...}}")
    expr = match[1].replace("corner_factor", "1")
    try:
        return float(sympy.sympify(expr))
    except (sympy.SympifyError, TypeError) as error:
        raise KitModelError(f"{source}: cannot evaluate {name} = {{{match[1]}}}: {error}") from error


def plain_param(text: str, name: str, source: str = "") -> float:
    """`.param NAME= number` (the kit's temperature coefficients of poly bodies)."""
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not match:
        raise KitModelError(f"{source or 'model file'}: no .param {name} = number")
    return float(match[1])


@dataclasses.dataclass(frozen=True)
class Resistor:
    """A poly resistor body: sheet resistance (Ohm/sq) at one corner, its
    temperature coefficients and their reference temperature (C):
    R(T) = R0 * (1 + tc1 (T - tnom) + tc2 (T - tnom)^2)."""
    name: str
    corner: str
    rsh: float
    tc1: float
    tc2: float
    tnom: float

    def factor(self, temp: float) -> float:
        dt = temp - self.tnom
        return 1.0 + self.tc1 * dt + self.tc2 * dt * dt

    def ohm_per_um(self, w: float) -> float:
        """Body resistance per um of length at width w (um): rsh / w."""
        return self.rsh / w


def _model_block(text: str, subckt: str) -> str:
    start = text.find(f".subckt  {subckt} ")
    if start < 0:
        start = text.find(f".subckt {subckt} ")
    end = text.find(f".ends {subckt}", start)
    if start < 0 or end < 0:
        raise KitModelError(f"models_resistors.spice: no subcircuit {subckt}")
    return text[start:end]


def resistor(name: str, corner: str = "nom") -> Resistor:
    """res_high_po or res_xhigh_po at the kit's nom, high or low corner."""
    if corner not in CORNERS:
        raise KitModelError(f"resistor corner {corner!r} is not one of {CORNERS}")
    if name not in ("res_high_po", "res_xhigh_po"):
        raise KitModelError(f"resistor {name!r}: the analysis reads res_high_po and res_xhigh_po only")
    params = _text(f"parameters_res_{corner}.spice")
    rsh = corner_param(params, f"sw_sky130_fd_pr__{name}_rs", f"parameters_res_{corner}.spice")
    models = _text("models_resistors.spice")
    block = _model_block(models, f"sky130_fd_pr__{name}")
    if name == "res_high_po":
        # rbody_model: tc1 = {tc1sky130_fd_pr__res_generic_pobody}, tnom = 30
        tc1 = plain_param(models, "tc1sky130_fd_pr__res_generic_pobody", "models_resistors.spice")
        tc2 = plain_param(models, "tc2sky130_fd_pr__res_generic_pobody", "models_resistors.spice")
        model = re.search(r"\.model rbody_model r(.*?)(?=\n\n|\n\*)", block, re.S)
    else:
        model = re.search(r"\.model resbody r([^\n]*)", block)
        if not model:
            raise KitModelError("models_resistors.spice: no .model resbody in res_xhigh_po")
        expr = re.search(r"tc1\s*=\s*\{([^}]*)\}", model[1])
        tc2m = re.search(r"tc2\s*=\s*([-+0-9.eE]+)", model[1])
        if not expr or not tc2m:
            raise KitModelError("models_resistors.spice: res_xhigh_po resbody lacks tc1 or tc2")
        try:
            tc1 = float(sympy.sympify(expr[1]).subs(sympy.Symbol(f"sw_sky130_fd_pr__{name}_rs"), rsh))
        except (sympy.SympifyError, TypeError, ValueError) as error:
            raise KitModelError(f"models_resistors.spice: cannot evaluate res_xhigh_po tc1 = {{{expr[1]}}}: {error}") from error
        tc2 = float(tc2m[1])
    if not model:
        raise KitModelError(f"models_resistors.spice: no body model in {name}")
    tnom = re.search(r"tnom\s*=\s*([-+0-9.eE]+)", model[0])
    if not tnom:
        raise KitModelError(f"models_resistors.spice: {name} body model lacks tnom")
    return Resistor(name, corner, rsh, tc1, tc2, float(tnom[1]))


@dataclasses.dataclass(frozen=True)
class Mim:
    """cap_mim_m3_1 at one corner: C = ca * (W + dw) * (L + dw), ca in F/um2, dw in um."""
    corner: str
    ca: float
    dw: float

    def cap(self, w: float, l: float) -> float:
        return self.ca * (w + self.dw) * (l + self.dw)


def mim(corner: str = "nom") -> Mim:
    if corner not in CORNERS:
        raise KitModelError(f"capacitor corner {corner!r} is not one of {CORNERS}")
    source = f"parameters_cap_{corner}.spice"
    text = _text(source)
    ca = corner_param(text, "sw_cap_mim_ca", source)          # F/m2 as written: 2e-15 F per um2
    dw = corner_param(text, "sw_cap_mim_dw", source) * 1e6    # m -> um, as the model's wc = w + dw*1e6
    return Mim(corner, ca, dw)


MOS_MODELS = {"nfet_01v8_lvt": "nlowvt_model", "pfet_01v8_lvt": "plowvt_model"}
EPS0 = 8.8541878128e-12


def gate_cap_per_um2(model: str) -> float:
    """C_ox = epsrox * eps0 / toxe (F/um2), epsrox and toxe from the first bin
    of the kit's model card of `model`."""
    if model not in MOS_MODELS:
        raise KitModelError(f"gate capacitance of {model!r} is not read; known: {sorted(MOS_MODELS)}")
    text = _text("models_fet.spice")
    start = text.find(f".model {MOS_MODELS[model]}.1 ")
    if start < 0:
        raise KitModelError(f"models_fet.spice: no .model {MOS_MODELS[model]}.1")
    card = text[start:start + 20000]
    toxe = re.search(r"toxe\s*=\s*([-+0-9.eE]+)", card)
    epsrox = re.search(r"epsrox\s*=\s*([-+0-9.eE]+)", card)
    if not toxe or not epsrox:
        raise KitModelError(f"models_fet.spice: {MOS_MODELS[model]}.1 lacks toxe or epsrox")
    return float(epsrox[1]) * EPS0 / float(toxe[1]) * 1e-12


# ---------------------------------------------------------------- a resistor as the kit models it
# Monte Carlo terms are zero at a corner; voltage terms are taken at zero volts
# (a bias resistor carries a few hundred mV).

_FUNCS = {"max": sympy.Max, "min": sympy.Min, "floor": sympy.floor, "sqrt": sympy.sqrt, "log": sympy.log,
          "abs": sympy.Abs, "tanh": sympy.tanh, "AGAUSS": lambda *a: 0, "GAUSS": lambda *a: 0}
_ZERO = {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0, "mismatch_factor": 1, "process_mc_factor": 1, "mult": 1}


def _eval(expr: str, env: dict, source: str) -> float:
    expr = re.sub(r"\bv\([^)]*\)", "0", expr)                 # voltage terms at zero volts
    try:
        value = sympy.sympify(expr, locals=dict(_FUNCS, **{k: sympy.Float(v) for k, v in env.items()}))
        return float(value)
    except (sympy.SympifyError, TypeError, ValueError) as error:
        raise KitModelError(f"{source}: cannot evaluate {{{expr}}}: {error}") from error


def _sw_params(corner: str, process: str = "tt") -> dict:
    """Every sw_* value of the resistor parameter file at this corner and of the
    fet parameter file at this process corner (it sets sw_polycd, the poly's
    critical dimension, which moves a resistor's effective width too)."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitModelError(f"process corner {process!r} is not one of tt, ss, ff, sf, fs")
    env = dict(_ZERO)
    for name in (f"parameters_res_{corner}.spice", f"parameters_fet_{process}.spice"):
        for match in re.finditer(r"^\.param\s+(sw_\w+)\s*=\s*\{([^}]*)\}", _text(name), re.M):
            env[match[1]] = _eval(match[2].replace("corner_factor", "1"), env, name)
    return env


@functools.lru_cache(maxsize=256)
def model_resistance(name: str, w: float, l: float, corner: str = "nom", temp: float = 27.0,
                     process: str = "tt") -> float:
    """R (Ohm) of one res_high_po or res_xhigh_po of w by l um as the kit's subckt builds it and ngspice
    simulates it. A line with its own r = {...} takes no temperature coefficient, as in ngspice: so
    res_xhigh_po has none, whatever its model card writes."""
    if corner not in CORNERS:
        raise KitModelError(f"resistor corner {corner!r} is not one of {CORNERS}")
    if name not in ("res_high_po", "res_xhigh_po"):
        raise KitModelError(f"resistor {name!r}: the analysis reads res_high_po and res_xhigh_po only")
    text = _text("models_resistors.spice")
    block = _model_block(text, f"sky130_fd_pr__{name}")
    env = _sw_params(corner, process)
    env.update({"w": w, "l": l})
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        env.setdefault(match[1], float(match[2]))
    # The .param block: `.param a = {..}` then `+ b = {..}` lines, in order.
    params = re.search(r"^\.param(.*?)(?=^\s*$|^[a-zA-Z])", block, re.S | re.M)
    if not params:
        raise KitModelError(f"models_resistors.spice: {name} has no .param block")
    for line in params[0].splitlines():
        line = line.split(";")[0].strip()
        m = re.match(r"^(?:\.param|\+)\s*(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)\s*$", line)
        if m:
            env[m[1]] = _eval(m[2].strip("{}"), env, name)
    models = {}
    for m in re.finditer(r"^\.model\s+(\w+)\s+r\s*(.*?)(?=^\.model|^\.ends|\Z)", block, re.S | re.M):
        body = m[2].replace("\n+", " ")
        rsh = re.search(r"rsh\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", body)
        tc1 = re.search(r"tc1\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", body)
        tc2 = re.search(r"tc2\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", body)
        tnom = re.search(r"tnom\s*=\s*([-+0-9.eE]+)", body)
        models[m[1]] = {
            "rsh": _eval(rsh[1].strip("{}"), env, name) if rsh else None,
            "tc1": _eval(tc1[1].strip("{}"), env, name) if tc1 else 0.0,
            "tc2": _eval(tc2[1].strip("{}"), env, name) if tc2 else 0.0,
            "tnom": float(tnom[1]) if tnom else 27.0,
        }
    total, count = 0.0, 0
    lines = re.sub(r"\n\+", " ", block)                     # a resistor line may continue on '+' lines
    for m in re.finditer(r"^(r\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(.*)$", lines, re.M):
        model = models.get(m[4])
        if model is None:
            raise KitModelError(f"models_resistors.spice: {name}'s {m[1]} uses an unknown model {m[4]}")
        rest = m[5]
        value = re.search(r"\br\s*=\s*\{(.*)\}", rest)
        if value:
            total += _eval(value[1], env, name)
            count += 1
            continue
        else:
            ww = re.search(r"\bw\s*=\s*\{([^}]*)\}", rest)
            ll = re.search(r"\bl\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", rest)
            if not (ww and ll and model["rsh"]):
                raise KitModelError(f"models_resistors.spice: {name}'s {m[1]} has neither r nor rsh, w and l")
            ohms = model["rsh"] * _eval(ll[1].strip("{}"), env, name) / _eval(ww[1], env, name)
        dt = temp - model["tnom"]
        total += ohms * (1 + model["tc1"] * dt + model["tc2"] * dt * dt)
        count += 1
    if count == 0:
        raise KitModelError(f"models_resistors.spice: {name} has no resistor lines")
    return total
