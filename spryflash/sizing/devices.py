from dataclasses import dataclass

FLAVOURS = {
    "nfet_01v8": {"polarity": "n", "lmin": 0.15},
    "nfet_01v8_lvt": {"polarity": "n", "lmin": 0.15},
    "pfet_01v8": {"polarity": "p", "lmin": 0.15},
    "pfet_01v8_lvt": {"polarity": "p", "lmin": 0.35},
}
WMIN = 0.42


@dataclass(frozen=True)
class Device:
    flavour: str
    w: float        # finger width, um
    l: float        # um
    fingers: int    # per device

    @property
    def width(self):
        return round(self.w * self.fingers, 4)

    @property
    def model(self):
        return "sky130_fd_pr__" + self.flavour
