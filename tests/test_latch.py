import re

import pytest

from muvec import kit, storage
from muvec.project import KitError

VDD = 1.8


def flop(clear="!RESET_B", preset=None, next_state="D", inputs=("CLK", "D", "RESET_B")):
    attributes = {"clocked_on": "CLK", "next_state": next_state}
    if clear:
        attributes["clear"] = clear
    if preset:
        attributes["preset"] = preset
    pins = [{"name": name, "direction": "input"} for name in inputs]
    pins.append({"name": "Q", "direction": "output", "function": "IQ"})
    return {"name": "flop", "inputs": list(inputs), "pins": pins,
            "ff": {"names": ["IQ", "IQ_N"], "attributes": attributes}}


def circuit(entry, states, nodes):
    """Write-run end voltages of every state from node models, each a function of
    (vector, stored, next_state) giving a share of VDD."""
    ends = {}
    for number, state in enumerate(states):
        following = storage.next_level(entry, state["vector"], state["stored"])
        ends[number] = {name: VDD * model(state["vector"], state["stored"], following)
                        for name, model in nodes.items()}
    return ends


def slave(vector, stored, following):
    return stored


def master(vector, stored, following):
    return stored if vector["CLK"] else following


def inverse(model):
    return lambda vector, stored, following: 1 - model(vector, stored, following)


def quiet(vector, stored, following):
    return 0.5


LATCH = {"s": slave, "s_n": inverse(slave), "m": master, "m_n": inverse(master), "n": quiet}


def found(latch):
    return {role: [node["node"] for node in nodes] for role, nodes in latch.items()}


# Search on node models

def test_search_finds_slave_and_master():
    entry = flop()
    states = storage.stored_states(entry)
    assert found(storage.find_latch(entry, states, circuit(entry, states, LATCH), VDD)) == \
        {"slave": ["s"], "master": ["m"]}


@pytest.mark.parametrize("names, roles", [(("a_1", "a_2"), {"slave": ["a_1"], "master": ["a_2"]}),
                                          (("a_2", "a_1"), {"slave": ["a_2"], "master": ["a_1"]})])
def test_master_and_slave_in_both_orders(names, roles):
    entry = flop()
    states = storage.stored_states(entry)
    nodes = {names[0]: slave, names[1]: master}
    assert found(storage.find_latch(entry, states, circuit(entry, states, nodes), VDD)) == roles


def test_inverted_sense_is_taken_alone():
    entry = flop()
    states = storage.stored_states(entry)
    latch = storage.find_latch(entry, states, circuit(entry, states, {"s_n": inverse(slave), "m_n": inverse(master)}),
                               VDD)
    assert latch == {"slave": [{"node": "s_n", "inverted": True}], "master": [{"node": "m_n", "inverted": True}]}


def test_every_node_of_one_sense_is_read_back():
    entry = flop()
    states = storage.stored_states(entry)
    nodes = dict(LATCH, buffer=slave)
    assert found(storage.find_latch(entry, states, circuit(entry, states, nodes), VDD))["slave"] == ["buffer", "s"]


def swing_in_one_pair(share):
    """A slave-like node whose swing in the first clock-holding pair is only share of VDD."""
    def model(vector, stored, following):
        if vector == {"CLK": 1, "D": 0, "RESET_B": 1}:
            return 0.5 + (stored - 0.5) * share
        return stored
    return model


@pytest.mark.parametrize("share, taken", [(0.60, False), (0.899, False), (0.901, True)])
def test_storing_node_swings_by_nine_tenths(share, taken):
    entry = flop()
    states = storage.stored_states(entry)
    nodes = dict(LATCH, f=swing_in_one_pair(share))
    assert ("f" in found(storage.find_latch(entry, states, circuit(entry, states, nodes), VDD))["slave"]) == taken


def test_node_of_both_signs_is_not_taken():
    entry = flop()
    states = storage.stored_states(entry)

    def flips(vector, stored, following):
        return 1 - stored if vector["D"] else stored

    nodes = {"s": slave, "m": master, "x": flips}
    assert found(storage.find_latch(entry, states, circuit(entry, states, nodes), VDD)) == \
        {"slave": ["s"], "master": ["m"]}


@pytest.mark.parametrize("offset, master_taken", [(0.099, True), (0.101, False)])
def test_master_follows_next_state_within_a_tenth(offset, master_taken):
    entry = flop()
    states = storage.stored_states(entry)

    def near(vector, stored, following):
        level = master(vector, stored, following)
        return level if vector["CLK"] else abs(level - offset)

    nodes = {"s": slave, "m": near, "m_n": inverse(master)}
    masters = found(storage.find_latch(entry, states, circuit(entry, states, nodes), VDD))["master"]
    assert masters == (["m"] if master_taken else ["m_n"])


