# Ustena

Ustena draws matched SKY130 analog layout. A primitive (a device, a differential pair, a guard ring, and later a mirror, a capacitor bank and a resistor string) places kit devices drawn by Magic's generators, wires them with klayout.db on named tracks, and writes three files side by side in `build/CELL/`: the GDS, a SPICE subcircuit written from the request alone, and the request record (JSON). The library will be proven on a fully differential elliptic anti-aliasing filter, signed off after extraction over corners and mismatch.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

```
make primitives      # makes .venv/ with the Python packages, then builds every cell into build/
make test            # pytest, then signoff run on every configuration
```

`make pictures` writes a PNG beside each GDS for review. `bash .ci/run` does the two commands from scratch, as CI does, and prints the time of each stage.

## Commands

The command is `.venv/bin/ustena`. Each line below but the last draws one cell into `build/CELL/` and prints that folder, where CELL follows from the parameters unless `--name` gives it. The last, once it is built, runs the audit and then DRC and LVS through `signoff` on the pair that the second line draws.

```
ustena dev nfet_01v8 --w 2 --l 0.5 --nf 4
ustena pair nfet_01v8 --units 8 --pattern ABBA --dummies 1 --ring psub
ustena ring nwell --width 10 --height 6 --net vdd
ustena mirror pfet_01v8 --ratio 1:2:2 --centroid
ustena caparray cap_mim_m3_1 --bits 5 --dummies
ustena resarray res_xhigh_po --segments 12 --dummies
ustena check build/pair_nfet_01v8_w2_l0p5_nf2_u8_abba_d1
```

`ustena mirror`, `ustena caparray`, `ustena resarray` and `ustena check` are not built yet, and each stands in `signoff/pending` as `ustena:cli:NAME` until it is. A test runs every line of this list whose command exists, as written, and requires a pending row for every other one.

| Command | Draws | Ports |
|---|---|---|
| `ustena dev` | one device, with the generator's own tap ring | d, g, s, b |
| `ustena pair` | units A and B in the pattern ABBA, ABAB or ABBA/BAAB (two rows), dummies at each row end on the ring's net, one psub or nwell ring | da, db, ga, gb, s, and vss (psub) or vdd (nwell) |
| `ustena ring` | a guard ring alone around a box | its net |

The options of `dev` and `pair` have defaults that suit a matched unit, and `--help` shows them. The unit is W = 2 µm and L = 0.5 µm, well above the kit's least L so that threshold mismatch stays small, with two fingers so that the drain sits between two sources.

| Option | Default |
|---|---|
| `--w`, `--l`, `--nf` | 2, 0.5, 2 |
| `--units`, `--pattern` | 4, ABBA |
| `--dummies` | 1 at each row end; `--dummies` with no number also means 1, and `--dummies 0` means none |
| `--ring` | the device's own well: psub for NMOS, nwell for PMOS |

Bad input (an unknown device, a size that is not positive or is below the kit's least, a pattern that does not fit the units, an unknown ring kind or one that does not fit the device) is refused with a message and exit code 2, and nothing is written.

## Python

The commands are thin layers over the classes, which take the same parameters and defaults:

```python
from ustena import Device, Pair, GuardRing, Route
from ustena.build import cell

folder = cell(Pair("nfet_01v8", units=8, pattern="ABBA"), "pair8_n", "build")
```

`cell` checks the request, draws it and writes `CELL.gds`, `CELL.spice` and `CELL.json` into the folder it returns. `Route` places named met2 and met3 tracks in a drawing and is what every primitive wires with. `Mirror`, `CapArray` and `ResArray` join the import line as they are built.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`. |
| Magic 8.3 | device generators (`sky130::*_draw`), in batch |
| KLayout (klayout.db) | placement, wiring, rings, reading GDS back |
| netgen | LVS, through `signoff` |
| xschem 3.4 | schematics of blocks (later) |
| ngspice 45 | benches (later) |
| Python 3.11 | klayout, numpy, scipy, sympy, jinja2, pytest |

The kit is sky130A under `$PDK_ROOT`.

## Sign-off

`signoff/primitives.toml` lists the cells that `make primitives` builds and includes the locked specification `signoff/primitives.limits.toml`. The locked files are copies, compared with the lock by `signoff run` itself. Everything that is not met or not built yet stands in `signoff/pending`, which CI prints.
