import pytest

from lna.datasheet import corner_values, limit_text, modes, read_gains, read_model, read_values, spread
from lna.errors import MeasurementError

ENTRIES = [("tt code=0", 3.48), ("tt code=8", 2.44), ("ss_cold code=15", 1.66), ("ff code=8", 2.36)]


# least and greatest over corners and codes, typical at tt and code 8

@pytest.mark.parametrize("entries", [ENTRIES, ENTRIES[::-1]])
def test_spread_in_both_orders(entries):
    assert spread(entries) == (1.66, 2.44, 3.48)


def test_spread_single_typical():
    assert spread([("ss", 4.42), ("tt", 2.34), ("ff", 2.1)]) == (2.1, 2.34, 4.42)


def test_spread_without_tt_has_no_typical():
    assert spread([("ss", 4.42), ("ff", 2.1)]) == (2.1, None, 4.42)


def test_limit_text():
    assert limit_text({"min": -1.5, "max": 1.5, "unit": "dB"}) == "-1.5 to 1.5 dB"
    assert limit_text({"min": 10, "unit": "dB"}) == ">= 10 dB"
    assert limit_text({"max": 1}) == "<= 1"


# values of a run

def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21,tt,14.15,dB,schematic\ns21,ff,14.72,dB,schematic\nnf,tt,,dB,\n")
    assert read_values(path) == {"s21": [("tt", 14.15), ("ff", 14.72)]}


def test_missing_values(tmp_path):
    with pytest.raises(MeasurementError, match=r"no such file.*\(run make test first\)"):
        read_values(tmp_path / "values.csv")


def test_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21,tt,14.1x,dB,schematic\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_values(path)


def test_wrong_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,corner,figure\ns21,tt,14.15\n")
    with pytest.raises(MeasurementError, match="not a table"):
        read_values(path)


# read gains of the trim bench

def test_read_gains(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("".join(f"read_gain_code{code}_db = {12 + code / 5:.4f}\n" for code in range(16)) + "code = 8\n")
    gains = read_gains(log)
    assert gains[0] == 12.0 and gains[15] == 15.0 and len(gains) == 16


def test_read_gains_missing_code(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("".join(f"read_gain_code{code}_db = 13.0\n" for code in range(15)))
    with pytest.raises(MeasurementError, match="not 0 to 15"):
        read_gains(log)


# the model's curves

def test_read_model(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"pin_dbm": [-40, -30], "fundamental_dbm": [-26, -16], "third_order_dbm": [-116, -86], "iip3_dbm": 5.3}')
    curves, iip3 = read_model(path)
    assert iip3 == 5.3 and list(curves["third_order_dbm"]) == [-116, -86]


@pytest.mark.parametrize("text", [
    '{"pin_dbm": [-40, -30], "fundamental_dbm": [-26, -16], "third_order_dbm": [-116, -86]}',
    '{"pin_dbm": [-40, -30], "fundamental_dbm": [-26], "third_order_dbm": [-116, -86], "iip3_dbm": 5.3}',
    '{"pin_dbm": [-40, -30], "fundamental_dbm": [-26, NaN], "third_order_dbm": [-116, -86], "iip3_dbm": 5.3}',
    '{"pin_dbm": [-40, -30], "fundamental_dbm": [-26, -16], "third_order_dbm": [-116, -86], "iip3_dbm": 5.3',
])
def test_garbled_model(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_model(path)


# the modes table: the worst figure of a row at each corner, least for a lower limit and greatest for an upper one

def write_run(tmp_path, lines):
    folder = tmp_path / "lna" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return tmp_path


K_LINES = ["lp_k,tt code=0 lp=1,6.79,,extracted", "lp_k,tt code=15 lp=1,4.43,,extracted"]
NF_LINES = ["lp_nf,ss,5.21,dB,extracted", "lp_nf,ss,5.43,dB,extracted"]


@pytest.mark.parametrize("lines", [K_LINES + NF_LINES, K_LINES[::-1] + NF_LINES[::-1]])
def test_corner_values_keep_the_worst_in_both_orders(tmp_path, lines):
    values, supplies = corner_values(write_run(tmp_path, lines))
    assert values["lp_k"] == {"tt": 4.43}
    assert values["lp_nf"] == {"ss": 5.43}
    assert supplies["ss"] == 1.62


def test_modes_table_gives_current_from_power(tmp_path):
    build = write_run(tmp_path, ["power_corners,tt,14.4,mW,extracted", "lp_power_corners,ss,4.05,mW,extracted", "wake,ff,310,ns,extracted"])
    text = modes(build, "test run")
    lines = text.splitlines()
    high = lines.index("   * - Supply current, code 8 (mA)")
    assert lines[high + 1 : high + 6] == ["     - high sensitivity", "     - 8", "     - ", "     - ", "     - "]
    assert lines[high + 7 : high + 12] == ["     - low power", "     - ", "     - 2.5", "     - ", "     - "]
    wake = lines.index("   * - Wake time after sleep falls (ns)")
    assert lines[wake + 2 : wake + 6] == ["     - ", "     - ", "     - ", "     - 310"]


def test_modes_without_a_run(tmp_path):
    with pytest.raises(MeasurementError, match="run make test first"):
        modes(tmp_path, "test run")
