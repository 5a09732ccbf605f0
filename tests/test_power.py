import pytest

from benches.decks import metered, unmetered

TOP = """.subckt top avdd dvdd avss out
xbias avdd avss ibias bias_cell
xdriver0 avdd avss clk d0 sw0 driver_cell
xdriver1 avdd avss clk d1 sw1 driver_cell
xinv0 d0b d0 dvdd avss sg13g2_inv_1
xarray avdd ibias sw0 sw1 out array_cell
.ends top"""
GROUPS = {"bias": "bias", "driver": "drivers", "array": "array"}


def test_each_block_gets_its_group_meter():
    text, groups = metered(TOP, GROUPS)
    assert groups == ["bias", "drivers", "array"]
    assert "xdriver1 avdd_drivers avss clk d1 sw1 driver_cell" in text
    assert "xinv0 d0b d0 dvdd avss sg13g2_inv_1" in text
    assert text.count("vmeter_drivers avdd avdd_drivers 0") == 1
    assert text.splitlines()[-1] == ".ends top"
    assert " avdd " not in " ".join(line for line in text.splitlines() if line.startswith("x"))


def test_a_block_in_no_group_fails():
    with pytest.raises(ValueError):
        metered(TOP.replace("xarray", "xmirror"), GROUPS)


def test_a_top_with_nothing_on_avdd_fails():
    with pytest.raises(ValueError):
        metered(".subckt top dvdd\nxinv0 a b dvdd 0 sg13g2_inv_1\n.ends top", GROUPS)


def test_currents_that_add_up_pass_and_others_fail():
    blocks = {"array": 250.0, "load": 165.0, "bias": 25.0}
    assert unmetered(440.004, blocks, 0.01) == pytest.approx(0.004)
    with pytest.raises(ValueError):
        unmetered(450.0, blocks, 0.01)
    with pytest.raises(ValueError):
        unmetered(430.0, blocks, 0.01)


def test_a_measure_is_read_with_its_span():
    from benches.decks import measured
    log = "avdd_ua             =  5.832330e+02 from=  1.100000e-06 to=  2.700020e-06\ntotal_mw            =  1.95058e+00\n"
    assert measured(log, "avdd_ua") == pytest.approx(583.233)
    assert measured(log, "total_mw") == pytest.approx(1.95058)


def test_a_missing_repeated_or_garbled_measure_fails():
    from benches.decks import measured
    with pytest.raises(SystemExit):
        measured("total_mw = 1.9\n", "avdd_ua")
    with pytest.raises(SystemExit):
        measured("avdd_ua = 1\navdd_ua = 2\n", "avdd_ua")
    with pytest.raises(SystemExit):
        measured("avdd_ua = failed\n", "avdd_ua")
    with pytest.raises(SystemExit):
        measured("avdd_ua = nan\n", "avdd_ua")
