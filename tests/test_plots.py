import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots" / "make_plots.py"
SKEWS_PS = np.arange(-200.0, 1900.5, 0.5)
LSB_PS = {"typical": 38.0, "slow": 47.0, "fast": 36.0}

def model_runs(base, corners=LSB_PS):
    for corner, lsb in corners.items():
        transitions = 60 + lsb * np.arange(31) + 4 * np.sin(np.arange(31) / 5)
        codes = np.sum(SKEWS_PS[:, None] >= transitions[None, :], axis=1)
        folder = base / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "staircase.txt").write_text("".join(f"{s:.1f} {c}\n" for s, c in zip(SKEWS_PS, codes)))
    return base


def plot(runs, out, only):
    return subprocess.run([sys.executable, str(SCRIPT), str(runs), "--only", only, "--out", str(out)],
                          capture_output=True, text=True)


def test_model_plot_from_staircases(tmp_path):
    runs = model_runs(tmp_path / "runs")
    result = plot(runs, tmp_path, "model")
    assert result.returncode == 0, result.stderr
    image = tmp_path / "inl_model.png"
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < image.stat().st_size < 150_000


def test_missing_corner_fails_and_writes_nothing(tmp_path):
    runs = model_runs(tmp_path / "runs", {"typical": 38.0, "slow": 47.0})
    result = plot(runs, tmp_path, "model")
    assert result.returncode != 0
    assert "no folder" in result.stderr and "fast" in result.stderr
    assert not (tmp_path / "inl_model.png").exists()


def test_missing_run_folders_fail(tmp_path):
    runs = model_runs(tmp_path / "runs")
    for only in ("transfer", "dnl", "model,dnl"):
        result = plot(runs, tmp_path, only)
        assert result.returncode != 0 and "no folder" in result.stderr
    assert list(tmp_path.glob("*.png")) == []
    assert plot(runs, tmp_path, "model,spectrum").returncode != 0
