"""Waveform measurements for the Nouqad oscillator testbenches."""

import argparse
import gzip
import os
import re
import shutil
import sys
import warnings
import zlib
from pathlib import Path

import numpy as np

WINDOW = 20e-9
MIN_AMPLITUDE = 0.25
MAX_MISMATCH = 5e-4
MAX_DRIFT_DEG = 0.2
BAND_DEG = (85.0, 95.0)
MAX_KICK_DEG = 1.0
KICK_CYCLES = 5
KICK_WINDOW = 5e-9
AMPLITUDE_CENTER = 0.8
NOMINAL_HZ = 2e9
STOP_TOLERANCE = 1e-6
SUPPLY_STEP_V = (0.009, 0.051)
MAX_CONTROL_STEP_V = 1e-3
MAX_PUSHING_SPREAD = 5.0
SEQ_MARGIN = 0.1
MAX_STANDBY_DRIFT = 0.05
MAX_STANDBY_SWING_V = 0.01

OUTPUTS = ("out_ip", "out_in", "out_qp", "out_qn")
TANKS = ("i_p", "i_n", "q_p", "q_n")
PINS = ("control", "control_current", "iref_pin")
LOG_NAME = "run.log"
LOG_ERROR = re.compile(
    r"error|timestep too small|aborted|singular matrix|no convergence|fatal",
    re.IGNORECASE,
)


class MeasureError(Exception):
    pass


# Input files

