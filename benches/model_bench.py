# Model bench: block simulations, model and agreement

import argparse
import cmath
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import live
from measure.offset import NoFigure, emi_offset
from measure.raw import RawError, vector
from model import emi, mismatch, netlist, noise, params as model_params, smallsignal

ROOT = Path(__file__).resolve().parents[1]
FIXED = {"vdd", "vss"}
NODES = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "out", "out": "out"}
SOURCE_OHMS = 50
SOLVED = ("inp", "g1", "g2", "tail")
TRANSFER_FREQS = (100e6, 800e6)
CELLS = {
    "emi_core": ("MF1", "MF2", "MS1", "MS2", "MP1", "MP2", "M3", "M4"),
    "stage1_load": ("MT",),
    "stage2": ("M7", "M6", "MCL"),
}
GROUP = {
    "MF1": "follower", "MF2": "follower", "MS1": "follower", "MS2": "follower",
    "MP1": "pair", "MP2": "pair", "MT": "pair",
    "M3": "mirror", "M4": "mirror",
    "M7": "output", "M6": "output", "MCL": "output",
}

# Stencil step, and the drive ladder for the square-law limit
STEP = 0.001
LADDER = (0.05, 0.1, 0.2, 0.4, 0.8, 1.2)
PHASES = 12
TRANSFER_SWEEP = "dec 5 1e-3 1e7"
SWEEP = "dec 20 1e6 1e9"
NOISE_FREQ = 1e5
LIMIT_EVERY = 5
OP_VALUES = tuple(dict.fromkeys(("ids", "gm", "gds", "gmb", "vth", "vdss", "vds", "vgs") + smallsignal.DEVICE_VALUES))

# Agreement transient, 200 mV at 100 MHz
FREQ = 100e6
AMPLITUDE = 0.2
T_ON = 0.3e-6
WINDOW_PERIODS = 20
DRIFT_LIMIT = 2e-5


class BenchError(Exception):
    """A block simulation failed or gave no usable figure."""


def node(net):
    return NODES.get(net, f"xdut.{net}")


def read_devices():
    """Transistors of the simulated cells, with sizes from their schematic netlists.

    The extracted core splits and renumbers its devices, so sizes come from
    the schematic that LVS matched it to.
    """
    devices = {}
    for cell, names in CELLS.items():
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}, run make netlist")
        lines = {line.split()[0].upper(): line.split() for line in path.read_text().splitlines()
                 if line[:1] in "xX"}
        for name in names:
            fields = lines.get(f"X{name}")
            if fields is None:
                raise BenchError(f"{path.name} has no device X{name}")
            sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            nets = [net.lower() for net in fields[1:5]]
            devices[name.lower()] = {
                "group": GROUP[name],
                "kind": fields[5],
                "terminals": dict(zip("dgsb", nets)),
                "size": {key: sizes[key] for key in ("w", "l", "ng")},
            }
    return devices


def moving_nets(device):
    nets = []
    for net in device["terminals"].values():
        if net not in FIXED and net not in nets:
            nets.append(net)
    return nets


def run_ngspice(deck, text):
    path = live.run_dir() / deck
    path.write_text(text)
    print(f"running {deck}", file=sys.stderr)
    done = subprocess.run(
        ["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
        env={**os.environ, "ROOT": str(ROOT)},
    )
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{deck} failed, see {path.with_suffix('.log')}")
    return log


def printed(log, names):
    values = {}
    for match in re.finditer(r"^(\S+)\s+=\s+(\S+)\s*$", log, re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing[:5])}")
    return {name: values[name.lower()] for name in names}


def deck_head(title):
    return "\n".join((
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
    ))


