# ----------------------------------------------------------------------------
# test_noise.py   latch share of the input noise estimate
# ----------------------------------------------------------------------------

import math

import pytest

from twbench import noise
from twbench.waves import MeasureError

FOUR_KT = 4 * 1.380649e-23 * 300.0


def test_latch_sigma_known_answer():
    # white drain noise 4kT gm a device, gamma = 1: variance 4kT Id / (gm C swing)
    gm, current, capacitance, swing = 1e-3, 1e-4, 20e-15, 0.5
    density = math.sqrt(2 * FOUR_KT * gm)
    sigma = noise.latch_sigma(density, current, gm, capacitance, swing)
    assert sigma == pytest.approx(math.sqrt(FOUR_KT * current / (gm * capacitance * swing)), rel=1e-9)
    assert sigma == pytest.approx(407.0e-6, rel=1e-3)


def test_latch_sigma_falls_with_capacitance_and_swing():
    base = noise.latch_sigma(6.5e-12, 128e-6, 856e-6, 23e-15, 0.48)
    assert noise.latch_sigma(6.5e-12, 128e-6, 856e-6, 92e-15, 0.48) == pytest.approx(base / 2)
    assert noise.latch_sigma(6.5e-12, 128e-6, 856e-6, 23e-15, 1.92) == pytest.approx(base / 2)
    assert noise.latch_sigma(13e-12, 128e-6, 856e-6, 23e-15, 0.48) == pytest.approx(base * 2)


@pytest.mark.parametrize("bad", [0.0, -1e-15, float("nan")])
def test_latch_sigma_refuses_a_bad_capacitance(bad):
    with pytest.raises(MeasureError):
        noise.latch_sigma(6.5e-12, 128e-6, 856e-6, bad, 0.48)


def run_log(totals=(225.0, 262.0, 308.0), missing=None, garbled=None):
    lines = ["Note: No compatibility mode selected!", "Circuit: * run at tt, 1.2 v, 27 c"]
    for case, total in zip(noise.CASES, totals):
        values = {"preamp_gain": 8.0, "vin_rms_uv": total, "vin_source_uv": 100.0, "latch_id_ua": 100.0,
                  "latch_gm_us": 1000.0, "latch_c_ff": 20.0, "latch_dv_v": 0.5,
                  "latch_noise_pa": math.sqrt(2 * FOUR_KT * 1e-3) * 1e12}
        for name, value in values.items():
            key = f"{name}_cm_{case}"
            if key == missing:
                continue
            lines.append(f"{key} = " if key == garbled else f"{key} = {value:g}")
        lines.append("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    return "\n".join(lines) + "\n"


def test_estimate_divides_the_latch_by_the_gain():
    found = noise.estimate(noise.printed_figures(run_log()))
    assert found["low"]["latch"] == pytest.approx(407.0e-6 / 8.0, rel=1e-3)
    assert found["low"]["total"] == pytest.approx(math.hypot(225.0e-6, 407.0e-6 / 8.0), rel=1e-3)


@pytest.mark.parametrize("totals", [(225.0, 262.0, 308.0), (308.0, 262.0, 225.0)])
def test_worst_common_mode_in_both_orders(totals):
    found = noise.estimate(noise.printed_figures(run_log(totals)))
    assert noise.worst(found) == pytest.approx(math.hypot(308.0e-6, 407.0e-6 / 8.0), rel=1e-3)


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        noise.estimate(noise.printed_figures(run_log(missing="latch_c_ff_cm_mid")))


def test_empty_figure_fails():
    # a failed noise analysis leaves the echo with nothing after the sign
    with pytest.raises(MeasureError):
        noise.printed_figures(run_log(garbled="latch_noise_pa_cm_low"))


def test_figure_printed_twice_fails():
    with pytest.raises(MeasureError):
        noise.printed_figures(run_log() + "vin_rms_uv_cm_low = 1\n")


def test_main_prints_nothing_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1
    assert "vin_" not in capsys.readouterr().out


def test_main_prints_every_common_mode(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(run_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 0
    out = capsys.readouterr().out
    for case in noise.CASES:
        assert f"vin_total_uv_cm_{case} = " in out
    assert "vin_total_uv = 312.17" in out
