import numpy as np
import pytest

import demo
import measure

# figures of the loop bench at tt in the clean-clone sign-off run of 3d26f4d, with the rest made up
FIGURES = dict(power_mw=6.86, power_analog_mw=0.171, power_ring_mw=6.45, power_divider_mw=0.0012,
               power_combiner_mw=0.056, power_outbuf_mw=0.19, settle_locked=1, settle_worst_error_ps=32.3,
               settle_first_error_ps=-1000.0, band=6, icp_code=12, loop_gain_ratio=0.97, vlock_v=0.3193,
               kvco_mhz_per_v=270.5, kvco_per_v=0.541, locked=1, ten_count_ok=1, ten_sign_ok=1,
               ten_dvctrl_mean_mv=-17.4, ten_dvctrl_end_mv=-4.9, ten_fb_shift_ps=1003.0,
               model_error_ten_pct=13.98, model_error_pct=14.5, model_error_settle_pct=14.5,
               cpu_s=2139.0, wall_s=1500.0)


def write(tmp_path, figures=FIGURES, extra=""):
    path = tmp_path / "loop_tt.txt"
    path.write_text("".join(f"{k} = {v:.6g}\n" for k, v in figures.items()) + extra)
    return path


def test_reads_the_bench_output(tmp_path):
    figures = demo.read_figures(write(tmp_path))
    assert figures["band"] == 6 and figures["power_mw"] == pytest.approx(6.86)


@pytest.mark.parametrize("extra", ["loop bench failed: no lock\n", "power_mw = 7\n", "locked = nan\n",
                                   "band = six\n", "= 3\n"])
def test_garbled_output_raises(tmp_path, extra):
    with pytest.raises(measure.MeasureError):
        demo.read_figures(write(tmp_path, extra=extra))


def test_missing_figure_or_file_raises(tmp_path):
    figures = dict(FIGURES)
    del figures["power_mw"]
    with pytest.raises(measure.MeasureError, match="power_mw"):
        demo.read_figures(write(tmp_path, figures))
    with pytest.raises(measure.MeasureError):
        demo.read_figures(tmp_path / "absent.txt")


def test_flag_other_than_zero_or_one_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        demo.read_figures(write(tmp_path, dict(FIGURES, locked=2)))


def test_summary_of_a_locked_run():
    lines = demo.summary(dict(FIGURES), "tt", "build/demo/lock_tt.png")
    text = "\n".join(lines)
    assert lines[0].startswith("Locked at tt: yes")
    assert "Band 6," in text and "0.319 V" in text and "code 12" in text
    assert "32.3 ps" in text and "14.5 %" in text
    assert "6.86 mW" in text and "ring 6.45" in text
    assert "+1003 ps" in text and "-17.4 mV" in text
    assert "build/demo/lock_tt.png" in text and "36 CPU-minutes" in text
    for line in lines:
        assert "run" in line


@pytest.mark.parametrize("flag, words", [("settle_locked", "did not settle"), ("ten_count_ok", "miscounted"),
                                         ("ten_sign_ok", "wrong way")])
def test_summary_names_what_failed(flag, words):
    lines = demo.summary(dict(FIGURES, locked=0, **{flag: 0}), "tt", "x.png")
    assert lines[0].startswith("Locked at tt: no") and words in lines[0]


def settle_file(path, lags, period=10e-9, vdd=0.7, step=10e-12):
    """REF pulses every period and FB pulses late by each lag in turn, with 20 ps ramps."""
    t = np.arange(0, (len(lags) + 0.5) * period, step)

    def pulses(starts):
        v = np.zeros_like(t)
        for start in starts:
            v = np.maximum(v, np.clip((t - start) / 20e-12, 0, 1) * np.clip((start + period / 2 - t) / 20e-12, 0, 1))
        return vdd * v
    ref_starts = period * (np.arange(len(lags)) + 0.25)
    ref, fb = pulses(ref_starts), pulses(ref_starts + np.asarray(lags))
    vctrl = 0.32 + 0.0 * t
    perr = 0.0 * t
    columns = []
    for v in (ref, fb, vctrl, perr):
        columns += [t, v]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_lock_plot_reads_the_phase_error_with_its_sign(tmp_path):
    lags = [-1e-9, -400e-12, 100e-12, 30e-12, 20e-12]
    png = tmp_path / "demo" / "lock_tt.png"
    errors = demo.lock_plot(settle_file(tmp_path / "settle.txt", lags), png, 0.7, "test")
    # FB less REF at every REF edge but the last
    assert errors == pytest.approx(lags[:-1], abs=0.5e-12)
    assert png.stat().st_size > 1000


def test_lock_plot_missing_or_garbled_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        demo.lock_plot(tmp_path / "absent.txt", tmp_path / "x.png", 0.7, "test")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0 0 0\n1e-9 0.7 1e-9 0\n")
    with pytest.raises(measure.MeasureError):
        demo.lock_plot(bad, tmp_path / "x.png", 0.7, "test")


def test_main_prints_only_the_summary(tmp_path, capsys):
    run = tmp_path / "run"
    (run / "settle").mkdir(parents=True)
    settle_file(run / "settle" / "settle.txt", [-1e-9, -200e-12, 20e-12, 10e-12])
    png = tmp_path / "lock.png"
    assert demo.main([str(write(tmp_path)), str(run), str(png)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 5 and out[0].startswith("Locked at tt: yes")
    assert png.exists()


def test_main_without_the_raw_file_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        demo.main([str(write(tmp_path)), str(tmp_path / "run"), str(tmp_path / "lock.png")])
