# Weak-nonlinearity EMI offset

from dataclasses import dataclass

import numpy as np

from model.params import ModelError, device_table, net_phasors

GROUPS = ("pair", "mirror", "follower", "output")


def rectified_current(hessian, phasors):
    """DC current of a device driven by sines of the given phasors.

    I = I0 + g.x + x.H.x / 2, and the mean of x_i x_j over one period is
    Re(X_i conj(X_j)) / 2, so the rectified current is Re(X^H H X) / 4.
    """
    hessian = np.asarray(hessian, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if hessian.shape != (phasors.size, phasors.size):
        raise ModelError(
            f"hessian of shape {hessian.shape} does not fit {phasors.size} phasors"
        )
    return 0.25 * float(np.real(np.conj(phasors) @ hessian @ phasors))


@dataclass(frozen=True)
class Terms:
    freq: float
    amplitude: float
    devices: dict
    groups: dict

    @property
    def offset(self):
        return sum(self.groups.values())


def terms(params, freq, amplitude):
    """Signed shift of OUT from each device and each group, in volts.

    Each device carries its own rectified channel current delta_k, and the
    loop turns it into a DC shift of OUT through z_k, the DC transfer from a
    current across that device to OUT:

        dV_OUT = sum_k z_k * delta_k,   delta_k = A^2 Re(H^H G_k H) / 4

    with H the transfers from the generator to the device's nets (H_F at G1
    and G2, Hc at TAIL, the mirror diode's at D1, Hd at D2, and VDD's own
    for a generator on the supply pin) and G_k the device's second
    derivatives against those nets.
    """
    if not amplitude > 0:
        raise ModelError("amplitude must be positive")
    phasors = net_phasors(params, freq)
    per_device = {}

    # Groups other than the input stage's four, such as the bias generator's,
    # come after them
    groups = dict.fromkeys(GROUPS, 0.0)
    for name, device in device_table(params).items():
        drive = amplitude * np.array([phasors[net] for net in device["nets"]])
        delta = rectified_current(device["hessian"], drive)
        shift = device["z_out"] * delta
        per_device[name] = shift
        groups[device["group"]] = groups.get(device["group"], 0.0) + shift
    return Terms(freq, amplitude, per_device, groups)


def sweep(params, freqs, amplitude):
    """Terms at each frequency, in the order asked."""
    return [terms(params, freq, amplitude) for freq in freqs]


def sweep_amplitude(params, freq, amplitudes):
    """Terms at each amplitude, in the order asked."""
    return [terms(params, freq, amplitude) for amplitude in amplitudes]


def follower_transfer(params, freq):
    """H_F at both followers: G2 over INP and G1 over INN."""
    phasors = net_phasors(params, freq)
    return phasors["g2"] / phasors["inp"], phasors["g1"] / phasors["inn"]


def pair_transfers(params, freq):
    """Hc (TAIL over the gates' common mode) and Hd (D2 and D1 over their difference)."""
    phasors = net_phasors(params, freq)
    common = (phasors["g1"] + phasors["g2"]) / 2
    difference = phasors["g2"] - phasors["g1"]
    return {
        "hc": phasors["tail"] / common,
        "hd_d1": phasors["d1"] / difference,
        "hd_d2": phasors["d2"] / difference,
    }


def square_law_limit(amplitudes, quasi_static, square_law, tolerance=0.10):
    """Least amplitude where the terms leave the A^2 law by more than tolerance.

    quasi_static and square_law map each device to its shift at each
    amplitude, the first from the device's current averaged over one period
    of the drive, the second from its second derivatives. The departure is
    summed over devices and taken against the sum of their magnitudes, so a
    small term that bends does not set the limit. Returns None where every
    amplitude stays inside.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size < 2 or np.any(np.diff(amplitudes) <= 0):
        raise ModelError("amplitudes must be at least two increasing values")
    if set(quasi_static) != set(square_law) or not square_law:
        raise ModelError("quasi-static and square-law shifts name different devices")
    departure = np.zeros_like(amplitudes)
    magnitude = np.zeros_like(amplitudes)
    for name, law in square_law.items():
        law = np.asarray(law, dtype=float)
        exact = np.asarray(quasi_static[name], dtype=float)
        if law.shape != amplitudes.shape or exact.shape != amplitudes.shape:
            raise ModelError(f"shifts of {name} do not fit the amplitudes")
        if not (np.all(np.isfinite(law)) and np.all(np.isfinite(exact))):
            raise ModelError(f"shifts of {name} are not finite")
        departure += np.abs(exact - law)
        magnitude += np.abs(law)
    if np.any(magnitude <= 0):
        raise ModelError("every square-law shift is zero, no limit can be read")
    share = departure / magnitude
    outside = np.nonzero(share > tolerance)[0]
    if outside.size == 0:
        return None
    index = outside[0]
    if index == 0:
        return float(amplitudes[0])

    # Interpolate the crossing in log amplitude
    low, high = share[index - 1], share[index]
    step = (tolerance - low) / (high - low)
    ratio = amplitudes[index] / amplitudes[index - 1]
    return float(amplitudes[index - 1] * ratio ** step)
