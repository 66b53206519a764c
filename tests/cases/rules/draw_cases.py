import pathlib
import sys

import klayout.db as db

from choxstack.layout.layers import DIFF, HVI, HVNTM, LICON, NPC, NSDM, NWELL, POLY, PSDM, TAP

CORE = (81, 2)  # areaid:core, never drawn by the layout flow
TOP = "rule_cases"
PITCH = 10000  # dbu, far beyond every rule distance
COLUMNS = 8
GRID = 5  # dbu
SIDES = ("left", "bottom", "right", "top")

DEVICE = db.Box(2000, 2000, 4000, 3000)  # diff or tap under test
CONTACT = db.Box(2415, 2415, 2585, 2585)  # licon on poly
CONTACT_POLY = db.Box(2000, 2000, 3000, 3000)
GATE = db.Box(2750, 1700, 3250, 3300)  # poly across DEVICE


def grown(box, margin, short_side=None):
    margins = {side: margin for side in SIDES}
    if short_side is not None:
        margins[short_side] -= GRID
    return db.Box(box.left - margins["left"], box.bottom - margins["bottom"],
                  box.right + margins["right"], box.top + margins["top"])


def side_cases(name, rule, build, limit):
    cases = {f"{name}_pass": (build(lambda box: grown(box, limit)), set())}
    for side in SIDES:
        shapes = build(lambda box, side=side: grown(box, limit, side))
        cases[f"{name}_{side}"] = (shapes, {rule})
    return cases


# ENCLOSURE RULES
def implant(device, implant_layer):
    return lambda enclose: {device: [DEVICE], implant_layer: [enclose(DEVICE)]}


def npc(enclose):
    return {POLY: [CONTACT_POLY], LICON: [CONTACT], NPC: [enclose(CONTACT)]}


def hvntm(enclose):
    return {DIFF: [DEVICE], NSDM: [grown(DEVICE, 125)], HVI: [grown(DEVICE, 1000)], HVNTM: [enclose(DEVICE)]}


def hvi_diff(enclose):
    return {DIFF: [DEVICE], PSDM: [grown(DEVICE, 125)], HVI: [enclose(DEVICE)]}


def hvi_tap(enclose):
    return {TAP: [DEVICE], NSDM: [grown(DEVICE, 125)], HVI: [enclose(DEVICE)]}


def gate(poly_overshoot):
    hvi = db.Box(1000, GATE.bottom, 5000, GATE.top)
    shapes = {DIFF: [DEVICE], PSDM: [grown(DEVICE, 125)], POLY: [GATE]}
    if poly_overshoot == "bottom":
        hvi = db.Box(hvi.left, hvi.bottom + GRID, hvi.right, hvi.top)
    elif poly_overshoot == "top":
        hvi = db.Box(hvi.left, hvi.bottom, hvi.right, hvi.top - GRID)
    shapes[HVI] = [hvi]
    return shapes


def enclosure_cases():
    cases = {}
    cases.update(side_cases("nsd.5a", "nsd.5a", implant(DIFF, NSDM), 125))
    cases.update(side_cases("nsd.5b", "nsd.5b", implant(TAP, NSDM), 125))
    cases.update(side_cases("psd.5a", "psd.5a", implant(DIFF, PSDM), 125))
    cases.update(side_cases("psd.5b", "psd.5b", implant(TAP, PSDM), 125))
    cases.update(side_cases("licon.15", "licon.15", npc, 100))
    cases.update(side_cases("hvntm.3", "hvntm.3", hvntm, 185))
    cases.update(side_cases("difftap.22_diff", "difftap.22", hvi_diff, 185))
    cases.update(side_cases("difftap.22_tap", "difftap.22", hvi_tap, 185))
    cases["poly.14_pass"] = (gate(None), set())
    cases["poly.14_bottom"] = (gate("bottom"), {"poly.14"})
    cases["poly.14_top"] = (gate("top"), {"poly.14"})
    return cases


# IMPLANT TYPE
def halves(device):
    middle = (DEVICE.left + DEVICE.right) // 2
    left = db.Box(DEVICE.left, DEVICE.bottom, middle, DEVICE.top)
    right = db.Box(middle, DEVICE.bottom, DEVICE.right, DEVICE.top)
    return {device: [DEVICE], NSDM: [grown(left, 125)], PSDM: [grown(right, 125)]}


