# Rule check tests

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_check.py"
CASES = Path(__file__).resolve().parent / "cases"
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

# Layers typed in again rather than taken from the script, so that a wrong layer
# in the script fails a test
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
TOPMETAL1 = (126, 0)

# Load the script as a module
spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_check)


def build(name, shapes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for top in tops:
        cell = layout.create_cell(top)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    CASES.mkdir(exist_ok=True)
    path = CASES / f"rules_{name}.gds"
    layout.write(str(path))
    return path


def check(capsys, path, *extra):
    code = rule_check.main([str(path), *extra])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        key, separator, value = line.partition(" = ")
        if separator:
            figures[key] = value
    print(output.out + output.err)
    return code, figures, output.err


def tie(x, y):
    # p+ active in the substrate, 2 um square
    return [(ACTIV, (x, y, x + 2, y + 2)), (PSD, (x - 0.1, y - 0.1, x + 2.1, y + 2.1))]


def guard_ring(size, width=2.0):
    # p+ ring tie from the origin, size um on a side
    shapes = []
    bars = [(0, 0, width, size), (size - width, 0, size, size), (0, 0, size, width), (0, size - width, size, size)]
    for left, bottom, right, top in bars:
        shapes.append((ACTIV, (left, bottom, right, top)))
        shapes.append((PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)))
    return shapes


def line_pair(layer, wide, space, run, narrow=0.2, x=0.0, y=0.0):
    # A wide line and a second line beside it over the full run
    return [
        (layer, (x, y, x + wide, y + run)),
        (layer, (x + wide + space, y, x + wide + space + narrow, y + run)),
    ]


def assert_quiet_except(figures, layer):
    for other in METALS:
        if other != layer:
            assert figures[f"{other} wide_violations"] == "0", other
            assert figures[f"{other} wide_space_min_um"] == "none", other


# Latch-up LU.b

@pytest.mark.parametrize("far_edge, distance, code", [(21.5, 19.5, 0), (22.5, 20.5, 1)])
def test_lu_b_straight(capsys, far_edge, distance, code):
    path = build(f"lu_b_{distance}", tie(0, 0) + [(ACTIV, (8, 0, far_edge, 2))])
    result, figures, _ = check(capsys, path)
    assert result == code
    assert figures["lu_b n_plus_areas"] == "1"
    assert figures["lu_b substrate_ties"] == "1"
    assert float(figures["lu_b max_distance_um"]) == pytest.approx(distance, abs=0.04)
    assert figures["lu_b violations"] == str(code)


@pytest.mark.parametrize("dx, dy, code", [(14.0, 14.0, 0), (15.0, 15.0, 1), (18.0, 7.5, 0), (19.0, 7.9, 1)])
def test_lu_b_oblique_is_euclidean(capsys, dx, dy, code):
    # The far corner of the N+ square lies dx, dy from the tie corner
    path = build(f"lu_b_oblique_{dx}_{dy}", tie(0, 0) + [(ACTIV, (dx, dy, dx + 2, dy + 2))])
    result, figures, _ = check(capsys, path)
    assert result == code
    assert float(figures["lu_b max_distance_um"]) == pytest.approx((dx**2 + dy**2) ** 0.5, abs=0.04)
    assert figures["lu_b violations"] == str(code)


@pytest.mark.parametrize("size, distance, code", [(42.0, 19.0, 0), (50.0, 23.0, 1)])
def test_lu_b_inside_guard_ring(capsys, size, distance, code):
    # The farthest point is the ring center, inside the N+ square
    centre = size / 2
    shapes = guard_ring(size) + [(ACTIV, (centre - 1, centre - 1, centre + 1, centre + 1))]
    path = build(f"lu_b_ring_{size}", shapes)
    result, figures, _ = check(capsys, path)
    assert result == code
    assert figures["lu_b substrate_ties"] == "1"
    assert float(figures["lu_b max_distance_um"]) == pytest.approx(distance, abs=0.04)
    assert figures["lu_b violations"] == str(code)


def test_lu_b_counts_only_n_plus_in_pwell(capsys):
    shapes = tie(0, 0)
    shapes += [(ACTIV, (60, 0, 62, 2)), (NWELL, (59, -1, 63, 3))]
    shapes += [(ACTIV, (70, 0, 72, 2)), (NSD_BLOCK, (69.9, -0.1, 72.1, 2.1))]
    shapes += [(ACTIV, (80, 0, 82, 2)), (PWELL_BLOCK, (79, -1, 83, 3))]
    path = build("lu_b_not_n_plus", shapes)
    result, figures, _ = check(capsys, path)
    assert result == 0
    assert figures["lu_b n_plus_areas"] == "0"
    assert figures["lu_b substrate_ties"] == "1"
    assert figures["lu_b max_distance_um"] == "none"


