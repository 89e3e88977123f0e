"""Code change record"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

GOOD = "recovery_ns=12.5, vocm_peak_mv=41.2, recovery_differential_ns=3.1, vout_peak_mv=8.4"


def fake_signoff(folder, lines, status):
    # Stand in for signoff sim: print the given lines and exit with the given status.
    script = folder / "signoff"
    text = "\n".join(lines).replace("'", "'\\''")
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\nexit {status}\n")
    script.chmod(0o755)


def record(tmp_path, lines, status):
    fake_signoff(tmp_path, lines, status)
    environment = dict(os.environ, PATH=f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    result = subprocess.run(
        [sys.executable, "records/record_codechange.py", "--record", str(tmp_path / "codechange.md"),
         "--log", str(tmp_path / "codechange.log")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    return result, (tmp_path / "codechange.md").read_text()


def test_record_of_every_corner(tmp_path):
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    result, text = record(tmp_path, [f"codechange {corner}: {GOOD}" for corner in corners], 0)
    assert result.returncode == 0, result.stderr
    assert "| Command | `signoff sim records/codechange.toml codechange --corner tt,ss_cold,ss_hot,ff_cold,ff_hot" in text
    assert "| signoff exit status | 0 |" in text
    assert "| ss_hot | 12.5 | 41.2 | 3.1 | 8.4 |" in text
    assert "The run failed" not in text


def test_record_keeps_a_failed_corner(tmp_path):
    lines = [f"codechange {corner}: {GOOD}" for corner in ["tt", "ss_hot", "ff_cold", "ff_hot"]]
    lines.append("codechange ss_cold: the post of bench codechange exited with 1: codechange_post: error: "
                 "codechange.txt: signal is still outside the 10 mV band at the end of the record")
    result, text = record(tmp_path, lines, 1)
    assert result.returncode != 0
    assert "| signoff exit status | 1 |" in text
    assert "| ss_cold | not printed | not printed | not printed | not printed |" in text
    assert "- signoff exited with status 1" in text
    assert "- ss_cold: no recovery_ns" in text and "still outside the 10 mV band" in text
    assert "error: ss_cold" in result.stderr


def test_record_of_missing_corner_fails(tmp_path):
    lines = [f"codechange {corner}: {GOOD}" for corner in ["tt", "ss_cold", "ss_hot", "ff_cold"]]
    result, text = record(tmp_path, lines, 0)
    assert result.returncode != 0
    assert "- ff_hot: signoff printed no line" in text
