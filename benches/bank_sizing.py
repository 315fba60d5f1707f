"""The bank's switch sizing study: each tie sized on its plate's extracted coupling, the series switches at the least
total excess phase. Prints reStructuredText; doc/bank_sizing.rst is its output on the bank's C-only extraction."""

import math
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustena import bank_wiring, cards, design, kit, tune  # noqa: E402
from ustena.bench import BenchError, value  # noqa: E402
from ustena.spice import SimulationError, batch, keyword  # noqa: E402

PROGRAM = "python benches/bank_sizing.py"
NETLIST = ROOT / "build" / "signoff" / "filter" / "netlists" / "bank.spice"
DEVICES = ROOT / "blocks" / "filter.toml"
CELL = "bank"
VCM = 0.9
SLOW = ("ss_cold", "ss_hot")
CORNERS = ("ss_cold", "ss_hot", "tt")
TIE_LIMIT = 1e-3
CANDIDATES_UM = (2, 4, 6, 8, 12, 16, 24, 32)
MOS_MODEL = "sky130_fd_pr__nfet_01v8_lvt"

# Magic draws every diffusion strip between and beside the fingers 0.29 um long, and the extraction gives each
# finger half of a shared strip (ad = 0.29 um2 and pd = 2.29 um on a 2 um finger)
STRIP_UM = 0.29

# the extracted OTA's loaded unity-gain frequency in Hz at the lowest and highest tuned codes, read from
# `signoff sim signoff/ota.toml loop --corner C` on the current OTA layout
OTA_UGF_HZ = {
    "ss_cold": {6: 575.94e6, 24: 791.16e6},
    "ss_hot": {6: 459.23e6, 24: 628.61e6},
    "tt": {6: 570e6, 24: 765e6},
}
OTA_SOURCE = "``signoff sim signoff/ota.toml loop --corner C`` on the current OTA layout"


class SizingError(RuntimeError):
    pass


# the extracted netlist

def coupling(table, first, second):
    return table.get(tuple(sorted((first, second))), 0.0)


def to_ground(table, net, besides):
    """net's capacitance to every other net but those in besides."""
    total = 0.0
    for (first, second), farad in table.items():
        if net in (first, second):
            other = second if first == net else first
            if other != net and other not in besides:
                total += farad
    return total


def plates(bits):
    return [f"t{bit}" for bit in range(bits)]


def switch_widths(text, bits, cell=CELL):
    """{'series': {bit: um}, 'tie': {bit: um}, 'tie_fingers': {um}}: the drawn switches' total width by gate net
    (b<k> or bn<k>) and the tie's finger widths."""
    widths = {"series": {}, "tie": {}}
    fingers = set()
    for card in bank_wiring.body(text, cell)[1]:
        if keyword(card)[:1] != "x":
            continue
        nodes, model = bank_wiring.instance(card)
        if model != MOS_MODEL:
            continue
        found = re.fullmatch(r"(bn?)(\d+)", bank_wiring.net(nodes[1])) if len(nodes) == 4 else None
        size = re.search(r"(?i)(?:^|\s)w=(\S+)", card)
        if not found or not size:
            raise SizingError(f"can't read the switch {card.strip()!r}")
        kind = "tie" if found[1] == "bn" else "series"
        width = bank_wiring.number(size[1], card)
        widths[kind][int(found[2])] = widths[kind].get(int(found[2]), 0.0) + width
        if kind == "tie":
            fingers.add(round(width, 6))
    for kind in ("series", "tie"):
        missing = [str(bit) for bit in range(bits) if bit not in widths[kind]]
        if missing:
            raise SizingError(f"the extraction has no {kind} switch for bit {', '.join(missing)}")
    widths["tie_fingers"] = fingers
    return widths


def read_netlist(path, bits, cell=CELL):
    """(couplings, drawn switches) of the C-only extraction at path."""
    text = bank_wiring.read(path)
    table = bank_wiring.couplings(text, cell)
    if "a" not in {net for pair in table for net in pair}:
        raise SizingError("the extraction has no capacitor on a")
    bank_wiring.plate_couplings(table, bits)
    return table, switch_widths(text, bits, cell)


