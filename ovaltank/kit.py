"""Figures of the IHP SG13G2 kit under $PDK_ROOT that the models and the layout use.

Each group names its source: the process specification and the layout rules
under libs.doc/doc, the ngspice model library under libs.tech/ngspice/models,
and the Magic extraction file under libs.tech/magic. Lengths are in um,
resistance in ohm and temperature in deg C. tests/test_kit.py, and for the
corner factors tests/test_tank.py, read each figure back from the kit's
documents and files and fail where one differs.
"""

from dataclasses import dataclass

from ovaltank.inputs import number

PROCESS_SPECIFICATION = "SG13G2 Process Specification Rev. 1.2"
LAYOUT_RULES = "SG13G2 Layout Rules Rev. 0.4"
MODEL_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models"
MAGIC_EXTRACTION = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# process control temperatures
# Process specification, section 1.2: parameters are measured at 27 C (300 K)
# and temperature coefficients are extracted from -40 to 125 C (note A.af).
REFERENCE_TEMPERATURE = 27.0
MEASURED_TEMPERATURES = (-40.0, 125.0)
TEMPERATURE_SOURCE = f"{PROCESS_SPECIFICATION}, section 1.2 and note A.af"


def measured_temperature(value, name: str = "temperature") -> float:
    """A temperature in deg C inside the range the kit's coefficients were measured over."""
    value = number(name, value)
    low, high = MEASURED_TEMPERATURES
    if not low <= value <= high:
        raise ValueError(
            f"{name} {value:g} C is outside {low:g} to {high:g} C, the range the kit's "
            f"temperature coefficients were measured over"
        )
    return value

# safe operating area of the sg13_lv devices in V
# Model library, sg13g2_moslv_parm.lib: VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX,
# VDB_MAX and VSB_MAX of every model. `ovaltank voltages` reads them from the
# model card itself; the sizing bounds its voltage rule by this figure.
DEVICE_VOLTAGE_LIMIT = 1.6

# metal temperature coefficients (tc1 per K, tc2 per K^2)
# Process specification, section 2.13, TC1RSMET1 to TC1RSTM2. The
# specification gives no tc2 for any metal and no coefficient at all for
# contacts and vias, so none is taken.
METAL_TEMPERATURE_COEFFICIENTS: dict[str, tuple[float, float]] = {
    "Metal1": (3400e-6, 0.0),
    "Metal2": (3500e-6, 0.0),
    "Metal3": (3500e-6, 0.0),
    "Metal4": (3500e-6, 0.0),
    "Metal5": (3500e-6, 0.0),
    "TopMetal1": (3700e-6, 0.0),
    "TopMetal2": (3800e-6, 0.0),
    "Cont": (0.0, 0.0),
    "Via1": (0.0, 0.0),
    "Via2": (0.0, 0.0),
    "Via3": (0.0, 0.0),
    "Via4": (0.0, 0.0),
    "TopVia1": (0.0, 0.0),
    "TopVia2": (0.0, 0.0),
}
TEMPERATURE_COEFFICIENT_SOURCE = f"{PROCESS_SPECIFICATION}, section 2.13"

# sheet resistance in ohm per square
# Process specification, section 2.13, RSMET1 to RSTM2
SHEET_RESISTANCE: dict[str, float] = {
    "Metal1": 0.110,
    "Metal2": 0.088,
    "Metal3": 0.088,
    "Metal4": 0.088,
    "Metal5": 0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}

# via resistance in ohm per cut
# Process specification, section 2.14, RVIA1 to RTV2
VIA_RESISTANCE: dict[str, float] = {
    "Via1": 9.0,
    "Via2": 9.0,
    "Via3": 9.0,
    "Via4": 9.0,
    "TopVia1": 2.2,
    "TopVia2": 1.1,
}

# metal thickness in um
# Process specification, section 2.16, TMET1 to TTM2
METAL_THICKNESS: dict[str, float] = {
    "Metal1": 0.42,
    "Metal2": 0.49,
    "Metal3": 0.49,
    "Metal4": 0.49,
    "Metal5": 0.49,
    "TopMetal1": 2.0,
    "TopMetal2": 3.0,
}

