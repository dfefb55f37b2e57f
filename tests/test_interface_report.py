# ============================================================================
# test_interface_report.py     datasheet tables from post logs
# ============================================================================

import pytest

from gainbridge import interface

COLUMNS = (("release_v", "Release (V)", min, max, "{:.3f}"), ("overwrite_margin_mv", "Least margin (mV)", min, min,
                                                                 "{:.0f}"))


def runs(folder, logs):
    for name, text in logs.items():
        (folder / name).mkdir()
        (folder / name / "post.log").write_text(text)
    return folder


@pytest.mark.parametrize("first, second", [("1.2", "1.1"), ("1.1", "1.2")])
def test_samples_give_their_range_in_either_order(tmp_path, first, second):
    folder = runs(tmp_path, {"tt_sample_1": f"release_v = {first}\noverwrite_margin_mv = 400\n",
                             "tt_sample_2": f"release_v = {second}\noverwrite_margin_mv = 390\n"})
    assert interface.report_rows(folder, COLUMNS) == [["tt, 2 samples", "1.100 to 1.200", "390"]]


def test_corner_runs_come_by_temperature(tmp_path):
    folder = runs(tmp_path, {"tt_temp_125": "release_v = 1.09\nrelease_v = 1.08\n",
                             "tt_temp_-40": "release_v = 1.26\nnote: release_v = 9\n",
                             "tt_temp_27": "release_v = 1.19\n"})
    rows = interface.report_rows(folder, COLUMNS)
    assert [row[0] for row in rows] == ["tt, -40 C", "tt, 27 C", "tt, 125 C"]
    assert rows[0][1:] == ["1.260", "withheld"]
    assert rows[2][1] == "1.080 to 1.090"


def test_samples_under_moved_conditions_stand_apart(tmp_path):
    folder = runs(tmp_path, {"tt_sample_1": "release_v = 1.19\n",
                             "ff_cold_temp_125_vdd_4.5_vlogic_1.62_sample_1": "release_v = 1.06\n",
                             "ff_cold_temp_125_vdd_4.5_vlogic_1.62_sample_2": "release_v = 1.07\n",
                             "ff_cold_temp_125": "release_v = 1.10\n"})
    assert interface.report_rows(folder, COLUMNS) == [
        ["ff_cold, 125 C", "1.100", "withheld"],
        ["ff_cold, 125 C, VDD 4.5 V, VLOGIC 1.62 V, 2 samples", "1.060 to 1.070", "withheld"],
        ["tt, 1 sample", "1.190", "withheld"]]


@pytest.mark.parametrize("name, key", [
    ("ss_hot_temp_-40", ("ss_hot", (("temp", -40.0),), False)),
    ("tt_sample_12", ("tt", (), True)),
    ("ff_cold_temp_125_vdd_4.5_vlogic_1.62_sample_3",
     ("ff_cold", (("temp", 125.0), ("vdd", 4.5), ("vlogic", 1.62)), True))])
def test_run_folder_names(name, key):
    assert interface.run_key(name) == key


def test_no_run_or_a_garbled_value_fails(tmp_path, capsys):
    with pytest.raises(interface.SpiceError):
        interface.report_rows(tmp_path, COLUMNS)
    (tmp_path / "ramp").mkdir()
    runs(tmp_path / "ramp", {"tt_temp_27": "release_v = high\n"})
    assert interface.main(["report", "--runs", str(tmp_path)]) == 2
    assert "error:" in capsys.readouterr().err
