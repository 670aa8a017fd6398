import math
import re
import shutil
import subprocess

import pytest

from abaxo import operating_point, sizing
from abaxo.sizing import DesignPoint, Transistor
from conftest import CASES

BOLTZMANN = 1.380649e-23
T0 = 290.0

# the first reference document's point: a 50 ohm input with 350 and 20 ohm, ro of 10 kohm,
# gamma of 1; it fixes no gM3, so the follower is taken at 20 mS (50 ohm at s)
REFERENCE = {"rs": 50.0, "rf1": 350.0, "rf2": 20.0, "gmi": 20.6e-3, "go": 1e-4, "gm3": 20e-3, "gs_rest": 0.0,
             "gamma_i": 1.0, "gamma_2": 1.0, "gamma_3": 1.0}

# noise loops of the deck, named as the sizing script's terms
LOOPS = {"onoise_rmi_noise": "Mn, Mp", "onoise_rf1": "Rf1", "onoise_rf2": "Rf2", "onoise_rm2_noise": "M2",
         "onoise_rm3_noise": "M3"}
MATCHING = ("Mn, Mp", "Rf1", "Rf2")

# a factor of 2 in a gain or a sign in a response moves these by far more than the tolerances
GAIN_TOLERANCE = 2e-3
TERM_TOLERANCE = 1e-3


