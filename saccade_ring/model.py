"""Frequency, phase spacing and duty cycle of saccade-ring against temperature, supply, codes and mismatch, fitted to block runs."""

import json
import math
import re
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from .netlist import logical_lines

T_REF = 50.0                # centre of 0 to 100 C
VDD_REF = 1.8
FORMAT = "saccade-ring model 1"


class ModelError(ValueError):
    """A parameter file or a fit that cannot give a model."""


# CURRENTS

@dataclass(frozen=True)
class Current:
    """I(T, VDD) = value * exp(t1 dT + t2 dT^2 + v1 dV + v2 dV^2 + tv dT dV)."""

    value: float            # A, at T_REF and VDD_REF
    t1: float = 0.0         # 1/K
    t2: float = 0.0         # 1/K^2
    v1: float = 0.0         # 1/V
    v2: float = 0.0         # 1/V^2
    tv: float = 0.0         # 1/(K V)

    def __call__(self, temp, vdd=VDD_REF):
        dt, dv = temp - T_REF, vdd - VDD_REF
        return self.value * math.exp(self.t1 * dt + self.t2 * dt ** 2 + self.v1 * dv
                                     + self.v2 * dv ** 2 + self.tv * dt * dv)


def fit_current(temps, vdds, amps):
    """Least-squares fit of ln I in dT, dT^2, dV, dV^2 and dT dV."""
    temps, vdds, amps = (np.asarray(x, dtype=float).ravel() for x in (temps, vdds, amps))
    if not temps.size == vdds.size == amps.size:
        raise ModelError("temperatures, supplies and currents differ in number")
    if np.any(~np.isfinite(amps)) or np.any(amps <= 0):
        raise ModelError(f"a current is not positive: {amps.min():.4g} A")
    dt, dv = temps - T_REF, vdds - VDD_REF
    columns = [np.ones_like(dt), dt, dt ** 2]
    supplies = np.unique(np.round(vdds, 6)).size
    if supplies >= 2:
        columns += [dv, dt * dv]
    if supplies >= 3:
        columns.append(dv ** 2)
    if np.unique(np.round(temps, 6)).size < 3:
        raise ModelError("a current needs at least three temperatures")
    names = ["value", "t1", "t2", "v1", "tv", "v2"][:len(columns)]
    solution = np.linalg.lstsq(np.column_stack(columns), np.log(amps), rcond=None)[0]
    found = {name: float(value) for name, value in zip(names, solution)}
    found["value"] = math.exp(found["value"])
    return Current(**found)


# RING AT A FIXED CURRENT

@dataclass(frozen=True)
class Ring:
    """f = f0 * exp(alpha x + beta x^2 + (a1 + b1 x) dT + (a2 + b2 x) dT^2 + s1 dV + s2 dV^2), x = ln(I / i0).

    The ring's own temperature coefficient changes with its current, so the temperature
    terms carry x.
    """

    f0: float               # MHz at i0, T_REF and VDD_REF
    i0: float               # A
    alpha: float
    beta: float = 0.0
    a1: float = 0.0         # 1/K
    b1: float = 0.0
    a2: float = 0.0         # 1/K^2
    b2: float = 0.0
    s1: float = 0.0         # 1/V
    s2: float = 0.0         # 1/V^2

    def __call__(self, amps, temp, vdd=VDD_REF):
        if not amps > 0:
            raise ModelError(f"control current is not positive: {amps!r}")
        x = math.log(amps / self.i0)
        dt, dv = temp - T_REF, vdd - VDD_REF
        return self.f0 * math.exp(self.alpha * x + self.beta * x ** 2
                                  + (self.a1 + self.b1 * x) * dt + (self.a2 + self.b2 * x) * dt ** 2
                                  + self.s1 * dv + self.s2 * dv ** 2)

    def current_for(self, mhz, temp, vdd=VDD_REF):
        """The control current (A) at which the ring runs at mhz, found by bisection in ln I within I0/2 to 2 I0."""
        low, high = self.i0 / 2, self.i0 * 2
        if not self(low, temp, vdd) < mhz < self(high, temp, vdd):
            raise ModelError(f"{mhz} MHz at {temp} C, {vdd} V lies outside the ring's fitted range")
        for _ in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if self(middle, temp, vdd) < mhz else (low, middle)
        return math.sqrt(low * high)

    def slope_ppm_per_k(self, amps, temp=T_REF, vdd=VDD_REF):
        x = math.log(amps / self.i0)
        return 1e6 * (self.a1 + self.b1 * x + 2 * (self.a2 + self.b2 * x) * (temp - T_REF))


