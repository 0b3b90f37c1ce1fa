# Offset sigma from the kit's mismatch

import math
import re
from dataclasses import dataclass
from pathlib import Path

from model.params import ModelError

KINDS = ("sg13_hv_nmos", "sg13_hv_pmos")
PAIRS = (("mf1", "mf2"), ("ms1", "ms2"), ("mp1", "mp2"), ("m3", "m4"))
MODELS = Path("ihp-sg13g2", "libs.tech", "ngspice", "models")
CORNER_LIBRARY = "cornerMOShv.lib"
SECTION = "mos_tt_mismatch"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass(frozen=True)
class Figures:
    """Mismatch of one kind as the kit draws it, per device.

    vt is the sigma of VT of a device of 1 um2 (V um) and beta that of
    beta/beta (um); both fall as 1/sqrt(m w l) with w the total width over
    all fingers. width and length are sigmas of the drawn w and l (m), the
    same for every device whatever its size.
    """

    kind: str
    vt: float
    beta: float
    width: float
    length: float

    @property
    def a_vt(self):
        """Pelgrom A_VT of a pair, sigma(dVT) sqrt(W L), in V um."""
        return math.sqrt(2) * self.vt

    @property
    def a_beta(self):
        """Pelgrom A_beta of a pair, sigma(dbeta/beta) sqrt(W L), in um."""
        return math.sqrt(2) * self.beta


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", str(text).strip().lower())
    if match is None:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ModelError(f"kit file {path} is missing") from None


def section_includes(library, section):
    """Files that one .LIB section of a corner library includes."""
    text = read_text(library)
    found = re.search(
        rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL
    )
    if found is None:
        raise ModelError(f"{library} has no section {section}")
    names = re.findall(r"^\s*\.include\s+['\"]?([^\s'\"]+)", found.group(1), re.IGNORECASE | re.MULTILINE)
    if not names:
        raise ModelError(f"section {section} of {library} includes no file")
    return [library.parent / name for name in names]


def kit_parameters(paths, names):
    """Numeric values of the named .param lines in the given files."""
    pattern = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    values = {}
    for path in paths:
        for name, value in pattern.findall(read_text(path)):
            name = name.lower()
            if name not in names:
                continue
            number = spice_number(value)
            if name in values and values[name] != number:
                raise ModelError(f"kit parameter {name} is set twice, to {values[name]:g} and {number:g}")
            values[name] = number
    return values


def check_scaling(text, kind, prefix):
    """Fail unless the kit's subcircuit scales the draws as the model assumes."""
    block = re.search(rf"^\.subckt\s+{kind}\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if block is None:
        raise ModelError(f"the kit's mismatch models hold no subcircuit {kind}")
    body = re.sub(r"\s+", "", block.group(1))
    expected = {
        "delvto": f"delvto='agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12)",
        "factuo": f"factuo='agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12)",
        "w": f"w='agauss(w,{prefix}_dw_mm,",
        "l": f"l='agauss(l,{prefix}_dl_mm,",
    }
    for name, form in expected.items():
        if form not in body:
            raise ModelError(f"{kind} draws {name} in a form the model does not know")


def kit_figures(pdk_root, section=SECTION):
    """A_VT, A_beta and size sigmas of both kinds, read from the kit."""
    if not pdk_root:
        raise ModelError("no kit root given")
    library = Path(pdk_root) / MODELS / CORNER_LIBRARY
    paths = section_includes(library, section)

    # Read subcircuits and draws
    subcircuits = "\n".join(read_text(path) for path in paths)
    names = {
        kind: [f"sg13g2_{kind.removeprefix('sg13_')}_{part}_mm" for part in ("delvto", "factuo", "dw", "dl")]
        for kind in KINDS
    }
    values = kit_parameters(paths, {name for group in names.values() for name in group})

    # Check scaling, take draws
    figures = {}
    for kind in KINDS:
        check_scaling(subcircuits, kind, names[kind][0].removesuffix("_delvto_mm"))
        missing = [name for name in names[kind] if name not in values]
        if missing:
            raise ModelError(f"section {section} of {library} sets no {', '.join(missing)}")
        figures[kind] = Figures(kind, *(values[name] for name in names[kind]))
    return figures


def device_area(device):
    """m w l in um2, with w the total width over all fingers."""
    size = device.get("size")
    if not size or "w" not in size or "l" not in size:
        raise ModelError("device has no size w and l")
    width, length = spice_number(size["w"]), spice_number(size["l"])
    count = spice_number(size.get("m", 1))
    if not (width > 0 and length > 0 and count > 0):
        raise ModelError(f"device size {size} is not positive")
    return count * width * length * 1e12, width, length


def device_terms(device, figures):
    """Sigma of one device's drain current from each mechanism, in A.

    sigma_VT = vt / sqrt(m w l), sigma_beta/beta = beta / sqrt(m w l), and
    the drawn size adds sigma_w / w and sigma_l / l to beta/beta, so

        sigma_I^2 = (gm sigma_VT)^2 + (I sigma_beta/beta)^2 + (I sigma_w/w)^2 + (I sigma_l/l)^2
    """
    kind = device.get("kind")
    if kind not in figures:
        raise ModelError(f"no mismatch figures for kind {kind}")
    figure = figures[kind]
    area, width, length = device_area(device)
    try:
        gm = abs(float(device["op"]["gm"]))
        current = abs(float(device["id"]))
    except (KeyError, TypeError, ValueError):
        raise ModelError("device has no operating point gm and id") from None
    if not (math.isfinite(gm) and math.isfinite(current)):
        raise ModelError("device has a non-finite gm or id")
    return {
        "vt": gm * figure.vt / math.sqrt(area),
        "beta": current * figure.beta / math.sqrt(area),
        "size": current * math.hypot(figure.width / width, figure.length / length),
    }


def pair_terms(params, figures, pairs=PAIRS):
    """Sigma at OUT of each pair from each mechanism, in V.

    The two devices draw apart, so a pair's share is the power sum of
    z_k sigma_I,k over both. With matched devices it is the pair form
    |z| sqrt((gm sigma_dVT)^2 + (I sigma_dbeta/beta)^2), with
    sigma_dVT = A_VT / sqrt(W L) and sigma_dbeta/beta = A_beta / sqrt(W L)
    widened by the size terms.
    """
    devices = params.get("devices", {})
    terms = {}
    for pair in pairs:
        sums = {"vt": 0.0, "beta": 0.0, "size": 0.0}
        for name in pair:
            if name not in devices:
                raise ModelError(f"parameter set has no device {name}")
            device = devices[name]
            try:
                transfer = float(device["z_out"])
            except (KeyError, TypeError, ValueError):
                raise ModelError(f"device {name} has no z_out") from None
            if not math.isfinite(transfer):
                raise ModelError(f"device {name} has a non-finite z_out")
            try:
                parts = device_terms(device, figures)
            except ModelError as error:
                raise ModelError(f"{name}: {error}") from None
            for key, sigma in parts.items():
                sums[key] += (transfer * sigma) ** 2
        terms["_".join(pair)] = {key: math.sqrt(value) for key, value in sums.items()}
    return terms


def offset_sigma(params, pdk_root):
    """Sigma of the follower's offset at OUT and each pair's share, in V.

    sigma^2 = sum over pairs of share^2, share^2 = sum of the pair's terms^2.
    """
    terms = pair_terms(params, kit_figures(pdk_root))
    shares = {pair: math.sqrt(sum(value**2 for value in parts.values())) for pair, parts in terms.items()}
    total = math.sqrt(sum(share**2 for share in shares.values()))
    return total, shares
