import numpy as np
import pytest

from abaxo.raw import MeasurementError
from abaxo.twotone import judge

BAND = np.linspace(0.4e9, 1.6e9, 1201)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def refused(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def db(values):
    return 20 * np.log10(np.abs(values))


# ac

def ac_case(frequency):
    """Gain from in and from port, and S11 seen at port and at in, of ac_network.sp."""
    omega = 2 * np.pi * frequency
    branch = 100 + 1 / (1j * omega * 10e-12)
    pad = 1 / (1 / branch + 1 / 1e6)
    load = 1 / (1j * omega * 5e-12) + pad
    gain = 4 / (1 + 1j * omega * 100 * 1e-12)
    return {
        "gain": db(gain),
        "gain_from_port": db(gain * pad / load),
        "s11": db((load - 50) / (load + 50)),
        "s11_at_in": db((pad - 50) / (pad + 50)),
    }


def test_ac(simulate, post):
    printed = figures(post("ac", simulate("ac_network.sp")))
    case = ac_case(BAND)

    # ac_network.sp: out is 4 v(in) behind a 100 ohm, 1 pF pole, s is 2 v(in), 5 pF DC block
    assert printed["gain_min_db"] == pytest.approx(case["gain"].min(), abs=0.01)
    assert printed["gain_min_db"] == pytest.approx(ac_case(1.6e9)["gain"], abs=0.01)
    assert printed["gain_1g_db"] == pytest.approx(ac_case(1e9)["gain"], abs=0.01)
    assert printed["gain_0p4g_db"] == pytest.approx(ac_case(0.4e9)["gain"], abs=0.01)
    assert printed["gain_1p6g_db"] == pytest.approx(ac_case(1.6e9)["gain"], abs=0.01)
    assert printed["gain_s_1g_db"] == pytest.approx(db(2), abs=0.001)
    assert printed["s11_max_db"] == pytest.approx(case["s11"].max(), abs=0.01)
    assert printed["s11_max_db"] == pytest.approx(ac_case(0.4e9)["s11"], abs=0.01)
    assert printed["s11_1g_db"] == pytest.approx(ac_case(1e9)["s11"], abs=0.01)


def test_ac_case_tells_the_nodes_apart():
    # the DC block must be no short, so that a figure taken from the wrong node misses by far more than 0.01 dB
    for frequency in (0.4e9, 1e9, 1.6e9):
        case = ac_case(frequency)
        assert abs(case["gain_from_port"] - case["gain"]) > 0.3
        assert abs(case["s11_at_in"] - case["s11"]) > 0.3


# noise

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


# stab

def series_or_shunt(frequency, series=None, shunt=None):
    count = len(frequency)
    matrix = np.zeros((count, 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 1
    if series is not None:
        matrix[:, 0, 1] = series
    if shunt is not None:
        matrix[:, 1, 0] = shunt
    return matrix


def stab_case(frequency):
    """mu of stab_network.sp from its ABCD matrix."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    inductive = 1j * omega * 2e-6 + 5
    capacitive = 1 / (1j * omega * 0.2e-12) + 5
    chain = (series_or_shunt(frequency, shunt=np.full(len(frequency), 1 / 200))
             @ series_or_shunt(frequency, series=inductive * capacitive / (inductive + capacitive))
             @ series_or_shunt(frequency, shunt=np.full(len(frequency), 1 / 300)))
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    denominator = a + b / 50 + c * 50 + d
    s11 = (a + b / 50 - c * 50 - d) / denominator
    s22 = (-a + b / 50 - c * 50 + d) / denominator
    s21 = 2 / denominator
    delta = s11 * s22 - s21 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s21 * s21))


def test_stab(simulate, post):
    printed = figures(post("stab", simulate("stab_network.sp")))

    # stab_network.sp: mu is least at the row's top edge, and lower still below 10 MHz and above 10 GHz
    inside = stab_case(np.geomspace(10e6, 10e9, 2001))
    above = stab_case(np.geomspace(10e9, 20e9, 501))
    assert np.argmin(inside) == len(inside) - 1
    assert stab_case(2e6)[0] < inside.min() - 0.05
    assert above.min() < inside.min() - 0.05

    assert printed["mu_min"] == pytest.approx(inside.min(), abs=1e-3)
    assert printed["mu_min_freq_ghz"] == pytest.approx(10.0, abs=1e-6)
    assert printed["mu_min_above_10g"] == pytest.approx(above.min(), abs=1e-3)
    assert printed["mu_min_above_10g_freq_ghz"] == pytest.approx(20.0, abs=1e-6)


def test_stab_sweep_short_of_20ghz_fails(simulate, post):
    folder = simulate("stab_network.sp", {"sp dec 40 2meg 20g": "sp dec 40 2meg 15g"})
    refused(post("stab", folder), "outside the sweep")


# iip3

POLE = 1e9
TONES = (850e6, 900e6)


def cubic_case(amplitude, a1=4.0, a3=-160.0):
    """Output phasors of iip3_cubic.sp: a matched divider, a pole, a1 u + a3 u^3 and a second pole."""

    def pole(frequency):
        return 1 / (1 + 1j * frequency / POLE)

    f1, f2 = TONES
    u1, u2 = pole(f1) * amplitude / 2, pole(f2) * amplitude / 2
    return {
        f1: pole(f1) * (a1 * u1 + a3 * (0.75 * abs(u1) ** 2 + 1.5 * abs(u2) ** 2) * u1),
        f2: pole(f2) * (a1 * u2 + a3 * (0.75 * abs(u2) ** 2 + 1.5 * abs(u1) ** 2) * u2),
        2 * f1 - f2: pole(2 * f1 - f2) * a3 * 0.75 * u1 ** 2 * np.conj(u2),
        2 * f2 - f1: pole(2 * f2 - f1) * a3 * 0.75 * u2 ** 2 * np.conj(u1),
        2 * f1 + f2: pole(2 * f1 + f2) * a3 * 0.75 * u1 ** 2 * u2,
        f1 + 2 * f2: pole(f1 + 2 * f2) * a3 * 0.75 * u1 * u2 ** 2,
    }


def iip3_of(amplitude, tone, im3):
    pin = 10 * np.log10(amplitude ** 2 / (8 * 50) / 1e-3)
    return pin + (db(tone) - db(im3)) / 2


def expected_iip3(amplitude, a3=-160.0):
    # the weaker output tone against the stronger IM3
    case = cubic_case(amplitude, a3=a3)
    f1, f2 = TONES
    return iip3_of(amplitude, min(abs(case[f1]), abs(case[f2])), max(abs(case[2 * f1 - f2]), abs(case[2 * f2 - f1])))


LOW, HIGH = 3.5566e-3, 11.247e-3


def judged(folder):
    """The iip3 bench's figures of the two records that a case wrote into folder."""
    return judge(folder / "iip3_lo.raw", folder / "iip3_hi.raw")


def test_iip3(simulate):
    printed = judged(simulate("iip3_cubic.sp"))

    assert printed["iip3_lo_dbm"] == pytest.approx(expected_iip3(LOW), abs=0.02)
    assert printed["iip3_hi_dbm"] == pytest.approx(expected_iip3(HIGH), abs=0.02)
    assert printed["iip3_dbm"] == min(printed["iip3_lo_dbm"], printed["iip3_hi_dbm"])
    slope = (db(cubic_case(HIGH)[800e6]) - db(cubic_case(LOW)[800e6])) / (20 * np.log10(HIGH / LOW))
    assert printed["im3_slope"] == pytest.approx(slope, abs=0.01)
    assert printed["im3_above_empty_bins_db"] > 40


@pytest.mark.parametrize("a3, lower", [(-160.0, "iip3_hi_dbm"), (160.0, "iip3_lo_dbm")])
def test_iip3_takes_the_lower_level(simulate, a3, lower):
    # at -25 and -15 dBm a compressing cubic reads 0.7 dB lower at the high level, an expanding one at the low
    low, high = 35.566e-3, 0.11247
    folder = simulate("iip3_cubic.sp", {".param amplitude=3.5566m": f".param amplitude={low}",
                                        "alterparam amplitude=11.247m": f"alterparam amplitude={high}",
                                        "4*v(u) - 160*v(u)": f"4*v(u) {'+' if a3 > 0 else '-'} {abs(a3):g}*v(u)"})
    printed = judged(folder)

    expected = {"iip3_lo_dbm": expected_iip3(low, a3), "iip3_hi_dbm": expected_iip3(high, a3)}
    assert abs(expected["iip3_lo_dbm"] - expected["iip3_hi_dbm"]) > 0.5
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=0.02), name
    assert printed["iip3_dbm"] == pytest.approx(expected[lower], abs=0.02)
    assert printed["iip3_dbm"] == min(printed["iip3_lo_dbm"], printed["iip3_hi_dbm"])


def test_iip3_case_tells_the_frequencies_apart():
    # IM3 or a tone read at the wrong frequency misses the case's IIP3 by far more than 0.02 dB
    case = cubic_case(LOW)
    f1, f2 = TONES
    right = expected_iip3(LOW)
    wrong = [
        iip3_of(LOW, abs(case[f2]), abs(case[2 * f2 - f1])),
        iip3_of(LOW, abs(case[f1]), abs(case[2 * f1 - f2])),
        iip3_of(LOW, abs(case[f2]), abs(case[2 * f1 + f2])),
        iip3_of(LOW, abs(case[f2]), abs(case[f1 + 2 * f2])),
    ]
    assert min(abs(value - right) for value in wrong) > 0.2


def test_linear_amplifier_fails(simulate):
    with pytest.raises(MeasurementError, match="empty bins"):
        judged(simulate("iip3_linear.sp"))


def test_iip3_record_before_the_couplings_settle_fails(simulate):
    folder = simulate("iip3_cubic.sp", {"tran 2p 240n 198n 2p": "tran 2p 60n 18n 2p"})
    with pytest.raises(MeasurementError, match="before the couplings settle"):
        judged(folder)


def test_iip3_levels_that_disagree_fail(simulate):
    # at -10 dBm per tone the cubic compresses its own tones, so IIP3 reads 3 dB below the -25 dBm level's
    assert expected_iip3(35.566e-3) - expected_iip3(0.2) > 2
    folder = simulate("iip3_cubic.sp", {".param amplitude=3.5566m": ".param amplitude=35.566m",
                                        "alterparam amplitude=11.247m": "alterparam amplitude=0.2"})
    with pytest.raises(MeasurementError, match="differ by"):
        judged(folder)


def test_iip3_missing_level_fails(simulate):
    folder = simulate("iip3_cubic.sp")
    (folder / "iip3_hi.raw").unlink()
    with pytest.raises(MeasurementError, match="no such raw file"):
        judged(folder)


# tone

def test_tone(simulate, post):
    printed = figures(post("tone", simulate("tone_gain.sp")))

    # tone_gain.sp: out is 0.3 V + 5 v(in), the supply draws 10 mA + 0.4 v(in),
    # and the tone starts 0.5 ns into a 20.5 ns record
    assert printed["gain_db"] == pytest.approx(db(5), abs=0.001)
    assert printed["idd_ma"] == pytest.approx(10.0, abs=0.001)
