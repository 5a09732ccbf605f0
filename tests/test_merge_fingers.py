import pytest

from layout.merge_fingers import device, merge, value

HEAD = ".subckt cell avdd vbp src tail\n"
TAIL = "Cw0 avdd src 1.5e-15\n.ends cell\n"


def devices(text):
    return [device(line) for line in text.splitlines() if device(line)]


def test_parallel_fingers_become_one_device_with_sums():
    body = "".join(f"X{k} src vbp avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=8u pre_layout=0\n" for k in range(4))
    merged = devices(merge(HEAD + body + TAIL))
    assert len(merged) == 1
    name, nets, model, params = merged[0]
    assert nets == ["src", "vbp", "avdd", "avdd"]
    assert value(params["w"]) == pytest.approx(2e-6)
    assert value(params["ad"]) == pytest.approx(4 * 95e-15)
    assert value(params["as"]) == pytest.approx(4 * 0.17e-12)
    assert params["ng"] == "4"
    assert params["pre_layout"] == "0"


def test_a_flipped_finger_adds_its_areas_to_the_right_side():
    body = ("X0 src vbp avdd avdd sg13_hv_pmos ad=1p pd=1u as=3p ps=3u w=0.5u l=8u\n"
            "X1 avdd vbp src avdd sg13_hv_pmos ad=3p pd=3u as=1p ps=1u w=0.5u l=8u\n")
    (name, nets, model, params), = devices(merge(HEAD + body + TAIL))
    assert value(params["ad"]) == pytest.approx(2e-12)
    assert value(params["as"]) == pytest.approx(6e-12)
    assert value(params["pd"]) == pytest.approx(2e-6)


def test_shorted_dummies_go_and_capacitors_stay():
    body = ("X0 avdd avdd avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=4.2n ps=0.03 w=0.5u l=8u\n"
            "X1 src vbp avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=8u\n")
    text = merge(HEAD + body + TAIL)
    assert len(devices(text)) == 1
    assert "Cw0 avdd src 1.5e-15" in text
    assert text.splitlines()[0] == HEAD.strip()


def test_other_length_or_other_nets_stay_apart():
    body = ("X0 src vbp avdd avdd sg13_hv_pmos w=0.5u l=8u\n"
            "X1 src vbp avdd avdd sg13_hv_pmos w=0.5u l=1u\n"
            "X2 tail vbp avdd avdd sg13_hv_pmos w=0.5u l=8u\n"
            "X3 src avdd avdd avdd sg13_hv_pmos w=0.5u l=8u\n")
    assert len(devices(merge(HEAD + body + TAIL))) == 4


def test_garbled_or_multiplied_devices_fail():
    with pytest.raises(ValueError):
        merge(HEAD + "X0 src vbp avdd avdd sg13_hv_pmos w=abc l=8u\n" + TAIL)
    with pytest.raises(ValueError):
        merge(HEAD + "X0 src vbp avdd avdd sg13_hv_pmos w=0.5u l=8u m=2\n" + TAIL)
    with pytest.raises(ValueError):
        merge(HEAD + "X0 src vbp avdd avdd sg13_hv_pmos w=0.5u l=8u stray\n" + TAIL)
