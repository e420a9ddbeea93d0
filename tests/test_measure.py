import cmath
import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
from tables import write  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def transfer_table(path, vod, icm_shift, idd, ocm_by_period=None, cf=1e-12, exn_error=0.0, icmo_swing=(0.0, 0.0),
                   icmo_reset=0.9, length=7e-6):
    """A channel run whose outputs hold vod through each transfer phase and return to zero in reset.

    In each transfer the feedback's output dips from 0.9 V by the first of icmo_swing, and then
    rises above 0.9 V by the second. In reset it sits at icmo_reset."""
    rows = []
    step = 1e-9
    for n in range(round(length / step) + 1):
        time = n * step
        phase = time % 1e-6
        period = int(time // 1e-6)
        in_transfer = 500e-9 <= phase < 985e-9
        ocm = 0.9 if ocm_by_period is None else ocm_by_period[min(period, len(ocm_by_period) - 1)]
        difference = vod if in_transfer else 0.0
        icm = 0.65 + (icm_shift if in_transfer else 0.0)
        exn = 0.9 + exn_error if phase < 480e-9 else 0.0
        icmo = 0.9 if in_transfer else icmo_reset
        if 600e-9 <= phase < 700e-9:
            icmo -= icmo_swing[0]
        elif 800e-9 <= phase < 900e-9:
            icmo += icmo_swing[1]
        rows.append([time, icm, icm, ocm + difference / 2, ocm - difference / 2, -idd, cf, exn, 0.9, icmo])
    write(path, measure.TRANSFER_COLUMNS, rows)


@pytest.fixture
def folder(tmp_path):
    return str(tmp_path)


def test_transfer_known_error(folder):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.4455, 0.0, 0.3e-3)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.4455, 0.0, 0.3e-3)
    figures = measure.transfer(folder)
    assert figures["error_signed_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["idd_ma"] == pytest.approx(0.3, rel=1e-6)
    assert figures["period_pos"] == 2


def test_transfer_swapped_runs_read_as_a_gross_error(folder):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), 0.4455, 0.0, 0.3e-3)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), -0.4455, 0.0, 0.3e-3)
    assert measure.transfer(folder)["error_signed_pct"] == pytest.approx(-199.0, abs=1e-6)


def test_transfer_against_the_corner_cf(folder):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, cf=1.1e-12)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3, cf=1.1e-12)
    assert measure.transfer(folder)["error_signed_pct"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(5e-3, -8e-3), (-8e-3, 5e-3)])
def test_icm_shift_takes_the_larger_magnitude_in_either_order(folder, first, second):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, first, 0.3e-3)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, second, 0.3e-3)
    figures = measure.transfer(folder)
    assert figures["icm_shift_mv"] == pytest.approx(8.0, abs=1e-6)
    assert figures["icm_shift_signed_mv"] == pytest.approx(-8.0, abs=1e-6)
    assert figures["icm_shift_mean_mv"] == pytest.approx(-1.5, abs=1e-6)
    assert figures["icm_peak_mv"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.30e-3, 0.32e-3), (0.32e-3, 0.30e-3)])
def test_supply_current_takes_the_larger_run_in_either_order(folder, first, second):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, first)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, second)
    assert measure.transfer(folder)["idd_ma"] == pytest.approx(0.32, rel=1e-6)


@pytest.mark.parametrize("first, second", [(-0.2e-3, 1.5e-3), (1.5e-3, -0.2e-3)])
def test_exn_error_takes_the_larger_run_in_either_order(folder, first, second):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, exn_error=first)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3, exn_error=second)
    assert measure.transfer(folder)["exn_err_mv"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("drift, period", [
    ([0.95, 0.93, 0.91, 0.905, 0.9049, 0.9049, 0.9049], 4),
    ([0.99, 0.96, 0.93, 0.90, 0.87, 0.84, 0.81, 0.81, 0.81], 6),
])
def test_transfer_reads_the_first_period_within_2_mv_or_the_sixth(folder, drift, period):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, drift, length=9e-6)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3, drift, length=9e-6)
    figures = measure.transfer(folder)
    assert figures["period_pos"] == period
    assert figures["period_neg"] == period


