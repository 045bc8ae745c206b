import math
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from busora import devices, kit, noise

NFET = "msky130_fd_pr__nfet_01v8"

# reference devices; each table is per micron of total width
PAIR_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5)
TAIL_LENGTHS = (0.5, 1.0, 1.5, 2.0)
MD_LENGTHS = (0.15, 0.18, 0.25)
REFERENCE = {"pair": (10.0, 2), "tail": (20.0, 1), "md": (6.0, 1)}

# sweeps as (start, stop, step)
PAIR_VGS = (0.0, 1.8, 0.01)
PAIR_VBS = (0.0, -0.8, -0.05)
PAIR_VDS = (0.3, 0.6, 0.9, 1.2)
TAIL_VDS = (0.0, 1.0, 0.01)
TAIL_VGS = (0.3, 1.3, 0.01)
MD_VGS = (-0.8, 2.0, 0.02)
MD_VBS = (0.0, -0.8, -0.05)

PAIR_QUANTITIES = ("id", "gm", "gmbs", "gds", "vth", "capbd", "cgdo", "capbs")
TAIL_QUANTITIES = ("id", "gm", "gds", "vdsat", "capbd")
MD_QUANTITIES = ("gds", "capbd")
# one-device noise runs at a typical operating point of each role: (vgs, vbs, vds)
NOISE_BIAS = {"pair": (0.9, -0.4, 0.8), "tail": (0.7, 0.0, 0.4)}
NOISE_SWEEP = "dec 10 1e3 1e9"
FLICKER_EXPONENT = noise.FLICKER_EXPONENT
BOLTZMANN = noise.BOLTZMANN
VOLTAGES = ("vth", "vdsat")

RESISTOR_WIDTHS = (0.69, 1.41, 2.85, 5.73)
RESISTOR_LENGTHS = (1.0, 5.0, 10.0)
RESISTOR_PROBES = tuple((w, length) for w in RESISTOR_WIDTHS for length in RESISTOR_LENGTHS)
RESISTOR_PROBE_V = 0.3
RESISTOR_FIT_TOLERANCE = 0.01


class TableError(RuntimeError):
    pass


def steps(sweep):
    start, stop, step = sweep
    return np.round(start + step * np.arange(int(round((stop - start) / step)) + 1), 6)


def _name(role, length):
    return f"x{role}{str(length).replace('.', 'p')}"


def _vector(role, length, quantity):
    return f"{role}{str(length).replace('.', 'p')}_{quantity}"


