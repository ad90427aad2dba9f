# ----------------------------------------------------------------------------
# test_netlists.py  --  lane deck wiring against the receiver
# ----------------------------------------------------------------------------
import pathlib

ROOT = pathlib.Path(__file__).parents[1]

# receiver pins as the lane deck ties them
PINS = {"RX": "rx", "OUT": "out", "RESET": "reset", "REFRESH": "low", "IDLE": "low",
        "TRIM2": "high", "TRIM1": "low", "TRIM0": "low", "VSS": "0"}


def instances(text, names):
    """Nodes and cell of each named instance, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        if words[0].upper() in names:
            found[words[0].upper()] = (words[1:-1], words[-1])
    return found


def test_lane_deck_wires_the_blocks_as_the_receiver_does():
    names = {"XPG", "XCP", "XTR", "XFS"}
    receiver = instances((ROOT / "cells" / "receiver.sp").read_text(), names)
    lane = instances((ROOT / "benches" / "lane.sp").read_text(), names)
    assert set(receiver) == names and set(lane) == names
    for name in names:
        nodes, cell = receiver[name]
        lane_nodes, lane_cell = lane[name]
        assert cell == lane_cell and len(nodes) == len(lane_nodes), name
        for node, lane_node in zip(nodes, lane_nodes):
            if node == "VDD":
                assert lane_node.startswith("vdd_"), (name, node, lane_node)
            else:
                assert PINS.get(node, node.lower()) == lane_node, (name, node, lane_node)
