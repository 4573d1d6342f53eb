"""Model bench: characterise the core's blocks, fit the Van der Pol model, compare it with the circuit."""

import argparse
import itertools
import math
import os
import queue
import re
import subprocess
import sys
import threading
from concurrent.futures import Future
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from nouqad import measure

ROOT = Path(__file__).resolve().parent.parent
VERILOG_A = ROOT / "model" / "nouqad.va"
AROUND = ROOT / "circuit" / "nouqad.spice"
SCHEMATIC = ROOT / "circuit" / "nouqad_core.spice"
CORE = "nouqad_core"

BOLTZMANN = 1.380649e-23

# characterisation grid
CONTROLS = tuple(round(0.1 * step, 2) for step in range(19))
AMPLITUDES = (0.45, 0.7, 0.95)
FIRST_GUESS_HZ = 2e9
FIRST_AMPLITUDE = 0.7
LAG_SPREAD_DEG = 10.0
SETTLE_PCT = 0.05
DRIVE_STOP = 12e-9
DRIVE_PERIODS = 12
MIDDLE_CONTROL = 0.9

# comparison and sweeps
AGREEMENT_CONTROLS = (0.3, 0.9, 1.5)
KVCO_CONTROLS = tuple(round(0.3 + 0.05 * step, 2) for step in range(25))
MODEL_START = 70e-9
MODEL_STOP = 100e-9
CIRCUIT_STOP = 200e-9

# phase noise over the band
NOISE_CONTROLS = tuple(round(0.15 * step, 2) for step in range(13))
NOISE_OFFSET_HZ = 1e6
# About 15 mV on a 2.9 kohm gate resistor, small against the 0.2 V between the groups' taps
GATE_OFFSET_A = 5e-6
FILTER_OHMS = 1e3

# parallel runs
JOBS_VARIABLE = "NOUQAD_MODEL_JOBS"
# signoff runs the four corners of the specification at once
CORNERS_AT_ONCE = 4
# The decks are cut by these counts and never by the job count, so a run with any number of jobs
# simulates exactly the same decks as a serial one and gives the same figures.
DRIVE_POINTS_PER_DECK = 15
MODEL_CONTROLS_PER_DECK = 10


class ModelError(Exception):
    pass


