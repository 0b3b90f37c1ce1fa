# Model bench: block simulations, model and agreement

import argparse
import cmath
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import live
from measure.offset import NoFigure, emi_offset
from measure.raw import RawError, vector
from model import emi, mismatch, netlist, noise, params as model_params, smallsignal

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
FIXED = {"vss"}
NODES = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "out", "out": "out", "ibias": "ibias", "en": "en"}
SOURCE_OHMS = 50
SOLVED = ("inp", "g1", "g2", "tail")
TRANSFER_FREQS = (100e6, 800e6)
CELLS = {
    "emi_core": ("MF1", "MF2", "MS1", "MS2", "MP1", "MP2", "M3", "M4"),
    "stage1_load": ("MT",),
    "stage2": ("M7", "M6", "MCL"),
}

# Bias generator, for the supply pin only. Its terms came to under 0.5 % of
# the supply-pin shift at all four corners, and at tt with MCPB removed, so it
# is not needed. It stays in because it costs seconds and prints
# supply_bias_uv at every corner. MCPB and MCNS are MOS capacitors with drain on source, which
# carry no channel current, so they are left out.
BIAS_CELLS = {
    "bias_gen": ("MP7", "MN6a", "MN6b", "MP3", "MP4", "MN1", "MN2a", "MN2b", "MN2c", "MN2d", "MN5"),
}
INSTANCES = {"emi_core": "xcore", "stage1_load": "xtail", "stage2": "xout", "bias_gen": "xbias"}
# Nets labelled in the macro's top cell, the only inner nets that keep their
# names in its flat extraction. A leaf's inner net takes its instance's name
# as a prefix there (xbias_pgate), as signoff names it after LVS.
LABELS = ("tail", "g1", "g2", "d1", "d2", "ns", "pb", "enb", "xout_cz",
          *(f"xbias_{net}" for net in ("pgate", "en_buf", "start", "pull_1", "pull_2", "res_top", "mirror_gate")))
GROUP = {
    "MF1": "follower", "MF2": "follower", "MS1": "follower", "MS2": "follower",
    "MP1": "pair", "MP2": "pair", "MT": "pair",
    "M3": "mirror", "M4": "mirror",
    "M7": "output", "M6": "output", "MCL": "output",
    **{name: "bias" for names in BIAS_CELLS.values() for name in names},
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

# Supply-pin transient, 400 mV at 100 MHz. Its shift is a few microvolts, so
# the run settles 60 periods, not 20, and converges ten times tighter than
# the header asks. The onset rings the 5 uH against the pin's capacitance and
# moves the pin's mean by tenths of a millivolt for about 0.5 us.
SUPPLY_AMPLITUDE = 0.4
SUPPLY_WINDOW_PERIODS = 10
SUPPLY_SETTLE_PERIODS = 60
SUPPLY_POINTS = 100
SUPPLY_OPTIONS = "method=gear reltol=1e-5 vntol=1e-8"
SUPPLY_DRIFT_FRACTION = 0.05


class BenchError(Exception):
    """A block simulation failed or gave no usable figure."""


@dataclass(frozen=True)
class Generator:
    """An interferer's rig: deck lines that place the amplifier, and its AC source."""

    name: str
    lines: tuple
    source: str
    cells: dict


INPUT_PIN = Generator(
    "inp",
    (f".include {ROOT}/benches/op_rig.inc", ".param acin=1", "xdut VDD 0 INP OUT OUT IBIAS EN ibastil"),
    "vcm",
    CELLS,
)
SUPPLY_PIN = Generator(
    "vdd",
    (f".param freq={FREQ:g} amp={SUPPLY_AMPLITUDE:g} ton={T_ON:g}", f".include {ROOT}/benches/dpi_rig.inc"),
    "vsrc",
    {**CELLS, **BIAS_CELLS},
)


def node(net):
    return NODES.get(net, f"xdut.{net}")


def spice_name(net):
    """A net's name as ngspice vectors and flat node names can carry it."""
    return net.replace(".", "_")


def cell_ports(text, cell):
    """Port names of a cell, from its netlist's subcircuit line, commented out or not."""
    for line in text.splitlines():
        fields = line.lstrip("*").split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            return [field.lower() for field in fields[2:] if "=" not in field]
    raise BenchError(f"the netlist of {cell} has no subcircuit line")


def read_devices(cells=CELLS, folder=NETLISTS):
    """Transistors of the simulated cells, with sizes from their schematic netlists.

    The extraction splits and renumbers the devices, so sizes come from the
    schematic that LVS matched it to. A port keeps its name, which is the
    amplifier's net of the same name, and an inner net is named by its label
    in the top cell, after its instance (xbias_pgate).
    """
    devices = {}
    for cell, names in cells.items():
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}, run make netlist")
        text = path.read_text()
        ports = cell_ports(text, cell)
        lines = {line.split()[0].upper(): line.split() for line in text.splitlines()
                 if line[:1] in "xX"}
        for name in names:
            fields = lines.get(f"X{name.upper()}")
            if fields is None or len(fields) < 6:
                raise BenchError(f"{path.name} has no device X{name}")
            sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            missing = [key for key in ("w", "l", "ng") if key not in sizes]
            if missing:
                raise BenchError(f"X{name} in {path.name} gives no {', '.join(missing)}")
            nets = [net.lower() if net.lower() in ports else f"{INSTANCES[cell]}_{net.lower()}"
                    for net in fields[1:5]]
            unlabelled = [net for net in nets if net not in ports and net not in LABELS]
            if unlabelled:
                raise BenchError(f"X{name} in {path.name} reaches {unlabelled[0]}, which the top cell does not label")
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