def loop_deck(devices, nets, sweeps):
    """Follower at its operating point: DC of every net, phasors, and z_k."""
    lines = [
        deck_head("Follower operating point and transfers"),
        f".include {ROOT}/spice/ibastil.spice",
        f".include {ROOT}/benches/op_rig.inc",
        ".param acin=1",
        "xdut VDD 0 INP OUT OUT IBIAS EN ibastil",
        f".include {ROOT}/benches/core_probes.inc",
        "",
        "* current across each device, for its transfer to OUT",
    ]
    for name, device in devices.items():
        terminals = device["terminals"]
        lines.append(f"iz_{name} {node(terminals['d'])} {node(terminals['s'])} dc 0 ac 0")
    lines += [".control", "set num_threads=1", "set numdgt=15", "set wr_singlescale",
              "set wr_vecnames", "op", f".include {ROOT}/benches/alive.inc",
              "if alive = 0", "  echo no figure: the amplifier is not alive", "  quit 1", "end"]
    for net in nets:
        lines.append(f"let dc_{net} = v({node(net)})")
        lines.append(f"print dc_{net}")

    # Interferer phasors per volt at the generator
    columns = " ".join(f"re_{net} im_{net}" for net in nets)
    for index, sweep in enumerate(sweeps):
        lines.append(f"ac {sweep}")
        for net in nets:
            lines.append(f"let re_{net} = real(v({node(net)}))")
            lines.append(f"let im_{net} = imag(v({node(net)}))")
        lines.append(f"wrdata phasors_{index}.txt {columns}")

    # Closed-loop transfer, for input-referred noise
    lines.append(f"ac {TRANSFER_SWEEP}")
    lines.append("let re_out = real(v(out))")
    lines.append("let im_out = imag(v(out))")
    lines.append("wrdata closed_loop.txt re_out im_out")

    # Transfer of a current across each device to OUT, from DC to 10 MHz
    lines.append("alter @vcm[acmag] = 0")
    for name in devices:
        lines.append(f"alter @iz_{name}[acmag] = 1")
        lines.append(f"ac {TRANSFER_SWEEP}")
        lines.append("let re_out = real(v(out))")
        lines.append("let im_out = imag(v(out))")
        lines.append(f"wrdata z_{name}.txt re_out im_out")
        lines.append(f"alter @iz_{name}[acmag] = 0")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(name, columns, scale="frequency"):
    """Columns of a wrdata file, by name, with its scale first."""
    path = live.run_dir() / name
    try:
        rows = path.read_text().split("\n")
    except FileNotFoundError:
        raise BenchError(f"ngspice wrote no {name}") from None
    header = rows[0].split()
    missing = [column for column in columns if column not in header[1:]]
    if header[:1] != [scale] or missing:
        raise BenchError(f"{name} lacks the columns {', '.join([scale, *missing][:4])}")
    try:
        table = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise BenchError(f"{name} holds an unparsed value") from None
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != len(header):
        raise BenchError(f"{name} holds no complete rows")
    return {column: table[:, header.index(column)] for column in [scale, *columns]}


def stencil(count):
    """Offsets for second derivatives by central differences."""
    points = [np.zeros(count)]
    for i in range(count):
        for sign in (1, -1):
            point = np.zeros(count)
            point[i] = sign * STEP
            points.append(point)
    for i in range(count):
        for j in range(i + 1, count):
            for si in (1, -1):
                for sj in (1, -1):
                    point = np.zeros(count)
                    point[i], point[j] = si * STEP, sj * STEP
                    points.append(point)
    return points


def hessian_from(count, currents):
    centre = currents[0]
    hessian = np.zeros((count, count))
    for i in range(count):
        plus, minus = currents[1 + 2 * i], currents[2 + 2 * i]
        hessian[i, i] = (plus - 2 * centre + minus) / STEP**2
    index = 1 + 2 * count
    for i in range(count):
        for j in range(i + 1, count):
            pp, pm, mp, mm = currents[index:index + 4]
            hessian[i, j] = hessian[j, i] = (pp - pm - mp + mm) / (4 * STEP**2)
            index += 4
    return hessian


def device_deck(devices, dc, drives, op_values=True):
    """Each device alone, at its operating point plus each set of offsets."""
    # Converge far below the stencil's steps, which are parts per million of
    # the drain current.
    lines = [deck_head("Devices alone at the operating point"),
             ".option reltol=1e-9 abstol=1e-16 vntol=1e-12"]
    names = []
    for name, (device, points) in drives.items():
        for index, offsets in enumerate(points):
            tag = f"{name}_{index}"
            moving = dict(zip(moving_nets(device), offsets))
            for net in dict.fromkeys(device["terminals"].values()):
                value = dc[net] + moving.get(net, 0.0)
                lines.append(f"v{tag}_{net} n{tag}_{net} 0 dc {value:.12g}")
            pins = " ".join(f"n{tag}_{net}" for net in device["terminals"].values())
            size = " ".join(f"{key}={value}" for key, value in device["size"].items())
            lines.append(f"x{tag} {pins} {device['kind']} {size}")
            names.append((tag, device["terminals"]["d"]))
    lines += [".control", "set num_threads=1", "set numdgt=15", "op"]
    for tag, drain in names:
        lines.append(f"let id_{tag} = -i(v{tag}_{drain})")
        lines.append(f"print id_{tag}")

    # Small-signal values at the centre points
    for name, (device, _) in drives.items() if op_values else ():
        for value in OP_VALUES:
            lines.append(f"let op_{name}_{value} = @n.x{name}_0.n{device['kind']}[{value}]")
            lines.append(f"print op_{name}_{value}")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), [f"id_{tag}" for tag, _ in names]


