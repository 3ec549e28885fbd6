import itertools, math, sys

import os
SIZES = dict(CASW=2, CASL=2, DIVL=50, PAIRW=4, PAIRL=1, LW=8, I1L=4, MMW=16, CMW=22, CCW=45, KL=0.5, CIW=25, RDL=10, SWN=6, SWP=6)
for key in SIZES:
    if key in os.environ:
        SIZES[key] = float(os.environ[key])
globals().update(SIZES)
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "vga_output.sch")

# Tap positions in units from the centre for 0 to 5 dB, scaled by one ratio that centres the
# chain's systematic gain error at tt (+0.89 dB, from the gain sweep of all 41 codes).
CENTRING_DB = 0.89
TARGET = [h * 10 ** (CENTRING_DB / 20) for h in (15.9, 17.8, 20.0, 22.4, 25.2, 28.3)]
COMP = [float(x) for x in sys.argv[1].split(",")] if len(sys.argv) > 1 else [1.0] * 6
FRACTIONS = {(): 0.0}
for count in (1, 2):
    for combo in itertools.combinations_with_replacement((2, 3, 4, 5), count):
        FRACTIONS[combo] = sum(1.0 / k for k in combo)

def compose():
    position, segments, built = 0.0, [], []
    for f, h in enumerate(TARGET):
        target = h * COMP[f]
        best = None
        for n in range(0, 40):
            for combo, value in FRACTIONS.items():
                end = position + n + value
                cost = abs(end - target) + 0.004 * len(combo)
                if best is None or cost < best[0]:
                    best = (cost, n, combo, end)
        _, n, combo, end = best
        segments.append((n, combo))
        built.append(end)
        position = end
    return segments, built

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_count = 0

def label(x, y, net):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} lab={net}}}")

def text(x, y, body, size=0.2):
    lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

JUNCTION = ("nf=1 mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

def mos(model, name, x, y, d, g, s, b, w, l, note=None):
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} {JUNCTION} model={model} spiceprefix=X}}")
    if model.startswith("nfet"):
        pins = {(20, -30): d, (20, 30): s}
    else:
        pins = {(20, -30): s, (20, 30): d}
    pins[(-20, 0)] = g
    pins[(20, 0)] = b
    for (dx, dy), net in pins.items():
        label(x + dx, y + dy, net)
    if note:
        text(x + 40, y - 20, note)

def res(model, name, x, y, p, m, l, note=None):
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} model={model} spiceprefix=X mult=1}}")
    label(x, y - 30, p)
    label(x, y + 30, m)
    label(x - 20, y, "AVSS")
    if note:
        text(x + 30, y - 20, note)

def mim(name, x, y, top, bottom, w, l, note=None):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    if note:
        text(x + 30, y - 20, note)

def wire_cap(name, x, y, net, value):
    lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
    label(x, y - 30, net)
    label(x, y + 30, "AVSS")
    text(x + 30, y - 20, "wire load estimate", 0.3)

# PORTS
ports = ["AVDD", "AVSS", "INP", "INN", "VOUTP", "VOUTN", "IBIAS", "TAP0", "TAP1", "TAP2", "TAP3",
         "TAP4", "TAP5", "CLAMP", "FAST", "EN", "ENB"]
for index, port in enumerate(ports):
    lines.append(f"C {{iopin.sym}} -400 {-1200 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")


