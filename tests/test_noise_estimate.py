import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_estimate as ne  # noqa: E402

HEADER = " frequency       inoise_spectrum onoise_spectrum\n"


def grid(per_decade, low_exp=0, high_exp=10):
    return [10 ** (k / per_decade) for k in range(low_exp * per_decade, high_exp * per_decade + 1)]


def flicker(frequency, power_at_1hz):
    return [math.sqrt(power_at_1hz / f) for f in frequency]


def cin(x):
    # integral of (1 - cos t)/t from 0 to x
    return sum((-1) ** (k + 1) * x ** (2 * k) / (2 * k * math.factorial(2 * k)) for k in range(1, 12))


# integration

def test_white_density_over_the_band():
    # on the 20-point decades of the bench the trapezoid over log f is high by about 0.1% on white noise
    frequency = grid(20, 0, 4)
    density = [20e-9] * len(frequency)
    assert ne.integrate(frequency, density, 1.0, 10e3) == pytest.approx(20e-9 ** 2 * (10e3 - 1), rel=2e-3)


@pytest.mark.parametrize("frequency", [grid(1, 0, 4), grid(20, -1, 5), [0.5, 3.0, 7e3, 2e4]])
def test_flicker_density_is_exact(frequency):
    power = 4e-12
    total = ne.integrate(frequency, flicker(frequency, power), 1.0, 10e3)
    assert total == pytest.approx(power * math.log(10e3 / 1.0), rel=1e-12)


def test_integral_to_the_last_frequency():
    frequency = grid(5, 0, 8)
    total = ne.integrate(frequency, flicker(frequency, 1e-12), 5e5, None)
    assert total == pytest.approx(1e-12 * math.log(1e8 / 5e5), rel=1e-12)


def test_weight_scales_the_integral():
    frequency = grid(1, 0, 4)
    total = ne.integrate(frequency, flicker(frequency, 1e-12), 1.0, 10e3, weight=lambda f: 3.0)
    assert total == pytest.approx(3e-12 * math.log(10e3), rel=1e-12)


def test_band_outside_the_spectrum_fails():
    frequency = grid(1, 1, 4)
    with pytest.raises(ne.EstimateError):
        ne.integrate(frequency, flicker(frequency, 1e-12), 1.0, 10e3)


# estimate from constructed spectra

A = 4.0
SCALE_MV_PER_FF = 12.0
FREQUENCY = grid(20)


def phases(band_power, fold1_power, fold2_power):
    """Flicker spectra: phase-1 input and output, phase-2 output with a noise gain of 1 + A."""
    phase1 = (FREQUENCY, flicker(FREQUENCY, band_power), flicker(FREQUENCY, fold1_power))
    phase2 = (FREQUENCY, flicker(FREQUENCY, fold2_power / (1 + A) ** 2), flicker(FREQUENCY, fold2_power))
    return phase1, phase2


def hand(band_power, fold1_power, fold2_power):
    # weight 1 + 2a(1 + a)(1 - cos 2 pi f T) on K/f over the band, folded parts K ln(fmax/(fs/2)) band/(fs/2)
    theta = 2 * math.pi * 1e-6
    band = band_power * (math.log(10e3) + 2 * A * (1 + A) * (cin(theta * 10e3) - cin(theta)))
    share = 10e3 / 0.5e6
    sampled1 = A ** 2 * fold1_power * math.log(1e10 / 0.5e6) * share
    sampled2 = fold2_power * math.log(1e10 / 0.5e6) * share
    scale = SCALE_MV_PER_FF * 1e-3
    return {
        "cs_over_cf": A,
        "cds_band_ff": math.sqrt(band) / scale,
        "phase1_sampled_ff": math.sqrt(sampled1) / scale,
        "phase2_sampled_ff": math.sqrt(sampled2) / scale,
        "input_noise_ff": math.sqrt(band + sampled1 + sampled2) / scale,
    }


def test_parts_of_the_estimate():
    figures = ne.estimate(*phases(1e-12, 4e-14, 9e-14), SCALE_MV_PER_FF)
    expected = hand(1e-12, 4e-14, 9e-14)
    assert figures == {name: pytest.approx(value, rel=1e-4) for name, value in expected.items()}
    assert figures["cds_band_ff"] == pytest.approx(2.54e-4, rel=1e-2)


@pytest.mark.parametrize("fold1,fold2", [(1e-13, 4e-13), (4e-13, 1e-13)])
def test_folded_parts_in_either_phase(fold1, fold2):
    # phase-1 samples reach the output at gain a, so the same noise costs 4 times as much there
    figures = ne.estimate(*phases(1e-12, fold1, fold2), SCALE_MV_PER_FF)
    expected = hand(1e-12, fold1, fold2)
    assert figures == {name: pytest.approx(value, rel=1e-4) for name, value in expected.items()}
    assert figures["phase1_sampled_ff"] / figures["phase2_sampled_ff"] == pytest.approx(A * math.sqrt(fold1 / fold2))


