# ---------------------------------------------------------------------------
# test_bias_op.py   Bias operating point probe at every corner and supply
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyara.blocks import bias
from nyara.checks import bias_op
from nyara.errors import CheckError
from nyara.ngspice import Corner, model_library

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / bias_op.PROBE
SS_HOT = Corner("ss_hot", "ss", 125.0, "high", "high")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("cell") / "constant_gm_bias.spice"
    path.write_text(bias.netlist(*bias.read_sizing(ROOT / "sizing" / "detector.toml")))
    return path


def test_deck_fills_every_field(netlist):
    lines = bias_op.deck(PROBE, SS_HOT, 0.9, netlist).splitlines()
    assert lines[0] == PROBE.read_text().splitlines()[0]
    assert lines[1] == f"* {bias_op.GENERATOR}"
    assert f".lib {model_library()} ss" in lines
    assert f".include {model_library().parent}/continuous/parameters_res_high.spice" in lines
    assert ".temp 125" in lines
    assert f".include {netlist}" in lines
    assert "Vin   vin  0  0.9" in lines
    assert 'echo "corner = ss_hot"' in lines
    assert any("@m.xdut.xmsu19.msky130_fd_pr__pfet_01v8_lvt[id]" in line for line in lines)


def test_unknown_field_fails(netlist):
    with pytest.raises(CheckError, match="without a value: @LOAD@"):
        bias_op.deck(ROOT / "tests" / "cases" / "bias_op" / "unknown_field.sp", SS_HOT, 0.9,
                     netlist)


@pytest.mark.parametrize("old, new, message", [
    ("Xmsu19 st ", "Xmsu19 su19 ", "0 pull-up fingers"),
    ("Xmsu18 su19 ", "Xmsu18 st ", "2 pull-up fingers"),
])
def test_pull_up_finger_must_be_one(netlist, tmp_path, old, new, message):
    text = netlist.read_text()
    assert old in text
    changed = tmp_path / "changed.spice"
    changed.write_text(text.replace(old, new))
    with pytest.raises(CheckError, match=message):
        bias_op.deck(PROBE, SS_HOT, 0.9, changed)


def test_missing_netlist_fails(tmp_path):
    assert bias_op.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1


def test_each_supply_prints_its_corner_and_figures(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bias_op, "read_corners", lambda: (Corner("tt", "tt", 27.0),))
    assert bias_op.main(["--netlist", str(netlist), "--out", str(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == 2 * ["corner", "vdd", *bias_op.FIGURES]
    assert (tmp_path / "bias_op_tt_0.9" / "run.log").is_file()
