from layout import kit


def activ_width(kind, w, l, ng):
    return kit.mos(kind, w, l, ng).terminals["activ"][0][2]


class Mos:
    """A placed sg13_hv device with its strips left to right and its gate bar, if any."""

    def __init__(self, cell, kind, w, l, ng, x, y, gate="bottom", top=None, dummies=False):
        total = ng + 2 if dummies else ng
        device = kit.mos(kind, w / ng * total, l, total) if dummies else kit.mos(kind, w, l, ng)
        height = device.terminals["activ"][0][3]
        if top is not None:
            y = top - height
        self.cell = cell
        self.kind = kind
        self.placed = device.place(cell, (x, y))
        self.strips = sorted(self.placed["S"] + self.placed["D"])
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]
        self.fingers = self.placed["G"]
        self.activ = self.placed["activ"][0]
        self.side = gate
        self.dummies = []
        if dummies:
            # The end fingers are dummies on the rail, so the rail takes both strips of each and
            # every other strip between them.
            self.sources = [self.strips[0]] + self.strips[1::2] + [self.strips[-1]]
            self.drains = self.strips[2:-1:2]
            inner = {"G": self.fingers[1:-1], "activ": [self.activ]}
            self.bar = kit.gate_strap(cell, inner, side=gate)
            self.dummies = [kit.gate_contact(cell, finger, above=gate == "bottom")
                            for finger in (self.fingers[0], self.fingers[-1])]
        else:
            self.bar = kit.gate_strap(cell, self.placed, side=gate) if gate else None

    def tie_dummies(self, rail):
        """Each dummy's gate pad and both its strips onto the rail's Metal1."""
        for pad, pair in zip(self.dummies, (self.strips[:2], self.strips[-2:])):
            if rail[1] < self.activ[1]:
                kit.rect(self.cell, "Metal1", pair[0][0], rail[3] - 0.1, pair[1][2], pad[3])
            else:
                kit.rect(self.cell, "Metal1", pair[0][0], pad[1], pair[1][2], rail[1] + 0.1)

    def band(self):
        """Height of the gate bar's Metal1 as drawn for several contacts. A lone contact's pad is
        grown to the minimum area and comes nearer the Activ, so joins keep to this band."""
        if self.side == "bottom":
            return self.activ[1] - 0.44, self.activ[1] - 0.18
        return self.activ[3] + 0.18, self.activ[3] + 0.44

    def bar_y(self):
        return self.activ[1] - 0.35 if self.side == "bottom" else self.activ[3] + 0.35

    def extend_bar(self, x):
        """Run the gate bar on Metal1 out to x, as deep as a via pad on it; returns the bar's
        centre height there."""
        low, high = self.band()
        low, high = (low - 0.06, high) if self.side == "bottom" else (low, high + 0.06)
        kit.rect(self.cell, "Metal1", min(x - 0.15, self.bar[0]), low, max(x + 0.15, self.bar[2]),
                 high)
        return self.bar_y()

    def gate_point(self, x=None):
        """A Via1 on the gate bar at x (a finger centre by default), its pad kept 0.2 um off the
        Activ. Returns the via centre."""
        if x is None:
            x = kit.centre_x(self.fingers[0])
        y = self.extend_bar(x)
        kit.via(self.cell, "Metal1", "Metal2", kit.square(x, y))
        return x, y

    def diode(self):
        """Drains onto the gate bar."""
        low, high = self.band()
        for strip in self.drains:
            if self.side == "bottom":
                kit.rect(self.cell, "Metal1", strip[0], low, strip[2], strip[1] + 0.01)
            else:
                kit.rect(self.cell, "Metal1", strip[0], strip[3] - 0.01, strip[2], high)
            kit.rect(self.cell, "Metal1", min(self.bar[0], strip[0]), low,
                     max(self.bar[2], strip[2]), high)


def join(cell, devices):
    """One Metal1 bar across the gate bars of devices in a row."""
    low, high = devices[0].band()
    return kit.rect(cell, "Metal1", min(d.bar[0] for d in devices), low,
                    max(d.bar[2] for d in devices), high)


def to_rail(cell, strips, rail):
    """Metal1 strips run on to a rail's Metal1 box."""
    for strip in strips:
        kit.rect(cell, "Metal1", strip[0], min(strip[1], rail[3] - 0.1), strip[2],
                 max(strip[3], rail[1] + 0.1))