def read_waves(path):
    """Columns of a wrdata file, or of its gzip copy NAME.gz where NAME itself is gone."""
    path = Path(path)
    if not path.is_file() and packed(path).is_file():
        path = packed(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    opener = gzip.open if path.suffix == ".gz" else open
    try:
        with opener(path, "rt") as handle:
            lines = handle.read().splitlines()
    except (OSError, EOFError, zlib.error, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read: {error}") from None
    names = lines[0].split() if lines else []
    if not names:
        raise MeasureError(f"{path}: file is empty or has no header")
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not 'time'")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: header repeats a column name")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(lines[1:], ndmin=2, comments=None)
        if data.size and data.shape[1] != len(names):
            raise ValueError
    except ValueError:
        raise MeasureError(f"{path}: {first_bad_line(lines, len(names))}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: data holds a non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return {name: data[:, column] for column, name in enumerate(names)}


def packed(path):
    return path.with_name(path.name + ".gz")


def compress(directory, names):
    """Replace each measured wrdata file by its gzip copy NAME.gz (level 1, about a third
    of the text), so that a run keeps its waveforms for a look without filling the disk."""
    for name in names:
        path = Path(directory) / name
        if not path.is_file() and packed(path).is_file():
            continue  # measured from its gzip copy, or named twice
        try:
            with open(path, "rb") as source, gzip.open(packed(path), "wb", compresslevel=1) as target:
                shutil.copyfileobj(source, target)
        except OSError as error:
            if packed(path).is_file():
                packed(path).unlink()  # a part-written copy; the plain file stays
            raise MeasureError(f"{path}: cannot be compressed: {error}") from None
        path.unlink()


def first_bad_line(lines, width):
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"line {number} has {len(fields)} fields, expected {width}"
        try:
            [float(field) for field in fields]
        except ValueError:
            return f"line {number} holds a non-numeric field"
    return "data could not be parsed"


def check_log(path):
    if not path.is_file():
        raise MeasureError(f"{path}: simulator log is missing")
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if LOG_ERROR.search(line):
                raise MeasureError(f"{path}:{number}: simulator reported: {line.strip()}")


def load_run(directory, name, stop, needed=OUTPUTS + TANKS):
    path = Path(directory) / name
    waves = read_waves(path)
    missing = [column for column in needed if column not in waves]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {' '.join(missing)}")

    last = waves["time"][-1]
    if abs(last - stop) > STOP_TOLERANCE * stop:
        raise MeasureError(f"{path}: run ends at {last:.6g} s, not at the stop time {stop:.6g} s")

    check_log(path.parent / LOG_NAME)
    return waves


def select(waves, start, stop, label):
    time = waves["time"]
    if time[0] > start * (1 + STOP_TOLERANCE) or time[-1] < stop * (1 - STOP_TOLERANCE):
        raise MeasureError(f"{label}: data does not cover {start:.6g} s to {stop:.6g} s")
    first = np.searchsorted(time, start, side="left")
    last = np.searchsorted(time, stop, side="right")
    return {name: values[first:last] for name, values in waves.items()}


# Signal measures

def time_mean(time, values):
    area = np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2
    return area / (time[-1] - time[0])


def rising_crossings(time, signal, level=None):
    if level is None:
        level = periodic_mean(time, signal)
    index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periodic_mean(time, signal):
    """Mean over the whole periods between the first and last rising crossing of the plain mean.

    A window that ends part way through a period pulls the plain mean off the centre of the
    wave by up to a few mV, which moves the crossings by a few tenths of a degree.
    """
    level = time_mean(time, signal)
    index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    if len(index) < 2 or index[-1] - index[0] < 2:
        return level
    span = slice(index[0], index[-1] + 1)
    return time_mean(time[span], signal[span])


def cycle_mean(time, values, crossings):
    """Mean over the whole cycles between the first and last crossing, which cancels ripple at the
    carrier and its harmonics."""
    span = (time >= crossings[0]) & (time <= crossings[-1])
    inside = np.concatenate(([crossings[0]], time[span], [crossings[-1]]))
    return time_mean(inside, np.interp(inside, time, values))


def frequency(crossings, label):
    if len(crossings) < 3:
        raise MeasureError(f"{label}: too few zero crossings to measure a frequency")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def wrap_degrees(angle):
    return 180.0 - np.mod(180.0 - angle, 360.0)


def phase_offsets(i_cross, q_cross, period):
    """Phase of I over Q for each I crossing, with the delay to the nearest Q crossing."""
    if len(q_cross) == 0:
        return np.zeros(len(i_cross)), np.full(len(i_cross), np.inf)
    index = np.searchsorted(q_cross, i_cross)
    before = q_cross[np.clip(index - 1, 0, len(q_cross) - 1)]
    after = q_cross[np.clip(index, 0, len(q_cross) - 1)]
    nearest = np.where(np.abs(after - i_cross) < np.abs(i_cross - before), after, before)
    delay = nearest - i_cross
    return wrap_degrees(360.0 * delay / period), delay


def amplitude(values):
    return (values.max() - values.min()) / 2


def differential(waves, positive, negative):
    return waves[positive] - waves[negative]


# Steady-state window (rules 3 to 6)

def analyze(waves, stop, label, phase_nodes=OUTPUTS):
    start = stop - WINDOW
    part = select(waves, start, stop, label)
    time = part["time"]

    amplitude_i = amplitude(differential(part, "i_p", "i_n"))
    amplitude_q = amplitude(differential(part, "q_p", "q_n"))
    if min(amplitude_i, amplitude_q) < MIN_AMPLITUDE:
        raise MeasureError(
            f"{label}: tank amplitude I {amplitude_i:.3f} V, Q {amplitude_q:.3f} V "
            f"is under {MIN_AMPLITUDE} V (dead pair)")

    i_pos, i_neg, q_pos, q_neg = phase_nodes
    i_cross = rising_crossings(time, differential(part, i_pos, i_neg))
    q_cross = rising_crossings(time, differential(part, q_pos, q_neg))
    freq_i = frequency(i_cross, label + " I")
    freq_q = frequency(q_cross, label + " Q")
    phases, _ = phase_offsets(i_cross, q_cross, 1.0 / freq_i)
    phase = phases.mean()

    problems = []
    mismatch = abs(freq_i - freq_q) / (0.5 * (freq_i + freq_q))
    if mismatch > MAX_MISMATCH:
        problems.append(f"I at {freq_i / 1e9:.6f} GHz and Q at {freq_q / 1e9:.6f} GHz "
                        f"differ by {100 * mismatch:.4f} %")
    if len(set(np.sign(phases))) != 1:
        problems.append("sequence changes inside the window")

    middle = stop - WINDOW / 2
    early, late = phases[i_cross < middle], phases[i_cross >= middle]
    if len(early) == 0 or len(late) == 0:
        problems.append("a half window holds no I crossing")
    elif abs(late.mean() - early.mean()) > MAX_DRIFT_DEG:
        problems.append(f"phase drifts by {late.mean() - early.mean():+.3f} deg "
                        f"between the two 10 ns halves")
    if problems:
        raise MeasureError(f"{label}: " + "; ".join(problems))

    result = {
        "freq_ghz": freq_i / 1e9,
        "amplitude_i": amplitude_i,
        "amplitude_q": amplitude_q,
        "phase_deg": phase,
        "phase_error_deg": abs(abs(phase) - 90.0),
        "sequence": 1 if phase > 0 else -1,
    }
    if "psupply" in part:
        result["power_mw"] = 1e3 * time_mean(time, part["psupply"])
    for name in PINS:
        if name in part:
            result[name] = cycle_mean(time, part[name], i_cross)
    if any(name.startswith("vdev_") for name in part):
        result["vdev_max_v"] = device_peak(part)
    return result


# Start-up cycles

def cycles(waves, stop, label):
    """Per I cycle start time, end time, phase and band flag over the whole run."""
    final = select(waves, stop - WINDOW, stop, label)
    time = waves["time"]
    signals = []
    for positive, negative in (("out_ip", "out_in"), ("out_qp", "out_qn")):
        # Take the crossing level from the settled window, because the mean of
        # the whole run is pulled off by the start-up transient.
        level = time_mean(final["time"], differential(final, positive, negative))
        signals.append(rising_crossings(time, differential(waves, positive, negative), level))
    i_cross, q_cross = signals
    if len(i_cross) < 2:
        raise MeasureError(f"{label}: too few I crossings")

    begin, end = i_cross[:-1], i_cross[1:]
    period = end - begin
    phases, delay = phase_offsets(begin, q_cross, period)
    present = np.abs(delay) <= period / 2

    edges = np.searchsorted(time, i_cross)
    inband = present & (np.abs(phases) >= BAND_DEG[0]) & (np.abs(phases) <= BAND_DEG[1])
    for positive, negative in (("i_p", "i_n"), ("q_p", "q_n")):
        tank = differential(waves, positive, negative)[: edges[-1]]
        swing = (np.maximum.reduceat(tank, edges[:-1]) - np.minimum.reduceat(tank, edges[:-1])) / 2
        inband &= swing >= MIN_AMPLITUDE
    return begin, end, phases, present, inband


def time_to_quadrature(waves, start, stop, label):
    begin, _, phases, _, inband = cycles(waves, stop, label)
    final = begin >= stop - WINDOW
    if not final.any():
        raise MeasureError(f"{label}: no I cycle in the final window")
    if not inband[final].all():
        worst = phases[final][~inband[final]][0]
        raise MeasureError(f"{label}: phase leaves 90 +/- 5 deg in the final window "
                           f"(first bad cycle at {worst:+.2f} deg)")

    candidates = np.flatnonzero(begin >= start)
    if len(candidates) == 0:
        raise MeasureError(f"{label}: no I cycle after {start:.6g} s")
    outside = candidates[~inband[candidates]]
    first = outside[-1] + 1 if len(outside) else candidates[0]
    return begin[first] - start


def kick_phase(waves, kick, label):
    # Take the crossing level from the cycles before the kick, not from the settled window:
    # the outputs' mean shifts between the even mode and quadrature, and on the drawn core the
    # settled level put up to 0.6 deg on an in-phase pair.
    part = select(waves, kick - KICK_WINDOW, kick, label)
    time = part["time"]
    signals = []
    for positive, negative in (("out_ip", "out_in"), ("out_qp", "out_qn")):
        crossings = rising_crossings(time, differential(part, positive, negative))
        if len(crossings) < 2:
            raise MeasureError(f"{label} {positive[4].upper()}: too few crossings before the kick")
        signals.append(crossings)
    i_cross, q_cross = signals

    begin, end = i_cross[:-1][-KICK_CYCLES:], i_cross[1:][-KICK_CYCLES:]
    period = end - begin
    phases, delay = phase_offsets(begin, q_cross, period)
    if len(begin) < KICK_CYCLES or not (np.abs(delay) <= period / 2).all():
        raise MeasureError(f"{label}: fewer than {KICK_CYCLES} whole I/Q cycles before the kick")
    return phases.mean()


# Sequence output and power-down

def device_peak(waves):
    """Largest device voltage of the vdev_ columns over the waves given."""
    devices = [name for name in waves if name.startswith("vdev_")]
    if not devices:
        raise MeasureError("no vdev_ columns")
    return max(np.abs(waves[name]).max() for name in devices)


def seq_reading(waves, stop, release, label):
    """Final bit on seq, and the time from which seq stays within its margin of that rail."""
    if "seq" not in waves or "supply" not in waves:
        raise MeasureError(f"{label}: reading seq needs the seq and supply columns")
    final = select(waves, stop - WINDOW, stop, label)
    supply = time_mean(final["time"], final["supply"])
    margin = SEQ_MARGIN * supply
    if (final["seq"] >= supply - margin).all():
        bit, rail = 1, supply
    elif (final["seq"] <= margin).all():
        bit, rail = 0, 0.0
    else:
        raise MeasureError(f"{label}: seq is not settled at either rail in the final window "
                           f"({final['seq'].min():.3f} to {final['seq'].max():.3f} V)")
    time = waves["time"]
    outside = np.flatnonzero((time >= release) & (np.abs(waves["seq"] - rail) > margin))
    settled = time[outside[-1] + 1] if len(outside) else release
    return bit, settled


def sequence_run(directory, name, intended, stop, needed=OUTPUTS + TANKS):
    """Label, waves and steady-state figures of a run brought up in the intended sequence
    (1: I leading Q, -1: I lagging), which fails if the run came up in the other one."""
    label = str(Path(directory) / name)
    waves = load_run(directory, name, stop, needed)
    result = analyze(waves, stop, label)
    if result["sequence"] != intended:
        raise MeasureError(f"{label}: came up with I {'leading' if intended < 0 else 'lagging'} "
                           f"Q, so this run does not test the intended sequence")
    return label, waves, result


def bench_sequence(directory, lead_name, lag_name, stop, release):
    """seq against the sequence measured from the outputs, for one run brought up in each
    sequence, and the time from entering the 5 deg band to seq settling."""
    figures = {}
    disagreements = 0
    delays = []
    for name, intended, tag in ((lead_name, 1, "lead"), (lag_name, -1, "lag")):
        label, waves, result = sequence_run(directory, name, intended, stop,
                                            OUTPUTS + TANKS + ("seq", "supply"))
        band = release + time_to_quadrature(waves, release, stop, label)
        bit, settled = seq_reading(waves, stop, release, label)
        disagreements += int(bit != (result["sequence"] > 0))
        delays.append(max(0.0, settled - band))
        figures[f"seq_{tag}"] = bit
        figures[f"t_band_{tag}_ns"] = (band - release) * 1e9
        figures[f"t_seq_{tag}_ns"] = (settled - release) * 1e9
    return {"disagreements": disagreements, "seq_time_ns": max(delays) * 1e9, **figures}


def bench_phase_sequences(directory, lead_name, lag_name, stop):
    """I/Q phase error of one run brought up in each sequence, and the worse of the two."""
    figures = {}
    for name, intended, tag in ((lead_name, 1, "lead"), (lag_name, -1, "lag")):
        _, _, result = sequence_run(directory, name, intended, stop)
        figures[f"phase_error_{tag}_deg"] = result["phase_error_deg"]
        figures[f"freq_{tag}_ghz"] = result["freq_ghz"]
    return {"phase_error_deg": max(figures["phase_error_lead_deg"], figures["phase_error_lag_deg"]),
            **figures}


def bench_wake(directory, name, stop, release):
    """Time to quadrature after pd falls, seq afterwards, and the device voltages of the run."""
    label = str(Path(directory) / name)
    waves = load_run(directory, name, stop, OUTPUTS + TANKS + ("seq", "supply"))
    result = analyze(waves, stop, label)
    wake = time_to_quadrature(waves, release, stop, label)
    bit, settled = seq_reading(waves, stop, release, label)
    return {
        "t_wake_ns": wake * 1e9,
        "disagreements": int(bit != (result["sequence"] > 0)),
        "seq": bit,
        "sequence": result["sequence"],
        "seq_time_ns": max(0.0, settled - release - wake) * 1e9,
        "vdev_max_v": device_peak(waves),
    }


def bench_standby(directory, name, stop, window):
    """Supply current with pd high, averaged over the last window of the run."""
    label = str(Path(directory) / name)
    waves = load_run(directory, name, stop, TANKS + ("seq", "supply", "supply_current", "iref_pin"))
    part = select(waves, stop - window, stop, label)
    time = part["time"]
    middle = stop - window / 2
    halves = [time_mean(time[keep], part["supply_current"][keep])
              for keep in (time <= middle, time >= middle)]
    current = time_mean(time, part["supply_current"])
    if abs(halves[1] - halves[0]) > MAX_STANDBY_DRIFT * abs(current):
        raise MeasureError(f"{label}: standby current moves from {1e6 * halves[0]:.4f} to "
                           f"{1e6 * halves[1]:.4f} uA across the window (not settled)")
    swing = max(amplitude(differential(part, "i_p", "i_n")), amplitude(differential(part, "q_p", "q_n")))
    if swing > MAX_STANDBY_SWING_V:
        raise MeasureError(f"{label}: tanks swing {1e3 * swing:.1f} mV in power-down")
    supply = time_mean(time, part["supply"])
    if part["seq"].max() > SEQ_MARGIN * supply:
        raise MeasureError(f"{label}: seq reaches {part['seq'].max():.3f} V in power-down")
    return {
        "standby_ua": current * 1e6,
        "iref_pin_v": time_mean(time, part["iref_pin"]),
        "tank_swing_mv": swing * 1e3,
        "seq_v": part["seq"].max(),
    }


# Benches

def farthest_from_center(values):
    return max(values, key=lambda value: abs(value - AMPLITUDE_CENTER))


def bench_tune(directory, names, stop):
    if len(names) < 2:
        raise MeasureError("the tuning range needs runs at two controls or more")
    results = []
    for name in names:
        waves = load_run(directory, name, stop, OUTPUTS + TANKS + ("psupply",) + PINS)
        result = analyze(waves, stop, str(Path(directory) / name))
        # the first row is the operating point only when the run is saved from time zero
        if waves["time"][0] != 0.0:
            raise MeasureError(f"{Path(directory) / name}: saved from {waves['time'][0]:.6g} s, "
                               "not from the operating point")
        result["control_current_op"] = waves["control_current"][0]
        if "seq" in waves:
            try:
                result["seq"], _ = seq_reading(waves, stop, 0.0, str(Path(directory) / name))
            except MeasureError:
                result["seq"] = None
        results.append(result)

    with_devices = ["vdev_max_v" in result for result in results]
    if any(with_devices) and not all(with_devices):
        raise MeasureError("vdev_ columns are present in some tune runs only")

    frequencies = [result["freq_ghz"] for result in results]
    figures = {
        "f_min_ghz": min(frequencies),
        "f_max_ghz": max(frequencies),
        "tuning_pct": (max(frequencies) - min(frequencies)) * 1e9 / NOMINAL_HZ * 100,
        "amplitude_v": farthest_from_center(
            [result[key] for result in results for key in ("amplitude_i", "amplitude_q")]),
        "phase_error_deg": max(result["phase_error_deg"] for result in results),
        "power_mw": max(result["power_mw"] for result in results),
    }
    for index, result in enumerate(results):
        figures[f"sequence_{index}"] = result["sequence"]
    # seq, where the tune runs carry the sequence detector: a run whose seq has not settled at a
    # rail counts as a disagreement
    if "seq" in results[0]:
        figures["seq_disagreements"] = sum(result["seq"] != (result["sequence"] > 0)
                                           for result in results)
    if all(with_devices):
        figures["vdev_max_v"] = max(result["vdev_max_v"] for result in results)
    for key in ("freq_ghz", "amplitude_i", "amplitude_q", "phase_deg"):
        for index, result in enumerate(results):
            figures[f"{key}_{index}"] = result[key]

    # pin levels
    # The control current is read at the top control, where the varactor junctions conduct most.
    # The DC figure is the operating point's. The mean over the read window adds what the swing
    # rectifies, but the bank's charge is still settling there with a time constant near 80 ns.
    figures["iref_pin_v"] = max(result["iref_pin"] for result in results)
    top = max(results, key=lambda result: result["control"])
    figures["vcont_top_v"] = top["control"]
    figures["vcont_current_na"] = 1e9 * top["control_current_op"]
    figures["vcont_current_window_na"] = 1e9 * top["control_current"]
    for index, result in enumerate(results):
        figures[f"vcont_current_na_{index}"] = 1e9 * result["control_current_op"]
    return figures


def span_frequencies(waves, stop, periods, label):
    """Frequency of the I tank over the last two spans of periods, with the supply and control
    over the last span. Q must run at the same frequency."""
    time = waves["time"]
    result = {}
    for core in ("i", "q"):
        tank = differential(waves, f"{core}_p", f"{core}_n")
        crossings = rising_crossings(time, tank)
        if len(crossings) < 2 * periods + 1:
            raise MeasureError(f"{label} {core.upper()}: {max(len(crossings) - 1, 0)} whole periods "
                               f"saved, {2 * periods} needed")
        last = crossings[-periods - 1:]
        earlier = crossings[-2 * periods - 1:-periods]
        swing = amplitude(tank[time >= earlier[0]])
        if swing < MIN_AMPLITUDE:
            raise MeasureError(f"{label} {core.upper()}: tank amplitude {swing:.3f} V is under "
                               f"{MIN_AMPLITUDE} V (dead pair)")
        result[core] = (periods / (earlier[-1] - earlier[0]), periods / (last[-1] - last[0]))
        if core == "i":
            result["supply"] = cycle_mean(time, waves["supply"], last)
            result["control"] = cycle_mean(time, waves["control"], last)

    mismatch = abs(result["i"][1] - result["q"][1]) / (0.5 * (result["i"][1] + result["q"][1]))
    if mismatch > MAX_MISMATCH:
        raise MeasureError(f"{label}: I at {result['i'][1] / 1e9:.6f} GHz and Q at "
                           f"{result['q'][1] / 1e9:.6f} GHz differ by {100 * mismatch:.4f} %")
    return {"spans": np.array(result["i"]), "supply": result["supply"],
            "control": result["control"]}


def bench_pushing(directory, names, stop, periods):
    """Supply pushing from runs in pairs, each pair one control at two supplies.

    Both runs of a pair start from their operating points with the same noise, so the slow
    settling of the gate bias is common to both and drops out of the difference. The difference
    must agree over the last two spans of periods.
    """
    if not names or len(names) % 2:
        raise MeasureError("pushing needs runs in pairs, one pair per control")
    figures = {}
    worst = None
    for index in range(len(names) // 2):
        first, second = names[2 * index:2 * index + 2]
        low, high = [span_frequencies(load_run(directory, name, stop, TANKS + ("supply", "control")),
                                      stop, periods, str(Path(directory) / name))
                     for name in (first, second)]
        label = f"{Path(directory) / first} and {second}"
        step = high["supply"] - low["supply"]
        if not SUPPLY_STEP_V[0] <= abs(step) <= SUPPLY_STEP_V[1]:
            raise MeasureError(f"{label}: supplies {1e3 * abs(step):.1f} mV apart, outside "
                               f"{1e3 * SUPPLY_STEP_V[0]:.0f} to {1e3 * SUPPLY_STEP_V[1]:.0f} mV")
        if abs(high["control"] - low["control"]) > MAX_CONTROL_STEP_V:
            raise MeasureError(f"{label}: controls {low['control']:.4f} V and "
                               f"{high['control']:.4f} V differ")
        earlier, pushing = (high["spans"] - low["spans"]) / step / 1e6
        if abs(pushing - earlier) > MAX_PUSHING_SPREAD:
            raise MeasureError(f"{label}: pushing is {earlier:.1f} then {pushing:.1f} MHz/V over "
                               f"the last two spans of {periods} periods (not settled)")
        figures[f"control_v_{index}"] = low["control"]
        figures[f"freq_ghz_{index}"] = low["spans"][1] / 1e9
        figures[f"pushing_mhz_per_v_{index}"] = pushing
        if worst is None or abs(pushing) > abs(worst):
            worst = pushing
    return {"pushing_mhz_per_v": abs(worst), **figures}


def bench_phase(directory, name, stop):
    waves = load_run(directory, name, stop)
    result = analyze(waves, stop, str(Path(directory) / name))
    return {key: result[key] for key in ("phase_error_deg", "phase_deg", "sequence", "freq_ghz")}


def bench_core(directory, name, stop):
    """Core alone, without buffers: the phase is read at the tanks."""
    waves = load_run(directory, name, stop, TANKS)
    result = analyze(waves, stop, str(Path(directory) / name), phase_nodes=TANKS)
    return {key: result[key] for key in ("phase_error_deg", "phase_deg", "sequence", "freq_ghz",
                                         "amplitude_i", "amplitude_q")}


def bench_startup(directory, ramp_name, kick_name, stop, ramp_start, kick, ramp_stop=None):
    """Time to quadrature of both starts. The ramp run may run longer than the kicked one
    (ramp_stop), because the gate taps are still settling after the supply ramp."""
    ramp_stop = stop if ramp_stop is None else ramp_stop
    ramp_label = str(Path(directory) / ramp_name)
    kick_label = str(Path(directory) / kick_name)
    ramp = load_run(directory, ramp_name, ramp_stop)
    kicked = load_run(directory, kick_name, stop)

    t_ramp = time_to_quadrature(ramp, ramp_start, ramp_stop, ramp_label)
    t_kick = time_to_quadrature(kicked, kick, stop, kick_label)
    analyze(ramp, ramp_stop, ramp_label)
    analyze(kicked, stop, kick_label)

    phase = kick_phase(kicked, kick, kick_label)
    if abs(phase) > MAX_KICK_DEG:
        raise MeasureError(f"{kick_label}: phase before the kick is {phase:+.3f} deg, "
                           f"beyond +/- {MAX_KICK_DEG} deg (even mode not in phase)")
    figures = {
        "t_quad_ramp_ns": t_ramp * 1e9,
        "t_quad_kick_ns": t_kick * 1e9,
        "t_quad_ns": max(t_ramp, t_kick) * 1e9,
        "kick_phase_deg": phase,
    }

    # device voltages over the whole of both runs
    probed = [any(name.startswith("vdev_") for name in waves) for waves in (ramp, kicked)]
    if any(probed) and not all(probed):
        raise MeasureError("vdev_ columns are present in one startup run only")
    if all(probed):
        figures["vdev_max_v"] = max(device_peak(ramp), device_peak(kicked))
    return figures


# Command line

def parse_args(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--stop", type=float, required=True, help="transient stop time (s)")
    common.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    common.add_argument("--compress", action="store_true",
                        help="once measured, replace each waveform file NAME by NAME.gz")

    parser = argparse.ArgumentParser(prog="python3 -m nouqad.measure")
    benches = parser.add_subparsers(dest="bench", required=True)
    tune = benches.add_parser("tune", parents=[common], help="tuning range over the controls run")
    tune.add_argument("files", nargs="+")
    phase = benches.add_parser("phase", parents=[common], help="steady-state I/Q phase")
    phase.add_argument("file")
    core = benches.add_parser("core", parents=[common], help="steady-state I/Q phase at the tanks")
    core.add_argument("file")
    pushing = benches.add_parser("pushing", parents=[common], help="frequency against supply")
    pushing.add_argument("--periods", type=int, required=True,
                         help="periods in each read span; the last two spans must agree")
    pushing.add_argument("files", nargs="+", help="runs in pairs, each pair one control at two supplies")
    startup = benches.add_parser("startup", parents=[common], help="time to quadrature")
    startup.add_argument("--ramp-start", type=float, required=True,
                         help="start of the supply ramp in RAMP_FILE (s)")
    startup.add_argument("--kick", type=float, required=True,
                         help="release of the even-mode drive in KICK_FILE (s)")
    startup.add_argument("--ramp-stop", type=float,
                         help="stop time of RAMP_FILE, if it differs from --stop (s)")
    startup.add_argument("ramp_file")
    startup.add_argument("kick_file")
    sequence = benches.add_parser("sequence", parents=[common], help="seq against the sequence")
    sequence.add_argument("--release", type=float, required=True,
                          help="time at which the sequence is set (s)")
    sequence.add_argument("lead_file", help="run brought up with I leading Q")
    sequence.add_argument("lag_file", help="run brought up with I lagging Q")
    sequences = benches.add_parser("phase-sequences", parents=[common],
                                   help="steady-state I/Q phase, each sequence brought up in turn")
    sequences.add_argument("lead_file", help="run brought up with I leading Q")
    sequences.add_argument("lag_file", help="run brought up with I lagging Q")
    wake = benches.add_parser("wake", parents=[common], help="time to quadrature after pd falls")
    wake.add_argument("--release", type=float, required=True, help="time at which pd falls (s)")
    wake.add_argument("file")
    standby = benches.add_parser("standby", parents=[common], help="supply current with pd high")
    standby.add_argument("--window", type=float, required=True,
                         help="span at the end of the run that the current is averaged over (s)")
    standby.add_argument("file")
    return parser.parse_args(argv)


def inputs(args):
    if args.bench in ("tune", "pushing"):
        return args.files
    if args.bench == "startup":
        return [args.ramp_file, args.kick_file]
    if args.bench in ("sequence", "phase-sequences"):
        return [args.lead_file, args.lag_file]
    return [args.file]


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.7g}"


def main(argv=None):
    args = parse_args(argv)
    try:
        directory = args.dir or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
        if args.bench not in ("pushing", "standby") and args.stop <= WINDOW:
            raise MeasureError(f"stop time {args.stop:.6g} s is shorter than the read window")
        if args.bench == "startup" and args.ramp_stop is not None and args.ramp_stop <= WINDOW:
            raise MeasureError(f"ramp stop time {args.ramp_stop:.6g} s is shorter than the read window")
        if args.bench == "tune":
            figures = bench_tune(directory, args.files, args.stop)
        elif args.bench == "phase":
            figures = bench_phase(directory, args.file, args.stop)
        elif args.bench == "core":
            figures = bench_core(directory, args.file, args.stop)
        elif args.bench == "pushing":
            if args.periods < 2:
                raise MeasureError("a read span needs two periods or more")
            figures = bench_pushing(directory, args.files, args.stop, args.periods)
        elif args.bench == "startup":
            figures = bench_startup(directory, args.ramp_file, args.kick_file,
                                    args.stop, args.ramp_start, args.kick, args.ramp_stop)
        elif args.bench == "sequence":
            figures = bench_sequence(directory, args.lead_file, args.lag_file, args.stop,
                                     args.release)
        elif args.bench == "phase-sequences":
            figures = bench_phase_sequences(directory, args.lead_file, args.lag_file, args.stop)
        elif args.bench == "wake":
            figures = bench_wake(directory, args.file, args.stop, args.release)
        else:
            if not 0 < args.window < args.stop:
                raise MeasureError(f"window {args.window:.6g} s does not fit in the run")
            figures = bench_standby(directory, args.file, args.stop, args.window)
        if args.compress:
            compress(directory, inputs(args))
    except MeasureError as error:
        print(f"measure {args.bench}: FAIL: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
