"""Tests of layout/merge_fingers.py on small netlists with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """\
* two fingers of one device, the second drawn the other way round, and a lone device
.subckt blk a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X3 a b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
Cw0 a b 1e-15
.ends blk
"""


def test_parallel_fingers_merge(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NETLIST)
    merge_fingers.main(["merge_fingers.py", str(src), str(dst)])
    devices = [l.split() for l in dst.read_text().splitlines() if l.startswith("XM")]
    assert len(devices) == 4
    pair = [d for d in devices if d[5] == "sg13_lv_nmos" and "l=0.13u" in d and "w=1u" in d]
    assert len(pair) == 1
    params = dict(p.split("=") for p in pair[0][6:])
    assert params["w"] == "1u"
    assert params["m"] == "2"
    # the second finger's source is the group's drain, so its areas swap;
    # m times the mean is the fingers' sum
    assert float(params["ad"]) == pytest.approx(0.2e-12)
    assert float(params["as"]) == pytest.approx(0.4e-12)
    assert "Cw0 a b 1e-15" in dst.read_text()


def test_different_length_or_width_stays_apart(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NETLIST)
    merge_fingers.main(["merge_fingers.py", str(src), str(dst)])
    lengths = sorted(w for l in dst.read_text().splitlines() if l.startswith("XM")
                     for w in l.split() if w.startswith("l="))
    assert lengths == ["l=0.13u", "l=0.13u", "l=0.13u", "l=1u"]


def test_netlist_without_devices_fails(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(".subckt blk a b\nCw0 a b 1e-15\n.ends blk\n")
    run = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(src), str(dst)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no MOS device" in run.stderr


def test_unfinished_subcircuit_fails(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NETLIST.replace(".ends blk\n", ""))
    with pytest.raises(ValueError, match="no .ends"):
        merge_fingers.main(["merge_fingers.py", str(src), str(dst)])


def test_garbled_number_fails(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NETLIST.replace("as=0.1p ps=1u w=2u", "as=0.1q ps=1u w=2u"))
    with pytest.raises(ValueError, match="unreadable number"):
        merge_fingers.main(["merge_fingers.py", str(src), str(dst)])