def test_output_common_mode_known_answer(folder):
    # ten periods after preset: 30, 10, 5, 2, 1, 0.5 and then 0.4 mV from vcm, so the
    # common mode is steady at the seventh and the transfer reads the fifth
    drift = [0.95, 0.93, 0.91, 0.905, 0.902, 0.901, 0.9005, 0.9004, 0.9004, 0.9004, 0.9004]
    for name, sign in (("transfer_pos.dat", -1), ("transfer_neg.dat", 1)):
        transfer_table(os.path.join(folder, name), sign * 0.45, 0.0, 0.3e-3, drift, length=11e-6)
    figures = measure.transfer(folder)
    assert figures["ocm_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["ocm_period_pos"] == 7
    assert figures["ocm_period_neg"] == 7
    assert figures["period_pos"] == 5
    assert [figures[f"ocm_period{k}_mv"] for k in range(1, 11)] == pytest.approx(
        [30, 10, 5, 2, 1, 0.5, 0.4, 0.4, 0.4, 0.4], abs=1e-6)


def test_output_common_mode_settles_late(folder):
    # steps of 1, 0.5, 0.3, 0.25, 0.21 and then 0.15 mV, so steady only at the seventh period
    levels = [20, 17, 16, 15.5, 15.2, 14.95, 14.74, 14.59, 14.5, 14.45, 14.45]
    drift = [0.9 - 1e-3 * level for level in levels]
    for name, sign in (("transfer_pos.dat", -1), ("transfer_neg.dat", 1)):
        transfer_table(os.path.join(folder, name), sign * 0.45, 0.0, 0.3e-3, drift, length=11e-6)
    figures = measure.transfer(folder)
    assert figures["ocm_period_pos"] == 7
    assert figures["ocm_mv"] == pytest.approx(-14.59, abs=1e-6)
    assert figures["period_pos"] == 2


def test_output_common_mode_that_never_settles_fails_with_its_last_period(folder):
    # 1 mV a period down to 4 mV at the tenth
    drift = [0.9 + 1e-3 * (14 - k) for k in range(11)]
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, drift, length=11e-6)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3, length=11e-6)
    with pytest.raises(measure.Unsettled) as failure:
        measure.transfer(folder)
    figures = failure.value.figures
    assert figures["ocm_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["ocm_period_pos"] == 0
    assert figures["ocm_period_neg"] == 2
    assert figures["ocm_period10_mv"] == pytest.approx(4.0, abs=1e-6)


def test_unsettled_run_prints_its_figures_and_fails(folder, capsys):
    drift = [0.9 - 1e-3 * (14 - k) for k in range(11)]
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, length=11e-6)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3, drift, length=11e-6)
    assert measure.main(["transfer", folder]) == 1
    printed = capsys.readouterr()
    assert "ocm_mv = -4\n" in printed.out
    assert "ocm_period_neg = 0" in printed.out
    assert "0.2 mV" in printed.err


@pytest.mark.parametrize("first, second", [(0.9030, 0.8965), (0.8965, 0.9030)])
def test_output_common_mode_takes_the_larger_run_in_either_order(folder, first, second):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, [first], length=11e-6)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3, [second], length=11e-6)
    figures = measure.transfer(folder)
    assert figures["ocm_mv"] == pytest.approx(-3.5, abs=1e-6)


@pytest.mark.parametrize("slow_run", ["transfer_pos.dat", "transfer_neg.dat"])
def test_output_common_mode_of_runs_settled_in_different_periods(folder, slow_run):
    # one run settles at the fifth period on 3 mV, the other at the second on -1 mV
    slow = [0.93, 0.92, 0.91, 0.905, 0.903, 0.903]
    for name, sign in (("transfer_pos.dat", -1), ("transfer_neg.dat", 1)):
        drift = slow if name == slow_run else [0.899]
        transfer_table(os.path.join(folder, name), sign * 0.45, 0.0, 0.3e-3, drift, length=11e-6)
    figures = measure.transfer(folder)
    periods = (figures["ocm_period_pos"], figures["ocm_period_neg"])
    assert periods == ((5, 2) if slow_run == "transfer_pos.dat" else (2, 5))
    assert figures["ocm_mv"] == pytest.approx(3.0, abs=1e-6)


def test_transfer_shorter_than_six_periods_fails(folder):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, length=6.5e-6)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3, length=6.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.transfer(folder)


