"""Finger merge of the extracted netlist"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = "sky130_fd_pr__nfet_01v8"

BLOCK = f"""* block, extracted
.subckt block a b g vss
X0 a g b vss {MODEL} ad=0.3 pd=2.6 as=0.2 ps=1.6 w=1 l=0.5
X1 b g a vss {MODEL} ad=0.2 pd=1.6 as=0.3 ps=2.6 w=1 l=0.5
X2 a g vss vss {MODEL} ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
Cw0 a vss 1e-15
.ends block
"""

SECOND = f""".subckt other c d g vss
X0 c g d vss {MODEL} ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
X1 c g d vss {MODEL} ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
.ends other
"""


def merge(tmp_path, text):
    source, target = tmp_path / "extracted.spice", tmp_path / "merged.spice"
    source.write_text(text)
    result = subprocess.run(
        [sys.executable, "layout/merge_fingers.py", str(source), str(target)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    return result, target


def devices(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X")]


def test_swapped_fingers_merge(tmp_path):
    result, target = merge(tmp_path, BLOCK)
    assert result.returncode == 0, result.stderr
    assert "3 fingers into 2 devices" in result.stdout
    merged = devices(target)
    assert len(merged) == 2
    pair = [fields for fields in merged if "m=2" in fields]
    assert len(pair) == 1 and "mult=2" in pair[0] and "w=1" in pair[0]
    assert "ad=0.3" in pair[0] and "as=0.2" in pair[0]

    # merged devices stand before .ends, the wire capacitor stays
    lines = target.read_text().splitlines()
    assert lines[-1] == ".ends block"
    assert "Cw0 a vss 1e-15" in lines


def test_second_subcircuit_is_refused(tmp_path):
    result, target = merge(tmp_path, BLOCK + SECOND)
    assert result.returncode != 0
    assert "second subcircuit other" in result.stderr
    assert not target.exists()


def test_device_outside_subcircuit_is_refused(tmp_path):
    result, target = merge(tmp_path, BLOCK + f"X9 a g b vss {MODEL} ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5\n")
    assert result.returncode != 0
    assert "device outside a subcircuit" in result.stderr
    assert not target.exists()


def test_continuation_line_is_refused(tmp_path):
    text = BLOCK.replace("X2 a g vss vss", "X2 a g vss vss\n+")
    result, target = merge(tmp_path, text)
    assert result.returncode != 0
    assert "continuation lines are not supported" in result.stderr
    assert not target.exists()