# BIAS
text(0, -1300, "BIAS AND POWER-DOWN", 0.4)
mos("nfet_01v8", "MB[9:0]", 0, -1200, "IBIAS", "IBIAS", "AVSS", "AVSS", 4, 2, "ten 5 uA units, L=2 for matching")
mos("nfet_01v8", "MBPD", 200, -1200, "IBIAS", "ENB", "AVSS", "AVSS", 0.42, 0.15, "holds the mirror off in PD")
mos("nfet_01v8", "MT[7:0]", 400, -1200, "TAILC", "IBIAS", "AVSS", "AVSS", 4, 2, "CMFB tail 40 uA")
mos("nfet_01v8", "MT2[1:0]", 600, -1200, "TAIL2", "IBIAS", "AVSS", "AVSS", 4, 2, "trim pair tail 10 uA")
mos("nfet_01v8", "MCB", 800, -1200, "VCASP", "IBIAS", "AVSS", "AVSS", 4, 2, "cascode bias 5 uA")
mos("nfet_01v8", "MRB", 1600, -1200, "VREFT", "IBIAS", "AVSS", "AVSS", 4, 2, "trim reference 5 uA")
mos("nfet_01v8", "MF[15:0]", 1000, -1200, "TAILF", "IBIAS", "AVSS", "AVSS", 4, 2, "fast integrator tail 80 uA, drawn only while FAST")
mos("nfet_01v8", "MFS", 1200, -1200, "TAIL1", "FAST", "TAILF", "AVSS", 2, 0.15, "FAST gate")
mos("nfet_01v8", "MSL2", 1400, -1200, "TAIL1", "IBIAS", "SLOW1", "AVSS", 0.5, 20,
    "slow tail near 45 nA, three L=20 in series because the models stop at L=20")
mos("nfet_01v8", "MSL1", 1400, -1100, "SLOW1", "IBIAS", "SLOW0", "AVSS", 0.5, 20)
mos("nfet_01v8", "MSL0", 1400, -1000, "SLOW0", "IBIAS", "AVSS", "AVSS", 0.5, 20)

# CASCODE BIAS
mos("pfet_01v8_lvt", "MPC", 800, -1000, "VCASP", "VCASP", "AVDD", "AVDD", CASW, CASL, "sets VCASP near AVDD - 1.1 V")
mos("pfet_01v8", "MPCPD", 1000, -1000, "VCASP", "EN", "AVDD", "AVDD", 0.42, 0.15)

# VOCM DIVIDER
text(0, -850, "VOCM DIVIDER", 0.4)
mos("pfet_01v8", "MVT", 0, -750, "VTOP", "ENB", "AVDD", "AVDD", 1, 0.15, "opens the divider in PD")
res("res_high_po_0p35", "RVT1", 200, -750, "VTOP", "VMIDT", DIVL, "two 0p35 units per half, about 5 uA")
res("res_high_po_0p35", "RVT0", 200, -650, "VMIDT", "VOCM", DIVL)
res("res_high_po_0p35", "RVB1", 200, -550, "VOCM", "VMIDB", DIVL)
res("res_high_po_0p35", "RVB0", 200, -450, "VMIDB", "VBOT", DIVL)
mos("nfet_01v8", "MVB", 400, -450, "VBOT", "EN", "AVSS", "AVSS", 0.5, 0.15, "matches MVT so VOCM stays centred")
mos("nfet_01v8", "MVPD", 400, -650, "VOCM", "ENB", "AVSS", "AVSS", 0.42, 0.15)
mim("CVOCM", 600, -650, "VOCM", "AVSS", 31, 31, "2 pF holds VOCM when the clamp closes")

# CMFB
text(800, -850, "CMFB", 0.4)
mos("nfet_01v8_lvt", "MC1[1:0]", 800, -650, "D1", "VCM", "TAILC", "AVSS", PAIRW, PAIRL, "string centre against VOCM")
mos("nfet_01v8_lvt", "MC2P", 1000, -650, "D2P", "VOCM", "TAILC", "AVSS", PAIRW, PAIRL)
mos("nfet_01v8_lvt", "MC2N", 1200, -650, "D2N", "VOCM", "TAILC", "AVSS", PAIRW, PAIRL)
mos("pfet_01v8_lvt", "MD1[1:0]", 800, -800, "D1", "D1", "AVDD", "AVDD", LW, 1)
mos("pfet_01v8_lvt", "MD2P", 1000, -800, "D2P", "D2P", "AVDD", "AVDD", LW, 1, "one load unit, mirrors 1:8")
mos("pfet_01v8_lvt", "MD2N", 1200, -800, "D2N", "D2N", "AVDD", "AVDD", LW, 1)
mos("pfet_01v8", "MD1PD", 1400, -800, "D1", "EN", "AVDD", "AVDD", 0.42, 0.15)
mos("pfet_01v8", "MD2PPD", 1600, -800, "D2P", "EN", "AVDD", "AVDD", 0.42, 0.15)
mos("pfet_01v8", "MD2NPD", 1800, -800, "D2N", "EN", "AVDD", "AVDD", 0.42, 0.15)
mim("CC", 1400, -600, "VCM", "AVSS", CCW, CCW,
    "on the string centre, so it sets the CMFB pole and leaves the differential path alone")
