import jinja2

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("spryflash.layout", "templates"),
    trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
    undefined=jinja2.StrictUndefined)

ROW_GAP = 80
PIN_PITCH = 40


def schematic(top):
    """An xschem schematic of a cell built from primitives, with every pin labelled by its net."""
    components = []
    parts = {part.name: part for part in top.subprimitives()}
    y = 0
    for instance, cell, nets in top.instances():
        points, half_height = parts[cell].symbol_pins()
        y += half_height
        components.append((f"{cell}.sym", 0, y, 0, f"name={instance}"))
        for (pin, px, py), net in zip(points, nets):
            components.append(("lab_pin.sym", px, y + py, 0 if px < 0 else 1, f"name=l{instance}_{pin} lab={net}"))
        y += half_height + ROW_GAP
    for number, port in enumerate(top.ports, start=1):
        components.append(("iopin.sym", -400, number * PIN_PITCH, 0,
                           f"name=p{number} lab={port} sim_pinnumber={number}"))
    return TEMPLATES.get_template("schematic.sch.j2").render(name=top.name, components=components)
