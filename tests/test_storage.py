import pytest

from muvec import kit, storage
from muvec.project import KitError


@pytest.fixture(scope="module")
def flop():
    data, _ = kit.read_kit("tt", ["sdfrtp_4", "ebufn_8"])
    return data["cells"]["sdfrtp_4"]


@pytest.fixture(scope="module")
def kit_cells():
    data, _ = kit.read_kit("tt", ["sdfrtp_4", "ebufn_8"])
    return data["cells"]


# Kit data

def test_flop_and_three_state_are_carried(kit_cells):
    flop, buffer = kit_cells["sdfrtp_4"], kit_cells["ebufn_8"]
    assert flop["refused"] is None and buffer["refused"] is None
    assert flop["ff"] == {"names": ["IQ", "IQ_N"], "attributes": {
        "clear": "!RESET_B", "clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"}}
    assert flop["test_cell"]["ff"]["attributes"]["next_state"] == "D"
    assert {pin["name"]: pin.get("signal_type") for pin in flop["test_cell"]["pins"]}["SCE"] == "test_scan_enable"
    assert [pin for pin in buffer["pins"] if pin["name"] == "Z"][0]["three_state"] == "(TE_B)"


# Liberty functions

@pytest.mark.parametrize("text, levels, expected", [
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 0, "SCD": 0}, 1),
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 1, "SCD": 0}, 0),
    ("(D&!SCE) | (SCD&SCE)", {"D": 0, "SCE": 1, "SCD": 1}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A' + B", {"A": 0, "B": 0}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("!(A*B)", {"A": 1, "B": 1}, 0),
    ("1", {}, 1),
])
def test_function_values(text, levels, expected):
    assert storage.value(text, levels) == expected


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A # B", "& A"])
def test_garbled_function_fails(text):
    with pytest.raises(KitError):
        storage.parse(text)


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(KitError, match="names C"):
        storage.value("A&C", {"A": 1})


# Stored states

def test_forty_eight_states_are_the_kit_minterms(flop):
    states = storage.stored_states(flop)
    assert len(states) == 48
    ours = {frozenset(state["when"].split("&")) for state in states}
    assert ours == {frozenset(state["when"].split("&")) for state in flop["leakage"]}
    assert all(state["stored"] == 0 for state in states if state["vector"]["RESET_B"] == 0)


def state_of(flop, when):
    return next(state for state in storage.stored_states(flop) if state["when"] == when)


TABLE = {"slave": [{"node": "a_1592_47#", "inverted": False}],
         "master": [{"node": "a_1245_303#", "inverted": False}]}


def test_latch_levels_follow_the_clock(flop):
    # clock high: the master holds the stored level
    high = state_of(flop, "CLK&D&RESET_B&!SCD&!SCE&!Q")
    assert storage.latch_levels(flop, TABLE, high["vector"], 0) == {"a_1592_47#": 0, "a_1245_303#": 0}

    # clock low: the master follows next_state, here SCD through the scan path
    low = state_of(flop, "!CLK&!D&RESET_B&SCD&SCE&!Q")
    assert storage.latch_levels(flop, TABLE, low["vector"], 0) == {"a_1592_47#": 0, "a_1245_303#": 1}
    cleared = state_of(flop, "!CLK&D&!RESET_B&!SCD&!SCE&!Q")
    assert storage.latch_levels(flop, TABLE, cleared["vector"], 0) == {"a_1592_47#": 0, "a_1245_303#": 1}


def test_inverted_latch_nodes_hold_the_inverse(flop):
    latch = {"slave": [{"node": "s", "inverted": True}], "master": [{"node": "m", "inverted": True}]}
    state = state_of(flop, "CLK&D&RESET_B&!SCD&!SCE&Q")
    assert storage.latch_levels(flop, latch, state["vector"], 1) == {"s": 0, "m": 0}


@pytest.mark.parametrize("when", ["CLK&D&RESET_B&!SCD&!SCE&Q", "!CLK&!D&RESET_B&SCD&SCE&!Q",
                                  "CLK&!D&!RESET_B&SCD&!SCE&!Q"])
def test_write_vector_writes_the_stored_level(flop, when):
    state = state_of(flop, when)
    write = state["write"]
    assert write["CLK"] == 0 and write["RESET_B"] == 1
    assert storage.value(flop["ff"]["attributes"]["next_state"], write) == state["stored"]


def test_write_vector_keeps_closest_to_the_target(flop):
    # next_state is already the stored level at the target, so only the clock differs
    state = state_of(flop, "CLK&D&RESET_B&!SCD&!SCE&Q")
    assert state["write"] == {"CLK": 0, "D": 1, "RESET_B": 1, "SCD": 0, "SCE": 0}


def test_inverted_output_names_the_pin_at_the_inverse(flop):
    inverted = dict(flop, pins=[dict(pin, function="IQ_N") if pin["name"] == "Q" else pin for pin in flop["pins"]])
    state = next(state for state in storage.stored_states(inverted) if state["stored"] == 1)
    assert state["when"].endswith("&!Q") and state["output"] == {"Q": 0}


def test_output_that_is_not_the_variable_fails(flop):
    wrong = dict(flop, pins=[dict(pin, function="D") if pin["name"] == "Q" else pin for pin in flop["pins"]])
    with pytest.raises(KitError, match="not a variable of ff"):
        storage.stored_states(wrong)


def test_two_outputs_of_one_variable_fail(flop):
    twice = dict(flop, pins=flop["pins"] + [{"name": "Q2", "direction": "output", "function": "IQ"}])
    with pytest.raises(KitError, match="two outputs show IQ"):
        storage.stored_states(twice)