mos("nfet_01v8", "MCMPD", 1600, -600, "VCM", "ENB", "AVSS", "AVSS", 0.42, 0.15)

# LOADS
text(0, -350, "LOADS", 0.4)
mos("pfet_01v8_lvt", "MLP[7:0]", 0, -250, "XP", "D2P", "AVDD", "AVDD", LW, 1, "105 uA, Vov near 0.25 V")
mos("pfet_01v8_lvt", "MKP[7:0]", 0, -150, "INP", "VCASP", "XP", "AVDD", LW, KL, "cascode")
mos("pfet_01v8_lvt", "MLN[7:0]", 300, -250, "XN", "D2N", "AVDD", "AVDD", LW, 1)
mos("pfet_01v8_lvt", "MKN[7:0]", 300, -150, "INN", "VCASP", "XN", "AVDD", LW, KL)

# OFFSET SERVO
text(800, -350, "OFFSET SERVO", 0.4)
mos("nfet_01v8_lvt", "MI1P", 800, -200, "VINT", "INP", "TAIL1", "AVSS", 2, I1L, "integrator input pair, L=4 against DIBL")
mos("nfet_01v8_lvt", "MI1N", 1000, -200, "MIR", "INN", "TAIL1", "AVSS", 2, I1L)
mos("pfet_01v8_lvt", "MM2", 800, -300, "VINT", "MIR", "AVDD", "AVDD", MMW, 1,
    "wide, so MIR moves little between 20 nA and 20 uA and the trim pair keeps its current in FAST")
mos("pfet_01v8_lvt", "MM1", 1000, -300, "MIR", "MIR", "AVDD", "AVDD", MMW, 1)
mos("pfet_01v8", "MMPD", 1200, -300, "MIR", "EN", "AVDD", "AVDD", 0.42, 0.15)
mim("CI", 1200, -150, "VINT", "AVSS", CIW, CIW, "integrator, sets both corners with the two tails")
mos("pfet_01v8", "MIPD", 1400, -150, "VINT", "EN", "AVDD", "AVDD", 0.42, 0.15, "resets the servo in PD, VINT and MIR both at AVDD")
mim("CMIR", 1400, -300, "VREFT", "AVSS", CMW, CMW, "filters the trim reference")
mos("nfet_01v8_lvt", "MT2P", 1600, -200, "D2P", "VINT", "SDP", "AVSS", 2, 1, "trim pair into the diodes")
mos("nfet_01v8_lvt", "MT2N", 1800, -200, "D2N", "VREFT", "SDN", "AVSS", 2, 1)
mos("pfet_01v8_lvt", "MRT", 2000, -300, "VREFT", "VREFT", "AVDD", "AVDD", MMW, 1,
    "fixed trim reference, so VINT held on CI meets the same reference in both servo modes")
mos("pfet_01v8", "MRTPD", 2200, -300, "VREFT", "EN", "AVDD", "AVDD", 0.42, 0.15, "neutral trim in PD")
res("res_high_po_0p35", "RDP", 1600, -80, "SDP", "TAIL2", RDL, "degeneration sets the trim gain")
res("res_high_po_0p35", "RDN", 1800, -80, "SDN", "TAIL2", RDL)

# STRING
text(0, 50, "STRING", 0.4)
segments, built = compose()
text(0, 80, "taps at " + ", ".join(f"{b:.3f}" for b in built) + " units from the centre")
for side, end in (("P", "INP"), ("N", "INN")):
    y = 200 if side == "P" else 500
    x = 0
    node = "VCM"
    piece = 0
    for f, (n, combo) in enumerate(segments):
        tap = end if f == 5 else f"S{side}{f}"
        elements = [1] * n + list(combo)
        for index, k in enumerate(elements):
            nxt = tap if index == len(elements) - 1 else f"S{side}{f}_{index}"
            name = f"RS{side}{piece}" if k == 1 else f"RS{side}{piece}[{k - 1}:0]"
            res("res_high_po_5p73", name, x, y, node, nxt, 0.92)
            node = nxt
            piece += 1
            x += 60
