"""Model bench: characterise the core's blocks, fit the Van der Pol model, compare it with the circuit."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from nouqad import measure

ROOT = Path(__file__).resolve().parent.parent
VERILOG_A = ROOT / "model" / "nouqad.va"
AROUND = ROOT / "circuit" / "nouqad.spice"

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

# comparison and sweeps
AGREEMENT_CONTROLS = (0.3, 0.9, 1.5)
KVCO_CONTROLS = tuple(round(0.3 + 0.05 * step, 2) for step in range(25))
NOISE_CONTROL = 0.9
NOISE_OFFSET_HZ = 1e6
MODEL_START = 70e-9
MODEL_STOP = 100e-9
CIRCUIT_STOP = 200e-9


class ModelError(Exception):
    pass


# Signal figures

def fundamental(time, values, frequency, periods=DRIVE_PERIODS):
    """Phasor of the component at frequency over the last whole periods, against sin(wt)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    span = periods / frequency
    if len(time) < 2 or time[-1] - time[0] < span * (1 - 1e-9):
        raise ModelError(f"the run covers {time[-1] - time[0]:.4g} s, not the {periods} periods "
                         f"({span:.4g} s) that the fundamental needs")
    points = 64 * periods
    grid = time[-1] - span + np.arange(points) / (64 * frequency)
    samples = np.interp(grid, time, values)
    angle = 2 * np.pi * frequency * grid
    return complex(2 * np.mean(samples * np.sin(angle)), 2 * np.mean(samples * np.cos(angle)))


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


def capacitance_curve(control, parameters):
    c_min, slope, c_low, v_low, w_low, c_high, v_high, w_high = parameters
    control = np.asarray(control, dtype=float)
    return (c_min + slope * control + c_low / (1 + np.exp(-(control - v_low) / w_low))
            + c_high / (1 + np.exp(-(control - v_high) / w_high)))


def fit_capacitance(controls, capacitances):
    """The model's C(vcont): a floor with a slope and one logistic step for each varactor group."""
    controls = np.asarray(controls, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    scale = capacitances.min()
    swing = (capacitances.max() - scale) / scale
    start = [1.0, 0.0, swing / 2, controls.mean() + 0.2, 0.1, swing / 2, controls.mean() + 0.5, 0.1]
    lower = [0.5, -1.0, 0.0, controls.min() - 1, 0.01, 0.0, controls.min() - 1, 0.01]
    upper = [1.5, 1.0, 2.0, controls.max() + 1, 2.0, 2.0, controls.max() + 1, 2.0]

    def residual(parameters):
        return capacitance_curve(controls, parameters) - capacitances / scale

    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=20000)
    if not result.success:
        raise ModelError(f"the C(vcont) fit did not converge: {result.message}")
    parameters = list(result.x)
    for index in (0, 1, 2, 5):
        parameters[index] *= scale
    error = np.abs(capacitance_curve(controls, parameters) / capacitances - 1).max()
    return parameters, error


def coupling_strength(capacitance_late, capacitance_early, amplitude, frequency, spread_deg):
    """k from the I tank's capacitance with Q lagging by 90 + spread and by 90 - spread.

    The model's k v_q^2 v_i term gives the I tank k A^2 sin(2 psi) / (4 w) of capacitance, with
    psi the phase of Q over I.
    """
    omega = 2 * math.pi * frequency
    spread = math.radians(spread_deg)
    change = math.sin(-2 * (math.pi / 2 + spread)) - math.sin(-2 * (math.pi / 2 - spread))
    return 4 * omega * (capacitance_late - capacitance_early) / (change * amplitude ** 2)


