# ==============================================================================
# test_rules.py  known layouts for the LU.b and wide-metal checks
# ==============================================================================

import json
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import pytest
import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

# Written out here, not taken from rules.py, so that a wrong table is caught
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "TopMetal2":   (134, 0),
}

# ------------------------------------------------------------------------------
# Layout writer and report reader
# ------------------------------------------------------------------------------


def write(path, shapes, cell="huia_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y, size=2.0, metal=True, contact=True, psd=True):
    shapes = [("Activ", (x, y, x + size, y + size))]
    if psd:
        shapes.append(("pSD", (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)))
    middle_x, middle_y = x + size / 2, y + size / 2
    if contact:
        shapes.append(("Cont", (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)))
    if metal:
        shapes.append(("Metal1", (middle_x - 0.15, middle_y - 0.15, middle_x + 0.15, middle_y + 0.15)))
    return shapes


def n_plus(x, y, width=2.0, height=2.0):
    return [("Activ", (x, y, x + width, y + height))]


def lines(layer, width, space, run, x=0.0, y=0.0, other_width=None, offset=0.0):
    other_width = width if other_width is None else other_width
    return [
        (layer, (x, y, x + run, y + width)),
        (layer, (x + offset, y + width + space, x + offset + run, y + width + space + other_width)),
    ]


# Substrate tie beside N+ far from the metal under test, so both checks can run
BASE = tie(-100.0, -100.0) + n_plus(-95.0, -100.0)


class Report:
    def __init__(self, process):
        self.code = process.returncode
        self.text = process.stdout + process.stderr
        lu = re.search(r"^rules: LU\.b violations (\d+) worst (\S+)", self.text, re.M)
        self.lu_count = int(lu.group(1)) if lu else None
        self.lu_worst = float(lu.group(2)) if lu and lu.group(2)[0].isdigit() else None
        area = re.search(r"area beyond 20 um ([\d.]+) um2", self.text)
        self.lu_area = float(area.group(1)) if area else None
        wide = re.search(r"^rules: wide-metal violations (\d+)", self.text, re.M)
        self.wide_count = int(wide.group(1)) if wide else None
        self.layer_worst = {
            name: float(value)
            for name, value in re.findall(r"^rules: wide-metal (\S+) violations \d+ worst ([\d.]+) um",
                                          self.text, re.M)
        }
        self.found = [
            {"rule": rule, "layer": layer, "x": float(x), "y": float(y), "space": float(space),
             "run": float(run)}
            for rule, layer, x, y, space, run in re.findall(
                r"^  (\S+)\s+(\S+)\s+at \(([-\d.]+), ([-\d.]+)\)\s+space ([\d.]+) um < [\d.]+\s+run ([\d.]+) um",
                self.text, re.M)
        ]


def check(path, *options):
    process = subprocess.run([sys.executable, str(RULES), str(path), *options],
                             capture_output=True, text=True, timeout=120)
    return Report(process)


def run(cases, shapes, name="case.gds"):
    return check(write(cases / name, BASE + shapes))


# ------------------------------------------------------------------------------
# Layers and values against the kit
# ------------------------------------------------------------------------------


def test_layers_match_the_kit_layer_properties():
    names = {}
    for properties in ElementTree.parse(KIT / "sg13g2.lyp").getroot().iter("properties"):
        source, name = properties.findtext("source"), properties.findtext("name")
        if source and name:
            names[name] = tuple(int(part) for part in source.split("@")[0].split("/"))
    expected = {
        "ACTIV": "Activ.drawing", "CONT": "Cont.drawing", "NSD_BLOCK": "nSD.block",
        "METAL1": "Metal1.drawing", "METAL2": "Metal2.drawing", "METAL3": "Metal3.drawing",
        "METAL4": "Metal4.drawing", "METAL5": "Metal5.drawing", "TOPMETAL2": "TopMetal2.drawing",
        "PSD": "pSD.drawing", "NWELL": "NWell.drawing", "PWELL_BLOCK": "PWell.block",
        "IND": "IND.drawing",
    }
    for constant, name in expected.items():
        assert getattr(rules, constant) == names[name], constant


def test_rule_values_match_the_kit_deck():
    values = json.loads((KIT / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())
    values = {key: value for group in values.values() if isinstance(group, dict)
              for key, value in group.items()}
    assert rules.LU_B_REACH == values["LU_b"]
    table = {rule: (layer, width, run, space) for rule, _, layer, width, run, space in rules.WIDE_RULES}
    assert table["M1.e"] == (LAYERS["Metal1"], values["M1_e_w"], values["M1_e_cr"], values["M1_e"])
    assert table["M1.f"] == (LAYERS["Metal1"], values["M1_f_w"], values["M1_f_cr"], values["M1_f"])
    for number in range(2, 6):
        layer = LAYERS[f"Metal{number}"]
        assert table[f"M{number}.e"] == (layer, values["Mn_e_w"], values["Mn_e_cr"], values["Mn_e"])
        assert table[f"M{number}.f"] == (layer, values["Mn_f_w"], values["Mn_f_cr"], values["Mn_f"])
    assert table["TM2.bR"] == (LAYERS["TopMetal2"], values["TM2_bR_w"], values["TM2_bR_cr"], values["TM2_bR"])


# ------------------------------------------------------------------------------
# Clean layout
# ------------------------------------------------------------------------------


def test_clean_layout_passes(cases):
    shapes = (tie(0.0, 0.0) + n_plus(10.0, 0.0)
              + lines("Metal1", 0.5, 0.22, 5.0, y=50.0)
              + lines("Metal2", 0.5, 0.24, 5.0, y=50.0)
              + lines("Metal3", 12.0, 0.6, 12.0, y=50.0)
              + lines("Metal4", 0.4, 0.24, 5.0, y=50.0)
              + lines("Metal5", 12.0, 0.6, 12.0, y=50.0)
              + lines("TopMetal2", 6.0, 5.0, 60.0, y=100.0))
    report = run(cases, shapes)
    assert report.code == 0, report.text
    assert report.lu_count == 0
    assert report.lu_worst == pytest.approx(10.0, abs=0.02)
    assert report.wide_count == 0
    assert report.found == []
    assert "rules: PASS" in report.text


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------


def test_n_plus_25_um_from_the_tie_fails(cases):
    report = run(cases, tie(0.0, 0.0) + n_plus(27.0, 0.0))
    assert report.code == 1, report.text
    assert report.lu_count == 1
    assert report.lu_worst == pytest.approx(27.0, abs=0.02)
    assert report.lu_area == pytest.approx(4.0, abs=0.01)


def test_only_the_part_beyond_20_um_is_flagged(cases):
    report = run(cases, tie(0.0, 0.0) + n_plus(15.0, 0.0, width=12.0))
    assert report.code == 1, report.text
    assert report.lu_count == 1
    assert report.lu_worst == pytest.approx(25.0, abs=0.02)
    assert report.lu_area == pytest.approx(10.0, abs=0.02)


def test_n_plus_18_um_from_the_tie_passes(cases):
    report = run(cases, tie(0.0, 0.0) + n_plus(16.0, 0.0, width=4.0))
    assert report.code == 0, report.text
    assert report.lu_worst == pytest.approx(18.0, abs=0.02)


def test_reach_is_a_circle_around_the_tie(cases):
    # 14 um off in x and in y is 19.8 um away, 15 um off in both is 21.2 um
    report = run(cases, tie(0.0, 0.0) + n_plus(15.5, 15.5, width=0.5, height=0.5))
    assert report.code == 0, report.text
    assert report.lu_worst == pytest.approx(14.0 * 2 ** 0.5, abs=0.02)

    report = run(cases, tie(0.0, 0.0) + n_plus(16.5, 16.5, width=0.5, height=0.5))
    assert report.code == 1, report.text
    assert report.lu_worst == pytest.approx(15.0 * 2 ** 0.5, abs=0.02)


@pytest.mark.parametrize("first_far", [False, True])
def test_worst_distance_whichever_shape_comes_first(cases, first_far):
    near = n_plus(27.0, 0.0)
    far = n_plus(32.0, 10.0, height=1.0)
    shapes = tie(0.0, 0.0) + (far + near if first_far else near + far)
    report = run(cases, shapes)
    assert report.code == 1, report.text
    assert report.lu_count == 2
    assert report.lu_worst == pytest.approx((32.0 ** 2 + 9.0 ** 2) ** 0.5, abs=0.02)


def test_tie_without_contact_is_no_tie(cases):
    report = run(cases, tie(0.0, 0.0, contact=False) + n_plus(5.0, 0.0))
    assert report.code == 1, report.text
    assert report.lu_count == 1


def test_tie_without_metal1_is_no_tie(cases):
    report = run(cases, tie(0.0, 0.0, metal=False) + n_plus(5.0, 0.0) + [("Metal1", (0, 10, 2, 11))])
    assert report.code == 1, report.text
    assert report.lu_count == 1


def test_tie_without_psd_is_n_plus(cases):
    report = run(cases, tie(0.0, 0.0, psd=False) + n_plus(5.0, 0.0))
    assert report.code == 1, report.text
    assert report.lu_count == 2


def test_tie_inside_nwell_is_no_substrate_tie(cases):
    report = run(cases, tie(0.0, 0.0) + [("NWell", (-1, -1, 3, 3))] + n_plus(5.0, 0.0))
    assert report.code == 1, report.text
    assert report.lu_count == 1


def test_n_plus_inside_nwell_is_not_checked(cases):
    report = run(cases, tie(0.0, 0.0) + n_plus(40.0, 0.0) + [("NWell", (39, -1, 43, 3))])
    assert report.code == 0, report.text


def test_n_plus_under_pwell_block_is_not_checked(cases):
    report = run(cases, tie(0.0, 0.0) + n_plus(40.0, 0.0) + [("PWell.block", (39, -1, 43, 3))])
    assert report.code == 0, report.text


def test_activ_under_nsd_block_is_not_n_plus(cases):
    report = run(cases, tie(0.0, 0.0) + n_plus(40.0, 0.0) + [("nSD.block", (39, -1, 43, 3))])
    assert report.code == 0, report.text


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------


def test_wide_metal1_lines_0_2_um_apart_fail(cases):
    report = run(cases, lines("Metal1", 0.5, 0.2, 2.0))
    assert report.code == 1, report.text
    assert report.wide_count == 1
    found = report.found[0]
    assert (found["rule"], found["layer"]) == ("M1.e", "Metal1")
    assert found["space"] == pytest.approx(0.2, abs=1e-3)
    assert found["run"] == pytest.approx(2.0, abs=1e-3)
    assert (found["x"], found["y"]) == pytest.approx((1.0, 0.6), abs=1e-3)
    assert report.layer_worst == {"Metal1": pytest.approx(0.2, abs=1e-3)}


def test_wide_metal3_lines_0_5_um_apart_fail(cases):
    report = run(cases, lines("Metal3", 12.0, 0.5, 12.0))
    assert report.code == 1, report.text
    assert [(item["rule"], item["layer"]) for item in report.found] == [("M3.f", "Metal3")]
    assert report.found[0]["space"] == pytest.approx(0.5, abs=1e-3)
    assert report.layer_worst == {"Metal3": pytest.approx(0.5, abs=1e-3)}


def test_wide_topmetal2_lines_4_um_apart_fail(cases):
    report = run(cases, lines("TopMetal2", 6.0, 4.0, 60.0))
    assert report.code == 1, report.text
    assert [(item["rule"], item["layer"]) for item in report.found] == [("TM2.bR", "TopMetal2")]
    assert report.found[0]["space"] == pytest.approx(4.0, abs=1e-3)
    assert report.found[0]["run"] == pytest.approx(60.0, abs=1e-3)


def test_notch_of_a_wide_line_fails(cases):
    shapes = [("Metal1", (0, 0, 3, 0.5)), ("Metal1", (0, 0.7, 3, 1.2)), ("Metal1", (2.5, 0, 3, 1.2))]
    report = run(cases, shapes)
    assert report.code == 1, report.text
    assert report.wide_count == 1
    assert report.found[0]["run"] == pytest.approx(2.5, abs=1e-3)


def test_narrow_line_beside_a_wide_line_needs_the_wide_space(cases):
    # The deck asks for 0.22 um when at least one of the two lines is wider than 0.3 um
    report = run(cases, lines("Metal1", 0.5, 0.18, 5.0, other_width=0.2))
    assert report.code == 1, report.text
    assert report.found[0]["space"] == pytest.approx(0.18, abs=1e-3)


@pytest.mark.parametrize("layer, width, space, length, fails", [
    ("Metal1",    0.30,  0.18,  5.0, False),
    ("Metal1",    0.32,  0.18,  5.0, True),
    ("Metal1",    0.50,  0.20,  0.9, False),
    ("Metal1",    0.50,  0.20,  1.0, False),
    ("Metal1",    0.50,  0.20,  1.1, True),
    ("Metal1",    0.50,  0.22,  5.0, False),
    ("Metal1",    0.50,  0.21,  5.0, True),
    ("Metal1",    0.50,  0.23,  5.0, False),
    ("Metal2",    0.50,  0.23,  5.0, True),
    ("Metal2",    0.39,  0.23,  5.0, False),
    ("Metal4",    0.40,  0.23,  5.0, True),
    ("Metal5",    0.50,  0.24,  5.0, False),
    ("Metal3",   10.00,  0.50, 12.0, False),
    ("Metal3",   12.00,  0.50, 10.0, False),
    ("Metal4",   12.00,  0.50, 10.5, True),
    ("Metal2",   12.00,  0.59, 12.0, True),
    ("Metal1",   12.00,  0.59, 12.0, True),
    ("Metal5",   12.00,  0.60, 12.0, False),
    ("TopMetal2", 5.00,  4.00, 60.0, False),
    ("TopMetal2", 6.00,  4.00, 50.0, False),
    ("TopMetal2", 6.00,  4.00, 51.0, True),
    ("TopMetal2", 6.00,  5.00, 60.0, False),
    ("TopMetal1", 6.00,  4.00, 60.0, False),
])
def test_threshold(cases, layer, width, space, length, fails):
    report = run(cases, lines(layer, width, space, length))
    assert report.code == (1 if fails else 0), report.text
    assert report.wide_count == (1 if fails else 0)
    if fails:
        assert report.found[0]["layer"] == layer
        assert report.found[0]["space"] == pytest.approx(space, abs=1e-3)


def test_offset_lines_count_only_their_common_run(cases):
    report = run(cases, lines("Metal1", 0.5, 0.2, 2.0, offset=1.1))
    assert report.code == 0, report.text
    report = run(cases, lines("Metal1", 0.5, 0.2, 2.0, offset=0.9))
    assert report.code == 1, report.text
    assert report.found[0]["run"] == pytest.approx(1.1, abs=1e-3)


def test_inductor_topmetal2_is_not_a_wide_line(cases):
    report = run(cases, lines("TopMetal2", 6.0, 4.0, 60.0) + [("IND", (-1, -1, 61, 17))])
    assert report.code == 0, report.text


@pytest.mark.parametrize("tight_first", [False, True])
def test_worst_space_whichever_pair_comes_first(cases, tight_first):
    loose = lines("Metal1", 0.5, 0.2, 2.0, y=0.0)
    tight = lines("Metal1", 0.5, 0.15, 2.0, y=10.0)
    report = run(cases, tight + loose if tight_first else loose + tight)
    assert report.code == 1, report.text
    assert report.wide_count == 2
    assert report.layer_worst == {"Metal1": pytest.approx(0.15, abs=1e-3)}
    assert sorted(item["space"] for item in report.found) == pytest.approx([0.15, 0.2], abs=1e-3)


# ------------------------------------------------------------------------------
# Input that cannot be checked
# ------------------------------------------------------------------------------


def test_missing_file_fails(cases):
    report = check(cases / "absent.gds")
    assert report.code == 2
    assert "no such file" in report.text


def test_garbled_file_fails(cases):
    path = cases / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    report = check(path)
    assert report.code == 2
    assert "cannot read" in report.text


def test_empty_file_fails(cases):
    path = cases / "empty.gds"
    path.write_bytes(b"")
    assert check(path).code == 2


def test_missing_cell_fails(cases):
    path = write(cases / "other.gds", BASE, cell="other")
    report = check(path)
    assert report.code == 2
    assert "no cell huia_core" in report.text
    assert check(path, "--cell", "other").code == 0


def test_layout_without_activ_fails(cases):
    report = check(write(cases / "metal.gds", lines("Metal1", 0.5, 0.3, 2.0)))
    assert report.code == 2
    assert "Activ" in report.text


def test_layout_without_metal_fails(cases):
    report = check(write(cases / "front.gds", n_plus(0.0, 0.0)))
    assert report.code == 2
    assert "Metal1" in report.text
