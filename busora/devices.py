import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from busora import kit, measure, netlist

NFET = "msky130_fd_pr__nfet_01v8"
QUANTITIES = ("gm", "gmbs", "gds", "vdsat", "vth", "vds", "vgs", "id", "capbd", "capbs", "cgdo", "cgso")
PROBE_CURRENT_A = 10e-6
MD_PROBE_V = 1e-3


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bias:
    """Operating point of the core at one corner and one level of vctl."""

    corner: str
    vctl: float
    current_a: float
    gm: float
    gmb: float
    gds: float
    pair_vth: float
    pair_vgd: float
    pair_drain_cap: float
    pair_source_cap: float
    tail_gds: float
    tail_gm: float
    tail_vds: float
    tail_vdsat: float
    tail_drain_cap: float
    md_gds: float
    md_junction_cap: float
    source_v: float
    output_v: float
    rl: float
    rdeg: float

    @property
    def tail_margin_v(self):
        return self.tail_vds - self.tail_vdsat

    @property
    def md_ohm(self):
        return 1 / self.md_gds


def _device(name):
    return f"@m.xdut.{name}.{NFET}"


def _units(point):
    side = netlist.context(point)
    pair = [f"xm{unit['side']}{unit['index']}" for unit in side["pair"]["units"] if unit["side"] == "2"]
    tail = [f"xm{unit['side']}{unit['index']}" for unit in side["tail"]["units"] if unit["side"] == "4"]
    return pair, tail


def _testbench(title, point, item, vctl, mismatch=False, netlist_text=None, cell="ctle_core"):
    """The lines every Busora deck shares: models, the core, its supply, reference and boost level."""
    return [
        title,
        kit.model_header(item, mismatch),
        netlist.render_core(point) if netlist_text is None else netlist_text,
        f"vsupply vdd 0 {item.vdd:g}",
        f"iref vdd ibias {item.params['ibias']:g}",
        f"vcode vctl 0 {vctl:g}",
        f"xdut vdd 0 inp inn outp outn ibias vctl {cell}",
    ]


def _probes(point):
    pair, tail = _units(point)
    probes = ["v(outp)", "v(xdut.sn)", "v(rprobe)"]
    for name in pair + tail + ["xmd"]:
        probes += [f"{_device(name)}[{quantity}]" for quantity in QUANTITIES]
    return probes


def op_deck(point, item, vctl, levels=None, netlist_text=None, cell="ctle_core"):
    """One operating point at vctl, or one for each boost level into probes0.raw, probes1.raw and on."""
    probes = _probes(point)
    params = item.params
    rdeg, md = point["rdeg"], point["md"]
    title = f"* busora operating point, {item.name}, " + (f"vctl {vctl:g} V" if levels is None else
                                                          f"{len(levels)} boost levels")
    lines = _testbench(title, point, item, vctl if levels is None else levels[0], netlist_text=netlist_text,
                       cell=cell) + [
        f"vinp inp 0 {params['vcm_in']:g}",
        f"vinn inn 0 {params['vcm_in']:g}",
        f"iprobe 0 rprobe {PROBE_CURRENT_A:g}",
        f"xrprobe rprobe 0 0 sky130_fd_pr__res_high_po w={rdeg['w']} l={rdeg['l']}",
    ]
    if levels is not None:
        # a replica of MD with its source at the core's source level and 1 mV across it
        lines += ["bmdsource mdsource 0 v = v(xdut.sn)",
                  f"bmddrain mddrive 0 v = v(xdut.sn) + {MD_PROBE_V:g}",
                  "vmdsense mddrive mddrain 0",
                  f"xmdprobe mddrain vctl mdsource 0 sky130_fd_pr__nfet_01v8 w={md['w']} l={md['l']} nf={md['nf']}"]
        probes = probes + ["i(vmdsense)"]
    lines += [
        ".control",
    ]
    # device capacitances are only filled in when asked for after the op, so copy them into vectors
    for index, level in enumerate([vctl] if levels is None else levels):
        if index:
            lines.append(f"alter vcode dc = {level:g}")
        lines += ["op", *[f"let probe{number} = {probe}" for number, probe in enumerate(probes)],
                  f"write {'probes' if levels is None else f'probes{index}'}.raw "
                  + " ".join(f"probe{number}" for number in range(len(probes)))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def spiceinit():
    """The kit's own ngspice settings, as signoff runs its decks, with one thread a run."""
    path = kit.kit_path("libs.tech", "ngspice", "spinit")
    settings = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("set ")]
    if not any(line.replace(" ", "").startswith("setngbehavior=") for line in settings):
        raise SimulationError(f"{path} sets no ngbehavior")
    return "\n".join(settings + ["set num_threads=1"]) + "\n"


