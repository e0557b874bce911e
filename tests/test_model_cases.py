"""Ring law table of the logic bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_cases  # noqa: E402

# Known frequencies, unequal between corners so that a swap shows
BASE_HZ = {"typ": 2.50e9, "ss_hot": 2.40e9, "ff_cold": 2.60e9, "ss_cold": 2.45e9}


def frequency(corner: str, code: int) -> float:
    return BASE_HZ[corner] * (1 + 0.01 * (code - 16))


def write_laws(folder: Path, corners=model_cases.CORNERS, commits=None) -> None:
    for corner in corners:
        path = folder / corner / "frequency_law.csv"
        path.parent.mkdir(parents=True)
        commit = (commits or {}).get(corner, "0123abcd4567")
        title = f"# Ring frequency against code at Vctrl 0.6 V, test law, corner {corner}, commit {commit}"
        lines = [title, "code,vctrl_v,tail_ua,f_hz"]
        lines += [f"{code},0.6,{800 + 20 * code:.6g},{frequency(corner, code):.6g}" for code in range(32)]
        path.write_text("\n".join(lines) + "\n")


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def build(folder: Path, table: Path, *extra: str) -> int:
    print(f"building {table} from {folder}", flush=True)
    return model_cases.main([str(folder), "--out", str(table), *extra])


def test_good_set_makes_the_table(tmp_path):
    write_laws(tmp_path / "model")
    table = tmp_path / "law.csv"
    assert build(tmp_path / "model", table) == 0

    lines = table.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    assert "scripts/model_cases.py" in comments[1] and f"the signoff run in {tmp_path / 'model'}" in comments[1]
    assert "at commit 0123abcd4567" in comments[2]
    rows = [line.split(",") for line in lines if not line.startswith("#")]
    assert rows[0] == ["corner", "code", "f_hz"]
    assert len(rows) == 1 + 4 * 32
    values = {(corner, int(code)): float(f_hz) for corner, code, f_hz in rows[1:]}
    assert values[("typ", 16)] == 2.5e9
    assert values[("ss_hot", 0)] == pytest.approx(2.016e9)
    assert values[("ss_cold", 31)] == pytest.approx(2.8175e9)
    assert values[("ff_cold", 31)] > values[("ss_cold", 31)]


def test_missing_corner_fails(tmp_path, capsys):
    write_laws(tmp_path / "model", corners=("typ", "ss_hot", "ff_cold"))
    table = tmp_path / "law.csv"
    assert build(tmp_path / "model", table) == 1
    assert "corner ss_cold" in capsys.readouterr().err
    assert not table.exists()


def test_missing_folder_fails(tmp_path, capsys):
    assert build(tmp_path / "nothing", tmp_path / "law.csv") == 1
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("\n16,0.6,1120,2.5e+09\n", "\n16,0.6,1120,2.5e+O9\n", "not a number"),
        ("\n16,0.6,1120,2.5e+09\n", "\n16,0.6,1120,nan\n", "not finite"),
        ("\n16,0.6,1120,2.5e+09\n", "\n16,0.6,1120,-2.5e+09\n", "not positive"),
        ("\n16,0.6,1120,2.5e+09\n", "\n16,0.6,1120,0\n", "not positive"),
        ("\n16,0.6,1120,2.5e+09\n", "\n16,0.6,2.5e+09\n", "3 fields"),
        ("\n16,0.6,1120,2.5e+09\n", "\n", "[16] are missing"),
        ("\n16,0.6,1120,", "\n15,0.6,1120,", "code 15 is repeated"),
        ("\n16,0.6,1120,", "\n32,0.6,1120,", "outside 0 to 31"),
        ("\n16,0.6,1120,", "\n16,0.9,1120,", "vctrl_v is 0.9"),
        ("code,vctrl_v,tail_ua,f_hz", "code,tail_ua,vctrl_v,f_hz", "header"),
    ],
)
def test_garbled_law_fails(tmp_path, capsys, old, new, message):
    write_laws(tmp_path / "model")
    edit(tmp_path / "model" / "typ" / "frequency_law.csv", old, new)
    table = tmp_path / "law.csv"
    assert build(tmp_path / "model", table) == 1
    error = capsys.readouterr().err
    assert message in error and "typ" in error
    assert not table.exists()


def test_table_names_the_run(tmp_path):
    write_laws(tmp_path / "model")
    table = tmp_path / "law.csv"
    assert build(tmp_path / "model", table, "--run", "CI on a clean clone") == 0
    assert "files of CI on a clean clone," in table.read_text()


@pytest.mark.parametrize(
    "commits, message",
    [({"ss_hot": "feedbeef0000"}, "different commits"), ({"ff_cold": ""}, "names no commit")],
)
def test_corners_without_one_commit_fail(tmp_path, capsys, commits, message):
    write_laws(tmp_path / "model", commits=commits)
    if commits.get("ff_cold") == "":
        edit(tmp_path / "model" / "ff_cold" / "frequency_law.csv", ", commit \n", "\n")
    table = tmp_path / "law.csv"
    assert build(tmp_path / "model", table) == 1
    assert message in capsys.readouterr().err
    assert not table.exists()
