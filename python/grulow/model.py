import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
# the otas' second pole is fitted where the filter's poles are set
FIT_FREQUENCY = 2.5e6
NOISE_BAND = (10e3, 2.5e6)
SPOT_FREQUENCY = 100e3


@dataclass(frozen=True)
class Range:
    """Where each range's figures are taken: the fit of the amplifiers, the passband reference, the spot noise
    and the integrated band all move with the poles."""
    suffix: str
    fit: float
    reference: float
    spot: float
    band: tuple


RANGES = {"2m5": Range("", FIT_FREQUENCY, 10e3, SPOT_FREQUENCY, NOISE_BAND),
          "10m": Range("_10m", 4 * FIT_FREQUENCY, 40e3, 4 * SPOT_FREQUENCY, (40e3, 10e6))}

# half-circuit nodes: summing, ota_in output, passive, e1, virtual, ota_bq output
NODES = ("S", "U", "P", "E", "V", "O")
# rows written by the amplifiers, not by KCL
DRIVEN = ("U", "O")


class ModelError(ValueError):
    pass


# the amplifiers

@dataclass
class Ota:
    gain: float
    bandwidth: float
    pole2: float
    unity: float = 0.0
    noise_frequency: np.ndarray = field(default_factory=lambda: np.array([1.0, 1e9]))
    noise_density: np.ndarray = field(default_factory=lambda: np.zeros(2))

    def open_loop(self, frequency):
        """A(s) = A0 / ((1 + s/w1)(1 + s/w2)), w1 = GBW/A0."""
        pole1 = self.bandwidth / self.gain
        return self.gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / self.pole2))

    def denominator(self, s):
        pole1 = self.bandwidth / self.gain
        return (1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * self.pole2))

    def density(self, frequency):
        """Input-referred differential noise, V/rtHz, interpolated in log-log."""
        if not np.any(self.noise_density):
            return np.zeros_like(np.asarray(frequency, dtype=float))
        return np.exp(np.interp(np.log(frequency), np.log(self.noise_frequency), np.log(self.noise_density)))


