"""Named tracks: horizontal on met2 and vertical on met3 at the kit's pitch, with vias where they meet pins."""

from dataclasses import dataclass

from . import kit
from .layout import Box


@dataclass
class Track:
    name: str
    net: str
    layer: tuple
    position: float
    start: float
    stop: float
    labelled: bool = True

    @property
    def horizontal(self):
        return self.layer == kit.MET2

    def box(self):
        half = (kit.MET2_WIDTH if self.horizontal else kit.MET3_WIDTH) / 2
        if self.horizontal:
            return Box(self.start, self.position - half, self.stop, self.position + half)
        return Box(self.position - half, self.start, self.position + half, self.stop)

    def reach(self, coordinate):
        margin = 0.25
        self.start = min(self.start, coordinate - margin)
        self.stop = max(self.stop, coordinate + margin)


def stub_span(y_pin, y_track, through):
    """The stub's extent in y, from the pin to the track or on to through, which must lie beyond the track."""
    if through is None:
        return min(y_pin, y_track), max(y_pin, y_track)
    if not min(y_pin, through) - 1e-9 <= y_track <= max(y_pin, through) + 1e-9:
        raise ValueError(f"a stub from y {y_pin:g} through y {through:g} does not pass its track at y {y_track:g}")
    return min(y_pin, through), max(y_pin, through)


class Route:
    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = {}

    def add(self, track):
        if track.name in self.tracks:
            raise ValueError(f"track '{track.name}' is named twice")
        self.tracks[track.name] = track
        return track

    def horizontal(self, name, net, y, x0, x1, labelled=True):
        return self.add(Track(name, net, kit.MET2, kit.snap(y), x0, x1, labelled))

    def vertical(self, name, net, x, y0, y1):
        return self.add(Track(name, net, kit.MET3, kit.snap(x), y0, y1))

    def band(self, prefix, nets, y_first, step, x0, x1):
        """Horizontal tracks for nets at y_first, y_first + step, ... named prefix.net, or prefix.net.K
        for the Kth repeat of a net in the band (a rail on each side of it)."""
        tracks = []
        for index, net in enumerate(nets):
            repeat = nets[:index].count(net)
            name = f"{prefix}.{net}.{repeat}" if repeat else f"{prefix}.{net}"
            tracks.append(self.horizontal(name, net, y_first + index * step, x0, x1))
        return tracks

    def met1_pin(self, pin, x, track, through=None):
        """A met1 pin reaches a horizontal track with a met1 stub and a via1.

        through, a y beyond the track, carries the stub on to there as if it ended on a via there too."""
        self.check_horizontal(track)
        y_pin = pin.cy
        half = kit.MET1_STUB / 2
        start, stop = stub_span(y_pin, track.position, through)
        if through is not None:
            start, stop = (start, stop + half) if through > y_pin else (start - half, stop)
        self.drawing.rect(kit.MET1, Box(x - half, start, x + half, stop))
        self.drawing.via1(x, track.position)
        track.reach(x)

    def met2_pin(self, pin, x, track, through=None):
        """A met2 pin reaches a horizontal track through via2, a met3 stub and via2; through as for met1_pin."""
        self.check_horizontal(track)
        y_pin = pin.cy
        half = kit.MET3_WIDTH / 2
        start, stop = stub_span(y_pin, track.position, through)
        self.drawing.via2(x, y_pin)
        self.drawing.rect(kit.MET3, Box(x - half, start - half, x + half, stop + half))
        self.drawing.via2(x, track.position)
        track.reach(x)

    def check_horizontal(self, track):
        if not track.horizontal:
            raise ValueError(f"track '{track.name}' is not horizontal")

    def join(self):
        """A via2 wherever a vertical track crosses a horizontal one of its net."""
        verticals = [track for track in self.tracks.values() if not track.horizontal]
        horizontals = [track for track in self.tracks.values() if track.horizontal]
        for column in verticals:
            for row in horizontals:
                if row.net != column.net:
                    continue
                if not column.start <= row.position <= column.stop:
                    continue
                row.reach(column.position)
                self.drawing.via2(column.position, row.position)

    def finish(self):
        """Join, then draw every track, each with its net's label unless it is asked to go without."""
        self.join()
        for track in self.tracks.values():
            if track.labelled:
                self.drawing.label(track.layer, track.net, track.box())
            else:
                self.drawing.rect(track.layer, track.box())
