import pytest

from hakea import merge

FINGERS = """* cell, extracted
.subckt cell A B C VSS
X0 A B C VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=4u pre_layout=0
X1 C B A VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=4u pre_layout=0
X2 A B C VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=4u pre_layout=0
X3 A C C VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=4u pre_layout=0
X4 A B C VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=2u pre_layout=0
X5 VSS VSS VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=4u pre_layout=0
Cw0 A VSS 1e-15
.ends cell
"""


def parsed(lines):
    return {line.split()[0]: merge.device(line) for line in lines if line.startswith("X")}


def test_parallel_fingers_merge_with_their_areas():
    devices = parsed(merge.merge(FINGERS.splitlines()))
    assert set(devices) == {"X0", "X3", "X4"}
    name, drain, gate, source, bulk, model, numbers, extra = devices["X0"]
    assert (drain, gate, source) == ("A", "B", "C")
    assert numbers["w"] == pytest.approx(3e-6)
    # the reversed finger X1 adds its source area to the drain side
    assert numbers["ad"] == pytest.approx(0.2e-12 + 0.3e-12 + 0.2e-12)
    assert numbers["as"] == pytest.approx(0.3e-12 + 0.2e-12 + 0.2e-12)
    assert numbers["pd"] == pytest.approx(1.4e-6 + 2e-6 + 1.4e-6)
    assert extra == {"ng": "3", "pre_layout": "1"}


def test_other_gates_and_lengths_stay_apart_and_capacitances_stay():
    merged = merge.merge(FINGERS.splitlines())
    assert parsed(merged)["X4"][6]["l"] == pytest.approx(2e-6)
    assert parsed(merged)["X3"][2] == "C"
    assert "Cw0 A VSS 1e-15" in merged
    assert merged[0] == "* cell, extracted" and merged[-1] == ".ends cell"


def test_tied_dummy_is_dropped():
    assert "X5" not in parsed(merge.merge(FINGERS.splitlines()))


def test_garbled_transistor_fails():
    with pytest.raises(merge.MergeError, match="no w"):
        merge.merge(["X0 A B C VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u l=4u"])
    with pytest.raises(merge.MergeError, match="not a number"):
        merge.merge(["X0 A B C VSS sg13_hv_nmos ad=0.2q pd=1.4u as=0.3p ps=2u w=1u l=4u"])


def test_file_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty A\nCw0 A 0 1f\n.ends\n")
    with pytest.raises(SystemExit):
        merge.main([str(source), str(tmp_path / "out.spice")])


def test_every_transistor_carries_the_pre_layout_gate_charge():
    merged = [line for line in merge.merge(FINGERS.splitlines()) if line.startswith("X")]
    assert merged and all(merge.device(line)[7]["pre_layout"] == "1" for line in merged)
    assert not any("pre_layout=0" in line for line in merged)


def test_a_transistor_without_the_flag_gets_it():
    line = "X0 A B C VSS sg13_hv_pmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=4u"
    assert merge.device(merge.merge([line])[0])[7] == {"ng": "1", "pre_layout": "1"}
