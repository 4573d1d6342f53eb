"""Tests of scripts/merge_devices.py on small netlists written like Magic's extraction."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "merge_devices.py"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_devices  # noqa: E402


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            tokens = line.split()
            params = dict(token.split("=") for token in tokens if "=" in token)
            nets = [token for token in tokens[1:] if "=" not in token]
            found[tokens[0]] = (nets, {key: float(value) for key, value in params.items()
                                       if not value[-1].isalpha()})
    return found


@pytest.fixture
def merged(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(CASES / "merge_parallel.spice", target)
    assert result.returncode == 0, result.stderr
    return target.read_text()


# Merging

def test_parallel_fingers_join_with_swapped_drain_and_continuation(merged):
    devices = instances(merged)
    assert "X1" not in devices and "X2" not in devices
    nets, params = devices["X0"]
    assert nets == ["out", "in", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
    assert params["w"] == 3
    assert params["l"] == 0.18
    assert "nf" not in params
    assert params["m"] == 3 and params["mult"] == 3
    # X1 has its source on out, so its as belongs to the joined drain
    assert params["ad"] == pytest.approx(0.45)
    assert params["as"] == pytest.approx(0.73)
    # gate edge plus the mean of what each finger has beyond it
    assert params["pd"] == pytest.approx(3.3)
    assert params["ps"] == pytest.approx(3 + (3.58 + 3.58 + 0.3) / 3)


def test_fingers_with_nf_and_suffixes_join(merged):
    devices = instances(merged)
    assert "X6" not in devices
    nets, params = devices["X5"]
    assert nets[:4] == ["vdd", "vdd", "out", "vdd"]
    assert params["w"] == 4
    assert params["nf"] == 2
    assert params["m"] == 2 and params["mult"] == 2
    assert params["ad"] == pytest.approx((1.2 + 1500) / 2)
    assert params["as"] == pytest.approx((0.6 + 0.3) / 2)
    assert params["pd"] == pytest.approx(4 + (4.6 + 2619.84) / 2)
    # X6's 2.6 um is less than its gate edge, so it adds nothing
    assert params["ps"] == pytest.approx(4 + 0.3 / 2)


def test_other_length_gate_or_width_stays_apart(merged):
    lines = merged.splitlines()
    assert ("X3 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.5"
            in lines)
    assert ("X4 out bias tail vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.18"
            in lines)
    assert ("X9 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18"
            in lines)


def test_other_lines_are_kept_in_order(merged):
    original = (CASES / "merge_parallel.spice").read_text().splitlines()
    kept = [line for line in original if not line.startswith(("X", "+"))]
    kept += [line for line in original if line.startswith(("X3", "X4", "X7", "X8", "X9"))]
    for line in kept:
        assert line in merged.splitlines()
    assert merged.splitlines()[:2] == original[:2]
    assert merged.splitlines()[-1] == ".ends pair"


def test_merged_netlist_loads_in_ngspice(merged, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    stubs = []
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        stubs += [f".subckt {model} d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1",
                  "rds d s {1k*l/w}", "rgb g b 1meg", ".ends"]
    stubs += [".subckt sky130_fd_pr__cap_mim_m3_1 a b l=1 w=1", "c1 a b {2f*l*w}", ".ends",
              ".subckt sky130_fd_pr__res_high_po_0p69 a b sub l=1", "r1 a b {460*l}", ".ends"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "* merged netlist with stand-in models", *stubs, merged,
        "xpair out in bias vdd 0 pair", "vdd vdd 0 1.8", "vin in 0 0.9", "vbias bias 0 0.9",
        ".op", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()


FINGERS = """* four fingers as Magic extracts them
.subckt fingers d g s
X0 d g s s sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 s g d s sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.6 ps=10.6 w=5 l=0.15
X2 d g s s sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.825 ps=5.33 w=5 l=0.15
X3 s g d s sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
.ends fingers
"""


def test_joined_fingers_carry_the_fingers_current_in_the_kit(tmp_path):
    # At ff a device of 20 um with nf=4 takes the kit's bin for 7 um and up, and carries
    # several percent less current than its 5 um fingers.
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.exists(), f"no kit models at {library}"
    joined, before, after = merge_devices.merge(FINGERS)
    assert (before, after) == (4, 1)
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "* fingers against the joined device", f".lib {library} ff",
        FINGERS, joined.replace(".subckt fingers", ".subckt joined"),
        "xfingers d_fingers g 0 fingers", "xjoined d_joined g 0 joined",
        "vfingers d d_fingers 0", "vjoined d d_joined 0", "vd d 0 1.0", "vg g 0 0.4",
        ".option reltol=1e-6 abstol=1e-15",
        ".control", "dc vg 0.4 1.8 0.35", "print i(vfingers) i(vjoined)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in result.stdout.splitlines()
            if re.match(r"^\d+\s", line)]
    assert len(rows) == 5, result.stdout
    for _, gate, fingers, joined_current in rows:
        assert float(joined_current) == pytest.approx(float(fingers), rel=1e-4), gate
    assert abs(float(rows[-1][2])) > 1e-3


def test_counts():
    text = (CASES / "merge_parallel.spice").read_text()
    _, before, after = merge_devices.merge(text)
    assert (before, after) == (8, 5)


# Bad input

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr and "absent.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_file_fails(tmp_path):
    result = run(CASES / "merge_garbled.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "line 4" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("change, message", [
    (("ps=3.3 w=3 l=0.5", "ps=3.3 w=three l=0.5"), "not a number"),
    (("Cw0 out vss 1.5e-15", "Cw0 out vss"), "NAME NET NET VALUE"),
    (("Cw0 out vss 1.5e-15", "Cw0 out vss 1.5x-15"), "not a number"),
    (("Cw1 in tail 3.2e-16", "Cw1 in tail 3.2e-16\nfoo bar"), "cannot parse"),
    (("X4 out bias tail vss", "X4 out bias tail"), "4 nets"),
    (("ps=3.3 w=3 l=0.5", "ps=3.3 w=3 l=0.5 m=2"), "already multiplied"),
    (("ps=3.3 w=3 l=0.5", "ps=3.3 w=3 l=0.5 mult=2"), "already multiplied"),
    ((".ends pair", ""), "no .ends"),
    (("* pair, extracted by Magic", "+ ad=1"), "continuation"),
])
def test_unparsed_line_fails(tmp_path, change, message):
    text = (CASES / "merge_parallel.spice").read_text()
    assert change[0] in text
    source = tmp_path / "bad.spice"
    source.write_text(text.replace(change[0], change[1], 1))
    result = run(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert message in result.stderr


def test_empty_file_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("")
    result = run(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no .subckt" in result.stderr