def van_der_pol(amplitudes, conductances, coupling):
    """a and b of f(v) = a v^2 - b from the core's conductance at its settled amplitudes.

    At quadrature the describing function of f(v) v + k v_q^2 v is -b + (3 a / 4 + k / 4) A^2,
    fitted over the controls by least squares.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if len(amplitudes) < 2 or np.ptp(amplitudes) == 0:
        raise ModelError("the Van der Pol fit needs two settled amplitudes or more")
    matrix = np.column_stack([-np.ones_like(amplitudes), amplitudes ** 2])
    (b, square), *_ = np.linalg.lstsq(matrix, conductances, rcond=None)
    a = (square - coupling / 4) / 0.75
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


# Simulations

class Runner:
    """Writes decks into one folder and runs them in ngspice, one thread each."""

    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.cells = Path(cells).resolve()
        for path in (self.header, self.cells):
            if not path.is_file():
                raise ModelError(f"{path}: file is missing")

    def deck(self, template, **fields):
        text = (ROOT / "benches" / template).read_text()
        fields = {"ROOT": ROOT, "HEADER": self.header, "CELLS": self.cells, **fields}
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z]+@", text)
        if left:
            raise ModelError(f"{template}: no value for {' '.join(left)}")
        return text

    def run(self, name, text, timeout=1800):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        with open(folder / measure.LOG_NAME, "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, timeout=timeout)
            except subprocess.TimeoutExpired:
                raise ModelError(f"{folder}: ngspice ran past {timeout} s") from None
        if result.returncode != 0:
            raise ModelError(f"{folder}: ngspice exited with {result.returncode}")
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


def drive(runner, name, points):
    """Admittance of the I tank's p side for each (control, amplitude, frequency, lag) point."""
    steps = []
    for index, (control, amplitude, frequency, lag) in enumerate(points):
        # Q lags I by lag degrees, amplitude is the differential peak
        steps += [f"alter vcontrol dc = {control}"]
        for source, sign, phase in (("ip", 1, 0), ("in", -1, 0), ("qp", 1, -lag), ("qn", -1, -lag)):
            steps.append(f"alter @vdrive_{source}[sin] = [ 0 {sign * amplitude / 2:.6g} "
                         f"{frequency:.9g} 0 0 {phase:.6g} ]")
        steps += [f"tran 2p {DRIVE_STOP} 0 2p",
                  "let current = -i(vdrive_ip)", "let drive = v(i_p) - v(i_n)",
                  f"wrdata point_{index} drive current", "destroy all"]
    folder = runner.run(name, runner.deck("model_drive.sp", POINTS="\n".join(steps)))
    results = []
    for index, (control, amplitude, frequency, lag) in enumerate(points):
        waves = runner.read(folder, f"point_{index}", ("drive", "current"))
        if abs(waves["time"][-1] - DRIVE_STOP) > 1e-6 * DRIVE_STOP:
            raise ModelError(f"{folder}/point_{index}: run ends at {waves['time'][-1]:.6g} s")
        results.append(admittance(waves["time"], waves["drive"], waves["current"], frequency))
    return results


def small_signal(runner, frequency):
    """Tail-off admittance of the I tank over the controls, the tank inductor, and device noise."""
    steps = ["alterparam reference=0"]
    for index, control in enumerate(CONTROLS):
        steps += [f"alterparam control={control}", "reset", f"ac lin 1 {frequency} {frequency}",
                  "let current = -i(vdrive_ip)", "let inductor = -i(vinductor)",
                  f"print real(current) imag(current) real(inductor) imag(inductor) > ac_{index}.txt",
                  "destroy all"]
    steps += ["alterparam reference=100u", f"alterparam control={NOISE_CONTROL}", "reset",
              f"noise v(sense_p, sense_n) vnoise_input lin 1 {frequency} {frequency}",
              "setplot noise1", "print onoise_spectrum > noise.txt"]
    folder = runner.run("small_signal", runner.deck("model_small_signal.sp", STEPS="\n".join(steps),
                                                    INDUCTOR=inductor_instance()))
    passive = {}
    inductor = None
    for index, control in enumerate(CONTROLS):
        values = printed(folder / f"ac_{index}.txt", ("real(current)", "imag(current)",
                                                         "real(inductor)", "imag(inductor)"))
        passive[control] = complex(values[0], values[1])
        inductor = 1 / complex(values[2], values[3])
    density = printed(folder / "noise.txt", ("onoise_spectrum",))[0] ** 2
    omega = 2 * math.pi * frequency
    # the oscillator's tank is two inductors in series
    return passive, 2 * inductor.imag / omega, 2 * inductor.real, density