RING_TERMS = ("f0", "alpha", "beta", "a1", "b1", "a2", "b2", "s1", "s2")


def fit_ring(amps, temps, vdds, mhz, i0):
    """Least-squares fit of ln f; returns the ring and the worst residual in percent."""
    amps, temps, vdds, mhz = (np.asarray(x, dtype=float).ravel() for x in (amps, temps, vdds, mhz))
    if not amps.size == temps.size == vdds.size == mhz.size:
        raise ModelError("currents, temperatures, supplies and frequencies differ in number")
    if np.any(~np.isfinite(mhz)) or np.any(mhz <= 0) or np.any(amps <= 0):
        raise ModelError("a ring point is not a positive frequency at a positive current")
    x = np.log(amps / i0)
    dt, dv = temps - T_REF, vdds - VDD_REF
    columns = [np.ones_like(x), x, x ** 2, dt, x * dt, dt ** 2, x * dt ** 2, dv, dv ** 2]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < len(columns):
        raise ModelError("the ring points do not span current, temperature and supply")
    solution = np.linalg.lstsq(matrix, np.log(mhz), rcond=None)[0]
    found = dict(zip(RING_TERMS, solution))
    found["f0"] = math.exp(found["f0"])
    ring = Ring(i0=float(i0), **{k: float(v) for k, v in found.items()})
    residual = max(abs(ring(a, t, v) / f - 1) for a, t, v, f in zip(amps, temps, vdds, mhz))
    return ring, 100 * residual


# SILICON RESISTORS

@dataclass(frozen=True)
class Resistor:
    """R(T) / R(tnom) = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2, which ngspice drops for res_xhigh_po."""

    tc1: float
    tc2: float
    tnom: float = 25.0

    def ratio(self, temp):
        dt = temp - self.tnom
        return 1 + self.tc1 * dt + self.tc2 * dt ** 2


def _evaluate(expression, names):
    """An expression of the kit's files with the given values and AGAUSS at 0."""
    scope = _Scope({}, 0.0)
    scope.update((key.lower(), value) for key, value in names.items())
    return scope.evaluate(expression)


