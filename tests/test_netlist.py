# ============================================================================
#  test_netlist.py  Replica column and array netlist checks
# ============================================================================

from pathlib import Path

import pytest

from grolen import netlist

ARRAY = Path(__file__).resolve().parents[1] / "cells" / "array.spice"


def replica_instances(text):
    return [line.split() for line in text.splitlines()
            if line.split() and line.split()[-1] == "replica_cell" and line.startswith("X")]


def test_every_replica_storage_node_is_tied():
    text = ARRAY.read_text()
    assert netlist.free_replica_nodes(text) == []
    # 16 rows on the replica bitline, some with a second margin cell, and
    # 16 wordline loads
    doubled = netlist.MARGIN_PULLS - netlist.MARGIN_ROWS
    assert len(replica_instances(text)) == 2 * netlist.ROWS + doubled


def test_replica_pull_counts():
    cells = [words for words in replica_instances(ARRAY.read_text()) if words[1].startswith("rbl_")]
    normal = [words for words in cells if words[3] == "RWL" and words[4] == "VDD"]
    margin = [words for words in cells if words[3].startswith("rwl2_") and words[4] == "VDD"]
    assert len(normal) == netlist.REPLICA_PULLS
    assert len(margin) == netlist.MARGIN_PULLS


def test_a_free_replica_node_is_found():
    text = ("Xcell0  rbl_1 rblb_1 RWL VDD VDD VSS replica_cell\n"
            "Xcell1  rbl_2 rblb_2 RWL qb_1 VDD VSS replica_cell $ left floating\n"
            "Xload0  VDD VSS rwl_1 VSS VDD VSS replica_cell\n")
    assert netlist.free_replica_nodes(text) == ["Xcell1"]


def test_a_garbled_replica_instance_fails():
    with pytest.raises(ValueError):
        netlist.free_replica_nodes("Xcell0 rbl_1 RWL VDD VSS replica_cell\n")
