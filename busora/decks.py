from pathlib import Path

from busora import ROOT, kit, measure

CORE_INSTANCE = "xdut vdd 0 inp inn outp outn ibias code3 code2 code1 code0 ctle"
FILES = {
    "ac": [f"ac_code{code}.txt" for code in range(measure.CODES)],
    "dc": ["dc_op.txt"],
    "dac": ["dac_sweep.txt"],
    "noise": ["probes.raw"],
    "thd": [f"thd_code{code}.txt" for code in (0, 15)],
}
# the noise bench only prints its figure, so a deck run outside signoff also writes it to a file
WRITES = {"noise": "write probes.raw vn_in_uvrms"}


class DeckError(RuntimeError):
    pass


def corner_header(item, mismatch=False):
    """Models and parameters of a corner, as signoff puts them ahead of a deck."""
    params = {"vdd": item.vdd, **item.params}
    return kit.model_header(item, mismatch) + "".join(f".param {name}={value:g}\n" for name, value in params.items())


def bench_deck(bench, netlist, title, item=None, header=None, cell="ctle", sweep=None):
    """A bench of benches/ on one netlist, under a corner's models and parameters or under a header file; sweep, if
    given, takes the place of the arguments of the bench's one ac analysis."""
    if (item is None) == (header is None):
        raise DeckError("a bench deck takes either a corner or a header file")
    path = ROOT / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise DeckError(f"no bench {path}")
    body = path.read_text().split("\n", 1)[1]
    if sweep is not None:
        lines = body.split("\n")
        found = [index for index, line in enumerate(lines) if line.split()[:1] == ["ac"]]
        if len(found) != 1:
            raise DeckError(f"{path} has {len(found)} ac analyses, so the sweep {sweep!r} has no one place")
        indent = lines[found[0]][:len(lines[found[0]]) - len(lines[found[0]].lstrip())]
        lines[found[0]] = f"{indent}ac {sweep}"
        body = "\n".join(lines)
    if cell != "ctle":
        if CORE_INSTANCE not in body:
            raise DeckError(f"{path} has no instance line for the core")
        body = body.replace(CORE_INSTANCE, CORE_INSTANCE[:-len("ctle")] + cell)
    if bench in WRITES:
        if ".endc" not in body:
            raise DeckError(f"{path} has no .endc line")
        body = body.replace(".endc", WRITES[bench] + "\n.endc", 1)
    lead = corner_header(item) if header is None else f".include {Path(header).resolve()}\n"
    return f"* {title}\n{lead}.include {Path(netlist).resolve()}\n{body}"