def test_transfer_prints_the_output_common_mode_of_each_period(folder):
    steps = [0.9, 0.93, 0.91, 0.905, 0.8995, 0.899, 0.899]
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, steps)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3)
    figures = measure.transfer(folder)
    assert [figures[f"ocm_period{k}_mv"] for k in range(1, 7)] == pytest.approx([30, 10, 5, -0.5, -1, -1], abs=1e-6)
    assert "ocm_period7_mv" not in figures


@pytest.mark.parametrize("vod", [3e-3, -5e-3])
def test_offset_reads_the_differential_output_with_its_sign(folder, vod):
    transfer_table(os.path.join(folder, "offset.dat"), vod, 0.0, 0.3e-3)
    figures = measure.offset(folder)
    assert figures["out_offset_mv"] == pytest.approx(1e3 * vod, abs=1e-6)
    assert figures["offset_period"] == 2


def test_offset_missing_or_garbled_run_fails(folder):
    with pytest.raises(measure.MeasureError):
        measure.offset(folder)
    shutil.copy(os.path.join(CASES, "transfer_garbled.dat"), os.path.join(folder, "offset.dat"))
    with pytest.raises(measure.MeasureError):
        measure.offset(folder)


def test_icmfb_output_extremes_of_a_known_run(folder):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, icmo_swing=(0.45, 0.2))
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3, icmo_swing=(0.45, 0.2))
    figures = measure.transfer(folder)
    assert figures["icmfb_out_min_v"] == pytest.approx(0.45, abs=1e-9)
    assert figures["icmfb_out_max_v"] == pytest.approx(1.1, abs=1e-9)


@pytest.mark.parametrize("first, second", [((0.5, 0.1), (0.2, 0.4)), ((0.2, 0.4), (0.5, 0.1))])
def test_icmfb_output_extremes_take_each_worst_run_in_either_order(folder, first, second):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, icmo_swing=first)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3, icmo_swing=second)
    figures = measure.transfer(folder)
    assert figures["icmfb_out_min_v"] == pytest.approx(0.4, abs=1e-9)
    assert figures["icmfb_out_max_v"] == pytest.approx(1.3, abs=1e-9)


def test_icmfb_output_in_reset_is_ignored(folder):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3, icmo_swing=(0.1, 0.1), icmo_reset=0.05)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3, icmo_swing=(0.1, 0.1), icmo_reset=1.75)
    figures = measure.transfer(folder)
    assert figures["icmfb_out_min_v"] == pytest.approx(0.8, abs=1e-9)
    assert figures["icmfb_out_max_v"] == pytest.approx(1.0, abs=1e-9)


def test_transfer_without_the_icmfb_output_fails(folder):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3)
    path = os.path.join(folder, "transfer_neg.dat")
    with open(path) as handle:
        lines = handle.readlines()
    header = lines[0].split()
    column = header.index("v(xdut.icmo)")
    lines = [" ".join(field for k, field in enumerate(line.split()) if k != column) + "\n" for line in lines]
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(measure.MeasureError):
        measure.transfer(folder)


def test_transfer_with_a_garbled_icmfb_output_fails(folder):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3)
    transfer_table(os.path.join(folder, "transfer_neg.dat"), 0.45, 0.0, 0.3e-3)
    path = os.path.join(folder, "transfer_pos.dat")
    with open(path) as handle:
        lines = handle.readlines()
    fields = lines[3700].split()
    fields[-1] = "nan"
    lines[3700] = " ".join(fields) + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(measure.MeasureError):
        measure.transfer(folder)


def test_transfer_missing_run_fails(folder):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3)
    with pytest.raises(measure.MeasureError):
        measure.transfer(folder)


def test_transfer_garbled_table_fails(folder):
    transfer_table(os.path.join(folder, "transfer_pos.dat"), -0.45, 0.0, 0.3e-3)
    shutil.copy(os.path.join(CASES, "transfer_garbled.dat"), os.path.join(folder, "transfer_neg.dat"))
    with pytest.raises(measure.MeasureError):
        measure.transfer(folder)


def test_transfer_short_run_fails(folder):
    write(os.path.join(folder, "transfer_pos.dat"), measure.TRANSFER_COLUMNS,
          [[0, 0.65, 0.65, 0.9, 0.9, 0, 1e-12, 0.9, 0.9, 0.9], [1e-6, 0.65, 0.65, 0.9, 0.9, 0, 1e-12, 0.9, 0.9, 0.9]])
    shutil.copy(os.path.join(folder, "transfer_pos.dat"), os.path.join(folder, "transfer_neg.dat"))
    with pytest.raises(measure.MeasureError):
        measure.transfer(folder)