def transient_deck():
    return "\n".join((
        deck_head("EMI offset, 200 mV at 100 MHz, for the model's agreement"),
        f".include {ROOT}/spice/ibastil.spice",
        f".include {ROOT}/benches/follower_rig.inc",
        f".param freq={FREQ:g} amp={AMPLITUDE:g} ramp=1u ton={T_ON:g} points=100 powered=1",
        f".param settle_periods={WINDOW_PERIODS + 2} window_periods={WINDOW_PERIODS}",
        f".include {ROOT}/benches/emi_run.inc",
        ".end",
        "",
    ))


def mim_values(sizes):
    """Capacitance of one kit MIM of each (w, l) at the corner."""
    lines = [deck_head("MIM capacitors alone")]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"xcap{index} ncap{index} 0 cap_cmim w={width:.6g} l={length:.6g}")
    lines += [".control", "set num_threads=1", "set numdgt=15", "op"]
    names = []
    for index in range(len(sizes)):
        lines.append(f"let mim_{index} = @c.xcap{index}.c1[capacitance]")
        lines.append(f"print mim_{index}")
        names.append(f"mim_{index}")
    lines += ["quit 0", ".endc", ".end", ""]
    values = printed(run_ngspice("mims.sp", "\n".join(lines)), names)
    return {size: values[name] for size, name in zip(sizes, names)}


def linear_elements():
    """Capacitors and resistors of the core, of the IP's own level and of the rig's source."""
    _, core = netlist.subcircuit(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "emi_core")
    text = (ROOT / "spice" / "ibastil.spice").read_text()
    _, level = netlist.subcircuit(text, "ibastil")
    elements = netlist.passives(core) + netlist.passives(level, netlist.parameters(text))
    mims = mim_values(sorted({value[:2] for kind, _, _, value in elements if kind == "cap_cmim"}))
    capacitors = [[first, second, value] for kind, first, second, value in elements if kind == "c"]
    capacitors += [[first, second, mims[value[:2]] * value[2]]
                   for kind, first, second, value in elements if kind == "cap_cmim"]
    resistors = [[first, second, value] for kind, first, second, value in elements if kind == "r"]
    resistors.append(["src", "inp", SOURCE_OHMS])
    return capacitors, resistors


def block_parameters(sweeps):
    devices = read_devices()
    nets = sorted({net for device in devices.values() for net in moving_nets(device)})

    # Operating point, phasors and transfers of the follower
    log = run_ngspice("loop.sp", loop_deck(devices, nets, sweeps))
    values = printed(log, [f"dc_{net}" for net in nets])
    dc = {net: values[f"dc_{net}"] for net in nets}
    dc["vdd"] = float(os.environ["SIGNOFF_VDD"])
    dc["vss"] = 0.0
    columns = [f"{part}_{net}" for net in nets for part in ("re", "im")]
    tables = [read_columns(f"phasors_{index}.txt", columns) for index in range(len(sweeps))]
    freqs = np.concatenate([table["frequency"] for table in tables])
    if np.any(np.diff(freqs) <= 0):
        raise BenchError("the interferer sweeps do not come in increasing frequency")
    phasors = {
        net: {
            "dc": dc[net],
            "real": np.concatenate([table[f"re_{net}"] for table in tables]).tolist(),
            "imag": np.concatenate([table[f"im_{net}"] for table in tables]).tolist(),
        }
        for net in nets
    }
    transfers = {name: read_columns(f"z_{name}.txt", ["re_out", "im_out"]) for name in devices}
    closed = read_columns("closed_loop.txt", ["re_out", "im_out"])

    # Second derivatives of each device alone
    drives = {name: (device, stencil(len(moving_nets(device)))) for name, device in devices.items()}
    text, currents = device_deck(devices, dc, drives)
    currents += [f"op_{name}_{value}" for name in devices for value in OP_VALUES]
    measured = printed(run_ngspice("devices.sp", text), currents)
    table = {}
    for name, device in devices.items():
        moving = moving_nets(device)
        points = len(drives[name][1])
        series = [measured[f"id_{name}_{index}"] for index in range(points)]
        table[name] = {
            "group": device["group"],
            "kind": device["kind"],
            "size": device["size"],
            "terminals": device["terminals"],
            "nets": moving,
            "id": series[0],
            "op": {value: measured[f"op_{name}_{value}"] for value in OP_VALUES},
            "gradient": [
                (series[1 + 2 * i] - series[2 + 2 * i]) / (2 * STEP) for i in range(len(moving))
            ],
            "hessian": hessian_from(len(moving), series).tolist(),
            "z_out": float(transfers[name]["re_out"][0]),
            "z_sweep": {
                "freqs": transfers[name]["frequency"].tolist(),
                "real": transfers[name]["re_out"].tolist(),
                "imag": transfers[name]["im_out"].tolist(),
            },
        }
    capacitors, resistors = linear_elements()
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "freqs": freqs.tolist(),
        "nets": phasors,
        "devices": table,
        "capacitors": capacitors,
        "resistors": resistors,
        "closed_loop": {
            "freqs": closed["frequency"].tolist(),
            "real": closed["re_out"].tolist(),
            "imag": closed["im_out"].tolist(),
        },
    }, devices, dc


