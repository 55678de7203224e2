from pathlib import Path

import pytest

from nascol.wiring import WiringError, main, per_net

SMALL = Path(__file__).resolve().parent / "cases" / "wiring" / "small.spice"


def test_coupling_counts_on_both_nets():
    totals, total = per_net(SMALL, "cell")
    assert totals == pytest.approx({"a": 3.5, "b": 2.25, "vss": 1.75})
    assert total == pytest.approx(3.75)


def test_other_subcircuit_is_not_read():
    totals, total = per_net(SMALL, "other")
    assert totals == pytest.approx({"a": 1000.0, "vss": 1000.0}) and total == pytest.approx(1000.0)


def test_cli_prints_each_net_and_the_total(capsys):
    assert main([str(SMALL), "--cell", "cell"]) == 0
    out = capsys.readouterr().out
    assert "a               3.5 fF" in out and "total           3.8 fF" in out


# INPUTS THAT MUST FAIL
def test_missing_file_fails(tmp_path):
    with pytest.raises(WiringError, match="no extracted netlist"):
        per_net(tmp_path / "none.spice", "cell")


def test_missing_cell_fails(capsys):
    assert main([str(SMALL), "--cell", "fc_ota"]) == 2
    assert "no subcircuit fc_ota" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [("2e-15", "2x-15"), ("vss 1.5e-15", "vss"), ("0.25f", "f")])
def test_garbled_capacitor_fails(tmp_path, old, new):
    path = tmp_path / "garbled.spice"
    path.write_text(SMALL.read_text().replace(old, new, 1))
    with pytest.raises(WiringError):
        per_net(path, "cell")


def test_cell_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("".join(line for line in SMALL.read_text().splitlines(True)
                            if not line.startswith(("Cw", "+"))))
    with pytest.raises(WiringError, match="no wiring capacitor"):
        per_net(path, "cell")
