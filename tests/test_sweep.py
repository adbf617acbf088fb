import pytest

from hakea import bench, sweep


def write_learned(folder, code, nodes):
    lines = ["* Intermediate Transient Solution", "* Circuit: * run", "* Recorded at simulation time: 0"]
    lines += [f".ic v({name}) = {volts}" for name, volts in nodes.items()]
    (folder / f"learned_{code}.ic").write_text("\n".join(lines) + "\n")


def learned_folder(tmp_path):
    base = {"vdd": 3.3, "xdut.d0": 0.0, "xdut.d5": 0.0, "xdut.tb": 0.55, "xdut.t0": 1.2}
    write_learned(tmp_path, 0, base)
    for bit in range(6):
        nodes = dict(base)
        if bit == 0:
            nodes.update({"xdut.d0": 3.3, "xdut.t0": 0.557, "xdut.tb": 0.551})
        if bit == 5:
            nodes.update({"xdut.d5": 3.3, "xdut.tb": 0.6})
        write_learned(tmp_path, 1 << bit, nodes)
    return tmp_path


def nodeset_values(text, code):
    """Each nodeset's value at CODE, evaluated as ngspice would from the bit parameters."""
    bits = {f"sweep_bit{bit}": (code >> bit) & 1 for bit in range(6)}
    values = {}
    for line in text.splitlines()[1:]:
        name = line.split("v(", 1)[1].split(")", 1)[0]
        values[name] = eval(line.split("={", 1)[1].rstrip("}"), {}, bits)
    return values


def test_each_node_starts_from_code_0_plus_the_change_of_each_set_bit(tmp_path):
    text = sweep.nodesets(learned_folder(tmp_path))
    assert text.startswith(".param sweep_bit0={floor(code/1)-2*floor(code/2)}")
    at_33 = nodeset_values(text, 33)
    assert at_33["xdut.d0"] == pytest.approx(3.3) and at_33["xdut.d5"] == pytest.approx(3.3)
    assert at_33["xdut.t0"] == pytest.approx(0.557)
    assert at_33["xdut.tb"] == pytest.approx(0.55 + 0.001 + 0.05)
    at_2 = nodeset_values(text, 2)
    assert at_2 == {"vdd": 3.3, "xdut.d0": 0.0, "xdut.d5": 0.0, "xdut.tb": 0.55, "xdut.t0": 1.2}


def test_a_learned_point_with_other_nodes_fails(tmp_path):
    folder = learned_folder(tmp_path)
    write_learned(folder, 4, {"vdd": 3.3})
    with pytest.raises(bench.BenchError, match="other nodes"):
        sweep.nodesets(folder)


def test_a_missing_or_garbled_learned_point_fails(tmp_path):
    folder = learned_folder(tmp_path)
    (folder / "learned_8.ic").unlink()
    with pytest.raises(bench.BenchError, match="learned_8.ic was not written"):
        sweep.nodesets(folder)
    (folder / "learned_8.ic").write_text(".ic v(vdd) = 3.3\nv(vdd) 3.3\n")
    with pytest.raises(bench.BenchError, match="unread line"):
        sweep.nodesets(folder)


def test_the_nodesets_go_ahead_of_the_control_part():
    text = sweep.with_nodesets("title\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    assert text.index(".include nodesets.inc") < text.index(".control")
    with pytest.raises(bench.BenchError):
        sweep.with_nodesets("title\nV1 a 0 1\n.end\n")