def test_lu_b_p_plus_in_nwell_is_no_tie(capsys):
    shapes = tie(0, 0) + [(NWELL, (-1, -1, 3, 3)), (ACTIV, (6, 0, 8, 2))]
    path = build("lu_b_tie_in_nwell", shapes)
    result, figures, _ = check(capsys, path)
    assert result == 1
    assert figures["lu_b substrate_ties"] == "0"
    assert figures["lu_b max_distance_um"] == "inf"
    assert figures["lu_b violations"] == "1"


# Wide-metal space, lines wider than 0.3 or 0.39 um

@pytest.mark.parametrize("layer, wide, space, code, rule", [
    ("metal1", 0.5, 0.21, 1, "e"),
    ("metal1", 0.5, 0.23, 0, "e"),
    ("metal3", 0.5, 0.23, 1, "e"),
    ("metal3", 0.5, 0.25, 0, "e"),
    ("metal1", 12.0, 0.55, 1, "f"),
    ("metal1", 12.0, 0.65, 0, "f"),
    ("metal4", 12.0, 0.55, 1, "f"),
    ("metal4", 12.0, 0.65, 0, "f"),
])
def test_wide_space(capsys, layer, wide, space, code, rule):
    # A 0.5 um line over a 2 um run is wide (.e), a 12 um line over 12 um very wide (.f)
    run = 2.0 if rule == "e" else 12.0
    path = build(f"wide_{rule}_{layer}_{space}", line_pair(METALS[layer], wide, space, run))
    result, figures, _ = check(capsys, path)
    assert result == code
    number = layer[-1]
    other = "f" if rule == "e" else "e"
    assert figures[f"{layer} M{number}.{rule} violations"] == str(code)
    assert figures[f"{layer} M{number}.{other} violations"] == "0"
    assert float(figures[f"{layer} wide_space_min_um"]) == pytest.approx(space, abs=0.0005)
    assert figures[f"{layer} wide_violations"] == str(code)
    assert_quiet_except(figures, layer)


def test_wide_space_between_two_wide_lines(capsys):
    path = build("wide_both", line_pair(METALS["metal1"], 0.5, 0.21, 2.0, narrow=0.5))
    result, figures, _ = check(capsys, path)
    assert result == 1
    assert figures["metal1 wide_violations"] == "1"
    assert float(figures["metal1 wide_space_min_um"]) == pytest.approx(0.21, abs=0.0005)


def test_wide_space_every_layer(capsys):
    shapes = []
    for index, layer in enumerate(["metal1", "metal2", "metal3", "metal4", "metal5"]):
        shapes += line_pair(METALS[layer], 0.5, 0.201 + 0.002 * index, 2.0, x=10.0 * index)
    path = build("wide_every_layer", shapes)
    result, figures, _ = check(capsys, path)
    assert result == 1
    for index, layer in enumerate(["metal1", "metal2", "metal3", "metal4", "metal5"]):
        assert float(figures[f"{layer} wide_space_min_um"]) == pytest.approx(0.201 + 0.002 * index, abs=0.0005)
        assert figures[f"{layer} wide_violations"] == "1"


@pytest.mark.parametrize("name, layer, wide, space, run", [
    ("metal1_at_width", "metal1", 0.3, 0.19, 5.0),
    ("metal2_narrow", "metal2", 0.35, 0.22, 5.0),
    ("metal1_short_run", "metal1", 0.5, 0.19, 0.9),
    ("metal1_run_at_limit", "metal1", 0.5, 0.19, 1.0),
])
def test_wide_space_not_flagged(capsys, name, layer, wide, space, run):
    path = build(f"narrow_{name}", line_pair(METALS[layer], wide, space, run))
    result, figures, _ = check(capsys, path)
    assert result == 0
    assert figures[f"{layer} wide_violations"] == "0"
    assert figures[f"{layer} wide_space_min_um"] == "none"


def test_metal1_threshold_below_metal2(capsys):
    # A 0.35 um line is wide on Metal1 only
    path = build("threshold_metal1", line_pair(METALS["metal1"], 0.35, 0.21, 2.0))
    result, figures, _ = check(capsys, path)
    assert result == 1
    assert figures["metal1 M1.e violations"] == "1"


# Wide-metal space, lines and runs above 10 um

@pytest.mark.parametrize("name, wide, run", [("narrow", 9.0, 12.0), ("short_run", 12.0, 8.0)])
def test_very_wide_space_not_flagged(capsys, name, wide, run):
    path = build(f"very_wide_{name}", line_pair(METALS["metal2"], wide, 0.55, run))
    result, figures, _ = check(capsys, path)
    assert result == 0
    assert figures["metal2 M2.f violations"] == "0"
    assert float(figures["metal2 wide_space_min_um"]) == pytest.approx(0.55, abs=0.0005)


# TopMetal2 TM2.bR

