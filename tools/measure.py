#!/usr/bin/env python3
"""Usage: measure.py BENCH [FOLDER], where FOLDER holds the deck's wrdata tables ($SIGNOFF_DIR)."""

import cmath
import math
import os
import sys

PERIOD = 1e-6
RESET_READ = 470e-9
TRANSFER_START = 500e-9
TRANSFER_READ = 970e-9
TRANSFER_END = 980e-9
PERIODS = 6
OCM_SETTLED = 2e-3
OCM_STEADY = 0.2e-3
VEX = 0.9
VCM = 0.9  # the benches' vcm, against which the output common mode is read
DC_SPAN = 1e-12


class MeasureError(Exception):
    pass


def read_table(path, columns):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0]
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        table[name] = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name in columns:
            table[name].append(values[header.index(name)])
    if len(table[columns[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    scale = table[columns[0]]
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {columns[0]} is not ascending")
    return table


def at(xs, ys, x):
    if x < xs[0] or x > xs[-1]:
        raise MeasureError(f"{x:g} lies outside the table ({xs[0]:g} to {xs[-1]:g})")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    if xs[high] == xs[low]:
        return ys[high]
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def window(xs, ys, start, end):
    inside = [y for x, y in zip(xs, ys) if start <= x <= end]
    if not inside:
        raise MeasureError(f"no samples between {start:g} and {end:g}")
    return inside


def mean(xs, ys, start, end):
    """Time average by the trapezoid rule, with the end points interpolated."""
    points = [(start, at(xs, ys, start))]
    points += [(x, y) for x, y in zip(xs, ys) if start < x < end]
    points.append((end, at(xs, ys, end)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (end - start)


# charge transfer

TRANSFER_COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vsup)", "v(cfkit)", "v(xdut.exn)", "v(vcm)", "v(xdut.icmo)"]


class Unsettled(MeasureError):
    """A run measured in full whose output common mode never settled; figures holds what was read."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def first_settled(readings, step, last=None):
    """First period (from 1) within step of the one before, or None."""
    end = len(readings) if last is None else min(last, len(readings))
    for k in range(2, end + 1):
        if abs(readings[k - 1] - readings[k - 2]) < step:
            return k
    return None


def transfer_run(table):
    time = table["time"]
    ocm = [(p + n) / 2 for p, n in zip(table["v(outp)"], table["v(outn)"])]
    icm = [(p + n) / 2 for p, n in zip(table["v(inp)"], table["v(inn)"])]
    vod = [p - n for p, n in zip(table["v(outp)"], table["v(outn)"])]

    # every whole transfer period that the run holds
    count = int((time[-1] - TRANSFER_READ) / PERIOD + 1e-9)
    if count < PERIODS:
        raise MeasureError(f"the run holds {count} transfer periods, {PERIODS} needed")
    readings = [at(time, ocm, k * PERIOD + TRANSFER_READ) for k in range(1, count + 1)]

    # The transfer keeps the 2 mV rule and the sixth period at the latest. The end-point
    # slope drops the common mode, and moves by under 0.01 points from there to the period
    # that the output common mode reads.
    pick = first_settled(readings, OCM_SETTLED, PERIODS) or PERIODS

    start = pick * PERIOD
    icm_reset = at(time, icm, start + RESET_READ)
    excursion = window(time, icm, start + TRANSFER_START, start + TRANSFER_END)
    feedback = window(time, table["v(xdut.icmo)"], start + TRANSFER_START, start + TRANSFER_END)
    return {
        "period": pick,
        "ocm_periods": readings,
        "ocm_period": first_settled(readings, OCM_STEADY),
        "vod": at(time, vod, start + TRANSFER_READ),
        "icm_shift": at(time, icm, start + TRANSFER_READ) - icm_reset,
        "icm_peak": max(abs(value - icm_reset) for value in excursion),
        "idd": -mean(time, table["i(vsup)"], start, start + PERIOD),
        "cf": at(time, table["v(cfkit)"], start + TRANSFER_READ),
        "exn_error": at(time, table["v(xdut.exn)"], start + RESET_READ) - at(time, table["v(vcm)"], start + RESET_READ),
        "icmo_min": min(feedback),
        "icmo_max": max(feedback),
    }


def larger(first, second):
    return second if abs(second) > abs(first) else first


def steady_ocm(run):
    """The output common mode of the run's first period within 0.2 mV of the one before, else its last period's."""
    readings = run["ocm_periods"]
    return readings[(run["ocm_period"] or len(readings)) - 1] - VCM


def transfer(folder):
    positive = transfer_run(read_table(os.path.join(folder, "transfer_pos.dat"), TRANSFER_COLUMNS))
    negative = transfer_run(read_table(os.path.join(folder, "transfer_neg.dat"), TRANSFER_COLUMNS))
    if positive["cf"] <= 0:
        raise MeasureError("the kit's cf is not positive")

    # end-point slope against -vex/cf, so offset drops out
    slope = (positive["vod"] - negative["vod"]) / DC_SPAN
    ideal = -VEX / positive["cf"]
    error = 100 * (slope / ideal - 1)
    shift = larger(positive["icm_shift"], negative["icm_shift"])
    figures = {
        "error_pct": abs(error),
        "error_signed_pct": error,
        "icm_shift_mv": 1e3 * abs(shift),
        "icm_shift_signed_mv": 1e3 * shift,
        # what the end-point slope sees of the two runs' shifts
        "icm_shift_mean_mv": 1e3 * (positive["icm_shift"] + negative["icm_shift"]) / 2,
        "icm_peak_mv": 1e3 * max(positive["icm_peak"], negative["icm_peak"]),
        "idd_ma": 1e3 * max(positive["idd"], negative["idd"]),
        "ocm_mv": 1e3 * larger(steady_ocm(positive), steady_ocm(negative)),
        "vod_pos_mv": 1e3 * positive["vod"],
        "vod_neg_mv": 1e3 * negative["vod"],
        "exn_err_mv": 1e3 * abs(larger(positive["exn_error"], negative["exn_error"])),
        "icmfb_out_min_v": min(positive["icmo_min"], negative["icmo_min"]),
        "icmfb_out_max_v": max(positive["icmo_max"], negative["icmo_max"]),
        "period_pos": positive["period"],
        "period_neg": negative["period"],
        "ocm_period_pos": positive["ocm_period"] or 0,
        "ocm_period_neg": negative["ocm_period"] or 0,
        **{f"ocm_period{k}_mv": 1e3 * (value - VCM) for k, value in enumerate(positive["ocm_periods"], start=1)},
    }

    # A common mode still moving at the run's end has no steady value for the row to judge,
    # and a last reading that happens to lie inside the limit must not pass, so the run fails
    # with its figures printed and the last period's value as ocm_mv.
    if not positive["ocm_period"] or not negative["ocm_period"]:
        raise Unsettled(f"the output common mode moved by {1e3 * OCM_STEADY:g} mV or more in every period "
                        f"up to the last ({len(positive['ocm_periods'])})", figures)
    return figures


def offset(folder):
    run = transfer_run(read_table(os.path.join(folder, "offset.dat"), TRANSFER_COLUMNS))
    return {"out_offset_mv": 1e3 * run["vod"], "offset_period": run["period"]}


# frequency responses

def complex_column(table, name):
    return [complex(re, im) for re, im in zip(table[name + "_re"], table[name + "_im"])]


def unwrapped_phase(values):
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def crossing(frequency, values, level):
    """First frequency, interpolated in log f, at which values falls through level."""
    for k in range(1, len(values)):
        if values[k - 1] >= level > values[k]:
            share = (values[k - 1] - level) / (values[k - 1] - values[k])
            return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    raise MeasureError(f"the response never falls through {level:g}")


def ota_ac(folder):
    path = os.path.join(folder, "ota_ac.dat")
    table = read_table(path, ["frequency", "vod_re", "vod_im", "iin_re", "iin_im"])
    frequency = table["frequency"]
    vod = complex_column(table, "vod")
    gain_db = [20 * math.log10(abs(value)) for value in vod]
    phase = unwrapped_phase(vod)
    phase = [p - 360 * round(phase[0] / 360) for p in phase]
    iin = complex_column(table, "iin")
    current = at(frequency, [abs(value.imag) for value in iin], 1e6)
    return {
        "dc_gain_db": at(frequency, gain_db, 10),
        "ugf_mhz": crossing(frequency, gain_db, 0) / 1e6,
        "pole2_mhz": crossing(frequency, phase, -135) / 1e6,
        # half of the 1 V differential drive sits on each input
        "cin_ff": 1e15 * current / (2 * math.pi * 1e6 * 0.5),
    }


def band_edges(xs, gains, reference_x):
    """The span around reference_x over which the gain stays at or above half its value there."""
    centre = min(range(len(xs)), key=lambda k: abs(xs[k] - reference_x))
    half = gains[centre] / 2
    if half <= 0:
        raise MeasureError("no gain at the reference point")
    edges = []
    for step in (-1, 1):
        k = centre
        while 0 <= k + step < len(xs) and gains[k + step] >= half:
            k += step
        if not 0 <= k + step < len(xs):
            raise MeasureError("the gain stays above half to the end of the sweep")
        share = (gains[k] - half) / (gains[k] - gains[k + step])
        edges.append(xs[k] + share * (xs[k + step] - xs[k]))
    return edges


def ota_range(folder):
    icm_table = read_table(os.path.join(folder, "ota_icm_range.dat"), ["icm", "icm_gain"])
    out_table = read_table(os.path.join(folder, "ota_out_range.dat"), ["vid", "outp_v", "outn_v", "out_gain"])
    icm, icm_gain = icm_table["icm"], icm_table["icm_gain"]
    # the sweep is centred on the reset level
    reset_level = icm[len(icm) // 2]
    icm_low, icm_high = band_edges(icm, icm_gain, reset_level)
    vid = out_table["vid"]
    low_edge, high_edge = band_edges(vid, out_table["out_gain"], 0.0)
    ends = [at(vid, out_table[name], edge) for name in ("outp_v", "outn_v") for edge in (low_edge, high_edge)]
    return {
        "icm_low_v": icm_low,
        "icm_high_v": icm_high,
        "icm_room_mv": 1e3 * (icm_high - reset_level),
        "output_low_v": min(ends),
        "output_high_v": max(ends),
    }


SLEW_WINDOW = (0.6, 1.2)
SLEW_STEP_END = 300e-9


def ota_slew(folder):
    """Steepest differential slope while both outputs are inside the window, on the step's rising edge."""
    table = read_table(os.path.join(folder, "ota_slew.dat"), ["time", "v(outp)", "v(outn)"])
    time, outp, outn = table["time"], table["v(outp)"], table["v(outn)"]
    slopes = []
    for k in range(1, len(time)):
        if time[k] > SLEW_STEP_END or time[k] == time[k - 1]:
            continue
        inside = all(SLEW_WINDOW[0] <= value <= SLEW_WINDOW[1] for value in (outp[k - 1], outp[k], outn[k - 1], outn[k]))
        if inside:
            slopes.append(abs((outp[k] - outn[k]) - (outp[k - 1] - outn[k - 1])) / (time[k] - time[k - 1]))
    if len(slopes) < 3 or max(slopes) <= 0:
        raise MeasureError("the outputs never slewed through the window")
    return {"slew_v_per_us": max(slopes) / 1e6}


def tian(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    magnitude = [20 * math.log10(abs(value)) for value in gain]
    phase = unwrapped_phase(gain)
    phase = [p - 360 * round(phase[0] / 360) for p in phase]
    # tian's loop gain carries the feedback sign, so negative feedback starts near 0 degrees
    if abs(phase[0]) > 135:
        raise MeasureError("the loop gain starts near 180 degrees, which is positive feedback")
    ugf = crossing(frequency, magnitude, 0)
    return ugf, 180 + at([math.log(f) for f in frequency], phase, math.log(ugf))


LOOPS = [
    ("dm", "pm_deg", "loop_ugf_mhz"),
    ("cm", "cm_pm_deg", "cm_ugf_mhz"),
    ("icm", "icm_pm_deg", "icm_ugf_mhz"),
]


def loop(folder):
    figures = {}
    for mode, margin_name, ugf_name in LOOPS:
        path = os.path.join(folder, f"loop_{mode}.dat")
        table = read_table(path, ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
        gain = [tian(tv, ti) for tv, ti in zip(complex_column(table, "tv"), complex_column(table, "ti"))]
        ugf, phase_margin = margin(table["frequency"], gain)
        figures[margin_name] = phase_margin
        figures[ugf_name] = ugf / 1e6
    return figures


def icmfb_ac(folder):
    path = os.path.join(folder, "icmfb_ac.dat")
    table = read_table(path, ["frequency", "gain_re", "gain_im"])
    gain = complex_column(table, "gain")
    ugf, phase_margin = margin(table["frequency"], gain)
    return {
        "az_gain_db": 20 * math.log10(abs(at(table["frequency"], [abs(value) for value in gain], 10))),
        "az_ugf_mhz": ugf / 1e6,
        "az_pm_deg": phase_margin,
    }


def power_law_integral(frequency, density):
    """Integral of density squared over frequency, exact where the density is a power law."""
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency, frequency[1:], density, density[1:]):
        p1, p2 = s1 * s1, s2 * s2
        if p1 <= 0 or p2 <= 0:
            total += (f2 - f1) * (p1 + p2) / 2
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def noise_figures(path, pair_columns):
    table = read_table(path, ["frequency", "onoise_spectrum", "inoise_spectrum"] + pair_columns)
    frequency = table["frequency"]
    if frequency[0] > 100 * 1.001 or frequency[-1] < 100e6 * 0.999:
        raise MeasureError(f"{path}: the spectrum does not span 100 Hz to 100 MHz")
    total = power_law_integral(frequency, table["onoise_spectrum"])
    if total <= 0:
        raise MeasureError(f"{path}: no output noise")
    figures = {
        "out_noise_uv": 1e6 * math.sqrt(total),
        "in_noise_nv": 1e9 * at(frequency, table["inoise_spectrum"], 1e6),
    }
    if pair_columns:
        pair = sum(power_law_integral(frequency, table[name]) for name in pair_columns)
        figures["pair_share_pct"] = 100 * pair / total
    return figures


def noise(folder):
    return noise_figures(os.path.join(folder, "noise.dat"), [])


def noise_pair(folder):
    return noise_figures(os.path.join(folder, "noise_pair.dat"), ["pair_p", "pair_n"])


# bias start-up

RAMP_END = 10e-6
SETTLE_BAND = 0.01
BIAS_OUTPUTS = ["vbn", "vbnc", "vbpc", "vbp", "vicm"]


def startup(folder):
    path = os.path.join(folder, "startup.dat")
    columns = ["time"] + [f"v({name})" for name in BIAS_OUTPUTS]
    columns += [f"ref_{name}" for name in BIAS_OUTPUTS]
    table = read_table(path, columns)
    time = table["time"]
    if time[-1] <= RAMP_END:
        raise MeasureError(f"{path}: the run ends before the ramp does")

    # each output's entry into the band for good; one still outside at the end never settled
    settled = 0.0
    for name in BIAS_OUTPUTS:
        values, reference = table[f"v({name})"], table[f"ref_{name}"][-1]
        if reference == 0:
            raise MeasureError(f"{path}: the reference of {name} is zero")
        error = [abs(value / reference - 1) for value in values]
        if error[-1] > SETTLE_BAND:
            settled = time[-1]
            break
        last = max((k for k, value in enumerate(error) if value > SETTLE_BAND), default=None)
        if last is None:
            continue
        share = (error[last] - SETTLE_BAND) / (error[last] - error[last + 1])
        settled = max(settled, time[last] + share * (time[last + 1] - time[last]))
    return {"settle_us": time[-1] * 1e6 if settled >= time[-1] else max(0.0, settled - RAMP_END) * 1e6}


def startup_current(folder):
    """The start-up branch's current at the end of the run, as a share of the reference's."""
    path = os.path.join(folder, "startup_current.dat")
    table = read_table(path, ["time", "istart", "ref_iref"])
    if table["time"][-1] <= RAMP_END:
        raise MeasureError(f"{path}: the run ends before the ramp does")
    if table["ref_iref"][-1] <= 0:
        raise MeasureError(f"{path}: the reference operating point has no current")
    return {
        "startup_pct": 100 * table["istart"][-1] / table["ref_iref"][-1],
        "iref_ua": 1e6 * table["ref_iref"][-1],
    }


# switches

SWITCHES = ["in", "short", "exn", "pre", "az", "az_o"]
LEAF_SWITCHES = ["in", "short", "exn", "pre"]


def on_resistance(folder, names):
    """Worst on-resistance of each named switch over the passed levels, and of them all."""
    path = os.path.join(folder, "switches.dat")
    table = read_table(path, ["levels"] + [f"ron_{name}" for name in names])
    figures = {}
    for name in names:
        if any(value <= 0 for value in table[f"ron_{name}"]):
            raise MeasureError(f"{path}: a resistance of the {name} switch is not positive")
        figures[f"ron_{name}_max_kohm"] = max(table[f"ron_{name}"]) / 1e3
    figures["ron_max_kohm"] = max(figures.values())
    return figures


def switches(folder):
    return on_resistance(folder, SWITCHES)


def switch_leaf(folder):
    """The switch leaf alone, which holds no auto-zero gate."""
    return on_resistance(folder, LEAF_SWITCHES)


# power-up under the sequencer

POWERUP_DC = 0.5e-12
POWERUP_COLUMNS = ["time", "v(vdd)", "v(outp)", "v(outn)", "v(ready)", "v(rst)", "v(xfer)", "v(preset)", "v(cfkit)",
                   "v(inp)", "v(inn)"]


def edges(time, values, supply, start, sign=1):
    """Times after start at which values rises (sign 1) or falls (-1) through half the supply."""
    found = []
    for k in range(1, len(time)):
        if time[k] <= start:
            continue
        previous, now = sign * (values[k - 1] - supply[k - 1] / 2), sign * (values[k] - supply[k] / 2)
        if previous < 0 <= now:
            found.append(time[k - 1] + previous / (previous - now) * (time[k] - time[k - 1]))
    return found


def powerup(folder):
    path = os.path.join(folder, "powerup.dat")
    table = read_table(path, POWERUP_COLUMNS)
    time, supply = table["time"], table["v(vdd)"]
    if time[-1] <= RAMP_END:
        raise MeasureError(f"{path}: the run ends before the ramp does")

    # ready counts from its last rise, and only if it stays up to the end
    ready = edges(time, table["v(ready)"], supply, RAMP_END)
    if not ready or table["v(ready)"][-1] < supply[-1] / 2:
        raise MeasureError(f"{path}: ready never rises after the ramp")
    ready_time = ready[-1]
    if at(time, table["v(rst)"], ready_time) < at(time, supply, ready_time) / 2:
        raise MeasureError(f"{path}: rst is low when ready rises")
    transfers = edges(time, table["v(xfer)"], supply, RAMP_END)
    early = [edge for edge in transfers if edge < ready_time]
    later = [edge for edge in transfers if edge >= ready_time]
    if not later:
        raise MeasureError(f"{path}: no transfer after ready")
    read = later[0] + TRANSFER_READ - TRANSFER_START
    if read > time[-1]:
        raise MeasureError(f"{path}: the run ends before the first transfer is read")

    cf = at(time, table["v(cfkit)"], read)
    if cf <= 0:
        raise MeasureError("the kit's cf is not positive")
    vod = at(time, table["v(outp)"], read) - at(time, table["v(outn)"], read)
    ocm = (at(time, table["v(outp)"], read) + at(time, table["v(outn)"], read)) / 2
    error = 100 * (vod / (-POWERUP_DC * VEX / cf) - 1)
    preset = edges(time, table["v(preset)"], supply, RAMP_END, -1)
    if not preset:
        raise MeasureError(f"{path}: preset never falls after the ramp")

    # the inputs' common mode in each whole transfer period after ready, from its reset
    # level 30 ns before ph2 rises, over the phase that the excitation follows
    icm = [(p + n) / 2 for p, n in zip(table["v(inp)"], table["v(inn)"])]
    peaks = []
    for edge in later:
        start = round((edge - TRANSFER_START) / PERIOD) * PERIOD
        if start + TRANSFER_END > time[-1]:
            break
        level = at(time, icm, start + RESET_READ)
        peaks.append(max(abs(value - level) for value in window(time, icm, start + TRANSFER_START, start + TRANSFER_END)))
    if not peaks:
        raise MeasureError(f"{path}: the run ends before a whole transfer after ready")
    return {
        "ready_us": 1e6 * ready_time,
        "preset_end_us": 1e6 * preset[-1],
        "early_transfers": len(early),
        "first_transfer_us": 1e6 * later[0],
        "first_vod_mv": 1e3 * vod,
        "first_ocm_mv": 1e3 * (ocm - VCM),
        "first_error_pct": abs(error),
        "first_error_signed_pct": error,
        "icm_peak_mv": 1e3 * max(peaks),
        "transfers_read": len(peaks),
    }


BENCHES = {"transfer": transfer, "offset": offset, "ota_ac": ota_ac, "ota_range": ota_range, "ota_slew": ota_slew, "loop": loop, "noise": noise, "noise_pair": noise_pair, "startup": startup, "startup_current": startup_current, "switches": switches, "switch_leaf": switch_leaf, "icmfb_ac": icmfb_ac, "powerup": powerup}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: no folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except Unsettled as error:
        show(error.figures)
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
