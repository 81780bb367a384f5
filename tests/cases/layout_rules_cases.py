"""Small GDS cases for scripts/layout_rules.py, written on demand and never committed."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "cont": (6, 0), "trans": (26, 0), "nwell": (31, 0),
    "metal1": (8, 0), "metal3": (30, 0), "metal5": (67, 0), "topmetal2": (134, 0),
}


def write(path, boxes):
    """boxes: (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x1, y1, x2, y2 in boxes:
        box = db.DBox(x1, y1, x2, y2)
        top.shapes(layout.layer(*LAYERS[name])).insert(box)
    layout.write(str(path))
    return path


def tie(x, y, contact=True):
    boxes = [("activ", x, y, x + 1, y + 1), ("psd", x - 0.1, y - 0.1, x + 1.1, y + 1.1)]
    if contact:
        boxes.append(("cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return boxes + [("metal1", x, y, x + 1, y + 1)]


def nplus(x, y):
    return [("activ", x, y, x + 1, y + 1)]


def lines(layer, width_a, width_b, space, run):
    """Two parallel vertical lines, the second one to the right."""
    return [(layer, 0, 0, width_a, run), (layer, width_a + space, 0, width_a + space + width_b, run)]


CASES = {
    "clean": tie(0, 0) + nplus(12, 0) + lines("metal1", 0.5, 0.5, 0.25, 3)
    + [("metal3", 5, 5, 5.5, 8), ("metal3", 5.75, 5, 6.25, 8)]
    + [("metal5", 20, 0, 32, 12), ("metal5", 32.7, 0, 44.7, 12)],
    "lu_b_far_left": tie(0, 0) + nplus(-26, 0) + nplus(12, 0),
    "lu_b_far_right": tie(0, 0) + nplus(-13, 0) + nplus(26, 0),
    "lu_b_no_contact": tie(0, 0, contact=False) + nplus(5, 0),
    "lu_b_in_nwell": tie(0, 0) + nplus(40, 0) + [("nwell", 38, -2, 43, 3)],
    "lu_b_npn": tie(0, 0) + [("trans", 25, 0, 35, 5), ("psd", 25, 0, 35, 5), ("activ", 25, 0, 35, 5)],
    "m1_wide": lines("metal1", 0.5, 0.3, 0.2, 3),
    "m1_narrow": lines("metal1", 0.3, 0.3, 0.2, 3),
    "m1_short_run": lines("metal1", 0.5, 0.3, 0.2, 0.8),
    "mn_wide": lines("metal3", 0.5, 0.5, 0.23, 3),
    "mn_wide_clear": lines("metal3", 0.5, 0.5, 0.25, 3),
    "wide10": lines("metal5", 12, 12, 0.5, 12),
    "wide10_clear": lines("metal5", 12, 12, 0.7, 12),
    "tm2_wide": lines("topmetal2", 6, 6, 4, 60),
    "tm2_short_run": lines("topmetal2", 6, 6, 4, 40),
    "no_metal": nplus(0, 0),
}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, boxes in CASES.items():
        write(folder / f"{name}.gds", boxes)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout_rules_cases")
