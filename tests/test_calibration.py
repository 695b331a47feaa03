"""The estimator and the behavioural converter against hand calculations, the paper's equations and a second implementation."""

import math
import os
from pathlib import Path
import shutil
import subprocess
import sys

import numpy as np
import pytest

from vetstage import spec
from vetstage.calibration import compiled, estimator, options, reference, run
from vetstage.calibration import converter as model
from vetstage.sizing import rules, switches

ROOT = Path(__file__).parent.parent
SWITCH_TABLE = Path(__file__).parent / "cases" / "gmid" / "switch.csv"


@pytest.fixture(scope="module")
def stage():
    return spec.load(ROOT / "spec" / "stage.toml", ROOT / "signoff" / "stage.limits.toml")


@pytest.fixture(scope="module")
def sizes(stage):
    """The sizing's figures that the converter reads, from the sized capacitors and the kit's switch table."""
    caps = rules.capacitors(stage, 89.2e-15, 0.25)
    table = switches.Conductance(SWITCH_TABLE)
    gate = switches.input_switch(stage, caps, table, 0.093)
    delay = switches.track_delay(gate["nfet_width_um"], table, caps.ceq_f, 0.9, 1.0)
    return {"amplifier": {"gain_error_pct": -0.039}, "capacitors": {"unit_sigma_pct": caps.unit_sigma_pct},
            "switches": {"input": dict(gate, track_delay=delay)}}


def ideal(comparators=15, **changes):
    converter = model.Converter(comparators=comparators, offset_sigma=0.0, noise_sigma=0.0, **changes)
    sides = np.full((2, converter.elements), converter.step)
    return converter, model.stage_from_sides(converter, sides, np.zeros(comparators))


def drawn(converter, seed, unit_sigma):
    generators = run.streams(seed)
    sides, factor = model.draw_capacitors(converter, unit_sigma, generators["capacitors"])
    return model.stage_from_sides(converter, sides, model.draw_offsets(converter, generators["offsets"]), factor)


def loop_and_reference(converter, stage, draws, start, mu, block, digitised=None):
    """Weights of the compiled loop and of the reference after the same draws, from the same start."""
    level, noise, pn, dither = draws
    expected = reference.calibrate(converter, stage, level, np.zeros_like(level), noise, pn, dither, start, mu, block,
                                   digitised_out=digitised)
    weights = np.array(start)
    table, levels = model.loop_tables(converter, stage)
    compiled.calibrate(weights, table, stage.steps, levels, stage.gain, converter.gain, converter.noise_sigma,
                       converter.backend_step, 2 ** (converter.backend_bits - 1), level, noise, pn, dither, 0, block, mu)
    return weights, np.array(expected)


# estimation error, (21) to (26) and Appendix C

def uniform_residue(step, count=400_000, seed=5):
    """Dres = -e_S - Δ_i PN, with e_S uniform over one threshold spacing, as in (9)."""
    generator = np.random.default_rng(seed)
    error = (generator.random(count) - 0.5) * 0.125
    positive = generator.random(count) < 0.5
    return -error - step * np.where(positive, 0.5, -0.5), positive


@pytest.mark.parametrize("order", [(0.120, 0.130), (0.130, 0.120)])
def test_estimation_error_takes_the_sign_of_the_step_less_the_weight(order):
    digitised, positive = uniform_residue(0.125)
    errors = estimator.estimation_error(digitised, positive, order)
    for weight, error in zip(order, errors):
        # (Δ - g) / ΔQS for a uniform e_S: +0.04 below the step, -0.04 above it
        assert error == pytest.approx((0.125 - weight) / 0.125, abs=0.005)
        assert (error > 0) == (weight < 0.125)


def test_estimation_error_is_zero_at_the_step():
    digitised, positive = uniform_residue(0.13)
    assert abs(estimator.estimation_error(digitised, positive, [0.13])[0]) < 0.005


@pytest.mark.parametrize("pn, digitised, change", [
    (0.5, -0.1, 1), (0.5, -0.05, -1), (0.5, -0.0625, 1),
    (-0.5, 0.1, 1), (-0.5, 0.05, -1), (-0.5, 0.0625, -1),
])
def test_sign_update_by_hand(pn, digitised, change):
    # level -g/2 = -0.0625 for PN = +1/2 and +0.0625 for PN = -1/2; sgn(0) is +1
    assert estimator.sign_step(0.125, pn, digitised, 0.0, 1e-3) == pytest.approx(0.125 + change * 1e-3, abs=1e-15)


