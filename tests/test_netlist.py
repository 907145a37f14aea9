import math
import pathlib

import pytest

from rastercells import tech
from rastercells.netlist import NetlistError, Subcircuit

CASES = pathlib.Path(__file__).parent / "cases"
NFET = tech.DEVICES["nfet_g5v0d10v5"]["model"]
PFET = tech.DEVICES["pfet_g5v0d10v5"]["model"]


def mirror():
    circuit = Subcircuit("mirror", ["IN", "OUT", "VSS"])
    circuit.add("REF", NFET, ["IN", "IN", "VSS", "VSS"], W=4, L=1, m=2)
    circuit.add("OUT", NFET, ["OUT", "IN", "VSS", "VSS"], W=4.0, L=1.0, m=4)
    circuit.add("DUMMY", NFET, ["VSS", "VSS", "VSS", "VSS"], W=4, L=1)
    circuit.add("LOAD", "load", ["OUT", "IN", "VSS"])
    return circuit


def pfet(**params):
    circuit = Subcircuit("load", ["D", "G", "S", "B"])
    circuit.add("P1", PFET, ["D", "G", "S", "B"], **params)
    return circuit


# good subcircuit
def test_mirror_prints_as_expected():
    assert mirror().spice() == (CASES / "netlist_mirror.spice").read_text()


def test_values_print_without_float_noise():
    text = pfet(W=0.1 + 0.2, L=0.5).spice()
    assert "XP1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=0.3 L=0.5\n" in text


def test_numpy_values_are_numbers():
    import numpy

    text = pfet(W=numpy.float64(2.5), L=numpy.float32(0.5), m=numpy.int64(3)).spice()
    assert "W=2.5 L=0.5 m=3" in text


# missing W or L
@pytest.mark.parametrize("missing", ["W", "L"])
def test_missing_size_is_named(missing):
    params = {"W": 2, "L": 0.5}
    del params[missing]
    with pytest.raises(NetlistError, match=rf"P1 of {PFET} lacks parameter {missing}$"):
        pfet(**params)


def test_missing_both_sizes_names_both():
    with pytest.raises(NetlistError, match="lacks parameter W, L"):
        pfet()


def test_lower_case_width_is_not_W():
    with pytest.raises(NetlistError, match="lacks parameter W"):
        pfet(w=2, L=0.5)


# garbled parameters
@pytest.mark.parametrize(
    "value, says",
    [
        ("2u", "not a finite number"),
        ("2", "not a finite number"),
        (None, "not a finite number"),
        (True, "not a finite number"),
        (math.nan, "not a finite number"),
        (math.inf, "not a finite number"),
        (-2, "not positive"),
        (0, "not positive"),
    ],
)
def test_garbled_width_fails(value, says):
    with pytest.raises(NetlistError, match=f"parameter W of instance P1 is .*, {says}"):
        pfet(W=value, L=0.5)


@pytest.mark.parametrize("key", ["m", "L"])
def test_negative_length_and_multiplier_fail(key):
    params = {"W": 2, "L": 0.5, key: -1}
    with pytest.raises(NetlistError, match=f"parameter {key} of instance P1 is -1, not positive"):
        pfet(**params)


@pytest.mark.parametrize("key", ["1W", "W x", "W=2", ""])
def test_bad_parameter_name_fails(key):
    with pytest.raises(NetlistError, match="parameter name .* is not a plain SPICE name"):
        pfet(W=2, L=0.5, **{key: 1})


def test_parameter_given_twice_fails():
    with pytest.raises(NetlistError, match="gives a parameter twice"):
        pfet(W=2, L=0.5, l=0.5)


# bad names
@pytest.mark.parametrize("name", ["", "1pair", "pair one", "pair-one", None, 3])
def test_bad_subcircuit_name_fails(name):
    with pytest.raises(NetlistError, match="subcircuit name .* is not a plain SPICE name"):
        Subcircuit(name, ["A"])


@pytest.mark.parametrize("name", ["", "M 1", "M1;", None])
def test_bad_instance_name_fails(name):
    circuit = Subcircuit("pair", ["A"])
    with pytest.raises(NetlistError, match="instance name .* is not a plain SPICE name"):
        circuit.add(name, NFET, ["A", "A", "A", "A"], W=1, L=1)


@pytest.mark.parametrize("net", ["", "A B", "A=B", None, 0])
def test_bad_net_name_fails(net):
    circuit = Subcircuit("pair", ["A"])
    with pytest.raises(NetlistError, match="net name .* is not a plain SPICE name"):
        circuit.add("M1", NFET, ["A", net, "A", "A"], W=1, L=1)


def test_bad_model_name_fails():
    circuit = Subcircuit("pair", ["A"])
    with pytest.raises(NetlistError, match="model name .* is not a plain SPICE name"):
        circuit.add("M1", "nfet W=1", ["A", "A", "A", "A"], W=1, L=1)


def test_nets_as_one_string_fail():
    circuit = Subcircuit("pair", ["A", "B"])
    with pytest.raises(NetlistError, match="net names 'A B A A' are not given as a list"):
        circuit.add("M1", NFET, "A B A A", W=1, L=1)


def test_ports_as_one_string_fail():
    with pytest.raises(NetlistError, match="port names 'A B' are not given as a list"):
        Subcircuit("pair", "A B")


@pytest.mark.parametrize("nets", [["A", "A", "A"], ["A", "A", "A", "A", "A"]])
def test_mos_needs_four_nets(nets):
    circuit = Subcircuit("pair", ["A"])
    with pytest.raises(NetlistError, match=f"M1 of {NFET} has {len(nets)} nets"):
        circuit.add("M1", NFET, nets, W=1, L=1)


# duplicates
@pytest.mark.parametrize("second", ["M1", "m1"])
def test_duplicate_instance_fails(second):
    circuit = Subcircuit("pair", ["A"])
    circuit.add("M1", NFET, ["A", "A", "A", "A"], W=1, L=1)
    with pytest.raises(NetlistError, match=f"instance {second} is already in pair"):
        circuit.add(second, NFET, ["A", "A", "A", "A"], W=2, L=1)
    assert len(circuit.instances) == 1


@pytest.mark.parametrize("ports", [["A", "B", "A"], ["VDD", "vdd"]])
def test_duplicate_port_fails(ports):
    with pytest.raises(NetlistError, match="subcircuit pair lists a port twice"):
        Subcircuit("pair", ports)
