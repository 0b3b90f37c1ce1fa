#!/usr/bin/env python3
# Type out the bias_gen schematic from its device table

from pathlib import Path

OUT = Path(__file__).with_name("bias_gen.sch")
lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
pin_id = [0]

def lab(x, y, net, right):
    pin_id[0] += 1
    flip = 1 if right else 0
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{pin_id[0]} lab={net}}}")

def text(x, y, s, size=0.2):
    lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

def mos(kind, name, x, y, w, l, ng, d, g, s, b, note):
    lines.append(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={l} w={w} ng={ng} m=1 model=sg13_hv_{kind} spiceprefix=X}}")
    top, bottom = (d, s) if kind == "nmos" else (s, d)
    lab(x + 20, y - 30, top, True)
    lab(x + 20, y + 30, bottom, True)
    lab(x + 20, y, b, True)
    lab(x - 20, y, g, False)
    text(x + 110, y - 10, note)

def rppd(name, x, y, w, l, top, bottom, note):
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
                 f"{{name={name} w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m=1}}")
    lab(x, y - 30, top, True)
    lab(x, y + 30, bottom, True)
    text(x + 110, y - 10, note)

def cmim(name, x, y, w, l, top, bottom, note):
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
    lab(x, y - 30, top, True)
    lab(x, y + 30, bottom, True)
    text(x + 110, y - 10, note)

text(-500, -900, "bias generator", 0.5)
text(-500, -840, "Typed out by bias_gen_sch.py. Edit its device table, not this file.", 0.25)

# ports in subcircuit order
for i, net in enumerate(["VDD", "VSS", "IBIAS", "EN", "PB", "NS", "ENB"]):
    pin_id[0] += 1
    lines.append(f"C {{devices/iopin.sym}} -450 {-760 + 40 * i} 0 0 {{name=p{pin_id[0]} lab={net}}}")

step = 160
col = {"enable": 0, "input": 600, "pb": 1200, "beta": 1800, "beta2": 2400, "start": 3000, "hold": 3600}
row = lambda r: -600 + step * r

text(col["enable"] - 60, -760, "enable", 0.4)
mos("pmos", "MP8", col["enable"], row(0), "4u", "0.5u", 1, "ENB", "EN", "VDD", "VDD", "wider, drives the ENB pin")
mos("nmos", "MN8", col["enable"], row(1), "2u", "0.5u", 1, "ENB", "EN", "VSS", "VSS", "short L, fast ENB edge")
mos("pmos", "MP9", col["enable"], row(2), "2u", "0.5u", 1, "en_buf", "ENB", "VDD", "VDD", "short L, internal load")
mos("nmos", "MN9", col["enable"], row(3), "1u", "0.5u", 1, "en_buf", "ENB", "VSS", "VSS", "short L, internal load")
mos("pmos", "MP10", col["enable"], row(4), "2u", "0.5u", 1, "PB", "en_buf", "VDD", "VDD", "short L switch, PB off")
mos("pmos", "MP11", col["enable"], row(5), "2u", "0.5u", 1, "pgate", "en_buf", "VDD", "VDD", "short L switch, pgate off")
mos("nmos", "MN12", col["enable"], row(6), "2u", "0.5u", 1, "NS", "ENB", "VSS", "VSS", "short L switch, NS off")
mos("nmos", "MN13", col["enable"], row(7), "2u", "0.5u", 1, "mirror_gate", "ENB", "VSS", "VSS", "short L switch, mirror off")

text(col["input"] - 60, -760, "IBIAS input and RC filter", 0.4)
mos("nmos", "MN5", col["input"], row(0), "20u", "2u", 2, "IBIAS", "IBIAS", "VSS", "VSS", "W/L 10, 10 uA input")
rppd("R2", col["input"], row(2), "1e-6", "385e-6", "IBIAS", "mirror_gate", "100 kOhm, no DC current")
cmim("C1", col["input"], row(4), "58e-6", "58e-6", "mirror_gate", "VSS", "5 pF, pole near 320 kHz")
text(col["input"] - 60, row(5), "Keep the RC pole well below the EMI band.", 0.2)

