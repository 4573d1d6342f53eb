# Nouqad

Nouqad is a 2 GHz quadrature LC oscillator on SKY130 for the receive and transmit mixers of a
low-power radio. Two identical cross-coupled NMOS LC cores (I and Q) are coupled through their
second harmonic: their common-source nodes x and y are joined by two coupling inductors and a MIM
capacitor whose odd-mode peak sits at 3.39 GHz (tt, drawn core), and the tail current enters at
the midpoint z. In the odd mode
z is a virtual ground for the second harmonic, x and y swing in antiphase, and the fundamentals
sit in quadrature. Either sequence (I leading or lagging) is equally stable, and a sequence
detector on the buffer outputs reports on the pin seq which one came up. CML buffers drive the
mixer load. A power-down input, pd, leaves Nouqad drawing leakage only and wakes it into
quadrature within 105 ns.

```
          vdd                      vdd
      Lt  |  Lt                Lt  |  Lt            Lt = 1.5 nH, Q = 10 at 2 GHz
 i_p -LLL-+-LLL- i_n      q_p -LLL-+-LLL- q_n
  |  varactor bank |       |  varactor bank |
  +---M1 >< M2-----+       +---M3 >< M4-----+     fixed MIMs from each side to vss
         |                         |
      75R || 3.9p               75R || 3.9p       current sharing between the cores
         |x                        |y
         +--LLL--+--LLL------------+              Lc = 0.33 nH, Q = 10 at 4 GHz
         |       |z                |
         +-------|----||-----------+              Cc = 2.6 pF, cap_mim_m3_1
                 |    Cc
           cascoded tail mirror, 54 x iref
 vcont -+- 2.9k - bank I       vcont -+- 2.9k - bank Q   one control feed per core
 i_p/i_n -> CML buffer I -> out_ip/out_in -> mixer load
 q_p/q_n -> CML buffer Q -> out_qp/out_qn -> mixer load
 out_ip/out_in -> input stage -> clock --+
                                         +-> master-slave CML flip-flop -> to CMOS, NOR pd -> seq
 out_qp/out_qn -> input stage -> data ---+
 pd -> tail: opens iref, pulls nbias and cbias to vss, cuts the ladder, taps on a keep-alive
```

The core, the buffer and the sequence detector are drawn by scripts and signed off on their
extractions, and a Verilog-A model of two
coupled Van der Pol tanks, characterised on the drawn core at every corner, carries the long
sweeps and the phase-noise estimate. The datasheet for designers who place Nouqad beside a mixer
is [doc/datasheet.md](doc/datasheet.md).

Nouqad has no synthesised logic. The sequence detector's flip-flop is a CML circuit and its
output a transistor-level NOR, simulated with the rest of the circuit, so there is no RTL, no RTL
bench, no reset test and no OpenROAD flow.

![Layout of the drawn cells, placed as in the lead estimates](doc/nouqad_layout.png)

The picture shows the drawn cells placed as Nouqad's leads are estimated (`scripts/floorplan.py`,
not wired): the core at the bottom, the I and Q buffers over their tank ports with their inputs
down, the Q buffer the I buffer's mirror image, and the sequence detector on the axis between
them. Core I is on the left and core Q is its mirror image, with x, y and z on the axis, and the
tail and bias ladder at the bottom of the core.

| Cell | Size | Area |
|---|---|---|
| nouqad_core | 513.0 by 216.4 um | 0.111 mm2 |
| nouqad_buffer (placed twice) | 30.2 by 49.4 um | 1492 um2 |
| seq_detect | 103.6 by 88.9 um | 9215 um2 |
| seq_input (inside seq_detect, also drawn alone) | 13.6 by 49.5 um | 673 um2 |

## Results

Every figure below comes from the merged extractions of the three drawn cells (the core, the
buffer placed twice and the sequence detector, fingers merged, see Layout) with the estimated
leads between them, from `signoff run signoff/nouqad.toml` in `.ci/run` on a clean clone of
commit 481fcc2 (see Setting up). Each figure is the worst over every corner, control and sample
of its row. The datasheet ([doc/datasheet.md](doc/datasheet.md)) gives minimum, typical
and maximum values.