def printed(path, names):
    """Values of the named vectors in an ngspice print file of one point ("name = value" lines)."""
    if not Path(path).is_file():
        raise ModelError(f"{path}: file is missing")
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no value for {' '.join(missing)}")
    values = [found[name] for name in names]
    if not all(map(math.isfinite, values)):
        raise ModelError(f"{path}: a value is not finite")
    return values


def compile_model(folder):
    osdi = (Path(folder) / "nouqad.osdi").resolve()
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {VERILOG_A}: {result.stdout}{result.stderr}")
    return osdi


def run_model(runner, osdi, parameters, controls, name="model"):
    text = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    levels = " ".join(f"{level:.2f}" for level in controls)
    folder = runner.run(name, runner.deck("model_vdp.sp", PARAMETERS=text, OSDI=osdi, CONTROLS=levels,
                                          STOP=MODEL_STOP, START=MODEL_START))
    results = {}
    for level in controls:
        waves = runner.read(folder, f"model_{level:.2f}", measure.TANKS)
        if abs(waves["time"][-1] - MODEL_STOP) > 1e-6 * MODEL_STOP:
            raise ModelError(f"{folder}/model_{level:.2f}: run ends at {waves['time'][-1]:.6g} s")
        try:
            results[level] = measure.analyze(waves, MODEL_STOP, f"{folder}/model_{level:.2f}",
                                             phase_nodes=measure.TANKS)
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
    return results


def run_circuit(runner, controls, name="circuit"):
    levels = " ".join(f"{level:.2f}" for level in controls)
    folder = runner.run(name, runner.deck("model_circuit.sp", CONTROLS=levels, STOP=CIRCUIT_STOP))
    results = {}
    for level in controls:
        try:
            waves = measure.load_run(folder, f"circuit_{level:.2f}", CIRCUIT_STOP)
            results[level] = measure.analyze(waves, CIRCUIT_STOP, f"{folder}/circuit_{level:.2f}")
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
    return results


# Characterisation

def characterise(runner, temperature):
    """Model parameters from block simulations of the core at one corner."""
    passive, inductance, resistance, density = small_signal(runner, FIRST_GUESS_HZ)

    # first pass at one frequency, for the frequency that each control will run at
    first = drive(runner, "drive_first", [(control, FIRST_AMPLITUDE, FIRST_GUESS_HZ, 90.0)
                                          for control in CONTROLS])
    guess = {control: resonance(inductance, resistance, value.imag / (2 * math.pi * FIRST_GUESS_HZ))
             for control, value in zip(CONTROLS, first)}

    # Passes at three amplitudes, each at the resonance that the one before found, until it
    # moves by less than SETTLE_PCT. The coupling network near twice the carrier makes the tank's
    # susceptance depend on frequency, and one pass from the 2 GHz guess left the top of the band
    # 1 % low at ff_cold.
    middle = NOISE_CONTROL
    for name in ("drive_second", "drive_third", "drive_fourth", "drive_fifth"):
        points = [(control, amplitude, guess[control], 90.0) for control in CONTROLS
                  for amplitude in AMPLITUDES]
        points += [(middle, FIRST_AMPLITUDE, guess[middle], 90.0 + LAG_SPREAD_DEG),
                   (middle, FIRST_AMPLITUDE, guess[middle], 90.0 - LAG_SPREAD_DEG)]
        second = drive(runner, name, points)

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

    curve, fit_error = fit_capacitance(CONTROLS, [table[control]["capacitance"] for control in CONTROLS])
    centre = table[middle]
    passive_conductance = passive[middle].real
    a, b = van_der_pol([table[control]["amplitude"] for control in CONTROLS],
                       [table[control]["conductance"] - passive[control].real for control in CONTROLS],
                       coupling)
    names = ("c_min", "c_slope", "c_low", "v_low", "w_low", "c_high", "v_high", "w_high")
    parameters = {"l": inductance, "r_series": resistance, "r_parallel": 1 / passive_conductance,
                  **dict(zip(names, curve)), "a": a, "b": b, "k": coupling}

    # noise of the tank: core devices at their operating point and the tank inductors
    tank_conductance = passive_conductance + inductor_conductance(inductance, resistance,
                                                                  centre["frequency"])
    noise = density + 4 * BOLTZMANN * temperature * inductor_conductance(inductance, resistance,
                                                                         centre["frequency"])
    extra = {"fit_error": fit_error, "table": table, "tank_conductance": tank_conductance,
             "noise_density": noise, "device_density": density}
    return parameters, extra


