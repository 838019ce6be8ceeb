import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from merge_fingers import NetlistError, merge  # noqa: E402

CASES = ROOT / "tests" / "cases" / "merge"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:words.index(next(w for w in words if w.startswith("sky130")))],
                               dict(word.split("=") for word in words if "=" in word))
    return found


def test_fingers_merge_with_mirrored_areas():
    text, merged, dropped = merge((CASES / "fingers.spice").read_text())
    found = devices(text)
    assert merged == 3 and dropped == 2
    nets, values = found["X0"]
    assert nets == ["out", "a", "tail", "vss"]
    assert float(values["w"]) == pytest.approx(13)
    assert float(values["nf"]) == 3
    # X1 is drawn with drain and source exchanged, so its areas join the other side
    assert float(values["ad"]) == pytest.approx(3) and float(values["as"]) == pytest.approx(6)
    assert float(values["pd"]) == pytest.approx(12) and float(values["ps"]) == pytest.approx(18)


def test_other_gate_or_length_stays_apart():
    found = devices(merge((CASES / "fingers.spice").read_text())[0])
    assert float(found["X3"][1]["w"]) == pytest.approx(5)
    assert float(found["X4"][1]["l"]) == pytest.approx(0.5)
    assert "X1" not in found and "X2" not in found


def test_dummies_dropped_and_wiring_kept():
    text = merge((CASES / "fingers.spice").read_text())[0]
    found = devices(text)
    assert "X5" not in found and "X7" not in found
    assert "X6" in found
    assert "Cw0 out vss 1e-15" in text


def test_mirrored_first_finger_gives_the_same_device():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    swapped = [lines[0], lines[1], lines[3], lines[2], *lines[4:]]
    first = devices(merge("\n".join(lines))[0])
    second = devices(merge("\n".join(swapped))[0])
    name_first = next(name for name, (nets, values) in first.items() if float(values.get("w", 0)) == 13)
    name_second = next(name for name, (nets, values) in second.items() if float(values.get("w", 0)) == 13)
    assert first[name_first] == second[name_second]


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(NetlistError):
        merge((CASES / "garbled.spice").read_text())
    with pytest.raises(NetlistError):
        merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(NetlistError):
        merge(".subckt x a b c d\nX0 a b c d sky130_fd_pr__nfet_01v8 l=1\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "no netlist" in result.stderr


def test_scale_suffixes_are_read():
    found = devices(merge((CASES / "suffixes.spice").read_text())[0])
    nets, values = found["X0"]
    assert float(values["w"]) == pytest.approx(1000)
    assert float(values["pd"]) == pytest.approx(2172.32)
    assert float(values["ps"]) == pytest.approx(2400)


def test_unknown_suffix_fails():
    with pytest.raises(NetlistError, match="not a number"):
        merge(".subckt x a b c d\nX0 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.15 pd=3q\n.ends\n")