def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def sweep(start, stop, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_ota_ac_two_pole_response(folder):
    rows = []
    for f in sweep(1, 1e10):
        vod = two_pole(f, 3162.3, 1e3, 400e6)
        iin = 1j * 2 * math.pi * f * 400e-15 * 0.5
        rows.append([f, vod.real, vod.imag, iin.real, iin.imag])
    write(os.path.join(folder, "ota_ac.dat"), ["frequency", "vod_re", "vod_im", "iin_re", "iin_im"], rows)
    figures = measure.ota_ac(folder)
    assert figures["dc_gain_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(3.1623, rel=2e-3)
    assert figures["pole2_mhz"] == pytest.approx(400, rel=5e-3)
    assert figures["cin_ff"] == pytest.approx(400, rel=1e-3)


def test_ota_ac_inverted_response_has_no_second_pole_crossing(folder):
    rows = []
    for f in sweep(1, 1e6):
        vod = two_pole(f, 3162.3, 1e3, 400e6)
        rows.append([f, vod.real, vod.imag, 0.0, 1e-9])
    write(os.path.join(folder, "ota_ac.dat"), ["frequency", "vod_re", "vod_im", "iin_re", "iin_im"], rows)
    with pytest.raises(measure.MeasureError):
        measure.ota_ac(folder)


def expected_margin(gain, pole1, pole2):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    ugf = math.sqrt(low * high)
    return ugf, 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))