def default_jobs():
    value = os.environ.get(JOBS_VARIABLE)
    if value is None:
        return max(1, len(os.sched_getaffinity(0)) // CORNERS_AT_ONCE)
    try:
        jobs = int(value)
    except ValueError:
        raise ModelError(f"{JOBS_VARIABLE}={value!r} is not a whole number") from None
    if jobs < 1:
        raise ModelError(f"{JOBS_VARIABLE}={value!r} must be 1 or more")
    return jobs


# Signal figures

def fundamental(time, values, frequency, periods=DRIVE_PERIODS):
    """Phasor of the component at frequency over the last whole periods, against sin(wt)."""
    samples, angle = last_periods(time, values, frequency, periods)
    return complex(2 * np.mean(samples * np.sin(angle)), 2 * np.mean(samples * np.cos(angle)))


def window_mean(time, values, frequency, periods=DRIVE_PERIODS):
    """Mean over the last whole periods."""
    samples, _ = last_periods(time, values, frequency, periods)
    return float(np.mean(samples))


def last_periods(time, values, frequency, periods):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    span = periods / frequency
    if len(time) < 2 or time[-1] - time[0] < span * (1 - 1e-9):
        raise ModelError(f"the run covers {time[-1] - time[0]:.4g} s, not the {periods} periods "
                         f"({span:.4g} s) that the fundamental needs")
    points = 64 * periods
    grid = time[-1] - span + np.arange(points) / (64 * frequency)
    return np.interp(grid, time, values), 2 * np.pi * frequency * grid


def admittance(time, drive, current, frequency):
    voltage = fundamental(time, drive, frequency)
    if abs(voltage) == 0:
        raise ModelError("the drive has no component at the drive frequency")
    return fundamental(time, current, frequency) / voltage


def resonance(inductance, resistance, capacitance):
    """Frequency where a series L-R branch and a capacitor in parallel have no reactance."""
    omega_squared = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    if omega_squared <= 0:
        raise ModelError("the tank has no resonance")
    return math.sqrt(omega_squared) / (2 * math.pi)


def resonance_slope(inductance, resistance, capacitance):
    """df/dC of resonance(), in Hz per farad."""
    omega = 2 * math.pi * resonance(inductance, resistance, capacitance)
    return -1 / (2 * omega * inductance * capacitance ** 2) / (2 * math.pi)


def inductor_conductance(inductance, resistance, frequency):
    """Parallel loss conductance of the series L-R branch at frequency."""
    omega = 2 * math.pi * frequency
    return resistance / (resistance ** 2 + (omega * inductance) ** 2)


def settled_amplitude(amplitudes, conductances, load):
    """Amplitude at which the core's conductance cancels the load, and the slope there."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    net = np.asarray(conductances, dtype=float) + load
    if len(amplitudes) < 3:
        raise ModelError("the settled amplitude needs three driven amplitudes")
    fit = np.polyfit(amplitudes, net, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12
             and amplitudes.min() - 0.25 <= root.real <= amplitudes.max() + 0.25]
    rising = [root for root in roots if np.polyval(np.polyder(fit), root) > 0]
    if not rising:
        raise ModelError(f"the core's conductance {list(np.round(net * 1e3, 4))} mS (with the load) "
                         f"does not cross zero near the driven amplitudes {list(amplitudes)} V")
    amplitude = min(rising)
    return amplitude, float(np.polyval(np.polyder(fit), amplitude))


def at_amplitude(amplitudes, values, amplitude):
    return float(np.polyval(np.polyfit(amplitudes, values, 2), amplitude))


# C(vcont)

def step_names(steps):
    return ["c_min", "c_slope"] + [f"{kind}_{index}" for index in range(1, steps + 1)
                                   for kind in ("c", "v", "w")]


def curve_steps(parameters):
    steps, left = divmod(len(parameters) - 2, 3)
    if left or steps < 1:
        raise ModelError(f"C(vcont) takes c_min, c_slope and three values a step, not "
                         f"{len(parameters)} values")
    return steps


def capacitance_curve(control, parameters):
    """c_min + c_slope v + the sum over steps of c_n / (1 + exp(-(v - v_n) / w_n))."""
    steps = curve_steps(parameters)
    control = np.asarray(control, dtype=float)
    total = parameters[0] + parameters[1] * control
    for index in range(steps):
        height, edge, width = parameters[2 + 3 * index:5 + 3 * index]
        total = total + height / (1 + np.exp(-(control - edge) / width))
    return total


def capacitance_slope(control, parameters):
    """dC/dvcont of capacitance_curve()."""
    steps = curve_steps(parameters)
    control = np.asarray(control, dtype=float)
    total = parameters[1] + 0 * control
    for index in range(steps):
        height, edge, width = parameters[2 + 3 * index:5 + 3 * index]
        rise = 1 / (1 + np.exp(-(control - edge) / width))
        total = total + height * rise * (1 - rise) / width
    return total


def fit_capacitance(controls, capacitances, steps=2):
    """The model's C(vcont): a floor with a slope and one logistic step for each varactor group.

    Steps come back in order of their edges. Several starts are tried, because a step can settle
    on a corner of the curve from a poor one.
    """
    controls = np.asarray(controls, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if len(controls) != len(capacitances) or len(controls) < 3 * steps + 2:
        raise ModelError(f"C(vcont) with {steps} steps needs {3 * steps + 2} points or more, "
                         f"not {len(controls)}")
    order = np.argsort(controls)
    controls, capacitances = controls[order], capacitances[order]
    scale = capacitances.min()
    normal = capacitances / scale
    swing = normal.max() - normal.min()
    rising = np.maximum.accumulate(normal)
    low, high = controls.min(), controls.max()

    lower = [0.5, -1.0] + [0.0, low - 1, 0.01] * steps
    upper = [1.5, 1.0] + [2.0, high + 1, 2.0] * steps

    def residual(parameters):
        return capacitance_curve(controls, parameters) - normal

    starts = []
    for spread in (1.0, 0.6, 1.4):
        levels = normal[0] + swing * (0.5 + spread * (np.arange(steps) + 0.5 - steps / 2) / steps)
        edges = np.interp(np.clip(levels, rising[0], rising[-1]), rising + 1e-12 * np.arange(len(rising)),
                          controls)
        for width in (0.05, 0.1, 0.2):
            starts.append([1.0, 0.0] + [value for edge in edges for value in
                                        (swing / steps, float(np.clip(edge, low, high)), width)])
    best = None
    for start in starts:
        result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=20000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError("the C(vcont) fit did not converge from any start")

    parameters = list(best.x)
    parameters[0] *= scale
    parameters[1] *= scale
    steps_found = sorted((parameters[2 + 3 * index:5 + 3 * index] for index in range(steps)),
                         key=lambda step: step[1])
    parameters = parameters[:2] + [value for step in steps_found for value in step]
    for index in range(steps):
        parameters[2 + 3 * index] *= scale
    error = np.abs(capacitance_curve(controls, parameters) / capacitances - 1).max()
    return parameters, error


def model_steps(path=VERILOG_A):
    """How many C(vcont) steps the Verilog-A model carries (parameters c_1, c_2, ...)."""
    found = sorted(int(number) for number in re.findall(r"parameter\s+real\s+c_(\d+)\b",
                                                        Path(path).read_text()))
    if not found or found != list(range(1, len(found) + 1)):
        raise ModelError(f"{path}: C(vcont) steps are not numbered c_1 to c_N: {found}")
    return len(found)


def model_curve(parameters, steps):
    """C(vcont) for the .model line: the fitted steps, and any further step of the model empty."""
    fitted = curve_steps(parameters)
    if fitted > steps:
        raise ModelError(f"the bank has {fitted} varactor groups and the model only {steps} steps")
    padded = list(parameters) + [0.0, MIDDLE_CONTROL, 0.1] * (steps - fitted)
    return dict(zip(step_names(steps), padded))


def curve_of(parameters):
    """The C(vcont) list of capacitance_curve() from a parameter dictionary."""
    steps = 0
    while f"c_{steps + 1}" in parameters:
        steps += 1
    try:
        return [parameters[name] for name in step_names(steps)]
    except KeyError as error:
        raise ModelError(f"the model's parameters have no {error.args[0]}") from None


def coupling_strength(capacitance_late, capacitance_early, amplitude, frequency, spread_deg):
    """k from the I tank's capacitance with Q lagging by 90 + spread and by 90 - spread.

    The model's k (v_q^2 - (v_q' / w)^2) v_i term gives the I tank k A^2 sin(2 psi) / (2 w) of
    capacitance, with psi the phase of Q over I.
    """
    omega = 2 * math.pi * frequency
    spread = math.radians(spread_deg)
    change = math.sin(-2 * (math.pi / 2 + spread)) - math.sin(-2 * (math.pi / 2 - spread))
    return 2 * omega * (capacitance_late - capacitance_early) / (change * amplitude ** 2)


def van_der_pol(amplitudes, conductances, coupling):
    """a and b of f(v) = a v^2 - b from the core's conductance at its settled amplitudes.

    At quadrature the describing function of f(v) v + k (v_q^2 - (v_q' / w)^2) v is
    -b + (3 a / 4 - k / 2) A^2, fitted over the controls by least squares.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if len(amplitudes) < 2 or np.ptp(amplitudes) == 0:
        raise ModelError("the Van der Pol fit needs two settled amplitudes or more")
    matrix = np.column_stack([-np.ones_like(amplitudes), amplitudes ** 2])
    (b, square), *_ = np.linalg.lstsq(matrix, conductances, rcond=None)
    a = (square + coupling / 2) / 0.75
    if a <= 0 or b <= 0:
        raise ModelError(f"the core's conductance over amplitudes {list(np.round(amplitudes, 3))} V "
                         f"gives a = {a:.4g}, b = {b:.4g}, which cannot oscillate as a Van der Pol tank")
    return float(a), float(b)


def leeson(noise_density, conductance, amplitude, frequency, quality, offset, temperature):
    """Leeson's phase noise (dBc/Hz) for a tank of loss conductance with a noise current density."""
    noise_factor = noise_density / (4 * BOLTZMANN * temperature * conductance)
    signal_power = amplitude ** 2 * conductance / 2
    spread = 1 + (frequency / (2 * quality * offset)) ** 2
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / signal_power * spread), \
        noise_factor


def kvco_ratio(controls, frequencies):
    """Largest over smallest |df/dvcont| between neighbouring controls."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    order = np.argsort(controls)
    slopes = np.abs(np.diff(frequencies[order]) / np.diff(controls[order]))
    if len(slopes) < 2:
        raise ModelError("the Kvco ratio needs three controls or more")
    if slopes.min() == 0:
        raise ModelError("Kvco is zero between two controls")
    return slopes.max() / slopes.min(), slopes


def worst_error_pct(model, circuit):
    """Worst |f_model - f_circuit| / f_circuit over the controls that both ran."""
    if set(model) != set(circuit) or not model:
        raise ModelError(f"controls differ: model {sorted(model)}, circuit {sorted(circuit)}")
    return max(100 * abs(model[level] - circuit[level]) / circuit[level] for level in model)


# Frequency noise

def fm_noise_dbc(frequency_density, offset):
    """Phase noise (dBc/Hz) at offset of a frequency noise density in Hz^2/Hz, S_f / (2 fm^2)."""
    if not frequency_density > 0 or not offset > 0:
        raise ModelError(f"frequency noise {frequency_density!r} Hz^2/Hz at {offset!r} Hz "
                         "gives no phase noise")
    return 10 * math.log10(frequency_density / (2 * offset ** 2))


def fm_density(sensitivities, densities):
    """Frequency noise density sum(K_i^2 S_v,i) of uncorrelated nodes, K in Hz/V, S in V^2/Hz."""
    if len(sensitivities) != len(densities) or not len(sensitivities):
        raise ModelError("every node needs its sensitivity and its noise density")
    if any(density < 0 for density in densities):
        raise ModelError("a noise density is negative")
    return float(sum(k ** 2 * density for k, density in zip(sensitivities, densities)))


def power_sum_dbc(*terms):
    """Sum of phase-noise terms given in dBc/Hz."""
    if not terms:
        raise ModelError("no phase-noise term to add")
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


def worst_control(values):
    """The control with the highest phase noise, and that value; the lowest control on a tie."""
    if not values:
        raise ModelError("no phase-noise point to pick the worst from")
    if not all(map(math.isfinite, values.values())):
        raise ModelError("a phase-noise point is not finite")
    control = max(sorted(values), key=lambda level: values[level])
    return control, values[control]


def gate_sensitivity(capacitance_up, capacitance_down, gate_up, gate_down, slope, gates):
    """Frequency per volt on one gate, from the tank capacitance with every gate of its group moved.

    Moving every gate of the group moves both tanks alike, so the frequency moves by slope (df/dC)
    times the change, and each of the group's gates carries an equal share of it.
    """
    if gates < 1:
        raise ModelError("a varactor group needs a gate")
    if gate_up == gate_down:
        raise ModelError("the gate offset did not move the gates")
    return slope * (capacitance_up - capacitance_down) / (gate_up - gate_down) / gates


# Varactor bank in the netlist

@dataclass
class Device:
    kind: str
    path: str
    nodes: list


@dataclass
class Bank:
    """Varactors of the core: channel nodes, and the gates of each group by tap."""
    channels: list
    groups: dict
    resistors: dict = field(default_factory=dict)

    def gates(self):
        return [gate for tap in self.groups for gate in self.groups[tap]]


def netlist_lines(path, seen=None):
    """Logical lines of a SPICE file with its includes, comments dropped, continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise ModelError(f"{path}: file is missing")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].split("$ ")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ModelError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + text[1:].strip()
            continue
        include = re.match(r"\.include\s+\"?([^\"\s]+)", text, re.IGNORECASE)
        if include:
            lines += netlist_lines(path.parent / include.group(1), seen)
            continue
        lines.append(text)
    return lines


