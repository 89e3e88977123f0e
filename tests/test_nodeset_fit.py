"""Operating point hint fit"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))

import nodeset_fit  # noqa: E402

# process shifts of the kit's PMOS threshold written into the fake parameter files
SHIFTS = {"tt": 0.0, "ss": -0.09, "ff": 0.09}
POINTS = [("tt", 1.8, 27), ("ss", 1.62, -40), ("ss", 1.62, 125), ("ff", 1.98, -40), ("ff", 1.98, 125),
          ("ss", 1.8, -40), ("ff", 1.8, 125)]


def known(name, vdd, temp, shift):
    # a different plane for every node, so a swapped term or node shows
    index = sum(map(ord, name)) % 7
    return 0.1 * index + (0.3 + 0.05 * index) * vdd - 0.0004 * temp + (1 + index) * shift


def node_names():
    names = [f"xdut.{node}" for nodes in nodeset_fit.NODES.values() for node in nodes] + nodeset_fit.TOP_NODES
    return names + ["xdut.xchain.xbq1.xfw.tm", "xdut.xchain.xbq1.xba.sd2"]


def write_runs(folder, drop=None):
    for process in SHIFTS:
        text = f".param {nodeset_fit.PROCESS} = {{0.0+corner_factor*{SHIFTS[process]}}}\n"
        (folder / f"parameters_fet_{process}.spice").write_text(text)
    for number, (process, vdd, temp) in enumerate(POINTS):
        run = folder / "spec" / "operating_point" / f"run{number}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* run at {process}, {vdd} V, {temp} C\n"
                                    f".include {folder}/parameters_fet_{process}.spice\n")
        lines = [f"{name} = {known(name, vdd, temp, SHIFTS[process]):.9e}" for name in node_names()
                 if not (drop and number == 0 and name == drop)]
        (run / "operating_point.txt").write_text("\n".join(["vdd#branch = 1e-3"] + lines) + "\n")


def fit(tmp_path):
    return subprocess.run(
        [sys.executable, "records/nodeset_fit.py", str(tmp_path), "--output", str(tmp_path / "hints.spice"),
         "--bias-output", str(tmp_path / "bias.spice")],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def evaluate(path, vdd, temp, shift):
    values = {}
    for name, expression in re.findall(r"^\.nodeset v\(([^)]*)\)=\{([^}]*)\}", path.read_text(), re.M):
        values[name] = eval(expression, {"vdd": vdd, "tnode": temp, nodeset_fit.PROCESS: shift})
    return values


def test_planes_recovered(tmp_path):
    write_runs(tmp_path)
    result = fit(tmp_path)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0, result.stderr

    # the written hints reproduce every plane at a point the fit never saw
    values = evaluate(tmp_path / "hints.spice", 1.7, 60, 0.03)
    for name in node_names()[:-1]:
        assert values[name] == pytest.approx(known(name, 1.7, 60, 0.03), abs=2e-4), name
    assert "xdut.xchain.xbq1.xba.sd2" not in values


def test_bias_hints_at_the_top(tmp_path):
    write_runs(tmp_path)
    assert fit(tmp_path).returncode == 0
    values = evaluate(tmp_path / "bias.spice", 1.8, 27, 0.0)
    assert "nbias" in values and "xloop.kl" in values and "xbias.ng" in values
    assert not any(name.startswith(("xdut.", "xchain.")) for name in values)
    assert values["xloop.kl"] == pytest.approx(known("xdut.xloop.kl", 1.8, 27, 0.0), abs=2e-4)


def test_missing_node_fails(tmp_path):
    write_runs(tmp_path, drop="xdut.pbias")
    result = fit(tmp_path)
    assert result.returncode == 1
    assert "xdut.pbias missing" in result.stderr


def test_too_few_runs_fail(tmp_path):
    write_runs(tmp_path)
    for run in sorted((tmp_path / "spec" / "operating_point").iterdir())[2:]:
        (run / "operating_point.txt").unlink()
    result = fit(tmp_path)
    assert result.returncode == 1
    assert "at least 6 needed" in result.stderr


def test_missing_process_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "parameters_fet_ss.spice").write_text("* nothing here\n")
    result = fit(tmp_path)
    assert result.returncode == 1
    assert nodeset_fit.PROCESS in result.stderr
