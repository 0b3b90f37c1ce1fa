# Mismatch model tests

import math
import os
from pathlib import Path

import pytest

from model.mismatch import PAIRS, kit_figures, offset_sigma, pair_terms
from model.params import ModelError

CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

CORNER = """* model test kit, MOS corners
.LIB mos_tt_mismatch
  .param sg13g2_hv_nmos_vfbo = 1.0
  .include sg13g2_moshv_mismatch.lib
  .include sg13g2_moshv_mod_mismatch.lib
.ENDL mos_tt_mismatch
"""

SUBCIRCUIT = """.subckt {kind} d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
N{kind} d g s b {prefix}_psp
  + w='agauss(w, {prefix}_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + l='agauss(l, {prefix}_dl_mm, (mm_ok != 1 ? 0 : 1))'
  + nf='ng' mult='m'
  + delvto='agauss(0, {prefix}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
  + factuo='agauss(1, {prefix}_factuo_mm/sqrt({area}), (mm_ok != 1 ? 0 : 1))'
.ends
"""

# Round figures that make the closed forms easy to check by hand
ROUND = {"delvto": "0.01", "factuo": "0.002", "dw": "0", "dl": "0"}


def write_kit(name, figures=ROUND, drop=(), area="m*l*w*1e12"):
    """Write a small kit with the given draws under tests/cases."""
    models = CASES / name / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True, exist_ok=True)
    (models / "cornerMOShv.lib").write_text(CORNER)
    lines = ["* model test kit, mismatch draws"]
    subcircuits = []
    for kind in ("sg13_hv_nmos", "sg13_hv_pmos"):
        prefix = "sg13g2_" + kind.removeprefix("sg13_")
        for part, value in figures.items():
            if f"{prefix}_{part}_mm" not in drop:
                lines.append(f".param {prefix}_{part}_mm = {value}")
        subcircuits.append(SUBCIRCUIT.format(kind=kind, prefix=prefix, area=area))
    (models / "sg13g2_moshv_mismatch.lib").write_text("\n".join(lines) + "\n")
    (models / "sg13g2_moshv_mod_mismatch.lib").write_text("\n".join(subcircuits))
    print(f"wrote kit {name}")
    return CASES / name


def device(kind="sg13_hv_nmos", w="100u", l="1u", ng="10", gm=1e-3, current=1e-4, z=1000.0):
    return {
        "kind": kind,
        "size": {"w": w, "l": l, "ng": ng},
        "id": current,
        "op": {"gm": gm},
        "z_out": z,
    }


def pair_params(first, second=None):
    return {"devices": {"ma": first, "mb": second or dict(first)}}


def all_pairs(**sizes):
    devices = {}
    for pair in PAIRS:
        for sign, name in zip((1, -1), pair):
            devices[name] = device(z=sign * 1000.0, **sizes)
    return {"devices": devices}


def test_installed_kit_gives_its_figures():
    figures = kit_figures(PDK_ROOT)
    nmos, pmos = figures["sg13_hv_nmos"], figures["sg13_hv_pmos"]
    print(f"nmos A_VT {nmos.a_vt * 1e3:.2f} mV um, A_beta {nmos.a_beta * 100:.3f} % um")
    print(f"pmos A_VT {pmos.a_vt * 1e3:.2f} mV um, A_beta {pmos.a_beta * 100:.3f} % um")
    assert (nmos.vt, nmos.beta, nmos.width, nmos.length) == (0.007, 0.005, 3e-9, 3e-9)
    assert (pmos.vt, pmos.beta, pmos.width, pmos.length) == (0.0045, 0.004, 3e-9, 3e-9)
    assert nmos.a_vt == pytest.approx(9.8995e-3, rel=1e-4)
    assert pmos.a_beta == pytest.approx(5.6569e-3, rel=1e-4)


