import pytest

from ninversionsizer import kit
from ninversionsizer.values import Record, ValuesError, read_records

SIGNOFF = kit.ROOT / "tests" / "fixtures" / "datasheet" / "signoff" / "spec" / "values.csv"
HEADER = "row,where,value,unit,netlist\n"
GOOD = (HEADER + "supply_current,tt,6.47199,uA,layout\n"
        'if_offset_sigma,"tt, sigma of 40 samples",5.3267,mV,layout\n'
        "conversion_gain,tt vdd=0.8,-1e-3,dB,schematic\n")


class OwnError(RuntimeError):
    pass


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_good_file_gives_every_record_in_order(tmp_path):
    assert read_records(values(tmp_path, GOOD)) == [
        Record(2, "supply_current", "tt", 6.47199, "uA", "layout"),
        Record(3, "if_offset_sigma", "tt, sigma of 40 samples", 5.3267, "mV", "layout"),
        Record(4, "conversion_gain", "tt vdd=0.8", -1e-3, "dB", "schematic"),
    ]


def test_signoff_file_reads_whole():
    records = read_records(SIGNOFF)
    assert len(records) == len(SIGNOFF.read_text().splitlines()) - 1
    assert records[0] == Record(2, "supply_current", "tt", 6.47199, "uA", "layout")


def test_header_alone_gives_no_record(tmp_path):
    assert read_records(values(tmp_path, HEADER)) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValuesError, match="values.csv is missing"):
        read_records(tmp_path / "values.csv")


@pytest.mark.parametrize("text, lacking", [
    (GOOD.replace(",netlist\n", "\n", 1), "netlist"),
    (GOOD.replace("row,where,", "row,place,", 1), "where"),
    (GOOD.replace(",", ";"), "row, where, value, unit, netlist"),
    ("", "row, where, value, unit, netlist"),
])
def test_missing_column_fails(tmp_path, text, lacking):
    with pytest.raises(ValuesError, match=f"is garbled: it lacks the columns {lacking}$"):
        read_records(values(tmp_path, text))


@pytest.mark.parametrize("value", ["6.47x", "", "nan", "NaN", "inf", "-inf"])
def test_value_not_a_finite_number_fails(tmp_path, value):
    text = GOOD.replace("5.3267", value)
    message = (f"values.csv:3: if_offset_sigma at tt, sigma of 40 samples reads '{value}', "
               "not a number")
    with pytest.raises(ValuesError, match=message):
        read_records(values(tmp_path, text))


def test_short_line_fails(tmp_path):
    with pytest.raises(ValuesError, match="values.csv:5: supply_current at tt reads None"):
        read_records(values(tmp_path, GOOD + "supply_current,tt\n"))


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(HEADER.encode() + b"supply_current,tt,\xff\xfe,uA,layout\n")
    with pytest.raises(ValuesError, match="is garbled"):
        read_records(path)


def test_caller_error_class_is_raised(tmp_path):
    with pytest.raises(OwnError, match="missing"):
        read_records(tmp_path / "values.csv", OwnError)
    with pytest.raises(OwnError, match="not a number"):
        read_records(values(tmp_path, GOOD.replace("6.47199", "nan")), OwnError)