def fitted_ota(frequency, response, noise_frequency=None, noise_density=None, fit=FIT_FREQUENCY):
    """Gain, gain-bandwidth and second pole of a measured open-loop response.

    The gain is the lowest-frequency point. The second pole is set by the phase beyond 90 deg at fit, and the
    gain-bandwidth by the magnitude there, so the two-pole form matches the amplifier, with its load, where the
    filter's poles are placed. The unity-gain frequency is where the measured magnitude crosses one.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 10 or not np.all(np.diff(frequency) > 0) or not np.all(np.isfinite(response)):
        raise ModelError("the open-loop response is short, unordered or not finite")
    if frequency[0] > fit / 100 or frequency[-1] < fit * 4:
        raise ModelError(f"the open-loop response spans {frequency[0]:g} to {frequency[-1]:g} Hz only")
    gain = abs(response[0])
    at = np.interp(np.log(fit), np.log(frequency), response.real) \
        + 1j * np.interp(np.log(fit), np.log(frequency), response.imag)
    lag = -np.angle(at) % (2 * np.pi)
    if not 0 < lag < np.pi or abs(at) >= gain:
        raise ModelError(f"open-loop gain {abs(at):.3g} at {-math.degrees(lag):.1f} deg at {fit:g} Hz")

    # |A| and the phase at the fit frequency give both poles; a few rounds settle them
    pole1 = abs(at) * fit / gain
    for _ in range(20):
        excess = lag - math.atan(fit / pole1)
        pole2 = fit / math.tan(excess) if excess > 1e-6 else 1e15
        ratio = gain / (abs(at) * math.hypot(1, fit / pole2))
        if ratio <= 1:
            raise ModelError(f"no two-pole form has gain {gain:.3g} and {abs(at):.3g} at {fit:g} Hz")
        pole1 = fit / math.sqrt(ratio ** 2 - 1)
    bandwidth = gain * pole1
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < 1)[0]
    if not len(below) or below[0] == 0:
        raise ModelError("the open-loop gain never crosses one")
    k = below[0]
    unity = math.exp(np.interp(0, [-math.log(magnitude[k - 1]), -math.log(magnitude[k])],
                               [math.log(frequency[k - 1]), math.log(frequency[k])]))
    ota = Ota(gain, bandwidth, pole2, unity)
    if noise_frequency is not None:
        ota.noise_frequency = np.asarray(noise_frequency, dtype=float)
        ota.noise_density = np.asarray(noise_density, dtype=float)
        if not np.all(ota.noise_density > 0):
            raise ModelError("an amplifier's noise density is zero or negative")
    return ota


# the filter

@dataclass
class Filter:
    r_source: float
    r_in: float
    r_f: float
    c_f: float
    r_a: float
    c_a: float
    r_b: float
    r_q: float
    r_fb: float
    c_i: float
    c_x: float
    r_switch_in: float = 0.0
    r_switch_f: float = 0.0
    # capacitor banks of the 2.5 MHz range, each behind its switch: {"c_f": (F, ohm)}, c_a across the two sides;
    # the c_ fields above are then the always-connected parts, and an empty dict is the 10 MHz range
    banks: dict = field(default_factory=dict)
    k: float = -1.0
    temperature: float = 27.0
    # wiring capacitance: {node: F} to ground, {(node, node): F} between two nodes on one side or across
    ground: dict = field(default_factory=dict)
    same: dict = field(default_factory=dict)
    cross: dict = field(default_factory=dict)


def input_stage_pole(f):
    return 1 / (2 * math.pi * f.r_f * f.c_f)


def passive_pole(f):
    """Ra against Ca, which lies across the two sides and so counts twice in the half circuit."""
    return 1 / (2 * math.pi * f.r_a * 2 * f.c_a)


def slp(r4, r5, r6, c3, c4, k):
    """H0, w0 and Q of the Sevastopoulos-LaPorte biquad (Pei, Appendix A, equations A.1 to A.3)."""
    h0 = -r5 / r4
    w0 = 1 / math.sqrt(c3 * c4 * r5 * r6)
    q = r4 * math.sqrt(c3 * c4 * r5 * r6) / (c4 * (r5 * r6 + r4 * r6 + r4 * r5) + k * c3 * r4 * r5)
    return h0, w0, q


def slp_of(f):
    """The core's biquad, R4 = Rb, R5 = Rfb, R6 = Rq, C3 = Cx, C4 = Ci."""
    return slp(f.r_b, f.r_fb, f.r_q, f.c_x, f.c_i, f.k)


def section_polynomial(r_a, c_a, r_b, r_q, r_fb, c_i, c_x):
    """Denominator of the passive section and the biquad with an ideal amplifier and k = -1, in rising powers
    of s and scaled to one at dc: node equations at P, E and V with V held at zero."""
    g = 1 / r_a + 1 / r_b
    g_fb = 1 / r_fb
    alpha = r_q * (1 / r_b + 1 / r_fb + 1 / r_q)
    coefficients = np.array([g * g_fb,
                             g * (alpha * c_i - c_x) + 2 * c_a * g_fb - r_q * c_i / r_b ** 2,
                             g * c_i * c_x * r_q + 2 * c_a * (alpha * c_i - c_x),
                             2 * c_a * c_i * c_x * r_q])
    return coefficients / coefficients[0]


