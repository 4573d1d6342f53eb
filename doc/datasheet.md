# Nouqad datasheet

Nouqad is a 2 GHz quadrature LC oscillator on SKY130 for the LO ports of a receive or transmit
mixer. It gives two differential outputs, I and Q, 90 degrees apart without trimming, and tunes
from about 1.9 to 2.2 GHz with one control voltage. It needs a supply, a 100 uA reference current
and the control. A CMOS output, seq, tells the radio which sequence came up, and a CMOS input, pd,
turns it off between bursts.

## How the quadrature arises

Nouqad holds two identical cross-coupled NMOS LC cores, I and Q. The common-source node of each
core swings at twice the carrier. The two nodes (x for I, y for Q) are joined by two coupling
inductors and a MIM capacitor, and the tail current enters at their midpoint z. With the loading
at x and y the network's odd-mode peak sits at 3.39 GHz at tt (3.24 GHz at ss_hot, 3.55 GHz at
ff_cold, drawn core, `make coupling-extracted`), about 10 % below twice the bottom of the band, so
that over the whole band its odd-mode impedance stays well apart from the even-mode one (see
"Phase error and mismatch"). Two modes can run:

- In the even mode both cores run in phase, x and y swing together, and z swings with them on
  the tail's drain.
- In the odd mode x and y swing in antiphase. Their second harmonics then cancel at z, which is a
  virtual ground, and the coupling network loads the cores least. Antiphase at twice the carrier
  means 90 degrees at the carrier.

Above a critical tail current the odd mode wins, so the cores settle in quadrature. The second
harmonic fixes only the magnitude of the phase difference: I leading Q and I lagging Q are equally
stable, and which one comes up depends on noise at power-up. The radio reads the sequence on seq
after each power-up or wake and swaps I and Q in baseband if needed.

## Block diagram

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
         +-------|----||-----------+              Cc = 2.6 pF
                 |    Cc
           cascoded tail mirror, 54 x iref
 vcont -+- 2.9k - bank I       vcont -+- 2.9k - bank Q   one control feed per core
 i_p/i_n -> CML buffer I -> out_ip/out_in -> mixer LO port
 q_p/q_n -> CML buffer Q -> out_qp/out_qn -> mixer LO port
 out_ip/out_in -> input stage -> clock --+
                                         +-> master-slave CML flip-flop -> to CMOS, NOR pd -> seq
 out_qp/out_qn -> input stage -> data ---+
 pd -> tail: opens iref, pulls nbias and cbias to vss, cuts the ladder, taps on a keep-alive
