# Ustena

Ustena draws matched SKY130 analog layout. A primitive (a device, a differential pair, a current mirror, a capacitor bank, a resistor string, a bank switch and a guard ring) places kit devices drawn by Magic's generators, wires them with klayout.db on named tracks, and writes three files side by side in `build/CELL/`: the GDS, a SPICE subcircuit written from the request alone, and the request record (JSON). The library will be proven on a fully differential elliptic anti-aliasing filter, signed off after extraction over corners and mismatch.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

```
make primitives      # makes .venv/ with the Python packages, then builds every cell into build/
make test            # pytest, then the OTA's and the filter's netlists and signoff run on every configuration
```

`make pictures` writes a PNG beside each GDS for review. `bash .ci/run` does the two commands from scratch, as CI does, and prints the time of each stage.

## Commands

The command is `.venv/bin/ustena`. Each drawing line below draws one cell into `build/CELL/` and prints that folder, where CELL follows from the parameters unless `--name` gives it. `ustena check --audit-only` runs the ring, dummy and pattern audit on a built cell. `ustena check` without it runs the audit and then DRC and LVS through `signoff` on the configuration that lists the cell, so the last line works from the project's root after `make primitives`.

```
ustena dev nfet_01v8 --w 2 --l 0.5 --nf 4
ustena pair nfet_01v8 --units 8 --pattern ABBA --dummies 1 --ring psub
ustena ring nwell --width 10 --height 6 --net vdd
ustena mirror pfet_01v8 --ratio 1:2:2 --centroid
ustena caparray cap_mim_m3_1 --bits 5 --dummies
ustena switch nfet_01v8_lvt --w 2 --l 0.35 --nf 2
ustena resarray res_xhigh_po --segments 12 --dummies
ustena check --audit-only build/pair_nfet_01v8_w2_l0p5_nf2_u8_abba_d1
ustena check build/mirror122_p
```

A test runs every line of this list as written: the drawing lines and the audit in a fresh folder, and the full check in the project's root.

| Command | Draws | Ports |
|---|---|---|
| `ustena dev` | one device, with the generator's own tap ring | d, g, s, b |
| `ustena pair` | units A and B in the pattern ABBA, ABAB (any even count, AB for two units) or ABBA/BAAB (two rows), dummies at each row end on the ring's net, one psub or nwell ring | da, db, ga, gb, s, and vss (psub) or vdd (nwell) |
| `ustena mirror` | a diode-connected reference R and up to eight outputs B, C, E, F, G, H, I and J of whole units in one row, grouped or (with `--centroid`) point-symmetric about the row's centre (from Python, `Mirror(..., rows=2)` splits a grouped row in two), dummies at each row end, one ring | ref (common gate and reference drain), db, dc, ..., s, and vss or vdd |
| `ustena caparray` | a binary-weighted bank of equal cap_mim_m3_1 units: bit k of 2^k units, a fixed part, bit 0 on the core's centre and every other unit paired with its point reflection, a ring of dummy units round the core, and dummy units in any core slots the bits and the fixed part leave spare | com (every unit's bottom plate), fix, b0, b1, ..., vss (the dummies), sh (a shield track between every two plate tracks and a shield bus between every two buses, with no device on it) |
| `ustena resarray` | equal res_xhigh_po or res_high_po segments (0.35 µm wide) side by side in one row, joined end to end on met1 as a serpentine from a to b, or with `--parallel` each from a to b, dummies at each end with both ends on vss, one psub ring | a, b, t1 to t(N−1) with `--taps` (every joint of a series string), vss |
| `ustena switch` | one NMOS (nfet_01v8 or nfet_01v8_lvt, L ≥ 0.35 µm) in an isolated p-well, that is a pwell_iso ring, with d, g and s led out past the ring on met2 (s to the left, d to the right, g upwards) | d, g, s, vcm (the p-well, `--body`), vdd (the n-well ring, `--well`) |
| `ustena ring` | a guard ring alone around a box, of kind psub, nwell or pwell_iso | its net, or for pwell_iso the body and well nets |
| `ustena check` | nothing: it audits a built cell and signs it off | |

