# Characteristics table tests

import shutil
from pathlib import Path

import pytest

from datasheet.table import TableError, build, main

CASES = Path(__file__).parent / "cases" / "datasheet"
LIMITS = CASES / "ibastil.limits.toml"
CONFIG = CASES / "ibastil.toml"
PENDING = CASES / "pending"
GOOD = CASES / "good"
DESIGN = "the design of a test tree"


def table_rows(text):
    # Split the list-table into rows of cell texts
    rows = []
    for line in text.splitlines():
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[6:].strip())
    header = rows[0]
    return {row[0]: dict(zip(header, row)) for row in rows[1:]}


def test_good_values_give_known_rows():
    rows = table_rows(build(GOOD / "values.csv", LIMITS, PENDING, CONFIG, DESIGN))
    print(f"table has rows {', '.join(rows)}")
    assert list(rows) == ["noise_100khz", "offset_sigma", "dc_gain", "headroom", "ct_residual", "startup",
                          "model_agreement", "input_cap_100mhz", "input_cap_800mhz", "gain2_phase_margin",
                          "gain2_cf_phase_margin", "supply_pin_offset", "psrr_1khz", "psrr_100khz",
                          "en_low_supply", "en_low_out_leakage", "enable_time"]

    # Corners and limits
    noise = rows["noise_100khz"]
    assert (noise["Min"], noise["Typ (tt)"], noise["Max"]) == ("12.6", "14.7", "19.4")
    assert (noise["Min limit"], noise["Max limit"], noise["Unit"]) == ("", "25", "nV/rtHz")
    assert noise["Corners"] == "all four"
    gain = rows["dc_gain"]
    assert (gain["Min"], gain["Typ (tt)"], gain["Max"], gain["Min limit"]) == ("69.9", "74.4", "75.1", "65")

    # One value at tt, one at another corner, a sweep and no limit
    offset = rows["offset_sigma"]
    assert (offset["Min"], offset["Typ (tt)"], offset["Max"]) == ("", "0.979", "")
    assert offset["Corners"] == "tt, 30 samples"
    headroom = rows["headroom"]
    assert (headroom["Min"], headroom["Typ (tt)"], headroom["Max"], headroom["Corners"]) == ("461", "", "461", "ss_cold")
    startup = rows["startup"]
    assert (startup["Min"], startup["Typ (tt)"], startup["Max"]) == ("0", "0.743", "1.21")
    assert startup["Corners"] == "all four, ramp_us 1 and 1000"
    residual = rows["ct_residual"]
    assert (residual["Min limit"], residual["Max limit"], residual["Unit"]) == ("", "", "\\%")
    assert (residual["Min"], residual["Max"]) == ("-16.1", "10.2")

    # Reported rows of the configuration, with the input capacitance at 1 MHz left out
    for name, expected in (("input_cap_100mhz", ("1.74", "1.83", "1.96", "pF")),
                           ("input_cap_800mhz", ("1.66", "1.72", "1.85", "pF")),
                           ("gain2_phase_margin", ("24.6", "28.3", "35.2", "deg"))):
        row = rows[name]
        assert (row["Min"], row["Typ (tt)"], row["Max"], row["Unit"]) == expected
        assert (row["Min limit"], row["Max limit"], row["Corners"]) == ("", "", "all four")

    # Supply rows, the offset with the project's own limit
    supply = rows["supply_pin_offset"]
    assert (supply["Min"], supply["Typ (tt)"], supply["Max"], supply["Max limit"]) == ("0.000908", "0.00137",
                                                                                        "0.00345", "50")
    psrr = rows["psrr_100khz"]
    assert (psrr["Min"], psrr["Typ (tt)"], psrr["Max"], psrr["Unit"]) == ("90.9", "100", "111", "dB")


def test_sources_follow_the_run_folders():
    rows = table_rows(build(GOOD / "values.csv", LIMITS, PENDING, CONFIG, DESIGN))
    sources = {name: row["Source"] for name, row in rows.items()}
    print(f"sources {sources}")
    assert sources["noise_100khz"] == "schematic"
    assert sources["offset_sigma"] == "extracted layout"
    assert sources["dc_gain"] == "extracted layout"
    assert sources["model_agreement"] == "model"
    assert sources["input_cap_800mhz"] == "extracted layout"
    assert sources["gain2_phase_margin"] == "extracted layout"
    assert rows["model_agreement"]["Corners"] == "not measured, pending"


