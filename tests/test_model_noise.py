import numpy as np
import pytest

import noise
import pll


def test_flat_spectrum_integrates_to_its_area():
    f = np.logspace(4, 8, 101)
    s = np.full_like(f, 4e-30)
    assert noise.rms_jitter(f, s, 1e5, 25e6) == pytest.approx(np.sqrt(4e-30 * (25e6 - 1e5)), rel=1e-4)


def test_falling_spectrum_integrates_exactly():
    # S = A / f^2 integrates to A (1/f1 - 1/f2)
    f = np.logspace(4, 8, 201)
    a = 1e-18
    assert noise.rms_jitter(f, a / f ** 2, 1e5, 25e6) == pytest.approx(np.sqrt(a * (1e-5 - 1 / 25e6)), rel=1e-3)


def test_integration_band_outside_the_spectrum_fails():
    f = np.logspace(5, 7, 11)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(f, np.ones_like(f), 1e4, 25e6)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(f, np.full_like(f, np.nan), 1e5, 1e6)


def test_reference_floor_in_band():
    loop = pll.Loop(40e-6, 150e6, 4)
    s = noise.reference_psd(np.array([1e3]), loop)
    assert s[0] == pytest.approx(2e-15 / (2 * np.pi * 100e6) ** 2, rel=1e-3)
    # and it is filtered out far above the bandwidth
    assert noise.reference_psd(np.array([40e6]), loop)[0] < 0.1 * s[0]


def test_dbc_of_a_time_spectrum():
    s_t = 2 * 1e-10 / (2 * np.pi * 4.5e9) ** 2   # -100 dBc/Hz at 4.5 GHz
    assert noise.dbc_per_hz(s_t, 4.5e9) == pytest.approx(-100, abs=1e-9)


def test_current_noise_gain_in_band():
    # far inside the band the pump noise appears as i / (Icp fref) of time error
    loop = pll.Loop(40e-6, 150e6, 4)
    s = noise.current_noise_psd(np.array([1e3]), np.array([1e-24]), loop)
    assert s[0] == pytest.approx(1e-24 / (40e-6 * 100e6) ** 2, rel=1e-3)


def test_ring_noise_is_high_passed():
    loop = pll.Loop(40e-6, 150e6, 4)
    f = np.array([1e4, 1e8])
    shaped = noise.closed_ring(f, np.ones(2), loop)
    assert shaped[0] < 1e-4 and shaped[1] == pytest.approx(1, rel=0.05)


def test_split_flicker_recovers_white_and_flicker():
    f = np.logspace(3, 9, 61)
    amplitude = np.sqrt(2e-24 + 3e-18 / f)
    white, flicker = noise.split_flicker(f, amplitude)
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)


def test_split_flicker_garbled():
    with pytest.raises(noise.NoiseError):
        noise.split_flicker([1e3, 1e4], [1e-12, 1e-12])
    with pytest.raises(noise.NoiseError):
        noise.split_flicker([1e3, 1e4, 1e5], [1e-12, np.nan, 1e-12])


def test_ring_free_spectrum_from_a_flat_sensitivity():
    # h constant: white rate h^2 W; flicker on one sign only: (h sqrt(K))^2
    f = np.array([1e6])
    phases = np.linspace(0, 1, 8, endpoint=False)
    got = noise.ring_free_psd(f, phases, np.full(8, 2e2), phases, np.full(8, 1e-24),
                              np.full(8, 1e-18), stages=9)
    want = 9 * (4e4 * 1e-24 + 4e4 * 1e-18 / 1e6) / (2 * np.pi * 1e6) ** 2
    assert got[0] == pytest.approx(want, rel=1e-6)


def test_flicker_of_opposite_halves_adds_as_power():
    # h = +a on one half, -a on the other: the halves come from different devices and add as
    # powers, 2 (a/2 sqrt(K))^2, not cancel
    grid = np.linspace(0, 1, 400, endpoint=False)
    h = np.where(grid < 0.5, 1.0, -1.0)
    got = noise.ring_free_psd(np.array([1.0]), grid, h, grid, np.zeros(400), np.ones(400), 1)
    assert got[0] == pytest.approx(2 * 0.25 / (2 * np.pi) ** 2, rel=0.02)


def test_kick_shifts_recovers_known_shifts():
    period = 2e-9
    kicks = 10.1e-9 + np.arange(6) * 2.25 * period
    shifts = np.array([1e-12, -3e-12, 0.5e-12, 2e-12, -1e-12, 4e-12])
    series = []
    for offset in (0.0, 1e-9, 0.3e-9):
        edges = 1e-9 + offset + np.arange(20) * period * (1 + 1e-4 * np.arange(20) / 20)
        edges = edges + np.array([shifts[kicks < t].sum() for t in edges])
        series.append(edges)
    got, residual = noise.kick_shifts(series, kicks, period)
    assert got == pytest.approx(shifts, abs=1e-15)
    assert residual < 1e-15


def test_kick_without_a_clean_edge_fails():
    period = 2e-9
    edges = 1e-9 + np.arange(20) * period
    kicks = np.array([10.1e-9, 10.5e-9])
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts([edges], kicks, period)


def test_kick_phases():
    rise = np.arange(10) * 2e-9
    assert noise.kick_phases(rise, [4.5e-9, 7.9e-9], 2e-9) == pytest.approx([0.25, 0.95])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(rise + 5e-9, [1e-9], 2e-9)


def test_static_offset_sign_and_size():
    # UP 10 % strong over a 100 ps overlap: FB must lead by 10 ps
    assert noise.static_offset(0.10, 100e-12) == pytest.approx(-10e-12)
    assert noise.static_offset(-0.10, 100e-12) == pytest.approx(10e-12)


