# Design failures

Each entry is a failure met while designing, with its cause and what was done about it. The runs
are on the schematic unless an entry says otherwise.

## First tank oscillated at 4.2 GHz

The first core had the varactor bank and the pair only. Its tank capacitance was about 1.3 pF a
side instead of the 4.2 pF that 1.5 nH needs at 2 GHz, because the bank's minimum, in series with
its coupling capacitors, is only about 0.4 pF a side. A fixed differential MIM pair (two opposed
17.75 um units) now sets the floor, and the bank sets the swing.

## One core took the whole tail current

With the tail current entering at z and the cores' common sources joined by the coupling
inductors, the core that started first took nearly all of I0 and the other one stopped (I tank at
1.28 V, Q tank at 0.3 V, tt, vcont 0.9 V, ideal tail). The inductors are a DC short from x to y,
and a core with a larger swing draws more current at the same source voltage, which is positive
feedback on the split. Only a voltage-limited swing, at about 8 mA, held the two cores equal. A
75 ohm poly resistor between each pair's source and x or y now holds the split, and a 3.9 pF MIM
capacitor across each keeps the resistor out of the second-harmonic path. With it the cores share
the current equally down to at least 2.7 mA of I0.

## A plain capacitor at z let the even mode win

With 5.6 to 10 pF from z to ground, ramp starts at ss_cold and ff_cold, vcont 1.8 V, ended with I
and Q in phase or in antiphase. The capacitor makes z a ground for the even mode too, which takes
the even-mode impedance at x from 35 to 119 ohm down to under 5 ohm, so the second harmonic no
longer holds the even mode back at the low end of the band. A 100 ohm resistor in series with
5.6 pF keeps the even mode in check and still does what the capacitor was for (next entry).
``make coupling`` records the three terminations.

## Quadrature gave way to an asymmetric lock near vcont 0.9 V

At I0 = 6.8 mA the tune bench at tt, vcont 0.9 V, settled at 41 degrees with tank amplitudes of
0.95 and 0.83 V, while vcont 0 and 1.8 V were in quadrature. A slow control ramp from 0 to 0.9 V
left quadrature at about 0.9 V, so the locked state is a real limit and not only a start-up
effect. Near vcont 0.9 V the swing peaks just reach the varactor edge, so the tank capacitance
depends strongly on amplitude, and with linear capacitors in place of the varactors the lock
appeared only above about 1.1 V.

These attempts did not remove it: an ideal tail, no buffers, separate control and gate-bias nodes
for the two cores, 150 ohm sharing resistors, Cc of 1.6 to 2.6 pF, 0.6 nH coupling inductors,
higher gate levels, and four gate-level groups in place of two (better at vcont 1.0 V, still
locked at 0.9 V and 6.8 mA). Lowering I0 to 5.4 mA kept tt in quadrature but not ff_cold, where
the cores locked at 63 degrees.

Two changes together removed it at the corners run. The first is a damped branch at z. In the
locked state the two cores differ, so z is no longer a virtual ground and carries second
harmonic, and 100 ohm in series with 5.6 pF damps it. With the first gate-bias ladder this alone
brought ff_cold, vcont 0.9 V, back to quadrature at 5.4 mA. The second is the stiffer gate-bias
ladder of the next entry. With it in place the recorded study (``make coupling``) found ff_cold at
vcont 0.9 V in quadrature with every termination of z, so which of the two changes carries the
fix there is not settled. The damped branch is kept because it also gave the fastest start at
both cases of that study. At 6.2 mA the cores still locked at ff_cold, so I0 stays at 5.4 mA.

## The gate-bias taps settled too slowly after a ramp

With the ladder at 0.1 mA, the ramp start at ss_cold, vcont 1.8 V, was still falling in frequency
at 300 ns (1.95 to 1.86 GHz over the last 110 ns), and the settle check failed. The taps feed the
gate resistors of all eight varactor groups, so they carry the charge of every coupling capacitor,
about 27 pF through 3 kohm of ladder. The ladder now draws 0.3 mA, which brings the time constant
to about 30 ns and keeps the reference and bias lines within their 0.4 mA budget.

## The even-mode start broke before the kick

With t_kick at 80 ns, ff_cold at vcont 1.8 V showed 2.6 to 90 degrees between I and Q before the
kick, although both cores saw the same noise. The odd mode grows out of rounding error in the
otherwise symmetric circuit. The even mode is at full amplitude 10 ns after the operating point,
so the kick is now at 50 ns, and the check before it passes at every corner run.

## The kicked start failed at vcont 1.8 V on a slow control

The first startup bench held vcont through a 5 kohm and 50 pF filter. In the ramp start the
varactor junctions forward-biased into the nwell while vdd was still low and pulled vcont down,
which then took several 250 ns time constants to recover, so the frequency was still falling at
280 ns. The bench now ramps the control with the supply, and the filter is 1 kohm and 20 pF.

## The share resistors dominated the mismatch

With 75 ohm of res_generic_po at w=2 l=3.2 between each pair's source and x or y, the phase row
read 17.1 degrees worst of 96 runs (ss_hot, vcont 0.9 V). The kit models that resistor's spread as
12 %/sqrt(w l), 4.7 % here, and 5 % on one core alone gave 3.9 to 5.2 degrees at the band ends.
Each core now has six res_high_po units of w 5.73 and l 6.65 in parallel (450 ohm each), which
the kit models at 0.18 % per core, at 79 uA/um. The bypass MIM is four 22 um units per core,
with the top plate on the source side in both cores.

## The lock was three times weaker at mid control

At gate levels of 0.35 and 0.55 V the lock sensitivity (phase shift per fF across one tank) was
1 to 1.2 deg/fF at the band ends, 4 deg/fF at vcont 0.9 V and 3.2 deg/fF at 1.5 V (tt), and up
to 9 deg/fF at ff_cold, vcont 0.9 V. At 0.9 V the tank amplitudes split with the offset (0.735
against 0.692 V for 2 fF), because the bank's first edge sat at the swing peaks and turned
amplitude into frequency. The weak spot near 1.5 V had no amplitude split, and it was the damping
branch at z that caused it: with the branch removed, 1.5 V read 1.0 deg/fF.

Attempts, each run with `scripts/lock_sensitivity.py` on copies of the schematic:

1. Cc from 19 to 25 um a half. Smaller Cc made 1.5 and 1.8 V strong (0.4 deg/fF) but let the
   even mode or an asymmetric lock win at vcont 0 to 0.9 V. Larger Cc helped neither weak spot.
2. Share resistance of 50, 110 and 150 ohm, and 0.8 nH coupling inductors with Cc scaled to
   keep the resonance. None helped at 0.9 V, and 0.8 nH locked asymmetrically at 1.2 to 1.5 V.
