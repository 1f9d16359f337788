import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "column"
sys.path.insert(0, str(ROOT / "benches"))

import column_sweep as sweep  # noqa: E402
from readings import InputError  # noqa: E402


def test_draws_repeat_with_the_seed():
    assert sweep.draw(random.Random(5), "low") == sweep.draw(random.Random(5), "low")
    assert sweep.draw(random.Random(5), "low") != sweep.draw(random.Random(6), "low")


@pytest.mark.parametrize("scale", ["low", "bright"])
def test_currents_are_log_uniform_within_the_range(scale):
    low, high = sweep.RANGES[scale]
    rng = random.Random(1)
    currents = [pixel.current for _ in range(500) for pixel in sweep.draw(rng, scale)]
    assert low * 0.999 <= min(currents) and max(currents) <= high * 1.001
    # half of a log-uniform draw lies below the geometric mean
    below = sum(current < math.sqrt(low * high) for current in currents) / len(currents)
    assert below == pytest.approx(0.5, abs=0.04)


def test_plan_covers_both_ranges_at_the_corners():
    plan = sweep.PLAN
    for scale in ("low", "bright"):
        assert plan.count(("tt", scale)) >= 4
    for corner in ("ss_cold", "sf_cold"):
        assert sum(entry[0] == corner for entry in plan) >= 2


def test_deck_sets_range_and_start_state():
    pixels = [sweep.Pixel(2e-9, 0x81, True, 0.9), sweep.Pixel(3e-9, 0x00, False, 0.7),
              sweep.Pixel(4e-9, 0xff, True, 0.8), sweep.Pixel(5e-9, 0x55, False, 0.95)]
    text = sweep.deck("sweep_99", "tt", "bright", pixels, 3)
    assert "Vrange range_src 0 {vdd}" in text
    flat = text.replace("\n+", "")
    assert "v(xpix0.xbit7.bit)={vdd}" in flat and "v(xpix0.xbit1.bit)=0" in flat
    assert "v(xpix1.q)=0" in flat and "v(pd1)=0.7" in flat and "v(pd0)" not in flat
    assert flat.count('echo "plan') == 4 and "Ipd3 pd3 0 5e-09" in text
    assert "Vrange range_src 0 0" in sweep.deck("sweep_99", "tt", "low", pixels, 3)


def test_post_log_codes_and_figures():
    codes, figures = sweep.read_post(CASES / "sweep_post.log")
    assert codes == [152, 22, 106, 48]
    assert figures == {"trip_lag_max_ns": 0.79, "bit_errors": 0, "conversion_faults": 0}


def test_missing_or_short_post_log_fails(tmp_path):
    with pytest.raises(InputError):
        sweep.read_post(tmp_path / "post.log")
    text = (CASES / "sweep_post.log").read_text()
    for cut in ("pixel 2 (lit)", "bit_errors = 0"):
        (tmp_path / "post.log").write_text(text.replace(cut, "garbled"))
        with pytest.raises(InputError):
            sweep.read_post(tmp_path / "post.log")


# TRANSFER DECKS WITH MOVED CURRENTS

def test_shift_keeps_the_fixed_pixels_and_moves_the_rest():
    text = (ROOT / "benches" / "transfer_low.spice").read_text()
    shifted = sweep.shift_currents(text, random.Random(3))
    assert "Ipd_l5 pd_l5 0 12n" in shifted and "Ipd_dl pd_dl 0 1n" in shifted
    moved = [line.split()[-1] for line in shifted.splitlines() if line.startswith("Ipd_l") and "n" not in line.split()[-1]]
    assert len(moved) == 5
    nominal = [1e-9, 1.644e-9, 2.702e-9, 4.441e-9, 7.3e-9]
    for value, base in zip(map(float, moved), nominal):
        assert sweep.TRANSFER_SHIFT[0] <= value / base <= sweep.TRANSFER_SHIFT[1]
    assert sweep.shift_currents(text, random.Random(3)) == shifted


def test_shift_refuses_a_deck_without_its_currents():
    with pytest.raises(InputError):
        sweep.shift_currents("transfer\nIpd_l0 pd_l0 0 1n\n", random.Random(3))


def test_transfer_run_codes_and_lag(tmp_path):
    codes, currents, lag = sweep.read_transfer(CASES / "transfer_run")
    assert codes[:2] == [225, 110] and codes[-1] == 225 and len(codes) == 14
    assert currents == [8.903e-10, 4.4e-09] and lag == 1.1
    with pytest.raises(InputError):
        sweep.read_transfer(tmp_path)