def loop_table(path, gain, pole1, pole2, ratio):
    rows = []
    for f in sweep(1e3, 2e9):
        loop_gain = two_pole(f, gain, pole1, pole2)
        # driver and load impedances in ratio r: tv = g + r and ti = (1 + g)/r with t = g/(1 + r)
        r = ratio(f)
        g = loop_gain * (1 + r)
        tv, ti = g + r, (1 + g) / r
        rows.append([f, tv.real, tv.imag, ti.real, ti.imag])
    write(path, ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"], rows)


@pytest.mark.parametrize("ratio", [lambda f: 0.05, lambda f: 0.2 + 1j * f / 1e8])
def test_loop_margin_of_a_known_two_pole_loop(folder, ratio):
    loop_table(os.path.join(folder, "loop_dm.dat"), 400, 30e3, 60e6, ratio)
    loop_table(os.path.join(folder, "loop_cm.dat"), 2000, 5e3, 20e6, ratio)
    loop_table(os.path.join(folder, "loop_icm.dat"), 100, 20e3, 8e6, ratio)
    figures = measure.loop(folder)
    ugf, phase_margin = expected_margin(400, 30e3, 60e6)
    assert figures["loop_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    ugf, phase_margin = expected_margin(2000, 5e3, 20e6)
    assert figures["cm_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert figures["cm_pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    ugf, phase_margin = expected_margin(100, 20e3, 8e6)
    assert figures["icm_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert figures["icm_pm_deg"] == pytest.approx(phase_margin, abs=0.2)


def test_loop_without_common_mode_table_fails(folder):
    loop_table(os.path.join(folder, "loop_dm.dat"), 400, 30e3, 60e6, lambda f: 0.05)
    loop_table(os.path.join(folder, "loop_icm.dat"), 100, 20e3, 8e6, lambda f: 0.05)
    with pytest.raises(measure.MeasureError):
        measure.loop(folder)


def test_icmfb_unity_gain_margin(folder):
    rows = []
    for f in sweep(10, 1e10):
        gain = two_pole(f, 1000, 30e3, 40e6)
        rows.append([f, gain.real, gain.imag])
    write(os.path.join(folder, "icmfb_ac.dat"), ["frequency", "gain_re", "gain_im"], rows)
    figures = measure.icmfb_ac(folder)
    ugf, phase_margin = expected_margin(1000, 30e3, 40e6)
    assert figures["az_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["az_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert figures["az_pm_deg"] == pytest.approx(phase_margin, abs=0.2)


def test_icmfb_inverted_gain_fails(folder):
    rows = []
    for f in sweep(10, 1e10):
        gain = -two_pole(f, 1000, 30e3, 40e6)
        rows.append([f, gain.real, gain.imag])
    write(os.path.join(folder, "icmfb_ac.dat"), ["frequency", "gain_re", "gain_im"], rows)
    with pytest.raises(measure.MeasureError):
        measure.icmfb_ac(folder)


def noise_table(path, density, start=100, stop=100e6, pair=0.5):
    """The input pair's two devices each carry the given share of the output noise power."""
    rows = [[f, density(f), density(f) / 10, density(f) * math.sqrt(pair / 2), density(f) * math.sqrt(pair / 2)]
            for f in sweep(start, stop, 20)]
    write(path, ["frequency", "onoise_spectrum", "inoise_spectrum", "pair_p", "pair_n"], rows)


def test_noise_of_a_flat_spectrum(folder):
    noise_table(os.path.join(folder, "noise.dat"), lambda f: 1e-8)
    figures = measure.noise(folder)
    assert figures["out_noise_uv"] == pytest.approx(1e6 * math.sqrt(1e-16 * (100e6 - 100)), rel=1e-6)
    assert figures["in_noise_nv"] == pytest.approx(1.0, rel=1e-6)
    assert "pair_share_pct" not in figures


def test_noise_of_a_flicker_spectrum(folder):
    noise_table(os.path.join(folder, "noise.dat"), lambda f: math.sqrt(1e-12 / f))
    expected = 1e6 * math.sqrt(1e-12 * math.log(1e6))
    assert measure.noise(folder)["out_noise_uv"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("pair", [0.8, 0.5])
def test_noise_pair_share_of_a_flicker_spectrum(folder, pair):
    noise_table(os.path.join(folder, "noise_pair.dat"), lambda f: math.sqrt(1e-12 / f), pair=pair)
    figures = measure.noise_pair(folder)
    assert figures["pair_share_pct"] == pytest.approx(100 * pair, rel=1e-6)
    assert figures["out_noise_uv"] == pytest.approx(1e6 * math.sqrt(1e-12 * math.log(1e6)), rel=1e-6)


def test_noise_pair_without_the_pair_columns_fails(folder):
    write(os.path.join(folder, "noise_pair.dat"), ["frequency", "onoise_spectrum", "inoise_spectrum"],
          [[f, 1e-8, 1e-9] for f in sweep(100, 100e6, 20)])
    with pytest.raises(measure.MeasureError):
        measure.noise_pair(folder)


def test_noise_short_span_fails(folder):
    noise_table(os.path.join(folder, "noise.dat"), lambda f: 1e-8, stop=10e6)
    with pytest.raises(measure.MeasureError):
        measure.noise(folder)


def test_command_line_fails_without_tables(folder, capsys):
    assert measure.main(["transfer", folder]) == 1
    assert measure.main(["nokit", folder]) == 2


def startup_table(path, constants, stuck=False):
    """Each bias output rises after the ramp as 1 - exp(-(t - 10 us)/tau), with tau from constants."""
    names = ["time"] + [f"v({name})" for name in measure.BIAS_OUTPUTS]
    names += [f"ref_{name}" for name in measure.BIAS_OUTPUTS]
    rows = []
    for n in range(3001):
        time = n * 10e-9
        values = []
        for name in measure.BIAS_OUTPUTS:
            tau = constants[name]
            rise = 0.0 if stuck or time < 10e-6 else 1 - math.exp(-(time - 10e-6) / tau)
            values.append(0.8 * rise)
        rows.append([time] + values + [0.8] * len(values))
    write(path, names, rows)


@pytest.mark.parametrize("slow", ["vbn", "vicm"])
def test_startup_takes_the_last_output_to_settle(folder, slow):
    constants = {name: 0.5e-6 for name in measure.BIAS_OUTPUTS}
    constants[slow] = 0.8e-6
    startup_table(os.path.join(folder, "startup.dat"), constants)
    figures = measure.startup(folder)
    assert figures["settle_us"] == pytest.approx(0.8 * math.log(100), abs=0.01)


def test_stuck_bias_reads_the_run_length(folder):
    startup_table(os.path.join(folder, "startup.dat"), {name: 0.5e-6 for name in measure.BIAS_OUTPUTS}, stuck=True)
    assert measure.startup(folder)["settle_us"] == pytest.approx(30.0)


def test_startup_missing_reference_fails(folder):
    path = os.path.join(folder, "startup.dat")
    startup_table(path, {name: 0.5e-6 for name in measure.BIAS_OUTPUTS})
    with open(path) as handle:
        lines = handle.readlines()
    lines[0] = lines[0].replace("ref_vicm", "ref_other")
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(measure.MeasureError):
        measure.startup(folder)


def startup_current_table(path, istart, iref, end=30e-6):
    rows = [[n * end / 100, istart, iref] for n in range(101)]
    write(path, ["time", "istart", "ref_iref"], rows)


def test_startup_current_share(folder):
    startup_current_table(os.path.join(folder, "startup_current.dat"), 0.05e-6, 7.5e-6)
    figures = measure.startup_current(folder)
    assert figures["startup_pct"] == pytest.approx(100 * 0.05 / 7.5, rel=1e-6)
    assert figures["iref_ua"] == pytest.approx(7.5, rel=1e-6)


def test_startup_current_without_reference_or_ramp_fails(folder):
    path = os.path.join(folder, "startup_current.dat")
    startup_current_table(path, 0.05e-6, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.startup_current(folder)
    startup_current_table(path, 0.05e-6, 7.5e-6, end=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.startup_current(folder)
    os.remove(path)
    with pytest.raises(measure.MeasureError):
        measure.startup_current(folder)


SWITCH_COLUMNS = ["levels", "ron_in", "ron_short", "ron_exn", "ron_pre", "ron_az", "ron_az_o"]


@pytest.mark.parametrize("worst", [0, 14])
def test_switches_take_each_worst_level(folder, worst):
    rows = []
    for k in range(15):
        bump = 3000 if k == worst else 0
        rows.append([0.5 + 0.05 * k, 1000 + bump, 900 + 10 * k, 800, 700 + bump / 2, 600 + bump / 4, 300 + bump / 10])
    write(os.path.join(folder, "switches.dat"), SWITCH_COLUMNS, rows)
    figures = measure.switches(folder)
    assert figures["ron_in_max_kohm"] == pytest.approx(4.0)
    assert figures["ron_short_max_kohm"] == pytest.approx(1.04)
    assert figures["ron_pre_max_kohm"] == pytest.approx(2.2)
    assert figures["ron_az_max_kohm"] == pytest.approx(1.35)
    assert figures["ron_az_o_max_kohm"] == pytest.approx(0.6)
    assert figures["ron_max_kohm"] == pytest.approx(4.0)


def test_switches_worst_can_be_the_auto_zero_gate(folder):
    rows = [[0.5 + 0.05 * k, 1000, 1000, 1000, 1000, 5200 if k == 8 else 1500, 400] for k in range(15)]
    write(os.path.join(folder, "switches.dat"), SWITCH_COLUMNS, rows)
    assert measure.switches(folder)["ron_max_kohm"] == pytest.approx(5.2)


def test_switches_worst_can_be_the_gate_at_az(folder):
    rows = [[0.5 + 0.05 * k, 1000, 1000, 1000, 1000, 1500, 6100 if k == 3 else 400] for k in range(15)]
    write(os.path.join(folder, "switches.dat"), SWITCH_COLUMNS, rows)
    figures = measure.switches(folder)
    assert figures["ron_az_o_max_kohm"] == pytest.approx(6.1)
    assert figures["ron_max_kohm"] == pytest.approx(6.1)


def test_switches_without_the_gate_at_az_fail(folder):
    rows = [[0.5 + 0.05 * k, 1000, 1000, 1000, 1000, 1500] for k in range(15)]
    write(os.path.join(folder, "switches.dat"), SWITCH_COLUMNS[:-1], rows)
    with pytest.raises(measure.MeasureError):
        measure.switches(folder)


@pytest.mark.parametrize("worst", [0, 14])
def test_switch_leaf_takes_each_worst_level(folder, worst):
    rows = [[0.5 + 0.05 * k, 1000, 900 + 10 * k, 3100 if k == worst else 800, 700] for k in range(15)]
    write(os.path.join(folder, "switches.dat"), SWITCH_COLUMNS[:-2], rows)
    figures = measure.switch_leaf(folder)
    assert figures["ron_exn_max_kohm"] == pytest.approx(3.1)
    assert figures["ron_short_max_kohm"] == pytest.approx(1.04)
    assert figures["ron_max_kohm"] == pytest.approx(3.1)
    assert "ron_az_max_kohm" not in figures


def test_switch_leaf_missing_column_fails(folder):
    rows = [[0.5 + 0.05 * k, 1000, 1000, 1000] for k in range(15)]
    write(os.path.join(folder, "switches.dat"), SWITCH_COLUMNS[:4], rows)
    with pytest.raises(measure.MeasureError):
        measure.switch_leaf(folder)


def test_switches_negative_resistance_fails(folder):
    write(os.path.join(folder, "switches.dat"), SWITCH_COLUMNS,
          [[0.5, 1000, 1000, 1000, 1000, 1000, 1000], [0.55, -5, 1000, 1000, 1000, 1000, 1000]])
    with pytest.raises(measure.MeasureError):
        measure.switches(folder)


def range_tables(folder, icm_edges=(0.65, 0.93), out_edges=(-200e-6, 250e-6), reset_level=0.87):
    """Gains that fall linearly from 1000 at the centre to 0 at twice each edge's distance, so each edge is a half point."""
    def gain(x, centre, low, high):
        span = 2 * ((centre - low) if x < centre else (high - centre))
        return max(0.0, 1000 * (1 - abs(x - centre) / span))
    icm = [reset_level - 0.3 + 0.01 * k for k in range(61)]
    write(os.path.join(folder, "ota_icm_range.dat"), ["icm", "icm_gain"],
          [[x, gain(x, reset_level, *icm_edges)] for x in icm])
    vid = [-600e-6 + 10e-6 * k for k in range(121)]
    write(os.path.join(folder, "ota_out_range.dat"), ["vid", "outp_v", "outn_v", "out_gain"],
          [[x, 0.9 + 1000 * x, 0.9 - 1000 * x, gain(x, 0.0, *out_edges)] for x in vid])


def test_ota_range_finds_the_half_gain_points(folder):
    range_tables(folder)
    figures = measure.ota_range(folder)
    assert figures["icm_low_v"] == pytest.approx(0.65, abs=1e-9)
    assert figures["icm_high_v"] == pytest.approx(0.93, abs=1e-9)
    assert figures["icm_room_mv"] == pytest.approx(60.0, abs=1e-6)
    assert figures["output_low_v"] == pytest.approx(0.65, abs=1e-9)
    assert figures["output_high_v"] == pytest.approx(1.15, abs=1e-9)


def test_ota_range_with_the_edges_swapped_in_size(folder):
    range_tables(folder, icm_edges=(0.80, 0.97), out_edges=(-250e-6, 200e-6))
    figures = measure.ota_range(folder)
    assert figures["icm_low_v"] == pytest.approx(0.80, abs=1e-9)
    assert figures["icm_room_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["output_low_v"] == pytest.approx(0.65, abs=1e-9)
    assert figures["output_high_v"] == pytest.approx(1.15, abs=1e-9)


def test_ota_range_without_a_falling_gain_fails(folder):
    range_tables(folder, icm_edges=(0.65, 2.0))
    with pytest.raises(measure.MeasureError):
        measure.ota_range(folder)


def test_ota_range_missing_table_fails(folder):
    range_tables(folder)
    os.remove(os.path.join(folder, "ota_out_range.dat"))
    with pytest.raises(measure.MeasureError):
        measure.ota_range(folder)


def slew_table(folder, rate, start=20e-9):
    """Outputs that part at rate (volts a second, differential) from start until the rails."""
    rows = []
    for n in range(4001):
        time = n * 0.1e-9
        half = min(0.75, max(0.0, rate * (time - start) / 2))
        rows.append([time, 0.9 + half, 0.9 - half])
    write(os.path.join(folder, "ota_slew.dat"), ["time", "v(outp)", "v(outn)"], rows)


@pytest.mark.parametrize("rate", [60e6, 120e6])
def test_ota_slew_of_a_known_ramp(folder, rate):
    slew_table(folder, rate)
    assert measure.ota_slew(folder)["slew_v_per_us"] == pytest.approx(rate / 1e6, rel=1e-6)


def test_ota_slew_without_a_step_fails(folder):
    slew_table(folder, 60e6, start=1.0)
    with pytest.raises(measure.MeasureError):
        measure.ota_slew(folder)