def test_swapped_phases_give_other_figures():
    first = ne.estimate(*phases(1e-13, 1e-13, 4e-13), SCALE_MV_PER_FF)["input_noise_ff"]
    second = ne.estimate(*phases(1e-13, 4e-13, 1e-13), SCALE_MV_PER_FF)["input_noise_ff"]
    assert first == pytest.approx(hand(1e-13, 1e-13, 4e-13)["input_noise_ff"], rel=1e-4)
    assert second == pytest.approx(hand(1e-13, 4e-13, 1e-13)["input_noise_ff"], rel=1e-4)
    assert second / first > 1.25


def test_scale_factor_divides_every_part():
    at_12 = ne.estimate(*phases(1e-12, 4e-14, 9e-14), 12.0)
    at_6 = ne.estimate(*phases(1e-12, 4e-14, 9e-14), 6.0)
    for name in ("cds_band_ff", "phase1_sampled_ff", "phase2_sampled_ff", "input_noise_ff"):
        assert at_6[name] == pytest.approx(2 * at_12[name])


@pytest.mark.parametrize("gain", [1.0, 0.5])
def test_gain_without_summing_node_capacitance_fails(gain):
    phase1, _ = phases(1e-12, 4e-14, 9e-14)
    phase2 = (FREQUENCY, flicker(FREQUENCY, 1e-14), flicker(FREQUENCY, gain ** 2 * 1e-14))
    with pytest.raises(ne.EstimateError):
        ne.estimate(phase1, phase2, SCALE_MV_PER_FF)


# files

ROWS = " 1.00000000e+00  5.75778883e-09  2.87889442e-09 \n 1.58489319e+00  5.75778883e-09  2.87889442e-09 \n"


def test_spectra_in_wrdata_layout(tmp_path):
    path = tmp_path / "noise_phase1.txt"
    path.write_text(HEADER + ROWS)
    frequency, inoise, onoise = ne.read_spectra(path)
    assert frequency == pytest.approx([1.0, 1.58489319])
    assert inoise == pytest.approx([5.75778883e-09] * 2)
    assert onoise == pytest.approx([2.87889442e-09] * 2)


@pytest.mark.parametrize("text", [
    "",
    " frequency       onoise_spectrum inoise_spectrum\n" + ROWS,
    " frequency       inoise_spectrum\n" + ROWS,
    HEADER + ROWS + " 2.51188643e+00  5.75778883e-09  x\n",
    HEADER + ROWS + " 2.51188643e+00  5.75778883e-09\n",
    HEADER + ROWS + " 1.20000000e+00  5.75778883e-09  2.87889442e-09 \n",
    HEADER + ROWS + " 1.58489319e+00  5.75778883e-09  2.87889442e-09 \n",
    HEADER + " 1.00000000e+00  5.75778883e-09  2.87889442e-09 \n",
    HEADER + ROWS + " 2.51188643e+00  -1e-09  2.87889442e-09 \n",
])
def test_bad_spectra_fail(tmp_path, text):
    path = tmp_path / "noise_phase1.txt"
    path.write_text(text)
    with pytest.raises(ne.EstimateError):
        ne.read_spectra(path)


def test_scale_line(tmp_path):
    path = tmp_path / "noise_scale.txt"
    path.write_text("scale_factor_mv_per_ff = 11.87\n")
    assert ne.read_scale(path) == 11.87


@pytest.mark.parametrize("text", ["", "scale_mv_per_ff = 12\n", "scale_factor_mv_per_ff = abc\n",
                                  "scale_factor_mv_per_ff = 0\n", "scale_factor_mv_per_ff = -12\n"])
def test_bad_scale_fails(tmp_path, text):
    path = tmp_path / "noise_scale.txt"
    path.write_text(text)
    with pytest.raises(ne.EstimateError):
        ne.read_scale(path)


def write_folder(folder, band_power=1e-12, fold1=4e-14, fold2=9e-14):
    for name, (frequency, inoise, onoise) in zip(("noise_phase1.txt", "noise_phase2.txt"),
                                                 phases(band_power, fold1, fold2)):
        rows = "".join(f" {f:.8e}  {i:.8e}  {o:.8e} \n" for f, i, o in zip(frequency, inoise, onoise))
        (folder / name).write_text(HEADER + rows)
    (folder / "noise_scale.txt").write_text(f"scale_factor_mv_per_ff = {SCALE_MV_PER_FF}\n")


def test_main_prints_the_estimate(tmp_path, capsys):
    write_folder(tmp_path)
    assert ne.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["input_noise_ff"]) == pytest.approx(hand(1e-12, 4e-14, 9e-14)["input_noise_ff"], rel=1e-4)


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "noise_phase2.txt").write_text("frequency inoise onoise\n1 1 1\n2 1 1\n"),
    lambda folder: (folder / "noise_phase1.txt").write_text(HEADER + ROWS + " 1 abc 1\n"),
    lambda folder: (folder / "noise_phase1.txt").write_text(HEADER + ROWS + " 1.2 1e-9 1e-9\n"),
    lambda folder: (folder / "noise_scale.txt").write_text("no scale here\n"),
    lambda folder: (folder / "noise_scale.txt").unlink(),
])
def test_main_fails_on_a_bad_folder(tmp_path, capsys, damage):
    write_folder(tmp_path)
    damage(tmp_path)
    assert ne.main([str(tmp_path)]) == 1
    assert "noise estimate failed" in capsys.readouterr().err