text(col["pb"] - 60, -760, "PB mirror", 0.4)
mos("pmos", "MP7", col["pb"], row(0), "10u", "1u", 1, "PB", "PB", "VDD", "VDD", "fixed by PB loads, 20 uA")
mos("nmos", "MN6a", col["pb"], row(2), "20u", "2u", 2, "PB", "mirror_gate", "VSS", "VSS", "unit of MN5, 2x total")
mos("nmos", "MN6b", col["pb"], row(3), "20u", "2u", 2, "PB", "mirror_gate", "VSS", "VSS", "unit of MN5, 2x total")

text(col["beta"] - 60, -760, "beta-multiplier", 0.4)
mos("pmos", "MP4", col["beta"], row(0), "10u", "2u", 2, "pgate", "pgate", "VDD", "VDD", "long L for rout")
mos("pmos", "MP3", col["beta2"], row(0), "10u", "2u", 2, "NS", "pgate", "VDD", "VDD", "long L for rout")
mos("nmos", "MN1", col["beta2"], row(2), "25u", "2u", 1, "NS", "NS", "VSS", "VSS", "W/L 12.5, 10 uA ref")
mos("nmos", "MN2a", col["beta"], row(2), "25u", "2u", 1, "pgate", "NS", "res_top", "VSS", "unit of MN1, K=4")
mos("nmos", "MN2b", col["beta"], row(3), "25u", "2u", 1, "pgate", "NS", "res_top", "VSS", "unit of MN1")
mos("nmos", "MN2c", col["beta"], row(4), "25u", "2u", 1, "pgate", "NS", "res_top", "VSS", "unit of MN1")
mos("nmos", "MN2d", col["beta"], row(5), "25u", "2u", 1, "pgate", "NS", "res_top", "VSS", "unit of MN1")
rppd("R1", col["beta"], row(7), "2e-6", "58e-6", "res_top", "VSS", "7.6 kOhm sets 10 uA")

text(col["hold"] - 60, -760, "RF holds", 0.4)
mos("pmos", "MCPB", col["hold"], row(0), "100u", "10u", 10, "VDD", "PB", "VDD", "VDD", "4 pF, PB rides on VDD at RF")
mos("nmos", "MCNS", col["hold"], row(2), "100u", "10u", 10, "VSS", "NS", "VSS", "VSS", "4 pF, NS stays on VSS at RF")
text(col["hold"] - 60, row(3), "Without them MT, M7 and the sinks see supply ripple\nbetween gate and source. MCPB is strongly inverted, MCNS only moderately.", 0.2)

text(col["start"] - 60, -760, "start-up", 0.4)
mos("pmos", "MPS1", col["start"], row(0), "0.5u", "100u", 1, "pull_1", "VSS", "VDD", "VDD", "long L limits 0.2 uA")
mos("pmos", "MPS2", col["start"], row(1), "0.5u", "100u", 1, "pull_2", "VSS", "pull_1", "VDD", "long L limits 0.2 uA")
mos("pmos", "MPS0", col["start"], row(2), "0.5u", "0.5u", 1, "start", "ENB", "pull_2", "VDD", "small switch, low coupling")
mos("nmos", "MNS2", col["start"], row(3), "5u", "2u", 1, "start", "NS", "VSS", "VSS", "outruns pull-up when live")
mos("nmos", "MNS3", col["start"], row(4), "1u", "0.5u", 1, "start", "ENB", "VSS", "VSS", "short L clamp")
mos("nmos", "MNS4", col["start"], row(5), "1u", "1u", 1, "pgate", "start", "NS", "VSS", "small injector, off when live")
text(col["start"] - 60, row(6), "Place the ENB switch MPS0 below the long devices.\nAbove them, it left the chain nodes floating and\nngspice stopped at the EN edge.", 0.2)

open(OUT, "w").write("\n".join(lines) + "\n")
print("wrote", OUT, len(lines), "lines")
