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
