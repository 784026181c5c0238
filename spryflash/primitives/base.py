from dataclasses import dataclass
from pathlib import Path

import jinja2

from .geometry import fmt

SYMBOL_HALF_WIDTH = 60

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("spryflash.primitives", "templates"),
    trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
    undefined=jinja2.StrictUndefined)


@dataclass(frozen=True)
class Device:
    """One schematic transistor of a primitive's subcircuit."""
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float

    @property
    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} "
                f"{self.model} w={fmt(self.w)} l={fmt(self.l)}")


class Primitive:
    ports = ()

    @property
    def name(self):
        raise NotImplementedError

    def devices(self):
        raise NotImplementedError

    def fingers(self):
        """Kit-generated device cells that the layout places."""
        raise NotImplementedError

    def layout(self):
        raise NotImplementedError

    def spice(self):
        return TEMPLATES.get_template("subckt.spice.j2").render(
            name=self.name, ports=self.ports, devices=self.devices())

    def symbol_pins(self):
        """Pin name and connection point of each port on the symbol, in port order."""
        left = self.ports[: (len(self.ports) + 1) // 2]
        right = self.ports[len(left):]
        half_height = 20 * max(len(left), len(right)) + 10
        pins = []
        for side, names in ((-1, left), (1, right)):
            for index, name in enumerate(names):
                pins.append((name, side * (SYMBOL_HALF_WIDTH + 20), -half_height + 20 + 20 * index))
        return pins, half_height

    def symbol(self):
        points, half_height = self.symbol_pins()
        pins = []
        for name, x, y in points:
            side = -1 if x < 0 else 1
            pins.append({
                "name": name,
                "stub": f"{x} {y} {side * SYMBOL_HALF_WIDTH} {y}",
                "box": f"{x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5}",
                "text": f"{side * (SYMBOL_HALF_WIDTH - 5)} {y - 7} 0 {0 if side < 0 else 1}",
            })
        subckt = self.spice()
        if '"' in subckt or "\\" in subckt:
            raise ValueError(f"{self.name}: its subcircuit cannot be quoted in a symbol")
        return TEMPLATES.get_template("symbol.sym.j2").render(
            name=self.name, pins=pins, half_width=SYMBOL_HALF_WIDTH, half_height=half_height,
            subckt=subckt.rstrip("\n"))

    def magic_script(self, gds_path):
        return TEMPLATES.get_template("cell.tcl.j2").render(
            layout=self.layout(), port_order=list(self.ports), gds_path=gds_path, fmt=fmt)

    def write_views(self, spice_dir, symbol_dir):
        spice_path = Path(spice_dir) / f"{self.name}.spice"
        symbol_path = Path(symbol_dir) / f"{self.name}.sym"
        spice_path.parent.mkdir(parents=True, exist_ok=True)
        symbol_path.parent.mkdir(parents=True, exist_ok=True)
        spice_path.write_text(self.spice())
        symbol_path.write_text(self.symbol())
        return spice_path, symbol_path


def fingers_script(fingers):
    return TEMPLATES.get_template("fingers.tcl.j2").render(
        devices=sorted(set(fingers), key=lambda finger: finger.name))