def loop_deck(devices, nets, sweeps, generator=INPUT_PIN, prefix=""):
    """Follower at its operating point: DC of every net, phasors, and z_k.

    Every file that the deck writes starts with prefix, so that the runs of
    two generators can share one folder.
    """
    lines = [
        deck_head(f"Follower operating point and transfers, generator at {generator.name}"),
        *generator.lines,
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
        lines.append(f"let dc_{spice_name(net)} = v({node(net)})")
        lines.append(f"print dc_{spice_name(net)}")

    # Interferer phasors per volt at the generator
    lines.append(f"alter @{generator.source}[acmag] = 1")
    columns = " ".join(f"re_{spice_name(net)} im_{spice_name(net)}" for net in nets)
    for index, sweep in enumerate(sweeps):
        lines.append(f"ac {sweep}")
        for net in nets:
            lines.append(f"let re_{spice_name(net)} = real(v({node(net)}))")
            lines.append(f"let im_{spice_name(net)} = imag(v({node(net)}))")
        lines.append(f"wrdata {prefix}phasors_{index}.txt {columns}")

    # Closed-loop transfer, for input-referred noise
    if generator is INPUT_PIN:
        lines.append(f"ac {TRANSFER_SWEEP}")
        lines.append("let re_out = real(v(out))")
        lines.append("let im_out = imag(v(out))")
        lines.append(f"wrdata {prefix}closed_loop.txt re_out im_out")

    # Transfer of a current across each device to OUT, from DC to 10 MHz
    lines.append(f"alter @{generator.source}[acmag] = 0")
    for name in devices:
        lines.append(f"alter @iz_{name}[acmag] = 1")
        lines.append(f"ac {TRANSFER_SWEEP}")
        lines.append("let re_out = real(v(out))")
        lines.append("let im_out = imag(v(out))")
        lines.append(f"wrdata {prefix}z_{name}.txt re_out im_out")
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
            point = f"{name}_{index}"
            moving = dict(zip(moving_nets(device), offsets))
            for net in dict.fromkeys(device["terminals"].values()):
                value = dc[net] + moving.get(net, 0.0)
                lines.append(f"v{point}_{spice_name(net)} n{point}_{spice_name(net)} 0 dc {value:.12g}")
            pins = " ".join(f"n{point}_{spice_name(net)}" for net in device["terminals"].values())
            size = " ".join(f"{key}={value}" for key, value in device["size"].items())
            lines.append(f"x{point} {pins} {device['kind']} {size}")
            names.append((point, device["terminals"]["d"]))
    lines += [".control", "set num_threads=1", "set numdgt=15", "op"]
    for point, drain in names:
        lines.append(f"let id_{point} = -i(v{point}_{spice_name(drain)})")
        lines.append(f"print id_{point}")

    # Small-signal values at the centre points
    for name, (device, _) in drives.items() if op_values else ():
        for value in OP_VALUES:
            lines.append(f"let op_{name}_{value} = @n.x{name}_0.n{device['kind']}[{value}]")
            lines.append(f"print op_{name}_{value}")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), [f"id_{point}" for point, _ in names]