3. Gate levels of 0.45 and 0.75 V, then 0.45 and 0.65 V, with the damping resistor at 50, 100,
   150, 200, 400 and 800 ohm and without the branch. Gate levels of 0.45 and 0.65 V with 200 ohm
   gave 3.25 deg/fF worst (ff_cold, vcont 0.9 V), but at 200 ohm the kicked even mode did not
   escape within 300 ns at ss_hot, vcont 0.9 V, and at 400 ohm or without the branch it held on
   at vcont 0. 150 ohm escaped in 182 ns there, 100 ohm in 123 ns.

The design now uses gate levels of 0.45 and 0.65 V from a two-tap ladder and keeps 100 ohm at z,
which gave 4.4 deg/fF worst on the schematic (ff_cold, vcont 1.2 to 1.5 V). On the schematic the
phase row then read 3.3 degrees worst of 96 runs (ff_cold, vcont 0.9 V, 200 ohm at that time), and
the largest device voltage fell to 1.90 V at ff_cold.

## The extracted core lost its lock at the top of the band

The first extraction of the drawn core ran 4.5 % lower in frequency than the schematic, and at
tt, vcont 0.9 V, it locked at 59.5 degrees with tank amplitudes of 0.614 and 0.692 V. The
extraction adds about 0.5 pF a side to the tanks (wiring and plate overlap on every MIM, 79 fF
for a 30 um unit) and, on each varactor gate, 271 fF to the tank and about 105 fF to vss, vdd and
vcont. An AC run of the coupling network (benches/coupling.sp) on the extraction shows an
even-mode impedance peak of 79 ohm at 4.35 GHz that the schematic does not have. With every
parasitic capacitor taken out the peak is gone, and with only those of the varactor gate nodes
kept the even-mode impedance climbs to 88 ohm at 4.6 GHz, while taking out the capacitors of the
tank, x and y, source or z nodes alone leaves the peak. Twice the carrier at the top of the band
(4.3 to 4.6 GHz over the corners) sits on it.

Attempts on the extraction, each a new layout from the script:

1. Fixed tank capacitors of 16.2 and 16.9 um (from 17.75) with Cc halves of 20, 21.5, 22.6,
   23.33 and 24.5 um. 16.2 um re-centres the span (2.204 to 1.884 GHz at tt) and 22.6 um was
   best, but vcont 0 to 0.9 V still drifts by 0.2 to 0.35 degree per 10 ns at tt.
2. Damping resistance of 50 and 67 ohm at 16.2 and 22.6 um: ff_cold at vcont 0 to 0.9 V then
   locked 18 to 24 degrees off quadrature.
3. Fixed tank capacitors of 15.6 um, to move twice the carrier above the peak: still drifting at
   vcont 0 to 0.9 V at tt and ff_cold.

The peak was the tanks' common-mode resonance. Lt (0.75 nH for the two sides in common mode)
resonates with everything that loads both tank nodes together, and the gates' parasitics had
pulled that resonance down to twice the carrier. The fixed tank capacitors, which had sat across
the tank, now sit from each side to vss (four 16.2 um units a side, the same differential load),
so they also load the common mode and move its resonance far below the band. On the extraction
the coupling bench then shows no even-mode peak between 3.5 and 4.6 GHz, and the lock at vcont 0
to 0.9 V went to 0.55 to 0.91 deg/fF at tt, ss_hot and ff_cold.

## Probes into the core failed on the extraction

The tune bench probed the varactor gates as v(xdut.xcore.xcore_i.xbank_p.gl), two instance levels
below the deck. On the extracted core every tune run stopped with "no such vector", because the
names are rewritten only one level below the deck. The tune bench now places nouqad_core and the
rest of the top level (nouqad_around) at its own top level and probes v(xcore.xcore_i.xbank_p.gl).

## Magic's extraction kept every finger

The extracted core holds 780 MOSFETs against 17 in the core's schematic. A 200 ns phase run took
410 s of CPU on it against 17 s on the schematic. `scripts/merge_devices.py` merges parallel
fingers into 20 devices, which runs in 19 s, and the benches run on that netlist.

## Layout slips caught by the checks

Writing the GDS after Magic's DRC had switched its output style dropped the high-resistance poly
implant, and every res_high_po extracted as res_generic_po. The scripts now write the GDS first.
A dummy transistor is dropped by LVS only when its gate, drain and source are one net, so every
dummy gate is tied to its own diffusion.

## The kicked start cannot be set up on the drawn core

Once the tanks' common-mode resonance had moved below the band, the startup bench's kicked start
failed its own check in 10 of 12 runs of the drawn core: the phase between I and Q over the five
cycles before the kick at 50 ns was about 90 degrees, not within 1 degree of 0. Both cores see the
same noise until the kick, but the odd mode now grows out of the in-phase state within about 20
ns by itself (at tt, vcont 0: 0.6 degree at 6 ns, 27 degrees at 20 ns, 84 degrees at 30 ns). The
ramp start reaches quadrature in 80 to 106 ns at every corner and control.

Attempts on copies of the bench, run on the extraction with the fixed capacitors moved to vss in
the netlist (before the layout followed, same devices):

1. Shared noise ten times the tank noise before the kick: the phase before the kick was still
   about 90 degrees at tt and ss_hot.
2. The kick at 9 ns: the check passed at vcont 0 (kicked start 18 to 21 ns) and at ss_cold and
   ff_cold, vcont 1.8 V, but failed at tt and ss_hot, vcont 1.8 V (1.3 and 1.9 degrees before the
   kick).
3. A bench source near the even-mode frequency, driving i_p and q_p in phase and i_n and q_n in
   antiphase through 1 kohm with a 1 V swing, fading out over the 5 ns before the kick (tt,
   vcont 0.9 V, the current extraction, kicked start alone through `scripts/run_deck.py`). At 2.22 GHz, the even-mode frequency there, the phase
   crept to 1.0 degree by 45 ns and read 1.8 degrees over the cycles before the kick. At 2.06
   GHz the cores were not held at all (83 degrees). Each core locks to the source, but the two
   are held to each other only weakly, and the source would need its own frequency at every
   corner and control, so injection was dropped.

   A tie between the tanks does hold the even mode. The bench connects 100 ohm from i_p to q_p
   and from i_n to q_n until the kick, and its conductance falls linearly to zero over the 5 ns
   before 50 ns. In the even mode the tie carries no current, so the cores run at their own
   even-mode frequency and amplitude, while any I/Q difference is damped about ten times faster
   than the odd mode grows. With 50 ohm the result at tt, vcont 0.9 V, was the same.

The tie exposed a bias in the check itself. The phase before the kick was read at the crossing
level of the settled quadrature window, and the outputs' mean differs between the two modes. At
tt, vcont 0.9 V, the tanks were in phase to 0.005 degree while the check read 0.47 degree, and
over the twelve runs it read up to 0.59 degree (ss_cold, vcont 1.8 V). The measurement now takes
each output's level from the whole cycles in the 5 ns before the kick, and the same runs read
0.04 degree or less. The 1 degree limit is unchanged.

With the tie, `signoff sim signoff/nouqad.toml startup` passes at every corner and control on
the drawn core:

| Corner | vcont (V) | t_quad_ramp_ns | t_quad_kick_ns | kick_phase_deg |
|---|---|---|---|---|
| tt | 0.0 | 85.4 | 23.9 | +0.034 |
| tt | 0.9 | 85.9 | 22.8 | +0.037 |
| tt | 1.8 | 89.7 | 77.7 | 0.000 |
| ss_hot | 0.0 | 84.3 | 23.2 | +0.035 |
| ss_hot | 0.9 | 87.7 | 24.2 | +0.028 |
| ss_hot | 1.8 | 105.7 | 78.2 | 0.000 |
| ss_cold | 0.0 | 80.0 | 21.4 | +0.040 |
| ss_cold | 0.9 | 81.0 | 21.0 | +0.034 |
| ss_cold | 1.8 | 89.6 | 67.2 | 0.000 |
| ff_cold | 0.0 | 82.9 | 25.3 | +0.036 |
| ff_cold | 0.9 | 83.3 | 25.0 | +0.032 |
| ff_cold | 1.8 | 91.6 | 70.3 | -0.001 |

The kicked start is slowest at vcont 1.8 V (67 to 78 ns), about three times as long as at the
lower controls. The buffers were schematic in these runs, as in every row.

## The model's phase had not settled at the bottom of the band

The first model records failed at every corner between vcont 1.64 and 1.8 V: the model's phase
drifted by 0.21 to 0.28 degree between the two halves of its last 20 ns. The Van der Pol
conductance had been fitted at the settled amplitude of vcont 0.9 V alone, which left only
0.3 mS of net negative conductance at small amplitude near vcont 1.8 V, where the inductors'
loss is largest, so the model started in tens of ns. a and b are now fitted over the settled
amplitudes of every control, and the model runs 100 ns. The records then settle everywhere. The
model's amplitude at vcont 1.8 V stays low (0.49 V against 0.61 V at tt), because a cubic
conductance cannot follow the core over the whole band.

## A crossing level off the centre of the wave

The model of two identical tanks read 0.31 degree of phase error in the tune measurement while
its fundamentals were 90.000 degrees apart. The crossing level was the plain mean of the 20 ns
window, which ends part way through a cycle and so sits a few mV off the centre of the wave. The
level is now the mean over the whole periods between the first and last crossing. Every phase
figure moves by up to a few tenths of a degree with it.

## A drawn slip never reached the model bench

The first planted fault for the model was a slip in the layout script that leaves one fixed tank
capacitor out on the n side of both cores. `make extracted` refused it, since the extraction step
compares the drawn devices with the schematic, so the slip never reached the netlist that the
model bench simulates. The fault is now a slip in the schematic outside the drawn core, the n-side
tank inductors entered as 1.3 nH. A direct run of the model bench on a patched copy at tt read
3.1 % between the model and the circuit.

## The coupling network no longer resonated at twice the carrier

The first circuit set Cc so that the odd-mode peak of the coupling network sat at 4.1 GHz, twice
the middle of the band. The lock studies since then chose Cc by the lock alone (halves of 20 to
24.5 um on the drawn core, then the fixed tank capacitors moved to vss), and the coupling bench,
whose sweep then stopped at 3.5 GHz, was not rerun. Rerun with a sweep from 2.5 to 5 GHz, it put
the odd-mode peak at 3.48 GHz on the schematic and 3.38 GHz on the drawn core (tt, vcont 0.9 V),
below twice the carrier at tt (3.77 to 4.47 GHz), so the cores locked on the network's upper
flank. The next entry is what that cost. Lc is now 0.28 nH, with Cc unchanged, which puts the
peak near twice the middle of the band (4.10 GHz at tt, 3.92 GHz at ss_hot and 4.28 GHz at ff_cold, drawn core, `make coupling-extracted`).

## The phase row missed between its old controls