def subcircuits(lines):
    found = {}
    current = None
    for text in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ModelError(f"subcircuit {current[0]} holds another")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ModelError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append([word.lower() for word in words])
    if current is not None:
        raise ModelError(f"subcircuit {current[0]} has no .ends")
    return found


def device_kind(model):
    if "cap_mim" in model:
        return "capacitor"
    if "res_" in model:
        return "resistor"
    if re.search(r"(^|_)[np]fet(_|$)", model):
        return "mosfet"
    return "other"


def flatten(library, cell, prefix="", nodes=None, depth=0):
    """Devices of a subcircuit, with node names as ngspice gives them inside an instance of it."""
    if depth > 20:
        raise ModelError(f"subcircuit {cell} nests too deep")
    ports, elements = library[cell]
    mapping = dict(zip(ports, nodes)) if nodes is not None else {port: port for port in ports}

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{prefix}{name}")

    devices = []
    for words in elements:
        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if name.startswith("x"):
            if not positional:
                raise ModelError(f"{prefix}{name}: instance without a model")
            model, connected = positional[-1], [node(word) for word in positional[:-1]]
            if model in library:
                if len(connected) != len(library[model][0]):
                    raise ModelError(f"{prefix}{name}: {len(connected)} nodes for {model}, which has "
                                     f"{len(library[model][0])} ports")
                devices += flatten(library, model, f"{prefix}{name}.", connected, depth + 1)
            else:
                devices.append(Device(device_kind(model), f"{prefix}{name}", connected))
        elif name[0] in "rc":
            devices.append(Device("resistor" if name[0] == "r" else "capacitor", f"{prefix}{name}",
                                  [node(word) for word in positional[:2]]))
        elif name[0] == "m":
            devices.append(Device("mosfet", f"{prefix}{name}", [node(word) for word in positional[:4]]))
    return devices