def run_deck(deck_text, folder, deck_name, expected):
    """Runs one deck in its own folder with one thread; fails unless the deck wrote every expected file."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    # ngspice runs inside the folder, so every path it gets must be absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / deck_name
    deck.write_text(deck_text)
    for name in expected:
        (folder / name).unlink(missing_ok=True)
    code = NGspiceSimulator.run(deck, cwd=folder, exe_log=True)
    missing = [name for name in expected if not (folder / name).is_file()]
    if code != 0 or missing:
        raise SimulationError(f"ngspice failed on {deck} (exit {code}, missing {', '.join(missing) or 'nothing'}); "
                              f"see {deck.with_suffix('.log')}")
    return folder


def simulate(deck_text, folder, deck_name):
    """Runs one deck; returns the traces it wrote to probes.raw."""
    return read_traces(run_deck(deck_text, folder, deck_name, ["probes.raw"]) / "probes.raw")


def read_traces(raw):
    """Every trace of one ngspice raw file by its lower-case name, with a real frequency scale."""
    from spicelib import RawRead

    data = RawRead(raw, verbose=False)
    traces = {}
    for name in data.get_trace_names():
        key = name.lower()
        # the raw file wraps voltages in v() and currents in i()
        if key[:2] in ("v(", "i(") and key.endswith(")"):
            key = key[2:-1]
        traces[key] = numpy.asarray(data.get_trace(name).get_wave(0))
    if "frequency" in traces:
        traces["frequency"] = numpy.real(traces["frequency"])
    return traces


def _values(traces, probes, folder):
    values = {}
    for index, probe in enumerate(probes):
        if f"probe{index}" not in traces:
            raise SimulationError(f"{folder}: {probe} was not written")
        values[probe.lower()] = float(numpy.real(traces[f"probe{index}"])[0])
    return values


def run_op(deck, folder):
    deck_text, probes = deck
    return _values(simulate(deck_text, folder, "op.sp"), probes, folder)


def _get(values, key):
    try:
        value = values[key.lower()]
    except KeyError:
        raise SimulationError(f"the operating point has no {key}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{key} is {value}")
    return value


def bias(point, item, vctl, folder):
    return _bias(run_op(op_deck(point, item, vctl), folder), point, item, vctl)


def biases(point, item, levels, folder, netlist_text=None, cell="ctle_core"):
    """Operating points at every boost level from one ngspice run, of the core or of a twin netlist with its ports.

    MD's conductance here is its channel's from source to drain terminal, measured on a replica.
    """
    deck_text, probes = op_deck(point, item, levels[0], levels, netlist_text, cell)
    expected = [f"probes{index}.raw" for index in range(len(levels))]
    folder = run_deck(deck_text, folder, "op.sp", expected)
    found = []
    for name, level in zip(expected, levels):
        values = _values(read_traces(folder / name), probes, folder)
        # the operating point's gds leaves out MD's source and drain resistance, so the replica's is taken
        current = _get(values, "i(vmdsense)")
        if current <= 0:
            raise SimulationError(f"{folder}: the MD replica carries {current:.3g} A at vctl {level:g} V")
        found.append(replace(_bias(values, point, item, level), md_gds=current / MD_PROBE_V))
    return found


def _bias(values, point, item, vctl):
    pair, tail = _units(point)

    def total(names, quantity):
        return sum(_get(values, f"{_device(name)}[{quantity}]") for name in names)

    def first(names, quantity):
        return _get(values, f"{_device(names[0])}[{quantity}]")

    current = total(pair, "id")
    output = _get(values, "v(outp)")
    md_gds = _get(values, f"{_device('xmd')}[gds]")
    return Bias(
        corner=item.name,
        vctl=vctl,
        current_a=current,
        gm=total(pair, "gm"),
        gmb=total(pair, "gmbs"),
        gds=total(pair, "gds"),
        pair_vth=first(pair, "vth"),
        pair_vgd=item.params["vcm_in"] - output,
        pair_drain_cap=total(pair, "capbd") + total(pair, "cgdo"),
        pair_source_cap=total(pair, "capbs"),
        tail_gds=total(tail, "gds"),
        tail_gm=total(tail, "gm"),
        tail_vds=first(tail, "vds"),
        tail_vdsat=first(tail, "vdsat"),
        tail_drain_cap=total(tail, "capbd"),
        md_gds=md_gds,
        md_junction_cap=_get(values, f"{_device('xmd')}[capbd]"),
        source_v=_get(values, "v(xdut.sn)"),
        output_v=output,
        rl=(item.vdd - output) / current,
        rdeg=2 * _get(values, "v(rprobe)") / PROBE_CURRENT_A,
    )


def ac_deck(point, item, vctl):
    params = item.params
    lines = _testbench(f"* busora ac check, {item.name}, vctl {vctl:g} V", point, item, vctl) + [
        f"vinp inp_src 0 dc {params['vcm_in']:g} ac 0.5",
        f"vinn inn_src 0 dc {params['vcm_in']:g} ac -0.5",
        f"rsp inp_src inp {params['rs_in']:g}",
        f"rsn inn_src inn {params['rs_in']:g}",
        f"cloadp outp 0 {params['cload']:g}",
        f"cloadn outn 0 {params['cload']:g}",
        ".control",
        "ac dec 40 1e5 50e9",
        "let hdiff = v(outp) - v(outn)",
        "write probes.raw hdiff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ac(deck_text, folder):
    traces = simulate(deck_text, folder, "ac.sp")
    if "hdiff" not in traces:
        raise SimulationError(f"{folder}: hdiff was not written")
    return traces["frequency"], traces["hdiff"]


def response(point, item, vctl, folder):
    return run_ac(ac_deck(point, item, vctl), folder)


def offset_deck(point, item, vctl, seed):
    params = item.params
    title = f"* busora offset sample {seed}, {item.name}, vctl {vctl:g} V"
    lines = _testbench(title, point, item, vctl, mismatch=True) + [
        f".option seed={seed}",
        "vdiff diff 0 0",
        f"einp inp_src 0 vol='{params['vcm_in']:g} + v(diff) / 2'",
        f"einn inn_src 0 vol='{params['vcm_in']:g} - v(diff) / 2'",
        f"rsp inp_src inp {params['rs_in']:g}",
        f"rsn inn_src inn {params['rs_in']:g}",
        ".control",
        "dc vdiff -0.03 0.03 0.0005",
        "let vout = v(outp) - v(outn)",
        "let vin = v(diff)",
        "write probes.raw vout vin",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offset_sample(point, item, vctl, seed, folder):
    """Differential input that nulls the differential output, in volts."""
    traces = simulate(offset_deck(point, item, vctl, seed), folder, "offset.sp")
    if "vout" not in traces or "vin" not in traces:
        raise SimulationError(f"{folder}: the offset sweep was not written")
    try:
        return measure.null_input(numpy.real(traces["vin"]), numpy.real(traces["vout"]))
    except measure.MeasureError as error:
        raise SimulationError(f"{folder}: {error}") from None