def synthesised(placement, f3db_hz, r_source, r_in, r_f, r_a, r_b, r_q, r_fb, r_switch_in=0.0, r_switch_f=0.0,
                temperature=27.0):
    """The filter with ideal amplifiers whose poles are placement's at f3db_hz, for the given resistors.

    Cf takes the first real pole. Ca, Ci and Cx take the second with the pair: the dc term of the section's
    equation fixes Cx from Ci and Ca, its s cubed term Ci from Ca, and Ca is found where the s squared term
    agrees, on a scan and then by bisection. Where several values of Ca agree, the smallest is taken.
    """
    poles = placement.poles() * f3db_hz
    stage, passive = poles[0].real, poles[1].real
    c_f = 1 / (-stage * (r_f + r_switch_f))
    target = np.real(np.poly([passive, poles[2], poles[3]])[::-1])
    target = target / target[0]
    a1, a2, a3 = target[1:]

    g = 1 / r_a + 1 / r_b
    g_fb = 1 / r_fb
    alpha = r_q * (1 / r_b + 1 / r_fb + 1 / r_q)
    beta = alpha - r_q / (g * r_b ** 2)

    def capacitors(c2):
        # c2 = 2 Ca; the s term gives Cx = beta Ci + (c2 - a1 g) g_fb / g, the s cubed term a quadratic in Ci
        offset = (c2 - a1 * g) * g_fb / g
        a, b, c = c2 * r_q * beta, c2 * r_q * offset, -a3 * g * g_fb
        if a <= 0:
            return None
        c_i = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
        c_x = beta * c_i + offset
        return (c_i, c_x) if c_i > 0 and c_x > 0 else None

    def mismatch(c2):
        found = capacitors(c2)
        if found is None:
            return None
        c_i, c_x = found
        return (g * c_i * c_x * r_q + c2 * (alpha * c_i - c_x)) / (g * g_fb) - a2

    scan = np.logspace(-13, -8, 2001)
    values = [mismatch(c2) for c2 in scan]
    for index in range(len(scan) - 1):
        low, high = values[index], values[index + 1]
        if low is None or high is None or low * high > 0:
            continue
        left, right = scan[index], scan[index + 1]
        for _ in range(80):
            middle = math.sqrt(left * right)
            if mismatch(middle) * low > 0:
                left = middle
            else:
                right = middle
        c2 = math.sqrt(left * right)
        c_i, c_x = capacitors(c2)
        return Filter(r_source=r_source, r_in=r_in, r_f=r_f, c_f=c_f, r_a=r_a, c_a=c2 / 2, r_b=r_b, r_q=r_q,
                      r_fb=r_fb, c_i=c_i, c_x=c_x, r_switch_in=r_switch_in, r_switch_f=r_switch_f,
                      temperature=temperature)
    raise ModelError("no positive Ca, Ci and Cx place these poles with these resistors")


def admittance(filt, name, s):
    """A capacitor's branch: its always-connected part, and its bank in series with the bank switch."""
    y = s * getattr(filt, name)
    if name in filt.banks:
        c_bank, r_switch = filt.banks[name]
        y += s * c_bank / (1 + s * c_bank * r_switch)
    return y


def with_banks(filt):
    """Each capacitor's total as in the 2.5 MHz range at low frequency, switches ignored."""
    return {name: getattr(filt, name) + filt.banks.get(name, (0.0, 0.0))[0] for name in ("c_f", "c_a", "c_i", "c_x")}


class Equations:
    """Differential half-circuit equations, one row a node: KCL at S, P, E and V, the amplifier at U and O."""

    def __init__(self, filt, s, ota_in=None, ota_bq=None):
        self.index = {name: i for i, name in enumerate(NODES)}
        self.matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
        self.s = s
        f = filt

        # input stage
        self.ground("S", 1 / (f.r_source + f.r_in + f.r_switch_in))
        self.link("U", "S", 1 / (f.r_f + f.r_switch_f) + admittance(f, "c_f", s))

        # passive pole, ca across the two sides
        self.link("U", "P", 1 / f.r_a)
        self.ground("P", 2 * admittance(f, "c_a", s))

        # slp biquad, cx from e1 to k times the output
        self.link("P", "E", 1 / f.r_b)
        self.link("E", "V", 1 / f.r_q)
        self.link("O", "E", 1 / f.r_fb)
        self.link("O", "V", admittance(f, "c_i", s))
        self.kcl("E", "E", -admittance(f, "c_x", s))
        self.kcl("E", "O", admittance(f, "c_x", s) * f.k)

        # wiring
        for node, c in f.ground.items():
            self.ground(node, s * c)
        for (a, b), c in f.same.items():
            self.link(a, b, s * c)
        for (a, b), c in f.cross.items():
            self.kcl(a, a, -s * c)
            self.kcl(a, b, -s * c)
            self.kcl(b, b, -s * c)
            self.kcl(b, a, -s * c)

        # amplifiers: (1 + s/w1)(1 + s/w2) U = -A0 (S + e_in), likewise O from V; ideal ones hold S and V at zero
        for node, ota, reads in (("U", ota_in, "S"), ("O", ota_bq, "V")):
            row = self.index[node]
            if ota is None:
                self.matrix[row, self.index[reads]] = 1
            else:
                self.matrix[row, row] = ota.denominator(s)
                self.matrix[row, self.index[reads]] = ota.gain

    def kcl(self, row, column, admittance):
        if row not in DRIVEN:
            self.matrix[self.index[row], self.index[column]] += admittance

    def ground(self, node, admittance):
        self.kcl(node, node, -admittance)

    def link(self, a, b, admittance):
        for here, there in ((a, b), (b, a)):
            self.kcl(here, here, -admittance)
            self.kcl(here, there, admittance)