The phase row ran at vcont 0, 0.9 and 1.8 V only, and the lock of the drawn core was weakest
between them, at 4.18 deg/fF at ff_cold, vcont 1.65 V, against 1.43 deg/fF at 1.8 V. The phase
bench there with the row's 8 samples (`signoff sim signoff/nouqad.toml phase --corner ff_cold
--samples 8 --at vcont=1.65`, on the drawn core with Lc 0.4 nH) read 9.42, 2.65, 0.62, 1.64, 11.15,
5.82, 0.06 and 0.72 degrees, so 3 of 8 samples missed the 5 degree limit. At 2.05 GHz twice the
carrier sat 0.7 GHz above the network's peak, and the bank tunes steeply there, so the weak
coupling met the strongest conversion of amplitude into frequency. The phase row now runs at seven
controls, and the spreads are taken at the weakest control of the lock record. With Lc at 0.28 nH
the lock at ff_cold, vcont 1.65 V, is 0.24 deg/fF, and the weakest point of the record is
1.36 deg/fF at ss_hot, vcont 0.9 V (`make lock`).

## The kicked even mode held on once the network sat at twice the carrier

With Lc at 0.27 nH and the damped branch at z (100 ohm and 5.6 pF), the kicked start stayed in
the even mode to 300 ns at ff_cold, vcont 0 V. On copies of the merged extraction through
`scripts/run_deck.py`:

1. The z termination. 100 ohm with 2 to 20 pF, and 30 or 60 ohm, still held the even mode at
   ff_cold, vcont 0 V, and mostly at ss_hot, vcont 0.9 V. 200 and 400 ohm, or no branch at all,
   let both escape in 43 to 92 ns, with no branch the fastest, and no branch also gave the
   strongest lock (0.48 against 0.52 to 0.56 deg/fF at ff_cold, vcont 0.9 V). The branch is gone.
   A plain capacitor at z makes z a ground for the even mode too, which the first circuit had
   already shown to favour it.
2. Over seven controls at four corners without the branch, the even mode still held at vcont
   1.2 V at tt, ss_hot and ss_cold, where the bank's first edge meets the swing. A tail current
   of 80 to 120 uA of reference (4.3 to 6.5 mA of I0) did not free it at any of them.
3. The two banks shared their control node, which the loop filter holds near ground at 2f0, so in
   the even mode the I and Q banks' second harmonics met there. A resistor from vcont to each
   bank freed most cases: 0.5 kohm partly, 2 to 10 kohm at every control of the rows. The design
   uses 2.9 kohm per core (the bank's gate resistor), drawn mirror-symmetric at the axis. With it
   the kicked start at tt, vcont 1.05 V, between two controls of the row, still held with Lc at
   0.27 nH (10 kohm freed it in 168 ns, 5.5 kohm did not).
4. The weak spot followed twice the carrier at 3 to 4 % above the network's peak: Lc of 0.25 nH
   held ss_hot at 0.9 V, 0.26 nH held ss_hot at 1.0 V, 0.27 nH held tt at 1.05 V. 0.28 nH frees
   all of them, and costs some lock at the top of the band (1.24 to 1.36 deg/fF at ss_hot
   against 0.97 to 1.01 at 0.27 nH). 0.3 nH freed them too but let the lock at ff_cold fall to
   1.9 deg/fF. Lc is 0.28 nH, and on the drawn core the kicked start now escapes at every 0.15 V
   of control at every corner, in 112 ns at most after the kick (tt, vcont 1.2 V,
   `results/even_mode.md`).

Tried and dropped: a tail inductor between the Lc midpoint and a decoupled z, sized to resonate
the even mode at 2f0 (0.2 to 0.7 nH), which kept even the free start out of quadrature at every
case run; a higher Lc over Cc ratio (0.33 nH with 20 um halves, 0.4 nH with 17.3 um halves) with
the split feed, which held the even mode at five of six cases; 10 pF on the gate taps, which
changed nothing; separate taps for the Q bank through 3 kohm, which sped up some cases but left tt
at 1.05 V. `make even-mode` (`results/even_mode.md`) keeps the main variants on the drawn core,
and the kicked start of the core as built every 0.15 V at every corner.

## The model fell 1 % low at the top of the band

With the network at twice the carrier the model bench of the sign-off run on commit ede86cc read
the model 0.74 % (tt) to 1.03 % (ff_cold) below the transistors at vcont 0.3 and 0.9 V, and
model_agreement failed at ff_cold. The model takes C(vcont) from the drive of the core at the
tank's resonance, which one pass from a 2 GHz guess had estimated 1.5 % below the real frequency
(2.260 against 2.294 GHz at ff_cold, vcont 0.3 V). Near the network's peak the tank's
susceptance depends on frequency, so the capacitance taken at the wrong frequency was off. The
drive now repeats at each new resonance until it moves by less than 0.05 %, and `signoff sim
signoff/nouqad.toml model` then read 0.65 % at ff_cold and 0.18 % at ss_hot.

## The inductor fault stopped the model bench instead of failing it

With the split control feeds, the planted fault of n-side tank inductors at 1.3 nH left the
circuit's phase drifting by 1.0 degree at ff_cold, vcont 0.3 V, so the model bench exited with an
error there, and the sign-off fault check did not count a row that errs as a caught fault (CI on
c2a69bd). The fault now enters 1.4 nH, a smaller slip of the same kind, and the model bench reads
2.0 to 2.6 % at every corner (`signoff run signoff/nouqad.toml --only faults`).

## The even mode's escape sat at the edge of its Lc window

With Lc at 0.28 nH the kicked start escaped at every control of the rows, but only 2 % above the
value where it stops escaping. On the merged extraction through `scripts/run_deck.py`, tt, vcont
1.1 V (between two controls of the row), Lc at 0.275 nH, the kicked start missed 200 ns on all 8
noise seeds: seeds 3 and 7 reached quadrature 224 and 205 ns after the kick, and seeds 1, 2, 4,
5, 6 and 8 had not settled within 5 degrees by the end of the 300 ns run. As built, tt, vcont
1.15 V took 127 to 163 ns over the same 8 seeds. Near the edge the escape time spreads with the
noise realisation, so one seed cannot show the margin, and a few pH of routing at x, y or z moves
the start to the edge. Lc is now 0.33 nH. Lc of 0.297 and 0.363 nH (10 % either way) starts from
the kick within 78 ns at every corner over vcont 0.9 to 1.8 V (seed 1), and the lock at the top
of the band improves (1.69 against 3.18 deg/fF at 0.30 nH, ff_cold, vcont 1.2 V, on copies of the
circuit through `scripts/lock_sensitivity.py`). The startup bench takes the inductors' scale as a
parameter, and the row startup_inductors runs both starts with all six inductors 5 % low and 5 %
high at the slowest controls. `make even-mode` records the window at each corner.

## Centring Lc weakened the lock at the top of the band

Moving Lc from 0.28 to 0.33 nH to centre the even mode's escape moved the coupling network's
odd-mode peak down, so twice the carrier at the top of the band sits further above it. The lock
record of the merged extraction (`make lock`, no mismatch) now reads 1.03 to 1.48 deg/fF at tt
from vcont 0 to 1.35 V, 0.87 to 1.08 at ss_hot and 1.43 to 2.52 at ff_cold, worst at ff_cold,
vcont 1.35 V, against 0.64 to 0.90 at ff_cold with 0.28 nH. The 30-seed spread at each corner's
weakest control (`make spread`) reads 1.72 degrees worst at tt, vcont 1.35 V, 1.19 at ss_hot,
vcont 1.2 V, and 2.76 at ff_cold, vcont 1.35 V (sigma 0.65), against 1.01 before. That is still
inside the specification's 5 degrees but over the 2.5 degrees that the phase budget gives
mismatch. Of the values tried on copies of the circuit (`scripts/lock_sensitivity.py` at ff_cold,
vcont 0.9 to 1.2 V) 0.30 nH gave 3.18 deg/fF and 0.315 nH 2.84 at vcont 1.2 V, against 1.69 at
0.33 nH, so a smaller Lc inside the window does not win the lock back. The lock at the top of the
band is to be restored by Cc, the source loading or I0, all in the drawn core, which was not
redrawn here. The plan's lock goal stays open in `signoff/pending`.

## The ramp start was still drifting at 300 ns with Lc at 0.33 nH

In the CI run on commit 5e667af the startup row gave no value at ss_cold, vcont 1.65 V, because
the phase of the ramp start moved by 0.219 degree between the two halves of its last 20 ns, over
the 0.2 degree that the settle check allows. It had reached quadrature in 78 ns and stayed inside
the 5 degree band. A 500 ns ramp run at that point with the gate tap and the control probed
(through `scripts/run_deck.py`) showed the cause. The gate tap vb_low settles after the ramp with
a time constant of about 110 ns, from 0.68 V at 100 ns to 0.43 V at 475 ns, and the frequency
follows it from 2.06 to 1.86 GHz. The phase tracks that sweep, from 81 degrees at 100 ns to 90
degrees at 450 ns, because the lock at the top of the band is weaker with Lc at 0.33 nH (see the
entry above). At 300 ns it still moved by about 0.15 degree in 10 ns. The ramp run now lasts
400 ns and the kicked run, which starts from the operating point, stays at 300 ns. Both starts
then read 78 and 29 ns at ss_cold, vcont 1.65 V, with the settle check passed (`signoff sim
signoff/nouqad.toml startup --corner ss_cold --at vcont=1.65`). A faster tap, from a stiffer
ladder, would need the tail redrawn.

## The Kvco ratio over vcont 0.3 to 1.5 V is out of reach of the bank as built

The stretch row asks for Kvco max over min of 2.5 or less over vcont 0.3 to 1.5 V, and the model
bench reads 186 (ss_hot) to 470 (ss_cold). A bank group inverts once its channel sits abs(Vtp) above
its gate tap. With the wells at vdd, abs(Vtp) is 1.33 V with the channel at 0 V and 0.99 V with it
at 1.8 V (tt), so the taps of 0.45 and 0.65 V put the edges near 1.5 and 1.7 V, and the swing
spreads them over about 1.0 to 1.8 V of control. The model record gives 1.4 to 2.9 MHz/V at the
bottom of the window and 571 to 656 MHz/V near 1.5 V. The edges cannot follow the taps down, because
the lowest tap is held near 0.44 V by the 1.95 V gate-to-well limit under the 0.4 V swing a side at
ff_cold, and no such tap puts an edge below about 1.25 V. In the model record the bank's own stretch
of a 2.5 ratio is only about 0.6 V of channel wide and sits just under vdd (1.17 to 1.79 V at tt,
1.05 to 1.69 V at ss_hot). The 1.2 V of the row's window must therefore reach the channel with a
gain of about 0.5 and an offset that follows vdd, or the bank must be turned so that its edges fall
inside the window. Neither may load vcont with a DC current.

We made three attempts on copies of the circuit (`make kvco-stretch`, `results/kvco_stretch.md`).
The shifters sit between the bench's control filter and the drawn core's control port, so each bank
still takes its control through its own 2.9 kohm feed. Their DC transfer on the schematic was
composed with the model curve of `results/model_tuning.csv` at every corner, and the whole circuit
was then run on the merged extraction, one 200 ns tune run at each of vcont 0, 0.3 to 1.5 V in 0.2 V
steps, and 1.8 V. The model bench itself was not run with a shifter.

1. A pfet_01v8_lvt source follower from vcont in its own well, pulled up by 14 and 6 kohm of
   res_high_po, with the channel node at the tap between them. The follower cannot rise above vdd,
   so once vcont passes about vdd less abs(Vgs) the channel sits at vdd and the bank stops tuning.
   Composed with the model the ratio is 7.9 (tt), 20 (ss_hot), 846 (ss_cold) and 2.5 (ff_cold, where
   the channel runs past the model's last point at 1.8 V). On the drawn core Kvco fell from 321
   MHz/V between vcont 0.5 and 0.7 V to 73 MHz/V between 1.3 and 1.5 V at tt (ratio 4.4), and to 5
   MHz/V at ss_cold (ratio 67), where the channel stops at 1.69 V from vcont 1.3 V on. The range was
   16.0 % (tt) and 14.0 % (ss_cold), and the largest device voltage 1.703 V. No noise filter was
   added, since the DC transfer already fails.
2. The bank turned round, run as one bank side in a C-V bench (0.45 V peak at 2 GHz, schematic) at
   tt, ss_cold and ff_cold. The gates are on vcont, the channels reach the tank through the same
   MIMs, and they take DC taps of their own at 0.64 and 0.75 of vdd through 2.9 kohm. At those taps
   the channel peaks stay 18 and 44 mV under the well at tt and ff_cold and pass it by 9 mV at
   ss_cold. A group now inverts when vcont falls abs(Vtp) below its tap, and abs(Vtp) is about 1.1 V
   with the well above the channel, so the edges sit near 0.05 and 0.25 V. The capacitance falls
   from 1.33 pF at vcont 0.3 V to 0.45 pF at 1.0 V and 0.41 pF at 1.5 V (tt). Taken to frequency
   with 1.5 nH and the rest of the tank side from the model at vcont 0, Kvco is about 500 MHz/V just
   above 0.3 V and 34 MHz/V at 1.1 V, and it falls to 6 MHz/V between 1.4 and 1.5 V (tt), a ratio of
   87 (tt), 168 (ss_cold) and 95 (ff_cold), with frequency rising with vcont. The same estimate
   reads 229 to 250 for the bank as built. The gate sees the whole supply to its well at vcont 0,
   1.90 V at ff_cold. A higher tap would move the edges up only by putting the channel peaks over
   the well, where the S/D junctions forward-bias on every cycle.
3. A native nfet_03v3_nvt (W 40, L 0.8) driven from vcont, with 2.5 kohm of degeneration to vss and
   a 1.05 kohm load to vdd, so that the channel node sits 0.42 times (vcont less the native's Vgs)
   below vdd. The native device still conducts at vcont 0, so the stage stays linear over the whole
   window, and the load to vdd moves the channel range with vdd, as the bank's steep stretch moves.
   Frequency rises with vcont. This reaches the row on the drawn core at every corner:

   | Corner | Kvco 0.3 to 1.5 V, min / max (MHz/V) | Ratio | f at vcont 0 / 1.8 V (GHz) | Range (%) | Largest device voltage (V) | Power (mW) |
   |---|---|---|---|---|---|---|
   | tt | 114 / 175 | 1.53 | 1.8762 / 2.1122 | 11.8 | 1.677 | 18.65 |
   | ss_hot | 100 / 158 | 1.58 | 1.8198 / 2.0206 | 10.0 | 1.580 | 17.30 |
   | ss_cold | 134 / 189 | 1.41 | 1.8377 / 2.0829 | 12.3 | 1.603 | 17.46 |
   | ff_cold | 112 / 177 | 1.59 | 1.9335 / 2.1812 | 12.4 | 1.775 | 20.04 |

   At ss_cold in 0.1 V steps it reads 1.56 (122 to 191 MHz/V), and composed with the model in 50 mV
   steps 1.62 to 1.98. The tank amplitude stays between 0.644 and 0.827 V and the phase error under
   0.05 degree at every run. It costs tuning range, which falls from 16.2 % at worst in the sign-off
   run to 10.0 % at ss_hot, on the specification's limit, with f_max there only 21 MHz above 2 GHz,
   because a gain of 0.42 leaves both ends of the bank unused. The stage draws about 0.5 mA at vcont
   1.8 V (0.9 mW more at tt), more than the 0.4 mA that the budget gives the reference and bias
   lines together. Its output carries 4.4 to 5.8 nV/rtHz at 1 MHz (vcont 0.9 V) on a node that moves
   both cores, which at the bank's steepest slope gives an FM term of -112.6 to -113.9 dBc/Hz by
   K^2 S / (2 fm^2), about as large as that of the two feed resistors, so the FM part of the phase-noise
   estimate rises by about 3 dB there. The bench's loop-filter resistor, on the other hand, now sees
   at most 191 MHz/V instead of about 660. Kvco changes sign, so the synthesiser's charge pump must
   be turned round, and the core gains a thick-oxide device.

The circuit is unchanged. Attempt 3 meets the row on transistors at every corner, but it leaves no
margin on the tuning range, and before it could replace the direct feed it would need the model
bench, the phase, startup and lock records, and a review of the architecture.
## A flatter bank with taps from iref met the pushing goal only at tt

We tried banks of three or four groups a side with staggered gate taps, with the taps from a
ladder on vdd as built or from iref through res_high_po, on copies of the schematic circuit (`make
bank-study`, `results/bank_study.md`). Each candidate ran the tune bench one control at a time,
every 0.15 V from vcont 0 to 1.8 V, and the pushing bench at tt. Kvco is taken between
neighbouring controls, and its ratio over the working range, where the frequency lies inside its
span less the first and last tenth. The schematic tunes faster than the drawn core: the bank as
built peaks at 810 MHz/V at tt and 966 MHz/V at ff_cold, against 652 to 849 MHz/V in the model
record of the drawn core, and its pushing at tt is 41, 61, 176, 405 and 143 MHz/V at vcont 0,
0.9, 1.2, 1.5 and 1.8 V. Its ratio over the working range is within 2.5 on the schematic in
0.15 V steps (1.61 to 2.21), while the drawn core's model record in 20 mV steps gives 2.94 to
3.04 by the same definition, so the peak, the ratio and the pushing are what the candidates have
to improve.

1. Four equal groups of 150 um at 0.44, 0.54, 0.64 and 0.74 V (tt) raised the peak at tt to 839
   MHz/V with ladder taps and 833 MHz/V with taps from iref. With 0.4 V of swing, the
   large-signal C-V slope of one group is a bell about 0.5 V wide whose centre follows its tap
   one for one, and the taps that the gate-to-well limit allows put the centres between about 1.4
   and 1.8 V of control. Four bells 0.1 V apart add up to the same bell as two. What lowers the
   peak is a wide low group, a small middle one and a wide group whose tap is so high that it is
   only half inverted at vcont 1.8 V, so that it carries the top of the band while the low group
   saturates. From the C-V screen in the record we chose 300, 100 and 300 um at 0.45, 0.70 and
   0.95 V.
   The extra 100 um keeps f at vcont 1.8 V where it was, and it lowers f at vcont 0 by 1.6 %.
2. That bank with taps from iref (three units of iref from a pfet_01v8 mirror into a poly string)
   held the ratio to 2.49 at worst (ss_hot) and lowered the peak to 725 MHz/V at tt and 844 MHz/V
   at ff_cold. The largest device voltage was 1.954 V at ff_cold, because the low poly takes the
   lowest tap to 0.376 V there. Taps raised to 0.48, 0.72 and 0.96 V gave 1.928 V, but the ratio
   rose to 2.89 at ss_hot, where the high poly lifts the taps by 13 % and the slow onset of the
   low group falls inside the working range (207 MHz/V between vcont 1.05 and 1.2 V). Taps from
   iref move with the poly corner in the same direction as abs(Vtp), whereas the ladder's taps
   move with vdd against it.
3. Pushing with taps from iref fell to 240 MHz/V at vcont 1.5 V, against 405 MHz/V as built. The
   mirror let the string current rise by 17 % per volt of vdd (operating point of the tail copy at
   vdd 1.79 and 1.81 V, tt), because its standard-Vt pfet diode left only about 0.16 V across the
   nfet cascode of its mirror unit. An lvt pfet mirror at L 2 brings that to 6 % per volt and the
   pushing to 72, 77, 116, 208 and 145 MHz/V at tt. Most of what is left
   should come from the wells at vdd, whose body effect lifts abs(Vtp), and with it every group's
   edge, by about 0.19 V per volt of vdd (abs(Vtp) is 1.33 V at vcont 0 and 0.99 V at 1.8 V, tt).
   At vcont 0, where the bank is flat, the pushing is 41 to 72 MHz/V with the taps fixed or on
   the ladder.
4. Taps that fall as vdd rises offset the body effect. A sink at the lowest tap, an nfet mirror
   of (vdd - vgs) over 9.2 kohm of poly, takes about 110 uA out of the string at tt, and since the
   lvt mirror still feeds the whole string from the top, every tap falls by about as much, 0.16 to
   0.19 V per volt of vdd (operating point, tt). With the raised taps this gives 89, 88, 84, 93 and
   67 MHz/V at tt, the only candidate within 100 MHz/V at every control, with a ratio of 2.19 and a
   peak of 737 MHz/V at tt. The sink current follows the nfet's vgs as well as the poly, so the lowest tap
   spreads from 0.383 V (ff_cold) to 0.642 V (ss_hot).

The same bank with taps that fall with vdd (three_tracking in the record) holds the ratio to 2.19
at worst and lowers the peak at every corner (737, 569, 644 and 838 MHz/V at tt, ss_hot, ss_cold
and ff_cold, against 810, 724, 810 and 966 MHz/V as built). It misses on margins. The high poly and
the nfet's vgs lift its taps at ss_cold to 0.615, 0.879 and 1.142 V, so the top group hardly
inverts and the tuning falls to 13.2 % on the schematic, which the ratio of drawn to schematic
range as built (16.2 over 20.5 % at ss_cold) would take to about 10.4 % on the drawn core. The low
poly leaves it 1.946 V of gate to well at ff_cold, 4 mV under the limit. Kvco over vcont 1.2 to 1.8
V at ss_cold varies by 4.25, because the bank only starts to tune at 1.3 V there. Pushing was run
at tt alone.

The bank with the ladder as built (three_ladder in the record) meets the ratio at every corner
(2.14 at worst, ff_cold), lowers the peak by 11 to 19 % (719 MHz/V at tt, 785 MHz/V at ff_cold),
keeps at least 18.7 % of tuning on the schematic (ss_cold, 20.5 % as built) and a largest device
voltage of 1.846 V. Its pushing is 47, 63, 158, 351 and 282 MHz/V at tt, worse than as built at
vcont 1.8 V, probably because its top group, whose tap is 0.53 times vdd, does most of the tuning
there. Every three-group bank lowers f at vcont 0 by 1.4 to 2.3 %, since its extra 100 um adds
depletion capacitance (the four-group banks of 600 um lowered it by 0.2 % at tt). To keep the tracking taps' benefit without their corner spread, the sink would need a
level that follows the poly and not vgs, or the lowest tap would need its own margin to the
gate-to-well limit. The circuit is unchanged.

## Tap keep-alive held the gates too high

The first keep-alive for the varactor taps in power-down was a pfet of L 20 feeding two stacked
diode-connected nfets of L 4. The kit's pfet model stops at ss with "Pclm is not positive" at L 20,
and the two weak diodes held the taps at 1.30 to 1.41 V (operating point with pd high, tail
alone), which would put a gate near 1.95 V from its channel on a wake at vcont 0. The keep-alive
is now two L 8 pfets in series into one diode-connected nfet of W 2, L 0.5, which holds the taps at
0.57 to 0.63 V and draws 0.5 to 1 uA.

## The sequence bench's bursts came too late

The first sequence bench set the sequence with 1 mA bursts at 5 ns from the operating point. At
tt, vcont 0.9 V, both runs came up with I lagging Q, because the tanks had already left the
operating point on their own and swung 0.47 V by 5 ns. A 100 ohm tie across each tank now holds
both cores still until the release, and its conductance falls to zero over the nanosecond before
the bursts. The measurement fails a run that comes up in the other sequence, so the bench cannot
pass while testing one sequence only.

## Standby current read before it settled

The standby bench first ran 2 us and read the last 0.5 us. The supply current still fell from 3.1
to 2.6 uA across that window at tt: with the tails off, the cores' common-source nodes and the
buffers' tail nodes charge towards vdd through subthreshold current, which decays slowly. With
longer steps the trapezoidal rule also rang by several uA on the supply current. The bench now
runs 40 us with Gear integration and reads the last 10 us, and the measurement fails a window
whose two halves differ by more than 5 %.

## Sequence detector output stage

The detector's differential-to-CMOS pair first had a pfet mirror of L 0.5, W 2, which needs
1.57 V of source-to-gate voltage at 50 uA and crushed the pair's tail. The mirror is now L 0.15,
W 4. The pair sits at the slave latch's low level, so its output falls only to 0.39 to 0.45 V at
tt and 0.65 V at ff_cold. The NOR that follows takes it on a long, narrow nfet (W 0.42, L 2) whose
threshold sits at 0.88 to 1.13 V over the corners, and under 0.4 uA flows through the NOR in that
state. A stage that reaches the rail would give more margin.

## Minimum metal1 area on unused gate pads

When the tail was redrawn with its power-down switches, Magic's DRC found metal1 below its
minimum area in four places: the kit's generator gives a single-finger device a 0.29 by 0.23 um
metal1 pad on both gate contacts, and where one is left unconnected (XMPI, XMPN and XMPC at the
top, XMNI at the bottom) it is 0.067 um2 against 0.083 um2. Each unused pad is widened outward.

## Study runs rejected the detector at ff_cold

The first run of the mode-change study stopped at ff_cold in all three runs: ngspice's model check
found u0 below zero in a latch device of the sequence detector (xdetect.xslave.xmx2, nfet_01v8, 3 um
fingers at L 0.15), while the sign-off's own run of the wake bench at ff_cold went through. The
sign-off reads the kit with `set ngbehavior=hsa`, and without it ngspice reads that instance
differently. The study runner (`scripts/run_deck.py`) now gives each run the same setting. The
earlier records were made without it and were not rerun. The first pass of the study had also
failed at every corner, because the deck probed the varactor gates by their schematic names, which
the merged extraction flattens (`run_deck.flatten_probes` now renames them).

## A buffer output split by an off-grid via

The first LVS of the drawn buffer found out_p in two pieces. A via3 centred at y 31.8725 um was
off the 5 nm grid, so Magic snapped it below its 0.32 um and wrote it with no cut. The script now
rounds that via onto the 10 nm grid.

## The buffer script drew nothing and still exited 0

Sourcing `layout/common.tcl` inside the buffer's own namespace made a second `draw` namespace
under it, so `namespace import ::draw::*` failed, and Magic still left with status 0. The shared
file is now sourced at global level, and every cell is drawn inside `draw::cell`, which exits 1
on any script error.

## Buffer inputs coupled through their buses

With the input buses above the pair, each bus crossed both output sheets, and in_p to in_n read
3.3 fF in the extraction. The buses now run under the pair, above the tail strap, the risers are
spread and every gate joint goes down to the lower bus, which brought it to 2.3 fF. The two
inputs still differ by 0.57 fF (13.13 against 12.56 fF), because the in_p bus is the lower one.

## Detector resistors extracted as generic poly

In the first drawn detector, the input stage written alone came out of LVS with res_generic_po
resistors. Magic leaves out the high-resistance implant (86/20) of a generated resistor that it
writes to GDS a second time in one session. The script now writes seq_detect first, then renames
the placed input stage and draws it again for its own file.

## The two detector input stages extracted unalike

in_qp read 0.09 fF less than in_ip, because the next cell sat within Magic's 8 um side halo of
one input stage's lanes and not the other's. The cells now stand 6 um apart, which keeps every
input lane beyond the halo, and all four inputs extract alike (5.1 fF).

## A shared procedure hid one of Magic's commands

When the core's scripts moved onto the shared procedures, a procedure named `draw::instance`
took the place of Magic's `instance` command inside the shared namespace, and the core's script
stopped with "expected floating-point number but got celldef". The procedure is now
`draw::put`. The rewritten core scripts write a GDS equal to the one before, shape for shape (a
KLayout XOR of every layer and label, outside the project).

## A sign-off run that restarted its whole spec

A `signoff run signoff/nouqad.toml` started for the documents' figures reached its faults and then
began the whole spec again on a clean copy, at two jobs, which would have taken hours. The
project's documents and `signoff/pending` had been edited while it ran, and the likely cause
(not confirmed) is that the clean copy no longer matched the tree that the spec part had run
on. CI, where nothing changes during the run, did not do this. The run was stopped there, after the spec
and the four faults had given their figures. A whole sign-off now runs on a tree that is left
alone until it ends, as in CI.

## CI stopped with a full disk

CI on bc0a91c stopped after 1604 s in the spec part of signoff/nouqad.toml with "No space left
on device". A whole sign-off wrote about 11 GB of wrdata text (8.2 GB for the spec, 2.4 GB for
the faults: 11 MB for each phase run, 40 MB for each startup ramp), and the disk of this machine
also held about 68 GB of the sessions' own earlier clean-clone CI folders and study scratch.
Where that CI run took place, and what else its disk held, is not known here. Fixes: the
measurements gzip each waveform once they have read it (`--compress`, 11.4 MB to 4.2 MB for a
phase run at tt, vcont 0.9 V, with the same figures), the model bench does the same for its
whole-circuit runs, and the old CI folders and scratch were deleted. The next CI run, on a
clean clone of ba12167, passed, and its sign-off folders took 4.7 GB.

## The merged extraction took the wrong model bin

`scripts/merge_devices.py` had turned each group of parallel fingers into one device with nf set
to the count and the widths and junction areas summed. ngspice picks the bin of the kit's MOSFET
models from the width of the instance, so each half of a pair, 36 fingers of 5 um, became one 180
um device in the bin for 7 um and up (vth0 0.595 V against 0.530 V in the bin of its fingers), and
at ff, vgs 1.1 V, it carried 6 % less DC current than its fingers. The body-resistance network
plays no part at DC, so the bin is the cause. On the core bench at ff_cold, vcont 0, the merged
core read the tank amplitude 7 % low (0.854 against 0.920 V) and the frequency 0.19 % high. Each
group is now one finger with m and the kit's mult set to the count, which keeps the bin and the
threshold mismatch of the fingers together. On the same bench it agrees with the per-finger
extraction within 0.013 % in amplitude and 0.0002 % in frequency, and
`tests/test_merged_extraction.py` and `tests/test_merge_devices.py` keep both checks.

With the corrected netlist the lock record weakened at ff_cold, vcont 1.35 V, from 3.03 to 4.35
deg/fF. There the worst phase error of 30 seeds rose from 3.15 to 6.55 degrees (sigma 1.78), and 6
of 64 seeds miss 5 degrees (worst 6.91), so the specification's phase limit is missed at ff_cold
near vcont 1.35 V. The sign-off's phase row, whose 8 samples are the first 8 of those seeds, rose
from 2.24 to 4.43 degrees and still passes. The schematics in `circuit/` still give each device nf
with its total width, so the schematic studies and the gm/ID tables carry the same bin offset. No
row is signed off on them.

## The even-mode study stopped at every run

Rerunning `make even-mode` for the corrected extraction, every one of its 544 runs stopped with
"vector xcore.xcore_i.xbank_p.gl is not available" after about an hour of CPU. The startup bench
had gained probes of the varactor gates for the device-voltage row, and the even-mode and
critical-current studies, unlike the other studies, did not rename those probes for the flat
extraction. Both now do, and the record was run again. With the joined extraction it puts the
lower edge of the Lc window at ff_cold between 0 and 10 % below the design value (Lc 10 % low
fails both starts at vcont 1.2 V), where the record before had found 15 % or more. The design was
not moved for it here (`signoff/pending`, lc_window).

## The 64-seed histogram stopped at 5 degrees

The datasheet's phase-error plot binned the 64 seeds from 0 to 5 degrees, so the seeds over the
limit fell off the picture. The bins now reach past the largest seed, with the limit drawn as a
line.


## The lock collapsed near vcont 1.3 V with fast transistors on the lowest supply

The specification's corners put fast transistors at 1.9 V only, but Nouqad runs from 1.7 V. At
ff, 1.7 V, 0 C with res and cap low (the study corner ff_cold_1v7), a lock scan every 0.05 V on
the drawn cells with Cc at 2.1 pF found the lock weakest at vcont 1.3 V: 2 fF across the I tank
moved the phase to 76.2 degrees (about 7 deg/fF), the tank amplitudes split by 0.06 V with it, and
without the offset the phase had not settled within 200 ns. The row phase_error_low_supply, 48
mismatch samples with each sequence brought up in turn, read 5 of 47 samples over 5 degrees at
1.3 V (6.88 at worst, sample 40) and one sample unsettled at 200 ns.

The lock follows how much the coupling network's load on x changes when the cores leave
quadrature, the difference between its even- and odd-mode impedances at twice the carrier. At
vcont 1.3 V, ff, twice the carrier is about 4.45 GHz, well above the odd-mode peak, and there the
two were nearly equal: 22.5 ohm at -43 degrees odd against 25.0 ohm at -55 degrees even, a
difference of 5.3 ohm (AC runs of benches/coupling.sp at vcont 1.3 V, merged extraction). The
bank's edge meets the swing peaks at that control and turns the amplitude split into frequency,
which the weak lock could not hold. Cc does not carry the even mode, so it moves the odd-mode
impedance alone. With copies of the merged extraction (lock at ff_cold and ff_cold_1v7, vcont 1.25
to 1.35 V, through `scripts/lock_sensitivity.py`):

1. Cc 10 % and 20 % smaller (21.4 and 20.2 um halves) moved the point of nearly equal
   impedances up in frequency: at 10 % the cores lost their lock at 1.25 V at both corners and at
   1.3 V at ff_cold (I and Q 0.17 to 0.36 % apart in frequency), and at 20 % ff_cold, vcont 1.25 V
   did not settle.
2. I0 11 % lower (48 mirror units) gave 2.0 to 3.6 deg/fF, and 11 % higher (60 units) locked 17.6
   and 22.5 degrees off quadrature without any offset at 1.3 and 1.35 V (ff_cold_1v7).
3. Cc 7, 15, 25 and 35 % larger gave 1.0 to 2.0, 0.7 to 1.0, 0.59 to 0.69 and 0.55 to 0.59
   deg/fF, with the amplitude split under 0.01 V.

Cc is now 2.6 pF, two 25.3 um halves, drawn by the core script with the share blocks moved out by
2.7 um a side (513.0 by 216.4 um). At 4.45 GHz, ff, the odd-mode impedance falls to 15.1 ohm at -61
degrees and the difference to the even mode grows to 10.0 ohm. The smallest difference now lies
near 4.1 GHz at ff (6.6 ohm), twice the carrier at vcont 1.65 V, where the bank converts less, and
at tt it is 8.1 ohm at 3.8 GHz, the bottom of the band. The odd-mode peak moves to 3.39 GHz at tt
(3.24 at ss_hot, 3.55 at ff_cold, `make coupling-extracted`), about 10 % below twice the carrier at
the bottom of the band. That is where the entry "The coupling network no longer resonated at twice
the carrier" had found it with Lc at 0.4 nH and a weak lock at ff_cold, vcont 1.65 V; with Lc at
0.33 nH and Cc at 2.6 pF the lock there reads 1.14 deg/fF. On the
drawn cells the lock record (`make lock`, every 0.15 V at tt, ss_hot, ff_cold and ff_cold_1v7)
reads 0.56 to 1.14 deg/fF, against 0.22 to 4.35 with 2.1 pF, and the 0.05 V scan at ff_cold_1v7
(`make lock-low-supply`) 0.60 to 1.18 deg/fF, weakest at 1.55 V. The lock at the bottom of the band
is weaker than before (0.77 to 0.87 against 0.22 to 0.31 deg/fF at vcont 1.8 V), where the odd-mode
peak now lies below twice the carrier. The tank amplitude rises by about 0.05 V at the top of the
band. The row phase_error_low_supply at vcont 1.3 and 1.55 V reads 2.10 degrees at worst (1.55 V,
sample 32) and 1.22 at 1.3 V (signoff sim, 96 runs). At ff the lock collapses between 20 and 28 %
below the new Cc (the old value and 10 % under it), and 15 % below it reads up to 2.0 deg/fF; no
upper edge was found up to 8 % above the new value, and none was looked for beyond. Both starts reach quadrature at
every 0.15 V of control at every corner with the new Cc, the kicked start within 56 ns and the ramp
within 117 ns (seed 1, through the even-mode study's own run function), and Lc 10 % low now starts
both ways at ff_cold, vcont 1.05 to 1.35 V, where it had failed.

## The model lost one tank once the lock grew stronger

With Cc at 2.6 pF the model record (`scripts/model_records.py` on the drawn cells) failed at
ff_cold: the Verilog-A model at vcont 0 settled with the I tank at 1.59 V and Q dead. The model's
coupling term, k v_q^2 v_i, carries a part k A^2 / 2 that does not depend on the phase, so each
tank's amplitude pulled down the other's. The stronger lock raised the measured k (3.1 mA/V^3 at
ff_cold), and the fit, which keeps the total saturation at quadrature, left the tank's own term a
at 0.60 mA/V^3, too little to hold both tanks against that pull. The coupling is now
k (v_q^2 - (dv_q/dt / w)^2) v_i, with w the tank's resonance, which is the other tank's second
harmonic without its mean: the same lock for half the k, and no pull on the amplitudes. The
characterisation takes k and a with the new factors. A model test with a lock as strong as
ff_cold's against little saturation keeps both tanks in quadrature; the old form of the model
lost the Q tank on the same case. The model bench then read 0.24 to 0.59 % against the
transistors at vcont 0.3, 0.9 and 1.5 V at the four corners (`signoff sim signoff/nouqad.toml
model`).