# the DES and the residue

def test_selects_follow_equation_6():
    converter, _ = ideal()
    for chosen in range(converter.elements):
        for count in range(converter.elements):
            da = [0.5 if k < count else -0.5 for k in range(converter.comparators)]
            x = [0.0 if i == chosen else da[i] if i < chosen else da[i - 1] for i in range(converter.elements)]
            assert list(model.selects(converter, chosen, count)) == x


@pytest.mark.parametrize("level, chosen, positive, expected", [
    (0.9, 0, True, -0.4),
    (0.9, 0, False, 0.1),
    (-0.9, 0, True, -0.1),
    (-0.9, 15, False, 0.4),
    (0.3, 15, False, 0.2),
    (-0.3, 4, True, -0.2),
])
def test_residue_by_hand(level, chosen, positive, expected):
    # Vo = gA (Vin - Σ Δ_i x_i) with x_i = ±1/2, so at Vin = 0.9 with every select high it is -0.4
    converter, stage = ideal()
    held = np.array([level])
    count = model.decisions(converter, stage, held)
    output = model.residue(converter, stage, held, count, np.array([chosen]), np.array([0.5 if positive else -0.5]))
    assert output[0] == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("positive, expected", [(True, -0.42), (False, 0.12)])
def test_residue_of_one_unequal_element(positive, expected):
    # Δ_1 = 0.135: Σ Δ_i x_i = (0.135 ± 15 * 0.125) / 2 at Vin = 0.9, all comparators high
    converter, _ = ideal()
    sides = np.full((2, 16), 0.125)
    sides[:, 0] = 0.135
    stage = model.stage_from_sides(converter, sides, np.zeros(15))
    held = np.array([0.9])
    output = model.residue(converter, stage, held, model.decisions(converter, stage, held), np.array([0]),
                           np.array([0.5 if positive else -0.5]))
    assert output[0] == pytest.approx(expected, abs=1e-12)


def test_backend_is_a_mid_rise_quantiser_that_clips():
    converter, _ = ideal(backend_bits=3)
    codes = model.backend(converter, np.array([-2.0, -0.99, -0.01, 0.0, 0.26, 0.99, 2.0]))
    assert list(codes) == [-0.875, -0.875, -0.125, 0.125, 0.375, 0.875, 0.875]


# the compiled loop against the plain Python reference

def test_compiled_loop_matches_the_reference(stage, sizes):
    values = options.defaults(stage, sizes)
    converter, settings = options.build(stage, values, sizes)
    drawn_stage = drawn(converter, 3, 0.01)
    generators = run.streams(3)["calibration"]
    level, noise, pn, dither = run.draws(generators, 20_000, converter, settings, True)
    start = [converter.step + 0.002 * math.sin(index) for index in range(converter.elements)]

    weights, expected = loop_and_reference(converter, drawn_stage, (level, noise, pn, dither), start, 1e-4,
                                           settings.block)
    assert np.abs(weights - start).max() > 1e-3
    assert np.abs(weights - expected).max() < 1e-12


def test_vectorised_conversions_match_the_reference_on_a_moving_input(stage, sizes):
    converter, settings = options.build(stage, options.defaults(stage, sizes), sizes)
    drawn_stage = drawn(converter, 4, 0.01)
    level, slope, noise, pn = run.sine_input(converter, settings, run.streams(4)["test"])
    conversions = model.convert(converter, drawn_stage, level, slope, noise, pn, 0, settings.block)
    digitised = []
    reference.calibrate(converter, drawn_stage, level, slope, noise, pn, np.zeros_like(level),
                        np.full(converter.elements, converter.step), 1e-6, settings.block, digitised_out=digitised)
    assert np.array_equal(conversions.digitised, np.array(digitised))


@pytest.mark.parametrize("seed, reordered", [(1, False), (3, True), (4, True)])
def test_offsets_of_the_papers_simulations_convert_like_the_reference(stage, sizes, seed, reordered):
    # 50 mV sigma against the 125 mV spacing, as in section IV
    values = dict(options.defaults(stage, sizes), offset_sigma_mv=50.0)
    converter, settings = options.build(stage, values, sizes)
    drawn_stage = drawn(converter, seed, 0.01)
    levels = converter.thresholds + drawn_stage.offsets
    assert bool(np.any(np.diff(levels) <= 0)) == reordered

    level, noise, pn, dither = run.draws(run.streams(seed)["calibration"], 40_000, converter, settings, True)
    high = level[:, None] >= levels[None, :]
    out_of_turn = np.any(high[:, 1:] & ~high[:, :-1], axis=1)
    assert (np.count_nonzero(out_of_turn) > 100) == reordered

    start = [converter.step + 0.002 * math.sin(index) for index in range(converter.elements)]
    digitised = []
    weights, expected = loop_and_reference(converter, drawn_stage, (level, noise, pn, dither), start, 1e-4,
                                           settings.block, digitised)
    assert np.abs(weights - start).max() > 1e-3
    assert np.abs(weights - expected).max() < 1e-12

    conversions = model.convert(converter, drawn_stage, level, np.zeros_like(level), noise, pn, 0, settings.block)
    assert np.array_equal(conversions.digitised, np.array(digitised))


