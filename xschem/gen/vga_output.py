import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sheet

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

sheet = Sheet()

# PORTS
ports = ["AVDD", "AVSS", "INP", "INN", "VOUTP", "VOUTN", "IBIAS", "TAP0", "TAP1", "TAP2", "TAP3",
         "TAP4", "TAP5", "CLAMP", "FAST", "EN", "ENB"]
for index, port in enumerate(ports):
    sheet.pin("iopin", port, -400, -1200 + 40 * index)

# BIAS
sheet.text("BIAS AND POWER-DOWN", 0, -1300, 0.4)
sheet.fet("nfet_01v8", "MB[9:0]", 4, 2, "IBIAS", "IBIAS", "AVSS", "AVSS", 0, -1200, "ten 5 uA units, L=2 for matching")
sheet.fet("nfet_01v8", "MBPD", 0.42, 0.15, "IBIAS", "ENB", "AVSS", "AVSS", 200, -1200, "holds the mirror off in PD")
sheet.fet("nfet_01v8", "MT[7:0]", 4, 2, "TAILC", "IBIAS", "AVSS", "AVSS", 400, -1200, "CMFB tail 40 uA")
sheet.fet("nfet_01v8", "MT2[1:0]", 4, 2, "TAIL2", "IBIAS", "AVSS", "AVSS", 600, -1200, "trim pair tail 10 uA")
sheet.fet("nfet_01v8", "MCB", 4, 2, "VCASP", "IBIAS", "AVSS", "AVSS", 800, -1200, "cascode bias 5 uA")
sheet.fet("nfet_01v8", "MRB", 4, 2, "VREFT", "IBIAS", "AVSS", "AVSS", 1600, -1200, "trim reference 5 uA")
sheet.fet("nfet_01v8", "MF[15:0]", 4, 2, "TAILF", "IBIAS", "AVSS", "AVSS", 1000, -1200, "fast integrator tail 80 uA, drawn only while FAST")
sheet.fet("nfet_01v8", "MFS", 2, 0.15, "TAIL1", "FAST", "TAILF", "AVSS", 1200, -1200, "FAST gate")
sheet.fet("nfet_01v8", "MSL2", 0.5, 20, "TAIL1", "IBIAS", "SLOW1", "AVSS", 1400, -1200, "slow tail near 45 nA, three L=20 in series because the models stop at L=20")
sheet.fet("nfet_01v8", "MSL1", 0.5, 20, "SLOW1", "IBIAS", "SLOW0", "AVSS", 1400, -1100)
sheet.fet("nfet_01v8", "MSL0", 0.5, 20, "SLOW0", "IBIAS", "AVSS", "AVSS", 1400, -1000)

# CASCODE BIAS
sheet.fet("pfet_01v8_lvt", "MPC", CASW, CASL, "VCASP", "VCASP", "AVDD", "AVDD", 800, -1000, "sets VCASP near AVDD - 1.1 V")
sheet.fet("pfet_01v8", "MPCPD", 0.42, 0.15, "VCASP", "EN", "AVDD", "AVDD", 1000, -1000)

# VOCM DIVIDER
sheet.text("VOCM DIVIDER", 0, -850, 0.4)
sheet.fet("pfet_01v8", "MVT", 1, 0.15, "VTOP", "ENB", "AVDD", "AVDD", 0, -750, "opens the divider in PD")
sheet.res("res_high_po_0p35", "RVT1", DIVL, "VTOP", "VMIDT", 200, -750, "two 0p35 units per half, about 5 uA")
sheet.res("res_high_po_0p35", "RVT0", DIVL, "VMIDT", "VOCM", 200, -650)
sheet.res("res_high_po_0p35", "RVB1", DIVL, "VOCM", "VMIDB", 200, -550)
sheet.res("res_high_po_0p35", "RVB0", DIVL, "VMIDB", "VBOT", 200, -450)
sheet.fet("nfet_01v8", "MVB", 0.5, 0.15, "VBOT", "EN", "AVSS", "AVSS", 400, -450, "matches MVT so VOCM stays centred")
sheet.fet("nfet_01v8", "MVPD", 0.42, 0.15, "VOCM", "ENB", "AVSS", "AVSS", 400, -650)
sheet.mim("CVOCM", 31, 31, "VOCM", "AVSS", 600, -650, "2 pF holds VOCM when the clamp closes")

