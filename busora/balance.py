import argparse
import math
import re
import sys
import traceback

PAIRS = (("in", "inp", "inn"), ("out", "outp", "outn"), ("source", "sp", "sn"))
LIMIT_PCT = 3.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")
# magic names the pieces of an RC-extracted net NET__ followed by its own node name
PIECE = re.compile(r"(.+?)__.+")


class BalanceError(Exception):
    pass


def _value(text):
    match = VALUE.fullmatch(text.lower())
    if match is None:
        return None
    value = float(match[1]) * SCALE.get(match[2], 1.0)
    return value if math.isfinite(value) else None


def _net(name):
    match = PIECE.fullmatch(name)
    return match[1] if match else name


def _cards(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BalanceError(f"cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise BalanceError(f"not a text file ({error})") from None

    # continuation lines join the card above, with comment lines skipped as SPICE does
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise BalanceError(f"line {number}: continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))
    return cards


def _body(cards, cell):
    body, inside, found = [], False, False
    for number, card in cards:
        fields = card.lower().split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell.lower():
            if found:
                raise BalanceError(f"line {number}: a second .subckt {cell}")
            inside = found = True
        elif inside and fields[0] == ".ends":
            inside = False
        elif inside:
            body.append((number, card))
    if not found:
        raise BalanceError(f"no .subckt {cell}")
    if inside:
        raise BalanceError(f"no .ends after .subckt {cell}, the file looks cut short")
    return body


def wiring_ff(path, cell="ctle"):
    wiring = {}
    for number, card in _body(_cards(path), cell):
        kind = card[0].upper()
        if kind not in ("C", "R"):
            continue
        fields = card.split()
        if len(fields) != 4:
            raise BalanceError(f"line {number}: expected '{kind}name node node value', got '{card}'")
        value = _value(fields[3])
        if value is None:
            raise BalanceError(f"line {number}: value '{fields[3]}' is not a number")

        # a capacitor between two pieces of one net counts once for that net
        if kind == "C":
            for net in {_net(fields[1].lower()), _net(fields[2].lower())}:
                wiring[net] = wiring.get(net, 0.0) + value * 1e15
    return wiring


def imbalance_pct(first, second):
    return abs(first - second) / min(first, second) * 100


def _pair_values(wiring):
    for _, positive, negative in PAIRS:
        for net in (positive, negative):
            if net not in wiring:
                raise BalanceError(f"no wiring capacitance on {net}")
            if wiring[net] <= 0:
                raise BalanceError(f"wiring capacitance on {net} is {wiring[net]:.4g} fF, not positive")
    return [(name, positive, negative, wiring[positive], wiring[negative]) for name, positive, negative in PAIRS]


def _line(positive, negative, first, second):
    return (f"balance {positive}/{negative}: {first:.2f} fF against {second:.2f} fF, "
            f"{imbalance_pct(first, second):.2f} % apart (limit {LIMIT_PCT:g} %)")


def problems(wiring):
    return [_line(positive, negative, first, second)
            for _, positive, negative, first, second in _pair_values(wiring)
            if imbalance_pct(first, second) > LIMIT_PCT]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m busora.balance",
                                     description="compare the wiring capacitance of the differential nets of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="ctle")
    arguments = parser.parse_args(argv)
    try:
        wiring = wiring_ff(arguments.netlist, arguments.cell)
        pairs = _pair_values(wiring)
        failed = problems(wiring)
    except BalanceError as error:
        print(f"balance: cannot check {arguments.netlist}: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"balance: cannot check {arguments.netlist}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    # figures
    for _, positive, negative, first, second in pairs:
        print(f"wiring_{positive}_ff = {first:.2f}")
        print(f"wiring_{negative}_ff = {second:.2f}")
    for name, _, _, first, second in pairs:
        print(f"imbalance_{name}_pct = {imbalance_pct(first, second):.2f}")

    # verdict
    for _, positive, negative, first, second in pairs:
        print(_line(positive, negative, first, second))
    if failed:
        print(f"balance: {len(failed)} of {len(pairs)} pairs out of balance")
        return 1
    print(f"balance: all {len(pairs)} pairs within {LIMIT_PCT:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
