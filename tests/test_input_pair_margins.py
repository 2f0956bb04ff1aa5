from pathlib import Path

import pytest

from siegm import design, study

ROOT = Path(__file__).resolve().parents[1]
CARRIER = ROOT / "benches" / "input_pair" / "carrier.sp"
NAMES = ["load_min_ua", "pair_margin_mv", "gain_end"]


# The corners where the design review found the loads and the pair closest to
# cutting off under a carrier. The deck sweeps the stated +-20 mV input range
# plus a 3 sigma offset.
@pytest.mark.parametrize("corner", ["ss_m40", "ff_85"])
def test_loads_and_pair_stay_on_under_the_carrier(corner, tmp_path):
    block = design.load(ROOT / "design" / "input_pair.toml")
    values = study.run_bench(block, str(CARRIER), corner, tmp_path, NAMES)
    assert values["load_min_ua"] > 10.0
    assert values["pair_margin_mv"] > 20.0
    assert 3.0 <= values["gain_end"] <= 5.0