def _header_includes(header):
    """A signoff header's text and the files it includes."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {header}: {error}") from None
    return text, [Path(path) for path in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)]


SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"


def kit_resistor(header):
    """res_xhigh_po's body coefficients at the corner of a signoff header, from the kit's model files."""
    text, includes = _header_includes(header)
    names = {name: _evaluate(value, {}) for name, value in
             re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)}

    # sheet resistance of the corner, which the body's tc1 depends on
    for path in includes:
        if path.name.startswith("parameters_res"):
            match = re.search(rf"^\.param\s+{SHEET_PARAMETER}\s*=\s*(.+)$", path.read_text(),
                              re.MULTILINE | re.IGNORECASE)
            if match:
                names[SHEET_PARAMETER] = _evaluate(match.group(1), names)
    if SHEET_PARAMETER not in names:
        raise ModelError(f"{header} sets no {SHEET_PARAMETER}")

    models = [path for path in includes if path.name == "models_resistors.spice"]
    if not models:
        raise ModelError(f"{header} includes no models_resistors.spice")
    body = re.search(r"\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends", models[0].read_text(),
                     re.DOTALL | re.IGNORECASE)
    match = body and re.search(r"\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}]*\}|\S+)\s+tc2\s*=\s*(\{[^}]*\}|\S+)"
                               r"\s+tnom\s*=\s*(\S+)", body.group(0), re.IGNORECASE)
    if not match:
        raise ModelError(f"{models[0]} holds no temperature coefficients for res_xhigh_po")
    tc1, tc2, tnom = (_evaluate(group, names) for group in match.groups())
    return Resistor(tc1, tc2, tnom)


# DEVICE MISMATCH

def _kit_lines(text):
    """Logical lines of kit text: comment lines and ; comments dropped, + continuations joined."""
    kept = [line.split(";", 1)[0] for line in text.split("\n") if not line.lstrip().startswith("*")]
    return logical_lines("\n".join(kept))


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def _assignments(lines, parameters_only=True):
    """name: expression of every assignment on the lines (only .param lines unless told)."""
    found = {}
    for line in lines:
        words = line.split(None, 1)
        if len(words) == 2 and (not parameters_only or words[0].lower() == ".param"):
            found.update((name.lower(), value.strip("'")) for name, value in ASSIGNMENT.findall(words[1]))
    return found


class _Scope(dict):
    """Kit parameters evaluated when an expression first asks for them."""

    def __init__(self, expressions, agauss):
        super().__init__()
        self.expressions = expressions
        self.functions = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max,
                          "agauss": lambda *args: agauss, "gauss": lambda *args: agauss}
        self.busy = set()

    def __missing__(self, name):
        if name not in self.expressions or name in self.busy:
            raise KeyError(name)
        self.busy.add(name)
        self[name] = self.evaluate(self.expressions[name])
        self.busy.discard(name)
        return self[name]

    def evaluate(self, expression):
        text = expression.strip().replace("{", "(").replace("}", ")").lower()
        if not re.fullmatch(r"[\w\s.+\-*/(),]+", text):
            raise ModelError(f"cannot evaluate {expression!r}")
        try:
            return float(eval(text, {"__builtins__": {}, **self.functions}, self))
        except ModelError:
            raise
        except Exception as error:
            raise ModelError(f"cannot evaluate {expression!r}: {error}") from None


def kit_mismatch(header, device, w, l, mult=1):
    """Sigma (V) of one transistor's threshold mismatch in the kit: its instance delvto at AGAUSS = 1 less at 0.

    The kit's model files give every FET's mismatch as a term of delvto that scales with
    1/sqrt(W L mult); the corner's own shift is the same in both and drops out.
    """
    text, includes = _header_includes(header)
    expressions = {}
    for path in includes:
        if path.name.startswith("parameters_fet") or path.name == "models_global.spice":
            expressions.update(_assignments(_kit_lines(path.read_text())))
    expressions.update(_assignments(_kit_lines(text)))
    models = [path for path in includes if path.name == "models_fet.spice"]
    if not models:
        raise ModelError(f"{header} includes no models_fet.spice")

    body = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?(?=^\.model|^\.ends)", models[0].read_text(),
                     re.DOTALL | re.IGNORECASE | re.MULTILINE)
    if not body:
        raise ModelError(f"{models[0]} defines no {device}")
    lines = _kit_lines(body.group(0))
    expressions.update(_assignments(lines))
    delvto = _assignments(lines[1:], parameters_only=False).get("delvto")
    if delvto is None:
        raise ModelError(f"{device} in {models[0]} has no delvto")
    expressions.update(w=repr(float(w)), l=repr(float(l)), mult=repr(float(mult)), mc_mm_switch="1")

    shifted, nominal = (_Scope(expressions, agauss).evaluate(delvto) for agauss in (1.0, 0.0))
    sigma = shifted - nominal
    if not sigma > 0:
        raise ModelError(f"{device} at W = {w}, L = {l} has no threshold mismatch in {models[0]}")
    return sigma


# MODEL

def _parameter_file(path, kind):
    """The JSON object of a parameter file of the given format; ModelError for anything else."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or data.get("format") != kind:
        raise ModelError(f"{path} is not a {kind!r} parameter file")
    return data


@dataclass(frozen=True)
class Model:
    """I_CTL = I_Z(T, V) + F I_F(T, V) + TN I_P(T, V) + TP I_C(T, V), f = ring(I_CTL, T, V)."""

    zero: Current           # every DAC at code 0 (F's base mirror and the leakage of the others)
    freq_step: Current      # per F step
    ptat_step: Current      # per TN step
    ctat_step: Current      # per TP step
    ring: Ring
    corner: str = ""
    resistor: Resistor | None = None    # the kit's res_xhigh_po coefficients
    silicon: bool = False               # R1 and R2 follow the resistor, as ngspice's do not

    def control_current(self, codes, temp, vdd=VDD_REF):
        ptat, ctat = self.ptat_step(temp, vdd), self.ctat_step(temp, vdd)
        if self.silicon:
            if self.resistor is None:
                raise ModelError("the silicon case needs the resistor's coefficients")
            ptat /= self.resistor.ratio(temp)
            ctat /= self.resistor.ratio(temp)
        return (self.zero(temp, vdd) + codes.f * self.freq_step(temp, vdd)
                + codes.tn * ptat + codes.tp * ctat)

    def frequency_mhz(self, codes, temp, vdd=VDD_REF):
        return self.ring(self.control_current(codes, temp, vdd), temp, vdd)

    def on_silicon(self, resistor=None):
        return replace(self, resistor=resistor or self.resistor, silicon=True)

    # PARAMETER FILE

    def save(self, path):
        data = {"format": FORMAT, "corner": self.corner,
                "zero": asdict(self.zero), "freq_step": asdict(self.freq_step),
                "ptat_step": asdict(self.ptat_step), "ctat_step": asdict(self.ctat_step),
                "ring": asdict(self.ring),
                "resistor": asdict(self.resistor) if self.resistor else None,
                "silicon": self.silicon}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = _parameter_file(path, FORMAT)

        def part(kind, key, required):
            values = data.get(key)
            if not isinstance(values, dict):
                raise ModelError(f"{path}: no {key}")
            missing = [name for name in required if name not in values]
            unknown = [name for name in values if name not in kind.__dataclass_fields__]
            if missing or unknown:
                raise ModelError(f"{path}: {key} lacks {missing} or has unknown {unknown}")
            for name, value in values.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ModelError(f"{path}: {key}.{name} is not a number: {value!r}")
            return kind(**values)

        currents = {key: part(Current, key, ["value"]) for key in ("zero", "freq_step", "ptat_step", "ctat_step")}
        for key, current in currents.items():
            if current.value <= 0 and key != "zero":
                raise ModelError(f"{path}: {key} is not a positive current")
        ring = part(Ring, "ring", ["f0", "i0", "alpha"])
        if ring.f0 <= 0 or ring.i0 <= 0 or ring.alpha <= 0:
            raise ModelError(f"{path}: the ring's f0, i0 and alpha must be positive")
        resistor = part(Resistor, "resistor", ["tc1", "tc2"]) if data.get("resistor") is not None else None
        silicon = data.get("silicon", False)
        if not isinstance(silicon, bool) or (silicon and resistor is None):
            raise ModelError(f"{path}: silicon must be true or false, and true only with a resistor")
        return cls(ring=ring, corner=str(data.get("corner", "")), resistor=resistor, silicon=silicon, **currents)


