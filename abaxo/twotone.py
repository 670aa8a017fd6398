import sys
from pathlib import Path

from abaxo.iip3 import available_dbm, check_levels, two_tone
from abaxo.ngspice import LEVELS, run_together, signoff_environment
from abaxo.raw import MeasurementError, print_figures, read_vectors

RS = 50.0
TONE_LOW = 850e6
TONE_HIGH = 900e6
SETTLE = 200e-9
STOP = 240e-9
STEP = 2e-12
OPTIONS = ".options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear maxord=2"

# open-circuit amplitude of each tone: -45 and -35 dBm available from 50 ohm
AMPLITUDES = {"lo": 3.5566e-3, "hi": 11.247e-3}

FIXTURE = """vdd vdd 0 {{vdd}}
vtone1 gen mid dc 0 sin(0 {amplitude:g} {first:g}meg)
vtone2 mid 0 dc 0 sin(0 {amplitude:g} {second:g}meg)
rsource gen port 50
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f
"""


def deck(level, header, netlist, root):
    amplitude = AMPLITUDES[level]
    title = (f"abaxo iip3 {level}: two tones at {TONE_LOW / 1e6:g} and {TONE_HIGH / 1e6:g} MHz, "
             f"{available_dbm(amplitude, RS):.0f} dBm available per tone")
    includes = [f".include {path}" for path in [netlist, *(root / cell for cell in LEVELS)]]
    fixture = FIXTURE.format(amplitude=amplitude, first=TONE_LOW / 1e6, second=TONE_HIGH / 1e6)

    # the gate couplings at g3, gb, vc and s shift with the tones for about 150 ns, so ten
    # 20 ns periods run before the record; the raw starts 2 ns early so that the last two
    # whole periods, 200 to 240 ns, lie inside it
    control = [".control", f"tran {STEP:g} {STOP:g} {SETTLE - 2e-9:g} {STEP:g}",
               f"write iip3_{level}.raw v(gen) v(out)", ".endc", ".end"]
    return "\n".join([title, header.rstrip("\n"), *includes, OPTIONS, fixture, *control]) + "\n"


def judge(low_raw, high_raw):
    """Figures of the two levels' records, refused unless both read IIP3 in the region of slope 3."""
    levels = []
    for path in (Path(low_raw), Path(high_raw)):
        vectors = read_vectors(path, ["time", "v(gen)", "v(out)"])
        level = two_tone(vectors["time"], vectors["v(gen)"], vectors["v(out)"], TONE_LOW, TONE_HIGH, RS)
        if level.start < SETTLE * (1 - 1e-6):
            raise MeasurementError(f"{path.name}: the record starts {level.start * 1e9:.1f} ns after the tones, "
                                   f"before the couplings settle ({SETTLE * 1e9:g} ns)")
        levels.append(level)
    low, high = levels
    slope = check_levels(low, high)
    return {
        "iip3_dbm": min(low.iip3_dbm, high.iip3_dbm),
        "iip3_lo_dbm": low.iip3_dbm,
        "iip3_hi_dbm": high.iip3_dbm,
        "im3_slope": slope,
        "im3_above_empty_bins_db": min(level.im3_db - level.floor_db for level in levels),
    }


def main():
    try:
        folder, header, netlist = signoff_environment()
    except MeasurementError as error:
        print(f"abaxo.twotone: sign-off environment incomplete ({error})", file=sys.stderr)
        return 1
    root = Path.cwd()

    # both levels at once, one ngspice process and one thread each
    try:
        run_together([(folder / level, f"iip3_{level}", deck(level, header, netlist, root)) for level in AMPLITUDES])
        print_figures(judge(folder / "lo" / "iip3_lo.raw", folder / "hi" / "iip3_hi.raw"))
    except MeasurementError as error:
        print(f"abaxo.twotone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
