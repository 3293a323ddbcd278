import math

import numpy as np

from kutsizer.tables import capacitance

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# noise band and grid
NOISE_LOW = 1.0e3
NOISE_HIGH = 1.0e10
POINTS_PER_DECADE = 40

# pulse time grid
TIME_STEP = 25e-12
RECORD_FALLS = 10
RECORD_MIN = 100e-9


def log_grid(low=NOISE_LOW, high=NOISE_HIGH, per_decade=POINTS_PER_DECADE):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(freqs, psd):
    """integral of a density over a rising frequency grid, trapezoids in ln f"""
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freqs.ndim != 1 or len(freqs) < 2 or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise ValueError("the noise grid must rise strictly from above 0 Hz")
    if psd.shape[-1] != len(freqs) or not np.all(np.isfinite(psd)):
        raise ValueError("the noise density does not match its grid or is not finite")
    spread = psd * freqs
    steps = np.diff(np.log(freqs))
    return np.sum(0.5 * (spread[..., 1:] + spread[..., :-1]) * steps, axis=-1)


class Network:
    """a linear small-signal network of nodes with conductances, capacitors and transconductances

    A node name outside the list is AC ground. Noise sources are currents between two nodes with a
    density in A^2/Hz given as a function of frequency.
    """

    def __init__(self, nodes):
        self.nodes = list(nodes)
        size = len(self.nodes)
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))
        self.noise = []

    def index(self, node):
        return self.nodes.index(node) if node in self.nodes else None

    def _stamp(self, matrix, a, b, value):
        i, j = self.index(a), self.index(b)
        if i is not None:
            matrix[i, i] += value
        if j is not None:
            matrix[j, j] += value
        if i is not None and j is not None:
            matrix[i, j] -= value
            matrix[j, i] -= value

    def resistor(self, a, b, ohm):
        if not ohm > 0:
            raise ValueError(f"resistor {a}-{b} of {ohm} ohm is not positive")
        self._stamp(self.conductance, a, b, 1.0 / ohm)

    def capacitor(self, a, b, farad):
        self._stamp(self.capacitance, a, b, farad)

    def transconductance(self, source, sink, plus, minus, gm):
        """a current gm (v(plus) - v(minus)) that leaves node source and enters node sink"""
        for node, sign in ((source, 1.0), (sink, -1.0)):
            row = self.index(node)
            if row is None:
                continue
            for control, polarity in ((plus, 1.0), (minus, -1.0)):
                column = self.index(control)
                if column is not None:
                    self.conductance[row, column] += sign * polarity * gm

    def transistor(self, pins, gm, gds, gmb, cgs=0.0, cgd=0.0, cgb=0.0):
        """the drain current of a mos device, for either kind, with magnitudes as the tables hold them"""
        d, g, s, b = (pins[name] for name in ("d", "g", "s", "b"))
        self.transconductance(d, s, g, s, gm)
        self.transconductance(d, s, b, s, gmb)
        self.transconductance(d, s, d, s, gds)
        self.capacitor(g, s, cgs)
        self.capacitor(g, d, cgd)
        self.capacitor(g, b, cgb)

    def table_transistor(self, pins, point, current, width, fingers):
        """a transistor of this total width and finger count at a table point, carrying current (A)"""
        cgs, cgd, cgg = (capacitance(point, key, width, fingers) for key in ("cgs", "cgd", "cgg"))
        self.transistor(pins, gm=point["gm_id"] * current, gds=point["gds_id"] * current,
                        gmb=point["gmb_id"] * current, cgs=cgs, cgd=cgd, cgb=max(cgg - cgs - cgd, 0.0))

    def current_noise(self, a, b, density, name):
        self.noise.append((name, a, b, density))

    def transfer(self, node, freqs):
        """voltage at node per ampere injected into each node, shape (len(freqs), nodes)"""
        omega = 2 * math.pi * np.asarray(freqs, dtype=float)
        matrix = self.conductance[None] + 1j * omega[:, None, None] * self.capacitance[None]
        unit = np.zeros((len(omega), len(self.nodes), 1), dtype=complex)
        unit[:, self.index(node), 0] = 1.0
        # a row of the inverse is a column of the transposed inverse
        return np.linalg.solve(np.transpose(matrix, (0, 2, 1)), unit)[..., 0]

    def noise_density(self, node, freqs):
        """name -> output noise density at node (V^2/Hz) of each source"""
        row = self.transfer(node, freqs)
        parts = {}
        for name, a, b, density in self.noise:
            gain = sum(sign * row[:, self.index(n)] for n, sign in ((a, 1.0), (b, -1.0)) if self.index(n) is not None)
            parts[name] = parts.get(name, 0.0) + np.abs(gain) ** 2 * density(freqs)
        return parts


def white(value):
    return lambda freqs: np.full(np.shape(freqs), float(value))


def drain_noise(point, width, fref):
    """white and flicker drain current density of a device of total width (um) from a table point"""
    thermal = point["sth_w"] * width
    flicker = point["sfl_w"] * width
    exponent = point["ef"]
    return lambda freqs: thermal + flicker / freqs * (fref / freqs) ** (exponent - 1)