The options of `dev`, `pair` and `mirror` have defaults that suit a matched unit, and `--help` shows them. The unit is W = 2 µm and L = 0.5 µm, well above the kit's least L so that threshold mismatch stays small, with two fingers so that the drain sits between two sources.

| Option | Default |
|---|---|
| `--w`, `--l`, `--nf` | 2, 0.5, 2 |
| `--units`, `--pattern` | 4, ABBA |
| `--ratio` | 1:1, the reference's units first; `--centroid` is off |
| `--dummies` | 1 at each row end; `--dummies` with no number also means 1, and `--dummies 0` means none |
| `--ring` | the device's own well: psub for NMOS, nwell for PMOS |
| `--w`, `--l`, `--nf` (switch) | 2, 0.35, 2 |
| `--body`, `--well` (switch) | vcm, vdd |
| `--bits`, `--fixed` (caparray) | 5, and the fixed units that fill the smallest core of odd rows and columns; fewer leave spare slots to dummy units, in point-symmetric pairs from the core's corners inwards |
| `--segments`, `--l` of `resarray` | 4, 2 µm of body; `--parallel` and `--taps` are off |

Every ring is a closed loop of tap 0.41 µm wide, with licon, li, mcon and met1 along its centre line, labelled with its net on the bottom side's met1. The kind sets what lies around it:

| Kind | Taps | Wells | Nets (default) |
|---|---|---|---|
| psub | one p-tap loop | none, the tap sits in the substrate | vss |
| nwell | one n-tap loop | one n-well over the loop and its hole | vdd |
| pwell_iso | a p-tap loop inside an n-tap loop | an n-well loop 1.43 µm wide under the n-tap, and deep n-well from the p-well to 0.4 µm inside the n-well's outer edge | vcm for the p-well (`--net`), vdd for the n-well (`--well`) |

Pairs and mirrors take psub or nwell, and a switch always takes pwell_iso. The switch's ring and the rule behind each of its sizes are given in *Bank switch*, section Isolated ring.

A mirror's ratio counts units, so `1:2:2` gives an output two units wide for each unit of the reference. With `--centroid` each branch's units are set in pairs either side of the centre, and a branch with an odd count takes the centre slot, so at most one branch may be odd: `1:2:2` is placed CBRBC, while `1:1` is refused and `2:2` (BRRB) is what a matched 1:1 mirror needs.

Bad input (an unknown device, a size that is not positive or is below the kit's least, a pattern that does not fit the units, a ratio that has fewer than two or more than nine branches or more than 48 units, a string of more than 64 segments or with more than 2 dummies at an end, taps on a parallel string, an unknown ring kind or one that does not fit the device, a switch that is a PMOS or has L below 0.35 µm, body and well nets that are equal or take a port's name) is refused with a message and exit code 2, and nothing is written.

## Python

The commands are thin layers over the classes, which take the same parameters and defaults:

```python
from ustena import Device, Pair, Mirror, CapArray, ResArray, Switch, GuardRing, Route
from ustena.audit import audit
from ustena.build import cell

folder = cell(Pair("nfet_01v8", units=8, pattern="ABBA"), "pair8_n", "build")
mirror = cell(Mirror("pfet_01v8", ratio="1:2:2", centroid=True), "mirror122_p", "build")
print([verdict.passed for verdict in audit(mirror)])
bank = cell(CapArray(bits=5, fixed=14), "caparray5", "build")
```

`cell` checks the request, draws it and writes `CELL.gds`, `CELL.spice` and `CELL.json` into the folder it returns. `Route` places named met2 and met3 tracks in a drawing and is what every primitive wires with. `audit` reads a cell folder back and returns the ring, dummy and pattern verdicts that `ustena check` prints.

## The audit

LVS cannot see a pair drawn AABB when ABBA was asked for, because both connect the same way, and extraction sees neither a missing ring segment nor a missing dummy. The audit reads the GDS alone, extracts its nets with klayout.db from the top cell's labels, and judges them against the request record:

| Audit | Passes when |
|---|---|
| ring | the tap is one closed loop with one hole, every device lies inside the hole, licon, li, mcon and met1 leave no stretch of the loop bare for more than one contact pitch (0.35 µm), and the tap is on the record's body net. For a pwell_iso ring the tap is two such loops, the p-tap loop inside the n-tap loop's hole, each held to the same contact rule, the p-tap on the body net and the n-tap on the well net, every device inside the p-tap loop's hole, the n-tap loop in n-well and no n-well over the p-tap loop or its hole, and deep n-well under the whole p-tap loop with its edge under the n-well all round |
| dummy | each row end holds exactly the requested number of dummies, each with gate, source and drain on the body net (a string's dummies with both ends on vss) |
| pattern | the units read from the GDS, row by row from the bottom, equal the record's pattern slot for slot (a pair's units told apart by gate net, a mirror's by drain net), every unit has the record's device, finger count, W and L, and where a common centroid is asked for (ABBA, ABBA/BAAB, or a mirror with `--centroid`) the centroids of the branches' gates lie within 5 nm of each other |
| pattern of a string | the segments read left to right, told apart by the nets at their two ends, equal the record's slots (DRRRRD for four with one dummy), every segment is a 0.35 µm res_xhigh_po of the record's L, and each goes on from where the one before it ends, a to t1 and so on to b (inner joints unlabelled without `--taps`), or in parallel runs from a to b |

A capacitor bank has no tap ring. Its units are told apart by the net of their top plate, and a dummy is a unit with both plates on vss. Its dummy audit needs such a dummy in every slot of the ring round the core, corners included, and in every core slot that the record's string marks D. Its pattern audit compares the grid read from the GDS with the record's string, which names every slot (D a dummy, F the fixed part, a digit a bit's unit), and holds that string to the bank's own rules: bit k has 2^k units, the core has odd rows and columns with bit 0 on its centre slot, and every other slot matches its point reflection. The capm centroid of each bit and of the fixed part must then lie within 5 nm of the bank's centre.

A lone device keeps the generator's own ring, which the audit does not judge, unless it is drawn with a ring of its well kind (`Device(..., ring="psub")`, as the OTA's replica is), which the ring audit judges as it does a pair's. The audits that have nothing to judge, of the generator's ring and of a ring alone's units, print N/A, as does the ring audit of a bank. A switch has no dummies, so its dummy audit prints N/A, and its pattern audit is that of a lone device: one unit with its gate on g, its source and drain on d and s, and the record's device, fingers, W and L. Note that LVS cannot see a missing deep n-well. The p-tap ring then ties the substrate itself to vcm, which a cell alone cannot tell from an isolated p-well, so only the ring audit finds it. `ustena check` prints a line for each audit and `AUDIT PASS` or `AUDIT FAIL`, then runs `signoff run CONFIG --only drc,lvs -v` and prints its output as it comes. It exits with 1 when the audit fails, else with signoff's own exit code, and with 2 when it cannot run (no record, an unreadable GDS, no configuration that lists the cell).

## Filter synthesis and tuning

The filter is synthesised before it is drawn. Three generators write committed files, and a test regenerates each on every run and requires it to equal the committed copy:

```
.venv/bin/python -m ustena.design            # blocks/filter_design.toml, the design table
.venv/bin/python -m ustena.reference         # doc/reference.rst, the comparison with the reference values
.venv/bin/python -m ustena.tune --study      # doc/tuning_study.rst, the search with the card's temperature coefficient
.venv/bin/python -m ustena.tune --corner ss_cold
```

`make design` runs the first three. `ustena.synth` computes H(s) and its figures, builds the cascade of a lossy integrator, a two-integrator loop and a summing stage, scales every amplifier's output to the same peak swing, predistorts ωp2 and Q for a single-pole amplifier, and rounds every resistor to whole res_xhigh_po_0p35 segments of one length (see *Filter synthesis*). The design table holds the topology, each resistor's segment count, the bank (12 fixed units and a 5-bit code of 2 µm cap_mim_m3_1 units, typical code 14, and the wiring that the extracted bank adds to every unit, read from `blocks/bank_rc.toml`), the segment and the time constant that the tuner aims at. The bank is sized in units with their wiring, C(n) = (12 + n)(Cu at the corner + wiring), and `ustena.design` refuses a bank whose card study needs a code outside 1.5 to 29.5 or whose simulated corners need one outside 3 to 28. The filter's schematic, layout and benches read it through `ustena.design.load`, which refuses a missing or garbled table with a message.

`ustena.tune` stands in for the chip's SAR tuner. At a corner of `signoff/filter.limits.toml` (`--corner`, with `--seed N` for a mismatch sample) or with a model header from elsewhere (`--header`), it simulates a replica of 64 of the filter's segments in series and one bank, each unit with the wiring capacitance beside it, in one ngspice run, does one comparison per bit from the top, and prints `code = N`. The replica's fixed part is half a unit short, so the search lands on the nearest code and not the floor. `--card-tc` multiplies the simulated resistance by what the card's body temperature coefficient adds at the corner's temperature, because ngspice gives the body none. The table holds the codes that `python -m ustena.tune --corner NAME` prints with and without `--card-tc`, `python -m ustena.tune --readme` rewrites it, and `tests/test_tune.py` holds the table to fresh runs.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_low_rc |
|---|---|---|---|---|---|---|
| code | 13 | 6 | 6 | 24 | 24 | 24 |
| code with `--card-tc` | 13 | 4 | 9 | 19 | 29 | 19 |

## The OTA

The filter's amplifier is a two-stage feed-forward OTA at transistor level (see *The OTA*, `doc/ota.rst`). Its device table `blocks/ota.toml` is the source; the schematic and everything after it follow from the table:

```
make ota-schematic   # xschem/ota.sch from blocks/ota.toml (python -m ustena.schematic)
make ota             # build/ota/ota.spice, the schematic netlisted by xschem in batch, then build/ota/ota.gds and its record (blocks/ota.py)
make ota-model       # blocks/ota_model.toml, the single-pole model for synthesis, from the loop bench at every corner
make ota-sizing      # doc/ota_sizing.rst, every device's operating point and the headroom at ss, 1.62 V, -40 °C
```

The layout is drawn from the primitives: `blocks/ota.py` places each pair, mirror, resistor string and MiM unit with its own ring in two columns about one wiring channel, and writes the block's record, which lists every placed primitive's record and position (see *The OTA*, section Layout). `ustena check build/ota` audits each placed cell where the record puts it and then runs DRC and LVS through signoff. `signoff/ota.toml` holds the layout to the xschem netlist, extracted with C only. Its two benches are commands in `benches/ota.py`: `op` prints the supply current, the output common-mode error, the least saturation margin (a row of the project's own, at least 50 mV) and the input noise, and `loop` probes the differential loop and both CMFB loops in the first-order section's lossy integrator and prints the loaded unity-gain frequency at codes 6, 14 and 24, the lowest, typical and highest codes of the table above. `ustena.loopgain` turns a Tian probe's two AC runs into loop gain, crossover and phase margin. `python -m ustena.design` predistorts the filter for the model's tt entry, so `make ota-model` is followed by `make design` when the OTA changes.

## The filter

The filter is drawn at transistor level from the OTA's symbol, the design table's resistor strings and six 5-bit banks with their switches (see *The filter*). Two tables are its source: the design table `blocks/filter_design.toml` (resistors, banks, amplifiers) and the device table `blocks/filter.toml` (bank switches, bit inverters, bias mirror):

```
make filter-schematic   # xschem/filter.sch, bank.sch and their symbols (python -m ustena.filter_schematic)
make filter             # build/filter/filter.spice by xschem in batch, then held to the design table
make filter-rc          # blocks/filter_rc.toml, the tuning's design RC from the schematic at tt; then make design
make bank               # build/bank/bank.spice from xschem/bank.sch, build/bank/bank.gds and its record (blocks/bank.py), and the R+C twin bank_rc
make bank-rc            # blocks/bank_rc.toml, the wiring per unit of the bank cell's C-only extraction at tt
make bank-sizing        # after blocks/bank_rc.toml changes: design, schematics, filter-rc, design, the code table, the fault patch
make bank-switches      # doc/bank_sizing.rst, the switch sizing study on the last sign-off run's extraction
make bank-wiring        # the bank's shared path resistances and plate couplings from the same extractions
make bank-crossing      # the phase bench once at ss, 85 C and low passives, outside the locked corners
```

`make filter` ends with `python -m ustena.filter_netlist`, which compares every resistor's segment count and ends, every bank's unit counts and every amplifier's nets in the netlist with the design table, and fails on any difference. `signoff/filter.toml` judges the schematic until the layout exists. Its two benches are commands in `benches/filter.py`: `op` prints the supply current and the output common-mode error with the inputs at vcm, and `ac` runs the tuning search on the replica, applies the code to b0 to b4 and sweeps from 100 kHz to 100 MHz in the same ngspice session. `ustena.response` turns the sweep into the droop, the attenuation at 27 and 32 MHz, the -3 dB frequency and the largest error against H(s), and the bench prints each bit's phase error. The loop and sndr benches, the filter's layout and area and the model row are not built yet and stand in `signoff/pending`.

The bank is a cell of its own, laid out and signed off beside the filter in `signoff/filter.toml` (see *The bank cell*, `doc/bank.rst`). `blocks/bank.py` places the CapArray right of one wiring channel and the ten switches in a column left of it, over one deep n-well, with the CapArray's shields on vcm and a and x labelled at the middle of their columns. The switch sizing study `benches/bank_sizing.py` (*Bank switch sizing*) sizes each tie on its plate's extracted coupling and chooses the series switches' width at the least total excess phase, 2 µm a unit. `ustena check build/bank` audits the CapArray and every switch where the record puts them, then runs DRC and LVS. Its benches in `benches/bank.py` read the extractions: `dnl` gives the capacitance from a to x at every code with the switches driven (row bank_dnl, ±0.5 LSB, the locked caparray_dnl limit), and `phase` tunes the replica at the corner, gives each bit's phase error at ωp2 and their sum over the bits that are on (row bank_phase, within ±10 mrad), the whole bank's angle at the tuned code (row bank_angle, within ±5 mrad), and the capacitance on x, all read on the R+C twin `bank_rc`. Both phase rows are missed at the slow corners and stand in `signoff/pending` (*The bank cell*, section Attempts).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`. |
| Magic 8.3 | device generators (`sky130::*_draw`), in batch |
| KLayout (klayout.db) | placement, wiring, rings, reading GDS back |
| netgen | LVS, through `signoff` |
| xschem 3.4 | schematics of blocks, netlisted in batch (`make ota`) |
| ngspice 45 | benches (`benches/`), through `signoff` |
| Python 3.11 | klayout, numpy, scipy, sympy, jinja2, pytest |

The kit is sky130A under `$PDK_ROOT`.

## Sign-off

`signoff/primitives.toml` lists the cells that `make primitives` builds and includes the locked specification `signoff/primitives.limits.toml`, and `signoff/ota.toml` lists the OTA's layout, with its benches run on the extraction at every corner and the fault ota_outputs_shorted, a met1 strap between the outputs that LVS must catch. The locked files are copies, compared with the lock by `signoff run` itself. Everything that is not met or not built yet stands in `signoff/pending`, which CI prints.

Two benches judge the primitives at every corner: `benches/mirror.sp` gives the ratio error of the extracted 1:2:2 mirror (row mirror_ratio), and `benches/caparray.py` gives the worst step of the extracted 5-bit bank over its 32 codes (row caparray_dnl, see `doc/caparray.rst`). A third, `benches/match.py`, reads the C-only extraction of `pair8_n`, `pair16_n` and `mirror144_n` once, since no corner changes it, and compares each net with its twin under the swap of A and B: the totals and every coupling, each as a percentage of the two nets' mean total (rows net_match_pair8, net_match_pair16 and net_match_mirror144, at most 2 % in magnitude). The pair and the mirror lay out their tracks for it, with rails inside the band above the row, every unit's stubs across the whole band and a rail wall between units (see `doc/pair.rst`). The stretch row pair_offset has no bench yet. `signoff` prints it as not measured, and because a stretch row gates nothing and a pending row under which nothing fails is refused, it has no row in `signoff/pending`.

The faults in `signoff/primitives.toml` plant what LVS cannot see, each as a patch to a copy under `tests/faults/`, and `ustena check --audit-only` must catch each: a deleted ring segment and a removed pair dummy, a 5-bit bank with bit 4 gathered into one corner, a bank with a dummy missing from its top row, and an isolated p-well without its deep n-well.
