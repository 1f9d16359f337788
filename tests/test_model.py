import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import bench  # noqa: E402
import nenpix_model as model  # noqa: E402
from readings import InputError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def ideal(capacitance=50e-15, **changes):
    """A pixel with no release time, step, leakage, offset or delay: code = C (Vc - Vref) / (I T)."""
    node = {"capacitance": capacitance, "release_time": 0.0, "release_step": 0.0, "leakage": 0.0}
    node.update({key: value for key, value in changes.items() if key in node})
    comparator = {"offset": 0.0, "delay_reference": 0.0, "delay_per_decade": 0.0}
    comparator.update({key: value for key, value in changes.items() if key in comparator})
    return model.Pixel(vc=1.0, vref=0.6, clock_period=100e-9, temperature=27.0,
                       ranges={"low": model.Range(**node), "bright": model.Range(**node)},
                       comparator=model.Comparator(**comparator))


def case(name):
    return (CASES / name).read_text()


# KNOWN ANSWERS

def test_ideal_code_at_one_nanoamp():
    assert model.code(ideal(), "low", 1e-9) == 200


def test_code_follows_capacitance():
    assert model.code(ideal(100e-15), "low", 2e-9) == 2 * model.code(ideal(50e-15), "low", 2e-9)


def test_code_rounds_to_the_nearest_count():
    # 20.04 us and 20.06 us after the start
    assert model.code(ideal(release_time=40e-9), "low", 1e-9) == 200
    assert model.code(ideal(release_time=60e-9), "low", 1e-9) == 201


def test_code_clips_at_both_ends():
    assert model.code(ideal(), "low", 0.1e-9) == 255
    assert model.code(ideal(), "low", 1e-6) == 0


def test_signs_of_each_term():
    base = model.code(ideal(), "low", 1e-9)
    assert model.code(ideal(leakage=10e-12), "low", 1e-9) == base - 2  # leakage adds to the photocurrent
    assert model.code(ideal(release_step=2e-3), "low", 1e-9) == base + 1  # a higher start is a longer ramp
    assert model.code(ideal(offset=2e-3), "low", 1e-9) == base + 1  # a lower trip point is a longer ramp
    assert model.code(ideal(delay_reference=100e-9), "low", 1e-9) == base + 1


def test_delay_falls_with_slope():
    comparator = model.Comparator(offset=0, delay_reference=150e-9, delay_per_decade=40e-9)
    assert model.delay(comparator, 1e5) == pytest.approx(150e-9)
    assert model.delay(comparator, 1e6) == pytest.approx(110e-9)
    assert model.delay(comparator, 1e4) == pytest.approx(190e-9)


def test_ktc_of_fifty_femtofarads():
    assert model.ktc_noise(50e-15, 27.0) == pytest.approx(0.288e-3, rel=0.01)
    assert model.ktc_noise(200e-15, 27.0) == pytest.approx(0.144e-3, rel=0.01)


def test_range_ratio_of_four():
    pixel = ideal()
    pixel.ranges["bright"].capacitance = 200e-15
    assert model.range_ratio(pixel) == pytest.approx(4.0)


def test_gain_spread_from_offset_and_cmim():
    pixel = ideal(capacitance=50e-15)
    pixel.comparator.offset_sigma = 2e-3
    total, offset, capacitor = model.gain_spread(pixel, "low")
    assert offset == pytest.approx(0.005)
    # two 2 um x 2 um units of 6.32 fF, each 0.5 %
    assert capacitor == pytest.approx(math.sqrt(2) * 6.32e-15 * 0.005 / 50e-15, rel=1e-3)
    assert total == pytest.approx(math.hypot(offset, capacitor))


def test_sigma_of_three():
    assert model.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        model.sigma([1.0])


# PARAMETERS FROM RUNS

def forward(node, current, vc=1.0, vref=0.6):
    return node.release_time + node.capacitance * (vc + node.release_step - vref) / (current + node.leakage)


@pytest.mark.parametrize("order", [1, -1])
def test_node_from_ramps_recovers_a_known_node(order):
    node = model.Range(capacitance=52e-15, release_time=35e-9, release_step=0.8e-3, leakage=3e-12)
    lit = [(current, forward(node, current)) for current in (1.2e-9, 3e-9, 8e-9)][::order]
    droop = 5e-12 / node.capacitance  # more leakage at the top than over the swing
    rest = (1.0 + node.release_step - droop * (0.3e-6 - node.release_time), 0.3e-6, droop)
    found = model.node_from_ramps(lit, rest, (1.0, 0.6))
    assert found.capacitance == pytest.approx(node.capacitance, rel=1e-5)
    assert found.release_time == pytest.approx(node.release_time, rel=1e-3)
    assert found.release_step == pytest.approx(node.release_step, rel=1e-3)
    assert found.leakage == pytest.approx(node.leakage, rel=1e-3)
    assert found.leakage_top == pytest.approx(5e-12, rel=1e-3)


def test_node_from_ramps_needs_three_currents():
    with pytest.raises(ValueError):
        model.node_from_ramps([(1e-9, 20e-6), (2e-9, 10e-6), (2e-9, 10e-6)], (1.0, 0.3e-6, 0.0), (1.0, 0.6))


@pytest.mark.parametrize("order", [1, -1])
def test_fit_delay_in_both_orders(order):
    points = [(rate, 150e-9 - 40e-9 * math.log10(rate / 1e5)) for rate in (2e4, 1.6e5, 2.5e4, 2e5)][::order]
    reference, per_decade = model.fit_delay(points)
    assert reference == pytest.approx(150e-9)
    assert per_decade == pytest.approx(40e-9)


