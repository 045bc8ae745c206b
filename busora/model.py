import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial as P

NFET_VTH_MISMATCH_V_UM = 3.356e-3
RES_BODY_MISMATCH_UM = 2.06e-2
RES_HEAD_MISMATCH_UM_HALF = 6.3e-2


@dataclass(frozen=True)
class HalfCircuit:
    """One side of the pair; rdeg and cdeg are the whole elements drawn between the two sources."""

    gm: float
    rl: float
    rdeg: float
    cdeg: float
    cout: float
    gmb: float = 0.0
    gds: float = 0.0
    g_tail: float = 0.0
    c_source: float = 0.0
    # wire in series with cdeg, both sides together
    cdeg_series_ohm: float = 0.0

    @property
    def source_conductance(self):
        # rdeg between the sources is rdeg/2 from each source to the centre tap
        return 2 / self.rdeg + self.g_tail

    @property
    def source_cap(self):
        return 2 * self.cdeg + self.c_source

    @property
    def loop_gain(self):
        """gm Rdeg/2, with the body effect, the pair's gds and the tails' output conductance."""
        return (self.gm + self.gmb + self.gds) / self.source_conductance

    def source_impedance(self, s):
        # rdeg and cdeg between the sources appear as rdeg/2 and 2 cdeg in the half circuit
        if not self.cdeg_series_ohm:
            return 1 / (self.source_conductance + s * self.source_cap)
        branch = s * 2 * self.cdeg / (1 + s * self.cdeg * self.cdeg_series_ohm)
        return 1 / (self.source_conductance + s * self.c_source + branch)

    def response(self, frequency_hz):
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        load = self.rl / (1 + s * self.rl * self.cout)
        source = self.source_impedance(s)
        return self.gm * load / (1 + (self.gm + self.gmb + self.gds) * source + self.gds * load)

    def gain_db(self, frequency_hz):
        return 20 * np.log10(np.abs(self.response(frequency_hz)))

    def peaking_db(self, low_hz=1e6, high_hz=1e9):
        return float(self.gain_db(high_hz) - self.gain_db(low_hz))

    @property
    def boost(self):
        return 1 + self.loop_gain

    @property
    def dc_gain(self):
        return self.gm * self.rl / (self.boost + self.gds * self.rl)

    @property
    def zero_hz(self):
        if not self.cdeg_series_ohm:
            return self.source_conductance / (2 * math.pi * self.source_cap)
        return float(min(-P.polyroots(self._polynomials()[0]).real)) / (2 * math.pi)

    @property
    def pole_hz(self):
        return self.zero_hz * self.boost

    @property
    def output_pole_hz(self):
        return 1 / (2 * math.pi * self.rl * self.cout)

    def _polynomials(self):
        """The source admittance and the response's denominator as polynomials in s, lowest power first."""
        tau = self.cdeg * self.cdeg_series_ohm
        admittance = P.polytrim(P.polyadd(P.polymul([self.source_conductance, self.c_source], [1, tau]),
                                          [0, 2 * self.cdeg]))
        divisor = P.polytrim([1, tau])
        output = [1, self.rl * self.cout]
        # (1 + s RL Cout) Ys + gm' (1 + s RL Cout) + gds RL Ys, all over the admittance's divisor
        denominator = P.polyadd(P.polyadd(P.polymul(output, admittance),
                                          P.polymul(output, divisor) * (self.gm + self.gmb + self.gds)),
                                admittance * self.gds * self.rl)
        return admittance, denominator

    @property
    def poles_hz(self):
        """The two lowest poles of the response, in rising order, without taking them as far apart."""
        roots = P.polyroots(self._polynomials()[1])
        if np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots)):
            raise ValueError("the half circuit has complex poles")
        return tuple(sorted(float(-root.real) / (2 * math.pi) for root in roots)[:2])


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def vth_sigma(w_um, l_um, units=1):
    """Threshold spread of one side, in volts, with the kit's geometry factors on delvto."""
    unit_w = w_um / units
    scale = (0.008 * 8 / l_um + 0.992) * (0.035 * 7 / unit_w + 0.965) * (0.001 * 56 / (unit_w * l_um) + 0.999)
    return NFET_VTH_MISMATCH_V_UM * scale / math.sqrt(w_um * l_um)


def poly_resistor_sigma(w_um, l_um, body_ohm, head_ohm, units=1):
    """Relative spread of one side made of equal res_high_po units in parallel."""
    body = RES_BODY_MISMATCH_UM / math.sqrt(w_um * l_um) * body_ohm
    head = RES_HEAD_MISMATCH_UM_HALF / math.sqrt(w_um) * head_ohm
    return math.hypot(body, head) / (body_ohm + head_ohm) / math.sqrt(units)


@dataclass(frozen=True)
class Offset:
    pair_v: float
    load_v: float
    tail_v: float

    @property
    def total_v(self):
        return math.sqrt(self.pair_v ** 2 + self.load_v ** 2 + self.tail_v ** 2)


def offset_sigma(half, current_a, pair_vth_sigma, load_sigma, tail_vth_sigma, tail_gm_over_id):
    """Input-referred offset sigma of the pair with split tails; each argument is one side's spread."""
    pair = math.sqrt(2) * pair_vth_sigma
    load = math.sqrt(2) * load_sigma * current_a * half.rl / half.dc_gain
    # a tail difference flows through the whole degeneration element
    tail_difference = math.sqrt(2) * tail_gm_over_id * tail_vth_sigma * current_a
    rdeg_dc = 1 / half.source_conductance * 2
    tail = tail_difference * rdeg_dc / 2
    return Offset(pair, load, tail)