def sweep_deck(devices, dc, drives):
    """Each device alone, stepped through its offsets by one DC sweep."""
    count = len(next(iter(drives.values())))
    lines = [deck_head("Devices alone, stepped through their drives"),
             ".option reltol=1e-9 abstol=1e-16 vntol=1e-12",
             "vstep step 0 dc 0"]
    for name, points in drives.items():
        device = devices[name]
        if len(points) != count:
            raise BenchError("every device must take the same number of drive points")
        moving = moving_nets(device)
        for net in dict.fromkeys(device["terminals"].values()):
            values = [dc[net] + (point[moving.index(net)] if net in moving else 0.0) for point in points]
            table = " ".join(f"{index},{value:.12g}" for index, value in enumerate(values))
            lines.append(f"b{name}_{net} s{name}_{net} 0 v = pwl(v(step), {table.replace(' ', ', ')})")
            lines.append(f"vm{name}_{net} s{name}_{net} n{name}_{net} dc 0")
        pins = " ".join(f"n{name}_{net}" for net in device["terminals"].values())
        size = " ".join(f"{key}={value}" for key, value in device["size"].items())
        lines.append(f"x{name} {pins} {device['kind']} {size}")
    columns = " ".join(f"i(vm{name}_{devices[name]['terminals']['d']})" for name in drives)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vstep 0 {count - 1} 1", f"wrdata sweep.txt {columns}",
              "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def quasi_static(params, devices, dc, freqs):
    """Device shifts averaged over one period at each ladder amplitude and frequency."""
    drives = {name: [] for name in devices}
    for freq in freqs:
        phasors = model_params.net_phasors(params, freq)
        for name, device in devices.items():
            moving = moving_nets(device)
            drives[name].append(np.zeros(len(moving)))
            for amplitude in LADDER:
                for step in range(PHASES):
                    turn = complex(math.cos(2 * math.pi * step / PHASES), math.sin(2 * math.pi * step / PHASES))
                    drives[name].append(np.array([(amplitude * phasors[net] * turn).real for net in moving]))
    run_ngspice("ladder.sp", sweep_deck(devices, dc, drives))
    table = read_columns("sweep.txt", [f"i(vm{name}_{devices[name]['terminals']['d']})" for name in devices],
                         scale="v-sweep")
    block = 1 + len(LADDER) * PHASES
    shifts = []
    for index in range(len(freqs)):
        per_device = {}
        for name in devices:
            series = table[f"i(vm{name}_{devices[name]['terminals']['d']})"][index * block:(index + 1) * block]
            means = series[1:].reshape(len(LADDER), PHASES).mean(axis=1) - series[0]
            per_device[name] = (params["devices"][name]["z_out"] * means).tolist()
        shifts.append(per_device)
    return shifts


def square_law(params, freq):
    """Device shifts of the A^2 model at each ladder amplitude."""
    ladder = [emi.terms(params, freq, amplitude) for amplitude in LADDER]
    return {name: [terms.devices[name] for terms in ladder] for name in params["devices"]}


