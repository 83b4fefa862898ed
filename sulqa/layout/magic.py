"""A small writer of Magic Tcl: painted boxes, labels and ports, in nm."""


def um(value_nm):
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return (text if text not in ("-0", "") else "0") + "um"


class Box:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.x0, self.y0, self.x1, self.y1 = int(x0), int(y0), int(x1), int(y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d):
        return Box(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def as_um(self):
        return [self.x0 / 1000, self.y0 / 1000, self.x1 / 1000, self.y1 / 1000]

    def __eq__(self, other):
        return (self.x0, self.y0, self.x1, self.y1) == (other.x0, other.y0, other.x1, other.y1)

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


class Layout:
    """Painted shapes of one cell, kept in drawing order."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.labels = []
        self.rings = []

    def paint(self, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        self.shapes.append((layer, box))
        return box

    def label(self, net, layer, box, port=None):
        self.labels.append((net, layer, box, port))

    def extend(self, other, dx=0, dy=0):
        for layer, box in other.shapes:
            self.shapes.append((layer, box.moved(dx, dy)))
        for net, layer, box, port in other.labels:
            self.labels.append((net, layer, box.moved(dx, dy), port))
        for ring in other.rings:
            self.rings.append(dict(ring, outer=ring["outer"].moved(dx, dy)))

    def bbox(self):
        boxes = [box for _, box in self.shapes]
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    def tcl(self, gds_path):
        lines = [
            "drc off",
            "snap internal",
            f"load {self.name} -silent",
            "select top cell",
            "erase *",
        ]
        for layer, box in self.shapes:
            lines.append(f"box values {um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}")
            lines.append(f"paint {layer}")
        for index, (net, layer, box, port) in enumerate(self.labels, start=1):
            lines.append(f"box values {um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}")
            lines.append(f"label {net} c {layer}")
            if port is not None:
                lines.append(f"port make {port}")
        lines += [
            "select top cell",
            f"save {self.name}",
            f"gds write {gds_path}",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"