# CMFB
sheet.text("CMFB", 800, -850, 0.4)
sheet.fet("nfet_01v8_lvt", "MC1[1:0]", PAIRW, PAIRL, "D1", "VCM", "TAILC", "AVSS", 800, -650, "string centre against VOCM")
sheet.fet("nfet_01v8_lvt", "MC2P", PAIRW, PAIRL, "D2P", "VOCM", "TAILC", "AVSS", 1000, -650)
sheet.fet("nfet_01v8_lvt", "MC2N", PAIRW, PAIRL, "D2N", "VOCM", "TAILC", "AVSS", 1200, -650)
sheet.fet("pfet_01v8_lvt", "MD1[1:0]", LW, 1, "D1", "D1", "AVDD", "AVDD", 800, -800)
sheet.fet("pfet_01v8_lvt", "MD2P", LW, 1, "D2P", "D2P", "AVDD", "AVDD", 1000, -800, "one load unit, mirrors 1:8")
sheet.fet("pfet_01v8_lvt", "MD2N", LW, 1, "D2N", "D2N", "AVDD", "AVDD", 1200, -800)
sheet.fet("pfet_01v8", "MD1PD", 0.42, 0.15, "D1", "EN", "AVDD", "AVDD", 1400, -800)
sheet.fet("pfet_01v8", "MD2PPD", 0.42, 0.15, "D2P", "EN", "AVDD", "AVDD", 1600, -800)
sheet.fet("pfet_01v8", "MD2NPD", 0.42, 0.15, "D2N", "EN", "AVDD", "AVDD", 1800, -800)
sheet.mim("CC", CCW, CCW, "VCM", "AVSS", 1400, -600, "on the string centre, so it sets the CMFB pole and leaves the differential path alone")
sheet.fet("nfet_01v8", "MCMPD", 0.42, 0.15, "VCM", "ENB", "AVSS", "AVSS", 1600, -600)

# LOADS
sheet.text("LOADS", 0, -350, 0.4)
sheet.fet("pfet_01v8_lvt", "MLP[7:0]", LW, 1, "XP", "D2P", "AVDD", "AVDD", 0, -250, "105 uA, Vov near 0.25 V")
sheet.fet("pfet_01v8_lvt", "MKP[7:0]", LW, KL, "INP", "VCASP", "XP", "AVDD", 0, -150, "cascode")
sheet.fet("pfet_01v8_lvt", "MLN[7:0]", LW, 1, "XN", "D2N", "AVDD", "AVDD", 300, -250)
sheet.fet("pfet_01v8_lvt", "MKN[7:0]", LW, KL, "INN", "VCASP", "XN", "AVDD", 300, -150)

# OFFSET SERVO
sheet.text("OFFSET SERVO", 800, -350, 0.4)
sheet.fet("nfet_01v8_lvt", "MI1P", 2, I1L, "VINT", "INP", "TAIL1", "AVSS", 800, -200, "integrator input pair, L=4 against DIBL")
sheet.fet("nfet_01v8_lvt", "MI1N", 2, I1L, "MIR", "INN", "TAIL1", "AVSS", 1000, -200)
sheet.fet("pfet_01v8_lvt", "MM2", MMW, 1, "VINT", "MIR", "AVDD", "AVDD", 800, -300, "wide, so MIR moves little between 20 nA and 20 uA and the trim pair keeps its current in FAST")
sheet.fet("pfet_01v8_lvt", "MM1", MMW, 1, "MIR", "MIR", "AVDD", "AVDD", 1000, -300)
sheet.fet("pfet_01v8", "MMPD", 0.42, 0.15, "MIR", "EN", "AVDD", "AVDD", 1200, -300)
sheet.mim("CI", CIW, CIW, "VINT", "AVSS", 1200, -150, "integrator, sets both corners with the two tails")
sheet.fet("pfet_01v8", "MIPD", 0.42, 0.15, "VINT", "EN", "AVDD", "AVDD", 1400, -150, "resets the servo in PD, VINT and MIR both at AVDD")
sheet.mim("CMIR", CMW, CMW, "VREFT", "AVSS", 1400, -300, "filters the trim reference")
sheet.fet("nfet_01v8_lvt", "MT2P", 2, 1, "D2P", "VINT", "SDP", "AVSS", 1600, -200, "trim pair into the diodes")
sheet.fet("nfet_01v8_lvt", "MT2N", 2, 1, "D2N", "VREFT", "SDN", "AVSS", 1800, -200)
sheet.fet("pfet_01v8_lvt", "MRT", MMW, 1, "VREFT", "VREFT", "AVDD", "AVDD", 2000, -300, "fixed trim reference, so VINT held on CI meets the same reference in both servo modes")
sheet.fet("pfet_01v8", "MRTPD", 0.42, 0.15, "VREFT", "EN", "AVDD", "AVDD", 2200, -300, "neutral trim in PD")
sheet.res("res_high_po_0p35", "RDP", RDL, "SDP", "TAIL2", 1600, -80, "degeneration sets the trim gain")
sheet.res("res_high_po_0p35", "RDN", RDL, "SDN", "TAIL2", 1800, -80)