| Figure | Worst value, where | Specification |
|---|---|---|
| Lowest frequency f_min | 1.971 GHz, ff_cold | below 2 GHz |
| Highest frequency f_max | 2.145 GHz, ss_hot | above 2 GHz |
| Tuning range, (f_max - f_min) / 2 GHz | 15.6 %, ss_cold | at least 10 % |
| Tank amplitude, differential peak | 0.552 V at ss_hot (largest 0.946 V, ff_cold) | 0.5 to 1.1 V |
| I/Q phase error without mismatch, five controls | 0.09 degree, ss_cold | at most 5 degrees |
| I/Q phase error, worst of 8 mismatch samples, 7 controls, 4 corners | 1.79 degrees, ff_cold, vcont 1.8 V, sample 2 | at most 5 degrees |
| I/Q phase error, worst of 48 mismatch samples, each sequence brought up, ff at 1.7 V and 0 C, vcont 1.3 and 1.55 V (project row) | 2.10 degrees, vcont 1.55 V, sample 32 (1.22 at 1.3 V) | at most 5 degrees |
| I/Q phase error, worst of 30 and of 64 mismatch seeds at the weakest lock (`make spread`, `make mismatch64`) | 1.98 and 2.18 degrees, ff_cold, vcont 1.65 V | at most 5 degrees |
| Time to quadrature, either start, 7 controls | 117.3 ns, ss_hot, vcont 1.65 V, supply ramp (kicked start 55.7 ns at worst, ss_hot, vcont 1.8 V) | at most 200 ns |
| Time to quadrature, all six inductors 5 % low or high, vcont 0, 1.35 and 1.8 V (project row) | 122.4 ns, ss_hot, all six 5 % high, vcont 1.8 V, supply ramp | at most 200 ns |
| Supply power, buffers and detector included | 19.88 mW, tt | at most 30 mW |
| Largest device voltage, tune, startup and wake runs (project rows) | 1.882 V, ff_cold, vcont 0 (tune 1.882, startup 1.880, wake 1.881 V) | at most 1.95 V |
| seq against the sequence, each sequence brought up at vcont 0, 0.9 and 1.8 V (project row) | no disagreement in 24 runs | none |
| seq settled after entering the 5 degree band (project row) | 1.35 ns, ss_hot, vcont 0 | at most 100 ns |
| Time to quadrature after pd falls, vcont 0, 0.9, 1.2, 1.5 and 1.8 V (project row) | 104.7 ns, ss_hot, vcont 1.8 V | at most 200 ns |
| seq against the sequence after a wake (project row) | no disagreement in 20 runs | none |
| Supply current with pd high, the reference mirror's output branch included (project row) | 0.98 uA, ff_cold (0.48 uA at ss_cold) | at most 2 uA |
| Supply pushing over five controls, tt (project row, stretch) | 291 MHz/V, vcont 1.5 V | aim of 100 MHz/V (unmet) |
| Model frequency against the transistors, vcont 0.3, 0.9 and 1.5 V (model) | 0.59 %, ff_cold | at most 1 % |
| Kvco max over min, vcont 0.3 to 1.5 V (model, stretch) | 447, ss_cold | at most 2.5 (unmet) |
| Phase noise at 1 MHz, worst over the band, Leeson and FM estimate (model, stretch) | -109.1 dBc/Hz, ff_cold | -110 dBc/Hz or better (unmet) |
| Core alone, tank phase error at vcont 0.9 V (`signoff run signoff/nouqad_core.toml`) | 0.04 degree, ss_hot | at most 5 degrees |
| Buffer alone, differential output peak into the mixer load, tt (`signoff/nouqad_buffer.toml`, project row) | 0.759 V (0.788 V on the schematic) | at least 0.6 V |
| Detector alone, wrong bits over the two sequences, tt (`signoff/seq_detect.toml`, project row) | none | none |

At tt the span runs from 2.235 GHz (vcont 0) to 1.892 GHz (vcont 1.8 V), 17.1 % of 2 GHz centred
on 2.06 GHz, 3.2 % high. The coupling network's odd-mode peak sits at 3.39 GHz at tt, 3.24 GHz at
ss_hot and 3.55 GHz at ff_cold (`make coupling-extracted`), about 10 % below twice the carrier at
the bottom of the band (vcont 1.8 V), so that its odd-mode impedance stays well apart from the
even-mode one at twice the carrier over the whole band.

