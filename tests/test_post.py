import numpy as np
import pytest

BAND = np.linspace(0.4e9, 1.6e9, 1201)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def db(values):
    return 20 * np.log10(np.abs(values))


def test_ac(simulate, post):
    printed = figures(post("ac", simulate("ac_network.sp")))

    # ac_network.sp: out is 4 v(in) behind a 100 ohm, 1 pF pole, s is 2 v(in)
    def gain(frequency):
        return db(4 / (1 + 2j * np.pi * frequency * 100 * 1e-12))

    def s11(frequency):
        omega = 2 * np.pi * frequency
        branch = 100 + 1 / (1j * omega * 10e-12)
        load = 1 / (1j * omega * 1e-6) + 1 / (1 / branch + 1 / 1e6)
        return db((load - 50) / (load + 50))

    assert printed["gain_min_db"] == pytest.approx(gain(BAND).min(), abs=0.01)
    assert printed["gain_min_db"] == pytest.approx(gain(1.6e9), abs=0.01)
    assert printed["gain_1g_db"] == pytest.approx(gain(1e9), abs=0.01)
    assert printed["gain_0p4g_db"] == pytest.approx(gain(0.4e9), abs=0.01)
    assert printed["gain_1p6g_db"] == pytest.approx(gain(1.6e9), abs=0.01)
    assert printed["gain_s_1g_db"] == pytest.approx(db(2), abs=0.001)
    assert printed["s11_max_db"] == pytest.approx(s11(BAND).max(), abs=0.01)
    assert printed["s11_max_db"] == pytest.approx(s11(0.4e9), abs=0.01)
    assert printed["s11_1g_db"] == pytest.approx(s11(1e9), abs=0.01)


def test_noise(simulate, post):
    printed = figures(post("noise", simulate("noise_network.sp")))

    # noise_network.sp: 2 pF in series, then a noisy 1 kohm shunt at 290 K
    def nf(frequency):
        series = 50 + 1 / (2j * np.pi * frequency * 2e-12)
        return 10 * np.log10(1 + np.abs(series) ** 2 / (50 * 1e3))

    assert printed["nf_max_db"] == pytest.approx(nf(BAND).max(), abs=0.01)
    assert printed["nf_max_db"] == pytest.approx(nf(0.4e9), abs=0.01)
    assert printed["nf_1g_db"] == pytest.approx(nf(1e9), abs=0.01)
    assert printed["nf_0p4g_db"] == pytest.approx(nf(0.4e9), abs=0.01)
    assert printed["nf_1p6g_db"] == pytest.approx(nf(1.6e9), abs=0.01)


def test_stab(simulate, post):
    printed = figures(post("stab", simulate("stab_network.sp")))

    # stab_network.sp: 200 ohm shunt, series 2 nH, 1.407 pF and 5 ohm, 300 ohm shunt
    frequency = np.linspace(10e6, 10e9, 100)
    omega = 2 * np.pi * frequency
    series = 1j * omega * 2e-9 + 1 / (1j * omega * 1.407e-12) + 5
    a = 1 + series / 300
    b = series
    c = 1 / 200 + 1 / 300 + series / (200 * 300)
    d = 1 + series / 200
    denominator = a + b / 50 + c * 50 + d
    s11 = (a + b / 50 - c * 50 - d) / denominator
    s22 = (-a + b / 50 - c * 50 + d) / denominator
    s21 = 2 / denominator
    delta = s11 * s22 - s21 * s21
    factor = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s21 * s21))

    assert printed["mu_min"] == pytest.approx(factor.min(), abs=1e-4)
    assert printed["mu_min_freq_ghz"] == pytest.approx(frequency[np.argmin(factor)] / 1e9, abs=1e-4)
    assert 2.5 < printed["mu_min_freq_ghz"] < 3.5


def test_iip3(simulate, post):
    printed = figures(post("iip3", simulate("iip3_cubic.sp")))

    # iip3_cubic.sp: 4 v(in) - 160 v(in)^3 behind a matched 50 ohm divider
    amplitude_in = np.sqrt(4 * 4 / (3 * 160))
    expected = 10 * np.log10((2 * amplitude_in) ** 2 / (8 * 50) / 1e-3)

    assert printed["iip3_lo_dbm"] == pytest.approx(expected, abs=0.02)
    assert printed["iip3_hi_dbm"] == pytest.approx(expected, abs=0.06)
    assert printed["iip3_dbm"] == min(printed["iip3_lo_dbm"], printed["iip3_hi_dbm"])
    assert printed["im3_slope"] == pytest.approx(3.0, abs=0.02)


def test_tone(simulate, post):
    printed = figures(post("tone", simulate("tone_gain.sp")))

    # tone_gain.sp: out is 0.3 V + 5 v(in), the supply draws 10 mA + 0.4 v(in),
    # and the tone starts 0.5 ns into a 20.5 ns record
    assert printed["gain_db"] == pytest.approx(db(5), abs=0.001)
    assert printed["idd_ma"] == pytest.approx(10.0, abs=0.001)