# comparator 1 raised past comparator 2, comparator 2 lowered past comparator 1, comparator 3 lowered past
# comparator 2; Δ = (0.46, 0.50, 0.52, 0.52) and the levels of an ideal stage at -0.5, 0 and 0.5
@pytest.mark.parametrize("offsets, held, chosen, positive, x", [
    ((0.6, 0.0, 0.0), 0.05, 1, True, (-0.5, 0.5, 0.5, -0.5)),
    ((0.0, -0.6, 0.0), -0.55, 0, True, (0.5, -0.5, 0.5, -0.5)),
    ((0.0, 0.0, -0.6), -0.05, 2, False, (0.5, -0.5, -0.5, 0.5)),
])
def test_swapped_levels_by_hand(offsets, held, chosen, positive, x):
    # da = (-1/2, +1/2, -1/2) in the first two rows and (+1/2, -1/2, +1/2) in the third; x_i is da_i
    # below S, the PN on S and da_(i-1) above it, equation (6)
    converter = model.Converter(comparators=3, offset_sigma=0.0, noise_sigma=0.0)
    steps = np.array([0.46, 0.50, 0.52, 0.52])
    stage = model.stage_from_sides(converter, np.array([steps, steps]), np.array(offsets))
    dac = float(np.dot(steps, x))
    assert dac == pytest.approx({1: 0.02, 0: -0.02, 2: -0.02}[chosen], abs=1e-15)
    pn = 0.5 if positive else -0.5

    # the model's x and its DAC sum, in the residue and in Dout
    count = model.decisions(converter, stage, np.array([held]))
    selected = model.selects(converter, chosen, count[0], model.rising(converter, stage))
    selected[chosen] = pn
    assert list(selected) == list(x)
    output = model.residue(converter, stage, np.array([held]), count, np.array([chosen]), np.array([pn]))
    assert held - output[0] / stage.gain == pytest.approx(dac, abs=1e-15)
    conversions = model.convert(converter, stage, np.array([held]), np.zeros(1), np.zeros(1), np.array([positive]),
                                chosen, 1)
    assert model.digital_output(converter, conversions, steps)[0] - conversions.digitised[0] == pytest.approx(dac,
                                                                                                            abs=1e-15)

    # the compiled loop's tables: its count against the sorted levels, then the table
    table, levels = model.loop_tables(converter, stage)
    assert table[chosen, np.count_nonzero(levels <= held)] + steps[chosen] * pn == pytest.approx(dac, abs=1e-15)


# the compiled loop follows the sources it is built from

LOOP_SCRIPT = """
import numpy as np
from vetstage.calibration import converter as model, run
converter = model.Converter(offset_sigma=0.0, noise_sigma=0.0, gain_error=0.05)
stage = model.stage_from_sides(converter, np.full((2, 16), 0.125), np.zeros(15))
weights, _ = run.calibrate(converter, stage, run.Settings(mu=(1e-4,), conversions=(32_000,), checkpoints=1), seed=1)
print(np.mean(weights) - converter.step)
"""


def test_compiled_loop_follows_an_edit_of_the_estimator(tmp_path):
    # a test patch meets a copy of the package with its caches, after a run of the unedited source
    shutil.copytree(ROOT / "src" / "vetstage", tmp_path / "vetstage")

    def mean_move():
        done = subprocess.run([sys.executable, "-c", LOOP_SCRIPT], env=dict(os.environ, PYTHONPATH=str(tmp_path)),
                              capture_output=True, text=True, check=True)
        return float(done.stdout)

    # weights rise towards a 5 % gain error, then fall away from it with the sign flipped
    assert mean_move() > 0
    source = tmp_path / "vetstage" / "calibration" / "estimator.py"
    text = source.read_text()
    assert text.count("return weight + mu") == 1
    source.write_text(text.replace("return weight + mu", "return weight - mu"))
    assert mean_move() < 0