def deck(item):
    lines = [f"* busora device tables, {item.name}", kit.model_header(item),
             "vgp gp 0 0", "vbp bp 0 0", "vdp dp 0 0.6",
             "vgt gt 0 0.6", "vdt dt 0 0.4",
             "vgm gm 0 0", "vbm bm 0 0"]
    for role, lengths, nodes in (("pair", PAIR_LENGTHS, "dp gp 0 bp"), ("tail", TAIL_LENGTHS, "dt gt 0 0"),
                                 ("md", MD_LENGTHS, "0 gm 0 bm")):
        w, nf = REFERENCE[role]
        for length in lengths:
            lines.append(f"{_name(role, length)} {nodes} sky130_fd_pr__nfet_01v8 w={w:g} l={length:g} nf={nf}")
    for role, (vgs, vbs, vds) in NOISE_BIAS.items():
        lines += [f"vgn{role} gn{role} 0 dc {vgs:g} ac 1", f"vbn{role} bn{role} 0 {vbs:g}"]
    for role, length in NOISY:
        w, nf = REFERENCE[role]
        tag = _name(role, length)[1:]
        # the drain is held by a zero-impedance source, and h turns its current into the output voltage
        lines += [f"xn{tag} dn{tag} gn{role} 0 bn{role} sky130_fd_pr__nfet_01v8 w={w:g} l={length:g} nf={nf}",
                  f"vdn{tag} dn{tag} 0 {NOISE_BIAS[role][2]:g}",
                  f"hn{tag} on{tag} 0 vdn{tag} 1"]
    for index, (w, length) in enumerate(RESISTOR_PROBES):
        lines.append(f"vr{index} r{index} 0 {RESISTOR_PROBE_V:g}")
        lines.append(f"xr{index} r{index} 0 0 sky130_fd_pr__res_high_po w={w:g} l={length:g}")
    lines += [".control", "set num_threads=1"]

    def copies(role, lengths, quantities):
        names = []
        for length in lengths:
            for quantity in quantities:
                name = _vector(role, length, quantity)
                lines.append(f"let {name} = @m.{_name(role, length)}.{NFET}[{quantity}]")
                names.append(name)
        return names

    def saves(role, lengths, quantities):
        lines.append("save " + " ".join(f"@m.{_name(role, length)}.{NFET}[{quantity}]"
                                         for length in lengths for quantity in quantities))

    # noise runs first, while every vector is still saved
    for role, length in NOISY:
        tag = _name(role, length)[1:]
        lines.append(f"noise v(on{tag}) vgn{role} {NOISE_SWEEP}")
        lines.append("setplot previous")
        lines.append(f"write noise_{tag}.raw onoise_spectrum")

    # resistors and the noise devices' operating points
    lines.append("op")
    lines.append("let resistors = vector(" + str(len(RESISTOR_PROBES)) + ")")
    for index in range(len(RESISTOR_PROBES)):
        lines.append(f"let resistors[{index}] = -i(vr{index})")
    lines.append("write resistors.raw resistors")
    noise_vectors = []
    for role, length in NOISY:
        tag = _name(role, length)[1:]
        for quantity in ("gm", "id"):
            lines.append(f"let n{tag}_{quantity} = @m.xn{tag}.{NFET}[{quantity}]")
            noise_vectors.append(f"n{tag}_{quantity}")
    lines.append("write noise_op.raw " + " ".join(noise_vectors))

    for index, vds in enumerate(PAIR_VDS):
        lines.append(f"alter vdp dc = {vds:g}")
        saves("pair", PAIR_LENGTHS, PAIR_QUANTITIES)
        lines.append("dc vgp {:g} {:g} {:g} vbp {:g} {:g} {:g}".format(*PAIR_VGS, *PAIR_VBS))
        lines.append(f"write pair_{index}.raw " + " ".join(copies("pair", PAIR_LENGTHS, PAIR_QUANTITIES)))
    saves("tail", TAIL_LENGTHS, TAIL_QUANTITIES)
    lines.append("dc vdt {:g} {:g} {:g} vgt {:g} {:g} {:g}".format(*TAIL_VDS, *TAIL_VGS))
    lines.append("write tail.raw " + " ".join(copies("tail", TAIL_LENGTHS, TAIL_QUANTITIES)))
    saves("md", MD_LENGTHS, MD_QUANTITIES)
    lines.append("dc vgm {:g} {:g} {:g} vbm {:g} {:g} {:g}".format(*MD_VGS, *MD_VBS))
    lines.append("write md.raw " + " ".join(copies("md", MD_LENGTHS, MD_QUANTITIES)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


NOISY = [(role, length) for role, lengths in (("pair", PAIR_LENGTHS), ("tail", TAIL_LENGTHS)) for length in lengths]
RAW_FILES = ["resistors.raw", "noise_op.raw", *[f"noise_{_name(role, length)[1:]}.raw" for role, length in NOISY],
             *[f"pair_{index}.raw" for index in range(len(PAIR_VDS))], "tail.raw", "md.raw"]


def _read_raw(path):
    return {name: np.real(values) for name, values in devices.read_traces(path).items()}


def _grid(traces, role, lengths, quantities, inner, outer, path):
    found = {}
    shape = (len(outer), len(inner))
    for length in lengths:
        for quantity in quantities:
            name = _vector(role, length, quantity)
            if name not in traces:
                raise TableError(f"{path}: {name} was not written")
            values = traces[name]
            if values.size != shape[0] * shape[1] or not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {name} has {values.size} points, expected {shape[0] * shape[1]} finite ones")
            found[f"{length}:{quantity}"] = values.reshape(shape).tolist()
    return found


def fit_resistor(measured):
    """Resistance of res_high_po against length, a straight line for each width, from probes at several lengths."""
    lines = {}
    for w in sorted({w for (w, _), _ in measured}):
        lengths = np.array([length for (width, length), _ in measured if width == w])
        ohms = np.array([ohm for (width, length), ohm in measured if width == w])
        if lengths.size < 3:
            raise TableError(f"res_high_po w = {w:g}: {lengths.size} probes, need three lengths")
        slope, offset = np.polyfit(lengths, ohms, 1)
        fitted = slope * lengths + offset
        if np.any(np.abs(fitted - ohms) > RESISTOR_FIT_TOLERANCE * ohms):
            raise TableError(f"res_high_po w = {w:g}: resistance is not linear in length within "
                             f"{RESISTOR_FIT_TOLERANCE:.0%}")
        lines[w] = (float(slope), float(offset))
    return lines


def fit_noise(frequency, density, gm, current, kelvin, path):
    """Thermal factor and flicker coefficient of one device's drain noise, S = 4kT gamma gm + K Id / f^0.84."""
    if frequency.size < 10 or not np.all(np.isfinite(density)) or not np.all(density > 0):
        raise TableError(f"{path}: the drain noise spectrum is short or not positive")
    # relative least squares, so the thermal floor counts as much as the flicker corner
    basis = np.vstack([np.ones_like(frequency), frequency ** -FLICKER_EXPONENT]).T / density[:, None]
    (thermal, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(density), rcond=None)
    fitted = thermal + flicker * frequency ** -FLICKER_EXPONENT
    if thermal <= 0 or flicker < 0 or np.max(np.abs(fitted / density - 1)) > 0.02:
        raise TableError(f"{path}: the drain noise does not follow a thermal floor and a 1/f^{FLICKER_EXPONENT} rise")
    return [float(thermal / (4 * BOLTZMANN * kelvin * gm)), float(flicker / current)]


def measure(item, folder):
    folder = devices.run_deck(deck(item), folder, "tables.sp", RAW_FILES)
    resistors = _read_raw(folder / "resistors.raw").get("resistors")
    if resistors is None or resistors.size != len(RESISTOR_PROBES) or not np.all(resistors > 0):
        raise TableError(f"{folder}: the resistor probes were not written")
    lines = fit_resistor([(probe, RESISTOR_PROBE_V / current) for probe, current in zip(RESISTOR_PROBES, resistors)])
    operating = _read_raw(folder / "noise_op.raw")
    factors = {}
    for role, length in NOISY:
        tag = _name(role, length)[1:]
        path = folder / f"noise_{tag}.raw"
        spectrum = _read_raw(path)
        gm, current = (operating.get(f"n{tag}_{quantity}") for quantity in ("gm", "id"))
        if gm is None or current is None or "onoise_spectrum" not in spectrum:
            raise TableError(f"{folder}: the noise run of the {role} at l = {length:g} um was not written")
        factors[f"{role}:{length}"] = fit_noise(spectrum["frequency"], spectrum["onoise_spectrum"] ** 2,
                                                float(gm[0]), float(current[0]), item.temp + 273.15, path)
    pair = []
    for index in range(len(PAIR_VDS)):
        path = folder / f"pair_{index}.raw"
        pair.append(_grid(_read_raw(path), "pair", PAIR_LENGTHS, PAIR_QUANTITIES, steps(PAIR_VGS), steps(PAIR_VBS), path))
    tail = _grid(_read_raw(folder / "tail.raw"), "tail", TAIL_LENGTHS, TAIL_QUANTITIES,
                 steps(TAIL_VDS), steps(TAIL_VGS), folder / "tail.raw")
    md = _grid(_read_raw(folder / "md.raw"), "md", MD_LENGTHS, MD_QUANTITIES,
               steps(MD_VGS), steps(MD_VBS), folder / "md.raw")
    return {"corner": item.name, "resistors": {f"{w:g}": line for w, line in lines.items()},
            "noise": factors, "kelvin": item.temp + 273.15, "pair": pair, "tail": tail, "md": md}


def build(folder):
    """One ngspice run a corner; returns the tables and the number of runs."""
    folder = Path(folder)
    items = kit.corners()
    with ThreadPoolExecutor(max_workers=len(items)) as pool:
        measured = list(pool.map(lambda item: measure(item, folder / f"tables_{item.name}"), items))
    return {entry["corner"]: Tables(entry) for entry in measured}, len(items)


class Grid:
    """Bilinear lookup on a regular grid; rows follow the outer sweep, columns the inner one."""

    def __init__(self, inner, outer, values):
        self.inner, self.outer = list(inner), list(outer)
        self.values = np.asarray(values)
        self.inner_rising = self.inner[1] > self.inner[0]
        self.outer_rising = self.outer[1] > self.outer[0]
        # a falling axis is searched by its negated levels, which rise
        self._inner_keys = self.inner if self.inner_rising else [-entry for entry in self.inner]
        self._outer_keys = self.outer if self.outer_rising else [-entry for entry in self.outer]

    @staticmethod
    def _place(keys, rising, value):
        key = value if rising else -value
        index = min(max(bisect_right(keys, key) - 1, 0), len(keys) - 2)
        fraction = (key - keys[index]) / (keys[index + 1] - keys[index])
        return index, fraction

    def __call__(self, inner, outer):
        i, a = self._place(self._inner_keys, self.inner_rising, inner)
        j, b = self._place(self._outer_keys, self.outer_rising, outer)
        v = self.values
        return ((1 - a) * (1 - b) * v[j, i] + a * (1 - b) * v[j, i + 1]
                + (1 - a) * b * v[j + 1, i] + a * b * v[j + 1, i + 1])


class Tables:
    """Per-micron device figures of one corner, and the fitted res_high_po."""

    def __init__(self, entry):
        self.corner = entry["corner"]
        self.resistors = {float(w): line for w, line in entry["resistors"].items()}
        self.noise = entry["noise"]
        self.kelvin = entry["kelvin"]

        def per_micron(role, quantity, plane, length):
            values = np.asarray(plane[f"{length}:{quantity}"], dtype=float)
            return values if quantity in VOLTAGES else values / REFERENCE[role][0]

        self.pair = {length: {quantity: [Grid(steps(PAIR_VGS), steps(PAIR_VBS), per_micron("pair", quantity, plane, length))
                                         for plane in entry["pair"]] for quantity in PAIR_QUANTITIES}
                     for length in PAIR_LENGTHS}
        self.tail = {length: {quantity: Grid(steps(TAIL_VDS), steps(TAIL_VGS), per_micron("tail", quantity, entry["tail"], length))
                              for quantity in TAIL_QUANTITIES} for length in TAIL_LENGTHS}
        # MD's conductance is exponential below threshold, so it is looked up as a logarithm
        self.md = {}
        for length in MD_LENGTHS:
            gds = np.log(np.maximum(per_micron("md", "gds", entry["md"], length), 1e-30))
            self.md[length] = {"gds": Grid(steps(MD_VGS), steps(MD_VBS), gds),
                               "capbd": Grid(steps(MD_VGS), steps(MD_VBS), per_micron("md", "capbd", entry["md"], length))}

    def noise_factors(self, pair_l, tail_l):
        pair = self.noise[f"pair:{_known(PAIR_LENGTHS, pair_l, 'pair')}"]
        tail = self.noise[f"tail:{_known(TAIL_LENGTHS, tail_l, 'tail')}"]
        return noise.Factors(pair_gamma=pair[0], tail_gamma=tail[0], pair_flicker=pair[1], tail_flicker=tail[1],
                             fit_kelvin=self.kelvin)

    def resistor_ohm(self, w_um, l_um):
        slope, offset = self.resistors[_known(RESISTOR_WIDTHS, w_um, "res_high_po")]
        return slope * l_um + offset

    def pair_value(self, length, quantity, vgs, vbs, vds):
        planes = self.pair[_known(PAIR_LENGTHS, length, "pair")][quantity]
        # linear in vds between the swept drain levels
        vds = min(max(vds, PAIR_VDS[0]), PAIR_VDS[-1])
        index = min(bisect_right(PAIR_VDS, vds) - 1, len(PAIR_VDS) - 2)
        fraction = (vds - PAIR_VDS[index]) / (PAIR_VDS[index + 1] - PAIR_VDS[index])
        return (1 - fraction) * planes[index](vgs, vbs) + fraction * planes[index + 1](vgs, vbs)

    def tail_value(self, length, quantity, vgs, vds):
        return self.tail[_known(TAIL_LENGTHS, length, "tail")][quantity](vds, vgs)

    def md_value(self, length, quantity, vgs, vbs):
        value = self.md[_known(MD_LENGTHS, length, "md")][quantity](vgs, vbs)
        return math.exp(value) if quantity == "gds" else value


def _known(lengths, length, role):
    for entry in lengths:
        if math.isclose(entry, length, abs_tol=1e-9):
            return entry
    raise TableError(f"no {role} table at l = {length:g} um (tables hold {', '.join(f'{value:g}' for value in lengths)})")
