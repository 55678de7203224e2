import pytest

from nascol import pdk, spice


def test_good_line():
    text = "Circuit: * bench\nvdsat_m1 = 7.5123e-02\nDone\n"
    assert spice.parse_values(text, ["vdsat_m1"]) == {"vdsat_m1": pytest.approx(0.075123)}


def test_names_are_matched_in_lower_case():
    assert spice.parse_values("HI_M0_VDS = -1.5e-1\n", ["hi_m0_vds"]) == {"hi_m0_vds": -0.15}


@pytest.mark.parametrize("garbled", ["1.2.3e-3", "nan", "inf", "", "7.5e-02V", "-"])
def test_garbled_number_raises(garbled):
    with pytest.raises(spice.SpiceError):
        spice.parse_values(f"vds_m1 = {garbled}\n", ["vds_m1"])


def test_missing_name_raises():
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse_values("vds_m1 = 0.2\n", ["vds_m1", "vdsat_m1"])


def test_name_printed_twice_raises():
    with pytest.raises(spice.SpiceError, match="2 times"):
        spice.parse_values("vds_m1 = 0.2\nvds_m1 = 0.3\n", ["vds_m1"])


def test_error_lines_are_found():
    log = "Note: Starting dynamic gmin stepping\nNote: Transient op started\nvds_m1 = 0.2\n"
    assert spice.find_errors(log) == ["Note: Transient op started"]
    assert spice.find_errors("Error: unknown subckt: x1 a b nokit_fet\n")
    assert spice.find_errors("Note: Dynamic gmin stepping completed\n") == []


def test_deck_runs_and_is_parsed(tmp_path):
    deck = "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert spice.run(deck, tmp_path / "run", ["half"]) == {"half": pytest.approx(1.2)}
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_ngspice_error_exit_raises(tmp_path):
    deck = "* broken\nv1 a 0 1\nx1 a 0 nokit_fet\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run", ["v(a)"])


def test_value_not_printed_raises(tmp_path):
    deck = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.run(deck, tmp_path / "run", ["half"])


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* nothing\n.end\n", tmp_path / "run", ["x"])


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pdk.KitMissing):
        pdk.model_header("tt", 27)


def test_unknown_corner_raises():
    with pytest.raises(ValueError):
        pdk.model_header("nokit", 27)


def test_model_header_includes_corner_files():
    header = pdk.model_header("ss", -40).splitlines()
    assert header[:5] == [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    assert header[5].endswith("continuous/parameters_fet_ss.spice")
    assert header[-5].endswith("corners/ss.spice")
    assert header[-4].endswith("corners/ss/specialized_cells.spice")
    assert header[-1] == ".temp -40"
    assert not any(line.startswith(".lib") for line in header)
