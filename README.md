# Busora

Busora sizes a source-degenerated continuous-time linear equaliser (CTLE) on SKY130 from an equalisation target. It takes operating points of the kit's devices from ngspice, sizes the core against the budgets of the specification with a half-circuit model, renders the netlist, draws the layout with Magic and hands the result to sign-off.

## Set-up and use

Two commands do all set-up on a fresh machine. Each creates the virtual environment `.venv` and installs the package with its Python dependencies (numpy, scipy, jinja2, spicelib, klayout, pytest) when it is missing.

| Command | What it does |
|---|---|
| `make` | sizes the core for `specs/ctle_2g.toml`, writes its netlist and layout under `build/ctle/`, runs Busora's own layout checks and then `signoff run signoff/ctle.toml` |
| `make test` | runs the tests |
| `make rating` | checks every via and strap of the supply and signal paths against its current rating at 125 °C, on the drawn GDS |
| `make balance` | extracts the layout with `signoff extract` and checks that inp/inn, outp/outn and sp/sn differ by at most 3 % in wiring capacitance |

`make TARGET=specs/other.toml` sizes for another target. `make crossings` runs the ac and dc benches at the plan's crossings on the netlist of the last signoff run, outside CI. `make lock` copies the locked specification from `../shared/lock` and is never run by CI.

## Tools

The flow needs ngspice, Magic, Netgen and KLayout on the PATH and the sky130A kit under `$PDK_ROOT`. It also needs `signoff`, the project's sign-off command, which runs DRC, LVS, extraction and the benches on the extracted netlist at every corner. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is still listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `busora/` | the package: target reader, kit corners, operating points, model, sizing, netlist, layout, the guard-ring, rating and balance checks, measurements, command line |
| `templates/` | the Jinja2 template of the `ctle` netlist |
| `benches/` | the ngspice decks that signoff runs (ac, dc, offset) |
| `specs/` | equalisation targets |
| `signoff/` | `ctle.toml`, the locked `ctle.limits.toml` and the open list `pending` |
| `tests/` | pytest; `cases/` holds inputs written here, `faults/` the planted faults |
| `doc/` | the design review table and reports |
