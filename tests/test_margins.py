import pytest

from mdll import margins

SPUR = {"name": "spur", "figure": "loop.spur_dbc", "max": -35, "unit": "dBc"}
SPUR_W2 = dict(SPUR, name="spur_w2", stretch=True, at={"wscale": 2.0})
SWING = {"name": "reload_swing", "figure": "reload.swing_error_pct", "min": -5, "max": 5, "unit": "%"}
POWER = {"name": "power", "figure": "loop.power_mw", "max": 15, "corners": ["tt"]}
VALUES = """row,where,value,unit,netlist
spur,tt,-54.4,dBc,schematic
spur,ss,-42.8,dBc,schematic
spur,ff,-45.8,dBc,schematic
spur_w2,tt wscale=2.0,-46.4,dBc,schematic
spur_w2,ss wscale=2.0,-39.9,dBc,schematic
spur_w2,ff wscale=2.0,-51.5,dBc,schematic
power,tt,2.95,mW,schematic
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_margin_sign_and_side():
    assert margins.margin(SPUR, -42.8) == pytest.approx(7.8)
    assert margins.margin(SPUR, -30.0) == pytest.approx(-5.0)
    assert margins.margin(SWING, 4.0) == pytest.approx(1.0)
    assert margins.margin(SWING, -4.5) == pytest.approx(0.5)
    assert margins.margin({"name": "lock", "min": 1}, 1) == 0


def test_worst_in_either_order():
    assert margins.worst(SPUR, [-54.4, -39.9]) == -39.9
    assert margins.worst(SPUR, [-39.9, -54.4]) == -39.9
    assert margins.worst(SWING, [-4.5, 3.0]) == -4.5
    assert margins.worst(SWING, [3.0, -4.5]) == -4.5


def test_table_pairs_the_doubled_row(tmp_path):
    values = margins.read_values(write(tmp_path, VALUES))
    text, missing = margins.table([SPUR, SPUR_W2, POWER], values)
    lines = text.splitlines()
    assert len(lines) == 4
    spur = lines[2].split(" | ")
    assert spur[0] == "| spur"
    assert spur[4] == "-42.8 (+7.8)"
    assert spur[7] == "-39.9 (+4.9)"
    assert lines[3].split(" | ")[3] == "2.95 (+12.1)"
    assert missing == []


def test_missing_figure_is_listed(tmp_path):
    values = margins.read_values(write(tmp_path, VALUES.replace("spur,ss,-42.8,dBc,schematic\n", "")))
    _, missing = margins.table([SPUR, SPUR_W2], values)
    assert missing == ["spur at ss"]


def test_garbled_input_fails(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_values(write(tmp_path, VALUES.replace("-42.8", "nan?")))
    with pytest.raises(margins.MarginError):
        margins.read_values(write(tmp_path, VALUES.replace("ss wscale=2.0", "ss, doubled")))
    with pytest.raises(margins.MarginError):
        margins.read_values(write(tmp_path, "a,b\n1,2\n"))
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "none.csv")


def test_splice_needs_one_mark_pair():
    document = f"head\n{margins.BEGIN}\nold\n{margins.END}\ntail\n"
    assert margins.splice(document, "new\n") == f"head\n{margins.BEGIN}\nnew\n{margins.END}\ntail\n"
    with pytest.raises(margins.MarginError):
        margins.splice("no marks", "new\n")


def test_estimated_wires_are_the_corner(tmp_path):
    values = margins.read_values(write(tmp_path, VALUES.replace("spur,tt,", "spur,tt wscale=1.0,")))
    assert values[("spur", "tt", "")] == [-54.4]
    assert values[("spur_w2", "tt", "wscale=2.0")] == [-46.4]


def test_a_row_at_moved_passives_reads_its_own_place(tmp_path):
    gain = {"name": "stage_gain_passives_low", "figure": "dcc.stage_gain", "min": 2, "corners": ["ss"],
            "at": {"rscale": 0.8, "cscale": 0.8}}
    text = VALUES + ("stage_gain_passives_low,ss cscale=0.8 rscale=0.8,2.267,,schematic\n"
                     "stage_gain_passives_low,ss,3.19,,schematic\n")
    values = margins.read_values(write(tmp_path, text))
    assert margins.place(gain) == "cscale=0.8 rscale=0.8"
    assert margins.place(SPUR_W2) == "wscale=2.0"
    assert margins.place(dict(SPUR, at={"wscale": 1.0})) == ""
    table, missing = margins.table([gain], values)
    assert table.splitlines()[2].split(" | ")[4] == "2.267 (+0.267)"
    assert missing == []
    _, missing = margins.table([gain], margins.read_values(write(tmp_path, VALUES)))
    assert missing == ["stage_gain_passives_low at ss cscale=0.8 rscale=0.8"]


def test_a_row_at_another_temperature_reads_its_own_place(tmp_path):
    low = {"name": "range_low_fast_hot", "figure": "model.ring_fmin_ghz", "max": 2.4, "corners": ["ff"],
           "at": {"temp": 105}}
    text = VALUES + "range_low_fast_hot,ff temp=105,2.366,GHz,schematic\nrange_low_fast_hot,ff,2.283,GHz,schematic\n"
    assert margins.place(low) == "temp=105.0"
    table, missing = margins.table([low], margins.read_values(write(tmp_path, text)))
    assert table.splitlines()[2].split(" | ")[5] == "2.366 (+0.034)"
    assert missing == []
    with pytest.raises(margins.MarginError):
        margins.read_values(write(tmp_path, VALUES + "range_low_fast_hot,ff temp=hot,2.366,GHz,schematic\n"))
