import pytest

from quedal import fingers

NETLIST = """* core, extracted by Magic
.subckt core a b c vss
X0 a g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=5u l=0.13u pre_layout=0
X2 a g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.3u pre_layout=0
X3 b g s vss
+ sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.13u pre_layout=0
X4 a b vss rppd l=1.3u w=4u
Cw0 a b 1.5e-15
.ends core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def settings(device):
    return dict(item.split("=") for item in device[6:])


def test_parallel_fingers_become_one_device():
    merged = devices(fingers.merge(NETLIST))
    assert len(merged) == 3
    first = settings(merged[0])
    assert merged[0][:6] == ["X0", "a", "g", "s", "vss", "sg13_lv_nmos"]
    assert float(first["w"]) == pytest.approx(10e-6)
    assert first["ng"] == "2"
    # the second finger is turned round, so its junctions swap before they add
    assert float(first["ad"]) == pytest.approx(2e-12)
    assert float(first["as"]) == pytest.approx(6e-12)
    assert float(first["ps"]) == pytest.approx(8e-6)


def test_other_lengths_and_nets_stay_apart():
    merged = devices(fingers.merge(NETLIST))
    assert settings(merged[1])["l"] == "0.3u"
    assert merged[2][1] == "b" and settings(merged[2])["ng"] == "1"


def test_passives_and_wiring_are_kept():
    text = fingers.merge(NETLIST)
    assert "X4 a b vss rppd l=1.3u w=4u" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.splitlines()[1].startswith(".subckt core")


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        fingers.merge("X0 a g s vss sg13_lv_nmos w=5u l 0.13u\n")
    with pytest.raises(ValueError):
        fingers.merge("X0 a g s vss sg13_lv_nmos w=five l=0.13u\n")


def test_multiplied_device_fails():
    with pytest.raises(ValueError):
        fingers.merge("X0 a g s vss sg13_lv_nmos w=5u l=0.13u m=2\n")


def test_subcircuits_stay_apart():
    text = NETLIST + NETLIST.replace("core", "copy")
    merged = devices(fingers.merge(text))
    assert len(merged) == 6
    assert [settings(device)["ng"] for device in merged] == ["2", "1", "1"] * 2


def test_merge_within_one_subcircuit():
    text = NETLIST + NETLIST.replace("core", "copy")
    merged = devices(fingers.merge(text, within="copy"))
    assert len(merged) == 7
    assert [settings(device).get("ng") for device in merged[4:]] == ["2", "1", "1"]