def opposite_implant(reach):
    psdm = db.Box(DEVICE.right - reach, DEVICE.bottom - 125, DEVICE.right + 500, DEVICE.top + 125)
    return {DIFF: [DEVICE], NSDM: [grown(DEVICE, 125)], PSDM: [psdm]}


def implant_type_cases():
    return {
        "bare_diff": ({DIFF: [DEVICE]}, {"nsd/psd.9"}),
        "bare_tap": ({TAP: [DEVICE]}, {"nsd/psd.9"}),
        "diff_abutting_nsdm": ({DIFF: [DEVICE], NSDM: [db.Box(DEVICE.right, 1500, 4500, 3500)]}, {"nsd/psd.9"}),
        "diff_across_nsdm_and_psdm": (halves(DIFF), {"nsd/psd.8", "nsd.5a", "psd.5a"}),
        "tap_across_nsdm_and_psdm": (halves(TAP), {"nsd/psd.8", "nsd.5b", "psd.5b"}),
        "psdm_abutting_n_diff": (opposite_implant(0), set()),
        "psdm_over_n_diff": (opposite_implant(GRID), {"nsd/psd.8", "psd.5a"}),
    }


# RULE SCOPE
def scope_cases():
    n_diff = {DIFF: [DEVICE], NSDM: [grown(DEVICE, 125)]}
    thick_n_diff = n_diff | {HVI: [grown(DEVICE, 1000)]}
    diff_contact = db.Box(2915, 2415, 3085, 2585)
    return {
        "licon_without_npc": ({POLY: [CONTACT_POLY], LICON: [CONTACT]}, {"licon.15"}),
        "licon_in_core_without_npc": (
            {POLY: [CONTACT_POLY], LICON: [CONTACT], CORE: [grown(CONTACT_POLY, 500)]}, set()),
        "licon_across_core_without_npc": (
            {POLY: [CONTACT_POLY], LICON: [CONTACT], CORE: [db.Box(1000, 1000, 2500, 4000)]}, {"licon.15"}),
        "diff_licon_without_npc": (n_diff | {LICON: [diff_contact]}, set()),
        "thick_n_diff_without_hvntm": (thick_n_diff, {"hvntm.3"}),
        "thick_n_diff_in_nwell_without_hvntm": (thick_n_diff | {NWELL: [grown(DEVICE, 1000)]}, set()),
        "thin_n_diff_without_hvntm": (n_diff, set()),
        "diff_abutting_hvi": (
            {DIFF: [DEVICE], PSDM: [grown(DEVICE, 125)], HVI: [db.Box(DEVICE.right, 1000, 5000, 4000)]},
            {"difftap.22"}),
        "tap_across_hvi": (
            {TAP: [DEVICE], NSDM: [grown(DEVICE, 125)], HVI: [db.Box(3000, 1000, 5000, 4000)]}, {"difftap.22"}),
        "thin_gate_without_hvi": ({DIFF: [DEVICE], PSDM: [grown(DEVICE, 125)], POLY: [GATE]}, set()),
    }


CASES = enclosure_cases() | implant_type_cases() | scope_cases()


# GDS
def cell_name(case):
    return "case_" + case.replace(".", "_").replace("/", "_")


def windows():
    placed = {}
    for index, case in enumerate(CASES):
        column, row = index % COLUMNS, index // COLUMNS
        placed[case] = db.Box(column * PITCH, row * PITCH, (column + 1) * PITCH, (row + 1) * PITCH)
    return placed


def write_cases(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    for case, window in windows().items():
        shapes, _ = CASES[case]
        cell = layout.create_cell(cell_name(case))
        for spec, boxes in shapes.items():
            for box in boxes:
                cell.shapes(layout.layer(*spec)).insert(box)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(window.left, window.bottom)))
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main(argv):
    if len(argv) != 1:
        print("usage: draw_cases.py FOLDER", file=sys.stderr)
        return 2
    print(write_cases(pathlib.Path(argv[0]) / f"{TOP}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
