import os
import shutil
import subprocess
import sys

import pytest

from sukprim import pdk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def build(environment, tmp_path):
    env = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "src"))
    env.update(environment)
    env = {key: value for key, value in env.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "sukprim", "build", "guard_ring_p", "--out", str(tmp_path)],
                          env=env, capture_output=True, text=True, timeout=120)


def test_builds_started_together(tmp_path):
    # The kit's PCell import once shared a temp file between processes, and about one in three of eight
    # builds started together failed on it.
    env = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "src"))
    runs = [subprocess.Popen([sys.executable, "-m", "sukprim", "build", "guard_ring_p", "--out", str(tmp_path / str(k))],
                             env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for k in range(8)]
    results = [(run.wait(timeout=300), run.stderr.read()) for run in runs]
    assert [code for code, _ in results] == [0] * 8, [error[-300:] for code, error in results if code]


def test_unset_kit_root(tmp_path):
    result = build({"PDK_ROOT": None}, tmp_path)
    assert result.returncode == 2 and "PDK_ROOT is not set" in result.stderr


def test_wrong_kit(tmp_path):
    (tmp_path / "nokit").mkdir()
    result = build({"PDK_ROOT": str(tmp_path)}, tmp_path)
    assert result.returncode == 2 and "ihp-sg13g2" in result.stderr


def test_missing_pcell_library(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout").mkdir(parents=True)
    result = build({"PDK_ROOT": str(tmp_path)}, tmp_path)
    assert result.returncode == 2 and "PCell library folder" in result.stderr


def test_rules_come_from_the_kit():
    assert pdk.rules()["M1_b"] == pytest.approx(0.18)
    assert pdk.si_um(pdk.device_limits()["nmos_minL"]) == pytest.approx(0.13)
    assert pdk.layers()["Metal1.pin"] == (8, 2)


def test_si_reads_the_kit_and_refuses_garbage():
    assert pdk.si("1.5m") == pytest.approx(1.5e-3)
    assert pdk.si("40p") == pytest.approx(40e-12)
    assert pdk.si_um("10m") == pytest.approx(1e4)
    assert pdk.si_um("0.15u") == pytest.approx(0.15)
    with pytest.raises(ValueError):
        pdk.si("fast")
    with pytest.raises(ValueError):
        pdk.si("")


def test_builds_under_klayout(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    script = tmp_path / "build.py"
    script.write_text(
        "import sys\n"
        f"sys.path.insert(0, {os.path.join(ROOT, 'src')!r})\n"
        "from sukprim import testcells\n"
        "layout, cell = testcells.build('mirror_cc_n4')\n"
        f"layout.write({str(tmp_path / 'out.gds')!r})\n")
    result = subprocess.run([klayout, "-zz", "-r", str(script)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.gds").stat().st_size > 10000