def test_reference_spur_against_small_pulses():
    # for short pulses the first harmonic is a doublet of charge q = Icp t_off and separation
    # (t_off + t_rst) / 2, so I1 = 2 q w d / T
    loop = pll.Loop(40e-6, 150e6, 5)
    mismatch, overlap = 0.1, 100e-12
    q = loop.icp_a * mismatch * overlap
    w = 2 * np.pi * loop.fref_hz
    i1 = 2 / loop.tref * q * w * (mismatch * overlap + overlap) / 2
    v = i1 * abs(pll.impedance(loop, 1j * w))
    want = 20 * np.log10(9 * loop.kvco_hz_per_v * v / loop.fref_hz / 2)
    assert noise.reference_spur_dbc(mismatch, overlap, loop) == pytest.approx(want, abs=0.2)
    # and it grows with the mismatch, either sign
    assert noise.reference_spur_dbc(0.2, overlap, loop) > noise.reference_spur_dbc(0.1, overlap, loop)
    assert noise.reference_spur_dbc(-0.1, overlap, loop) == pytest.approx(
        noise.reference_spur_dbc(0.1, overlap, loop), abs=0.01)


def test_gated_white_noise_is_scaled_by_the_duty():
    # white noise out to 1 THz, gated by a 76 ps window at 100 MHz: d W at every offset
    on_time, fref, white = 76e-12, 100e6, 1e-22
    duty = on_time * fref
    spectrum = np.logspace(3, 12, 91)
    f = np.array([1e5, 1e6, 2.5e7])
    got = noise.gated_current_psd(f, spectrum, np.full(91, np.sqrt(white)), on_time, fref)
    assert got == pytest.approx(duty * white, rel=0.01)


def test_gated_flicker_noise_is_scaled_by_the_duty_squared():
    on_time, fref, flicker = 76e-12, 100e6, 1e-16
    duty = on_time * fref
    spectrum = np.logspace(3, 11, 81)
    f = np.array([1e5, 1e6])
    got = noise.gated_current_psd(f, spectrum, np.sqrt(flicker / spectrum), on_time, fref)
    assert got == pytest.approx(duty ** 2 * flicker / f, rel=0.02)
    # twice the on-time passes four times the flicker
    long = noise.gated_current_psd(f, spectrum, np.sqrt(flicker / spectrum), 2 * on_time, fref)
    assert long == pytest.approx(4 * got, rel=0.02)


def test_gated_noise_of_a_band_below_fref():
    # noise only below 10 MHz is slow against the window: d^2 S at offsets inside that band
    on_time, fref = 76e-12, 100e6
    spectrum = np.logspace(3, 11, 81)
    amplitude = np.where(spectrum < 1e7, 1e-11, 1e-30)
    got = noise.gated_current_psd(np.array([1e6]), spectrum, amplitude, on_time, fref)
    assert got[0] == pytest.approx((on_time * fref) ** 2 * 1e-22, rel=0.01)


def test_gated_noise_needs_an_on_time_inside_the_period():
    spectrum = np.logspace(3, 11, 81)
    for on_time in (0.0, -76e-12, 10e-9, np.nan):
        with pytest.raises(noise.NoiseError):
            noise.gated_current_psd([1e6], spectrum, np.full(81, 1e-11), on_time, 100e6)
    with pytest.raises(noise.NoiseError):
        noise.gated_current_psd([1e6], spectrum[:2], [1e-11, 1e-11], 76e-12, 100e6)
    # a spectrum that stops at 1 GHz leaves most of the fold out
    short = np.logspace(3, 9, 61)
    with pytest.raises(noise.NoiseError):
        noise.gated_current_psd([1e6], short, np.full(61, 1e-11), 76e-12, 100e6)
    with pytest.raises(noise.NoiseError):
        noise.gated_current_psd([1e6], spectrum[::-1], np.full(81, 1e-11), 76e-12, 100e6)


def test_supply_noise_through_the_pushing():
    # far above the loop's bandwidth the ring runs free: (K v)^2 / (2 pi f)^2 of time error
    loop = pll.Loop(40e-6, 150e6, 4)
    f = np.array([5e8])
    got = noise.supply_psd(f, 0.5, 1e-9, loop)
    assert got[0] == pytest.approx((0.5 * 1e-9) ** 2 / (2 * np.pi * 5e8) ** 2, rel=0.01)
    # twice the pushing gives four times the power, and its sign does not matter
    assert noise.supply_psd(f, 1.0, 1e-9, loop)[0] == pytest.approx(4 * got[0], rel=1e-9)
    assert noise.supply_psd(f, -0.5, 1e-9, loop)[0] == pytest.approx(got[0], rel=1e-9)
    # and the loop removes it well inside the band
    assert noise.supply_psd(np.array([1e4]), 0.5, 1e-9, loop)[0] < 1e-3 * (
        (0.5e-9) ** 2 / (2 * np.pi * 1e4) ** 2)


def test_kick_shifts_from_series_of_unequal_length():
    # the series end on different edges, so their cycle counts differ by one
    period = 1.99e-9
    kicks = 10.1e-9 + np.arange(4) * 2.0625 * 2e-9
    shifts = np.array([0.5e-12, -7e-12, 6e-12, 1e-12])
    series = []
    for offset, cycles in ((0.0, 40), (1e-9, 39), (0.3e-9, 39), (1.3e-9, 40)):
        edges = 1e-9 + offset + np.arange(cycles) * period
        series.append(edges + np.array([shifts[kicks < t].sum() for t in edges]))
    got, residual = noise.kick_shifts(series, kicks, 2e-9)
    assert got == pytest.approx(shifts, abs=1e-15)
    assert residual < 1e-15