def solve(filt, frequency, ota_in=None, ota_bq=None, injection=None):
    """Node voltages for a 1 V differential source, or for one noise injection {(kind, node): value}."""
    s = 2j * math.pi * frequency
    equations = Equations(filt, s, ota_in, ota_bq)
    return np.linalg.solve(equations.matrix, drive(equations, filt, ota_in, ota_bq, injection))


def drive(equations, filt, ota_in=None, ota_bq=None, injection=None):
    """The right-hand side of the equations for the source or for one noise injection."""
    vector = np.zeros(len(NODES), dtype=complex)
    if injection is None:
        vector[equations.index["S"]] = -1 / (filt.r_source + filt.r_in + filt.r_switch_in)
    else:
        for (kind, node), value in injection.items():
            row = equations.index[node]
            if kind == "current" and node not in DRIVEN:
                vector[row] -= value
            elif kind == "voltage":
                ota = ota_in if node == "U" else ota_bq
                vector[row] = -(ota.gain if ota else 0) * value
    return vector


def responses(filt, frequency, ota_in=None, ota_bq=None):
    """Output for the source and for each noise source at once, one matrix a frequency: (gain array,
    {group: noise gain array}, {group: PSD function})."""
    frequency = np.atleast_1d(frequency)
    sources = noise_sources(filt, ota_in, ota_bq)
    matrices, drives = [], []
    for f in frequency:
        equations = Equations(filt, 2j * math.pi * f, ota_in, ota_bq)
        matrices.append(equations.matrix)
        drives.append(np.stack([drive(equations, filt, ota_in, ota_bq)]
                               + [drive(equations, filt, ota_in, ota_bq, injection) for _, injection, _ in sources],
                               axis=1))
    output = np.linalg.solve(np.array(matrices), np.array(drives))[:, NODES.index("O"), :]
    return (output[:, 0], {group: output[:, k + 1] for k, (group, _, _) in enumerate(sources)},
            {group: psd for group, _, psd in sources})


def stage_current(filt, frequency, ota_in=None, ota_bq=None):
    """Current that ota_in drives into Rf with Cf, into Ra and into its wiring, per side, for 1 V at each side's
    source in antiphase."""
    found = []
    for f in np.atleast_1d(frequency):
        v = solve(filt, f, ota_in, ota_bq)
        s = 2j * math.pi * f
        u, summing, passive = (v[NODES.index(name)] for name in ("U", "S", "P"))
        load = (u - summing) * (1 / (filt.r_f + filt.r_switch_f) + admittance(filt, "c_f", s)) + (u - passive) / filt.r_a
        found.append(load + u * s * filt.ground.get("U", 0.0))
    return np.array(found)


def transfer(filt, frequency, ota_in=None, ota_bq=None):
    return np.array([solve(filt, f, ota_in, ota_bq)[NODES.index("O")] for f in np.atleast_1d(frequency)])