```

The drawn core (nouqad_core) holds both LC cores with their varactor banks, a 2.9 kohm control
feed for each bank, the share resistors, Cc and the tail mirror with its bias ladder and its
power-down switches. Each bank's
channel node carries the bank's second harmonic, and the feed resistors keep the I and Q banks
from meeting on one node, where in the even mode they had held each other in phase. The six inductors are lumped
models with a Q of 10 and are placed outside the drawn cells. The two CML buffers (one drawn cell
placed twice) and the sequence detector are drawn as cells of their own.

The detector takes each buffer output through its own CML input stage, so both buffers carry the
same load. A CML master-slave flip-flop clocked by the I stage samples the Q stage at I's rising
edge, where Q sits at a peak, so the bit has the whole swing as its margin against latch offset
and phase error. A pair with a pfet mirror load and a NOR with pd turn it into the CMOS level on
seq. All its tails are mirror units of the tail block's bias lines, so power-down stops them too.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground |
| iref | input | 100 uA reference current, sunk into the mirror from vdd. It must come from a current mirror (or another source whose current collapses when its output reaches vdd), because pd opens the pin. The pin sits at up to 1.42 V (vdd 1.7 V), so the radio's reference must work with 0.28 V across it |
| pd | input | power-down, 1.8 V CMOS, high = off |
| vcont | input | tuning control, 0 to 1.8 V. It drives the varactors' channels only, so its DC current is the junction leakage of their S/D, 15 nA at ss_hot with vcont at 1.8 V, above vdd (operating point). Frequency falls as vcont rises. |
| out_ip, out_in | output | I buffer, differential, to the mixer's LO port |
| out_qp, out_qn | output | Q buffer, differential |
| seq | output | sequence, 1.8 V CMOS into about 30 fF, high when I leads Q, low while pd is high |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.7 to 1.9 V, from a source of 50 mohm |
| Temperature | 0 to 85 C |
| Process | SKY130 tt, ss (res and cap high), ff (res and cap low) |
| Reference current | 100 uA from a pfet mirror from vdd (tested with L 1, W 300 um) |
| pd | 1.8 V CMOS (tested from 1 kohm with 100 ps edges) |
| Control | 0 to 1.8 V, through the synthesiser's loop filter (tested with 1 kohm and 20 pF) |
| Load on each output | one mixer LO port: two nfet_01v8 switch gates (10 um, L 0.15) with their channel at 0.6 V, and 76 fF of wiring and input, plus 21 fF of lead (estimate) |
| Load on each tank node | the drawn buffer input and 12 fF of lead to the buffer and the inductor (estimate), both included in every figure |

## Electrical characteristics

Every row holds over the four corners of the table below, with the merged extractions of the
three drawn cells (the core, the buffer and the sequence detector, parallel fingers merged) and
the estimated leads between them, unless the row says otherwise. "Model" rows come from the Verilog-A model characterised on the drawn core at each
corner.

| Corner | Process | Supply | Temperature | Res, cap |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.7 V | 85 C | high |
| ss_cold | ss | 1.7 V | 0 C | high |
| ff_cold | ff | 1.9 V | 0 C | low |

Fast transistors on the lowest supply, cold, with res and cap low (ff, 1.7 V, 0 C), lie inside the
operating range but outside the corner list. The project runs them as ff_cold_1v7 in its row
phase_error_low_supply (ff_cold with the supply at 1.7 V) and in its lock and model records.

Figures marked "sign-off" come from `signoff run signoff/nouqad.toml` in CI on a clean clone of
commit 481fcc2 (three drawn cells). "Records" come from the make targets named. The lock, spread,
64-seed, coupling, model, crossing and mode-change records ran on the three drawn cells with the
circuit of that commit; the even-mode record ran with Cc at 2.1 pF and was not rerun. `make critical` was last run with Lc at 0.28 nH and the earlier
merged extraction.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Frequency, top of the band | vcont 0 | 2.145 (ss_hot) | 2.235 | 2.331 (ff_cold) | GHz | sign-off, tune |
| Frequency, bottom of the band | vcont 1.8 V | 1.821 (ss_hot) | 1.892 | 1.971 (ff_cold) | GHz | sign-off, tune |
| Tuning range, (f_max - f_min) / 2 GHz | vcont 0 to 1.8 V | 15.6 (ss_cold) | 17.1 | 18.0 (ff_cold) | % | sign-off, tune |
| Kvco, working range | see "Tuning and the model" | 192 (ss_hot) | 215 to 681 | 785 (ff_cold) | MHz/V | model, `make records` |
| Kvco max over min | vcont 0.3 to 1.5 V | 194 (ss_hot) | 380 | 447 (ss_cold) | | model, sign-off |
| Supply pushing | vcont 0 to 1.8 V, tt | 33 (0 V) | | 291 (1.5 V) | MHz/V | sign-off, pushing |
| Tank amplitude, differential peak | vcont 0 to 1.8 V | 0.552 (ss_hot) | 0.599 to 0.916 | 0.946 (ff_cold) | V | sign-off, tune |
| I/Q phase error, no mismatch | vcont 0, 0.45, 0.9, 1.35, 1.8 V | | 0.08 | 0.09 (ss_cold) | degree | sign-off, tune |
| I/Q phase error, 8 mismatch samples | vcont 0, 0.9, 1.2, 1.35, 1.5, 1.65, 1.8 V | | 1.63 (1.65 V) | 1.79 (ff_cold, 1.8 V) | degree | sign-off, phase |
| I/Q phase error, 48 mismatch samples, each sequence | ff, 1.7 V, 0 C, vcont 1.3 and 1.55 V | | | 2.10 (1.55 V, sample 32) | degree | sign-off, phase_sequences |
| I/Q phase error, 30 seeds at each case's weakest lock | tt 1.8 V, ss_hot 1.8 V, ff_cold 1.65 V, ff at 1.7 V 1.5 V | | 1.50 (1.8 V) | 1.98 (ff_cold, sigma 0.55) | degree | `make spread` |
| I/Q phase error, 64 seeds at the weakest lock | ff_cold, vcont 1.65 V | | | 2.18 (sigma 0.61) | degree | `make mismatch64` |
| Lock sensitivity | every 0.15 V, tt, ss_hot, ff_cold, ff at 1.7 V | 0.56 (ss_hot, 1.35 V) | 0.64 to 0.82 | 1.14 (ff_cold, 1.65 V) | deg/fF | `make lock` |
| Time to quadrature, supply ramp | 7 controls | 89.9 (ff_cold, 0) | | 117.3 (ss_hot, 1.65 V) | ns | sign-off, startup |
| Time to quadrature, from the even mode | 7 controls | 20.5 (ss_cold, 0) | | 55.7 (ss_hot, 1.8 V) | ns | sign-off, startup |
| Time to quadrature, six inductors 5 % off | vcont 0, 1.35, 1.8 V, either start | | | 122.4 (ss_hot, 5 % high, 1.8 V) | ns | sign-off, startup |
| Supply power, buffers and detector included | vcont 0 to 1.8 V | 18.39 (ss_cold) | 19.88 | 21.41 (ff_cold) | mW | sign-off, tune |
| Sequence detector current | tt | | 1.46 | | mA | detector bench, drawn detector |
| Supply current in power-down | pd high, after a supply ramp | 0.48 (ss_cold) | 0.69 | 0.98 (ff_cold) | uA | sign-off, standby |
| Time to quadrature after pd falls | vcont 0, 0.9, 1.2, 1.5, 1.8 V | 72.4 (ff_cold, 1.2 V) | 82.5 to 100.8 | 104.7 (ss_hot, 1.8 V) | ns | sign-off, wake |
| seq settled after the phase enters the 5 degree band | each sequence, vcont 0, 0.9, 1.8 V | 0 | 0.43 | 1.35 (ss_hot, 0) | ns | sign-off, sequence |
| Largest voltage across a device | tune, startup and wake runs | 1.69 (ss_hot) | 1.79 | 1.88 (ff_cold) | V | sign-off, tune, startup, wake |
| iref pin voltage | 100 uA, highest over the controls | 1.265 (ff_cold) | 1.344 | 1.420 (ss_hot) | V | sign-off, tune |
| Current into vcont | vcont 1.8 V, operating point | | 0.00 | 15 (ss_hot) | nA | sign-off, tune |
| Phase noise at 1 MHz offset (estimate) | worst over vcont 0 to 1.8 V | -110.2 (ss_cold) | -109.6 | -109.1 (ff_cold) | dBc/Hz | model, sign-off |
| Model frequency against the transistors | vcont 0.3, 0.9, 1.5 V | 0.24 (ss_hot) | 0.53 | 0.59 (ff_cold) | % | model, sign-off |

The specification's limits are met at every corner: f_min below and f_max above 2 GHz, a tuning
range of at least 10 %, a tank amplitude of 0.5 to 1.1 V, an untrimmed phase error within 5 degrees
over the mismatch samples, quadrature within 200 ns from either start, at most 30 mW at tt and a
model within 1 %. The phase error with mismatch also holds at ff on a 1.7 V supply, 0 C, in the
project's row over 48 samples and both sequences, and in the records over 30 and 64 seeds (see
"Phase error and mismatch"). Both stretch rows from the model are missed. The Kvco ratio misses 2.5
by far, because the varactors tune mostly between 1.0 and 1.8 V, and the phase-noise estimate, the
worst over the band with the resistors' frequency noise, misses -110 dBc/Hz by up to 0.9 dB at tt
and ff_cold where Kvco peaks. The iref pin leaves the radio's reference source 0.28 V
at ss_hot and ss_cold (vdd 1.7 V, pin at 1.42 V). The current into vcont is the varactors' S/D
leakage, which only matters when vcont sits above vdd (ss_hot). Averaged over the read window of a
tune run it reads 45 to 56 nA at every corner, because the bank's charge is still settling then.

## Sequence and start-up

Either sequence can come up, and seq tells the radio which one did: high when I leads Q, low when
I lags. The phase error is the distance of the phase's magnitude from 90 degrees, whichever the
sequence. We expect the radio to read seq once after each power-up or wake, once the oscillator is
in quadrature, and to swap I and Q in baseband when seq is low. seq means nothing before the tanks
swing: with no input the detector's own offset sets it, high at tt in the wake below.

Nouqad starts in quadrature from a supply ramp and from the even mode. The startup bench ramps
the supply, the reference and the control together over 10 ns. For the second start it holds both
cores in the even mode until 50 ns with a 100 ohm tie between the tanks, which fades to nothing
over the last 5 ns, and then lets them go. The tie is bench stimulus only.

![Kicked start](startup.png)

## Power-down and wake

With pd high the tail opens the iref pin, pulls the mirror's two bias lines to vss (which stops
the cores, the buffers and the detector) and cuts the varactor bias ladder at both ends. The
detector holds seq low. Two long pfets and a diode-connected nfet keep the ladder's taps at 0.57 to
0.63 V (operating point with pd high, tail alone), so that the varactor gates are not at 0 V when
the tail current returns. Left at 0 V they would see about 2.0 V to their wells at ff_cold, vcont 0,
while climbing back to their taps. The keep-alive is the largest part of the standby current. The
reference must come from a current mirror, whose current collapses when the pin opens. An ideal
current source would push the pin above vdd.

When pd falls the reference charges the bias lines, the tail current rises and the cores start as
from a supply ramp, with the even mode as near. The wake below comes from the wake bench at tt,
vcont 0.9 V, on the drawn core (`make plots`).

![Wake from power-down](wake.png)

| Corner | Supply current, pd high | iref pin, pd high | Slowest wake, control | Largest device voltage in a wake |
|---|---|---|---|---|
| tt | 0.69 uA | 1.80 V | 100.8 ns, vcont 1.8 V | 1.791 V |
| ss_hot | 0.50 uA | 1.70 V | 104.7 ns, vcont 1.8 V | 1.688 V |
| ss_cold | 0.48 uA | 1.70 V | 98.8 ns, vcont 1.8 V | 1.692 V |
| ff_cold | 0.98 uA | 1.90 V | 81.3 ns, vcont 1.8 V | 1.881 V |

These come from the sign-off run in CI on 481fcc2 (standby and wake rows, drawn cells). The supply
current counts everything that vdd delivers, the reference mirror's output branch included. With
the pin open that branch carries nothing and the pin sits at vdd. The largest device voltage of a
wake is at vcont 0 at every corner, 1.881 V at ff_cold, where the gates would have seen about 2.0 V
without the keep-alive. seq was right after every wake.

A wake is a start of its own, so the sequence can change from one wake to the next, and seq must
be read again after each. In the mode-change record (`make modes`, one run per case, on the drawn
core) the two wakes of a pd toggle 500 ns apart came up in different sequences at tt, and seq was
right after each. pd rising in quadrature stops the oscillator cleanly: 130 ns later the tanks
swing under 0.6 mV and seq is low, with no device above 1.86 V at any corner. A supply ramp with
pd held high starts nothing (the standby row).

## Tuning and the model

![Tuning curve](tuning.png)

The model (`model/nouqad.va`) is two Van der Pol tanks. Each is a differential inductance with
its series loss, a control-dependent capacitance C(vcont), a parallel loss and a conductance
f(v) = a v^2 - b, and each tank sees k (v_other^2 - (dv_other/dt / w)^2) v_own of coupling, w
being its resonance: the other tank's second harmonic without its mean, which makes the quadrature
mode the stable one and leaves each tank's amplitude to its own conductance. The model bench (`python3 -m nouqad.model`) takes the parameters at each
corner from block simulations of the drawn core:

| Parameter | Taken from |
|---|---|
| l, r_series | AC of the tank inductor as the oscillator places it (two in series) |
| r_parallel | AC of the I tank with the tail off, vcont 0.9 V |
| C(vcont) | the I tank's p-side current with both cores driven in quadrature, at the tank's own resonance (the drive repeats at each new resonance until it moves by less than 0.05 %) and settled amplitude, every 0.1 V, fitted with a floor, a slope and one step for each varactor group |
| a, b | the same drive at 0.45, 0.7 and 0.95 V: the conductance at the settled amplitude of each control, fitted over the controls |
| k | the same drive at vcont 0.9 V with Q lagging by 80 and by 100 degrees |

The model then runs in ngspice (compiled with OpenVAF) and is compared with the whole transistor
circuit at vcont 0.3, 0.9 and 1.5 V. The model assumes that both cores and both sides of each
tank are alike, as drawn. `make records` runs the model from 0 to 1.8 V in 20 mV steps at every
corner and at ff on a 1.7 V supply, 0 C, res and cap low (`results/model_tuning.md`).

At every corner the model stays within 0.58 % of the transistors over the whole band (worst at
ff_cold, `make records`, `results/model_tuning.md`, seven controls from 0 to 1.8 V), and within
0.62 % at ff on a 1.7 V supply.

![Kvco over control](kvco.png)

Kvco is a few MHz/V below vcont 0.9 V and peaks at 560 to 800 MHz/V near 1.5 V. A synthesiser
loop around Nouqad should keep vcont in the working range below, where the frequency lies inside
its span less the first and last tenth, and allow for the gain change inside it. The table comes
from the model record (`make records`, 20 mV steps, model characterised on the drawn core).

| Corner | Span, vcont 0 to 1.8 V (GHz) | Working range (V) | Kvco inside (MHz/V) | Peak Kvco (MHz/V) | vcont at 2 GHz (V) | Kvco at 2 GHz (MHz/V) |
|---|---|---|---|---|---|---|
| tt | 2.235 to 1.896 | 1.16 to 1.71 | 215 to 681 | 681 at 1.57 V | 1.59 | 672 |
| ss_hot | 2.144 to 1.823 | 1.03 to 1.66 | 192 to 562 | 562 at 1.45 V | 1.36 | 521 |
| ss_cold | 2.145 to 1.836 | 1.19 to 1.71 | 201 to 659 | 659 at 1.57 V | 1.49 | 595 |
| ff_cold | 2.331 to 1.978 | 1.22 to 1.74 | 230 to 785 | 785 at 1.63 V | 1.76 | 601 |
| ff, 1.7 V, 0 C (ff_cold_1v7) | 2.324 to 1.941 | 1.16 to 1.70 | 252 to 800 | 800 at 1.55 V | 1.66 | 618 |

Kvco max over min inside the working range is 2.93 to 3.42, above the 2.5 aimed for, and the
stretch row's window of 0.3 to 1.5 V takes in the flat top of the band, where the ratio is
several hundred (listed in `signoff/pending`).

The fitted parameters at tt, from the model bench of the sign-off run in CI on 481fcc2:

| Parameter (tt) | Value |
|---|---|
| l, r_series | 3 nH, 3.77 ohm |
| r_parallel | 15.1 kohm |
| C(vcont) | 1.684 pF at vcont 0, 1.694 pF at 0.9 V, 2.333 pF at 1.8 V, with steps of 136 fF at 1.28 V and 606 fF at 1.61 V |
| a, b | 3.21 mA/V^3, 3.49 mS |
| k | 1.62 mA/V^3 |

## Supply pushing

The gate taps of the bank are fixed fractions of vdd and the varactors' wells sit at vdd, so the
frequency moves with the supply. The pushing bench runs each control at two supplies 20 mV apart
(sign-off run in CI on 481fcc2, drawn cells):

| vcont (V) | 0 | 0.9 | 1.2 | 1.5 | 1.8 |
|---|---|---|---|---|---|
| Pushing at tt (MHz/V) | 33 | 49 | 137 | 291 | 136 |

The supply noise reaches the carrier as frequency noise, L = (Kp S_v)^2 / (2 fm^2) for a pushing
Kp and a supply noise density S_v at offset fm. To keep the supply's share 10 dB under -110 dBc/Hz
at 1 MHz with 291 MHz/V, the supply noise must stay under 5 nV/sqrt(Hz) at 1 MHz. At 20
nV/sqrt(Hz) the supply alone gives -108 dBc/Hz at vcont 1.5 V. Nouqad should therefore sit on a
quiet regulator of its own. The project aims for 100 MHz/V, which is not met (`signoff/pending`).

## Amplitude

![Tank amplitude](amplitude.png)

The tank amplitude falls from 0.86 to 0.95 V at the top of the band to 0.55 to 0.65 V at
vcont 1.8 V, where the inductors' loss is largest against the tank's lower impedance (sign-off
run on 481fcc2, tune). The model's cubic conductance reads the amplitude within 2.4 % of the
transistors up to vcont 1.5 V and 3 to 13 % low at 1.8 V (`results/model_tuning.csv`), which
does not move its frequency.

## Phase error and mismatch

![I/Q phase error](phase_error.png)

The lock between the cores is measured as the shift of the I/Q phase per fF of capacitance added
across one tank (`make lock`, every 0.15 V at tt, ss_hot, ff_cold and ff at 1.7 V, 0 C, res and
cap low, on the three drawn cells). It follows the difference between the coupling network's even-
and odd-mode impedances at x at twice the carrier: a step away from quadrature turns part of the
odd-mode swing at x into an even-mode one, and the cores feel the change in load. With Cc at
2.6 pF the lock is 0.56 to 1.14 deg/fF over the whole band, weakest at ff_cold, vcont 1.65 V, and
0.60 to 1.18 deg/fF every 0.05 V from 1.0 to 1.6 V at ff on a 1.7 V supply (`make
lock-low-supply`). Without mismatch the phase error stays under 0.1 degree at every control
(sign-off run, tune).

The kit's mismatch spreads the phase error most where the lock is weakest, so the spreads are
taken there. Over 30 seeds at each case's weakest control (`make spread`, on the three drawn cells)
the worst reads 1.50 degrees at tt (vcont 1.8 V), 1.17 at ss_hot (1.8 V), 1.98 at ff_cold (1.65 V,
sigma 0.55) and 1.28 at ff on a 1.7 V supply (1.5 V). Over 64 seeds at ff_cold, vcont 1.65 V
(`make mismatch64`) the worst is 2.18 degrees (sigma 0.61). The sign-off's phase row takes 8 fixed
samples at seven controls and four corners, and the project's row phase_error_low_supply takes 48
samples with each sequence brought up in turn at ff on a 1.7 V supply, vcont 1.3 and 1.55 V. The
plot shows the phase row and the 64 seeds.

## Phase noise (estimate)

![Phase noise over control](phase_noise.png)

ngspice has no periodic noise analysis, so the phase noise is an estimate, not a simulation. It
is the sum of two terms at 1 MHz offset, computed by the model bench every 0.15 V (`make records`,
`results/phase_noise.md`):

- A Leeson term from the `.noise` short-circuit current of the core at its operating point and
  the inductors' loss, with the model's amplitude, frequency and tank Q at each control. It is
  about -120 dBc/Hz over the whole band and reads pessimistic, because the balanced operating
  point has the pair's largest gm.
- An FM term, S_f / (2 fm^2), from the low-frequency noise that reaches a varactor terminal. S_f
  comes from one `.noise` run of the whole circuit at each control, weighted by the model's Kvco
  at the channel nodes and by the frequency's sensitivity to each group's gates. The resistors
  that reach a varactor terminal are the two 2.9 kohm control feed resistors, the eight 2.9 kohm
  gate resistors (four a core) and the five segments of the bias ladder. The other resistors and
  the devices are in the sum too, with a small share.

| Corner | Worst sum (dBc/Hz) | At vcont (V) | Leeson | FM | Loop filter's 1 kohm | Sum with the loop filter |
|---|---|---|---|---|---|---|
| tt | -109.6 | 1.50 | -121.0 | -109.9 | -115.1 | -108.5 |
| ss_hot | -110.1 | 1.50 | -120.0 | -110.6 | -116.0 | -109.1 |
| ss_cold | -110.2 | 1.50 | -121.1 | -110.5 | -116.0 | -109.1 |
| ff_cold | -109.1 | 1.65 | -120.5 | -109.4 | -113.8 | -107.8 |
| ff, 1.7 V, 0 C (ff_cold_1v7) | -109.1 | 1.50 | -120.8 | -109.4 | -113.9 | -107.9 |

Below vcont 1.0 V the FM term is under -125 dBc/Hz and the Leeson term sets the figure. In the
working range the FM term dominates, and the worst over the band misses the stretch row's
-110 dBc/Hz by up to 0.9 dB at tt and ff_cold, while ss_hot and ss_cold meet it. The loop filter's resistor is the radio's own term. The bench's
1 kohm in series with vcont is given in its own column, and its share scales with the resistance
that the radio's loop filter puts in series with vcont.

## Layout

![Layout of the drawn cells](nouqad_layout.png)

| Cell | Size | Area | Checks |
|---|---|---|---|
| nouqad_core | 513.0 by 216.4 um | 0.111 mm2 | `signoff run signoff/nouqad_core.toml` |
| nouqad_buffer, placed twice | 30.2 by 49.4 um | 1492 um2 each | `signoff run signoff/nouqad_buffer.toml` |
| seq_detect | 103.6 by 88.9 um | 9215 um2 | `signoff run signoff/seq_detect.toml` |

The picture places the cells as the leads between them are estimated: the buffers over their
tank ports with their inputs down (the Q buffer the I buffer's mirror image, so the tank leads
are equal) and the detector on the axis between them. The cells are not wired together. The
leads (36 um from each tank port to its buffer, about 100 um to each inductor, 190 um from each
buffer output to the detector and about 40 um on to the pin) are capacitors in the circuit, at
0.09 fF/um for a 2 um lead on metal4 or metal5.

The buffer's loads stand n p p n across its top, each half of the input pair under the load on
its own output (M1 M2 M2 M1), and the cascoded tail below. The detector draws its input stage and
its latch once each and places each twice, so both buffers see the same input stage and wiring
(5.1 fF of extracted wiring on each input). Each cell has no DRC errors and matches its schematic
in LVS.

The drawn core is 513.0 by 216.4 um (0.111 mm2) in SKY130 with metal 1 to 5 and MIM capacitors.
Core I is on the left and core Q is its mirror image about the vertical axis, with x, y and z on
the axis. The pair of each core is common-centroid (ABBA over BAAB), the varactor sides of each
core are mirror images, and the tail and its bias ladder sit at the bottom. The vcont bus is cut
at the axis, and the two control feed resistors sit mirrored on either side of the cut. Every port of nouqad_core is labelled: the tank nodes i_p, i_n, q_p and q_n for the
inductors and buffers, x, y and z for the coupling inductors, vcont, iref, pd, the bias lines
nbias and cbias for the buffers and the detector, vdd and vss. The power-down switches and the
taps' keep-alive sit below the ladder in the tail, which kept its size. It has no DRC errors and matches its schematic in LVS (`signoff run
signoff/nouqad_core.toml`).