def trimmed_errors(model, codes, temps, vdds, target):
    """Worst |f / target - 1| in percent at the codes, over every temperature and supply."""
    return 100 * max(abs(model.frequency_mhz(codes, temp, vdd) / target - 1) for temp in temps for vdd in vdds)


def agreement_pct(predicted, measured):
    """Worst |f_model / f_transistors - 1| in percent over the points that both hold."""
    if not predicted or set(predicted) != set(measured):
        raise ModelError(f"model points {sorted(predicted)} and transistor points {sorted(measured)} differ")
    for point, mhz in list(predicted.items()) + list(measured.items()):
        if isinstance(mhz, bool) or not isinstance(mhz, (int, float)) or not math.isfinite(mhz) or mhz <= 0:
            raise ModelError(f"the frequency at {point} is not a frequency: {mhz!r}")
    return 100 * max(abs(predicted[point] / measured[point] - 1) for point in measured)



# PHASES AND DUTY

PHASES_FORMAT = "saccade-ring phases 1"
OUTPUTS = 8
SPACING_DEG = 360 / OUTPUTS


@dataclass(frozen=True)
class Device:
    """One transistor of ring stage 1 or of converter 0, and the copies of it that the ring's symmetry gives.

    spacing and duty: how far each adjacent-phase spacing (P_k to P_k+1, degrees) and each
    output's duty cycle (%) move when its threshold rises by sigma_v. shifts: the rotations r
    (in outputs) at which the ring holds a copy of it, whose moves are these moved on by r;
    copies: identical transistors at each rotation (the tail's parallel units).
    """

    name: str
    sigma_v: float
    spacing: tuple
    duty: tuple
    shifts: tuple
    copies: int = 1


