"""Rectangles on named kit layers, collected per net: the drawing vocabulary of the generator."""

from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str          # kit layer name: Activ, GatPoly, Cont, Metal1, Via1, Metal2, NWell, pSD ...
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")

    @property
    def w(self) -> float:
        return self.x1 - self.x0

    @property
    def h(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def gap(self, o: "Rect") -> float:
        """Euclidean gap between two rectangles (0 if they touch or overlap)."""
        dx = max(o.x0 - self.x1, self.x0 - o.x1, 0.0)
        dy = max(o.y0 - self.y1, self.y0 - o.y1, 0.0)
        return (dx * dx + dy * dy) ** 0.5


def components(rects: list, linked) -> list[int]:
    """The connected part of each of ``rects`` (one representative index per part), two joined
    when ``linked(a, b)`` (union-find)."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i, a in enumerate(rects):
        for j in range(i + 1, len(rects)):
            if linked(a, rects[j]):
                parent[find(i)] = find(j)
    return [find(i) for i in range(len(rects))]


def centred(layer: str, x: float, y: float, w: float, h: float, net: str | None = None) -> Rect:
    return Rect(layer, round(x - w / 2, 4), round(y - h / 2, 4), round(x + w / 2, 4), round(y + h / 2, 4), net)


@dataclass
class Shapes:
    """Everything drawn in one cell, with labels (text, x, y) and pins (name -> rects)."""

    rects: list[Rect] = field(default_factory=list)
    labels: list[tuple[str, float, float]] = field(default_factory=list)
    pins: dict[str, list[Rect]] = field(default_factory=dict)
    marks: list[tuple[str, float, float]] = field(default_factory=list)   # project markers (text)

    def add(self, r: Rect) -> Rect:
        self.rects.append(r)
        return r

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    def mark(self, text: str, x: float, y: float) -> None:
        self.marks.append((text, round(x, 4), round(y, 4)))

    def pin(self, name: str, r: Rect) -> None:
        self.pins.setdefault(name, []).append(r)
        self.labels.append((name, round(r.cx, 4), round(r.cy, 4)))