def varactor_bank(path, cell=CORE):
    """The bank of a netlist: a varactor has its drain on its source, and its gate behind a resistor
    from a tap; the tap names the group."""
    library = subcircuits(netlist_lines(path))
    if cell not in library:
        raise ModelError(f"{path}: no subcircuit {cell}")
    devices = flatten(library, cell)
    supplies = {"vdd", "vss", "0"}
    varactors = [device for device in devices if device.kind == "mosfet"
                 and device.nodes[0] == device.nodes[2] and device.nodes[1] != device.nodes[0]
                 and device.nodes[0] not in supplies]
    if not varactors:
        raise ModelError(f"{path}: {cell} has no varactor (a MOSFET with its drain on its source)")
    resistors = [device for device in devices if device.kind == "resistor"]
    channels = sorted({device.nodes[0] for device in varactors})
    groups = {}
    for gate in sorted({device.nodes[1] for device in varactors}):
        taps = {other for device in resistors for one, other in
                ((device.nodes[0], device.nodes[1]), (device.nodes[1], device.nodes[0])) if one == gate}
        if len(taps) != 1:
            raise ModelError(f"{path}: varactor gate {gate} has {len(taps)} resistors to a tap, "
                             "not one")
        groups.setdefault(taps.pop(), []).append(gate)
    roles = {}
    gates = {gate for members in groups.values() for gate in members}
    for device in resistors:
        ends = set(device.nodes[:2])
        if ends & gates:
            roles[device.path] = "gate"
        elif ends & set(channels):
            roles[device.path] = "feed"

    # the ladder: every resistor reached from a tap through resistors, short of a supply
    reached, front = set(), set(groups)
    while front:
        reached |= front
        step = set()
        for device in resistors:
            ends = set(device.nodes[:2])
            if device.path not in roles and ends & front:
                roles[device.path] = "ladder"
                step |= ends - supplies
        front = step - reached
    return Bank(channels=channels, groups=dict(sorted(groups.items())), resistors=roles)



def simulated_bank(path, schematic=SCHEMATIC):
    """The bank of the netlist that the bench simulates, which must have as many groups as the
    schematic's lc_core."""
    bank = varactor_bank(path)
    drawn = varactor_bank(schematic)
    if len(bank.groups) != len(drawn.groups) or len(bank.channels) != len(drawn.channels):
        raise ModelError(f"{path}: the bank has {len(bank.groups)} groups on {len(bank.channels)} "
                         f"control nodes, and {schematic} {len(drawn.groups)} on {len(drawn.channels)}")
    return bank

# Simulations

class Runner:
    """Writes decks into one folder and runs them in ngspice, one thread each, jobs at a time.

    Queued decks run in order of priority, then of submission. The first failure stops every
    other run, so that the bench exits with it and reads nothing half done.
    """

    def __init__(self, folder, header, cells, jobs=1):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.cells = Path(cells).resolve()
        for path in (self.header, self.cells):
            if not path.is_file():
                raise ModelError(f"{path}: file is missing")
        if jobs < 1:
            raise ModelError(f"jobs must be 1 or more, not {jobs}")
        self.jobs = jobs
        self._queue = queue.PriorityQueue()
        self._order = itertools.count()
        self._lock = threading.Lock()
        self._running = set()
        self._stopped = False
        self._workers = []

    def deck(self, template, **fields):
        text = (ROOT / "benches" / template).read_text()
        fields = {"ROOT": ROOT, "HEADER": self.header, "CELLS": self.cells, **fields}
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z]+@", text)
        if left:
            raise ModelError(f"{template}: no value for {' '.join(left)}")
        return text

    def submit(self, name, text, priority=0, timeout=1800):
        future = Future()
        with self._lock:
            if self._stopped:
                raise ModelError("the runs were stopped by an earlier failure")
            if len(self._workers) < self.jobs:
                worker = threading.Thread(target=self._work, daemon=True)
                self._workers.append(worker)
                worker.start()
        self._queue.put((priority, next(self._order), name, text, timeout, future))
        return future

    def run(self, name, text, timeout=1800):
        return self.wait([self.submit(name, text, timeout=timeout)])[0]

    def run_all(self, decks, priority=0):
        return self.wait([self.submit(name, text, priority) for name, text in decks])

    def wait(self, futures):
        try:
            return [future.result() for future in futures]
        except BaseException:
            self.stop()
            raise

    def stop(self):
        with self._lock:
            self._stopped = True
            running = list(self._running)
        for process in running:
            process.kill()

    def close(self):
        self.stop()
        for _ in self._workers:
            self._queue.put((-1, -1, None, None, None, None))
        for worker in self._workers:
            worker.join()
        self._workers = []

    def _work(self):
        while True:
            _, _, name, text, timeout, future = self._queue.get()
            if future is None:
                return
            if self._stopped:
                future.set_exception(ModelError(f"{name}: not run, an earlier run failed"))
                continue
            try:
                future.set_result(self._simulate(name, text, timeout))
            except BaseException as error:
                future.set_exception(error)

    def _simulate(self, name, text, timeout):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        with open(folder / measure.LOG_NAME, "w") as log:
            with self._lock:
                if self._stopped:
                    raise ModelError(f"{folder}: not run, an earlier run failed")
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
                self._running.add(process)
            try:
                process.wait(timeout=timeout)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                raise ModelError(f"{folder}: ngspice ran past {timeout} s") from None
            finally:
                with self._lock:
                    self._running.discard(process)
        if process.returncode != 0:
            raise ModelError(f"{folder}: ngspice exited with {process.returncode}")
        try:
            measure.check_log(folder / measure.LOG_NAME)
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
        return folder

    def read(self, folder, name, columns):
        try:
            waves = measure.read_waves(Path(folder) / name)
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
        missing = [column for column in columns if column not in waves]
        if missing:
            raise ModelError(f"{folder}/{name}: missing column(s) {' '.join(missing)}")
        return waves