@dataclass(frozen=True)
class Phases:
    """Spacings and duty cycles of the eight outputs, linear in every transistor's threshold mismatch.

    The ring is symmetric under a step of one output: stage s becomes stage s + 1, and stage 4
    becomes stage 1 with its two sides exchanged, so after four steps a transistor lands on its
    mirror in the same stage. With z ~ N(0, 1) for each transistor copy,

        spacing_k = 45 + s0_k + sum_d sum_(r in shifts_d) sum_c z[d, r, c] dS_d[(k - r) mod 8]
        duty_j = d0_j + sum_d sum_(r in shifts_d) sum_c z[d, r, c] dD_d[(j - r) mod 8]

    where s0 and d0 are the core's own spacing errors and duty cycles without mismatch.
    Left out: the replica bias, which sets every stage alike and so moves the frequency, not
    the phases.
    """

    spacing0: tuple         # spacing error of P_k to P_k+1 without mismatch, degrees
    duty0: tuple            # duty cycle of P_j without mismatch, %
    devices: tuple          # Device
    corner: str = ""

    def draw(self, count, seed):
        rng = np.random.default_rng(seed)
        return [rng.standard_normal((count, len(d.shifts), d.copies)) for d in self.devices]

    def errors(self, draws):
        """Spacing errors (degrees) and duty cycles (%) per instance, from one draw per device."""
        count = draws[0].shape[0] if draws else 0
        spacing = np.tile(np.asarray(self.spacing0, dtype=float), (count, 1))
        duty = np.tile(np.asarray(self.duty0, dtype=float), (count, 1))
        for device, z in zip(self.devices, draws):
            for index, shift in enumerate(device.shifts):
                weight = z[:, index, :].sum(axis=1)[:, None]
                spacing += weight * np.roll(device.spacing, shift)
                duty += weight * np.roll(device.duty, shift)
        return spacing, duty

    def sigmas(self):
        """Sigma of each spacing (degrees) and each duty cycle (%), from the sums of squares."""
        spacing, duty = np.zeros(OUTPUTS), np.zeros(OUTPUTS)
        for device in self.devices:
            for shift in device.shifts:
                spacing += device.copies * np.roll(device.spacing, shift) ** 2
                duty += device.copies * np.roll(device.duty, shift) ** 2
        return np.sqrt(spacing), np.sqrt(duty)

    def shares(self):
        """Share of the spacing variance that each transistor (with its copies) gives."""
        parts = {d.name: d.copies * len(d.shifts) * float(np.sum(np.square(d.spacing))) for d in self.devices}
        total = sum(parts.values())
        if not total > 0:
            raise ModelError("no transistor moves a phase")
        return {name: part / total for name, part in parts.items()}

    def spread(self, count, seed, group):
        """Monte Carlo of the model: sigmas, and the worst of each group of instances as a median."""
        if group < 1 or count < 2 * group or count % group:
            raise ModelError(f"{count} instances do not make groups of {group}")
        spacing, duty = self.errors(self.draw(count, seed))
        groups = count // group
        worst = np.abs(spacing).reshape(groups, -1).max(axis=1)
        spacing_sigma, duty_sigma = self.sigmas()
        return {"spacing_sigma_deg": float(spacing_sigma.max()),
                f"spacing_worst{group}_deg": float(np.median(worst)),
                "spacing_over_3deg_share": float(np.mean(np.abs(spacing).max(axis=1) > 3.0)),
                "duty_mean_pct": float(duty.mean()),
                "duty_sigma_pct": float(duty_sigma.max()),
                f"duty_min{group}_pct": float(np.median(duty.reshape(groups, -1).min(axis=1))),
                f"duty_max{group}_pct": float(np.median(duty.reshape(groups, -1).max(axis=1)))}

    # PARAMETER FILE

    def save(self, path):
        data = {"format": PHASES_FORMAT, "corner": self.corner,
                "spacing0": list(self.spacing0), "duty0": list(self.duty0),
                "devices": [asdict(device) for device in self.devices]}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = _parameter_file(path, PHASES_FORMAT)

        def numbers(values, where, size=OUTPUTS):
            if not isinstance(values, list) or len(values) != size or any(
                    isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
                raise ModelError(f"{path}: {where} is not a list of {size} numbers: {values!r}")
            return tuple(float(v) for v in values)

        devices = data.get("devices")
        if not isinstance(devices, list) or not devices:
            raise ModelError(f"{path}: no devices")
        found = []
        for index, item in enumerate(devices):
            where = f"devices[{index}]"
            if not isinstance(item, dict) or set(item) != set(Device.__dataclass_fields__):
                raise ModelError(f"{path}: {where} must hold {', '.join(Device.__dataclass_fields__)}")
            shifts, copies, sigma = item["shifts"], item["copies"], item["sigma_v"]
            if not isinstance(shifts, list) or not shifts or len(set(map(str, shifts))) != len(shifts) or any(
                    isinstance(s, bool) or not isinstance(s, int) or not 0 <= s < OUTPUTS for s in shifts):
                raise ModelError(f"{path}: {where}.shifts must be distinct rotations 0 to 7: {shifts!r}")
            if isinstance(copies, bool) or not isinstance(copies, int) or copies < 1:
                raise ModelError(f"{path}: {where}.copies is not a count: {copies!r}")
            if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not sigma > 0:
                raise ModelError(f"{path}: {where}.sigma_v is not a positive number: {sigma!r}")
            found.append(Device(str(item["name"]), float(sigma), numbers(item["spacing"], f"{where}.spacing"),
                                numbers(item["duty"], f"{where}.duty"), tuple(shifts), copies))
        return cls(numbers(data.get("spacing0"), "spacing0"), numbers(data.get("duty0"), "duty0"),
                   tuple(found), str(data.get("corner", "")))
