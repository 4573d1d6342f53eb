# Nouqad

Nouqad is a 2 GHz quadrature LC oscillator on SKY130 for the receive and transmit mixers of a
low-power radio. Two identical cross-coupled NMOS LC cores (I and Q) are coupled through their
second harmonic: their common-source nodes x and y are joined by two coupling inductors and a MIM
capacitor that resonate near 4 GHz, and the tail current enters at the midpoint z. In the odd mode
z is a virtual ground for the second harmonic, x and y swing in antiphase, and the fundamentals
sit in quadrature. Either sequence (I leading or lagging) is equally stable, and the measurement
reports which one came up. CML buffers drive the mixer load.

```
          vdd                      vdd
      Lt  |  Lt                Lt  |  Lt            Lt = 1.5 nH, Q = 10 at 2 GHz
 i_p -LLL-+-LLL- i_n      q_p -LLL-+-LLL- q_n
  |  varactor bank |       |  varactor bank |
  +---M1 >< M2-----+       +---M3 >< M4-----+     fixed MIMs from each side to vss
         |                         |
      75R || 3.9p               75R || 3.9p       current sharing between the cores
         |x                        |y
         +--LLL--+--LLL------------+              Lc = 0.4 nH, Q = 10 at 4 GHz
         |       |z                |
         +-------|----||-----------+              Cc = 2.1 pF, cap_mim_m3_1
                 |    Cc
                 +--100R--5.6p--vss               damping of z
                 |
           cascoded tail mirror, 54 x iref
 i_p/i_n -> CML buffer I -> out_ip/out_in -> mixer load
 q_p/q_n -> CML buffer Q -> out_qp/out_qn -> mixer load
```

The core is drawn by a script and signed off on its extraction, and a Verilog-A model of two
coupled Van der Pol tanks, characterised on the drawn core at every corner, carries the long
sweeps and the phase-noise estimate. The datasheet for designers who place Nouqad beside a mixer
is [doc/datasheet.md](doc/datasheet.md).

Nouqad has no logic, so there is no RTL, no RTL bench, no reset test and no OpenROAD flow.

![Layout of nouqad_core](doc/nouqad_core.png)

The drawn core is 507.6 by 216.4 um (0.110 mm2). Core I is on the left and core Q is its mirror
image, with x, y and z on the axis, and the tail and bias ladder at the bottom.

## Results

Every figure below comes from the drawn core's extraction (fingers merged, see below) with the
buffers as schematic, from `signoff run signoff/nouqad.toml` in `.ci/run` on a clean clone of
commit e65e5fc, except where a row names another run. Each figure is the worst over every corner,
control and sample of its row. Both configurations end in `SIGNOFF PASS`, and `signoff/pending`
holds only the unmet stretch row and a budget below the specification's limit. The datasheet
([doc/datasheet.md](doc/datasheet.md)) gives minimum, typical and maximum values.

| Figure | Worst value, where | Specification |
|---|---|---|
| Lowest frequency f_min | 1.959 GHz, ff_cold | below 2 GHz |
| Highest frequency f_max | 2.142 GHz, ss_hot | above 2 GHz |
| Tuning range, (f_max - f_min) / 2 GHz | 15.9 %, ss_cold | at least 10 % |
| Tank amplitude, differential peak | 0.563 V at ss_hot, vcont 1.8 V (largest 0.886 V, ff_cold, vcont 0) | 0.5 to 1.1 V |
| I/Q phase error without mismatch, five controls | 0.15 degree, ss_cold | at most 5 degrees |
| I/Q phase error, worst of 8 mismatch samples, 3 controls, 4 corners | 4.15 degrees, ff_cold, vcont 1.8 V, sample 1 | at most 5 degrees |
| Time to quadrature, ramp start | 105.7 ns, ss_hot, vcont 1.8 V | at most 200 ns |
| Time to quadrature, from the held even mode | 78.2 ns, ss_hot, vcont 1.8 V | at most 200 ns |
| Supply power, buffers included | 17.75 mW, tt | at most 30 mW |
| Model frequency against the transistors, vcont 0.3, 0.9 and 1.5 V (model) | 0.25 %, ff_cold | at most 1 % |
| Kvco max over min, vcont 0.3 to 1.5 V (model, stretch) | 571, ss_cold | at most 2.5 (unmet) |
| Phase noise at 1 MHz, Leeson estimate (model, stretch) | -120.1 dBc/Hz, ss_hot | -110 dBc/Hz or better |
| Largest device voltage | 1.85 V, ff_cold | 1.95 V (plan) |
| Core alone, tank phase error at vcont 0.9 V (`signoff run signoff/nouqad_core.toml`) | 0.05 degree, tt | at most 5 degrees |