# STRING
sheet.text("STRING", 0, 50, 0.4)
segments, built = compose()
sheet.text("taps at " + ", ".join(f"{b:.3f}" for b in built) + " units from the centre", 0, 80)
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
            sheet.res("res_high_po_5p73", name, 0.92, node, nxt, x, y)
            node = nxt
            piece += 1
            x += 60
sheet.text("unit res_high_po_5p73 L=0.92, the same unit as R_in; fractions are units in parallel", 0, 120)

# TAP SWITCHES
sheet.text("TAP SWITCHES", 0, 750, 0.4)
sheet.fet("nfet_01v8", "MCLI", 0.42, 0.15, "CLAMPB", "CLAMP", "AVSS", "AVSS", 0, 850)
sheet.fet("pfet_01v8", "MCLIP", 0.84, 0.15, "CLAMPB", "CLAMP", "AVDD", "AVDD", 0, 950)
for f in range(6):
    x = 200 + 400 * f
    sheet.fet("pfet_01v8", f"MGA{f}", 0.84, 0.15, f"GP{f}", f"TAP{f}", "AVDD", "AVDD", x, 850)
    sheet.fet("pfet_01v8", f"MGB{f}", 0.84, 0.15, f"GP{f}", "CLAMPB", "AVDD", "AVDD", x + 200, 850)
    sheet.fet("nfet_01v8", f"MGC{f}", 0.42, 0.15, f"GP{f}", f"TAP{f}", f"GX{f}", "AVSS", x, 950)
    sheet.fet("nfet_01v8", f"MGD{f}", 0.42, 0.15, f"GX{f}", "CLAMPB", "AVSS", "AVSS", x + 200, 950)
    sheet.fet("pfet_01v8", f"MGE{f}", 0.84, 0.15, f"GN{f}", f"GP{f}", "AVDD", "AVDD", x, 1050)
    sheet.fet("nfet_01v8", f"MGF{f}", 0.42, 0.15, f"GN{f}", f"GP{f}", "AVSS", "AVSS", x + 200, 1050)
    tap_p = "INP" if f == 5 else f"SP{f}"
    tap_n = "INN" if f == 5 else f"SN{f}"
    note = "switch R against its C on the 0.5 pF load" if f == 0 else None
    sheet.fet("nfet_01v8", f"MSP{f}", SWN, 0.15, tap_p, f"GN{f}", "VOUTP", "AVSS", x, 1200, note)
    sheet.fet("pfet_01v8_lvt", f"MTP{f}", SWP, 0.35, tap_p, f"GP{f}", "VOUTP", "AVDD", x + 200, 1200)
    sheet.fet("nfet_01v8", f"MSN{f}", SWN, 0.15, tap_n, f"GN{f}", "VOUTN", "AVSS", x, 1300)
    sheet.fet("pfet_01v8_lvt", f"MTN{f}", SWP, 0.35, tap_n, f"GP{f}", "VOUTN", "AVDD", x + 200, 1300)

# CLAMP AND OUTPUT PULL-DOWN
sheet.text("CLAMP AND PD", 0, 1400, 0.4)
sheet.fet("nfet_01v8", "MQP", 2, 0.15, "VOCM", "CLAMP", "VOUTP", "AVSS", 0, 1500)
sheet.fet("pfet_01v8_lvt", "MQPP", 2, 0.35, "VOCM", "CLAMPB", "VOUTP", "AVDD", 200, 1500)
sheet.fet("nfet_01v8", "MQN", 2, 0.15, "VOCM", "CLAMP", "VOUTN", "AVSS", 400, 1500)
sheet.fet("pfet_01v8_lvt", "MQNP", 2, 0.35, "VOCM", "CLAMPB", "VOUTN", "AVDD", 600, 1500)
sheet.fet("nfet_01v8", "MOP", 1, 0.15, "VOUTP", "ENB", "AVSS", "AVSS", 800, 1500)
sheet.fet("nfet_01v8", "MON", 1, 0.15, "VOUTN", "ENB", "AVSS", "AVSS", 1000, 1500)

# WIRE LOADS
sheet.wire_load("CwINP", "20f", "INP", 1400, 1500)
sheet.wire_load("CwINN", "20f", "INN", 1600, 1500)
sheet.wire_load("CwOUTP", "15f", "VOUTP", 1800, 1500)
sheet.wire_load("CwOUTN", "15f", "VOUTN", 2000, 1500)

sheet.save(OUT, "xschem/gen/vga_output.py")
print("built", ", ".join(f"{b:.3f}" for b in built))
