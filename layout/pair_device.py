"""usage: $PYTHON_EXE layout/pair_device.py OUT_DIR"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from saplow_core import METAL1, METAL2, THICKOX, Pen, Row, ptap_ring  # noqa: E402

# One pair finger (10u/0.45u) and one side of the pair as one ng=16 row (160u/0.45u),
# each drawn as saplow_core draws the pair: the kit's nmosHV PCell, a poly bar with one
# contact a finger at one end, Metal1 on the strips (the drains narrow), Metal2 straps
# on the ng=16 row. Cells pair_dev1 and pair_dev16, ports D G S B.


def draw(layout, name, w, ng):
    cell = layout.create_cell(name)
    d = Pen(layout, cell)
    x0, y0 = 1.5, 1.5
    drains = list(range(1, ng + 1, 2))
    sources = list(range(0, ng + 1, 2))
    row = Row(d, x0, y0, w, 0.45, ng, narrow=drains if ng > 1 else ())
    bar = row.gate_bar(0, ng - 1, below=False)
    width, height = row.width + 2 * x0, row.finger + 2 * y0 + 1.2
    d.rect(THICKOX, x0 - 0.27, y0 - 0.52, x0 + row.width + 0.27, row.top + 1.0)
    ptap_ring(d, width, height, 0)
    g = d.rect(METAL1, row.gate(0), bar[0], row.gate(ng - 1) + row.l, bar[1])
    if ng == 1:
        s = db.DBox(row.strip(0) + 0.005, y0, row.strip(0) + 0.295, row.top)
        dr = db.DBox(row.strip(1) + 0.005, y0, row.strip(1) + 0.295, row.top)
        layer = METAL1
    else:
        sy, dy = (y0 + 0.8, y0 + 3.8), (y0 + 6.8, y0 + 8.2)
        row.strap(sources, *sy)
        row.strap(drains, *dy)
        s = d.rect(METAL2, row.strip(0), sy[0], row.strip(ng) + 0.3, sy[1])
        dr = d.rect(METAL2, row.strip(1), dy[0], row.strip(ng - 1) + 0.3, dy[1])
        layer = METAL2
    d.label("G", METAL1, g)
    d.label("S", layer, s)
    d.label("D", layer, dr)
    d.label("B", METAL1, db.DBox(0.1, 0.1, width - 0.1, 0.6))
    return cell


if __name__ == "__main__":
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
    sys.path.append(kit + "/python")
    sys.path.append(kit + "/python/pycell4klayout-api/source/python")
    import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev

    if len(sys.argv) != 2:
        sys.exit(__doc__)
    os.makedirs(sys.argv[1], exist_ok=True)
    for name, w, ng in (("pair_dev1", 10, 1), ("pair_dev16", 160, 16)):
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        draw(layout, name, w, ng)
        layout.write(os.path.join(sys.argv[1], name + ".gds"))