def chunks(items, size):
    """items cut into runs of neighbouring items, size at most each, as even as they can be."""
    items = list(items)
    if size < 1:
        raise ModelError(f"a deck needs room for one point, not {size}")
    parts = max(1, -(-len(items) // size))
    length, extra = divmod(len(items), parts)
    result, start = [], 0
    for index in range(parts):
        stop = start + length + (index < extra)
        result.append(items[start:stop])
        start = stop
    return result


def inductor_instance():
    """The tank inductor's subcircuit and parameters as nouqad_around places it."""
    inside = False
    for line in AROUND.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "nouqad_around"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() == "xlt_ip":
            # the model runs at the nominal value, so the placement's scale is left out
            return " ".join(word for word in words[3:] if not word.lower().startswith("scale="))
    raise ModelError(f"{AROUND}: no tank inductor xlt_ip in nouqad_around")


@dataclass
class Point:
    control: float
    amplitude: float
    frequency: float
    lag: float
    # current into every gate of one group, and the gate whose voltage is read
    offsets: dict = field(default_factory=dict)
    probe: str = ""


def drive(runner, name, points, sources=()):
    """Admittance of the I tank's p side at each point, and the probed gate's mean voltage."""
    sources = list(sources)
    lines = [f"ioffset_{index} 0 xcore.{gate} dc 0" for index, gate in enumerate(sources)]
    parts = chunks(list(enumerate(points)), DRIVE_POINTS_PER_DECK)
    decks = []
    for part, members in enumerate(parts):
        steps = []
        for index, point in members:
            # Q lags I by lag degrees, amplitude is the differential peak
            steps.append(f"alter vcontrol dc = {point.control}")
            for source, gate in enumerate(sources):
                steps.append(f"alter ioffset_{source} dc = {point.offsets.get(gate, 0.0):.6g}")
            for tank, sign, phase in (("ip", 1, 0), ("in", -1, 0), ("qp", 1, -point.lag),
                                      ("qn", -1, -point.lag)):
                steps.append(f"alter @vdrive_{tank}[sin] = [ 0 {sign * point.amplitude / 2:.6g} "
                             f"{point.frequency:.9g} 0 0 {phase:.6g} ]")
            saved = "drive current"
            steps += [f"tran 2p {DRIVE_STOP} 0 2p", "let current = -i(vdrive_ip)",
                      "let drive = v(i_p) - v(i_n)"]
            if point.probe:
                steps.append(f"let gate = v(xcore.{point.probe})")
                saved += " gate"
            steps += [f"wrdata point_{index} {saved}", "destroy all"]
        decks.append((name if len(parts) == 1 else f"{name}_{part}",
                      runner.deck("model_drive.sp", POINTS="\n".join(steps), SOURCES="\n".join(lines))))
    folders = runner.run_all(decks)

    results = {}
    for folder, members in zip(folders, parts):
        for index, point in members:
            columns = ("drive", "current", "gate") if point.probe else ("drive", "current")
            waves = runner.read(folder, f"point_{index}", columns)
            if abs(waves["time"][-1] - DRIVE_STOP) > 1e-6 * DRIVE_STOP:
                raise ModelError(f"{folder}/point_{index}: run ends at {waves['time'][-1]:.6g} s")
            value = admittance(waves["time"], waves["drive"], waves["current"], point.frequency)
            gate = window_mean(waves["time"], waves["gate"], point.frequency) if point.probe else None
            results[index] = (value, gate)
    return [results[index] for index in range(len(points))]


def small_signal(runner, frequency):
    """Tail-off admittance of the I tank over the controls, the tank inductor, and device noise
    at every noise control."""
    levels = sorted(set(CONTROLS) | set(NOISE_CONTROLS))
    steps = ["alterparam reference=0"]
    for index, control in enumerate(levels):
        steps += [f"alterparam control={control}", "reset", f"ac lin 1 {frequency} {frequency}",
                  "let current = -i(vdrive_ip)", "let inductor = -i(vinductor)",
                  f"print real(current) imag(current) real(inductor) imag(inductor) > ac_{index}.txt",
                  "destroy all"]
    steps.append("alterparam reference=100u")
    for index, control in enumerate(NOISE_CONTROLS):
        steps += [f"alterparam control={control}", "reset",
                  f"noise v(sense_p, sense_n) vnoise_input lin 1 {frequency} {frequency}",
                  "setplot noise1", f"print onoise_spectrum > noise_{index}.txt", "destroy all"]
    folder = runner.run("small_signal", runner.deck("model_small_signal.sp", STEPS="\n".join(steps),
                                                    INDUCTOR=inductor_instance()))
    passive = {}
    inductor = None
    for index, control in enumerate(levels):
        values = printed(folder / f"ac_{index}.txt", ("real(current)", "imag(current)",
                                                         "real(inductor)", "imag(inductor)"))
        passive[control] = complex(values[0], values[1])
        inductor = 1 / complex(values[2], values[3])
    densities = {control: printed(folder / f"noise_{index}.txt", ("onoise_spectrum",))[0] ** 2
                 for index, control in enumerate(NOISE_CONTROLS)}
    omega = 2 * math.pi * frequency
    # the oscillator's tank is two inductors in series
    return passive, 2 * inductor.imag / omega, 2 * inductor.real, densities


def printed(path, names):
    """Values of the named vectors in an ngspice print file of one point ("name = value" lines)."""
    found = printed_all(path)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no value for {' '.join(missing)}")
    return [found[name] for name in names]


def printed_all(path):
    """Every "name = value" line of an ngspice print file, each value finite."""
    if not Path(path).is_file():
        raise ModelError(f"{path}: file is missing")
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: {line.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    return found


def compile_model(folder):
    osdi = (Path(folder) / "nouqad.osdi").resolve()
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {VERILOG_A}: {result.stdout}{result.stderr}")
    return osdi


def run_model(runner, osdi, parameters, controls, name="model"):
    text = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    parts = chunks(sorted(controls), MODEL_CONTROLS_PER_DECK)
    decks = []
    for index, part in enumerate(parts):
        levels = " ".join(f"{level:.2f}" for level in part)
        decks.append((name if len(parts) == 1 else f"{name}_{index}",
                      runner.deck("model_vdp.sp", PARAMETERS=text, OSDI=osdi, CONTROLS=levels,
                                  STOP=MODEL_STOP, START=MODEL_START)))
    folders = runner.run_all(decks)
    results = {}
    for folder, part in zip(folders, parts):
        for level in part:
            waves = runner.read(folder, f"model_{level:.2f}", measure.TANKS)
            if abs(waves["time"][-1] - MODEL_STOP) > 1e-6 * MODEL_STOP:
                raise ModelError(f"{folder}/model_{level:.2f}: run ends at {waves['time'][-1]:.6g} s")
            try:
                results[level] = measure.analyze(waves, MODEL_STOP, f"{folder}/model_{level:.2f}",
                                                 phase_nodes=measure.TANKS)
            except measure.MeasureError as error:
                raise ModelError(str(error)) from None
    return results


def submit_circuit(runner, controls, name="circuit", priority=-1):
    """Whole-circuit runs, one deck a control; they are the longest, so they go first."""
    futures = {}
    for level in controls:
        deck = runner.deck("model_circuit.sp", CONTROLS=f"{level:.2f}", STOP=CIRCUIT_STOP)
        futures[level] = runner.submit(f"{name}_{level:.2f}", deck, priority)
    return futures


def collect_circuit(runner, futures):
    folders = runner.wait(list(futures.values()))
    results = {}
    for level, folder in zip(futures, folders):
        try:
            waves = measure.load_run(folder, f"circuit_{level:.2f}", CIRCUIT_STOP)
            results[level] = measure.analyze(waves, CIRCUIT_STOP, f"{folder}/circuit_{level:.2f}")
            measure.compress(folder, [f"circuit_{level:.2f}"])
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
    return results


def run_circuit(runner, controls, name="circuit"):
    return collect_circuit(runner, submit_circuit(runner, controls, name))


# Characterisation

def interpolate(table, key, control):
    levels = sorted(table)
    return float(np.interp(control, levels, [table[level][key] for level in levels]))


def characterise(runner, temperature, bank=None):
    """Model parameters from block simulations of the core at one corner."""
    bank = bank or simulated_bank(runner.cells)
    passive, inductance, resistance, densities = small_signal(runner, FIRST_GUESS_HZ)

    # first pass at one frequency, for the frequency that each control will run at
    first = drive(runner, "drive_first", [Point(control, FIRST_AMPLITUDE, FIRST_GUESS_HZ, 90.0)
                                          for control in CONTROLS])
    guess = {control: resonance(inductance, resistance, value.imag / (2 * math.pi * FIRST_GUESS_HZ))
             for control, (value, _) in zip(CONTROLS, first)}

    # Passes at three amplitudes, each at the resonance that the one before found, until it
    # moves by less than SETTLE_PCT. The coupling network near twice the carrier makes the tank's
    # susceptance depend on frequency, and one pass from the 2 GHz guess left the top of the band
    # 1 % low at ff_cold.
    middle = MIDDLE_CONTROL
    for name in ("drive_second", "drive_third", "drive_fourth", "drive_fifth"):
        points = [Point(control, amplitude, guess[control], 90.0) for control in CONTROLS
                  for amplitude in AMPLITUDES]
        points += [Point(middle, FIRST_AMPLITUDE, guess[middle], 90.0 + LAG_SPREAD_DEG),
                   Point(middle, FIRST_AMPLITUDE, guess[middle], 90.0 - LAG_SPREAD_DEG)]
        second = [value for value, _ in drive(runner, name, points)]

        table = {}
        for position, control in enumerate(CONTROLS):
            frequency = guess[control]
            omega = 2 * math.pi * frequency
            values = second[3 * position:3 * position + 3]
            conductances = [value.real for value in values]
            capacitances = [value.imag / omega for value in values]
            load = inductor_conductance(inductance, resistance, frequency)
            amplitude, slope = settled_amplitude(AMPLITUDES, conductances, load)
            table[control] = {
                "frequency": frequency,
                "amplitude": amplitude,
                "slope": slope,
                "conductance": at_amplitude(AMPLITUDES, conductances, amplitude),
                "capacitance": at_amplitude(AMPLITUDES, capacitances, amplitude),
            }
        previous = guess
        guess = {control: resonance(inductance, resistance, table[control]["capacitance"])
                 for control in CONTROLS}
        if max(abs(guess[control] / previous[control] - 1) for control in CONTROLS) < SETTLE_PCT / 100:
            break

    late, early = second[-2:]
    driven = table[middle]["frequency"]
    omega = 2 * math.pi * driven
    coupling = coupling_strength(late.imag / omega, early.imag / omega, FIRST_AMPLITUDE,
                                 driven, LAG_SPREAD_DEG)
    if coupling <= 0:
        raise ModelError(f"the coupling k = {coupling:.4g} favours the in-phase mode")

    steps = len(bank.groups)
    curve, fit_error = fit_capacitance(CONTROLS, [table[control]["capacitance"] for control in CONTROLS],
                                       steps)
    a, b = van_der_pol([table[control]["amplitude"] for control in CONTROLS],
                       [table[control]["conductance"] - passive[control].real for control in CONTROLS],
                       coupling)
    parameters = {"l": inductance, "r_series": resistance, "r_parallel": 1 / passive[middle].real,
                  **model_curve(curve, model_steps()), "a": a, "b": b, "k": coupling}

    gates = gate_runs(runner, bank, table)
    extra = {"fit_error": fit_error, "table": table, "passive": passive, "device_density": densities,
             "gate_runs": gates, "bank": bank}
    return parameters, extra


def gate_runs(runner, bank, table):
    """The I tank's capacitance and the gate voltage with each group's gates pushed up and down
    together, at every noise control.

    Each group's gates are pushed up and down by a current at the settled amplitude and
    resonance, since the gate sees the swing through the coupling capacitors and a small-signal
    run misses that.
    """
    sources = bank.gates()
    points = []
    for control in NOISE_CONTROLS:
        amplitude = interpolate(table, "amplitude", control)
        frequency = interpolate(table, "frequency", control)
        for tap, members in bank.groups.items():
            for sign in (1, -1):
                points.append(Point(control, amplitude, frequency, 90.0,
                                    {gate: sign * GATE_OFFSET_A for gate in members}, members[0]))
    results = drive(runner, "drive_gates", points, sources)
    slopes = {}
    position = 0
    for control in NOISE_CONTROLS:
        for tap in bank.groups:
            (up, gate_up), (down, gate_down) = results[position:position + 2]
            omega = 2 * math.pi * points[position].frequency
            position += 2
            slopes[(control, tap)] = (up.imag / omega, down.imag / omega, gate_up, gate_down)
    return slopes


def sensitivities(parameters, bank, gate_runs, control):
    """Frequency per volt (Hz/V) at each channel node and each gate at one control.

    The cores share the frequency, so each channel node carries 1/count of the model's Kvco. A
    gate's share comes from the drive runs with its group's gates moved.
    """
    curve = curve_of(parameters)
    capacitance = float(capacitance_curve(control, curve))
    slope = resonance_slope(parameters["l"], parameters["r_series"], capacitance)
    kvco = slope * float(capacitance_slope(control, curve))
    result = {channel: kvco / len(bank.channels) for channel in bank.channels}
    for tap, members in bank.groups.items():
        share = gate_sensitivity(*gate_runs[(control, tap)], slope, len(members))
        for gate in members:
            result[gate] = share
    return result, kvco


def fm_noise(runner, bank, weights, temperature):
    """Frequency noise (Hz^2/Hz) at NOISE_OFFSET_HZ from .noise with the weighted sum of the
    bank's nodes as output, the loop filter's share, and the share of each resistor role."""
    decks = []
    for control in NOISE_CONTROLS:
        # MHz/V keeps the summing source's operating point near a few hundred volts
        total = " + ".join(f"({weights[control][node] / 1e6:.9g})*v(xcore.{node})"
                           for node in bank.channels + bank.gates())
        decks.append((f"fm_{control:.2f}", runner.deck("model_fm_noise.sp", CONTROL=control,
                                                         SUM=total, OFFSET=NOISE_OFFSET_HZ)))
    folders = runner.run_all(decks)
    return {control: read_fm_noise(folder / "noise.txt", bank, temperature)
            for control, folder in zip(NOISE_CONTROLS, folders)}


def read_fm_noise(path, bank, temperature):
    """Frequency noise density (Hz^2/Hz) from a noise run whose output is in MHz, the loop
    filter resistor's density through the control source's gain, and the density that each
    resistor role of the bank gives."""
    values = printed_all(path)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise ModelError(f"{path}: no value for {name}")
    if values["inoise_spectrum"] <= 0 or values["onoise_spectrum"] <= 0:
        raise ModelError(f"{path}: the output has no noise or the control does not reach it")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"] * 1e6
    shares = {}
    for name, value in values.items():
        # a resistor's total, not its _thermal and _1overf parts
        match = re.fullmatch(r"onoise_r\.xcore\.(.+)\.[^._]+", name)
        if not match:
            continue
        role = next((role for device, role in bank.resistors.items()
                     if match.group(1) == device or match.group(1).startswith(device + ".")), "other")
        shares[role] = shares.get(role, 0.0) + (value * 1e6) ** 2
    return {"density": (values["onoise_spectrum"] * 1e6) ** 2,
            "filter": gain ** 2 * 4 * BOLTZMANN * temperature * FILTER_OHMS, "shares": shares}


def phase_noise(parameters, extra, model, fm, temperature, offset=NOISE_OFFSET_HZ):
    """Leeson and FM terms at every noise control."""
    curve = curve_of(parameters)
    rows = {}
    for control in NOISE_CONTROLS:
        point = model[control]
        amplitude = (point["amplitude_i"] + point["amplitude_q"]) / 2
        frequency = point["freq_ghz"] * 1e9
        inductor = inductor_conductance(parameters["l"], parameters["r_series"], frequency)
        conductance = extra["passive"][control].real + inductor
        noise = extra["device_density"][control] + 4 * BOLTZMANN * temperature * inductor
        capacitance = float(capacitance_curve(control, curve))
        quality = 2 * math.pi * frequency * capacitance / conductance
        leeson_dbc, noise_factor = leeson(noise, conductance, amplitude, frequency, quality, offset,
                                          temperature)
        fm_dbc = fm_noise_dbc(fm[control]["density"], offset)
        rows[control] = {"leeson": leeson_dbc, "fm": fm_dbc, "total": power_sum_dbc(leeson_dbc, fm_dbc),
                         "filter": fm_noise_dbc(fm[control]["filter"], offset),
                         "quality": quality, "noise_factor": noise_factor,
                         "shares": fm[control]["shares"], "density": fm[control]["density"]}
    return rows


def band_noise(runner, parameters, extra, model, temperature):
    """Phase noise at every noise control, with the sensitivities in extra."""
    bank = extra["bank"]
    weights, kvco = {}, {}
    for control in NOISE_CONTROLS:
        weights[control], kvco[control] = sensitivities(parameters, bank, extra["gate_runs"], control)
    fm = fm_noise(runner, bank, weights, temperature)
    rows = phase_noise(parameters, extra, model, fm, temperature)
    for control in NOISE_CONTROLS:
        rows[control].update({"kvco": kvco[control], "weights": weights[control]})
    extra["phase_noise"] = rows
    return rows


def model_bench(folder, header, cells, temperature, jobs=1):
    runner = Runner(folder, header, cells, jobs)
    try:
        return bench_runs(runner, temperature)
    finally:
        runner.close()


def bench_runs(runner, temperature):
    bank = simulated_bank(runner.cells)
    circuit_runs = submit_circuit(runner, AGREEMENT_CONTROLS)
    parameters, extra = characterise(runner, temperature, bank)
    osdi = compile_model(runner.folder)
    controls = sorted(set(KVCO_CONTROLS) | set(AGREEMENT_CONTROLS) | set(NOISE_CONTROLS))
    model = run_model(runner, osdi, parameters, controls)

    rows = band_noise(runner, parameters, extra, model, temperature)
    circuit = collect_circuit(runner, circuit_runs)

    model_f = {level: model[level]["freq_ghz"] for level in AGREEMENT_CONTROLS}
    circuit_f = {level: circuit[level]["freq_ghz"] for level in AGREEMENT_CONTROLS}
    ratio, _ = kvco_ratio(KVCO_CONTROLS, [model[level]["freq_ghz"] for level in KVCO_CONTROLS])

    worst, total = worst_control({control: row["total"] for control, row in rows.items()})
    figures = {"freq_error_pct": worst_error_pct(model_f, circuit_f), "kvco_ratio": ratio,
               "phase_noise_dbc": total, "phase_noise_vcont_v": worst,
               "phase_noise_leeson_dbc": rows[worst]["leeson"], "phase_noise_fm_dbc": rows[worst]["fm"],
               "phase_noise_filter_dbc": rows[worst]["filter"],
               "phase_noise_with_filter_dbc": power_sum_dbc(total, rows[worst]["filter"])}
    for level in AGREEMENT_CONTROLS:
        tag = f"{level:.1f}".replace(".", "v")
        figures[f"model_f_{tag}_ghz"] = model_f[level]
        figures[f"circuit_f_{tag}_ghz"] = circuit_f[level]
        figures[f"model_amplitude_{tag}_v"] = model[level]["amplitude_i"]
        figures[f"circuit_amplitude_{tag}_v"] = circuit[level]["amplitude_i"]
    figures["phase_noise_kvco_mhz_per_v"] = rows[worst]["kvco"] / 1e6
    for tap, members in extra["bank"].groups.items():
        figures[f"phase_noise_gate_{tap}_mhz_per_v"] = rows[worst]["weights"][members[0]] / 1e6
    figures.update({"tank_q": rows[worst]["quality"], "noise_factor": rows[worst]["noise_factor"],
                    "capacitance_fit_error_pct": 100 * extra["fit_error"],
                    "coupling_k_ma_per_v3": 1e3 * parameters["k"]})
    return figures, parameters, extra, model, circuit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouqad.model")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", help="model header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--cells", help="netlist of the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--jobs", type=int, help=f"ngspice runs at once (default: ${JOBS_VARIABLE}, "
                        f"else the CPU count over {CORNERS_AT_ONCE})")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        header = args.header or os.environ.get("SIGNOFF_HEADER")
        cells = args.cells or os.environ.get("SIGNOFF_NETLIST")
        temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
        if not (folder and header and cells and temp is not None):
            raise ModelError("set SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP, "
                             "or pass --dir, --header, --cells and --temp")
        jobs = args.jobs if args.jobs is not None else default_jobs()
        figures, parameters, *_ = model_bench(folder, header, cells, float(temp) + 273.15, jobs)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for key, value in parameters.items():
        print(f"# {key} {value:.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
