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
# neighbours as the inner ones. The cascodes and the DC bank units repeat the same order in the rows
# above and below, so a unit, its cascode and its bank share a column. Nothing here matches for a
# gradient in the vertical direction, or for the wiring's own resistance.


def mirrored(sequence):
    return [f"{name}/a" for name in sequence] + [f"{name}/b" for name in reversed(sequence)]


def cell_plan(supply, ground, unit, cascode, bank, bank_cascode, unit_model, bank_model, level_rails):
    """A cell with its units in `supply`'s row and its bank in `ground`'s."""
    return {
        "supply": supply,
        "rows": [
            {"rail": ground, "devices": [f"DUMMY:{bank_model}:{bank[0]}"] + mirrored(bank)
             + [f"DUMMY:{bank_model}:{bank[0]}"]},
            {"rail": ground, "devices": bank_cascode},
            {"rail": supply, "devices": cascode},
            {"rail": supply, "devices": [f"DUMMY:{unit_model}:{unit[0]}"] + mirrored(unit)
             + [f"DUMMY:{unit_model}:{unit[0]}"]},
            {"fill": "pmos", "rail": "AVDD"},
            *({"fill": "pmos", "rail": rail} for rail in level_rails),
            {"fill": "nmos", "rail": "AVSS"},
            {"fill": "res", "rail": "AVSS"},
            {"fill": "cap", "rail": "AVSS"},
        ],
    }


FLOORPLANS = {
    "vga_gain_cell_p": cell_plan(
        "AVDD", "AVSS",
        unit=["XMDP", "XMUN[0]", "XMUP[1]", "XMUN[2]", "XMUP[3]", "XMDN", "XMUP[0]", "XMUN[1]", "XMUP[2]", "XMUN[3]"],
        cascode=["XMCDP", "XMC0N", "XMC1P", "XMC2N[0]", "XMC2P[1]", "XMCDN", "XMC0P", "XMC1N", "XMC2P[0]", "XMC2N[1]"],
        bank=["XMBP[0]", "XMBN[0]", "XMBP[1]", "XMBN[1]", "XMBP[2]", "XMBN[2]", "XMRU"],
        bank_cascode=["XMBC1P", "XMBC1N", "XMBC2P[0]", "XMBC2N[0]", "XMBC2P[1]", "XMBC2N[1]", "XMRC"],
        unit_model="pfet_01v8_lvt", bank_model="nfet_01v8", level_rails=[]),
}