def model_bench(folder, header, cells, temperature):
    runner = Runner(folder, header, cells)
    parameters, extra = characterise(runner, temperature)
    osdi = compile_model(runner.folder)
    controls = sorted(set(KVCO_CONTROLS) | set(AGREEMENT_CONTROLS))
    model = run_model(runner, osdi, parameters, controls)
    circuit = run_circuit(runner, AGREEMENT_CONTROLS)

    model_f = {level: model[level]["freq_ghz"] for level in AGREEMENT_CONTROLS}
    circuit_f = {level: circuit[level]["freq_ghz"] for level in AGREEMENT_CONTROLS}
    ratio, _ = kvco_ratio(KVCO_CONTROLS, [model[level]["freq_ghz"] for level in KVCO_CONTROLS])

    centre = model[NOISE_CONTROL]
    amplitude = (centre["amplitude_i"] + centre["amplitude_q"]) / 2
    frequency = centre["freq_ghz"] * 1e9
    capacitance = float(capacitance_curve(NOISE_CONTROL, [parameters[name] for name in (
        "c_min", "c_slope", "c_low", "v_low", "w_low", "c_high", "v_high", "w_high")]))
    quality = 2 * math.pi * frequency * capacitance / extra["tank_conductance"]
    phase_noise, noise_factor = leeson(extra["noise_density"], extra["tank_conductance"], amplitude,
                                       frequency, quality, NOISE_OFFSET_HZ, temperature)

    figures = {"freq_error_pct": worst_error_pct(model_f, circuit_f), "kvco_ratio": ratio,
               "phase_noise_dbc": phase_noise}
    for level in AGREEMENT_CONTROLS:
        tag = f"{level:.1f}".replace(".", "v")
        figures[f"model_f_{tag}_ghz"] = model_f[level]
        figures[f"circuit_f_{tag}_ghz"] = circuit_f[level]
        figures[f"model_amplitude_{tag}_v"] = model[level]["amplitude_i"]
        figures[f"circuit_amplitude_{tag}_v"] = circuit[level]["amplitude_i"]
    figures.update({"tank_q": quality, "noise_factor": noise_factor,
                    "capacitance_fit_error_pct": 100 * extra["fit_error"],
                    "coupling_k_ma_per_v3": 1e3 * parameters["k"]})
    return figures, parameters, extra, model, circuit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouqad.model")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", help="model header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--cells", help="netlist of the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        header = args.header or os.environ.get("SIGNOFF_HEADER")
        cells = args.cells or os.environ.get("SIGNOFF_NETLIST")
        temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
        if not (folder and header and cells and temp is not None):
            raise ModelError("set SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP, "
                             "or pass --dir, --header, --cells and --temp")
        figures, parameters, *_ = model_bench(folder, header, cells, float(temp) + 273.15)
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
