# Model parameter set

import json
from pathlib import Path

import numpy as np

DEVICE_KEYS = ("group", "kind", "nets", "hessian", "z_out")
NET_KEYS = ("dc", "real", "imag")


class ModelError(ValueError):
    """A parameter set that is incomplete or does not fit the model."""


def load(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no parameter file") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error.msg})") from None
    check(params)
    return params


def save(params, path):
    check(params)
    Path(path).write_text(json.dumps(params, indent=1, sort_keys=True))


def check(params):
    for key in ("corner", "freqs", "nets", "devices"):
        if key not in params:
            raise ModelError(f"parameter set has no '{key}'")
    freqs = np.asarray(params["freqs"], dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or not np.all(freqs > 0):
        raise ModelError("freqs must be a list of positive frequencies")
    if np.any(np.diff(freqs) <= 0):
        raise ModelError("freqs must increase")
    for net, values in params["nets"].items():
        for key in NET_KEYS:
            if key not in values:
                raise ModelError(f"net {net} has no '{key}'")
        if len(values["real"]) != freqs.size or len(values["imag"]) != freqs.size:
            raise ModelError(f"net {net} holds a phasor count other than {freqs.size}")
    for name, device in params["devices"].items():
        for key in DEVICE_KEYS:
            if key not in device:
                raise ModelError(f"device {name} has no '{key}'")
        count = len(device["nets"])
        if np.shape(device["hessian"]) != (count, count):
            raise ModelError(f"device {name} has a hessian that does not fit its {count} nets")
        for net in device["nets"]:
            if net not in params["nets"]:
                raise ModelError(f"device {name} names net {net}, which has no phasor")
        values = [device["z_out"], *np.ravel(device["hessian"])]
        if not all(value is not None and np.isfinite(value) for value in values):
            raise ModelError(f"device {name} holds a missing or non-finite value")


def device_table(params):
    return params["devices"]


def net_phasors(params, freq):
    """Phasor of every net per volt at the generator, at one of the run's frequencies."""
    freqs = np.asarray(params["freqs"], dtype=float)
    index = int(np.argmin(np.abs(np.log(freqs / freq))))
    if abs(freqs[index] / freq - 1) > 1e-6:
        raise ModelError(f"no AC point at {freq:g} Hz in the parameter set")
    return {
        net: complex(values["real"][index], values["imag"][index])
        for net, values in params["nets"].items()
    }