RESISTANCE_SOURCE = f"{PROCESS_SPECIFICATION}, sections 2.13, 2.14 and 2.16"

# database unit and drawing grid
# The kit's KLayout technology, libs.tech/klayout/tech/sg13g2.lyt, sets a
# database unit of 1 nm; layout rules, section 3.1, set the 5 nm grid.
DBU = 0.001
GRID = 5

# GDS layer and datatype of each drawing layer
# Layout rules, section 2 (Layer Table)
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
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

# datatypes of the pin, text and filler exclusion purposes, same table
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
NOFILL_DATATYPE = 23

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# the metals each via joins, layout rules, sections 5.19 to 5.24
VIA_METALS: dict[str, tuple[str, str]] = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}

# rule values in um, by the rule names of the layout rules, sections 5.1 to
# 5.25, 6.3 (Rppd) and 6.11 (MIM)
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
    "Sal.c": 0.20,
    "Rppd.a": 0.50,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,
}

# cut width in um, rules V1.a, Vn.a, TV1.a and TV2.a
VIA_WIDTH: dict[str, float] = {
    "Via1": RULES["V1.a"],
    "Via2": RULES["Vn.a"],
    "Via3": RULES["Vn.a"],
    "Via4": RULES["Vn.a"],
    "TopVia1": RULES["TV1.a"],
    "TopVia2": RULES["TV2.a"],
}


@dataclass(frozen=True)
class CornerFactors:
    """Factors of one kit corner against typ.

    mim multiplies cap_carea, the area capacitance of cap_cmim. parasitic_capacitance
    is cap_cpara on the kit's cparasitic. feed is res_rpara on the kit's
    Rparasitic, the extracted interconnect resistance. rsil, rppd and rhigh
    are the sheet-resistance ratios of the poly resistors.
    """

    mim: float
    parasitic_capacitance: float
    feed: float
    rsil: float
    rppd: float
    rhigh: float


CAP_CORNER_SOURCE = f"{MODEL_LIBRARY}/cornerCAP.lib"
RES_CORNER_SOURCE = f"{MODEL_LIBRARY}/cornerRES.lib"

# corner factors
# Model library, sections cap_typ, cap_wcs, cap_bcs of cornerCAP.lib and
# res_typ, res_wcs, res_bcs of cornerRES.lib. res_rpara is 1.0 in all three,
# so the model library gives metal no corner spread and feed resistances
# keep their typ value.
CORNER_FACTORS: dict[str, CornerFactors] = {
    "typ": CornerFactors(
        mim=1.0, parasitic_capacitance=1.0, feed=1.0, rsil=1.0, rppd=1.0, rhigh=1.0
    ),
    "wcs": CornerFactors(
        mim=1.1,
        parasitic_capacitance=1.1,
        feed=1.0,
        rsil=7.98 / 7.0,
        rppd=286.0 / 260.0,
        rhigh=1700.0 / 1360.0,
    ),
    "bcs": CornerFactors(
        mim=0.9,
        parasitic_capacitance=0.9,
        feed=1.0,
        rsil=6.02 / 7.0,
        rppd=234.0 / 260.0,
        rhigh=1020.0 / 1360.0,
    ),
}

# Magic's extraction figures
# Magic extraction file, extract section, style ngspice, variant () under
# "Nominal capacitances"; TopMetal1 is metal6 (allm6) and TopMetal2 metal7
# (allm7) there. The variants (),(lvs) block of the same section carries the
# sheet and via resistances above, in milliohm.
CAPACITANCE_SOURCE = f"{MAGIC_EXTRACTION}, nominal section"

# conductor to substrate: area (aF/um^2) and perimeter (aF/um), defaultareacap
# and defaultperimeter
SUBSTRATE_CAPACITANCE = {
    "GatPoly": (87.433, 44.537),
    "Metal1": (35.015, 39.585),
    "Metal2": (18.180, 34.798),
    "Metal3": (11.994, 31.352),
    "Metal4": (8.948, 29.083),
    "TopMetal1": (5.649, 37.383),
    "TopMetal2": (3.233, 31.175),
}