POSITIVE_KEYS = ("gm_id", "gds_id", "cgg_w", "sth_w", "sfl_w")
FINITE_KEYS = ("gmb_id", "cgs_w", "cgd_w", "cgg_e", "cgs_e", "cgd_e", "ef")


def check_point(name, point):
    for key in POSITIVE_KEYS + FINITE_KEYS:
        if key not in point:
            raise ValueError(f"the table point of {name} has no {key}")
        value = point[key]
        if not math.isfinite(value) or (key in POSITIVE_KEYS and value <= 0):
            raise ValueError(f"the table point of {name} gives {key} = {value}, which the noise model cannot use")


# every other csa net is AC ground with an ideal bias, but for the source gates on vbp
CSA_NODES = ("in", "n1", "out", "n2", "vbp")


def csa_network(stage, feedback=True):
    """the csa around its operating point, from the record that csa.noise_stage builds

    Each device carries its drain's own capacitance beyond cgd, from drain to bulk, and the source
    gates sit on the vbp line with the bias block's filter to avdd. Both set how fast the input
    device's cgd, which n1 multiplies by about gm_in / gm_cn, stops loading in at high frequencies.

    Left out: the source junctions, the transcapacitance of the drain current from the gate (the
    tables hold only cgd), the off reset switch and its dummy, the parasitics of RF and CF, gate and
    induced gate noise, the noise of the vbp filter and the impedance and noise of the other bias
    lines, which are taken as ideal. Without feedback RF is left open, for the charge gain that finite
    open-loop gain leaves.
    """
    network = Network(CSA_NODES)
    for name, device in stage["devices"].items():
        pins, point, current, width = device["pins"], device["point"], device["current"], device["width"]
        check_point(name, point)
        network.table_transistor(pins, point, current, width, device["fingers"])
        network.capacitor(pins["d"], pins["b"], device["drain"])
        network.current_noise(pins["d"], pins["s"], drain_noise(point, width, device["fref"]), name)
    line = stage["vbp_line"]
    network.capacitor("vbp", "avdd", line["farad"])
    network.resistor("vbp", "avdd", line["ohm"])
    network.capacitor("in", "avss", stage["cdet"])
    network.capacitor("in", "out", stage["cf"])
    network.capacitor("out", "avss", stage["c_out"])
    if feedback:
        network.resistor("in", "out", stage["rf"])
        network.current_noise("in", "out", white(4 * BOLTZMANN * stage["kelvin"] / stage["rf"]), "RF")
    network.current_noise("in", "avss", white(2 * ELECTRON * stage["leakage"]), "leakage")
    return network


def triangle_spectrum(freqs, charge, rise, fall):
    """spectrum of a current triangle of area charge with the given rise and fall (s), an impulse when both are 0"""
    omega = 2 * math.pi * np.asarray(freqs, dtype=float)
    if rise == 0 and fall == 0:
        return np.full(omega.shape, complex(charge))
    if not (rise > 0 and fall > 0):
        raise ValueError(f"the detector pulse needs two edges above 0 s or none, not {rise} and {fall}")
    total = rise + fall
    spectrum = np.full(omega.shape, complex(charge))

    # the charge itself is taken near DC, to avoid the cancellation in the sum of the three impulses
    # that are the triangle's second derivative
    late = omega * total >= 1e-3
    s = 1j * omega[late]
    impulses = 1 / rise - (1 / rise + 1 / fall) * np.exp(-s * rise) + np.exp(-s * total) / fall
    spectrum[late] = 2 * charge / total * impulses / s ** 2
    return spectrum


class Response:
    """output noise and pulse response of a network, to be shaped by any shaper time constant

    The detector draws the charge out of the input node, so the pulse is the negative transfer from
    there. The record must outlast the slowest decay, which wraps around otherwise.
    """

    def __init__(self, network, detector, record, input="in", output="out", step=TIME_STEP,
                 per_decade=POINTS_PER_DECADE):
        # noise
        self.freqs = log_grid(per_decade=per_decade)
        self.parts = network.noise_density(output, self.freqs)
        if not self.parts:
            raise ValueError("the network has no noise source")
        self.density = sum(self.parts.values())

        # pulse
        count = int(math.ceil(record / step))
        count += count % 2
        self.step = step
        self.times = np.arange(count) * step
        self.pulse_freqs = np.fft.rfftfreq(count, step)
        current = triangle_spectrum(self.pulse_freqs, 1.0, detector["rise"], detector["fall"])
        self.pulse = -current * network.transfer(output, self.pulse_freqs)[:, network.index(input)]

    def shaped(self, tau, gain, shaper_density, tau_mirror=0.0):
        """(rms noise in V, pulse per coulomb in V/C over time) at the output of the shaper"""
        pole = np.abs(shaper_transfer(self.freqs, tau, gain, tau_mirror)) ** 2
        rms = math.sqrt(integrate(self.freqs, pole * (self.density + shaper_density)))
        wave = np.fft.irfft(self.pulse * shaper_transfer(self.pulse_freqs, tau, gain, tau_mirror), n=len(self.times))
        return rms, wave / self.step


