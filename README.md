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
  +---M1 >< M2-----+       +---M3 >< M4-----+
         |                         |
      75R || 3.9p               75R || 3.9p       current sharing between the cores
         |x                        |y
         +--LLL--+--LLL------------+              Lc = 0.4 nH, Q = 10 at 4 GHz
         |       |z                |
         +-------|----||-----------+              Cc = 2.2 pF, cap_mim_m3_1
                 |    Cc
                 +--100R--5.6p--vss               damping of z
                 |
           cascoded tail mirror, 54 x iref
 i_p/i_n -> CML buffer I -> out_ip/out_in -> mixer load
 q_p/q_n -> CML buffer Q -> out_qp/out_qn -> mixer load
```

This is the first cut, simulated as transistor netlists (schematic). The core is not drawn yet,
and the Verilog-A model, the planted faults and the datasheet are still to come.

## Results

Figures at the typical corner (1.8 V, 27 C) come from `signoff sim signoff/nouqad.toml tune
--corner tt` on the schematic, except where the table names another run. The whole list of rows
and corners that are not met stands in `signoff/pending`.

| Figure | Value | Specification |
|---|---|---|
| Frequency, control 0 / 0.9 / 1.8 V | 2.161 / 2.156 / 1.841 GHz | f_min < 2 GHz < f_max |
| Tuning range, (f_max - f_min) / 2 GHz | 16.0 % | at least 10 % |
| Tank amplitude, differential peak | 0.56 to 0.75 V | 0.5 to 1.1 V |
| I/Q phase error, no mismatch | 0.16 degree | at most 5 degrees |
| Sequence at control 0 / 0.9 / 1.8 V | I leads / I lags / I leads | reported |
| Supply power, buffers included | 17.7 mW | at most 30 mW |
| Largest device voltage | 1.92 V | 1.95 V (plan) |
| Time to quadrature, vcont 0.9 V, worse of ramp and kick (`signoff sim signoff/nouqad.toml startup --corner tt --at vcont=0.9`) | 89.7 ns | at most 200 ns |
| I/Q phase error, worst of 8 mismatch samples, vcont 0.9 V (`signoff sim signoff/nouqad.toml phase --corner tt --at vcont=0.9`) | 4.5 degrees | at most 5 degrees |

At the other corners the same bench gives 1.774 to 2.063 GHz at ss_hot, 1.778 to 2.060 GHz at
ss_cold and 1.917 to 2.274 GHz at ff_cold, with a phase error of at most 0.31 degree without
mismatch, amplitudes down to 0.52 V (ss_hot, vcont 1.8 V) and up to 0.76 V. The largest device
voltage reaches 2.01 V at ff_cold, between a varactor gate and its well, which is over the
plan's 1.95 V and is open. With mismatch the phase error is not met yet: the phase bench gives up
to 17 degrees over eight samples (ss_hot, vcont 0.9 V), against the 2.5 degrees that the budget
allows for mismatch.

## Blocks

| Block | File | Contents |
|---|---|---|
| lc_core | circuit/lc_core.spice | cross-coupled nfet_01v8 pair (180 um, L 0.15), fixed MIM, two-group pfet_01v8 varactor bank |
| tail | circuit/tail.spice | cascoded nfet_01v8 mirror (54 units of 100 uA), buffer bias lines, varactor gate-bias ladder |
| nouqad_core | circuit/nouqad_core.spice | two lc_core, current-sharing resistors, Cc, tail |
| nouqad_buffer | circuit/nouqad_buffer.spice | CML buffer, nfet_01v8 pair with poly loads, 2 mA tail |
| inductor | circuit/inductor.spice | lumped L with series R for Q = 10 at its frequency |
| wires | circuit/wires.spice | estimated wire loads inside and outside the core |
| nouqad | circuit/nouqad.spice | top level with the six inductors and two buffers |

| Port (nouqad) | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, ground |
| iref | input | 100 uA reference current into the mirror |
| vcont | input | tuning control, 0 to 1.8 V, capacitive only |
| out_ip, out_in | output | I buffer output, to the mixer load |
| out_qp, out_qn | output | Q buffer output |

Frequency falls as vcont rises, and most of the tuning lies between 1.2 and 1.8 V.

## Benches

The sign-off benches are plain ngspice decks in `benches/`. Each feeds iref from a current source
with 1 Mohm of output resistance, feeds vcont through a 1 kohm and 20 pF filter, loads every buffer
output with the mixer load of `benches/mixer_load.spice`, and releases the oscillator with seeded
noise currents at the tank nodes (`benches/harness.spice`). The waveforms are read by
`nouqad/measure.py`, which fails a run that is cut short, logs an error, has a dead tank, unequal
I and Q frequencies, a sequence change or a phase that has not settled.

| Bench | Runs | Figures |
|---|---|---|
| tune | vcont 0, 0.9 and 1.8 V, 200 ns each from the operating point | f_min_ghz, f_max_ghz, tuning_pct, amplitude_v, phase_error_deg, power_mw, sequence, vdev_max_v |
| phase | one vcont, one mismatch sample, 200 ns | phase_error_deg, sequence |
| startup | supply ramp and kicked even mode at one vcont, 300 ns each | t_quad_ns, kick_phase_deg |

Design studies are make targets whose results are committed in `results/`: `make critical` (tail
current sweep of the kicked start), `make coupling` (odd and even impedance at x, and z with and
without decoupling), `make varactor` (large-signal C-V of one bank side), `make noise` (tank noise
current for the bench sources), `make tank` (small-signal resonance of the loaded tank), `make
ramp` (ramp start against the operating-point start) and `make buffer`. `make gmid` builds the gm/ID tables that the
size comments quote, and `python3 scripts/gmid.py lookup nfet_01v8 tt 0.15 --gm-id 12` reads them.

## Setting up

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and
`signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off, and this first cut ends in `SIGNOFF OPEN`.

The main job runs the whole circuit at the typical corner and prints frequency, amplitude, phase
error and sequence:

    make tt

The tests of the measurement code:

    make test

`.ci/run` installs what it needs, builds the tables, runs `make test` and then `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`. On a clean clone with an empty
HOME, before the broken-bias test was added, it took 384 s of wall time on an 8-core machine,
364 s of it in the spec check (116 simulations), and ended in `SIGNOFF OPEN` with 8 of the 10 binding rows met on the schematic and
`phase_error` and `model_agreement` pending. The tune bench takes 48 s of ngspice analysis time
for its 600 ns at ff_cold, about 0.08 s of CPU for each simulated nanosecond.
