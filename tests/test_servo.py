import numpy as np
import pytest

from abaxo.raw import MeasurementError
from abaxo.servo import inject, margins, servo_error

SCHEMATIC = """.subckt lna_cancel g2 g3 g4 s vb2 vb3 vb4 ibs ibc vdd vss
xrs vr3 vss vss sky130_fd_pr__res_high_po w=0.69 l=22
xrsn s sn vss sky130_fd_pr__res_high_po w=0.35 l=30 $ sense
xsa na sn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
.ends
"""

EXTRACTED = """.subckt abaxo_core in out vdd vss
X105 vss xcancel_vr3 vss sky130_fd_pr__res_high_po_0p69 l=22
X474 xcancel_sn s vss sky130_fd_pr__res_high_po_0p35 l=30
.ends
"""


def two_poles(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_two_pole_loop():
    frequency = np.logspace(3, 9, 121)
    loop = two_poles(frequency, 300, 1e4, 2e6)

    # the probes carry T = -v(s)/v(drive), with a drive that is not 1 V
    drive = 0.5 * np.exp(0.3j) * np.ones_like(frequency)
    figures = margins(frequency, -loop * drive, drive)

    fine = np.logspace(5, 8, 300001)
    exact = fine[np.argmin(np.abs(np.abs(two_poles(fine, 300, 1e4, 2e6)) - 1))]
    margin = 180 + np.degrees(np.angle(two_poles(exact, 300, 1e4, 2e6)))
    assert figures["loop_gain_db"] == pytest.approx(20 * np.log10(abs(loop[0])), abs=1e-9)
    assert figures["unity_mhz"] == pytest.approx(exact / 1e6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.0)
    assert 40 < figures["phase_margin_deg"] < 50


def test_swapped_probes_fail():
    frequency = np.logspace(3, 9, 121)
    loop = two_poles(frequency, 300, 1e4, 2e6)
    with pytest.raises(MeasurementError, match="no loop"):
        margins(frequency, np.ones_like(frequency), -loop)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 9, 121)
    loop = two_poles(frequency, 300, 1e4, 2e6)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        margins(frequency, loop, np.ones_like(frequency))


def test_no_crossing_fails():
    frequency = np.logspace(3, 6, 61)
    loop = two_poles(frequency, 300, 1e4, 2e6)
    with pytest.raises(MeasurementError, match="stays above"):
        margins(frequency, -loop, np.ones_like(frequency))


def test_gain_rising_again_fails():
    frequency = np.logspace(3, 9, 121)
    loop = two_poles(frequency, 300, 1e4, 2e6) + 2 * (frequency > 5e8)
    with pytest.raises(MeasurementError, match="again"):
        margins(frequency, -loop, np.ones_like(frequency))


def test_injection_in_the_schematic():
    text = inject(SCHEMATIC)
    assert "xrsn loop_drive sn vss sky130_fd_pr__res_high_po w=0.35 l=30" in text
    assert "vloop loop_drive s dc 0 ac 1" in text
    assert "eloop_error loop_error 0 s vr3 1" in text
    assert text.index("vloop") < text.index(".ends")


def test_injection_in_the_extracted_core():
    text = inject(EXTRACTED)
    assert "X474 xcancel_sn loop_drive vss" in text
    assert "eloop_error loop_error 0 s xcancel_vr3 1" in text


def test_injection_needs_one_sense_resistor():
    with pytest.raises(MeasurementError, match="0 sense resistors"):
        inject(SCHEMATIC.replace("xrsn s sn", "xrsn s sx"))
    doubled = SCHEMATIC.replace("xsa", "xrsn2 s sn vss sky130_fd_pr__res_high_po w=0.35 l=30\nxsa")
    with pytest.raises(MeasurementError, match="2 sense resistors"):
        inject(doubled)
    with pytest.raises(MeasurementError, match="no net vr3"):
        inject(SCHEMATIC.replace("xrs vr3", "xrs vq3"))


def test_servo_error_from_the_log():
    assert servo_error("Circuit: x\nservo_error_v = -5.0453e-03\n") == pytest.approx(-5.0453e-3)
    with pytest.raises(MeasurementError, match="0 servo error"):
        servo_error("Circuit: x\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        servo_error("servo_error_v = nan(ind)x\n")