Supply pushing is a stretch row of the project's configuration at tt, against an aim of
100 MHz/V. In the sign-off run on 481fcc2 the pushing bench on the drawn cells gave 33, 49, 137,
291 and 136 MHz/V at vcont 0, 0.9, 1.2, 1.5 and 1.8 V, so the aim is
missed where the bank is steep. Most of it comes from the bank's gate taps, which are fractions
of vdd, and from the varactors' wells, which sit at vdd. The datasheet turns it into a
supply-noise requirement.

The bank study (`make bank-study`, on copies of the schematic circuit) looked for a flatter bank
and for taps that do not follow vdd. Three groups a side of 300, 100 and 300 um with taps at 0.25,
0.389 and 0.528 of vdd lower the peak Kvco by 11 to 19 % at every corner (719 MHz/V at tt against
810 MHz/V on the schematic as built), hold Kvco max over min within 2.14 over the working range
and keep at least 18.7 % of tuning, but the pushing at vcont 1.8 V rises from 143 to 282 MHz/V.
Taps from iref through poly alone take the pushing at vcont 1.5 V from 405 to 208 MHz/V, and what
is left comes mostly from the wells at vdd. Taps that fall with vdd bring it within 93 MHz/V at
every control at tt, but their spread over the corners leaves 13.2 % of tuning at ss_cold on the
schematic and 1.946 V of gate to well at ff_cold, so none of the candidates is taken into the
circuit (doc/failures.md).

The lock between the cores is the design figure for quadrature under mismatch: the phase shift
per fF of capacitance across one tank (`make lock`, every 0.15 V at tt, ss_hot, ff_cold and at ff
on a 1.7 V supply, 0 C, res and cap low, the study corner ff_cold_1v7). It follows the difference
between the coupling network's even- and odd-mode impedances at x at twice the carrier. With Cc at
2.6 pF and all three cells drawn the lock is 0.56 to 1.14 deg/fF over the whole band at those four
cases, weakest at ff_cold, vcont 1.65 V, and every 0.05 V from 1.0 to 1.6 V at ff_cold_1v7 (`make
lock-low-supply`) it is 0.60 to 1.18 deg/fF, weakest at 1.55 V. The plan's goal of 0.5 deg/fF is
not met anywhere (listed in `signoff/pending`). The mismatch spreads are taken where the lock is
weakest: 30 seeds at each case's weakest control (`make spread`) give 1.50 degrees at tt (vcont
1.8 V), 1.17 at ss_hot (1.8 V), 1.98 at ff_cold (1.65 V, sigma 0.55) and 1.28 at ff_cold_1v7
(1.5 V), and the 64 seeds at ff_cold, vcont 1.65 V (`make mismatch64`) give 2.18 degrees at worst (sigma 0.61).
The project's row phase_error_low_supply runs 48 mismatch samples with each sequence brought up in
turn at ff_cold_1v7, vcont 1.3 and 1.55 V. With Cc at 2.1 pF the lock there had collapsed near
1.3 V (about 7 deg/fF) and 5 of 47 samples missed 5 degrees, up to 6.88 (doc/failures.md). In
the sign-off run on 481fcc2 the row reads 2.10 degrees at worst (vcont 1.55 V, sample 32) and 1.22
at 1.3 V, and the locked phase row 1.79 degrees (ff_cold, vcont 1.8 V, sample 2).

Lc sits at 0.33 nH. The even-mode record (`make even-mode`) was last run with Cc at 2.1 pF and
not rerun for 2.6 pF. With 2.1 pF the kicked even mode escaped within 86 ns of the kick at every
0.15 V of control and every corner, eight noise seeds and the six inductors 5 % off passed at the
slowest controls, and Lc 20 % either way passed at tt and ss_cold, but at ff_cold Lc 10 % low failed
both starts at vcont 1.2 V. With Cc at 2.6 pF, runs of the record's own start function (seed 1,
outside `make even-mode`) reach quadrature at every 0.15 V of control and every corner within 56 ns
of the kick and 117 ns of the supply ramp (ss_hot, vcont 1.65 V), and Lc 10 % low starts both ways
at ff_cold, vcont 1.05 to 1.35 V. The window's edges with the new Cc are not recorded (listed in
`signoff/pending`). The row startup_inductors holds all six
inductors 5 % low and 5 % high at vcont 0, 1.35 and 1.8 V in CI. The tail-current sweep (`make
critical`, run with Lc at 0.28 nH on the earlier merged extraction and not rerun) had found the
worst critical current at 3.24 to 3.78 mA, so the design's 5.4 mA ran at 1.43 times it.