# wander and time constant of the sign update

def test_wander_and_time_constant_against_a_run_of_the_loop():
    converter, stage = ideal(gain_error=0.05)
    mu = 1.6e-5
    constant = run.time_constant(mu, converter.step, converter.elements)
    settings = run.Settings(mu=(mu,), conversions=(int(32 * constant),), checkpoints=320)
    weights, history = run.calibrate(converter, stage, settings, seed=11)
    target = stage.steps * stage.gain / converter.gain
    counts = np.array([count for count, _ in history])
    errors = np.array([values - target for _, values in history])

    # relaxed by 1/e after one time constant, from 5 % of an element
    start = np.mean(errors[0])
    at_constant = np.mean(errors[np.argmin(np.abs(counts - constant))])
    assert at_constant / start == pytest.approx(math.exp(-1), rel=0.2)

    # then wandering by sqrt(mu dQS / 2), 1e-3 here
    settled = errors[counts >= 8 * constant]
    assert np.std(settled) == pytest.approx(run.wander(mu, converter.step), rel=0.15)
    assert abs(np.mean(settled)) < 0.3 * run.wander(mu, converter.step)


# the converter over the stage gain (first review 1)

@pytest.mark.parametrize("gain_error_pct", [-1.0, -0.5, 0.0, 0.5, 1.0])
def test_gain_swept_over_one_percent_holds_row_6(stage, sizes, gain_error_pct):
    values = dict(options.defaults(stage, sizes), gain_error_pct=gain_error_pct)
    converter, settings = options.build(stage, values, sizes)
    for seed in (1, 2):
        result = run.run(converter, drawn(converter, seed, values["unit_sigma_pct"] / 100), settings, seed)
        assert result.calibrated_db >= stage.limits["sndr"], (seed, result.raw_db, result.calibrated_db)


def test_calibration_removes_a_large_mismatch(stage):
    # 1 % units and a -1 % gain put the raw converter under row 6, near 52 dB from its error budget
    values = dict(options.defaults(stage), gain_error_pct=-1.0, conversions=[4_000_000, 16_000_000])
    converter, settings = options.build(stage, values)
    result = run.run(converter, drawn(converter, 7, 0.01), settings, 7)
    assert result.raw_db < stage.limits["sndr"]
    assert result.calibrated_db > stage.limits["sndr"] + 2
    assert np.abs(result.weights - result.target).max() < 4 * run.wander(settings.mu[-1], converter.step)


# convergence and the SNDR budget

@pytest.mark.parametrize("figures, expected", [
    ([50, 55, 58, 58, 58, 58, 58, 58], 2),
    ([50, 58, 57, 58, 58, 58, 58, 58], 3),
    ([58, 58, 58, 58, 58, 58, 58, 57.4], 0),
    ([57.51, 58, 58, 58, 58, 58, 58, 58], 0),
    ([57.49, 58, 58, 58, 58, 58, 58, 58], 1),
    ([58, 58, 58, 58, 58, 58, 58, 50], None),
])
def test_conversions_to_converge(figures, expected):
    counts = [index * 1000 for index in range(len(figures))]
    assert run.converged(figures, counts, 0.5) == (None if expected is None else counts[expected])


def test_sndr_of_an_ideal_stage_adds_its_error_powers(stage, sizes):
    # quantiser, noise and track error in power against the converter with every weight exact
    values = dict(options.defaults(stage, sizes), gain_error_pct=0.0, offset_sigma_mv=0.0)
    converter, settings = options.build(stage, values, sizes)
    _, ideal_stage = ideal()
    level, slope, noise, pn = run.sine_input(converter, settings, run.streams(9)["test"])
    conversions = model.convert(converter, ideal_stage, level, slope, noise, pn, 0, settings.block)
    figure = run.sndr(converter, settings, conversions, ideal_stage.steps)

    signal = run.amplitude(settings.test_level_dbfs) ** 2 / 2
    times = np.arange(settings.points) / converter.sample_rate
    held = level + model.track_error(converter, level, slope)
    track = signal / 10 ** (switches.sinad(held, settings.test_frequency, times)[0] / 10)
    quantiser = (2 / 2 ** stage["converter"]["resolution_bits"]) ** 2 / 12
    hand = 10 * math.log10(signal / (quantiser + converter.noise_sigma ** 2 + track))
    assert figure == pytest.approx(hand, abs=0.3)


