# ---------------------------------------------------------------------------
# test_cells.py  Cell functions, truth tables and arc senses
# ---------------------------------------------------------------------------

import itertools

import pytest
from liberty.types import EscapedString

from egret import cells, kit
from egret.errors import EgretError, KitError

COMBINATIONAL = (
    "sky130_fd_sc_hd__a21boi_1",
    "sky130_fd_sc_hd__nor3_4",
    "sky130_fd_sc_hd__mux2i_2",
    "sky130_fd_sc_hd__ha_2",
)
SEQUENTIAL = "sky130_fd_sc_hd__dfrtp_1"


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _kit_pins(cell):
    return {_text(pin.args[0]): pin for pin in kit.liberty_cell("tt", cell).get_groups("pin")}


def _senses(cell):
    return {pair: sense for pair, (sense, _) in cells.senses(cells.get(cell)).items()}


# ---------------------------------------------------------------------------
# Catalogue against the kit
# ---------------------------------------------------------------------------

def test_only_dfrtp_is_left_out_of_function_check():
    assert set(cells.CATALOGUE) - set(COMBINATIONAL) == {SEQUENTIAL}
    assert cells.get(SEQUENTIAL).notes == "sequential"


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_combinational_function_matches_kit(cell):
    info = cells.get(cell)
    pins = _kit_pins(cell)
    inputs = sorted(name for name, pin in pins.items() if _text(pin["direction"]) == "input")
    outputs = sorted(name for name, pin in pins.items() if _text(pin["direction"]) == "output")
    assert sorted(info.inputs) == inputs
    assert sorted(info.outputs) == outputs

    for name, function in info.outputs.items():
        expected = cells.truth_table(_text(pins[name]["function"]), info.inputs)
        assert cells.truth_table(function, info.inputs) == expected, f"{cell} {name}"


def test_sequential_cell_pins_match_kit():
    pins = _kit_pins(SEQUENTIAL)
    info = cells.get(SEQUENTIAL)
    assert sorted(info.inputs + tuple(info.outputs)) == sorted(pins)


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_arc_senses_match_kit_timing(cell):
    # the kit splits a non-unate arc into one timing group per sense
    kit_senses = {}
    for name, pin in _kit_pins(cell).items():
        for timing in pin.get_groups("timing"):
            key = (_text(timing["related_pin"]), name)
            kit_senses.setdefault(key, set()).add(_text(timing["timing_sense"]))
    expected = {key: senses.pop() if len(senses) == 1 else "non_unate" for key, senses in kit_senses.items()}
    assert _senses(cell) == expected


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_arcs_are_the_kit_timing_groups(cell):
    groups = sorted((_text(timing["related_pin"]), name, _text(timing["timing_sense"]))
                    for name, pin in _kit_pins(cell).items() for timing in pin.get_groups("timing"))
    assert sorted((arc.related_pin, arc.pin, arc.sense) for arc in cells.arcs(cells.get(cell))) == groups


# ---------------------------------------------------------------------------
# Arc senses and side states
# ---------------------------------------------------------------------------

def test_a21boi_senses():
    assert _senses("sky130_fd_sc_hd__a21boi_1") == {
        ("A1", "Y"): "negative_unate",
        ("A2", "Y"): "negative_unate",
        ("B1_N", "Y"): "positive_unate",
    }


def test_nor3_senses():
    assert _senses("sky130_fd_sc_hd__nor3_4") == {
        ("A", "Y"): "negative_unate",
        ("B", "Y"): "negative_unate",
        ("C", "Y"): "negative_unate",
    }


def test_mux2i_senses():
    assert _senses("sky130_fd_sc_hd__mux2i_2") == {
        ("A0", "Y"): "negative_unate",
        ("A1", "Y"): "negative_unate",
        ("S", "Y"): "non_unate",
    }


def test_ha_senses():
    assert _senses("sky130_fd_sc_hd__ha_2") == {
        ("A", "COUT"): "positive_unate",
        ("B", "COUT"): "positive_unate",
        ("A", "SUM"): "non_unate",
        ("B", "SUM"): "non_unate",
    }


def test_a21boi_side_states():
    found = {arc.name: arc for arc in cells.arcs(cells.get("sky130_fd_sc_hd__a21boi_1"))}
    assert found["B1_N-Y"].side_states == (
        (("A1", 0), ("A2", 0)),
        (("A1", 0), ("A2", 1)),
        (("A1", 1), ("A2", 0)),
    )
    assert found["A1-Y"].side_states == ((("A2", 1), ("B1_N", 1)),)
    assert found["A2-Y"].side_states == ((("A1", 1), ("B1_N", 1)),)


def test_arc_names():
    found = [arc.name for arc in cells.arcs(cells.get("sky130_fd_sc_hd__ha_2"))]
    assert found == ["A-COUT", "B-COUT", "A-SUM/pos", "A-SUM/neg", "B-SUM/pos", "B-SUM/neg"]


