import pytest

from aalsize import reduce

PORTS = "a b vss"


def circuit(*lines, ports=PORTS):
    return reduce.parse("\n".join([f".subckt cell {ports}", *lines, ".ends cell"]), "cell")


def finger(name, drain, gate, source, bulk="vss", **values):
    parameters = {"ad": "0.38p", "as": "0.38p", "pd": "2.38u", "ps": "2.38u", "w": "2u", "l": "0.5u", **values}
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_nmos " + " ".join(f"{key}={value}" for key, value in parameters.items())


def resistance(found, a, b):
    """The resistance between two kept nodes of a reduced network of resistors alone, from its conductances."""
    conductance = sum(1 / value for x, y, value in found.resistors if {x, y} == {a, b})
    return 1 / conductance


def test_numbers_with_scale_suffixes():
    assert reduce.number("2u") == pytest.approx(2e-6)
    assert reduce.number("1.5e-15") == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    assert reduce.number("3meg") == pytest.approx(3e6)
    with pytest.raises(reduce.ReductionError, match="not a SPICE number"):
        reduce.number("2uu")


def test_series_node_is_eliminated_exactly():
    found = reduce.eliminate(circuit("R1 a x 3", "R2 x b 7"))
    assert reduce.nodes_of(found) == {"a", "b"}
    assert resistance(found, "a", "b") == pytest.approx(10.0)


def test_parallel_resistors_are_summed():
    found = reduce.eliminate(circuit("R1 a b 2", "R2 a b 3", "R3 b a 6"))
    assert found.resistors == [("a", "b", pytest.approx(1.0))]


def test_star_node_becomes_its_mesh():
    # a star of 1, 2 and 4 ohm from a, b and vss: the mesh between a and b is 1 * 2 * (1/1 + 1/2 + 1/4) ohm
    found = reduce.eliminate(circuit("R1 a x 1", "R2 b x 2", "R3 vss x 4"))
    assert resistance(found, "a", "b") == pytest.approx(1 * 2 * (1 + 0.5 + 0.25))
    assert resistance(found, "a", "vss") == pytest.approx(1 * 4 * (1 + 0.5 + 0.25))


def test_node_with_a_capacitor_or_a_device_stays():
    found = reduce.eliminate(circuit("R1 a x 1", "R2 x b 1", "C1 x vss 1f", "R3 a y 1", "R4 y b 1", finger("X1", "y", "a", "vss")))
    assert {"x", "y"} <= reduce.nodes_of(found)