class Model:
    """The ideal deck at one set of parameters, run in ngspice at any Avc = gM2/gM3."""

    def __init__(self, folder, parameters):
        self.folder = folder
        self.parameters = parameters
        self.runs = {}
        folder.mkdir(parents=True, exist_ok=True)

    def terms(self, avc):
        if avc not in self.runs:
            self.runs[avc] = self.run(avc)
        return self.runs[avc]

    def run(self, avc):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail("ngspice is not on PATH")
        text = (CASES / "canceling_ideal.sp").read_text()
        line = ".param " + " ".join(f"{name}={value!r}" for name, value in self.parameters.items())
        text, count = re.subn(r"^\.param rs=.*$", line, text, flags=re.MULTILINE)
        assert count == 1
        text, count = re.subn(r"^\.param avc=.*$", f".param avc={avc!r}", text, flags=re.MULTILINE)
        assert count == 1
        deck = self.folder / "canceling_ideal.sp"
        deck.write_text(text)
        result = subprocess.run([ngspice, "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        values = operating_point.sections(result.stdout)["noise"]

        # F - 1 of each loop: its output noise over the noiseless source's share at 290 K
        gain = values["onoise_spectrum"] / values["inoise_spectrum"]
        source = 4 * BOLTZMANN * T0 * self.parameters["rs"] * gain ** 2
        terms = {label: values[name] ** 2 / source for name, label in LOOPS.items()}
        assert sum(terms.values()) * source == pytest.approx(values["onoise_spectrum"] ** 2, rel=1e-6)
        assert sum(terms.values()) == pytest.approx(
            values["inoise_spectrum"] ** 2 / (4 * BOLTZMANN * T0 * self.parameters["rs"]), rel=1e-6)
        return terms

    def least(self, names, low=2.0, high=20.0):
        """Avc at which the named terms add up to the least, by golden-section search on runs."""
        def total(avc):
            return sum(self.terms(avc)[name] for name in names)

        ratio = (math.sqrt(5) - 1) / 2
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        while high - low > 1e-5:
            if total(a) < total(b):
                high, b = b, a
                a = high - ratio * (high - low)
            else:
                low, a = a, b
                b = low + ratio * (high - low)
        return (low + high) / 2


def ideal_point(parameters, avc):
    """The same model as a design point of the sizing script: no capacitance, unity couplings,
    an ideal cascode, and M4, the buffer and the gate bias silent."""
    gm3 = parameters["gm3"]
    return DesignPoint(
        mn=Transistor(gm=parameters["gmi"], gds=parameters["go"], gamma=parameters["gamma_i"]),
        mp=Transistor(gm=0.0, gamma=0.0),
        m2=Transistor(gm=avc * gm3, gamma=parameters["gamma_2"]),
        m2c=Transistor(gm=1.0, gamma=0.0),
        m3=Transistor(gm=gm3, gamma=parameters["gamma_3"]),
        m4=Transistor(gm=0.0, gds=parameters["gs_rest"], gamma=0.0),
        buffer=Transistor(gm=1.0, gamma=0.0),
        sink=Transistor(gm=0.0, gamma=0.0),
        rs=parameters["rs"], temperature=T0 - 273.15, rf1=parameters["rf1"], rf2=parameters["rf2"],
        cout=1e-18, coupling_mp=1.0, coupling_m2=1.0, coupling_m3=1.0, buffer_gain_db=0.0, gate_bias=1e300,
    )


def built_parameters(folder):
    """The ideal model's values at the built cells' operating point at tt."""
    point, _ = sizing.built_point(folder)
    e = sizing.effective(point)
    return {"rs": point.rs, "rf1": point.rf1, "rf2": point.rf2, "gmi": e.gmi, "go": e.go, "gm3": e.g3,
            "gs_rest": e.gs - e.g3, "gamma_i": sizing.inverter_gamma(point, 1e9),
            "gamma_2": point.m2.noise_conductance(1e9) / point.m2.gm,
            "gamma_3": point.m3.noise_conductance(1e9) / point.m3.gm}, sizing.canceling_weight(point)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("reference"), REFERENCE)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    parameters, weight = built_parameters(tmp_path_factory.mktemp("built_op"))
    return Model(tmp_path_factory.mktemp("built"), parameters), weight


# the reference's point

def test_reference_point_optima(reference):
    # the values the ideal model gave in the review: 4.67 without M2's and M3's noise, 4.50 with
    # it, and Mi's noise gone at exactly 1 + 350/70
    assert reference.least(MATCHING) == pytest.approx(4.67, abs=0.005)
    assert reference.least(MATCHING + ("M2", "M3")) == pytest.approx(4.50, abs=0.005)
    assert reference.least(["Mn, Mp"]) == pytest.approx(6.00, abs=1e-3)


def check_gains(model):
    point = ideal_point(model.parameters, 1.0)
    gains = sizing.cancel_gains(point)
    assert gains["noise"] == pytest.approx(model.least(MATCHING), rel=GAIN_TOLERANCE)
    assert sizing.noise_optimum(point) == pytest.approx(model.least(MATCHING + ("M2", "M3")), rel=GAIN_TOLERANCE)
    assert gains["distortion"] == pytest.approx(model.least(["Mn, Mp"]), rel=GAIN_TOLERANCE)


def check_terms(model, avc):
    simulated = model.terms(avc)
    point = ideal_point(model.parameters, avc)
    for terms in (sizing.low_frequency(point)["terms"], sizing.nodal(point, 1e9)["terms"]):
        for name, value in simulated.items():
            assert terms[name] == pytest.approx(value, rel=TERM_TOLERANCE), name
        assert sum(terms.values()) == pytest.approx(sum(simulated.values()), rel=TERM_TOLERANCE)


def test_reference_point_cancel_gains(reference):
    check_gains(reference)


@pytest.mark.parametrize("avc", [3.0, 4.5, 8.0])
def test_reference_point_terms(reference, avc):
    check_terms(reference, avc)


# the built cells' point

def test_built_point_cancel_gains(built):
    model, _ = built
    check_gains(model)


def test_built_point_terms(built):
    model, weight = built
    check_terms(model, weight)
    check_terms(model, sizing.distortion_cancel_gain(model.parameters["rs"], model.parameters["rf1"],
                                                     model.parameters["rf2"]) + 1.0)


def test_tolerances_catch_a_factor_of_two(reference):
    # the old output-noise optimum and a halved gamma both miss by far more than the tolerance
    optimum = reference.least(MATCHING)
    assert abs(3.70 / optimum - 1) > 50 * GAIN_TOLERANCE
    halved = dict(REFERENCE, gamma_i=0.5)
    point = ideal_point(halved, 1.0)
    assert abs(sizing.cancel_gains(point)["noise"] / optimum - 1) > 10 * GAIN_TOLERANCE


def main():
    import tempfile
    from pathlib import Path

    folder = Path(tempfile.mkdtemp(prefix="ideal_model_"))
    parameters, weight = built_parameters(folder / "built_op")
    print(f"{'point':10} {'':8} {'F least, Mi Rf1 Rf2':>20} {'F least, with M2 M3':>20} {'Mi cancels':>11}")
    for name, values in (("reference", REFERENCE), ("built", parameters)):
        model = Model(folder / name, values)
        point = ideal_point(values, 1.0)
        gains = sizing.cancel_gains(point)
        print(f"{name:10} {'ngspice':8} {model.least(MATCHING):20.3f} {model.least(MATCHING + ('M2', 'M3')):20.3f} "
              f"{model.least(['Mn, Mp']):11.3f}")
        print(f"{'':10} {'script':8} {gains['noise']:20.3f} {sizing.noise_optimum(point):20.3f} "
              f"{gains['distortion']:11.3f}")
    print(f"built weight g2/g3 {weight:.3f}")


if __name__ == "__main__":
    main()