@pytest.mark.parametrize("case, message", [
    ("missing_row.csv", r"row noise_100khz: figure noise\.en_nv is absent"),
    ("missing_corner.csv", r"row dc_gain: figure loopgain\.gain_db is absent at ff_hot"),
    ("missing_reported_row.csv", r"row gain2_phase_margin: figure gain2\.gain2_pm_deg is absent from"),
    ("missing_corner_reported.csv", r"row gain2_phase_margin: figure gain2\.gain2_pm_deg is absent at ss_hot"),
])
def test_missing_figure_is_named(case, message):
    print(f"values of {case}")
    with pytest.raises(TableError, match=message):
        build(CASES / case, LIMITS, PENDING, CONFIG, DESIGN, runs=GOOD)


def test_configuration_without_a_reported_row_fails(tmp_path):
    print("configuration without the 800 MHz input capacitance")
    config = tmp_path / "ibastil.toml"
    text = CONFIG.read_text()
    start = text.index('[[spec]]\nname = "input_cap_800mhz"')
    config.write_text(text[:start] + text[text.index("[[spec]]", start + 1):])
    with pytest.raises(TableError, match=r"no \[\[spec\]\] row input_cap_800mhz"):
        build(GOOD / "values.csv", LIMITS, PENDING, config, DESIGN)


def test_missing_configuration_fails(tmp_path):
    print("configuration file that does not exist")
    with pytest.raises(TableError, match="no configuration file"):
        build(GOOD / "values.csv", LIMITS, PENDING, tmp_path / "ibastil.toml", DESIGN)


def test_garbled_line_is_named():
    print("values with line 7 cut off")
    with pytest.raises(TableError, match=r"line 7 has 3 fields, expected 5"):
        build(CASES / "garbled.csv", LIMITS, PENDING, CONFIG, DESIGN, runs=GOOD)


def test_unmeasured_row_needs_its_pending_key(tmp_path):
    print("pending list without the model row")
    pending = tmp_path / "pending"
    pending.write_text("model  the model is not built yet\n")
    with pytest.raises(TableError, match=r"row model_agreement: figure model\.agreement_db is absent"):
        build(GOOD / "values.csv", LIMITS, pending, CONFIG, DESIGN)


def test_missing_values_file_fails():
    print("values file that does not exist")
    with pytest.raises(TableError, match="no values file"):
        build(CASES / "none.csv", LIMITS, PENDING, CONFIG, DESIGN, runs=GOOD)


def test_command_writes_the_table_and_refuses_garbage(tmp_path, capsys):
    out = tmp_path / "characteristics.rst"
    common = ["--limits", str(LIMITS), "--pending", str(PENDING), "--config", str(CONFIG), "--out", str(out),
              "--design", DESIGN]
    assert main([str(GOOD / "values.csv"), *common]) == 0
    first = out.read_text().splitlines()[0]
    print(f"first line: {first}")
    assert first == f".. Generated by datasheet/table.py from {GOOD / 'values.csv'}."
    title = out.read_text().splitlines()[2]
    print(f"title: {title}")
    assert title.startswith(f".. list-table:: Electrical characteristics of {DESIGN}, figures from ")

    out.unlink()
    assert main([str(CASES / "garbled.csv"), "--runs", str(GOOD), *common]) == 1
    assert "line 7 has 3 fields" in capsys.readouterr().err
    assert not out.exists()


def test_a_table_that_names_no_design_is_refused():
    print("design name of blanks only")
    with pytest.raises(TableError, match="no design is named"):
        build(GOOD / "values.csv", LIMITS, PENDING, CONFIG, "  ")


def test_runs_that_mix_schematic_and_drawn_leaves_fail(tmp_path):
    print("gain2 run with stage2 as a schematic and the other leaves drawn")
    runs = tmp_path / "runs"
    shutil.copytree(GOOD, runs)
    cells = runs / "gain2" / "tt" / "cells.spice"
    cells.write_text(cells.read_text().replace("* stage2, extracted by Magic", "* stage2"))
    with pytest.raises(TableError, match=r"gain2: runs of one bench mix schematics and extracted leaves"):
        build(GOOD / "values.csv", LIMITS, PENDING, CONFIG, DESIGN, runs=runs)


def test_a_run_on_the_product_netlist_is_the_extracted_macro(tmp_path):
    print("gain2 runs on the macro's product netlist")
    runs = tmp_path / "runs"
    shutil.copytree(GOOD, runs)
    for cells in (runs / "gain2").glob("*/cells.spice"):
        cells.write_text("* The cells of bench gain2\n* ibastil, extracted by the project\n* ibastil\n"
                         ".subckt ibastil VDD VSS INP INN OUT IBIAS EN\n.ends ibastil\n")
    rows = table_rows(build(GOOD / "values.csv", LIMITS, PENDING, CONFIG, DESIGN, runs=runs))
    assert rows["gain2_phase_margin"]["Source"] == "extracted macro"
    assert rows["dc_gain"]["Source"] == "extracted layout"