def transistor_shift():
    """Signed shift of OUT in the 200 mV, 100 MHz transient, settled to 0.02 mV."""
    run_ngspice("transient.sp", transient_deck())
    try:
        data = live.load("emi.raw")
        sink_expect, sink_tolerance = live.sink_window()
        result = emi_offset(
            vector(data, "time"), vector(data, "v(out)"), vector(data, "v(inp)"),
            vector(data, "v(src)"), FREQ, T_ON, AMPLITUDE, WINDOW_PERIODS,
            supply=vector(data, "i(vdd)"),
            sinks=[vector(data, name) for name in live.SINKS],
            sink_expect=sink_expect, sink_tolerance=sink_tolerance,
        )
    except (NoFigure, RawError, ValueError) as error:
        raise BenchError(f"transient: {error}") from None
    drift = result.after_mean - result.settle_mean
    if abs(drift) > DRIFT_LIMIT:
        raise BenchError(
            f"transient not settled, its last two windows differ by {drift * 1e3:.4f} mV "
            f"(at most {DRIFT_LIMIT * 1e3:g} mV)"
        )
    return result.shift_mv * 1e-3, drift


def agreement_db(model, transistors):
    """Distance of the signed model shift from the transistors', in dB.

    A model of the other sign has no agreement, so it gives None.
    """
    if model == 0 or transistors == 0 or (model > 0) != (transistors > 0):
        return None
    return abs(20 * math.log10(model / transistors))


def arguments():
    parser = argparse.ArgumentParser(description="Ibastil model bench")
    parser.add_argument("--no-transient", action="store_true",
                        help="run the model alone, with no agreement figure")
    parser.add_argument("--sweep", action="store_true",
                        help="write the model from 1 MHz to 1 GHz to model_sweep.json instead")
    return parser.parse_args()


def agreement(args):
    try:
        params, devices, dc = block_parameters([f"lin 1 {freq:g} {freq:g}" for freq in (1e6, 3e6, FREQ, 800e6)])
        model_params.save(params, live.run_dir() / "model_params.json")
        result = emi.terms(params, FREQ, AMPLITUDE)
        ladder = quasi_static(params, devices, dc, [FREQ])[0]
        square = square_law(params, FREQ)
        limit = emi.square_law_limit(LADDER, ladder, square)
    except (BenchError, model_params.ModelError) as error:
        live.fail(str(error))

    # Terms, signed
    for group, shift in result.groups.items():
        print(f"{group}_mv = {shift * 1e3:.4f}")
    for name, shift in result.devices.items():
        print(f"{name}_mv = {shift * 1e3:.4f}")
    print(f"offset_mv = {result.offset * 1e3:.4f}")

    # H_F and hc from the AC runs and from the equations
    try:
        for freq in TRANSFER_FREQS:
            tag = f"{freq / 1e6:g}mhz"
            follower_eq, tail_eq = smallsignal.transfers(params, freq, SOLVED)
            follower_ac, _ = emi.follower_transfer(params, freq)
            tail_ac = emi.pair_transfers(params, freq)["hc"]
            for name, value in (("hf_ac", follower_ac), ("hf_eq", follower_eq),
                                ("hc_ac", tail_ac), ("hc_eq", tail_eq)):
                print(f"{name}_{tag} = {abs(value):.4f}")
                print(f"{name}_{tag}_deg = {math.degrees(cmath.phase(value)):.2f}")
            print(f"hf_eq_error_{tag}_pct = {100 * abs(follower_eq / follower_ac - 1):.3f}")
            print(f"hc_eq_error_{tag}_pct = {100 * abs(tail_eq / tail_ac - 1):.3f}")
    except model_params.ModelError as error:
        live.fail(str(error))

    # Transfers behind the terms, at 100 MHz
    follower_inp, follower_inn = emi.follower_transfer(params, FREQ)
    print(f"hf_g2_mag = {abs(follower_inp):.4f}")
    print(f"hf_g2_deg = {math.degrees(cmath.phase(follower_inp)):.2f}")
    for name, value in emi.pair_transfers(params, FREQ).items():
        print(f"{name}_mag = {abs(value):.4f}")
        print(f"{name}_deg = {math.degrees(cmath.phase(value)):.2f}")

    # Mismatch and noise from the same parameters
    try:
        sigma, shares = mismatch.offset_sigma(params, os.environ.get("PDK_ROOT", ""))
        freqs = params["devices"][next(iter(params["devices"]))]["z_sweep"]["freqs"]
        deck, output = noise.noise_deck(params, freqs)
        run_ngspice("noise.sp", deck)
        density, noise_shares = noise.input_noise(params, live.run_dir() / output, NOISE_FREQ)
    except (BenchError, model_params.ModelError) as error:
        live.fail(str(error))
    print(f"offset_sigma_mv = {sigma * 1e3:.4f}")
    for pair, share in shares.items():
        print(f"sigma_{pair}_mv = {share * 1e3:.4f}")
    print(f"noise_nv = {density * 1e9:.3f}")
    for name, share in sorted(noise_shares.items(), key=lambda item: -item[1])[:4]:
        print(f"noise_{name}_nv = {share * 1e9:.3f}")

    # Range of the A^2 law
    for index, amplitude in enumerate(LADDER):
        law = sum(values[index] for values in square.values())
        exact = sum(values[index] for values in ladder.values())
        print(f"ladder {amplitude * 1e3:g} mV: square law {law * 1e3:.4f} mV, "
              f"quasi-static {exact * 1e3:.4f} mV", file=sys.stderr)
    if limit is None:
        print(f"square-law range: every amplitude up to {LADDER[-1] * 1e3:g} mV", file=sys.stderr)
    else:
        print(f"square_law_limit_mv = {limit * 1e3:.0f}")
    if args.no_transient:
        return

    # Transistors against the model
    try:
        shift, drift = transistor_shift()
    except BenchError as error:
        live.fail(str(error))
    print(f"transistor_mv = {shift * 1e3:.4f}")
    print(f"transistor_drift_mv = {drift * 1e3:.5f}")
    distance = agreement_db(result.offset, shift)
    if distance is None:
        live.fail(
            f"the model gives {result.offset * 1e3:+.4f} mV and the transistors "
            f"{shift * 1e3:+.4f} mV, of the other sign"
        )
    print(f"agreement_db = {distance:.3f}")


