# FLOOR PLANS OF THE DRAWN CELLS
# Rows run bottom to top. A row names its devices left to right; "NAME/a" and "NAME/b" are the
# two halves of a two-finger unit, and "DUMMY:model:template" is a unit with every terminal on the
# row's rail. A row with "fill" takes every device of that kind and bulk not placed yet.
#
# Matching. The ten mirror units (diode, fixed, d0 and the two d1 units of both sides) are split
# into halves and laid out as one mirrored sequence, so the two halves of every unit sit at equal
# distances either side of the array's centre and each unit's centroid is the centre itself. A
# linear gradient of threshold or oxide thickness across the row therefore cancels in every unit,
# and the sides alternate along the row. A dummy at each end gives the end units the same
# neighbours as the inner ones. The bank units and the mirror diode that they copy form a second
# mirrored array of the same kind, with their cascodes in the same order in the row beside it. The
# replicas of the units sit in the row next to the units, with dummies at its ends, and their
# cascodes beyond. Nothing here matches for a gradient in the vertical direction, or for the
# wiring's own resistance.


def mirrored(sequence):
    return [f"{name}/a" for name in sequence] + [f"{name}/b" for name in reversed(sequence)]


def cell_plan(unit_rail, bank_rail, unit_model, bank_model, bank, bank_cascodes, replicas, replica_cascodes):
    """A cell with its units and replicas in `unit_rail`'s rows and its bank in `bank_rail`'s."""
    return {
        "supply": "AVDD",
        "rows": [
            {"rail": bank_rail, "devices": [f"DUMMY:{bank_model}:{bank[0]}"] + mirrored(bank)
             + [f"DUMMY:{bank_model}:{bank[0]}"]},
            {"rail": bank_rail, "devices": bank_cascodes},
            {"rail": unit_rail, "devices": CASCODES},
            {"rail": unit_rail, "devices": [f"DUMMY:{unit_model}:{UNITS[0]}"] + mirrored(UNITS)
             + [f"DUMMY:{unit_model}:{UNITS[0]}"]},
            {"rail": unit_rail, "devices": [f"DUMMY:{unit_model}:{replicas[0]}"] + replicas
             + [f"DUMMY:{unit_model}:{replicas[0]}"]},
            {"rail": unit_rail, "devices": replica_cascodes},
            {"fill": "pmos", "rail": "AVDD"},
            {"fill": "nmos", "rail": "AVSS"},
            {"fill": "res", "rail": "AVSS"},
            {"fill": "cap", "rail": "AVSS"},
        ],
    }


UNITS = ["XMDP", "XMUN[0]", "XMUP[1]", "XMUN[2]", "XMUP[3]", "XMDN", "XMUP[0]", "XMUN[1]", "XMUP[2]", "XMUN[3]"]
CASCODES = ["XMCDP", "XMC0N", "XMC1P", "XMC2N[0]", "XMC2P[1]", "XMCDN", "XMC0P", "XMC1N", "XMC2P[0]", "XMC2N[1]"]

# PMOS cell: one mirror diode per side, the size of a bank unit; each side's d1 replicas sit
# symmetric about the row's centre.
P_BANK = ["XMBP[0]", "XMBN[0]", "XMBP[1]", "XMBN[1]", "XMMP", "XMMN", "XMBP[2]", "XMBN[2]", "XMBP[3]", "XMBN[3]"]
P_BANK_CASCODES = ["XMBCP[0]", "XMBCN[0]", "XMBCP[1]", "XMBCN[1]", "XMMCP", "XMMCN", "XMBCP[2]", "XMBCN[2]",
                   "XMBCP[3]", "XMBCN[3]"]
P_REPLICAS = ["XMQP[1]", "XMQN[1]", "XMQP[0]", "XMQN[0]", "XMQN[2]", "XMQP[2]"]
P_REPLICA_CASCODES = ["XMQCP[1]", "XMQCN[1]", "XMQCP[0]", "XMQCN[0]", "XMQCN[2]", "XMQCP[2]"]

# NMOS cell: two mirror diodes per side, each the size of a bank unit, because its replicas are
# half units (one finger of a unit each).
N_BANK = ["XMBP[0]", "XMBN[0]", "XMBP[1]", "XMBN[1]", "XMMP[0]", "XMMN[0]", "XMMP[1]", "XMMN[1]",
          "XMBP[2]", "XMBN[2]", "XMBP[3]", "XMBN[3]"]
N_BANK_CASCODES = ["XMBCP[0]", "XMBCN[0]", "XMBCP[1]", "XMBCN[1]", "XMMCP[0]", "XMMCN[0]", "XMMCP[1]", "XMMCN[1]",
                   "XMBCP[2]", "XMBCN[2]", "XMBCP[3]", "XMBCN[3]"]
N_REPLICAS = ["XMQP[0]", "XMQN[0]", "XMQP[1]", "XMQN[1]", "XMQP[2]", "XMQN[2]"]
N_REPLICA_CASCODES = ["XMQCP[0]", "XMQCN[0]", "XMQCP[1]", "XMQCN[1]", "XMQCP[2]", "XMQCN[2]"]

FLOORPLANS = {
    "vga_gain_cell_p": cell_plan("AVDD", "AVSS", "pfet_01v8_lvt", "nfet_01v8",
                                 P_BANK, P_BANK_CASCODES, P_REPLICAS, P_REPLICA_CASCODES),
    "vga_gain_cell_n": cell_plan("AVSS", "AVDD", "nfet_01v8", "pfet_01v8_lvt",
                                 N_BANK, N_BANK_CASCODES, N_REPLICAS, N_REPLICA_CASCODES),
}
