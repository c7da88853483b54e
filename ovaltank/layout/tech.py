from dataclasses import dataclass

from ovaltank.kit import DBU, GRID, LAYERS, METALS, NOFILL_DATATYPE, PIN_DATATYPE, RULES, TEXT_DATATYPE

NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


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