# upper conductor over a lower one in aF/um^2, defaultoverlap; Diffusion is
# alldifflvnonfet there
OVERLAP = {
    ("Metal1", "GatPoly"): 78.653,
    ("Metal1", "Diffusion"): 58.168,
    ("Metal2", "GatPoly"): 25.537,
    ("Metal2", "Diffusion"): 22.916,
    ("Metal2", "Metal1"): 67.225,
    ("Metal3", "GatPoly"): 14.808,
    ("Metal3", "Diffusion"): 13.887,
    ("Metal3", "Metal1"): 23.122,
    ("Metal3", "Metal2"): 67.225,
    ("Metal4", "GatPoly"): 10.427,
    ("Metal4", "Diffusion"): 9.962,
    ("Metal4", "Metal1"): 13.962,
    ("Metal4", "Metal2"): 23.122,
    ("Metal4", "Metal3"): 67.225,
    ("TopMetal2", "TopMetal1"): 12.965,
}

# sidewall coupling on one layer, a / (spacing + b) in aF per um of facing
# length, defaultsidewall
SIDEWALL = {
    "GatPoly": (11.722, -0.023),
    "Metal1": (28.735, -0.057),
    "Metal2": (40.981, -0.033),
    "Metal3": (37.679, -0.045),
    "Metal4": (49.526, 0.004),
    "TopMetal2": (227.323, 1.893),
}

# Magic's names of the conductors above
MAGIC_CONDUCTORS = {
    "GatPoly": "allpoly active",
    "Diffusion": "alldifflvnonfet active",
    "Metal1": "allm1 metal1",
    "Metal2": "allm2 metal2",
    "Metal3": "allm3 metal3",
    "Metal4": "allm4 metal4",
    "TopMetal1": "allm6 metal6",
    "TopMetal2": "allm7 metal7",
}


# largest DC currents
# Process specification, section 2.15 (Maximum Current Densities), for 11
# years at 105 C (note A.v); the specification gives no figure at 125 C. A
# line up to the bound carries the fixed current, a wider one the density
# times its width, in mA and um. The top metals have no width range there, so
# their narrowest is the minimum width of the layout rules, TM1.a and TM2.a.
LINE_CURRENT = {
    "Metal1": {"narrowest": 0.16, "bound": 0.36, "fixed": 0.36, "per_um": 1.0},
    "Metal2": {"narrowest": 0.20, "bound": 0.30, "fixed": 0.60, "per_um": 2.0},
    "Metal3": {"narrowest": 0.20, "bound": 0.30, "fixed": 0.60, "per_um": 2.0},
    "Metal4": {"narrowest": 0.20, "bound": 0.30, "fixed": 0.60, "per_um": 2.0},
    "Metal5": {"narrowest": 0.20, "bound": 0.30, "fixed": 0.60, "per_um": 2.0},
    "TopMetal1": {"narrowest": 1.64, "bound": 0.0, "fixed": 0.0, "per_um": 15.0},
    "TopMetal2": {"narrowest": 2.00, "bound": 0.0, "fixed": 0.0, "per_um": 16.0},
}
# mA per cut, same section
CUT_CURRENT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
CURRENT_SOURCE = f"{PROCESS_SPECIFICATION}, section 2.15 Maximum Current Densities"
# mA per um of resistor width, section 2.8 (IMRPPD), for 11 years at 105 C
RESISTOR_CURRENT = {"rppd": 1.2}

# rppd resistance
# Model library, resistors_mod.lib (subcircuit rppd and model res_rppd) and
# cornerRES.lib (rsh_rppd of res_typ): the typ sheet resistance in ohm per
# square, the head resistance rzspec in ohm um per head, the width bias xw in
# um, the body's tc1 and tc2 and the heads' tc1rc. CORNER_FACTORS scales the
# sheet resistance at the other corners.
RPPD = {"sheet": 260.0, "head": 35.0, "width_bias": 0.006, "tc1": 170e-6, "tc2": 0.4e-6, "head_tc1": -950e-6}
RPPD_SOURCE = f"{MODEL_LIBRARY}/resistors_mod.lib and cornerRES.lib"
