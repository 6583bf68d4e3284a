import json

import pytest

from muvec import decks, extract, kit, measure, project, simulate, states

TABLE = {"slave": [{"node": "a_1592_47#", "inverted": False}],
         "master": [{"node": "a_1245_303#", "inverted": False}]}


def build(tmp_path, monkeypatch, cell, view, keep=lambda state: True):
    """A build folder holding one kit flop's states and its netlist of one view."""
    monkeypatch.setattr(project, "BUILD", tmp_path)
    data, _ = kit.read_kit("tt", [cell])
    listed = states.state_list(cell, kit.usable(data, cell))
    listed["states"] = [state for state in listed["states"] if keep(state)]
    project.states_json(cell).parent.mkdir(parents=True)
    project.states_json(cell).write_text(json.dumps(listed))
    made = extract.extract(cell) if view == "extracted" else extract.plain(cell)
    assert made == 0
    return listed


def held(cell, view):
    """Solve every state of the deck and read each back."""
    folder = decks.write_deck("tt", cell, view)
    simulate.run(folder)
    simulate.check_log(folder)
    result = measure.measure(folder)
    return json.loads((folder / "states.json").read_text())["latch"], result["states"]


# sdfrtp_4 against the former table, on the states with the scan inputs low

@pytest.mark.parametrize("view", ["extracted", "plain"])
def test_search_on_sdfrtp_4_finds_the_former_table(tmp_path, monkeypatch, view):
    build(tmp_path, monkeypatch, "sdfrtp_4", view, lambda state: not state["vector"]["SCE"] | state["vector"]["SCD"])
    decks.write_deck("tt", "sdfrtp_4", view)
    setup = json.loads((project.run_folder("tt", "sdfrtp_4", view) / "states.json").read_text())
    assert setup["latch"] == TABLE
    assert len(setup["states"]) == 12


# each kind of flop solves and reads back

@pytest.fixture(scope="module")
def solved(tmp_path_factory):
    """Latch nodes and measured states of each flop, run once for the module."""
    runs = {}

    def run(cell):
        if cell not in runs:
            with pytest.MonkeyPatch.context() as monkeypatch:
                build(tmp_path_factory.mktemp(cell), monkeypatch, cell, "extracted")
                runs[cell] = held(cell, "extracted")
        return runs[cell]
    return run


@pytest.mark.parametrize("cell, kind, count", [("dfxtp_4", "no clear or preset", 8), ("dfstp_2", "preset", 12),
                                               ("dfrtn_1", "falling clock", 12), ("dfrbp_2", "Q and Q_N", 12)])
def test_flop_solves_and_reads_back(solved, cell, kind, count):
    latch, states = solved(cell)
    assert len(states) == count
    assert [state["when"] for state in states if not state["solved"]] == []
    read = [set(state["points"][-1]["read"]) for state in states]
    nodes = {found["node"] for role in latch.values() for found in role}
    assert all(nodes <= names for names in read)
    if cell == "dfrbp_2":
        assert all({"Q", "Q_N"} <= names for names in read)


def test_preset_state_reads_back_without_the_preset_node(solved):
    # dfstp_2 in !CLK&!D&!SET_B&Q: a_652_21# sits high while next_state is 0,
    # so it must not be the master the state reads back
    latch, states = solved("dfstp_2")
    assert latch["master"] == [{"node": "a_476_47#", "inverted": True}]
    state = next(state for state in states if state["when"] == "!CLK&!D&!SET_B&Q")
    assert state["solved"]
    assert state["points"][-1]["read"]["a_476_47#"] == pytest.approx(1.8, abs=0.18)