text(0, 120, "unit res_high_po_5p73 L=0.92, the same unit as R_in; fractions are units in parallel")

# TAP SWITCHES
text(0, 750, "TAP SWITCHES", 0.4)
mos("nfet_01v8", "MCLI", 0, 850, "CLAMPB", "CLAMP", "AVSS", "AVSS", 0.42, 0.15)
mos("pfet_01v8", "MCLIP", 0, 950, "CLAMPB", "CLAMP", "AVDD", "AVDD", 0.84, 0.15)
for f in range(6):
    x = 200 + 400 * f
    mos("pfet_01v8", f"MGA{f}", x, 850, f"GP{f}", f"TAP{f}", "AVDD", "AVDD", 0.84, 0.15)
    mos("pfet_01v8", f"MGB{f}", x + 200, 850, f"GP{f}", "CLAMPB", "AVDD", "AVDD", 0.84, 0.15)
    mos("nfet_01v8", f"MGC{f}", x, 950, f"GP{f}", f"TAP{f}", f"GX{f}", "AVSS", 0.42, 0.15)
    mos("nfet_01v8", f"MGD{f}", x + 200, 950, f"GX{f}", "CLAMPB", "AVSS", "AVSS", 0.42, 0.15)
    mos("pfet_01v8", f"MGE{f}", x, 1050, f"GN{f}", f"GP{f}", "AVDD", "AVDD", 0.84, 0.15)
    mos("nfet_01v8", f"MGF{f}", x + 200, 1050, f"GN{f}", f"GP{f}", "AVSS", "AVSS", 0.42, 0.15)
    tap_p = "INP" if f == 5 else f"SP{f}"
    tap_n = "INN" if f == 5 else f"SN{f}"
    note = "switch R against its C on the 0.5 pF load" if f == 0 else None
    mos("nfet_01v8", f"MSP{f}", x, 1200, tap_p, f"GN{f}", "VOUTP", "AVSS", SWN, 0.15, note)
    mos("pfet_01v8_lvt", f"MTP{f}", x + 200, 1200, tap_p, f"GP{f}", "VOUTP", "AVDD", SWP, 0.35)
    mos("nfet_01v8", f"MSN{f}", x, 1300, tap_n, f"GN{f}", "VOUTN", "AVSS", SWN, 0.15)
    mos("pfet_01v8_lvt", f"MTN{f}", x + 200, 1300, tap_n, f"GP{f}", "VOUTN", "AVDD", SWP, 0.35)

# CLAMP AND OUTPUT PULL-DOWN
text(0, 1400, "CLAMP AND PD", 0.4)
mos("nfet_01v8", "MQP", 0, 1500, "VOCM", "CLAMP", "VOUTP", "AVSS", 2, 0.15)
mos("pfet_01v8_lvt", "MQPP", 200, 1500, "VOCM", "CLAMPB", "VOUTP", "AVDD", 2, 0.35)
mos("nfet_01v8", "MQN", 400, 1500, "VOCM", "CLAMP", "VOUTN", "AVSS", 2, 0.15)
mos("pfet_01v8_lvt", "MQNP", 600, 1500, "VOCM", "CLAMPB", "VOUTN", "AVDD", 2, 0.35)
mos("nfet_01v8", "MOP", 800, 1500, "VOUTP", "ENB", "AVSS", "AVSS", 1, 0.15)
mos("nfet_01v8", "MON", 1000, 1500, "VOUTN", "ENB", "AVSS", "AVSS", 1, 0.15)

# WIRE LOADS
wire_cap("CwINP", 1400, 1500, "INP", "20f")
wire_cap("CwINN", 1600, 1500, "INN", "20f")
wire_cap("CwOUTP", 1800, 1500, "VOUTP", "15f")
wire_cap("CwOUTN", 2000, 1500, "VOUTN", "15f")

lines.insert(6, "T {Generated by xschem/gen/vga_output.py; edit the generator, not this file} -400 -1500 0 0 0.3 0.3 {}")
open(OUT, "w").write("\n".join(lines) + "\n")
print("built", ", ".join(f"{b:.3f}" for b in built))