def test_single_pair_gives_the_pelgrom_closed_form():
    figures = kit_figures(write_kit("model_kit_round"))
    terms = pair_terms(pair_params(device()), figures, pairs=(("ma", "mb"),))["ma_mb"]
    print(f"pair terms {terms}")

    # sigma_dVT = sqrt(2) 10 mV um / 10 um, sigma_dbeta/beta = sqrt(2) 0.2 % um / 10 um
    sigma_dvt = math.sqrt(2) * 0.01 / 10
    sigma_dbeta = math.sqrt(2) * 0.002 / 10
    expected = 1000 * math.hypot(1e-3 * sigma_dvt, 1e-4 * sigma_dbeta)
    share = math.sqrt(sum(value**2 for value in terms.values()))
    assert terms["vt"] == pytest.approx(1000 * 1e-3 * sigma_dvt, rel=1e-12)
    assert terms["size"] == 0
    assert share == pytest.approx(expected, rel=1e-12)


def test_sigma_halves_when_the_area_quadruples():
    figures = kit_figures(write_kit("model_kit_round"))
    small = pair_terms(pair_params(device(w="100u")), figures, pairs=(("ma", "mb"),))["ma_mb"]
    large = pair_terms(pair_params(device(w="400u")), figures, pairs=(("ma", "mb"),))["ma_mb"]
    print(f"W 100u: {small['vt'] * 1e3:.4f} mV, W 400u: {large['vt'] * 1e3:.4f} mV")
    for key in ("vt", "beta"):
        assert large[key] == pytest.approx(small[key] / 2, rel=1e-12)

    # Double both W and L, since the kit's size draws fall with each alone, not with the area
    figures = kit_figures(PDK_ROOT)
    small = pair_terms(pair_params(device(w="100u", l="1u")), figures, pairs=(("ma", "mb"),))["ma_mb"]
    large = pair_terms(pair_params(device(w="200u", l="2u")), figures, pairs=(("ma", "mb"),))["ma_mb"]
    print(f"installed kit, terms at 100u/1u {small}, at 200u/2u {large}")
    for key in ("vt", "beta", "size"):
        assert large[key] == pytest.approx(small[key] / 2, rel=1e-12)


def test_fingers_leave_the_sigma_alone():
    figures = kit_figures(PDK_ROOT)
    one = pair_terms(pair_params(device(ng="1")), figures, pairs=(("ma", "mb"),))
    ten = pair_terms(pair_params(device(ng="10")), figures, pairs=(("ma", "mb"),))
    print(f"ng 1 {one}, ng 10 {ten}")
    assert one == ten


def test_pairs_add_in_power():
    root = write_kit("model_kit_round")
    total, shares = offset_sigma(all_pairs(), root)
    print(f"total {total * 1e3:.4f} mV, shares {shares}")
    assert set(shares) == {"mf1_mf2", "ms1_ms2", "mp1_mp2", "m3_m4"}
    single = shares["mf1_mf2"]
    assert all(share == pytest.approx(single, rel=1e-12) for share in shares.values())
    assert total == pytest.approx(2 * single, rel=1e-12)


def test_missing_kit_parameter_fails():
    root = write_kit("model_kit_no_delvto", drop=("sg13g2_hv_pmos_delvto_mm",))
    with pytest.raises(ModelError, match="sg13g2_hv_pmos_delvto_mm"):
        kit_figures(root)
    print("a kit without the pmos delvto draw is refused")


def test_missing_kit_fails():
    with pytest.raises(ModelError, match="missing"):
        kit_figures(CASES / "nokit")
    print("a kit root with no models is refused")


def test_unknown_scaling_fails():
    root = write_kit("model_kit_other_scaling", area="l*w*1e12")
    with pytest.raises(ModelError, match="factuo"):
        kit_figures(root)
    print("a kit that scales factuo otherwise is refused")


def test_device_without_z_out_or_operating_point_fails():
    figures = kit_figures(write_kit("model_kit_round"))
    bare = device()
    del bare["z_out"]
    with pytest.raises(ModelError, match="z_out"):
        pair_terms(pair_params(bare, device()), figures, pairs=(("ma", "mb"),))
    blind = device()
    del blind["op"]
    with pytest.raises(ModelError, match="gm"):
        pair_terms(pair_params(device(), blind), figures, pairs=(("ma", "mb"),))
    with pytest.raises(ModelError, match="no device"):
        pair_terms({"devices": {"ma": device()}}, figures, pairs=(("ma", "mb"),))
    print("devices without z_out, operating point or partner are refused")