@pytest.mark.parametrize("shift, reordered", [(0.1249, False), (0.1251, True)])
def test_offsets_that_reorder_the_thresholds_calibrate_like_the_reference(shift, reordered):
    # comparator 5's level moved up to just short of, or just past, comparator 6's, which lies 0.125 higher
    converter = model.Converter(offset_sigma=0.0, noise_sigma=0.0)
    offsets = np.zeros(15)
    offsets[4] = shift
    sides, factor = model.draw_capacitors(converter, 0.01, run.streams(1)["capacitors"])
    stage = model.stage_from_sides(converter, sides, offsets, factor)
    levels = converter.thresholds + offsets
    assert bool(levels[4] > levels[5]) == reordered

    settings = run.Settings(mu=(1e-4,), conversions=(60_000,), checkpoints=1)
    weights, _ = run.calibrate(converter, stage, settings, seed=1)
    level, noise, pn, dither = run.draws(run.streams(1)["calibration"], 60_000, converter, settings, True)
    between = np.count_nonzero((level >= levels[5]) & (level < levels[4]))
    assert (between > 0) == reordered
    digitised = []
    expected = reference.calibrate(converter, stage, level, np.zeros_like(level), noise, pn, dither,
                                   np.full(converter.elements, converter.step), 1e-4, settings.block,
                                   digitised_out=digitised)
    assert np.abs(weights - np.array(expected)).max() < 1e-12
    conversions = model.convert(converter, stage, level, np.zeros_like(level), noise, pn, 0, settings.block)
    assert np.array_equal(conversions.digitised, np.array(digitised))


@pytest.mark.parametrize("changes, fails", [
    ({"gain_error": 0.499}, False), ({"gain_error": 0.5}, True), ({"gain_error": -0.5}, True),
    ({"backend_bits": 24}, False), ({"backend_bits": 25}, True), ({"backend_bits": 0}, True),
    ({"gain": 16.0}, False), ({"gain": 16.001}, True), ({"gain": 0.0}, True),
    ({"comparators": 1, "gain": 1.0}, False), ({"comparators": 0, "gain": 1.0}, True),
    ({"offset_sigma": 0.0}, False), ({"offset_sigma": -1e-9}, True), ({"noise_sigma": math.nan}, True),
    ({"track_levels": (-1.0, 1.0), "track_delays": (1e-9, 1e-9)}, False),
    ({"track_levels": (1.0, -1.0), "track_delays": (1e-9, 1e-9)}, True),
    ({"track_levels": (-1.0, 1.0), "track_delays": (1e-9,)}, True),
    ({"track_levels": (-1.0, 1.0), "track_delays": (0.0, 1e-9)}, False),
    ({"track_levels": (-1.0, 1.0), "track_delays": (-1e-12, 1e-9)}, True),
])
def test_converter_parameters_just_inside_and_past_their_bounds(changes, fails):
    if fails:
        with pytest.raises(model.ConverterError):
            model.Converter(**changes)
    else:
        model.Converter(**changes)


def test_other_converters_run_on_the_same_code(stage):
    # a stage of 7 comparators and gain 2 with a 9-bit backend, and one of a single comparator;
    # (L + 1) ΔQS is 2 for every L, so the default schedule serves them all
    values = dict(options.defaults(stage), comparators=7, gain=2.0, backend_bits=9, gain_error_pct=-1.0)
    converter, settings = options.build(stage, values)
    result = run.run(converter, drawn(converter, 5, 0.01), settings, 5)
    assert result.calibrated_db > result.raw_db + 3
    assert np.abs(result.weights - result.target).max() < 4 * run.wander(settings.mu[-1], converter.step)

    converter, settings = options.build(stage, dict(values, comparators=1, gain=1.0, conversions=[100_000, 100_000]))
    weights, _ = run.calibrate(converter, drawn(converter, 5, 0.01), settings, seed=5)
    assert np.all(weights != converter.step)


@pytest.mark.parametrize("changes, fails", [
    ({"mu": (1e-12,)}, False), ({"mu": (0.0,)}, True), ({"mu": (True,)}, True), ({"mu": ("2e-6",)}, True),
    ({"conversions": (1,)}, False), ({"conversions": (0,)}, True), ({"conversions": (1.5,)}, True),
    ({"conversions": ("1000",)}, True), ({"conversions": (True,)}, True), ({"conversions": (math.inf,)}, True),
])
def test_schedule_entries_must_be_numbers(changes, fails):
    if fails:
        with pytest.raises(model.ConverterError):
            run.Settings(**changes)
    else:
        run.Settings(**changes)
