import tomllib
from pathlib import Path

import pytest

from ovaltank.fom import fom, fom_t, tuning_range_percent

TABLE = tomllib.loads((Path(__file__).parent / "fixtures" / "table1_65nm.toml").read_text())
COLUMNS = {column["name"]: column for column in TABLE["column"]}

FOM_MISS = (
    "Recomputed -178.00 dBc/Hz from the printed -100.7 dBc/Hz at 1 MHz, 20.85 GHz and "
    "8.1 mW, 0.20 dB below the printed -177.8. The printed FOM_T -181.8 is the printed "
    "FOM less 20 log(15.8/10) = 3.97 dB, so the gap lies in the FOM inputs of this "
    "column. With the other inputs as printed, -177.8 needs a 20.38 GHz carrier or "
    "8.48 mW. The cited work itself is not among the references here, so which input "
    "differs was not checked."
)
FOM_T_MISS = (
    "Recomputed -181.97 dBc/Hz against the printed -181.8, 0.17 dB off. It is the FOM "
    "miss of the same column carried through, since the printed FOM and FTR give the "
    "printed FOM_T."
)
MISSES = {("fom", "[3]"): FOM_MISS, ("fom_t", "[3]"): FOM_T_MISS}


def _columns(figure):
    cases = []
    for name in COLUMNS:
        marks = ()
        if (figure, name) in MISSES:
            marks = pytest.mark.xfail(strict=True, reason=MISSES[(figure, name)])
        cases.append(pytest.param(name, id=name, marks=marks))
    return cases


def _inputs(column, offset_mhz):
    (entry,) = [pn for pn in column["phase_noise"] if pn["offset_mhz"] == offset_mhz]
    return entry["dbc_hz"], column["carrier_ghz"] * 1e9, offset_mhz * 1e6, column["power_mw"] * 1e-3


def test_fom_hand_values():
    # 20 log10(20.1e9/10e6) = 66.064 dB, 10 log10(4.9) = 6.902 dB
    # FOM = -124 - 66.064 + 6.902 = -183.162
    # FOM_T = -183.162 - 20 log10(32/10) = -183.162 - 10.103 = -193.265
    assert fom(-124.0, 20.1e9, 10e6, 4.9e-3) == pytest.approx(-183.162, abs=1e-3)
    assert fom_t(-124.0, 20.1e9, 10e6, 4.9e-3, 32.0) == pytest.approx(-193.265, abs=1e-3)


def test_fom_t_at_ten_percent_equals_fom():
    assert fom_t(-100.0, 10e9, 1e6, 5e-3, 10.0) == pytest.approx(fom(-100.0, 10e9, 1e6, 5e-3))


def test_fixture_keeps_every_column():
    assert list(COLUMNS) == ["This work", "[3]", "[4]", "[5]"]


@pytest.mark.parametrize("name", _columns("fom"))
def test_fom_of_table_column(name):
    column = COLUMNS[name]
    value = fom(*_inputs(column, column["fom_offset_mhz"]))
    assert value == pytest.approx(column["fom"], abs=0.1)


@pytest.mark.parametrize("name", _columns("fom_t"))
def test_fom_t_of_table_column(name):
    column = COLUMNS[name]
    value = fom_t(*_inputs(column, column["fom_t_offset_mhz"]), column["ftr_pct"])
    assert value == pytest.approx(column["fom_t"], abs=0.1)


@pytest.mark.parametrize("name", [n for n, c in COLUMNS.items() if c["ftr_ghz"] != "NA"])
def test_tuning_range_of_table_column(name):
    # the table prints FTR (%) to whole percent for these columns
    low, high = (float(edge) * 1e9 for edge in COLUMNS[name]["ftr_ghz"].split("~"))
    assert tuning_range_percent(low, high) == pytest.approx(COLUMNS[name]["ftr_pct"], abs=0.5)


def test_tuning_range_hand_value():
    # 200 * (24.3 - 17.6) / (24.3 + 17.6) = 200 * 6.7 / 41.9 = 31.981
    assert tuning_range_percent(17.6e9, 24.3e9) == pytest.approx(31.981, abs=1e-3)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((0.0, 10e9, 1e6, 5e-3), "phase_noise must be below 0"),
        ((3.0, 10e9, 1e6, 5e-3), "phase_noise must be below 0"),
        ((None, 10e9, 1e6, 5e-3), "phase_noise is missing"),
        (("-100", 10e9, 1e6, 5e-3), "phase_noise must be a number"),
        ((-100.0, 0.0, 1e6, 5e-3), "carrier must be positive"),
        ((-100.0, -10e9, 1e6, 5e-3), "carrier must be positive"),
        ((-100.0, 10e9, 0.0, 5e-3), "offset must be positive"),
        ((-100.0, 10e9, 10e9, 5e-3), "offset 1.*must be below the carrier"),
        ((-100.0, 10e9, 1e6, 0.0), "power must be positive"),
        ((-100.0, 10e9, 1e6, -5e-3), "power must be positive"),
        ((-100.0, 10e9, 1e6, float("inf")), "power must be finite"),
        ((-100.0, 10e9, 1e6, None), "power is missing"),
    ],
)
def test_bad_fom_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        fom(*arguments)


@pytest.mark.parametrize(
    "tuning_range, message",
    [
        (0.0, "tuning_range must be positive"),
        (-32.0, "tuning_range must be positive"),
        (200.001, "tuning_range must be at most 200"),
        ("32", "tuning_range must be a number"),
        (None, "tuning_range is missing"),
    ],
)
def test_bad_tuning_range(tuning_range, message):
    with pytest.raises(ValueError, match=message):
        fom_t(-100.0, 10e9, 1e6, 5e-3, tuning_range)


def test_tuning_range_at_its_limit():
    # -20 log10(200/10) = -26.021 dB
    assert fom_t(-100.0, 10e9, 1e6, 5e-3, 200.0) == pytest.approx(
        fom(-100.0, 10e9, 1e6, 5e-3) - 26.021, abs=1e-3
    )


@pytest.mark.parametrize(
    "low, high, message",
    [
        (10e9, 10e9, "high .* must be above low"),
        (11e9, 10e9, "high .* must be above low"),
        (0.0, 10e9, "low must be positive"),
        (9e9, None, "high is missing"),
    ],
)
def test_bad_tuning_edges(low, high, message):
    with pytest.raises(ValueError, match=message):
        tuning_range_percent(low, high)
