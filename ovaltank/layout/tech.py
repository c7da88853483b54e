from dataclasses import dataclass

DBU = 0.001
GRID = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
    "TEXT": (63, 0),
    "PWellBlock": (46, 21),
}

NOFILL_DATATYPE = 23
NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# rule values in um, named as in SG13G2_os_layout_rules.pdf
RULES = {
    "NW.a": 0.62,
    "NW.b": 0.62,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "NBL.a": 1.00,
    "NBL.e": 1.00,
    "NBL.f": 0.50,
    "nmosi.b": 1.24,
    "nmosi.c": 0.39,
    "nmosi.d": 0.62,
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.b1": 0.20,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,
    "Mn.e": 0.24,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.b1": 0.29,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.b1": 0.29,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "TV2.a": 0.90,
    "TV2.b": 1.06,
    "TV2.c": 0.50,
    "TV2.d": 0.50,
    "TM2.a": 2.00,
    "TM2.b": 2.00,
    "MIM.a": 1.14,
    "MIM.b": 0.60,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    "MIM.e": 0.60,
    "MIM.f": 1.30,
}


def um(value):
    """Length in um to database units; refuses values off the 5 nm grid."""
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9 or units % GRID:
        raise ValueError(f"{value} um is not on the {GRID * DBU * 1000:.0f} nm grid")
    return units


def rule(name):
    return um(RULES[name])


def area_rule(name):
    """Area rule in square database units."""
    return round(RULES[name] / DBU**2)


def metal_width(name):
    return rule({"Metal1": "M1.a", "TopMetal1": "TM1.a", "TopMetal2": "TM2.a"}.get(name, "Mn.a"))


def metal_area(name):
    return {"Metal1": area_rule("M1.d"), "TopMetal1": 0, "TopMetal2": 0}.get(name, area_rule("Mn.d"))


def metal_space(name):
    return rule({"Metal1": "M1.b", "TopMetal1": "TM1.b", "TopMetal2": "TM2.b"}.get(name, "Mn.b"))


@dataclass(frozen=True)
class Cut:
    layer: str
    below: str
    above: str
    size: int
    space: int
    array_space: int
    enclose_below: int
    enclose_above: int
    endcap_below: int
    endcap_above: int
    array_rows: int = 3


def _cuts():
    cuts = [
        Cut("Via1", "Metal1", "Metal2", rule("V1.a"), rule("V1.b"), rule("V1.b1"),
            rule("V1.c"), rule("Vn.c"), rule("V1.c1"), rule("Mn.c1")),
    ]
    for via, below, above in (("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5")):
        cuts.append(Cut(via, below, above, rule("Vn.a"), rule("Vn.b"), rule("Vn.b1"),
                        rule("Vn.c"), rule("Mn.c"), rule("Vn.c1"), rule("Mn.c1")))
    cuts.append(Cut("TopVia1", "Metal5", "TopMetal1", rule("TV1.a"), rule("TV1.b"), rule("TV1.b"),
                    rule("TV1.c"), rule("TV1.d"), rule("TV1.c"), rule("TV1.d")))
    cuts.append(Cut("TopVia2", "TopMetal1", "TopMetal2", rule("TV2.a"), rule("TV2.b"), rule("TV2.b"),
                    rule("TV2.c"), rule("TV2.d"), rule("TV2.c"), rule("TV2.d")))
    return {cut.below: cut for cut in cuts}


CUT_ABOVE = _cuts()