def f3db(filt, ota_in=None, ota_bq=None, reference=10e3):
    """-3 dB frequency against the gain at reference, by bisection on a log scale."""
    level = abs(transfer(filt, reference, ota_in, ota_bq)[0]) / math.sqrt(2)
    grid = np.logspace(math.log10(reference) + 0.5, 8, 400)
    gains = np.abs(transfer(filt, grid, ota_in, ota_bq))
    below = np.nonzero(gains < level)[0]
    if not len(below):
        raise ModelError("the model's gain never falls 3 dB")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(transfer(filt, middle, ota_in, ota_bq)[0]) > level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def poles(filt, ota_in=None, ota_bq=None, scale=2 * math.pi * 2.5e6):
    """Roots of det(equations), found from the determinant on a circle of radius scale."""
    order = 12
    points = scale * np.exp(2j * math.pi * np.arange(order + 1) / (order + 1))
    values = np.array([np.linalg.det(Equations(filt, s, ota_in, ota_bq).matrix) for s in points])
    coefficients = np.fft.fft(values) / (order + 1)
    coefficients[np.abs(coefficients) < 1e-9 * np.abs(coefficients).max()] = 0
    roots = np.roots(np.trim_zeros(coefficients[::-1], "f")) * scale
    return roots[np.argsort(np.abs(roots))]


def pole_pairs(roots):
    """(f0, Q) of each pole, real ones with Q = 0.5 marked as None, in rising frequency."""
    found = []
    for root in roots:
        if root.imag < -1e-6 * abs(root):
            continue
        frequency = abs(root) / (2 * math.pi)
        q = abs(root) / (-2 * root.real) if root.imag > 1e-6 * abs(root) else None
        found.append((frequency, q))
    return found


# noise

def noise_sources(filt, ota_in, ota_bq):
    """[(group, injection, PSD function of frequency)] in differential quantities: a resistor's current
    enters on both sides, so its PSD is 2 x 4kT/R."""
    kt4 = 4 * BOLTZMANN * (filt.temperature + 273.15)
    resistors = [("rin", "S", None, filt.r_in + filt.r_switch_in), ("rf", "S", "U", filt.r_f + filt.r_switch_f),
                 ("ra", "P", "U", filt.r_a), ("rb", "E", "P", filt.r_b), ("rq", "V", "E", filt.r_q),
                 ("rfb", "E", "O", filt.r_fb)]
    sources = []
    for group, a, b, r in resistors:
        injection = {("current", a): 1.0}
        if b:
            injection[("current", b)] = -1.0
        sources.append((group, injection, lambda f, r=r: 2 * kt4 / r + 0 * f))
    sources.append(("ota_in", {("voltage", "U"): 1.0}, lambda f: ota_in.density(f) ** 2))
    sources.append(("ota_bq", {("voltage", "O"): 1.0}, lambda f: ota_bq.density(f) ** 2))
    return sources


def output_noise(filt, ota_in, ota_bq, frequency):
    """{group: output PSD array, V2/Hz} at each frequency."""
    frequency = np.atleast_1d(frequency)
    found = {}
    for group, injection, psd in noise_sources(filt, ota_in, ota_bq):
        gain = np.array([solve(filt, f, ota_in, ota_bq, injection)[NODES.index("O")] for f in frequency])
        found[group] = np.abs(gain) ** 2 * psd(frequency)
    return found


def integrated(frequency, psd):
    return math.sqrt(np.trapezoid(psd, frequency) if hasattr(np, "trapezoid") else np.trapz(psd, frequency))


def noise_figures(filt, ota_in, ota_bq, spot_frequency=SPOT_FREQUENCY, noise_band=NOISE_BAND):
    spot = output_noise(filt, ota_in, ota_bq, spot_frequency)
    gain = abs(transfer(filt, spot_frequency, ota_in, ota_bq)[0])
    band = np.logspace(math.log10(noise_band[0]), math.log10(noise_band[1]), 400)
    shares = output_noise(filt, ota_in, ota_bq, band)
    total = sum(shares.values())
    return {"vn_spot_nv": math.sqrt(sum(v[0] for v in spot.values())) / gain * 1e9,
            "vout_int_uv": integrated(band, total) * 1e6,
            "shares": {group: integrated(band, psd) ** 2 / integrated(band, total) ** 2 for group, psd in shares.items()}}


def response_table(filt, ota_in, ota_bq, frequency):
    """Magnitude in dB and group delay in ns of the model."""
    h = transfer(filt, frequency, ota_in, ota_bq)
    phase = np.unwrap(np.angle(h))
    delay = -np.gradient(phase, 2 * math.pi * frequency)
    return 20 * np.log10(np.abs(h)), delay * 1e9