def test_build_pixel_from_known_logs():
    logs = case("ramp.log"), case("comparator.log"), case("offset_three.log")
    pixel, delays = bench.build_pixel(*logs, "offset 0 0.6 0.6\n", 27.0, samples=3)
    assert pixel.ranges["low"].capacitance == pytest.approx(50e-15, rel=1e-6)
    assert pixel.ranges["bright"].capacitance == pytest.approx(200e-15, rel=1e-6)
    assert pixel.ranges["low"].release_time == pytest.approx(20e-9, rel=1e-4)
    assert pixel.comparator.offset_sigma == pytest.approx(1e-3, rel=1e-6)
    assert pixel.comparator.noise == pytest.approx(0.0052 / 40)
    assert pixel.comparator.input_charge == pytest.approx(6.5e-15)
    assert pixel.comparator.delay_reference == pytest.approx(150e-9, rel=1e-4)
    assert pixel.comparator.delay_per_decade == pytest.approx(40e-9, rel=1e-4)
    assert model.range_ratio(pixel) == pytest.approx(4.0, rel=1e-4)
    assert len(delays) == 6


def test_offset_moves_the_delay_reference():
    # A trip 0.1 mV above vref comes 5 ns ahead of the crossing at 20 mV/us, so the delay measured
    # from the trip point is that much longer.
    logs = case("ramp.log"), case("comparator.log"), case("offset_three.log")
    plain, _ = bench.build_pixel(*logs, "offset 0 0.6 0.6\n", 27.0, samples=3)
    early, _ = bench.build_pixel(*logs, "offset 0 0.6 0.6001\n", 27.0, samples=3)
    assert early.comparator.offset == pytest.approx(-0.1e-3)
    added = model.delay(early.comparator, 2e4) - model.delay(plain.comparator, 2e4)
    assert added == pytest.approx(0.1e-3 / 2e4, rel=0.2)
    for current in (1e-9, 3e-9, 12e-9):
        assert model.code(early, "low", current) == model.code(plain, "low", current)


# WORST DIFFERENCE

@pytest.mark.parametrize("order", [1, -1])
def test_compare_picks_the_worst_point_in_both_orders(order):
    pixel = ideal()
    codes = {("low", 1e-9): 200, ("low", 2e-9): 103}  # the model gives 200 and 100
    codes = dict(list(codes.items())[::order])
    rows, error = bench.compare(pixel, codes)
    assert error == 3
    codes = {("low", 1e-9): 197, ("low", 2e-9): 101}
    assert bench.compare(pixel, dict(list(codes.items())[::order]))[1] == 3


# MISSING OR GARBLED RUNS

def test_garbled_ramp_fails():
    with pytest.raises(InputError):
        bench.read_ramps(case("ramp_garbled.log"))


def test_missing_ramp_lines_fail():
    with pytest.raises(InputError):
        bench.read_ramps("")


def test_short_sweep_fails():
    with pytest.raises(InputError):
        bench.read_codes(case("sweep_short.log"))


def test_garbled_offsets_fail():
    with pytest.raises(InputError):
        bench.read_offsets(case("offset_garbled.log"), 3)
    with pytest.raises(InputError):
        bench.read_offsets(case("offset_three.log"), 30)


def test_gainless_noise_run_fails():
    with pytest.raises(InputError):
        bench.read_comparator(case("comparator_gainless.log"))


def test_mismatch_header():
    header = ("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n"
              ".lib /kit/cornerCAP.lib cap_typ\n.option seed=1 klu\n")
    text = bench.mismatch_header(header, 11)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text and "cornerMOShv.lib mos_tt_mismatch\n" in text
    assert "seed=11 " in text and "cap_typ\n" in text
    with pytest.raises(InputError):
        bench.mismatch_header(header.replace("seed=1 ", ""), 11)


# RECORDS

import records  # noqa: E402


@pytest.mark.parametrize("name", ["low", "bright"])
def test_transfer_record_of_an_ideal_pixel(name):
    record = records.transfer_record(ideal(50e-15), name)
    assert record["a"] == pytest.approx(200e-9, rel=0.005)
    assert abs(record["b"]) < 0.5
    assert record["fit_error_lsb"] < 0.6
    assert 0.9 < record["narrowest_lsb"] <= record["widest_lsb"] < 1.1


def test_spread_record_follows_the_offset_sigma():
    pixel = ideal(50e-15)
    pixel.comparator.offset_sigma = 2e-3
    spread = records.spread_record(pixel, "low", pixels=1000)["spread"]
    assert spread == pytest.approx(model.gain_spread(pixel, "low")[0], rel=0.1)
    pixel.comparator.offset_sigma = 4e-3
    assert records.spread_record(pixel, "low", pixels=1000)["spread"] == pytest.approx(2 * spread, rel=0.1)


def test_records_refuse_garbled_parameters(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"vc": 1.0, "vref": 0.6}')
    with pytest.raises(SystemExit):
        records.load(path)
    with pytest.raises(SystemExit):
        records.load(tmp_path / "missing.json")


def test_parameters_survive_a_round_trip(tmp_path):
    pixel = ideal(50e-15, release_time=30e-9, leakage=2e-12, delay_reference=150e-9)
    rows, _ = bench.compare(pixel, {("low", 1e-9): 200})
    bench.save(tmp_path, pixel, rows)
    again = records.load(tmp_path / "model_parameters.json")
    assert model.code(again, "low", 2.5e-9) == model.code(pixel, "low", 2.5e-9)
    assert (tmp_path / "model_sweep.csv").read_text().splitlines()[1] == "low,1.0000e-09,201,200"  # 200 + 0.3 + 1.5 - 0.4
