import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nascol import design, schematic
from nascol.pdk import model_header, pdk_root
from nascol.schematic import NetlistError, check_netlist, netlist, read_records, run_xschem, symbol_pins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schematic"
FC_OTA = ROOT / "xschem" / "fc_ota.sch"

FC_OTA_PORTS = ["inp", "inn", "outp", "outn", "vdd", "vss", "vbn", "vbp", "vcp", "vcn", "cmfb", "vcm", "vbcm",
                "phi1", "phi1_b", "phi2", "phi2_b"]
FOLLOWER_PORTS = ["in", "out", "vb", "vdd", "vss"]

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
FC_OTA_DEVICES = {  # model, then D G S B
    "XM0": (NFET, ("tail", "vbn", "vss", "vss")),
    "XM1": (NFET, ("fn", "inp", "tail", "vss")),
    "XM2": (NFET, ("fp", "inn", "tail", "vss")),
    "XM3": (PFET, ("fn", "vbp", "vdd", "vdd")),
    "XM4": (PFET, ("fp", "vbp", "vdd", "vdd")),
    "XM5": (PFET, ("outn", "vcp", "fn", "vdd")),
    "XM6": (PFET, ("outp", "vcp", "fp", "vdd")),
    "XM7": (NFET, ("outn", "vcn", "sn", "vss")),
    "XM8": (NFET, ("outp", "vcn", "sp", "vss")),
    "XM9": (NFET, ("sn", "cmfb", "vss", "vss")),
    "XM10": (NFET, ("sp", "cmfb", "vss", "vss")),
}
CMFB_DEVICES = {  # model, then D G S B of each switch half and the two plates of each capacitor
    "XCCP": (MIM, ("cmfb", "outp")),
    "XCRP": (MIM, ("rbp", "rtp")),
    "XM11": (NLVT, ("outp", "phi2", "rtp", "vss")),
    "XM12": (PLVT, ("rtp", "phi2_b", "outp", "vdd")),
    "XM13": (NLVT, ("vcm", "phi1", "rtp", "vss")),
    "XM14": (PLVT, ("rtp", "phi1_b", "vcm", "vdd")),
    "XM15": (NLVT, ("rbp", "phi2", "cmfb", "vss")),
    "XM16": (PLVT, ("cmfb", "phi2_b", "rbp", "vdd")),
    "XM17": (NLVT, ("rbp", "phi1", "vbcm", "vss")),
    "XM18": (PLVT, ("vbcm", "phi1_b", "rbp", "vdd")),
    "XCCN": (MIM, ("cmfb", "outn")),
    "XCRN": (MIM, ("rbn", "rtn")),
    "XM19": (NLVT, ("outn", "phi2", "rtn", "vss")),
    "XM20": (PLVT, ("rtn", "phi2_b", "outn", "vdd")),
    "XM21": (NLVT, ("vcm", "phi1", "rtn", "vss")),
    "XM22": (PLVT, ("rtn", "phi1_b", "vcm", "vdd")),
    "XM23": (NLVT, ("rbn", "phi2", "cmfb", "vss")),
    "XM24": (PLVT, ("cmfb", "phi2_b", "rbn", "vdd")),
    "XM25": (NLVT, ("rbn", "phi1", "vbcm", "vss")),
    "XM26": (PLVT, ("vbcm", "phi1_b", "rbn", "vdd")),
}


