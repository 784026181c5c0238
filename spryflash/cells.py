from spryflash.primitives import DevicePair, LadderArray, LogicCell, MimArray, Mirror, PnpCentroid, RingedDevice

MIRRORS = (
    ("nfet_01v8_lvt", 1.0, 0.5, 2, 1),
    ("nfet_01v8", 2.0, 1.0, 2, 2),
    ("pfet_01v8_lvt", 1.0, 0.5, 2, 1),
    ("pfet_01v8", 4.0, 1.0, 2, 2),
)


def mirrors():
    tops = [Mirror(flavour, w, l, fingers, cascode, ratio)
            for cascode in (False, True) for flavour, w, l, fingers, ratio in MIRRORS]
    parts = {}
    for top in tops:
        for part in top.subprimitives():
            parts.setdefault(part.name, part)
    return list(parts.values()) + tops


def primitives():
    return [
        DevicePair("nfet_01v8", 1.0, 0.15, 2, "cc"),
        DevicePair("nfet_01v8", 2.0, 0.5, 4, "cc"),
        DevicePair("nfet_01v8_lvt", 0.42, 0.15, 1, "id", common_source=True),
        DevicePair("nfet_01v8_lvt", 3.0, 1.0, 3, "id", common_source=True),
        DevicePair("pfet_01v8", 0.5, 0.15, 2, "id"),
        DevicePair("pfet_01v8", 2.5, 0.3, 4, "id", common_source=True),
        DevicePair("pfet_01v8_lvt", 1.0, 0.35, 2, "cc", common_source=True),
        DevicePair("pfet_01v8_lvt", 4.0, 0.5, 4, "cc"),
        DevicePair("nfet_03v3_nvt", 5.0, 0.5, 4, "cc", common_source=True),
        DevicePair("nfet_03v3_nvt", 1.0, 0.9, 2, "id"),
        RingedDevice("ptap", 3.0, 3.0),
        RingedDevice("ptap", 6.0, 4.0),
        RingedDevice("nwell", 3.0, 3.0),
        RingedDevice("nwell", 6.0, 4.0),
        LogicCell("nand2", 1.0, 1.0),
        LogicCell("nand2", 2.0, 2.0),
        LogicCell("inv", 0.5, 1.0),
        LadderArray(8),
        LadderArray(32),
        MimArray(2, 2),
        MimArray(4, 4),
        PnpCentroid(3),
        PnpCentroid(5),
        *mirrors(),
    ]


def comparator():
    from spryflash.layout.comparator import Comparator

    cells = {}
    for variant in ("narrow", "wide"):
        top = Comparator(variant)
        for part in top.subprimitives():
            cells.setdefault(part.name, part)
        cells[top.name] = top
    return list(cells.values())


def current_tail():
    """The current-tail comparators and their bias line; the pfet-pair cell is a schematic only."""
    from spryflash.layout.strongarm import BiasLine, StrongArm
    from spryflash.sizing.strongarm import PAIR_FLAVOURS

    cells = {}
    for top in [StrongArm(flavour) for flavour in PAIR_FLAVOURS] + [BiasLine()]:
        for part in top.subprimitives():
            cells.setdefault(part.name, part)
        cells[top.name] = top
    return list(cells.values())


def everything():
    cells = {}
    for group in (primitives, comparator, current_tail):
        for cell in group():
            cells.setdefault(cell.name, cell)
    return list(cells.values())


GROUPS = {"primitives": primitives, "comparator": comparator, "current_tail": current_tail, "all": everything}