At tt the span runs from 2.233 GHz (vcont 0) to 1.883 GHz (vcont 1.8 V), 17.5 % of 2 GHz centred
on 2.06 GHz. The phase error with mismatch is largest at the bottom of the band, where the lock
is weakest. The lock sensitivity of the extracted core (`make lock`, `results/lock_sensitivity.md`)
is 0.55 to 0.97 deg/fF of tank offset from vcont 0 to 1.35 V at tt, ss_hot and ff_cold, rises to
1.3 to 2.0 deg/fF from 1.5 to 1.8 V, and peaks at 4.2 deg/fF at ff_cold, vcont 1.65 V. The phase
error meets the specification but not the 2.5 degrees that the budget gives mismatch. Over 64
seeds at vcont 1.8 V (`make mismatch64`, `results/mismatch_64.md`) it has a sigma of 0.81 degree
at tt and 0.91 degree at ff_cold, with a worst of 4.09 degrees (ff_cold), and one ff_cold run
(seed 21) failed the settle check with 0.23 degree of drift. The lock-sensitivity record and the
30-seed record (`make spread`) were taken before the crossing level moved to whole periods, which
moved single phase figures by up to 0.5 degree.

Three planted faults are [[fault]] entries, and the CI run above caught each of them: a Q buffer
wired to q_p and i_n (`tests/faults/buffer_q_input.patch`, fails function_tt with 45.0 degrees),
n-side tank inductors entered as 1.3 nH, which moves the frequency away from the model
(`tests/faults/tank_inductor_n.patch`, fails model_agreement with 3.1 to 3.3 %), and a layout
slip that shorts the share resistors (`tests/faults/layout_share_short.patch`, fails LVS of the
core).

The kicked start holds both cores in phase until 50 ns with a bench tie of 100 ohm from i_p to
q_p and from i_n to q_n, whose conductance falls to zero over the 5 ns before the kick. Shared
noise alone no longer holds the even mode on the drawn core, because the odd mode grows out of it
within about 20 ns (doc/failures.md). With the tie the cores are within 0.04 degree of each other
before the kick at every corner and control.

### Run time

| Netlist of the core | MOSFETs in the core | CPU for 200 ns, phase bench, tt |
|---|---|---|
| Schematic | 17 | 17.3 s (0.087 s/ns) |
| Magic's extraction, every finger a device | 780 | 411 s (2.05 s/ns) |
| The same, parallel fingers merged (`scripts/merge_devices.py`) | 20 | 19.2 s (0.096 s/ns) |

The per-finger extraction is 24 times slower, so CI builds the merged netlist from the layout
(`make extracted`) and every bench runs on it through the `extracted` key. These times were taken
on an extraction before the fixed tank capacitors moved to vss, with the same device count.

## Blocks

| Block | File | Contents |
|---|---|---|
| lc_core | circuit/lc_core.spice, drawn by layout/lc_core.tcl | cross-coupled nfet_01v8 pair (180 um, L 0.15), fixed MIMs to vss, two-group pfet_01v8 varactor bank (gates at 0.45 and 0.65 V) |
| tail | circuit/tail.spice, drawn by layout/tail.tcl | cascoded nfet_01v8 mirror (54 units of 100 uA), buffer bias lines, two-tap varactor gate-bias ladder |
| nouqad_core | circuit/nouqad_core.spice, drawn by layout/nouqad_core.tcl | two lc_core, current-sharing resistors, Cc, damping of z, tail |
| nouqad_buffer | circuit/nouqad_buffer.spice | CML buffer, nfet_01v8 pair with poly loads, 2 mA tail |
| inductor | circuit/inductor.spice | lumped L with series R for Q = 10 at its frequency |
| wires | circuit/wires.spice | estimated wire loads outside the drawn core |
| nouqad | circuit/nouqad.spice | top level: nouqad_core and nouqad_around (the six inductors, two buffers and wires) |

| Port (nouqad) | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, ground |
| iref | input | 100 uA reference current into the mirror |
| vcont | input | tuning control, 0 to 1.8 V, capacitive only |
| out_ip, out_in | output | I buffer output, to the mixer load |
| out_qp, out_qn | output | Q buffer output |

Frequency falls as vcont rises, and most of the tuning lies between 1.2 and 1.8 V.