Five planted faults are [[fault]] entries: a Q buffer wired to q_p and i_n
(`tests/faults/buffer_q_input.patch`, fails function_tt), n-side tank inductors entered as
1.4 nH, which moves the frequency away from the model (`tests/faults/tank_inductor_n.patch`,
fails model_agreement), the sequence detector's flip-flop with its clock and data exchanged
(`tests/faults/flip_flop_clock_data.patch`, fails the sequence row, 2 disagreements at tt, vcont
0.9 V), the cbias pull-down drawn onto iref in the schematic and the layout alike, which holds the
pin at vss in power-down so that the reference mirror sends its whole current into it
(`tests/faults/pd_switch_on_iref.patch`, built with `make extracted`, fails the standby row with
about 102 uA at tt), and a layout slip that shorts the share resistors
(`tests/faults/layout_share_short.patch`, fails LVS of the core). The flip-flop fault changes the
detector's layout script in the same way as its schematic and is built with `make extracted`, so
it reaches the drawn detector. In the sign-off run on 481fcc2 the four faults of
`signoff/nouqad.toml` were caught: function_tt read 45.9 degrees, the sequence row 2
disagreements in each of 12 runs, the standby row 102.9 uA and the model row 1.80 %.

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
on an extraction before the fixed tank capacitors moved to vss, with the same device count. The
merge keeps one finger with m and never sets nf, because ngspice picks the model's bin from the
width of the instance, and the kit's bins are fitted per finger. `tests/test_merged_extraction.py`
runs the core bench at ff_cold, vcont 0, on both netlists and holds the merged one to the
per-finger extraction within 0.2 % in amplitude and 0.02 % in frequency.

The sequence detector's 34 MOSFETs cost more than their share, because every one of them switches
at the carrier. One phase run was timed with each form of the detector, at tt, vcont 0.9 V:

| Phase bench, 200 ns, one thread | Schematic core (ngspice's analysis time) | Merged extraction (wall time, 5 runs at once) |
|---|---|---|
| No detector | 21.7 to 24.0 s | 29.2 s |
| The detector's two input stages (8 MOSFETs) | 27.6 to 27.8 s | 33.0 s |
| The whole detector (34 MOSFETs) | 43.2 to 46.0 s | 42.8 s |

The steps were the same in number with and without the detector, so the added time is device
evaluation, about 0.6 s per MOSFET per 200 ns on the schematic. The phase and startup benches
therefore carry only the input stages, which are the detector's whole load on the buffers. From
these runs, with the three cells drawn, the sign-off run on b70bb6f spent its time as below (the
time from each run folder's deck to its last output, so the model bench, which runs its decks
side by side, counts its wall time).

| Work, `signoff run signoff/nouqad.toml`, spec part | Runs | Time |
|---|---|---|
| phase, 8 samples x 7 controls x 4 corners, input stages only | 224 | 119 min (32 s each) |
| startup, both starts at 7 controls and with the inductors off at 3, input stages only | 52 | 105 min (122 s each) |
| model, 4 corners | 4 | 38 min (9.4 min each, wall) |
| wake, 5 controls x 4 corners, whole detector | 20 | 23 min (70 s each) |
| sequence, 2 sequences x 3 controls x 4 corners, whole detector | 12 | 17 min (86 s each) |
| tune, 5 controls x 4 corners, whole detector | 4 | 16 min (246 s each) |
| pushing and standby | 5 | 5 min |
| Total | | 324 min, 2464 s of wall time on 8 cores |

The row phase_error_low_supply, added since, runs the sequence bench with the whole detector for
48 samples at two controls at ff on a 1.7 V supply: 96 runs of two 200 ns transients, 212 minutes
in the sign-off run on 481fcc2 (132 s each), the largest single share of the spec part now.

The faults rerun their rows once more (the model bench and the sequence row most of it), and the
build, the tests and the three cells' own configurations add a few minutes. So CI runs past its
30 minutes (listed in `signoff/pending`). The measured figures are under Setting up.

## Sequence output and power-down

seq is high when I leads Q and low when I lags, and it is low while pd is high. The radio reads it
once the oscillator is in quadrature after each power-up or wake, because each start can bring up
either sequence. With pd high the tail opens the iref pin, pulls the mirror's bias lines to vss,
which stops the cores, the buffers and the detector, and cuts the varactor ladder, while a
keep-alive of about 1 uA holds the ladder's taps near 0.6 V so that a wake does not overstress
the varactor gates.

![Wake from power-down](doc/wake.png)

| Supply current at tt | Value | Source |
|---|---|---|
| Whole circuit, pd low | 11.04 mA (19.88 mW at 1.8 V) | tune, sign-off run on 481fcc2 |
| of which the sequence detector | 1.46 mA (input stages 0.29 mA each, latches 0.39 mA each, output 0.10 mA) | detector bench, drawn detector (signoff/seq_detect.toml) |
| pd high, after a supply ramp | 0.69 uA (0.48 to 0.98 uA over the corners) | standby, sign-off run on 481fcc2 |

A wake reaches quadrature within 72.4 to 104.7 ns over the corners and controls (wake row,
sign-off run on 481fcc2, drawn cells), and seq settles within 1.4 ns of the phase entering the
5 degree band in the sequence row. The datasheet gives the figures per corner, and `make modes`
(`results/mode_changes.md`) records pd rising in quadrature, two wakes 500 ns apart and a wake at
each corner's slowest start control.

## Blocks

| Block | File | Contents |
|---|---|---|
| lc_core | circuit/lc_core.spice, drawn by layout/lc_core.tcl | cross-coupled nfet_01v8 pair (180 um, L 0.15), fixed MIMs to vss, two-group pfet_01v8 varactor bank (gates at 0.45 and 0.65 V) |
| tail | circuit/tail.spice, drawn by layout/tail.tcl | cascoded nfet_01v8 mirror (54 units of 100 uA), buffer and detector bias lines, two-tap varactor gate-bias ladder, power-down switches and the taps' keep-alive |
| nouqad_core | circuit/nouqad_core.spice, drawn by layout/nouqad_core.tcl | two lc_core, a control feed resistor for each, current-sharing resistors, Cc, tail |
| nouqad_buffer | circuit/nouqad_buffer.spice, drawn by layout/nouqad_buffer.tcl | CML buffer, nfet_01v8 pair with poly loads, 2 mA tail |
| seq_detect | circuit/seq_detect.spice, drawn by layout/seq_detect.tcl | two CML input stages (0.3 mA each), a CML master-slave flip-flop clocked by I (two latches of 0.4 mA), a pair with a pfet mirror (0.1 mA) into a NOR with pd, 34 MOSFETs |
| inductor | circuit/inductor.spice | lumped L with series R for Q = 10 at its frequency, and the pair of coupling inductors |
| wires | circuit/wires.spice | estimated leads between the drawn cells (tank to buffer and inductor, buffer to detector and pin) |
| nouqad | circuit/nouqad.spice | top level: nouqad_core, nouqad_around (the six inductors, two buffers and wires) and seq_detect |

| Port (nouqad) | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, ground |
| iref | input | 100 uA reference current into the mirror, from a current mirror (the pin opens in power-down) |
| vcont | input | tuning control, 0 to 1.8 V, capacitive only |
| pd | input | power-down, 1.8 V CMOS, high = off |
| out_ip, out_in | output | I buffer output, to the mixer load |
| out_qp, out_qn | output | Q buffer output |
| seq | output | sequence, 1.8 V CMOS, high when I leads Q, low while pd is high |

The subcircuit's pins are in the order out_ip out_in out_qp out_qn seq vcont iref pd vdd vss.

Frequency falls as vcont rises, and most of the tuning lies between 1.2 and 1.8 V.

## Layout

`make layout` draws the three cells with Magic's kit device generators into `build/layout/`,
`make extracted` extracts each (capacitance only) and merges each group of parallel fingers
into `build/merged/` as one finger with m and the kit's mult set to the count, and `make layout-png` redraws `doc/nouqad_layout.png`. No GDS or extraction is
committed. Each cell has a configuration of kind analog for its own DRC, LVS and one row:
`signoff/nouqad_core.toml` (the tank phase error of the core alone), `signoff/nouqad_buffer.toml`
(the buffer's output amplitude into the mixer load at tt) and `signoff/seq_detect.toml` (the
detector's bit for each sequence at tt, with its input stage checked as a cell of its own).

The scripts share `layout/common.tcl`, which holds the schematic reader, the painting, via and
port procedures, device placement from the kit's generators, the finger geometry of a generated
MOSFET and the common-centroid order of a pair. Each cell's script reads its device sizes from
its schematic.

| Script | Lines | Draws |
|---|---|---|
| layout/common.tcl | 290 | shared procedures |
| layout/lc_core.tcl | 347 | one LC core: pair, fixed MIMs, varactor sides |
| layout/tail.tcl | 702 | mirror, cascode, decoupling, bias ladder, power-down switches |
| layout/nouqad_core.tcl | 471 | the core: two lc_core, Cc, sharing resistors, feeds, tail, ports |
| layout/nouqad_buffer.tcl | 318 | the buffer: loads n p p n, pair halves M1 M2 M2 M1, cascoded tail |
| layout/seq_detect.tcl | 412 | the detector: input stage and latch drawn once and placed twice, output stage, channel |

## Placing Nouqad from xschem

The xschem symbol is `xschem/nouqad.sym`, with the supplies at the top and bottom, the inputs on
the left and the I and Q outputs grouped on the right. To place it, add the project's `xschem`
folder to XSCHEM_LIBRARY_PATH in your own xschemrc and insert `nouqad.sym` like any other
symbol. Its pins follow the port order of the subcircuit nouqad, so the netlist gets a plain
instance line such as `x1 lo_ip lo_in lo_qp lo_qn lo_seq lo_tune lo_bias lo_off avdd avss nouqad`
and no subcircuit body. For simulation, include `circuit/nouqad.spice` (which brings in the
inductors, the leads and the detector) with `circuit/nouqad_core.spice` and
`circuit/nouqad_buffer.spice`, or the merged extractions from `make extracted`
(`build/merged/*.spice`) in place of the drawn cells' schematics. The SKY130 models and
`set ngbehavior=hsa` in `.spiceinit` come from your own setup. `make symbol` netlists
`xschem/nouqad_test.sch` in batch mode into `build/xschem/`, and `tests/test_xschem.py` checks
that the instance follows the subcircuit's ports in order.

## Benches

The sign-off benches are plain ngspice decks in `benches/`. Each feeds iref from a kit pfet
mirror (100 uA, L 1, W 300 um), as the radio's bias block would, whose own reference stays on in
power-down and whose diode side runs from a copy of vdd, so that only its output branch is drawn
from vdd. Each bench feeds vcont through a 1 kohm and 20 pF filter, loads every buffer output with
the mixer load of `benches/mixer_load.spice` and seq with 30 fF, and releases the oscillator with
seeded noise currents at the tank nodes (`benches/harness.spice`). The two small-signal decks of
the model keep an ideal, noiseless reference, because they estimate Nouqad's own noise. The waveforms are read by
`nouqad/measure.py`, which fails a run that is cut short, logs an error, has a dead tank, unequal
I and Q frequencies, a sequence change or a phase that has not settled. Once a run is measured,
`--compress` replaces each waveform file by its gzip copy (NAME.gz, about a third of the text,
which the measurement reads as well), so that a whole `signoff run signoff/nouqad.toml` keeps its
waveforms in 4.7 GB (CI on ba12167) rather than about 11; a run that fails its measurement keeps
the plain file.

| Bench | Runs | Figures |
|---|---|---|
| tune | vcont 0, 0.45, 0.9, 1.35 and 1.8 V, 200 ns each from the operating point | f_min_ghz, f_max_ghz, tuning_pct, amplitude_v, phase_error_deg, power_mw, sequence, vdev_max_v, iref_pin_v, vcont_current_na |
| pushing | vcont 0, 0.9, 1.2, 1.5 and 1.8 V, each at vdd - 10 mV and vdd + 10 mV, 120 ns from the operating point | pushing_mhz_per_v and each control's value |
| phase | one vcont, one mismatch sample, 200 ns | phase_error_deg, sequence |
| startup | supply ramp (400 ns) and kicked even mode (300 ns) at one vcont | t_quad_ns, kick_phase_deg, vdev_max_v over both whole runs |
| sequence | each sequence in turn at one vcont, 200 ns each: the tanks held still by a 100 ohm tie until 5 ns, then 1 mA bursts into I and, a quarter cycle later or earlier, into Q | disagreements (seq against the sequence read from the outputs), seq_time_ns (from entering the 5 degree band to seq settling) |
| phase_sequences | the sequence bench's two runs at one vcont and one mismatch sample, read for their phase | phase_error_deg (worse of the two sequences), phase_error_lead_deg, phase_error_lag_deg |
| wake | pd falling at 5 ns with the supply up, 300 ns at one vcont, from the power-down operating point | t_wake_ns, disagreements, vdev_max_v over the whole run |
| standby | supply ramp with pd high, 40 us (Gear), current read over the last 10 us | standby_ua, iref_pin_v |
| core (signoff/nouqad_core.toml) | the drawn core alone with its inductors, no buffers, vcont 0.9 V, 200 ns | phase_error_deg at the tanks |
| model | command `python3 -m nouqad.model`: block runs of the drawn core, the Verilog-A model from vcont 0.3 to 1.5 V in 50 mV steps and every 0.15 V from 0 to 1.8 V, `.noise` of the whole circuit at each of those 0.15 V steps, and the whole circuit at 0.3, 0.9 and 1.5 V | freq_error_pct, kvco_ratio, phase_noise_dbc (estimate, worst over the band) with phase_noise_vcont_v and its Leeson and FM terms, model and circuit frequency and amplitude |

The tune, sequence, wake and standby benches carry the whole sequence detector. The phase,
startup, pushing and model benches carry only its two input stages (`benches/nouqad_inputs.spice`),
which are its whole load on the buffers, because the rest of it would nearly double their CPU
time (see Run time). The measurement reads seq against the supply: high within 10 % of vdd, low
within 10 % of vss, over the last 20 ns. It fails a seq that sits at neither rail there, and a
sequence run that comes up in the other sequence than its bursts set.

The tune bench also reads the iref pin's level (the highest mean over the controls, which sets
the headroom left to the reference source) and the DC current into the control pin at the top
control. The current is taken at the operating point, where it is the varactor junctions' leakage
alone. The mean over the read window (vcont_current_window_na) adds what the swing rectifies, but
the bank's charge still settles there with a time constant near 80 ns, so it is printed for
information only.

The pushing bench runs each control twice from the operating point with the same noise, the
supply 20 mV apart, and reads the frequency over the last two spans of 40 periods from 60 to
120 ns. The frequencies themselves are still settling then, because the gate bias of the bank
settles with a time constant near 80 ns, but the drift is common to both runs: at tt, vcont 1.5 V,
the difference held within 1 MHz/V of its final value from 30 to 380 ns. The measurement fails a
pair whose difference moves by more than 5 MHz/V between the two spans.

The model bench drives the tank nodes of the drawn core (with its buffers, wires and coupling
inductors) in quadrature from ideal sources, reads the admittance of one side of the I tank, and
fits the model's parameters from it, from an AC run with the tail off, from the tank inductor and
from `.noise` at the operating point. C(vcont) gets one step for each varactor group, and the
bench counts the groups in the netlist it simulates (and checks the count against
`circuit/lc_core.spice`). It compiles `model/nouqad.va` with OpenVAF into its run folder and
writes nothing else. `nouqad/model.py` holds it, with tests in `tests/test_model.py`.

The bench's ngspice decks are independent within each step, so it runs them side by side, one
thread each. The number at once is `NOUQAD_MODEL_JOBS`, or else the CPU count over four, since
signoff runs the four corners together. The decks are cut the same way for any number of jobs,
so the figures do not depend on it: at tt a serial run and a run with two jobs wrote the same
figures and byte-identical waveforms. At tt the bench took 6 min 57 s on one thread before the
change (`signoff sim signoff/nouqad.toml model --corner tt`, commit 21cca83) and 4 min 19 s with
two jobs after it, with the band's phase noise added (452 CPU-seconds against 403).

Design studies are make targets whose results are committed in `results/`. Those marked
"drawn" run on the merged extraction, which they build first.

| Target | Record | What it runs |
|---|---|---|
| `make lock` | lock_sensitivity.md | lock sensitivity every 0.15 V at tt, ss_hot, ff_cold and ff_cold_1v7 (ff, 1.7 V, 0 C, res and cap low) (drawn) |
| `make lock-low-supply` | lock_low_supply.md | lock sensitivity every 0.05 V from vcont 1.0 to 1.6 V at ff_cold_1v7 (drawn) |
| `make spread` | mismatch_spread.md | 30 mismatch seeds at each case's weakest control of the lock record (drawn) |
| `make mismatch64` | mismatch_64.md | 64 seeds at the weakest control of the whole lock record, every seed listed (drawn) |
| `make coupling-extracted` | coupling_extracted.md | odd- and even-mode impedance at x and twice the carrier at vcont 0, 0.9 and 1.8 V, at tt, ss_hot and ff_cold (drawn) |
| `make coupling` | coupling.md | the same on the schematic |
| `make even-mode` | even_mode.md | the kicked start on the core as built and on variants of its control feed, z termination and Lc (drawn) |
| `make critical` | critical_current.md | tail-current sweep of both starts at the band ends and where twice the carrier meets the odd-mode peak, every corner (drawn, about 1.5 CPU-hours) |
| `make crossings-extracted` | crossings_extracted.md | the phase bench at the crossings of the specification's ranges (drawn) |
| `make crossings` | crossings.md | the same on the schematic |
| `make records` | model_tuning.md, .csv, model_tuning_kvco.csv, phase_noise.md, .csv | the model from 0 to 1.8 V in 20 mV steps at every corner and at ff_cold_1v7, with transistor points, its Kvco, and its phase noise every 0.15 V (drawn) |
| `make varactor` | varactor.txt | large-signal C-V of one bank side, gate levels from the tail's ladder |
| `make kvco-stretch` | kvco_stretch.md | Kvco over vcont 0.3 to 1.5 V with a control shifter in front of the core (drawn) or one bank side turned round, on copies of the circuit |
| `make bank-study` | bank_study.md | Kvco every 0.15 V and supply pushing of banks with three or four groups and gate taps from iref, on copies of the schematic circuit |
| `make modes` | mode_changes.md | pd rising in quadrature, pd toggled with 500 ns between, and a wake at each corner's slowest start control, every corner (drawn) |
| `make density` | density.md | current over width of every poly resistor |
| `make noise`, `make tank`, `make ramp`, `make buffer` | tank_noise.txt, tank_ac.txt, ramp_vs_op.txt, buffer.txt | tank noise for the bench sources, loaded tank resonance, ramp against operating-point start, the buffer alone |

`make plots` redraws the datasheet's plots from those records, from the last whole sign-off run
in `build/signoff/nouqad` and from a startup run of its own. `make gmid` builds the gm/ID tables
that the size comments quote, for the 2, 3, 5 and 12 um fingers that the circuits use, and
`python3 scripts/gmid.py lookup nfet_01v8 tt 0.15 --gm-id 12 --finger 5` reads them.

## Setting up

The project needs ngspice, Magic, netgen, OpenVAF, the SKY130 PDK under `$PDK_ROOT`, Python 3
with numpy, scipy, matplotlib and pytest (and the klayout module for the layout picture), and
`signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off.

The main job draws and extracts the core, then runs the whole circuit at the typical corner and
prints frequency, amplitude, phase error and sequence. It works on a fresh clone:

    make tt

The tests of the measurement code:

    make test

`.ci/run` installs what it needs, runs `make tt` before anything else is built, as a newcomer
would, then builds the tables, compiles the model, draws and extracts the three cells (`make
build`), runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`, and prints its wall time and the CPU time of its children. On a clean clone
of commit 481fcc2 with an empty HOME on an 8-core machine it took 6121 s of wall time (102.0
minutes) and 675 CPU-minutes (40015 s user, 501 s system), far over the 30 minutes aimed for
(listed in `signoff/pending`). The spec part of `signoff/nouqad.toml` took 4436 s and its faults
831 s, 293 tests passed in 377 s, and every configuration ended in SIGNOFF PASS. The row
phase_error_low_supply (96 runs of the sequence bench), the phase row at seven controls (224
runs), the startup rows (52 runs) and the model bench (once for its rows and once for its fault)
are most of it. From the CPU time, a 2-core machine would need about 340 minutes (an estimate,
not run). No release run was made for this change.