def emirr_db(amplitude, shift):
    """EMI rejection ratio, referred to 100 mV peak."""
    return 20 * math.log10(amplitude**2 / (0.1 * abs(shift)))


def sweep():
    try:
        params, devices, dc = block_parameters([SWEEP])
        model_params.save(params, live.run_dir() / "model_params.json")
        freqs = params["freqs"]
        at_400 = emi.sweep(params, freqs, 0.4)
        checked = freqs[::LIMIT_EVERY]
        ladders = quasi_static(params, devices, dc, checked)
        limits = [emi.square_law_limit(LADDER, ladder, square_law(params, freq))
                  for freq, ladder in zip(checked, ladders)]
        amplitudes = np.logspace(-2, 0, 21)
        at_100 = emi.sweep_amplitude(params, FREQ, amplitudes)
        ladder_100 = quasi_static(params, devices, dc, [FREQ])[0]
        limit_100 = emi.square_law_limit(LADDER, ladder_100, square_law(params, FREQ))
    except (BenchError, model_params.ModelError) as error:
        live.fail(str(error))

    # Write the curves
    record = {
        "corner": params["corner"],
        "netlist": "extracted emi_core" if "extracted" in Path(os.environ["SIGNOFF_NETLIST"]).read_text()[:2000] else "schematic",
        "freqs": freqs,
        "offset_400mv": [terms.offset for terms in at_400],
        "groups_400mv": {group: [terms.groups[group] for terms in at_400] for group in emi.GROUPS},
        "emirr_db": [emirr_db(0.4, terms.offset) for terms in at_400],
        "pin_400mv": [0.4 * abs(model_params.net_phasors(params, freq)["inp"]) for freq in freqs],
        "limit_freqs": checked,
        "limit_v": limits,
        "amplitudes": amplitudes.tolist(),
        "offset_100mhz": [terms.offset for terms in at_100],
        "ladder": list(LADDER),
        "quasi_static_100mhz": [sum(values[index] for values in ladder_100.values()) for index in range(len(LADDER))],
        "limit_100mhz_v": limit_100,
    }
    (live.run_dir() / "model_sweep.json").write_text(json.dumps(record, indent=1))
    print(f"sweep_points = {len(freqs)}")
    print(f"offset_100mhz_mv = {emi.terms(params, FREQ, 0.4).offset * 1e3:.4f}")


def main():
    args = arguments()
    if args.sweep:
        sweep()
    else:
        agreement(args)


if __name__ == "__main__":
    main()