`make layout` draws the core with Magic's kit device generators into `build/layout/`, `make
extracted` extracts it and merges parallel fingers into `build/merged/`, and `make layout-png`
redraws `doc/nouqad_core.png`. No GDS or extraction is committed.

## Benches

The sign-off benches are plain ngspice decks in `benches/`. Each feeds iref from a current source
with 1 Mohm of output resistance, feeds vcont through a 1 kohm and 20 pF filter, loads every buffer
output with the mixer load of `benches/mixer_load.spice`, and releases the oscillator with seeded
noise currents at the tank nodes (`benches/harness.spice`). The waveforms are read by
`nouqad/measure.py`, which fails a run that is cut short, logs an error, has a dead tank, unequal
I and Q frequencies, a sequence change or a phase that has not settled.

| Bench | Runs | Figures |
|---|---|---|
| tune | vcont 0, 0.45, 0.9, 1.35 and 1.8 V, 200 ns each from the operating point | f_min_ghz, f_max_ghz, tuning_pct, amplitude_v, phase_error_deg, power_mw, sequence, vdev_max_v |
| phase | one vcont, one mismatch sample, 200 ns | phase_error_deg, sequence |
| startup | supply ramp and kicked even mode at one vcont, 300 ns each | t_quad_ns, kick_phase_deg |
| core (signoff/nouqad_core.toml) | the drawn core alone with its inductors, no buffers, vcont 0.9 V, 200 ns | phase_error_deg at the tanks |
| model | command `python3 -m nouqad.model`: block runs of the drawn core, the Verilog-A model from vcont 0.3 to 1.5 V in 50 mV steps, and the whole circuit at 0.3, 0.9 and 1.5 V | freq_error_pct, kvco_ratio, phase_noise_dbc (estimate), model and circuit frequency and amplitude |

The model bench drives the tank nodes of the drawn core (with its buffers, wires and coupling
inductors) in quadrature from ideal sources, reads the admittance of one side of the I tank, and
fits the model's parameters from it, from an AC run with the tail off, from the tank inductor and
from `.noise` at the operating point. It compiles `model/nouqad.va` with OpenVAF into its run
folder and writes nothing else. `nouqad/model.py` holds it, with tests in `tests/test_model.py`.

Design studies are make targets whose results are committed in `results/`: `make critical` (tail
current sweep of the kicked start), `make coupling` (odd and even impedance at x, and z with and
without decoupling), `make varactor` (large-signal C-V of one bank side), `make noise` (tank noise
current for the bench sources), `make tank` (small-signal resonance of the loaded tank), `make
ramp` (ramp start against the operating-point start), `make buffer`, `make density` (current
over width of every poly resistor), `make crossings` (the phase bench at the crossings of the
ranges), `make lock` (lock sensitivity of the extracted core every 0.15 V) and `make spread` (30
mismatch seeds of the extracted core), `make mismatch64` (64 seeds at tt and ff_cold, vcont 1.8 V,
every seed listed, `results/mismatch_64.md`), `make crossings-extracted` (the crossings on the
drawn core), `make coupling-extracted` (the coupling bench on the drawn core) and `make records` (the model from 0 to 1.8 V in 20 mV steps at every corner, with
transistor points, `results/model_tuning.md` and `.csv`). `make plots` redraws the datasheet's
plots from those records, from the last whole sign-off run in `build/signoff/nouqad` and from a
startup run of its own. `make gmid` builds the gm/ID tables that the
size comments quote, for the 2, 3, 5 and 12 um fingers that the circuits use, and `python3 scripts/gmid.py lookup nfet_01v8 tt 0.15 --gm-id 12 --finger 5` reads them.

## Setting up

The project needs ngspice, Magic, netgen, OpenVAF, the SKY130 PDK under `$PDK_ROOT`, Python 3
with numpy, scipy, matplotlib and pytest (and the klayout module for the layout picture), and
`signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off.

The main job runs the whole circuit at the typical corner and prints frequency, amplitude, phase
error and sequence:

    make tt

The tests of the measurement code:

    make test

`.ci/run` installs what it needs, builds the tables, compiles the model, draws and extracts the
core (`make build`), runs `make test` and then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`. On a clean clone of commit e65e5fc with an empty HOME
on an 8-core machine it took 978 s of wall time and 91 CPU-minutes (5366 s user, 121 s system),
616 s of it in the spec check of `signoff/nouqad.toml` and 264 s in its fault runs, and ended in
`SIGNOFF PASS` for both configurations, with 135 tests passed. From the CPU time, a 2-core
machine would need roughly 50 minutes (an estimate, not run).

With every binding row met, `signoff run --release` was run on both configurations in the same
clone after its CI run. Both ended in `SIGNOFF PASS` with the release bars on (`"release": true`
in `report.json`): `signoff/nouqad.toml` after 915 s and `signoff/nouqad_core.toml` after 31 s.