@pytest.mark.parametrize("count, kept", [(reduce.MESH_DEGREE, False), (reduce.MESH_DEGREE + 1, True)])
def test_node_of_the_degree_goes_and_one_past_it_stays(count, kept):
    lines = [f"R{index} x n{index} 1" for index in range(count)]
    lines += [f"C{index} n{index} vss 1f" for index in range(count)]
    found = reduce.eliminate(circuit(*lines))
    assert ("x" in reduce.nodes_of(found)) == kept
    assert len(found.resistors) == (count if kept else count * (count - 1) // 2)


def test_short_joins_a_resistor_just_below_the_bound_and_keeps_one_at_it():
    found = reduce.short(circuit("R1 a x 0.999", "R2 b y 1.0", "C1 x vss 1f", "C2 y vss 1f"), 1.0)
    assert "x" not in reduce.nodes_of(found) and "y" in reduce.nodes_of(found)
    assert ("a", "vss", 1e-15) in found.capacitors


def test_short_refuses_to_join_two_ports():
    with pytest.raises(reduce.ReductionError, match="the ports a and b would be joined"):
        reduce.short(circuit("R1 a b 0.5"), 1.0)


@pytest.mark.parametrize("bound", [0, -1, None])
def test_short_refuses_a_bound_that_is_not_above_zero(bound):
    with pytest.raises(reduce.ReductionError, match="not a resistance above zero"):
        reduce.short(circuit("R1 a x 0.5"), bound)


def test_fingers_of_one_unit_merge_with_m_and_mean_junctions():
    # two fingers share the drain stripe d1; their sources and gate contacts are nodes of their own
    found = circuit(finger("X1", "a__d1", "b__g1", "vss__s1", "vss__b1", ad="0.38p", **{"as": "0.68p"}, ps="4.68u"),
                    finger("X2", "vss__s2", "b__g2", "a__d1", "vss__b2", ad="0.38p", **{"as": "0.38p"}),
                    "R1 vss__s1 vss 5", "R2 vss__s2 vss 5", "R3 b__g1 b 9", "R4 b__g2 b 9", "R5 vss__b1 vss 10",
                    "R6 vss__b2 vss 10")
    reduce.join_fingers(found)
    reduce.merge_fingers(found)
    device, = found.devices
    assert device.parameters["m"] == "2"
    assert reduce.number(device.parameters["w"]) == pytest.approx(2e-6)
    # the second finger's source is on the first node, so its junctions swap before the means are taken
    assert reduce.number(device.parameters["ad"]) == pytest.approx(0.38e-12, rel=1e-6, abs=0)
    assert reduce.number(device.parameters["as"]) == pytest.approx((0.68 + 0.38) / 2 * 1e-12, rel=1e-6, abs=0)
    assert reduce.number(device.parameters["pd"]) == pytest.approx(2.38e-6)
    assert reduce.number(device.parameters["ps"]) == pytest.approx((4.68 + 2.38) / 2 * 1e-6)
    # sources and bulks on vss become one node, with their four paths to the port in parallel
    assert device.nodes[2] == device.nodes[3]
    assert resistance(found, device.nodes[2], "vss") == pytest.approx(1 / (1 / 5 + 1 / 5 + 1 / 10 + 1 / 10))
    assert resistance(found, device.nodes[1], "b") == pytest.approx(4.5)


def test_groups_that_share_a_node_become_one_node():
    found = reduce._join(circuit("R1 x y 5", "R2 z w 5", "R3 w a 5"), [("x", "y"), ("w", "z"), ("y", "w")])
    assert reduce.nodes_of(found) == {"a", "w"}


def test_fingers_of_two_units_stay_apart():
    found = circuit(finger("X1", "a__d1", "b", "vss__s1"), finger("X2", "a__d2", "b", "vss__s2"),
                    "R1 a__d1 a 5", "R2 a__d2 a 5", "R3 vss__s1 vss 5", "R4 vss__s2 vss 5")
    reduce.join_fingers(found)
    reduce.merge_fingers(found)
    assert len(found.devices) == 2


def test_dummy_is_left_out():
    found = reduce.merge_fingers(circuit(finger("X1", "vss__1", "vss", "vss__1", "vss__2"), finger("X2", "a", "b", "vss")))
    assert [device.name for device in found.devices] == ["X2"]


@pytest.mark.parametrize("line, words", [("R1 a b", "can't read"), ("R1 a b 0", "has the value"),
                                         ("R1 a b -2", "has the value"), ("L1 a b 1n", "only R, C and X"),
                                         ("X1 a b", "can't read"), ("R1 a b one", "not a SPICE number")])
def test_garbled_line_fails(line, words):
    with pytest.raises(reduce.ReductionError, match=words):
        circuit(line)


def test_finger_without_its_junctions_fails():
    with pytest.raises(reduce.ReductionError, match="lacks ad"):
        reduce.merge_fingers(circuit("X1 a b vss vss sg13_lv_nmos w=2u l=0.5u"))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(reduce.ReductionError, match="no .subckt cell"):
        reduce.parse(".subckt other a\n.ends other\n", "cell")
    netlist = tmp_path / "full.spice"
    netlist.write_text(".subckt other a\nR1 a 0 1\n.ends other\n")
    with pytest.raises(reduce.ReductionError, match="holds no .subckt cell"):
        reduce.write(netlist, tmp_path / "reduced.spice", "cell")


def test_write_keeps_the_rest_of_the_file(tmp_path):
    netlist = tmp_path / "full.spice"
    netlist.write_text("* top\n.subckt cell a b vss\nR1 a x 0.5\nR2 x b 4\nC1 b vss 1f\n.ends cell\n"
                       ".subckt top a b vss\nXcell a b vss cell\n.ends top\n")
    before, after = reduce.write(netlist, tmp_path / "reduced.spice", "cell")
    assert (before["resistors"], after["resistors"]) == (2, 1)
    text = (tmp_path / "reduced.spice").read_text()
    assert text.splitlines()[0].startswith("* cell reduced by aalsize.reduce")
    assert ".subckt top a b vss\nXcell a b vss cell\n.ends top" in text