def shaper_transfer(freqs, tau, gain, tau_mirror=0.0):
    """the shaper's voltage gain: one pole on out, with half the signal through the mirror's own pole"""
    if not tau > 0 or not gain > 0 or not tau_mirror >= 0:
        raise ValueError(f"the shaper needs a positive time constant and gain, not {tau} and {gain}, and a mirror "
                         f"time constant of at least 0, not {tau_mirror}")
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    return gain * (1 + 1 / (1 + s * tau_mirror)) / 2 / (1 + s * tau)


def minus_3db(freqs, magnitude):
    """the first frequency at which a magnitude falls 3 dB under its value at the bottom of the grid"""
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freqs.ndim != 1 or len(freqs) < 2 or magnitude.shape != freqs.shape:
        raise ValueError("the response does not match its frequency grid")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0 or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ValueError("the response needs a rising grid above 0 Hz and finite magnitudes above 0")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if not len(below):
        raise ValueError(f"the response does not fall 3 dB below {freqs[-1]:.3g} Hz")
    k = int(below[0])

    # log-log interpolation
    t = math.log(magnitude[k - 1] / level) / math.log(magnitude[k - 1] / magnitude[k])
    return float(math.exp(math.log(freqs[k - 1]) + t * math.log(freqs[k] / freqs[k - 1])))


def upper_3db(freqs, magnitude):
    """the first frequency above a band-pass response's largest value at which it falls 3 dB under it"""
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freqs.ndim != 1 or len(freqs) < 2 or magnitude.shape != freqs.shape:
        raise ValueError("the response does not match its frequency grid")
    top = int(np.argmax(magnitude))
    if top == len(freqs) - 1:
        raise ValueError(f"the response still rises at {freqs[-1]:.3g} Hz")
    return minus_3db(freqs[top:], magnitude[top:])


def csa_bandwidth(network, cf, rf, input="in", output="out", freqs=None):
    """-3 dB frequency of the csa's transimpedance over that of an ideal RF parallel to CF"""
    freqs = log_grid() if freqs is None else np.asarray(freqs, dtype=float)
    impedance = np.abs(network.transfer(output, freqs)[:, network.index(input)])
    ideal = 1 / np.abs(1 / rf + 2j * math.pi * freqs * cf)
    return minus_3db(freqs, impedance / ideal)


def shares(response, tau, gain, shaper_density):
    """source name -> its part of the output noise power of a one-pole shaper, the shaper's own as 'shaper'"""
    pole = np.abs(shaper_transfer(response.freqs, tau, gain)) ** 2
    powers = {name: integrate(response.freqs, pole * density) for name, density in response.parts.items()}
    powers["shaper"] = integrate(response.freqs, pole * shaper_density)
    total = sum(powers.values())
    return {name: power / total for name, power in powers.items()}


def charge_gain(network, input="in", output="out"):
    """output step per coulomb taken from the input node, from the transfer at the bottom of the band"""
    omega = 2 * math.pi * NOISE_LOW
    return (-1j * omega * network.transfer(output, [NOISE_LOW])[0, network.index(input)]).real


def csa_response(stage, detector):
    return Response(csa_network(stage), detector, record=max(RECORD_MIN, RECORD_FALLS * stage["rf"] * stage["cf"]))


def charge_loss(stage):
    """1 - (step at the csa output) / (Q / CF) that finite open-loop gain leaves, with RF open"""
    return 1.0 - charge_gain(csa_network(stage, feedback=False)) * stage["cf"]


def peak(times, wave):
    """largest value and its time, refined by a parabola through the three samples around it"""
    wave = np.asarray(wave)
    k = int(np.argmax(wave))
    if k == 0 or k == len(wave) - 1:
        raise ValueError("the pulse peaks at the edge of its record")
    before, at, after = wave[k - 1], wave[k], wave[k + 1]
    bend = before - 2 * at + after
    shift = 0.5 * (before - after) / bend if bend < 0 else 0.0
    step = times[1] - times[0]
    return at - 0.25 * (before - after) * shift, times[k] + shift * step


def figures(response, tau, gain, shaper_density, charge, tau_mirror=0.0):
    """snr, enc and the other noise figures of one shaper setting for a hit of the given charge"""
    rms, wave = response.shaped(tau, gain, shaper_density, tau_mirror)
    amplitude, when = peak(response.times, wave * charge)
    if not amplitude > 0 or not rms > 0:
        raise ValueError(f"no usable pulse or noise: peak {amplitude:g} V, rms {rms:g} V")
    snr = amplitude / rms
    enc = charge / snr
    return {
        "snr": snr, "enc_fc": enc * 1e15, "enc_e": enc / ELECTRON, "noise_mv": rms * 1e3,
        "amplitude_mv": amplitude * 1e3, "peaking_ns": when * 1e9,
    }
