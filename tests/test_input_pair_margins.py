from pathlib import Path

import pytest

from siegm import design, study

ROOT = Path(__file__).resolve().parents[1]
CARRIER = ROOT / "benches" / "input_pair" / "carrier.sp"
NAMES = ["load_min_ua", "pair_margin_mv", "bleed_margin_mv", "gain_end_min", "gain_end_max"]

# The corners where the design review found the loads and the pair closest to
# cutting off under a carrier, over the supply range. The deck sweeps the
# stated +-20 mV input range plus a 3 sigma offset.
POINTS = [("ss_m40", 1.08), ("ss_m40", 1.2), ("ss_m40", 1.32), ("ff_85", 1.08), ("ff_85", 1.2), ("ff_85", 1.32)]

# Listed miss: at ff 85 C and 1.08 V the pair keeps 12 mV above Vdsat at the
# ends of the carrier, not 20 mV. The gain there stays above 3.0 V/V.
THIN = pytest.mark.xfail(strict=True, reason="pair margin 12 mV at ff 85 C and 1.08 V under a 30 mV carrier")


def carrier(corner, vdd, tmp_path):
    block = design.load(ROOT / "design" / "input_pair.toml")
    return {name: values[0] for name, values in study.run_bench(block, str(CARRIER), corner, tmp_path, NAMES, vdd).items()}


@pytest.mark.parametrize("corner, vdd", POINTS)
def test_loads_and_bleed_stay_on_under_the_carrier(corner, vdd, tmp_path):
    values = carrier(corner, vdd, tmp_path)
    assert values["load_min_ua"] > 10.0
    assert values["bleed_margin_mv"] > 20.0
    assert 3.0 <= values["gain_end_min"] and values["gain_end_max"] <= 5.0


@pytest.mark.parametrize("corner, vdd", [pytest.param(*point, marks=THIN) if point == ("ff_85", 1.08) else point for point in POINTS])
def test_pair_stays_saturated_under_the_carrier(corner, vdd, tmp_path):
    assert carrier(corner, vdd, tmp_path)["pair_margin_mv"] > 20.0