def transient_deck():
    return "\n".join((
        deck_head("EMI offset, 200 mV at 100 MHz, for the model's agreement"),
        f".include {ROOT}/benches/follower_rig.inc",
        f".param freq={FREQ:g} amp={AMPLITUDE:g} ramp=1u ton={T_ON:g} points=100 powered=1",
        f".param settle_periods={WINDOW_PERIODS + 2} window_periods={WINDOW_PERIODS}",
        f".include {ROOT}/benches/emi_run.inc",
        ".end",
        "",
    ))


def supply_transient_deck():
    step = 1 / (SUPPLY_POINTS * FREQ)
    stop = T_ON + (SUPPLY_SETTLE_PERIODS + 2 * SUPPLY_WINDOW_PERIODS) / FREQ
    return "\n".join((
        deck_head("Supply-pin EMI offset, 400 mV at 100 MHz, for the model's agreement"),
        *SUPPLY_PIN.lines,
        f".include {ROOT}/benches/core_probes.inc",
        f".option {SUPPLY_OPTIONS}",
        ".control",
        "set num_threads=1",
        "save v(out) v(inp) v(src) v(vdd) i(vdd)",
        "save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]",
        f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
        "write supply.raw",
        ".endc",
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


def linear_elements(text, mim=mim_values):
    """Capacitors and resistors of the flat ibastil subcircuit, by net name.

    Returns the capacitors and resistors as [first, second, value], and the
    capacitance from each solved net to unlabelled nets.
    """
    ports, lines = netlist.subcircuit(text, "ibastil")
    labelled = {*ports, *LABELS, *FIXED, "0"}
    elements = netlist.passives(lines, netlist.parameters(text))
    mims = mim(sorted({value[:2] for kind, _, _, value in elements if kind == "cap_cmim"}))
    capacitors = [(first, second, value) for kind, first, second, value in elements if kind == "c"]
    capacitors += [(first, second, mims[value[:2]] * value[2])
                   for kind, first, second, value in elements if kind == "cap_cmim"]
    resistors = [(first, second, value) for kind, first, second, value in elements if kind == "r"]

    # Hold unlabelled nets, which have no phasor, at VSS, so that capacitance
    # to them loads a solved net as if to ground
    def held(net):
        return "vss" if net == "0" or net not in labelled else net

    coordinate = dict.fromkeys(SOLVED, 0.0)
    for first, second, value in capacitors:
        for near, far in ((first, second), (second, first)):
            if near in coordinate and far not in labelled:
                coordinate[near] += value
    for first, second, _ in resistors:
        if {first, second} & set(SOLVED) and not {first, second} <= labelled:
            raise BenchError(f"a resistor joins {first} and {second}, which the top cell does not both label")
    capacitors = [[held(first), held(second), value] for first, second, value in capacitors
                  if held(first) != held(second)]
    resistors = [[held(first), held(second), value] for first, second, value in resistors
                 if held(first) != held(second)]
    return capacitors, resistors, coordinate


def block_parameters(sweeps, generator=INPUT_PIN):
    """Parameter set of one generator: its rig's operating point, phasors and z_k, and the hessians there."""
    prefix = "" if generator is INPUT_PIN else f"{generator.name}_"
    devices = read_devices(generator.cells)
    nets = {net for device in devices.values() for net in moving_nets(device)}

    # Linear elements of the product netlist, and a phasor for every net they reach
    if generator is INPUT_PIN:
        capacitors, resistors, coordinate = linear_elements(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        nets |= {net for element in capacitors + resistors for net in element[:2]} - FIXED
        resistors.append(["src", "inp", SOURCE_OHMS])
    nets = sorted(nets)

    # Operating point, phasors and transfers of the follower
    log = run_ngspice(f"{prefix}loop.sp", loop_deck(devices, nets, sweeps, generator, prefix))
    values = printed(log, [f"dc_{spice_name(net)}" for net in nets])
    dc = {net: values[f"dc_{spice_name(net)}"] for net in nets}
    dc["vss"] = 0.0
    columns = [f"{part}_{spice_name(net)}" for net in nets for part in ("re", "im")]
    tables = [read_columns(f"{prefix}phasors_{index}.txt", columns) for index in range(len(sweeps))]
    freqs = np.concatenate([table["frequency"] for table in tables])
    if np.any(np.diff(freqs) <= 0):
        raise BenchError("the interferer sweeps do not come in increasing frequency")
    phasors = {
        net: {
            "dc": dc[net],
            "real": np.concatenate([table[f"re_{spice_name(net)}"] for table in tables]).tolist(),
            "imag": np.concatenate([table[f"im_{spice_name(net)}"] for table in tables]).tolist(),
        }
        for net in nets
    }
    transfers = {name: read_columns(f"{prefix}z_{name}.txt", ["re_out", "im_out"]) for name in devices}

    # Second derivatives of each device alone
    drives = {name: (device, stencil(len(moving_nets(device)))) for name, device in devices.items()}
    text, currents = device_deck(devices, dc, drives)
    currents += [f"op_{name}_{value}" for name in devices for value in OP_VALUES]
    measured = printed(run_ngspice(f"{prefix}devices.sp", text), currents)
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
    params = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "generator": generator.name,
        "freqs": freqs.tolist(),
        "nets": phasors,
        "devices": table,
    }
    if generator is not INPUT_PIN:
        return params, devices, dc

    # Linear elements and the closed loop, for the equations and the noise
    closed = read_columns("closed_loop.txt", ["re_out", "im_out"])
    params.update({
        "capacitors": capacitors,
        "resistors": resistors,
        "coordinate_caps": coordinate,
        "closed_loop": {
            "freqs": closed["frequency"].tolist(),
            "real": closed["re_out"].tolist(),
            "imag": closed["im_out"].tolist(),
        },
    })
    return params, devices, dc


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
            lines.append(f"b{name}_{spice_name(net)} s{name}_{spice_name(net)} 0 v = pwl(v(step), {table.replace(' ', ', ')})")
            lines.append(f"vm{name}_{spice_name(net)} s{name}_{spice_name(net)} n{name}_{spice_name(net)} dc 0")
        pins = " ".join(f"n{name}_{spice_name(net)}" for net in device["terminals"].values())
        size = " ".join(f"{key}={value}" for key, value in device["size"].items())
        lines.append(f"x{name} {pins} {device['kind']} {size}")
    columns = " ".join(f"i(vm{name}_{spice_name(devices[name]['terminals']['d'])})" for name in drives)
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
    table = read_columns("sweep.txt", [f"i(vm{name}_{spice_name(devices[name]['terminals']['d'])})" for name in devices],
                         scale="v-sweep")
    block = 1 + len(LADDER) * PHASES
    shifts = []
    for index in range(len(freqs)):
        per_device = {}
        for name in devices:
            series = table[f"i(vm{name}_{spice_name(devices[name]['terminals']['d'])})"][index * block:(index + 1) * block]
            means = series[1:].reshape(len(LADDER), PHASES).mean(axis=1) - series[0]
            per_device[name] = (params["devices"][name]["z_out"] * means).tolist()
        shifts.append(per_device)
    return shifts


def square_law(params, freq):
    """Device shifts of the A^2 model at each ladder amplitude."""
    ladder = [emi.terms(params, freq, amplitude) for amplitude in LADDER]
    return {name: [terms.devices[name] for terms in ladder] for name in params["devices"]}


def follower_offset(raw, label, amplitude, window_periods, pin=None):
    """Offset of one follower transient at FREQ, with the extraction's refusals."""
    try:
        data = live.load(raw)
        sink_expect, sink_tolerance = live.sink_window()
        return emi_offset(
            vector(data, "time"), vector(data, "v(out)"), vector(data, "v(inp)"),
            vector(data, "v(src)"), FREQ, T_ON, amplitude, window_periods,
            supply=vector(data, "i(vdd)"),
            sinks=[vector(data, name) for name in live.SINKS],
            sink_expect=sink_expect, sink_tolerance=sink_tolerance,
            pin=None if pin is None else vector(data, pin),
        )
    except (NoFigure, RawError, ValueError) as error:
        raise BenchError(f"{label}: {error}") from None


def transistor_shift():
    """Signed shift of OUT in the 200 mV, 100 MHz transient, settled to 0.02 mV."""
    run_ngspice("transient.sp", transient_deck())
    result = follower_offset("emi.raw", "transient", AMPLITUDE, WINDOW_PERIODS)
    drift = result.after_mean - result.settle_mean
    if abs(drift) > DRIFT_LIMIT:
        raise BenchError(
            f"transient not settled, its last two windows differ by {drift * 1e3:.4f} mV "
            f"(at most {DRIFT_LIMIT * 1e3:g} mV)"
        )
    return result.shift_mv * 1e-3, drift


def supply_transistor_shift():
    """Signed shift of OUT in the 400 mV, 100 MHz supply-pin transient, its drift and the pin's amplitude."""
    run_ngspice("supply_transient.sp", supply_transient_deck())
    result = follower_offset("supply.raw", "supply transient", SUPPLY_AMPLITUDE, SUPPLY_WINDOW_PERIODS, pin="v(vdd)")
    shift = result.shift_mv * 1e-3
    drift = result.after_mean - result.settle_mean
    check_resolved(shift, drift)
    return shift, drift, result.pin_amplitude_mv * 1e-3


def check_resolved(shift, drift, fraction=SUPPLY_DRIFT_FRACTION):
    """Refuse a shift whose last two windows differ by more than its given fraction.

    emi_offset allows 50 uV of drift, which is more than the whole supply-pin
    shift, so this rule has no floor.
    """
    if not (math.isfinite(shift) and math.isfinite(drift)):
        raise BenchError("supply transient: the shift or its drift is not finite")
    if shift == 0:
        raise BenchError("supply transient: the shift is exactly zero, so no drift can be judged against it")
    if abs(drift) > fraction * abs(shift):
        raise BenchError(
            f"supply transient not settled, its last two windows differ by {drift * 1e6:.4f} uV, "
            f"more than {fraction:.0%} of its {shift * 1e6:+.4f} uV shift"
        )


def supply_agreement(model, transistors):
    """Distance of the model's shift from the transistors' in dB, and 1 where their signs agree.

    The distance is taken between magnitudes, so a model of the other sign
    still has one. Zero or a non-finite shift has none.
    """
    for name, value in (("model", model), ("transistor", transistors)):
        if not math.isfinite(value) or value == 0:
            raise BenchError(f"the {name} shift is {value!r}, no agreement can be computed")
    return abs(20 * math.log10(abs(model) / abs(transistors))), int((model > 0) == (transistors > 0))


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


def print_supply_terms(result):
    """Supply-pin terms: devices to the log, groups and the whole shift as figures."""
    for name, shift in result.devices.items():
        print(f"supply term {name}: {shift * 1e6:+.5f} uV", file=sys.stderr)
    for group, shift in result.groups.items():
        print(f"supply_{group}_uv = {shift * 1e6:.5f}")
    print(f"supply_model_100mhz_mv = {result.offset * 1e3:.6f}")


def agreement(args):
    sweeps = [f"lin 1 {freq:g} {freq:g}" for freq in (1e6, 3e6, FREQ, 800e6)]
    try:
        params, devices, dc = block_parameters(sweeps)
        model_params.save(params, live.run_dir() / "model_params.json")
        result = emi.terms(params, FREQ, AMPLITUDE)
        ladder = quasi_static(params, devices, dc, [FREQ])[0]
        square = square_law(params, FREQ)
        limit = emi.square_law_limit(LADDER, ladder, square)
        supply, _, _ = block_parameters(sweeps, SUPPLY_PIN)
        model_params.save(supply, live.run_dir() / "model_params_supply.json")
        supply_result = emi.terms(supply, FREQ, SUPPLY_AMPLITUDE)
        supply_pin = SUPPLY_AMPLITUDE * abs(model_params.net_phasors(supply, FREQ)["vdd"])
        if not (math.isfinite(supply_result.offset) and math.isfinite(supply_pin) and supply_pin > 0):
            raise BenchError("the supply-pin model gives no finite shift or no ripple at the pin")
    except (BenchError, model_params.ModelError) as error:
        live.fail(str(error))

    # Terms, signed
    for group, shift in result.groups.items():
        print(f"{group}_mv = {shift * 1e3:.4f}")
    for name, shift in result.devices.items():
        print(f"{name}_mv = {shift * 1e3:.4f}")
    print(f"offset_mv = {result.offset * 1e3:.4f}")

    # Capacitance from each solved net to unlabelled nets, held at VSS
    for net, farads in params["coordinate_caps"].items():
        print(f"coordinate_cap_{net}_ff = {farads * 1e15:.4f}")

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

    # Supply-pin generator, 400 mV at 100 MHz
    print_supply_terms(supply_result)
    print(f"supply_pin_model_100mhz_mv = {supply_pin * 1e3:.3f}")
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

    # Supply-pin transistors against the model, reported whatever the sign
    try:
        supply_shift, supply_drift, pin = supply_transistor_shift()
        supply_distance, same_sign = supply_agreement(supply_result.offset, supply_shift)
    except BenchError as error:
        live.fail(str(error))
    print(f"supply_transistor_100mhz_mv = {supply_shift * 1e3:.6f}")
    print(f"supply_transistor_drift_mv = {supply_drift * 1e3:.7f}")
    print(f"supply_pin_transistor_100mhz_mv = {pin * 1e3:.3f}")
    print(f"supply_agreement_db = {supply_distance:.3f}")
    print(f"supply_same_sign = {same_sign}")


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
        supply, _, _ = block_parameters([SWEEP], SUPPLY_PIN)
        model_params.save(supply, live.run_dir() / "model_params_supply.json")
        if not np.allclose(supply["freqs"], freqs, rtol=1e-9, atol=0):
            raise BenchError("the supply-pin sweep has other frequencies than the input pin's")
        supply_400 = [terms.offset for terms in emi.sweep(supply, freqs, SUPPLY_AMPLITUDE)]
        supply_pin = [SUPPLY_AMPLITUDE * abs(model_params.net_phasors(supply, freq)["vdd"]) for freq in freqs]
        if not (np.all(np.isfinite(supply_400)) and np.all(np.isfinite(supply_pin))):
            raise BenchError("the supply-pin curve holds a non-finite value")
    except (BenchError, model_params.ModelError) as error:
        live.fail(str(error))

    # Write the curves
    record = {
        "corner": params["corner"],
        "netlist": "extracted macro" if re.search(r"^\* ibastil, extracted", Path(os.environ["SIGNOFF_NETLIST"]).read_text()[:2000], re.M) else "schematic",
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
        "supply_offset_400mv": supply_400,
        "supply_pin_400mv": supply_pin,
    }
    (live.run_dir() / "model_sweep.json").write_text(json.dumps(record, indent=1))
    print(f"sweep_points = {len(freqs)}")
    print(f"offset_100mhz_mv = {emi.terms(params, FREQ, 0.4).offset * 1e3:.4f}")
    print(f"supply_offset_100mhz_mv = {emi.terms(supply, FREQ, SUPPLY_AMPLITUDE).offset * 1e3:.6f}")


def main():
    args = arguments()
    if args.sweep:
        sweep()
    else:
        agreement(args)


if __name__ == "__main__":
    main()