def stage(case, folder):
    """Copy a case schematic into FOLDER with the follower symbol under its own name."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{case}.sch", folder / f"{case}.sch")
    shutil.copy(CASES / "follower.sym", folder / f"{case}.sym")
    return folder / f"{case}.sch"


def stub_xschem(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    stub = folder / "xschem"
    stub.write_text("#!/bin/sh\n" + body)
    stub.chmod(0o755)
    return folder


# FC_OTA

@pytest.fixture(scope="module")
def fc_ota_netlist(tmp_path_factory):
    return netlist(FC_OTA, tmp_path_factory.mktemp("fc_ota") / "netlist")


def test_fc_ota_symbol_port_order():
    assert symbol_pins(FC_OTA.with_suffix(".sym")) == FC_OTA_PORTS


def test_fc_ota_subckt_line(fc_ota_netlist):
    lines = [line for line in fc_ota_netlist.read_text().splitlines() if line.lower().startswith(".subckt")]
    assert lines == [".subckt fc_ota " + " ".join(FC_OTA_PORTS)]


def test_fc_ota_devices(fc_ota_netlist):
    devices = {device.name: device for device in check_netlist(fc_ota_netlist.read_text(), "fc_ota", FC_OTA_PORTS)}
    assert sorted(devices) == sorted({**FC_OTA_DEVICES, **CMFB_DEVICES})
    for name, (model, nodes) in {**FC_OTA_DEVICES, **CMFB_DEVICES}.items():
        device = devices[name]
        assert (device.model, device.nodes) == (model, nodes), name
        assert float(device.params["W"]) > 0 and float(device.params["L"]) > 0, name
        if model != MIM:
            assert int(device.params["nf"]) >= 1, name
        assert device.params.get("m") == "1" and device.params.get("mult", "1") == "1", name


def test_fc_ota_netlist_simulates(fc_ota_netlist, tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = tmp_path / "op.spice"
    deck.write_text(
        "fc_ota schematic netlist operating point\n"
        + model_header("tt", 27)
        + f".include {fc_ota_netlist}\n"
        "xdut inp inn outp outn vdd vss vbn vbp vcp vcn cmfb vcm vbcm vss vdd vdd vss fc_ota\n"
        "vdd vdd 0 1.8\nvss vss 0 0\nvinp inp 0 1.0\nvinn inn 0 1.0\n"
        "vbn vbn 0 0.8\nvbp vbp 0 0.5\nvcp vcp 0 0.3\nvcn vcn 0 1.1\nvcmfb cmfb 0 0.8\n"
        "vvcm vcm 0 0.8\nvvbcm vbcm 0 0.6\n"
        ".control\nop\nprint i(vdd) v(xdut.tail) v(xdut.fn) v(xdut.sn)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"error|could not find|unknown subckt", output, re.IGNORECASE), output
    current = re.search(r"^i\(vdd\) = (\S+)", output, re.MULTILINE)
    assert current, output
    assert abs(float(current[1])) > 1e-6


# CDS_COLUMN

CDS_COLUMN = ROOT / "xschem" / "cds_column.sch"
CDS_COLUMN_DEVICES = {  # model, then the two plates of each capacitor (top first) and D G S B of each switch half
    **{f"XCSP{index}": (MIM, ("sump", "colp")) for index in range(1, 5)},
    **{f"XCSN{index}": (MIM, ("sumn", "refn")) for index in range(1, 5)},
    "XCFP1": (MIM, ("sump", "fbn")),
    "XCFN1": (MIM, ("sumn", "fbp")),
    "XMNP": (NLVT, ("fbn", "phi_az", "sump", "vss")),
    "XMPP": (PLVT, ("sump", "phi_az_b", "fbn", "vdd")),
    "XMNN": (NLVT, ("sumn", "phi_az", "fbp", "vss")),
    "XMPN": (PLVT, ("fbp", "phi_az_b", "sumn", "vdd")),
    "xota": ("fc_ota", ("sump", "sumn", "outp", "outn", "vdd", "vss", "vbn", "vbp", "vcp", "vcn", "cmfb", "vcm", "vbcm",
                        "phi1", "phi1_b", "phi2", "phi2_b")),
}


@pytest.fixture(scope="module")
def cds_column_netlist(tmp_path_factory):
    return netlist(CDS_COLUMN, tmp_path_factory.mktemp("cds_column") / "netlist")


def test_cds_column_symbol_port_order():
    assert tuple(symbol_pins(CDS_COLUMN.with_suffix(".sym"))) == design.COLUMN_PORTS


def test_cds_column_devices_around_the_placed_ota(cds_column_netlist):
    text = cds_column_netlist.read_text()
    devices = {device.name: device for device in check_netlist(text, "cds_column", design.COLUMN_PORTS)}
    assert sorted(devices) == sorted(CDS_COLUMN_DEVICES)
    for name, (model, nodes) in CDS_COLUMN_DEVICES.items():
        assert (devices[name].model, devices[name].nodes) == (model, nodes), name
        assert devices[name].params.get("m", "1") == "1" and "mult" not in devices[name].params, name
    assert "fc_ota" not in [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


def test_placed_cell_is_left_to_its_own_netlist(tmp_path):
    for name in ("follower.sym", "follower.sch"):
        shutil.copy(CASES / name, tmp_path / name)
    text, placed = schematic.own_subcircuit((CASES / "netlists" / "placed_cell.spice").read_text(), "pair", tmp_path)
    assert placed == ["follower"]
    devices = check_netlist(text, "pair", FOLLOWER_PORTS)
    assert [(device.name, device.model) for device in devices] == [("x1", "follower"), ("x2", "follower")]


def test_placed_subcircuit_of_no_cell_fails(tmp_path):
    shutil.copy(CASES / "follower.sch", tmp_path / "follower.sch")
    with pytest.raises(NetlistError, match="places subcircuit 'follower', which is no cell of"):
        schematic.own_subcircuit((CASES / "netlists" / "placed_cell.spice").read_text(), "pair", tmp_path)


def test_placed_subcircuit_without_its_end_fails(tmp_path):
    for name in ("follower.sym", "follower.sch"):
        shutil.copy(CASES / name, tmp_path / name)
    text = (CASES / "netlists" / "placed_cell.spice").read_text().rstrip("\n")
    text = text[:text.rindex(".ends")]
    with pytest.raises(NetlistError, match="has no .ends"):
        schematic.own_subcircuit(text, "pair", tmp_path)


# COMMAND LINE

def run_command(arguments, home):
    environment = {name: value for name, value in os.environ.items() if name != "DISPLAY"}
    environment["HOME"] = str(home)
    return subprocess.run([sys.executable, "-m", "nascol.schematic", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)


def test_command_with_empty_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    result = run_command([str(FC_OTA), str(tmp_path / "netlist")], home)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "netlist" / "fc_ota.spice").is_file()
    assert (home / ".xschem").is_dir()


def test_command_missing_schematic(tmp_path):
    result = run_command([str(tmp_path / "absent.sch"), str(tmp_path / "netlist")], tmp_path)
    assert result.returncode == 1
    assert "not found" in result.stderr
    assert not (tmp_path / "netlist" / "absent.spice").exists()


def test_command_usage(tmp_path):
    assert run_command([str(FC_OTA)], tmp_path).returncode == 2


# BROKEN INPUTS

def test_follower_netlists(tmp_path):
    target = netlist(stage("follower", tmp_path), tmp_path / "netlist")
    devices = check_netlist(target.read_text(), "follower", FOLLOWER_PORTS)
    assert [(device.name, device.nodes) for device in devices] == [
        ("XM1", ("vdd", "in", "out", "vss")), ("XM2", ("out", "vb", "vss", "vss"))]


def test_missing_schematic(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        netlist(tmp_path / "absent.sch", tmp_path / "netlist")


def test_missing_symbol(tmp_path):
    shutil.copy(CASES / "follower.sch", tmp_path / "follower.sch")
    with pytest.raises(NetlistError, match=r"symbol .* not found"):
        netlist(tmp_path / "follower.sch", tmp_path / "netlist")


@pytest.mark.parametrize("case, message", [
    ("garbled", r"unknown record '\*'"),
    ("truncated", "not closed"),
    ("stray_line", "unknown record 'R'"),
    ("unknown_symbol", "Symbol not found: nokit/nfet_01v8.sym"),
    ("missing_pin", "pin: vb not in schematic"),
])
def test_broken_schematic_fails(case, message, tmp_path):
    target = tmp_path / "netlist" / f"{case}.spice"
    target.parent.mkdir()
    target.write_text("* stale netlist of an earlier run\n")
    with pytest.raises(NetlistError, match=message):
        netlist(stage(case, tmp_path / "input"), tmp_path / "netlist")
    assert not target.exists()


@pytest.mark.parametrize("case, message", [
    ("garbled", "exited with"),
    ("truncated", "malformed"),
    ("stray_line", r"skipped record: R 320"),
    ("unknown_symbol", "Symbol not found"),
    ("missing_pin", "exited with"),
])
def test_xschem_reports_broken_schematic(case, message, tmp_path):
    with pytest.raises(NetlistError, match=message):
        run_xschem(stage(case, tmp_path / "input"), tmp_path / "run")


def test_xschem_missing(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(NetlistError, match="xschem not found"):
        netlist(stage("follower", tmp_path / "input"), tmp_path / "netlist")


def test_xschem_writes_no_netlist(tmp_path, monkeypatch):
    stub = stub_xschem(tmp_path / "bin", "exit 0\n")
    monkeypatch.setenv("PATH", f"{stub}:{os.environ['PATH']}")
    with pytest.raises(NetlistError, match="wrote no netlist"):
        netlist(stage("follower", tmp_path / "input"), tmp_path / "netlist")


def test_xschem_writes_no_subckt(tmp_path, monkeypatch):
    source = CASES / "netlists" / "commented_subckt.spice"
    stub = stub_xschem(tmp_path / "bin", (
        'while [ $# -gt 1 ]; do [ "$1" = -o ] && out=$2; shift; done\n'
        f'cp {source} "$out/$(basename "$1" .sch).spice"\n'))
    monkeypatch.setenv("PATH", f"{stub}:{os.environ['PATH']}")
    with pytest.raises(NetlistError, match="no .subckt line"):
        netlist(stage("follower", tmp_path / "input"), tmp_path / "netlist")
    assert not (tmp_path / "netlist" / "follower.spice").exists()


def test_xschem_time_out(tmp_path, monkeypatch):
    stub = stub_xschem(tmp_path / "bin", "exec sleep 30\n")
    monkeypatch.setenv("PATH", f"{stub}:{os.environ['PATH']}")
    monkeypatch.setattr(schematic, "XSCHEM_SECONDS", 1)
    with pytest.raises(NetlistError, match="did not finish"):
        netlist(stage("follower", tmp_path / "input"), tmp_path / "netlist")


# NETLIST CHECK

def test_check_accepts_follower():
    devices = check_netlist((CASES / "netlists" / "follower.spice").read_text(), "follower", FOLLOWER_PORTS)
    assert [device.name for device in devices] == ["XM1", "XM2"]


@pytest.mark.parametrize("case, message", [
    ("empty_subckt", "subcircuit line is '.subckt follower'"),
    ("commented_subckt", "no .subckt line"),
    ("missing_instance", "left out instances"),
    ("model_include", "outside the subcircuit"),
    ("port_order", "expected '.subckt follower in out vb vdd vss'"),
])
def test_check_rejects(case, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        check_netlist((CASES / "netlists" / f"{case}.spice").read_text(), "follower", FOLLOWER_PORTS)


# FORMAT CHECK

def test_format_check_accepts_kit_files():
    folder = pdk_root() / "sky130A" / "libs.tech" / "xschem"
    files = sorted(folder.rglob("*.sch")) + sorted(folder.rglob("*.sym"))
    assert len(files) > 100
    for path in files:
        read_records(path.read_text(errors="replace"), str(path))


def test_block_spans_point_into_the_text():
    for path in (FC_OTA, CASES / "follower.sch", ROOT / "xschem" / "cgm_bias.sch"):
        text = path.read_text()
        for record in read_records(text, str(path)):
            assert [text[start:end] for start, end in record.spans] == record.blocks
    # escaped braces stay inside the block
    text = 'v {xschem version=3.4.7 file_version=1.2}\nK {format="a \\{b\\} c" {d}}\n'
    record = read_records(text)[1]
    assert text[slice(*record.spans[0])] == record.blocks[0] == 'format="a \\{b\\} c" {d}'


# BENCH DECKS

BENCHES = Path(__file__).resolve().parent.parent / "xschem" / "benches"


def test_bench_deck_is_top_level_with_its_cells_placed(tmp_path):
    target = schematic.bench_netlist(BENCHES / "cmfb.sch", tmp_path / "benches")
    lines = [line.strip().lower() for line in target.read_text().splitlines()]
    assert ".end" in lines
    assert not any(line.startswith(".subckt cmfb") for line in lines)
    assert any(line.startswith("xota ") and line.endswith(" fc_ota") for line in lines)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        schematic.bench_netlist(tmp_path / "absent.sch", tmp_path / "benches")
    assert not (tmp_path / "benches" / "absent.spice").exists()


def test_bench_deck_without_end_fails(tmp_path, monkeypatch):
    stub = stub_xschem(tmp_path / "bin", (
        'while [ $# -gt 1 ]; do [ "$1" = -o ] && out=$2; shift; done\n'
        'printf "** a deck\\nv1 a 0 1\\n" > "$out/$(basename "$1" .sch).spice"\n'))
    monkeypatch.setenv("PATH", f"{stub}:{os.environ['PATH']}")
    with pytest.raises(NetlistError, match="no .end line"):
        schematic.bench_netlist(BENCHES / "cmfb.sch", tmp_path / "benches")
    assert not (tmp_path / "benches" / "cmfb.spice").exists()
