import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ELEMENTS = 30
BOLTZMANN = 1.380649e-23

# cmim_core in the kit's capacitors_mod.lib: area capacitance per um^2 from the corner, 40 aF per um of edge,
# TC1 3.6e-6 and TC2 2e-9 about 27 C
PERIMETER_CAP = 40e-18
CAP_TC1 = 3.6e-6
CAP_TC2 = 2e-9
CAP_TNOM = 27.0

# The kit's cap_cmim mismatch (its ngspice capacitor mismatch library, model cap_cmim) scales each capacitor by
# 1 + (cap_carea_mm - 1) / sqrt(area in um^2) with cap_carea_mm = agauss(1, 0.01, 1), so the drawn 7.0 x 7.0 um
# unit has a sigma of 1 % / 7 = 0.143 %.
UNIT_SIGMA = 0.01 / 7.0

SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip())
    if not match:
        raise ValueError(f"not a SPICE value: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass
class CapCorner:
    area: float        # F per um^2
    parasitic: float   # cparasitic scale
    temp: float

    def cmim(self, width_um, length_um):
        delta = self.temp - CAP_TNOM
        base = self.area * width_um * length_um + 2 * PERIMETER_CAP * (width_um + length_um)
        return base * (1 + CAP_TC1 * delta + CAP_TC2 * delta ** 2)


def _product(text):
    if not re.fullmatch(r"[0-9eE.+\-* ]+", text):
        raise ValueError(f"cannot evaluate {text!r}")
    result = 1.0
    for factor in text.split("*"):
        result *= float(factor)
    return result


def cap_corner(header_text):
    """Area capacitance, parasitic scale and temperature of the corner that a signoff header selects."""
    library = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header_text, re.M | re.I)
    temp = re.search(r"^\.temp\s+(\S+)", header_text, re.M | re.I)
    if not library or not temp:
        raise ValueError("header names no capacitor corner or no temperature")
    text = Path(library.group(1)).read_text()
    section = re.search(rf"^\.LIB\s+{re.escape(library.group(2))}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not section:
        raise ValueError(f"section {library.group(2)} not in {library.group(1)}")
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", section.group(1), re.M))
    if "cap_carea" not in params or "cap_cpara" not in params:
        raise ValueError(f"section {library.group(2)} sets no cap_carea or cap_cpara")
    return CapCorner(_product(params["cap_carea"]), _product(params["cap_cpara"]),
                     spice_value(temp.group(1)))


def subckt_lines(netlist_text, name):
    """The element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
            if inside:
                lines = []
            continue
        if words[0].lower() == ".ends" and inside:
            return lines
        if inside:
            lines.append(line)
    raise ValueError(f"subcircuit {name} not found or not closed")


def capacitors(lines, corner):
    """(node, node, farads) of every capacitor in a flat subcircuit, kit capacitors at the corner."""
    caps = []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if kind == "c":
            value = spice_value(words[3])
        elif kind == "x" and "cap_cmim" in [w.lower() for w in words]:
            if "w" not in params or "l" not in params:
                raise ValueError(f"cap_cmim without w or l: {line}")
            value = corner.cmim(spice_value(params["w"]) / 1e-6, spice_value(params["l"]) / 1e-6)
        elif kind == "x" and "cparasitic" in [w.lower() for w in words]:
            value = spice_value(params["c"]) * corner.parasitic
        else:
            continue
        if words[1] != words[2]:
            caps.append((words[1], words[2], value))
    return caps


# first- and second-integrator arrays: roles of their nets

def role(node, input_nets):
    """(kind, side, index) of a net of an integrator array."""
    exact = {"VGP": ("vg", 1), "VGN": ("vg", -1), "OUTP": ("out", 1), "OUTN": ("out", -1),
             "topp": ("top", 1), "topn": ("top", -1), "BOOTP": ("boot", 1), "BOOTN": ("boot", -1),
             input_nets[0]: ("in", 1), input_nets[1]: ("in", -1)}
    if node in exact:
        return exact[node] + (0,)
    match = re.fullmatch(r"(b|g)(p|n)(\d+)", node)
    if match:
        kind = "bottom" if match.group(1) == "b" else "trim"
        return kind, 1 if match.group(2) == "p" else -1, int(match.group(3))
    return "fixed", 0, 0


def connected_groups(word):
    """Trim groups whose capacitors sit on the output at a trim word (group 3 is the one of 8, on when TRIM3 is low)."""
    code = word & 0xF
    bits = [(code >> b) & 1 for b in range(4)]
    return {group for group in range(4) if (bits[group] == 0 if group == 3 else bits[group] == 1)}


@dataclass
class Summary:
    sampling_p: float
    sampling_n: float
    integrating_p: float
    integrating_n: float


def summarise(caps, word=0):
    groups = connected_groups(word)
    total = {"sp": 0.0, "sn": 0.0, "ip": 0.0, "in": 0.0}
    count = {"sp": 0, "sn": 0}
    for a, b, c in caps:
        pair = {a, b}
        for side, top, vg, out, bottom, trim in (("p", "topp", "VGP", "OUTP", "bp", "gp"),
                                                 ("n", "topn", "VGN", "OUTN", "bn", "gn")):
            other = (pair - {top}).pop() if top in pair and len(pair) == 2 else None
            if other and re.fullmatch(rf"{bottom}\d+", other) and c > 20e-15:
                total["s" + side] += c
                count["s" + side] += 1
            if pair == {vg, out}:
                total["i" + side] += c
            if vg in pair:
                rest = (pair - {vg}).pop()
                match = re.fullmatch(rf"{trim}(\d+)", rest)
                if match and int(match.group(1)) in groups and c > 5e-15:
                    total["i" + side] += c
    if count["sp"] != ELEMENTS or count["sn"] != ELEMENTS:
        raise ValueError(f"expected {ELEMENTS} sampling units a side, found {count['sp']} and {count['sn']}")
    return Summary(total["sp"], total["sn"], total["ip"], total["in"])


class Integrator:
    """Charge balance of a bottom-plate-sampled integrator array around an amplifier of finite gain.

    Voltages are deviations from the operating point, so constant charges (clock couplings, injection) drop out
    and only the gain and the leak remain. The amplifier's input capacitance sits between the virtual grounds.
    """

    def __init__(self, caps, gain, input_capacitance=0.0, input_nets=("INP", "INN"), word=0, settling=None):
        self.gain = gain
        self.settling = settling
        self.groups = connected_groups(word)
        self.caps = list(caps) + [("VGP", "VGN", input_capacitance)]
        self.roles = {}
        for a, b, _ in self.caps:
            for node in (a, b):
                self.roles.setdefault(node, role(node, input_nets))
        self.index = {node: i for i, node in enumerate(self.roles)}
        self.first = np.array([self.index[a] for a, _, _ in self.caps])
        self.second = np.array([self.index[b] for _, b, _ in self.caps])
        self.values = np.array([c for _, _, c in self.caps])

    def voltages(self, phase, u, g, x, elements, error=0.0):
        v = np.zeros(len(self.roles))
        for node, (kind, side, k) in self.roles.items():
            i = self.index[node]
            if kind == "vg":
                v[i] = g + side * (error - u / self.gain) / 2
            elif kind == "out":
                v[i] = side * u / 2
            elif kind == "in":
                v[i] = side * x / 2
            elif kind == "boot":
                v[i] = side * x / 2 if phase == 1 else 0.0
            elif kind == "bottom":
                v[i] = side * (x if phase == 1 else elements[k - 1]) / 2
            elif kind == "trim":
                v[i] = side * u / 2 if k in self.groups else 0.0
        for node, (kind, side, _) in self.roles.items():
            if kind == "top":
                v[self.index[node]] = 0.0 if phase == 1 else v[self.index["VGP" if side > 0 else "VGN"]]
        return v

    def charge(self, v, nodes):
        inside = np.zeros(len(self.roles), dtype=bool)
        inside[[self.index[n] for n in nodes]] = True
        a, b = inside[self.first], inside[self.second]
        difference = v[self.first] - v[self.second]
        return float(np.sum(self.values * difference * (a & ~b)) - np.sum(self.values * difference * (b & ~a)))

    def settle(self, phase, targets, x, elements):
        sets = (["VGP"], ["VGN"]) if phase == 1 else (["VGP", "topp"], ["VGN", "topn"])
        base = [self.charge(self.voltages(phase, 0, 0, x, elements), s) for s in sets]
        du = [self.charge(self.voltages(phase, 1, 0, x, elements), s) - q for s, q in zip(sets, base)]
        dg = [self.charge(self.voltages(phase, 0, 1, x, elements), s) - q for s, q in zip(sets, base)]
        u, g = np.linalg.solve(np.array([du, dg]).T, np.array(targets) - np.array(base))
        return u, g

    def lagging(self, targets, u, x, elements):
        """Virtual ground's common mode and differential error that hold the phase-2 charge at output u."""
        sets = (["VGP", "topp"], ["VGN", "topn"])
        base = [self.charge(self.voltages(2, u, 0, x, elements), s) for s in sets]
        dg = [self.charge(self.voltages(2, u, 1, x, elements), s) - q for s, q in zip(sets, base)]
        de = [self.charge(self.voltages(2, u, 0, x, elements, 1), s) - q for s, q in zip(sets, base)]
        g, error = np.linalg.solve(np.array([dg, de]).T, np.array(targets) - np.array(base))
        return g, error

    def run(self, x, elements):
        """V1 read in phase 1 of each cycle, as the transistor fit reads it; elements holds +-0.5 V a unit."""
        u2, g2, error, previous = 0.0, 0.0, 0.0, np.zeros(ELEMENTS)
        record = []
        for n in range(len(x)):
            held = self.voltages(2, u2, g2, x[n], previous, error)
            targets = [self.charge(held, ["VGP"]), self.charge(held, ["VGN"])]
            u1, g1 = self.settle(1, targets, x[n], elements[n])
            record.append(u1)
            sampled = self.voltages(1, u1, g1, x[n], elements[n])
            targets = [self.charge(sampled, ["VGP"]) + self.charge(sampled, ["topp"]),
                       self.charge(sampled, ["VGN"]) + self.charge(sampled, ["topn"])]
            u2, g2 = self.settle(2, targets, x[n], elements[n])

            # An output short of its end at the fall of P2 leaves charge on the top plates, which leave with it.
            if self.settling is not None:
                u2 -= self.settling(u2 - u1) * (u2 - u1)
                g2, error = self.lagging(targets, u2, x[n], elements[n])
            previous = elements[n]
        return np.array(record)


def thermometer(count):
    """+-0.5 V a unit for element counts, elements 1 to count on VREFP."""
    count = np.asarray(count)
    return np.where(np.arange(1, ELEMENTS + 1)[None, :] <= count[:, None], 0.5, -0.5)


def fit_gain_leak(v1, x, d):
    """Least squares of v1[n+1] = p v1[n] + g (x[n] - d[n]) + o."""
    v1, x, d = (np.asarray(a, dtype=float) for a in (v1, x, d))
    if len(v1) != len(x) + 1 or len(x) != len(d) or len(x) < 8:
        raise ValueError("record lengths do not match or record too short")
    columns = np.column_stack([v1[:-1], x - d, np.ones(len(x))])
    (p, g, o), *_ = np.linalg.lstsq(columns, v1[1:], rcond=None)
    return float(p), float(g)


def predicted_fit(integrator, x, count, skip, cycles):
    """Gain and pole that the transistor fit would return on the model integrator, same stimulus and window."""
    record = integrator.run(x, thermometer(count))
    d = (2 * np.asarray(count) - ELEMENTS) / (2.0 * ELEMENTS)
    window = slice(skip, skip + cycles)
    return fit_gain_leak(record[skip:skip + cycles + 1], x[window], d[window])


def fit_nonlinear(v1, x, d, slope=None, level_square=False):
    """v1[n+1] = p v1[n] + g (x[n] - d[n]) + k2 x^2 + k3 x^3 + k4 slope[n] + k5 d[n]^2 + o.

    slope is the input's rate of change at each sampling instant (V/s), so k4 / g is the time by which the
    sample lags that instant. k5 is fitted only with level_square. Returns p, g, c2 = k2 / g, c3 = k3 / g, the
    lag (s) and the rms residual, followed by c2_level = k5 / g with level_square.
    """
    v1, x, d = (np.asarray(a, dtype=float) for a in (v1, x, d))
    slope = np.zeros(len(x)) if slope is None else np.asarray(slope, dtype=float)
    if len(v1) != len(x) + 1 or len(x) != len(d) or len(slope) != len(x) or len(x) < 12:
        raise ValueError("record lengths do not match or record too short")
    if not all(np.all(np.isfinite(a)) for a in (v1, x, d, slope)):
        raise ValueError("record holds a value that is not a number")
    columns = [v1[:-1], x - d, x ** 2, x ** 3, np.ones(len(x))]
    if np.any(slope):
        columns.insert(4, slope)
    if level_square:
        columns.insert(-1, d ** 2)
    columns = np.column_stack(columns)
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise ValueError("record does not excite every coefficient")
    solution, *_ = np.linalg.lstsq(columns, v1[1:], rcond=None)
    p, g, k2, k3 = solution[:4]
    lag = solution[4] / g if np.any(slope) else 0.0
    residual = float(np.sqrt(np.mean((columns @ solution - v1[1:]) ** 2)))
    found = (float(p), float(g), float(k2 / g), float(k3 / g), float(lag), residual)
    return found + (float(solution[-2] / g),) if level_square else found


def residue_fit(v2, level, residue):
    """Residue gain and offset from residue = G (v2 - level) + o, over points inside the linear range."""
    error = np.asarray(v2, dtype=float) - np.asarray(level, dtype=float)
    residue = np.asarray(residue, dtype=float)
    if len(error) != len(residue) or len(error) < 3:
        raise ValueError("need at least three residue points of matching length")
    if np.ptp(error) < 1e-3:
        raise ValueError("residue points do not span the input")
    (gain, offset), *_ = np.linalg.lstsq(np.column_stack([error, np.ones(len(error))]), residue, rcond=None)
    return float(gain), float(offset)


class Bisection:
    """Threshold search for one comparator: high decisions move the upper bound down."""

    def __init__(self, centre, half_range):
        self.low, self.high = centre - half_range, centre + half_range

    @property
    def middle(self):
        return (self.low + self.high) / 2

    def update(self, tested, decided_high):
        if not self.low <= tested <= self.high:
            raise ValueError(f"tested {tested:.5f} V outside the bracket {self.low:.5f} to {self.high:.5f} V")
        if decided_high:
            self.high = tested
        else:
            self.low = tested


def threshold_law(first, last, nominal_first, nominal_last):
    """Slope and shift of t = nominal (1 + slope) + shift through the outermost comparators' thresholds."""
    if nominal_last == nominal_first:
        raise ValueError("the two comparators need different nominal thresholds")
    if last <= first:
        raise ValueError(f"thresholds out of order: {first:.4f} V and {last:.4f} V")
    scale = (last - first) / (nominal_last - nominal_first)
    return float(scale - 1), float(first - scale * nominal_first)
