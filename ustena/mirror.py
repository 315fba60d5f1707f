"""A current mirror: a diode-connected reference R and outputs B, C, E, F of whole units on one common gate."""

from dataclasses import dataclass

from . import kit
from .device import UNIT_L, UNIT_NF, UNIT_W, Device
from .guardring import well_kind
from .pair import RAIL, SOURCE, body_net, check_units, draw_rows
from .record import mirror_counts, mirror_drain_keys, mirror_letters

MAX_UNITS = 48
GATE = "ref"


def place(counts, centroid):
    """The slot string of one row: branches in order, or point-symmetric about the row's centre.

    For a common centroid each branch's units are set in pairs at equal distances either side
    of the centre, working outwards and giving the next pair to the branch with the most left.
    A branch with an odd count takes the centre slot, so one such branch at most fits."""
    letters = mirror_letters(len(counts))
    if not centroid:
        return "".join(letter * count for letter, count in zip(letters, counts))

    odd = [letter for letter, count in zip(letters, counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"a common centroid in one row takes at most one branch with an odd unit "
                         f"count, and {', '.join(odd)} are odd")
    total = sum(counts)
    slots = [None] * total
    pairs = {letter: count // 2 for letter, count in zip(letters, counts)}
    if odd:
        slots[total // 2] = odd[0]
        left, right = total // 2 - 1, total // 2 + 1
    else:
        left, right = total // 2 - 1, total // 2
    while left >= 0:
        letter = max(letters, key=lambda name: (pairs[name], -letters.index(name)))
        slots[left] = slots[right] = letter
        pairs[letter] -= 1
        left, right = left - 1, right + 1
    return "".join(slots)


def band(nets):
    """The top band's order: the reference in the middle and the outputs in twins about it, so that ref, db, dc
    gives db, ref, dc and ref, db, dc, de, df gives db, de, ref, df, dc. An odd output out goes first, beyond a rail."""
    reference, outputs = nets[0], nets[1:]
    paired = outputs[:len(outputs) // 2 * 2]
    core = [*paired[0::2], reference, *reversed(paired[1::2])]
    lone = outputs[len(paired):]
    return [*lone, RAIL, *core] if lone else core


@dataclass(frozen=True)
class Mirror:
    """ring=None takes the device's own well kind."""
    device: str = "nfet_01v8"
    w: float = UNIT_W
    l: float = UNIT_L
    nf: int = UNIT_NF
    ratio: str = "1:1"
    centroid: bool = False
    dummies: int = 1
    ring: str | None = None
    rows: int = 1

    def __post_init__(self):
        if self.ring is None and self.device in kit.MOS:
            object.__setattr__(self, "ring", well_kind(self.device))

    def check(self):
        size = check_units(self)
        # a bad ratio raises RecordError, which is a ValueError like every other refusal
        counts = mirror_counts(self.ratio)
        if sum(counts) > MAX_UNITS:
            raise ValueError(f"ratio {self.ratio} takes {sum(counts)} units, more than {MAX_UNITS}")
        if not isinstance(self.centroid, bool):
            raise ValueError(f"centroid must be True or False (got {self.centroid!r})")
        if isinstance(self.rows, bool) or self.rows not in (1, 2):
            raise ValueError(f"a mirror takes 1 or 2 rows (got {self.rows!r})")
        if self.rows > 1 and self.centroid:
            raise ValueError("a common centroid is drawn in one row")
        if sum(counts) % self.rows:
            raise ValueError(f"ratio {self.ratio} takes {sum(counts)} units, which {self.rows} rows can't share equally")
        slots = place(counts, self.centroid)
        length = len(slots) // self.rows
        return size, "/".join(slots[index * length:(index + 1) * length] for index in range(self.rows))

    @property
    def name(self):
        size = Device(self.device, self.w, self.l, self.nf).name.removeprefix("dev_")
        ratio = self.ratio.replace(":", "_")
        centroid = "_centroid" if self.centroid else ""
        rows = f"_rows{self.rows}" if self.rows > 1 else ""
        return f"mirror_{size}_r{ratio}{centroid}{rows}_d{self.dummies}"

    def nets(self):
        nets = {key: key for key in mirror_drain_keys(self.ratio).values()}
        return dict(nets, s=SOURCE, body=body_net(self.ring))

    def record(self, cell):
        _, slots = self.check()
        return {
            "primitive": "mirror", "cell": cell, "device": self.device,
            "w": self.w, "l": self.l, "nf": self.nf, "ratio": self.ratio, "pattern": slots,
            "centroid": self.centroid, "dummies": self.dummies, "ring": self.ring, "nets": self.nets(),
        }

    def draw(self, cell, outdir):
        size, slots = self.check()
        nets = self.nets()
        keys = mirror_drain_keys(self.ratio)
        letters = {letter: (GATE, nets[key]) for letter, key in keys.items()}
        return draw_rows(cell, outdir, size, slots.split("/"), self.dummies, self.ring, letters,
                         band([nets[key] for key in keys.values()]))
