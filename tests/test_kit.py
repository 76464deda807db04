# Kit and threshold tests

from pathlib import Path

import pytest

from grazespan.kit import Kit, KitError, read_thresholds

CASES = Path(__file__).parent / "cases"


def test_missing_threshold_fails():
    with pytest.raises(KitError, match="slew_upper_threshold_pct_fall"):
        read_thresholds((CASES / "header_missing.lib").read_text())


def test_garbled_threshold_fails():
    with pytest.raises(KitError, match="not a number"):
        read_thresholds((CASES / "header_garbled.lib").read_text())


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_real_headers(kit_name):
    kit = Kit(kit_name)
    for corner in kit.corners:
        thresholds = kit.thresholds(corner)
        assert thresholds.input_rise == 50 and thresholds.output_fall == 50
        assert thresholds.slew_span("rise") == pytest.approx(0.6)
        assert thresholds.derate == 1


def test_nearest_shipped_corner():
    kit = Kit("sky130")
    assert kit.nearest_liberty("tt_150C_1v62").endswith("sky130_fd_sc_hd__tt_100C_1v80.lib")
    assert kit.nearest_liberty("ss_100C_1v60").endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")


def test_nokit_is_refused():
    with pytest.raises(KitError, match="no kit named 'nokit'"):
        Kit("nokit")


def test_unknown_kit_key_fails(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    kit_file = project / "kits" / "sg13g2.toml"
    text = kit_file.read_text()
    kit_file.write_text('liberty = "$PDK_ROOT/unused_{corner}.lib"\n' + text)
    with pytest.raises(KitError, match="unknown keys \\['liberty'\\]"):
        Kit("sg13g2")
    kit_file.write_text(text.replace('models = ', 'model = '))
    with pytest.raises(KitError, match="missing keys \\['models'\\]"):
        Kit("sg13g2")