def test_non_unate_halves_hold_their_own_data_states():
    found = {arc.name: arc for arc in cells.arcs(cells.get("sky130_fd_sc_hd__mux2i_2"))}
    assert found["S-Y/pos"].sense == "positive_unate"
    assert found["S-Y/pos"].side_states == ((("A0", 1), ("A1", 0)),)
    assert found["S-Y/neg"].sense == "negative_unate"
    assert found["S-Y/neg"].side_states == ((("A0", 0), ("A1", 1)),)
    assert found["A0-Y"].side_states == ((("A1", 0), ("S", 0)), (("A1", 1), ("S", 0)))
    assert not found["A0-Y"].split and found["S-Y/neg"].split

    ha = {arc.name: arc for arc in cells.arcs(cells.get("sky130_fd_sc_hd__ha_2"))}
    assert ha["A-SUM/pos"].side_states == ((("B", 0),),)
    assert ha["A-SUM/neg"].side_states == ((("B", 1),),)
    assert ha["B-COUT"].side_states == ((("A", 1),),)


# ---------------------------------------------------------------------------
# Function evaluation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("function, inputs, table", [
    ("A&B",          ("A", "B"),      (0, 0, 0, 1)),
    ("A*B",          ("A", "B"),      (0, 0, 0, 1)),
    ("A|B",          ("A", "B"),      (0, 1, 1, 1)),
    ("A+B",          ("A", "B"),      (0, 1, 1, 1)),
    ("A^B",          ("A", "B"),      (0, 1, 1, 0)),
    ("!A",           ("A",),          (1, 0)),
    ("!(A&B)",       ("A", "B"),      (1, 1, 1, 0)),
    ("!A&B",         ("A", "B"),      (0, 1, 0, 0)),
    ("A|B&C",        ("A", "B", "C"), (0, 0, 0, 1, 1, 1, 1, 1)),
    ("(!A&!B&!C)",   ("A", "B", "C"), (1, 0, 0, 0, 0, 0, 0, 0)),
])
def test_truth_table_by_hand(function, inputs, table):
    assert cells.truth_table(function, inputs) == table


# Python reads "a != b != c" as a chain and "a != not b" as a syntax error
@pytest.mark.parametrize("function, inputs, table", [
    ("A^B^C",        ("A", "B", "C"), tuple(sum(bits) % 2 for bits in itertools.product((0, 1), repeat=3))),
    ("A^!B",         ("A", "B"),      (1, 0, 0, 1)),
])
def test_xor_chains_and_inverted_operands(function, inputs, table):
    assert cells.truth_table(function, inputs) == table


def test_unknown_pin_fails():
    with pytest.raises(EgretError, match="unknown pin D"):
        cells.evaluate("(A&D)", {"A": 1, "B": 0})


def test_garbled_function_fails():
    with pytest.raises(EgretError, match="cannot read"):
        cells.evaluate("A &| B", {"A": 1, "B": 0})


def test_unknown_cell_fails():
    with pytest.raises(EgretError, match="nokit"):
        cells.get("nokit__inv_1")


# ---------------------------------------------------------------------------
# Kit readers
# ---------------------------------------------------------------------------

SUBCKT = """* two-line port list
.subckt cut_inv A
+ VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 A VGND 0.5f
.ends
"""


def test_read_subckt_joins_continuations():
    ports, devices = kit.read_subckt(SUBCKT, "cut_inv")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [device["name"] for device in devices] == ["X0", "X1"]
    assert devices[0]["nets"] == ["Y", "A", "VGND", "VNB"]
    assert devices[1]["model"] == "sky130_fd_pr__pfet_01v8_hvt"
    assert devices[1]["params"] == {"w": "1", "l": "0.15"}


def test_read_subckt_faults():
    with pytest.raises(KitError, match="no .subckt other"):
        kit.read_subckt(SUBCKT, "other")
    with pytest.raises(KitError, match="no .ends"):
        kit.read_subckt(SUBCKT.replace(".ends", ""), "cut_inv")


@pytest.mark.parametrize("cell", cells.NAMES)
def test_lef_area_matches_kit_liberty(cell):
    assert kit.lef_area(cell) == pytest.approx(float(kit.liberty_cell("tt", cell)["area"]))


@pytest.mark.parametrize("cell", cells.NAMES)
def test_cdl_ports_match_catalogue(cell):
    info = cells.get(cell)
    ports, devices = kit.cdl(cell)
    assert sorted(ports) == sorted(info.inputs + tuple(info.outputs) + info.power)
    assert devices


def test_unknown_kit_cell_fails():
    with pytest.raises(KitError, match="nokit__inv_1"):
        kit.liberty_cell("tt", "nokit__inv_1")
    with pytest.raises(KitError, match="nokit__inv_1"):
        kit.lef_size("nokit__inv_1")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.models()