def test_master_driven_by_the_preset_is_not_taken():
    # dfstp_2: the master node of IQ's sense sits high while SET_B is low and the
    # clock open, whatever next_state is, so the inverted one is the master
    entry = flop(clear=None, preset="!SET_B", inputs=("CLK", "D", "SET_B"))
    states = storage.stored_states(entry)

    def preset_high(vector, stored, following):
        return 1 if not vector["SET_B"] and not vector["CLK"] else master(vector, stored, following)

    nodes = {"s": slave, "m": preset_high, "m_n": inverse(master)}
    latch = storage.find_latch(entry, states, circuit(entry, states, nodes), VDD)
    assert latch["master"] == [{"node": "m_n", "inverted": True}]


def test_enable_low_master_is_not_a_slave():
    # with DE low and the clock open the master holds the stored level, so it
    # separates there like the slave
    entry = flop(clear=None, next_state="(D&DE) | (IQ&!DE)", inputs=("CLK", "D", "DE"))
    states = storage.stored_states(entry)
    assert found(storage.find_latch(entry, states, circuit(entry, states, LATCH), VDD)) == \
        {"slave": ["s"], "master": ["m"]}


def test_cell_that_stores_nothing_fails():
    entry = flop()
    states = storage.stored_states(entry)
    with pytest.raises(KitError, match="flop: no node separates by 90% of VDD"):
        storage.find_latch(entry, states, circuit(entry, states, {"n": quiet, "d": lambda vector, *_: vector["D"]}),
                           VDD)


def test_no_master_fails():
    entry = flop()
    states = storage.stored_states(entry)
    with pytest.raises(KitError, match="flop: no master node"):
        storage.find_latch(entry, states, circuit(entry, states, {"s": slave}), VDD)


def test_write_run_without_voltages_fails():
    entry = flop()
    states = storage.stored_states(entry)
    ends = circuit(entry, states, LATCH)
    del ends[3]
    with pytest.raises(KitError, match="no node voltages of write run 3"):
        storage.find_latch(entry, states, ends, VDD)


def test_clock_held_states_alone_fail():
    entry = flop()
    states = [state for state in storage.stored_states(entry) if state["vector"]["CLK"]]
    with pytest.raises(KitError, match="no pair at both clock levels"):
        storage.find_latch(entry, states, circuit(entry, states, LATCH), VDD)


# Kit flip-flops

@pytest.fixture(scope="module")
def kit_flops():
    data, _ = kit.read_kit("tt", ["dfrbp_2", "edfxtp_1", "dfstp_2", "dfbbp_1"])
    return data["cells"]


def test_enable_flop_writes_with_the_enable_high(kit_flops):
    entry = kit_flops["edfxtp_1"]
    states = storage.stored_states(entry)
    assert len(states) == 16
    assert {state["write"]["DE"] for state in states} == {1}
    assert all(state["write"]["D"] == state["stored"] for state in states)


def test_enable_low_master_holds_the_stored_level(kit_flops):
    entry = kit_flops["edfxtp_1"]
    latch = {"slave": [{"node": "s", "inverted": False}], "master": [{"node": "m", "inverted": False}]}
    for stored in (0, 1):
        assert storage.latch_levels(entry, latch, {"CLK": 0, "D": 1 - stored, "DE": 0}, stored)["m"] == stored
    assert storage.latch_levels(entry, latch, {"CLK": 0, "D": 1, "DE": 1}, 0)["m"] == 1


def test_both_outputs_are_in_every_state(kit_flops):
    entry = kit_flops["dfrbp_2"]
    states = storage.stored_levels(entry)
    assert storage.state_pins(entry) == ["CLK", "D", "RESET_B", "Q", "Q_N"]
    assert {frozenset(state["when"].split("&")) for state in states} == \
        {frozenset(state["when"].split("&")) for state in entry["leakage"]}
    assert all(state["output"]["Q"] != state["output"]["Q_N"] for state in states)


def test_preset_flop_states_are_the_kit_minterms(kit_flops):
    entry = kit_flops["dfstp_2"]
    states = storage.stored_levels(entry)
    assert len(states) == 12
    assert all(state["stored"] == 1 for state in states if not state["vector"]["SET_B"])


def test_flop_with_clear_and_preset_is_refused(kit_flops):
    assert kit_flops["dfbbp_1"]["refused"] == "stores state with both clear and preset, and muvec models one of them"


def kit_flop_names():
    text = kit.read_text(kit.project.kit_liberty("tt"), "Liberty")
    cells = re.split(r'\n\s*cell \("sky130_fd_sc_hd__', text)[1:]
    return sorted(cell.split('"', 1)[0] for cell in cells if re.search(r"\n\s*ff \(", cell))


def test_every_single_bit_flop_of_the_kit_is_carried():
    names = kit_flop_names()
    data, _ = kit.read_kit("tt", names)
    refused = {name: entry["refused"] for name, entry in data["cells"].items() if entry["refused"]}
    assert len(names) == 45
    assert sorted(refused) == ["dfbbn_1", "dfbbn_2", "dfbbp_1", "sdfbbn_1", "sdfbbn_2", "sdfbbp_1"]
    assert set(refused.values()) == {"stores state with both clear and preset, and muvec models one of them"}
