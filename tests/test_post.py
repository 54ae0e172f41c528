# ============================================================================
# test_post.py   whole-bench figures from written records
# ============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lirlock import post

CASES = Path(__file__).parent / "cases"


def write_chain(directory, sign=1, code=64, tail=0.0):
    f_tone, step_hz, at, ramp = 2.4412e9, 1e6, 1.03e-6, 10e-9
    lines = {
        "code": code, "f2_code_hz": f_tone, "f2_code0_hz": 2.1e9, "f2_code127_hz": 2.8e9,
        "target_hz": 2.44e9, "f_tone_hz": f_tone, "step_hz": step_hz, "step_time_s": at,
        "ramp_s": ramp, "before_start_s": 0.83e-6, "before_stop_s": 1.03e-6,
        "after_start_s": 1.55e-6, "after_stop_s": 1.75e-6,
    }
    (directory / post.RECORD).write_text("".join(f"{k} = {v!r}\n" for k, v in lines.items()))
    time = np.arange(0.0, 1.75e-6 + 5e-12, 5e-12)
    half = 0.5 * post.measure.tone_cycles(time, f_tone, step_hz, at, ramp)
    lo = np.sin(2 * math.pi * half)
    vout = sign * 0.8e-3 * (1 - np.exp(-np.clip(time - at, 0, None) / 80e-9))
    vout = vout + tail * np.exp(-(time - 0.5e-6) / 130e-9)
    rows = np.column_stack([time, lo, vout])
    np.savetxt(directory / post.WAVE, rows, header="time lo vout", comments=" ")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_chain_figures(tmp_path, capsys):
    write_chain(tmp_path)
    assert post.main(["chain", "--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["drift_cycles"] < 1e-3
    assert abs(result["step_mv"] - 0.8) < 0.02
    assert abs(result["gain_mv_per_mhz"] - 0.8) < 0.02
    assert abs(result["centre_error_mhz"] - 1.2) < 1e-6


def test_chain_settled_before_the_step(tmp_path, capsys):
    write_chain(tmp_path)
    assert post.main(["chain", "--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["settling_pct"] < 1e-6


def test_chain_start_up_tail_before_the_step(tmp_path, capsys):
    # 0.2 mV at 0.5 us, 130 ns: 0.2 x 130 / 200 x (e^-2.538 - e^-4.077) mV = 8.064 uV
    # over 0.83 to 1.03 us, 1.018% of the 0.792 mV step that it leaves
    write_chain(tmp_path, tail=0.2e-3)
    assert post.main(["chain", "--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["settling_pct"] == pytest.approx(1.018, rel=2e-3)


def test_chain_wrong_sign_reads_negative(tmp_path, capsys):
    write_chain(tmp_path, sign=-1)
    assert post.main(["chain", "--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["step_mv"] < -0.7


def test_chain_end_code_fails(tmp_path, capsys):
    write_chain(tmp_path, code=127)
    assert post.main(["chain", "--dir", str(tmp_path)]) == 1
    assert "end code" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    write_chain(tmp_path)
    (tmp_path / post.RECORD).unlink()
    assert post.main(["chain", "--dir", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path, capsys):
    write_chain(tmp_path)
    shutil.copy(CASES / "garbled_record.txt", tmp_path / post.RECORD)
    assert post.main(["lock", "--dir", str(tmp_path)]) == 1
    assert "unparsed" in capsys.readouterr().err


def test_late_lock_fails_the_step(tmp_path, capsys):
    write_chain(tmp_path)
    text = (tmp_path / post.RECORD).read_text().replace("before_stop_s = 1.03e-06", "before_stop_s = 0.5e-06")
    text = text.replace("before_start_s = 8.3e-07", "before_start_s = 0.3e-06")
    (tmp_path / post.RECORD).write_text(text)
    assert post.main(["chain", "--dir", str(tmp_path)]) == 1
    assert "after lock" in capsys.readouterr().err