@pytest.mark.parametrize("name, wide, space, run, code", [
    ("fail", 6.0, 4.9, 60.0, 1),
    ("pass", 6.0, 5.1, 60.0, 0),
    ("narrow", 4.0, 4.9, 60.0, 0),
    ("short_run", 6.0, 4.9, 40.0, 0),
])
def test_topmetal2_space(capsys, name, wide, space, run, code):
    path = build(f"topmetal2_{name}", line_pair(METALS["topmetal2"], wide, space, run, narrow=2.0))
    result, figures, _ = check(capsys, path)
    assert result == code
    assert figures["topmetal2 TM2.bR violations"] == str(code)
    assert_quiet_except(figures, "topmetal2")
    if name in ("fail", "pass"):
        assert float(figures["topmetal2 wide_space_min_um"]) == pytest.approx(space, abs=0.0005)


def test_topmetal2_inductor_exempt(capsys):
    shapes = line_pair(METALS["topmetal2"], 6.0, 4.9, 60.0, narrow=2.0) + [(IND, (-5, -5, 20, 65))]
    path = build("topmetal2_inductor", shapes)
    result, figures, _ = check(capsys, path)
    assert result == 0
    assert figures["topmetal2 wide_violations"] == "0"


def test_topmetal1_is_not_topmetal2(capsys):
    path = build("topmetal1", line_pair(TOPMETAL1, 6.0, 4.9, 60.0, narrow=2.0) + tie(0, -10))
    result, figures, _ = check(capsys, path)
    assert result == 0
    assert_quiet_except(figures, None)


# Command line and bad input

def run_script(*args):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)],
        capture_output=True, text=True,
    )
    print(result.stdout + result.stderr)
    return result


def test_command_line_fail_and_pass():
    failing = build("cli_fail", line_pair(METALS["metal1"], 0.5, 0.21, 2.0))
    result = run_script(failing)
    assert result.returncode == 1
    assert "metal1 wide_space_min_um = 0.210" in result.stdout
    assert "FAIL" in result.stdout

    passing = build("cli_pass", line_pair(METALS["metal1"], 0.5, 0.23, 2.0) + tie(0, 10))
    result = run_script(passing, "top")
    assert result.returncode == 0
    assert result.stdout.rstrip().endswith("PASS")


def test_missing_file():
    result = run_script(CASES / "rules_missing.gds")
    assert result.returncode != 0
    assert "no GDS file" in result.stderr
    assert "PASS" not in result.stdout


def test_garbled_file():
    path = CASES / "rules_garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 20)
    result = run_script(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "PASS" not in result.stdout


def test_truncated_file():
    whole = build("whole", line_pair(METALS["metal1"], 0.5, 0.23, 2.0)).read_bytes()
    path = CASES / "rules_truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run_script(path)
    assert result.returncode != 0
    assert "PASS" not in result.stdout


def test_empty_file():
    path = CASES / "rules_empty.gds"
    path.write_bytes(b"")
    result = run_script(path)
    assert result.returncode != 0
    assert "empty" in result.stderr


@pytest.mark.parametrize("name, tops, extra, message", [
    ("no_top", (), (), "no top cell"),
    ("no_shapes", ("top",), (), "holds no shapes"),
    ("two_tops", ("top", "other"), (), "several top cells"),
    ("wrong_top", ("top",), ("nocell",), "no cell named nocell"),
    ("other_layers", ("top",), (), "no shapes on any checked layer"),
])
def test_bad_top_cell(capsys, name, tops, extra, message):
    shapes = {
        "no_shapes": [],
        "other_layers": line_pair(TOPMETAL1, 6.0, 4.9, 60.0, narrow=2.0),
    }.get(name, line_pair(METALS["metal1"], 0.5, 0.23, 2.0))
    path = build(name, shapes, tops=tops)
    result, _, error = check(capsys, path, *extra)
    assert result != 0
    assert message in error


# Layers and values agree with the kit

def test_layers_match_kit():
    properties = (KLAYOUT_TECH / "sg13g2.lyp").read_text()
    sources = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", properties))
    names = {
        "activ": "Activ.drawing",
        "nsd_block": "nSD.block",
        "psd": "pSD.drawing",
        "ind": "IND.drawing",
        "nwell": "NWell.drawing",
        "pwell_block": "PWell.block",
        "digisub": "DigiSub.drawing",
        "metal1": "Metal1.drawing",
        "metal2": "Metal2.drawing",
        "metal3": "Metal3.drawing",
        "metal4": "Metal4.drawing",
        "metal5": "Metal5.drawing",
        "topmetal2": "TopMetal2.drawing",
    }
    assert set(names) == set(rule_check.LAYERS)
    for key, name in names.items():
        assert sources[name] == "%d/%d" % rule_check.LAYERS[key], name


def test_values_match_kit():
    values = json.loads((KLAYOUT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rule_check.LU_B_DISTANCE == values["LU_b"]
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for number in range(2, 6):
        keys[f"M{number}.e"] = "Mn_e"
        keys[f"M{number}.f"] = "Mn_f"
    assert {rule[1] for rule in rule_check.WIDE_RULES} == set(keys)
    for _, rule, space, width, run in rule_check.WIDE_RULES:
        key = keys[rule]
        assert (space, width, run) == (values[key], values[f"{key}_w"], values[f"{key}_cr"]), rule
