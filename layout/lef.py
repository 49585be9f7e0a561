import sys
from pathlib import Path

import klayout.db as db

METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
PIN_LAYERS = {"met4": ((71, 16), (71, 5)), "met5": ((72, 16), (72, 5))}
OUTPUTS = ("outp", "outn", "vtune")
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}

gds, lef = Path(sys.argv[1]), Path(sys.argv[2])
layout = db.Layout()
layout.read(str(gds))
top = layout.top_cell()
outline = top.bbox()
dbu = layout.dbu


def um(value):
    return f"{value * dbu:.3f}"


def rect(box):
    return f"RECT {um(box.left - outline.left)} {um(box.bottom - outline.bottom)} {um(box.right - outline.left)} {um(box.top - outline.bottom)} ;"


# PINS
pins = {}
for metal, (pin_layer, text_layer) in PIN_LAYERS.items():
    pin_index, text_index = layout.find_layer(*pin_layer), layout.find_layer(*text_layer)
    if pin_index is None or text_index is None:
        continue
    shapes = db.Region(top.shapes(pin_index))
    for text in top.shapes(text_index).each():
        point = db.Region(db.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1))
        for polygon in shapes.interacting(point).each():
            pins.setdefault(text.text.string, []).append((metal, polygon.bbox()))

lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
         f"MACRO {top.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {top.name} {um(-outline.left)} {um(-outline.bottom)} ;",
         f"  SIZE {um(outline.width())} BY {um(outline.height())} ;", "  SYMMETRY X Y ;"]
for name in sorted(pins):
    direction = "INOUT" if name in SUPPLIES else "OUTPUT" if name in OUTPUTS else "INPUT"
    lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;"]
    if name in SUPPLIES:
        lines.append("    SHAPE ABUTMENT ;")
    lines.append("    PORT")
    for metal, box in pins[name]:
        lines += [f"      LAYER {metal} ;", f"        {rect(box)}"]
    lines += ["    END", f"  END {name}"]

# OBSTRUCTIONS
# Every metal is blocked over the whole outline except the pins themselves,
# which a router reaches from the edge.
lines.append("  OBS")
for metal in METALS:
    free = db.Region(outline)
    for boxes in pins.values():
        for pin_metal, box in boxes:
            if pin_metal == metal:
                free -= db.Region(box)
    lines.append(f"    LAYER {metal} ;")
    for piece in free.decompose_trapezoids_to_region().each():
        lines.append(f"      {rect(piece.bbox())}")
lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]

lef.parent.mkdir(parents=True, exist_ok=True)
lef.write_text("\n".join(lines))
print(f"{top.name}: {len(pins)} pins, {um(outline.width())} x {um(outline.height())} um -> {lef}")