# the kit device alone

@dataclass(frozen=True)
class Device:
    """One corner's figures of a switch with fingers of finger_um; capacitances in F per um of width, each side
    holding half a strip a finger, and strip the junction of one whole strip per um of finger width."""

    finger_um: float
    ron_w: float
    on_drain: float
    on_source: float
    off_drain: float
    off_source: float
    strip: float

    def ohm(self, fingers):
        return self.ron_w / (fingers * self.finger_um)

    def sides(self, fingers, on):
        """(drain side, source side) in farads of a switch of fingers; the source takes the outer strips."""
        if fingers < 1:
            raise SizingError(f"a switch needs a finger, not {fingers}")
        width = fingers * self.finger_um
        drain, source = (self.on_drain, self.on_source) if on else (self.off_drain, self.off_source)
        strips = fingers + 1
        half = self.strip * self.finger_um / 2
        extra_source = 2 * ((strips + 1) // 2) - fingers
        extra_drain = 2 * (strips // 2) - fingers
        return drain * width + extra_drain * half, source * width + extra_source * half


def instance(name, drain, gate, source, model, length, finger, strip=False):
    area, perimeter = (STRIP_UM * finger, 2 * (finger + STRIP_UM)) if strip else (STRIP_UM * finger / 2, finger + STRIP_UM)
    return (f"X{name} {drain} {gate} {source} body {model} w={finger:g} l={length:g} nf=1 "
            f"ad={area:.6g} as={STRIP_UM * finger / 2:.6g} pd={perimeter:.6g} ps={finger + STRIP_UM:.6g}")


def device_deck(header, vdd, geometries, hertz):
    """One AC point at hertz for every geometry {name: (model, l, finger)}: on with both sides driven, on with
    the drain driven, off with either side driven, and off with a whole strip on the drain."""
    lines = ["* bank switches alone, body and both sides at vcm", *header,
             f"Vbody body 0 {VCM:g}", f"Von on 0 {vdd:g}", "Voff off 0 0"]
    prints = []
    for name, (model, length, finger) in geometries.items():
        cases = {"both": ("on", True, True, False), "ron": ("on", True, False, False),
                 "offd": ("off", True, False, False), "offs": ("off", False, True, False),
                 "strip": ("off", True, False, True)}
        for case, (gate, drive_drain, drive_source, strip) in cases.items():
            stem = f"{name}_{case}"
            lines += [f"V{stem}_d {stem}_d 0 dc {VCM:g}" + (" ac 1" if drive_drain else ""),
                      f"V{stem}_s {stem}_s 0 dc {VCM:g}" + (" ac 1" if drive_source else ""),
                      instance(stem, f"{stem}_d", gate, f"{stem}_s", model, length, finger, strip)]
        omega = f"(2 * pi * {hertz:.9g})"
        figures = {"ron_w": f"{finger:g} / -real(i(v{name}_ron_d))",
                   "on_drain": f"-imag(i(v{name}_both_d)) / {omega} / {finger:g}",
                   "on_source": f"-imag(i(v{name}_both_s)) / {omega} / {finger:g}",
                   "off_drain": f"-imag(i(v{name}_offd_d)) / {omega} / {finger:g}",
                   "off_source": f"-imag(i(v{name}_offs_s)) / {omega} / {finger:g}",
                   "strip": f"2 * (imag(i(v{name}_offd_d)) - imag(i(v{name}_strip_d))) / {omega} / {finger:g}"}
        for figure, expression in figures.items():
            prints += [f"let {name}_{figure} = {expression}", f"print {name}_{figure}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {hertz:.9g} {hertz:.9g}", *prints, ".endc", ".end", ""]
    return "\n".join(lines)


def device_figures(output, geometries):
    found = {}
    for name, (_, _, finger) in geometries.items():
        figures = {key: value(output, f"{name}_{key}")
                   for key in ("ron_w", "on_drain", "on_source", "off_drain", "off_source", "strip")}
        bad = [key for key, number in figures.items() if not number > 0]
        if bad:
            raise SizingError(f"the {name} device reads {', '.join(bad)} not positive")
        found[name] = Device(finger, **figures)
    return found


def corner_table(limits=design.LIMITS):
    """{name: (cards.Passives, vdd)} of the filter's locked corners."""
    passives = design.corners(limits)
    table = tomllib.loads(Path(limits).read_text())
    supply = {entry["name"]: float(entry["vdd"]) for entry in table["corner"]}
    return {name: (passives[name], supply[name]) for name in passives}


def shapes(devices, drawn_tie_fingers=()):
    """{role: (model, l, finger um)} of the series switch, the tie as the device table gives it and each finger width
    of the drawn ties."""
    series, tie = devices["switch"], devices["tie"]
    # the tie table gives finger_w, or in its older form w over nf
    tie_finger = tie["finger_w"] if "finger_w" in tie else tie["w"] / tie["nf"]
    roles = {"series switch": (f"sky130_fd_pr__{series['model']}", float(series["l"]), float(series["finger_w"])),
             "tie": (f"sky130_fd_pr__{tie['model']}", float(tie["l"]), float(tie_finger))}
    for finger in sorted(drawn_tie_fingers):
        name = "drawn tie" if len(drawn_tie_fingers) == 1 else f"drawn tie of {finger:g} µm fingers"
        roles[name] = (roles["tie"][0], roles["tie"][1], float(finger))
    return roles


def header(passives):
    """The tuner's model lines at the corner, with the transistors' models, which the replica has no use for."""
    models = kit.pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not models.is_file():
        raise SizingError(f"the kit has no {models}")
    return [*tune.header(passives), f'.include "{models}"']


def measure(folder, names, roles, omega, corners=None):
    """{corner: {(model, l, finger): Device}} from one ngspice run a corner, each shape of roles simulated once."""
    corners = corners or corner_table()
    geometries = {f"g{index}": shape for index, shape in enumerate(dict.fromkeys(roles.values()))}
    found = {}
    for name in names:
        passives, vdd = corners[name]
        text = device_deck(header(passives), vdd, geometries, omega / (2 * math.pi))
        figures = device_figures(batch(text, Path(folder) / name, "devices.sp"), geometries)
        found[name] = {geometries[key]: device for key, device in figures.items()}
    return found


# the arithmetic

def floor(device, omega):
    """w Ron Ct of a bit whose plate carries only its on switch's own drain side: the same at every width."""
    return omega * device.ron_w * device.on_drain


def tie_fingers(farad, device, omega, limit=TIE_LIMIT, most=1000):
    """The least whole number of fingers whose w C Ron stays under limit."""
    if not farad >= 0:
        raise SizingError(f"a coupling must not be negative, not {farad}")
    for fingers in range(1, most + 1):
        if omega * farad * device.ohm(fingers) < limit:
            return fingers
    raise SizingError(f"no tie of up to {most} fingers holds {farad * 1e15:.2f} fF under {limit * 1e3:g} mrad")


def bank_angle(omega, fixed, branches):
    """Re(Y) / Im(Y) of the fixed farads beside branches [(ohms, farads, farads at the plate)] from a to x, x held."""
    total = 1j * omega * fixed
    for ohm, farad, shunt in branches:
        total += 1j * omega * farad / (1 + 1j * omega * ohm * (farad + shunt))
    if not total.imag > 0:
        raise SizingError(f"the bank is not capacitive: Y = {total.real:.4g} + j {total.imag:.4g} S")
    return total.real / total.imag


def series_fingers(unit_um, finger_um, bit):
    fingers = unit_um * 2 ** bit / finger_um
    if abs(fingers - round(fingers)) > 1e-9 or round(fingers) < 1:
        raise SizingError(f"{unit_um:g} um a unit is not a whole number of {finger_um:g} um fingers")
    return round(fingers)


@dataclass(frozen=True)
class Case:
    corner: str
    code: int
    x_farad: float
    beta: float
    angle: float
    excess: float

    @property
    def total(self):
        return self.angle + self.excess

    @property
    def net(self):
        """The integrator's own lag: a series resistance in the bank leads its phase, the OTA lags it."""
        return self.excess - self.angle


@dataclass(frozen=True)
class Bank:
    """What the study holds fixed: the extraction, the drawn switches, the ties chosen and the bank's units."""

    wiring: dict
    drawn: dict
    ties: dict
    fixed_units: int
    bits: int


def case(bank, unit_um, code, corner, devices, unit_farad, omega, ugf_hz):
    """The bank at code with series switches of unit_um a unit, at one corner."""
    series, tie = devices["switch"], devices["tie"]
    names = plates(bank.bits)
    on = [bit for bit in range(bank.bits) if code >> bit & 1]
    on_plates = [names[bit] for bit in on]

    branches, x_farad = [], to_ground(bank.wiring, "x", ["a", *on_plates])
    for bit in range(bank.bits):
        fingers = series_fingers(unit_um, series.finger_um, bit)
        # the gate's coupling to x and to the plate grows with the switch's fingers
        scale = fingers * series.finger_um / bank.drawn["series"][bit] - 1
        gate = f"b{bit}"
        x_farad += scale * coupling(bank.wiring, gate, "x")
        # the series switch's drain is on x and its source, with the outer strips, on the plate
        if bit not in on:
            x_farad += series.sides(fingers, on=False)[0]
            continue
        drain, plate = series.sides(fingers, on=True)
        shunt = (plate + tie.sides(bank.ties[bit], on=False)[0]
                 + to_ground(bank.wiring, names[bit], ["a", "x", *on_plates])
                 + scale * coupling(bank.wiring, gate, names[bit]))
        branches.append((series.ohm(fingers), 2 ** bit * unit_farad, shunt))
        x_farad += drain + shunt

    bank_farad = (bank.fixed_units + code) * unit_farad
    beta = bank_farad / (bank_farad + x_farad)
    angle = bank_angle(omega, bank.fixed_units * unit_farad, branches)
    return Case(corner, code, x_farad, beta, angle, omega / (beta * 2 * math.pi * ugf_hz))


def worst(cases, figure=lambda entry: entry.total):
    return max(cases, key=figure)


def choose(table, figure=lambda entry: entry.total):
    """The width of {width: [Case]} whose worst figure is least, the narrower of two equal ones."""
    if not table:
        raise SizingError("no candidate width")
    return min(sorted(table), key=lambda width: max(figure(entry) for entry in table[width]))


def spread(cases, low, high):
    """{corner: total at the highest code - total at the lowest} of one width's cases."""
    totals = {(entry.corner, entry.code): entry.total for entry in cases}
    return {corner: totals[corner, high] - totals[corner, low] for corner, _ in totals if (corner, low) in totals}


def tuned_codes(readme=tune.README):
    """(lowest, highest) of the README's code table, which `python -m ustena.tune --readme` writes."""
    try:
        text = Path(readme).read_text()
    except OSError as error:
        raise SizingError(f"can't read {readme}: {error.strerror}") from None
    tables = tune.CODE_TABLE.findall(text)
    if len(tables) != 1:
        raise SizingError(f"{readme} holds {len(tables)} code tables, not one")
    row = next(line for line in tables[0].splitlines() if line.startswith("| code |"))
    words = [word.strip() for word in row.strip().strip("|").split("|")[1:]]
    if not words or not all(re.fullmatch(r"\d+", word) for word in words):
        raise SizingError(f"can't read the code row {row!r}")
    codes = [int(word) for word in words]
    return min(codes), max(codes)


def study(netlist, devices, passives, table, codes, omega, ugf=OTA_UGF_HZ, candidates=CANDIDATES_UM):
    """(plate couplings {bit: bank_wiring.Plate}, tie fingers, the tie device they were sized on, {width: [Case]})
    from the extraction (couplings, drawn switches), {corner: {'switch': Device, 'tie': Device}} and
    {corner: cards.Passives}."""
    wiring, drawn = netlist
    bits, fixed = table["bits"], table["fixed_units"]
    missing = [f"{corner} at code {code}" for corner in SLOW for code in codes if code not in ugf.get(corner, {})]
    if missing:
        raise SizingError(f"no loaded unity-gain frequency of the OTA at {', '.join(missing)}")

    coupled = bank_wiring.plate_couplings(wiring, bits)
    slowest = max((devices[corner]["tie"] for corner in SLOW), key=lambda device: device.ron_w)
    ties = {bit: tie_fingers(plate.total, slowest, omega) for bit, plate in coupled.items()}
    bank = Bank(wiring, drawn, ties, fixed, bits)

    sized = {}
    for width in candidates:
        sized[width] = []
        for corner in SLOW:
            unit = cards.mim_farad(table["unit_w_um"], table["unit_l_um"], passives[corner]) + table["wiring_f"]
            for code in codes:
                sized[width].append(case(bank, width, code, corner, devices[corner], unit, omega, ugf[corner][code]))
    return coupled, ties, slowest, sized


# the report

def rows(header, body):
    lines = ["   :header-rows: 1", "", f"   * - {header[0]}", *(f"     - {cell}" for cell in header[1:])]
    for row in body:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines


def device_rows(measured, roles, omega):
    body = []
    for corner in CORNERS:
        for shape, device in measured[corner].items():
            used = ", ".join(role for role, entry in roles.items() if entry == shape)
            body.append([corner, used, f"{device.finger_um:g}", f"{device.ron_w / 1e3:.2f}",
                         f"{device.on_drain * 1e15:.3f}", f"{device.on_source * 1e15:.3f}",
                         f"{device.off_drain * 1e15:.3f}", f"{device.off_source * 1e15:.3f}",
                         f"{device.strip * 1e15:.3f}", f"{floor(device, omega) * 1e3:.2f}"])
    return body


def choice(sized, finger, codes):
    """The sentences that give the chosen width, its spread over the codes and what the net lag would choose."""
    low, high = codes
    chosen = choose(sized)
    found = worst(sized[chosen])
    bit0 = series_fingers(chosen, finger, 0)
    lines = [f"The least worst total is {found.total * 1e3:.2f} mrad at {chosen:g} µm a unit ({found.corner}, code "
             f"{found.code}), so the series switch takes unit_w = {chosen:g} ({bit0} finger{'s' if bit0 > 1 else ''} "
             f"of {finger:g} µm for bit 0). "
             f"From code {low} to code {high} its total moves by "
             + " and ".join(f"{gap * 1e3:+.2f} mrad at {corner}" for corner, gap in spread(sized[chosen], low, high).items())
             + "."]
    if chosen in (min(sized), max(sized)):
        end = "narrowest" if chosen == min(sized) else "widest"
        lines.append(f"This is the {end} candidate, so the least may lie beyond it.")
    magnitude = lambda entry: abs(entry.net)  # noqa: E731
    netted = choose(sized, magnitude)
    lines.append(f"The least worst net lag, {worst(sized[netted], magnitude).net * 1e3:.2f} mrad, is at {netted:g} µm "
                 "a unit" + (", the same width." if netted == chosen else "."))
    return [" ".join(lines)]


def report(netlist_path, netlist, measured, roles, table, codes, omega):
    passives = {name: entry[0] for name, entry in corner_table().items()}
    devices = {corner: {"switch": found[roles["series switch"]], "tie": found[roles["tie"]]}
               for corner, found in measured.items()}
    coupled, ties, slowest, sized = study(netlist, devices, passives, table, codes, omega)
    drawn = netlist[1]
    finger = roles["series switch"][2]
    length = roles["series switch"][1]
    low, high = codes

    lines = ["Bank switch sizing",
             "==================",
             "",
             f"Written by ``{PROGRAM}`` from ``{netlist_path}``, the kit's models at {', '.join(CORNERS)} of "
             "``signoff/filter.limits.toml``, ``blocks/filter.toml``, ``blocks/filter_design.toml`` and the README's "
             "code table. Do not edit it.",
             "",
             "Bit k of the bank has a series switch from its top plates to ``x`` and a tie switch from the plates to "
             "``vcm``, both nfet_01v8_lvt in a p-well at vcm. "
             "The ties are sized first, each on its own plate's extracted coupling. "
             "The series switch width is then chosen at the least total excess phase over the two slow corners and the "
             "lowest and highest tuned codes.",
             "",
             "Device figures",
             "--------------",
             "",
             f"The kit device alone is read at one AC point at ωp2 ({omega / 1e6:.2f} Mrad/s), L = {length:g} µm, with body, "
             "source and drain at vcm and the gate and body at AC ground. "
             "Ron is the real part of the drain's admittance with the gate at the corner's supply and the source held. "
             "The on capacitance is read with both sides driven together, and the off capacitance (gate at 0) with one "
             "side driven and the other held. "
             "Each per-µm figure holds half a diffusion strip a finger on each side. "
             "A switch's outer strips sit on its source. The series switch's source is on its plate and its drain on "
             "``x``, so with an even number of fingers the plate carries one more whole strip, and so does a tie's "
             "``vcm`` side; the strip column gives that strip's junction per µm of finger. "
             "The floor is ωp2 × Ron·W × the on drain side, the error of a bit whose plate holds nothing but its "
             "switch.",
             "",
             ".. list-table:: The switch device at each corner",
             *rows(["Corner", "Used as", "Finger (µm)", "Ron·W (kΩ·µm)", "On, drain (fF/µm)", "On, source (fF/µm)",
                    "Off, drain (fF/µm)", "Off, source (fF/µm)", "Strip (fF/µm)", "Floor (mrad)"],
                   device_rows(measured, roles, omega)),
             "",
             "Ties",
             "----",
             "",
             f"Bit k's tie takes the least whole number of {slowest.finger_um:g} µm fingers for which ωp2 × C × Ron "
             f"stays under {TIE_LIMIT * 1e3:g} mrad. "
             "C is the plate's extracted coupling to ``x`` and to the other plates, and Ron is taken at the slower of "
             f"ss_cold and ss_hot ({slowest.ron_w / 1e3:.2f} kΩ·µm). "
             "A wider tie only adds junction to the plate, which the last column gives with the tie off.",
             "",
             ".. list-table:: Tie switches",
             *rows(["Bit", "To x (fF)", "To other plates (fF)", "C (fF)", "Drawn (µm)", "Fingers", "Width (µm)",
                    "Ron (kΩ)", "ωp2 C Ron (mrad)", "Off, plate side (fF)"],
                   [[bit, f"{plate.to_x * 1e15:.2f}", f"{sum(plate.to_plates.values()) * 1e15:.2f}",
                     f"{plate.total * 1e15:.2f}", f"{drawn['tie'][bit]:g}", ties[bit],
                     f"{ties[bit] * slowest.finger_um:g}", f"{slowest.ohm(ties[bit]) / 1e3:.3f}",
                     f"{omega * plate.total * slowest.ohm(ties[bit]) * 1e3:.3f}",
                     f"{slowest.sides(ties[bit], on=False)[0] * 1e15:.2f}"]
                    for bit, plate in coupled.items()]),
             "",
             "Series switches",
             "---------------",
             "",
             f"Bit k's series switch is 2^k units wide in {finger:g} µm fingers (drawn: "
             f"{', '.join(f'{width:g}' for _, width in sorted(drawn['series'].items()))} µm for bits 0 to "
             f"{table['bits'] - 1}). "
             f"Each case takes one slow corner at code {low} or {high}, the lowest and highest codes of the README's "
             "table, with that corner's device figures and the ties above.",
             "",
             "* The bank angle is Re(Y)/Im(Y) from ``a`` to ``x`` with ``x`` held. "
             f"The fixed part is {table['fixed_units']} units, and each bit that is on is its 2^k units in series with "
             "its switch's Ron. "
             "From the plate hang the switch's on drain side, the tie's off drain side and the plate's extracted "
             "capacitance to every net but ``a``, ``x`` and the other plates that are on. "
             "A unit is the card's MiM at the corner plus the wiring per unit of ``blocks/bank_rc.toml``.",
             "* β = C_bank / (C_bank + C_x), with C_bank the bank's units at the code. "
             "C_x is ``x``'s extracted capacitance to every net but ``a`` and the plates that are on, plus every series "
             "switch's ``x`` side (on or off), plus everything that hangs from the plate of each bit that is on. "
             "The gates' extracted couplings to ``x`` and to their own plates are scaled with the candidate's fingers.",
             "* The OTA's excess phase is ωp2 / (β ωt), with ωt from the extracted OTA's loaded unity-gain frequency "
             "below.",
             "* The total is the bank angle plus the OTA's excess phase.",
             "* The net lag is the OTA's excess phase less the bank angle. "
             "A resistance in series with the bank puts a zero in the integrator and leads its phase, while the OTA "
             "lags it, so in the integrator the two terms of the total partly cancel.",
             "",
             f".. list-table:: The extracted OTA's loaded unity-gain frequency (MHz), from {OTA_SOURCE}",
             *rows(["Corner", *(f"Code {code}" for code in codes)],
                   [[corner, *(f"{OTA_UGF_HZ[corner][code] / 1e6:.2f}" if code in OTA_UGF_HZ[corner] else "not read"
                               for code in codes)] for corner in OTA_UGF_HZ]),
             "",
             ".. list-table:: Every candidate at both slow corners and both codes",
             *rows(["Unit width (µm)", "Corner", "Code", "C_x (fF)", "β", "Bank angle (mrad)", "OTA excess (mrad)",
                    "Total (mrad)", "Net lag (mrad)"],
                   [[f"{width:g}", entry.corner, entry.code, f"{entry.x_farad * 1e15:.1f}", f"{entry.beta:.3f}",
                     f"{entry.angle * 1e3:.2f}", f"{entry.excess * 1e3:.2f}", f"{entry.total * 1e3:.2f}",
                     f"{entry.net * 1e3:.2f}"]
                    for width, cases in sized.items() for entry in cases]),
             "",
             ".. list-table:: The worst total of each candidate",
             *rows(["Unit width (µm)", "Worst total (mrad)", "At"],
                   [[f"{width:g}", f"{worst(cases).total * 1e3:.2f}", f"{worst(cases).corner}, code {worst(cases).code}"]
                    for width, cases in sized.items()]),
             "",
             *choice(sized, finger, codes),
             "",
             "Left out",
             "--------",
             "",
             "The OTA's own input capacitance and the input resistor are not in β, so β reads high and the OTA's excess "
             "phase low by their share. "
             "The extraction has C only, so the wiring's resistance to the plates and along ``a`` and ``x`` is not in "
             "the bank angle. "
             "An off bit's current through its plate's couplings and its tie, which the ties hold under 1 mrad, is not "
             "in the bank angle either. "
             "The extracted wiring beside the switches stays as drawn, except the gates' couplings."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or any(word.startswith("-") for word in argv):
        raise SystemExit(f"usage: {PROGRAM} [NETLIST]")
    netlist_path = argv[0] if argv else str(NETLIST.relative_to(ROOT))
    path = Path(netlist_path)
    path = path if path.is_absolute() else ROOT / path
    try:
        table = design.load()
        netlist = read_netlist(path, table.bank["bits"])
        roles = shapes(tomllib.loads(DEVICES.read_text()), netlist[1]["tie_fingers"])
        codes = tuned_codes()
        omega = table.response["wp2_rad_s"]
        with tempfile.TemporaryDirectory(prefix="bank_sizing_") as folder:
            measured = measure(folder, CORNERS, roles, omega)
        text = report(netlist_path, netlist, measured, roles, table.bank, codes, omega)
    except (SizingError, bank_wiring.WiringError, BenchError, SimulationError, tune.TuneError, design.DesignError,
            OSError, KeyError) as error:
        raise SystemExit(f"bank sizing: {error}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
