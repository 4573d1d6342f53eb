Design review
=============

The plan was reviewed before design work by reading and hand calculation, and the plan was then
corrected. Later cases came from a second reading of the plan and from the first simulations of the
whole circuit. Each row gives the failing case, its severity, what we did about it and the test or
run that covers it. "Open" means the case still fails or its cover is not built yet, and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Runs stopped at 150 ns while quadrature may take 200 ns. After a ramp start the varactor
       gates and vcont were still moving, and at ff_cold, vcont 1.8 V, f_min read 3.3 % high.
     - serious
     - Tune and phase start from the operating point at full supply, run 200 ns and read the last
       20 ns after a settle check. Gate-bias resistors are 2.9 kohm. The gate-bias ladder draws
       0.3 mA, so its taps settle in about 30 ns after a ramp (at 0.1 mA the ramp start at
       ss_cold, vcont 1.8 V, was still 90 MHz off at 300 ns). The start-up run raises the
       control with the supply, and the bench loop filter has a 20 ns time constant.
     - The settle check and its synthetic drift case in ``tests/test_measure.py``. The startup
       row at vcont 1.8 V reads the last 20 ns of a ramp start at every corner. ``make ramp``
       (``results/ramp_vs_op.txt``) compares the two starts at ff_cold, vcont 1.8 V: the ramp
       start reads 0.13 % high at 300 ns.
   * - R2
     - Node initial conditions cannot set up an even-mode start, since ngspice holds each ``.ic``
       node through 1e10 S.
     - serious
     - Until t_kick = 50 ns the bench ties i_p to q_p and i_n to q_n through 100 ohm, and the
       tie's conductance falls to zero over the 5 ns before the kick, so the cores run in the
       even mode at their own frequency and amplitude and are free from the kick on. The I/Q
       phase over the five cycles before t_kick must lie within 1 degree of zero, read at the
       even mode's own crossing level. Shared noise alone held the even mode on the schematic
       but not on the drawn core (X2).
     - The startup bench prints ``kick_phase_deg`` at every corner and control and fails beyond
       1 degree.
   * - R3
     - One critical current found at one point says nothing at the band edges, where the
       coupling network is detuned.
     - serious
     - Cc was first set with the x and y parasitics so that the loaded odd-mode resonance sat at
       4.1 GHz, and the lock studies later moved it down to 3.38 GHz on the drawn core (F2). Lc is
       now 0.33 nH (G2), and the peak sits at 3.75 GHz at tt, 3.58 GHz at ss_hot and 3.92 GHz at
       ff_cold on the drawn core. The critical current was swept on the drawn core at every
       corner, at vcont 0 and 1.8 V and where twice the carrier meets the peak, with Lc at 0.28 nH, and was not rerun at 0.33 nH. The even-mode record (G2) and the startup rows cover the start at 0.33 nH.
     - ``make critical`` (``results/critical_current.md``) and ``make coupling-extracted``
       (``results/coupling_extracted.md``). The startup row at every corner and seven controls.
   * - R4
     - Node z carries only the cascode's drain capacitance, so the even mode sees a high
       impedance at x. It was not clear whether z should be decoupled.
     - serious
     - Decided by experiment, twice. On the first circuit the odd mode gave way to a locked state
       with unequal amplitudes near vcont 0.9 V without decoupling (case N2), a plain capacitor
       at z shorted the even mode at x and let it win at vcont 1.8 V, and z got 100 ohm in series
       with 5.6 pF. With the network at twice the carrier on the drawn core (F2) that branch held
       the kicked even mode at ff_cold, vcont 0 V, and at tt and ss_cold, vcont 1.2 V, while
       400 ohm or no branch freed them. z now carries only the tail's drain, and the lock record
       shows no unequal lock at any control.
     - ``make even-mode`` (``results/even_mode.md``: the core as built, both damped branches and
       a plain capacitor at z on the drawn core) and ``make lock``.
   * - R5
     - The measurement would accept a truncated run, a dead pair, a failed operating point turned
       into a transient, a frequency offset, a sequence flip.
     - serious
     - The measurement fails each of these. Every bench switches the transient fallback off
       (``optran 1 1 1 0 10u 0``).
     - Synthetic cases in ``tests/test_measure.py``. ``tests/test_broken_bias.py`` runs the phase
       bench with its reference current left out (a patch on a copy) and requires the run to stop
       with an error, which it does as a dead pair.
   * - R6
     - A fixed I0 cannot hold 0.5 to 1.1 V over the band, because Rp grows as f squared.
     - serious
     - I0 is 5.4 mA, below the plan's 6.8 mA, because of case N2. The tune bench gives the
       amplitudes at each corner. No tank shunt resistor, since it narrows the spread
       only from 0.73 to 0.76 in Rp.
     - The tune bench at every corner. The amplitudes in ``results/critical_current.md``.
   * - R7
     - The varactor edges cannot be spread over 0.3 to 1.5 V with the nwell at vdd, and a gate at
       0 V sees 2.15 V at ff_cold.
     - serious
     - Gate levels of 0.45 and 0.65 V (first 0.35 and 0.55 V, which gave 2.01 V at ff_cold). The
       tune bench on the extracted core gives 1.80 V at most, at ff_cold. The Kvco stretch row is
       expected to stay unmet.
     - ``make varactor`` (``results/varactor.txt``, gate levels from the tail's own ladder, F5).
       The device_voltage row of the project's configuration holds ``vdev_max_v`` of the tune
       bench to 1.95 V at every corner.
   * - R8
     - Magic keeps each finger as its own device, and the phase row could need 12 to 34 CPU-hours.
     - serious
     - The extracted core has 780 MOSFETs against 17 in its schematic, and a 200 ns phase run at
       tt took 411 s of CPU against 17 s. ``scripts/merge_devices.py`` merges parallel fingers
       into 20 devices (19 s for the same run), and every bench runs on that netlist through the
       ``extracted`` key. LVS and the capacitance check of that key pass in the core
       configuration.
     - ``make extracted`` and the core configuration's lvs and pex checks. The run times are in
       the README.
   * - R9
     - The capacitance budget left out the pair at full size and the MIM bottom plates.
     - moderate
     - The tank was sized in simulation with the pair, buffers and estimated wiring in place.
       The small-signal resonance of the loaded tank lies 1 to 2.5 % below the large-signal
       frequency of the tune bench, from 1.74 to 2.23 GHz over the corners.
     - ``make tank`` (``results/tank_ac.txt``) and the tune bench at every corner.
   * - R10
     - Random sources stepped at 2 ps would force first-order steps everywhere.
     - moderate
     - The sources step every 20 ps, with amplitude sqrt(S / (2 step)) from ``.noise`` of the
       tank (3.4 to 4.0 uA over the corners).
     - ``make noise`` (``results/tank_noise.txt``). The tune bench prints its CPU time.
   * - C1
     - The time to quadrature taken as the last exit from the band passes a phase that returns
       for good only at 230 ns, and returns zero for a start that stays in the even mode.
     - serious
     - The time is the final entry into the band, and a run whose phase is outside the band
       anywhere in the last 20 ns fails.
     - Synthetic cases in ``tests/test_measure.py`` (late return, stuck even mode).
   * - C2
     - One amplitude figure held to two limits hides a low or a high outlier, depending on
       whether it reports the smallest or the largest value.
     - serious
     - ``amplitude_v`` is the value farthest from 0.8 V over both tanks and all three controls.
     - Synthetic cases with a low and a high outlier in either order.
   * - N1
     - The coupling inductors short x to y at DC, so the two cores share one tail current. The
       core that starts first takes the whole current and the other one stops (I at 1.28 V,
       Q at 0.3 V, seen at tt with an ideal tail).
     - serious
     - A 75 ohm poly resistor between each pair's source and x or y holds the split, with a MIM
       capacitor across it that keeps it out of the 4 GHz path.
     - Every bench of the whole circuit.
   * - N2
     - Above about 0.75 V of tank amplitude, with the varactor edge near the swing peaks
       (vcont 0.9 to 1.0 V), quadrature gave way to a locked state with unequal amplitudes and
       40 to 60 degrees of phase. A slow control ramp from 0 to 0.9 V at I0 = 6.8 mA left
       quadrature at 0.9 V, so this is not only a start-up effect.
     - serious
     - The damped branch at z (case R4) and a stiffer gate-bias ladder (case R1) together leave
       every corner in quadrature at vcont 0.9 V. With the first ladder the branch alone fixed
       ff_cold, and with the new ladder the study finds quadrature there with any termination,
       so the share of each is not settled (doc/failures.md). I0 stays at 5.4 mA, because
       6.2 mA still locked at ff_cold. The branch was removed later (R4), and with the network
       at twice the carrier no unequal lock appears at any control.
     - The phase row at seven controls and the lock record every 0.15 V at tt, ss_hot and
       ff_cold (``make lock``), whose nominal runs stay within 0.04 degree of quadrature.
   * - N3
     - Mismatch alone puts the I/Q phase error at up to 17 degrees over eight samples (ss_hot,
       vcont 0.9 V) and 4.5 degrees at tt, vcont 0.9 V, against the 2.5 degree budget.
     - serious
     - Closed by M1 to M2 and X1. The phase row on the extracted core reads 4.1 degrees worst of
       96 runs (ff_cold, vcont 1.8 V). That meets the specification's 5 degrees but not the
       budget's 2.5 degrees (open, listed).
     - The phase row. ``make spread`` (``results/mismatch_spread.md``).
   * - M1
     - The 75 ohm res_generic_po share resistors (w=2 l=3.2) spread 4.7 % each, and 5 % on one
       core alone gives 3.9 to 5.2 degrees at the band ends.
     - serious
     - Six res_high_po units of w 5.73 in parallel per core, 0.18 % modelled spread, side by side
       as mirror images in the layout.
     - The phase row.
   * - M2
     - The lock was 3 to 4 deg/fF at vcont 0.9 V and 1.5 V on the schematic (1 deg/fF at the band
       ends). At 0.9 V the bank's first edge sat on the swing peaks and turned amplitude into
       frequency. Near 1.5 V the damping branch at z weakened the lock.
     - serious
     - Gate levels 0.45 and 0.65 V. The damping resistor stayed at 100 ohm then, because at 200
       ohm the kicked even mode did not escape at ss_hot, vcont 0.9 V (doc/failures.md). With the
       network at twice the carrier the branch was removed (R4, F2).
     - ``make lock`` (``results/lock_sensitivity.md``) on the extracted core: 0.21 to 1.36 deg/fF
       over 0 to 1.8 V at tt, ss_hot and ff_cold (it was 4.2 deg/fF at ff_cold, vcont 1.65 V,
       before F2).
   * - M3
     - The fixed MIM spread grows with the square root of the total area, about 2 fF between the
       tanks, whatever the unit size.
     - moderate
     - None in the capacitors. The lock strength carries it.
     - ``make lock`` and the phase row.
   * - M4
     - The README's results showed the mismatch error at one control (4.5 deg) while 15.1 deg
       stood at another.
     - moderate
     - The README gives each row's worst over all its corners, controls and samples, with where
       it occurred.
     - Read at review.
   * - D1
     - Probes two instance levels below the deck are not renamed for the flat extracted core, and
       every tune run stopped with "no such vector".
     - serious
     - The tune bench places nouqad_core and nouqad_around at its own top level and probes
       ``v(xcore.xcore_i.xbank_p.gl)``.
     - The tune bench on the extracted core at every corner.
   * - D2
     - wires_core put ideal capacitors into the core's schematic, and the share capacitors had
       opposite plate orientation in the two cores.
     - serious
     - Estimated core wiring removed once the core was extracted, the rest at the level above.
       Same orientation in both cores, Cc as two opposed halves.
     - LVS of the drawn core in CI. The extracted x and y agree to 0.03 fF, source_i and
       source_q exactly.
   * - D3
     - A per-finger extraction has about 774 MOSFETs against 33, 10 to 19 CPU-hours for the
       phase row.
     - serious
     - As R8.
     - As R8.
   * - D4
     - The share resistors carried 1.35 mA/um of poly, the buffer loads 333 uA/um DC.
     - serious
     - Every poly resistor is held to the kit's preferred 100 uA/um average and its 500 uA/um
       limit: share resistors of six 5.73 um units, buffer loads of two 5.73 um units, ladder and
       cascode-bias resistors widened.
     - ``make density`` (``results/density.md``, schematic, ss_hot and ff_cold).
   * - D5
     - Eight fixed seeds on the schematic are new draws on the extracted netlist.
     - serious
     - The phase row runs on the extracted core, and 30 seeds at the control where the lock is
       weakest are recorded.
     - ``make spread`` (``results/mismatch_spread.md``).
   * - X1
     - On the first extraction the top of the band (vcont 0 to 0.9 V) lost its lock or drifted at
       every corner, and the core bench read 27 to 50 degrees at vcont 0.9 V. The varactor gates'
       parasitics lowered the tanks' common-mode resonance with Lt to twice the carrier, which
       showed as an even-mode impedance peak of 79 ohm at 4.35 GHz at x.
     - serious
     - The fixed tank capacitance sits from each side to vss instead of across the tank, which
       moves that resonance far below the band. The lock on the extracted core went from 7 to 9
       deg/fF (or no lock) to under 1 deg/fF at the top of the band.
     - The core configuration's row, the phase row and ``make lock`` on the extracted core.
   * - X2
     - With the even mode now strongly unstable, the startup bench could not hold it before the
       kick on the extracted core: the cores reached quadrature within about 30 ns while both saw
       the same noise.
     - moderate
     - The bench holds the even mode with a fading tie between the tanks (R2). The kicked start
       then reaches quadrature in 21 to 78 ns, slowest at vcont 1.8 V.
     - The startup row at every corner and control.
   * - V1
     - The core's large-signal capacitance depends on the drive frequency: at tt, vcont 0.9 V it
       falls 1 % from 1.9 to 2.0 GHz, and at vcont 0 it dips and rises again between 2.0 and 2.3
       GHz, because the coupling network's response at twice the drive moves with it. A model
       characterised at 2 GHz alone would miss the top of the band by about 1 %.
     - serious
     - The model bench drives the core twice: first at 2 GHz for a first resonance at each
       control, then at that frequency for the capacitance and conductance that the model uses.
     - The model_agreement row at every corner (0.17 to 0.25 % in the sign-off run of CI on
       e65e5fc).
   * - V2
     - The model is characterised on one side of the I tank (the p-side current under a
       differential drive, and the p-side tank inductor) and so assumes that p and n, and I and
       Q, are alike. A slip that breaks the p/n symmetry of both tanks keeps the quadrature but
       moves the frequency away from the model.
     - moderate
     - None in the design, the symmetry is the design's. The agreement row shows such a slip.
     - The fault ``tank_inductor_n`` (n-side tank inductors at 1.3 nH), caught by the
       model_agreement row with 3.1 to 3.3 % in the sign-off run of CI on e65e5fc.
   * - V3
     - A cubic conductance a v^2 - b cannot follow the core over the whole band: the core's
       conductance steepens with amplitude towards vcont 1.8 V. With a and b fitted at vcont 0.9
       V alone, the model started so slowly at 1.6 to 1.8 V that its phase had not settled after
       60 ns.
     - minor
     - a and b are fitted by least squares over the settled amplitudes of every control, and the
       model runs 100 ns. Its amplitude still falls to 0.49 V at tt, vcont 1.8 V, where the
       transistors hold 0.61 V. The model's capacitance is taken at each control's own settled
       amplitude, so the frequency does not depend on that fit.
     - The model bench prints model and circuit amplitudes at 0.3, 0.9 and 1.5 V, and ``make
       records`` lists both over the band.
   * - V4
     - Zero crossings were taken at the plain mean of a 20 ns window, which ends part way
       through a cycle. On the symmetric model this read 0.31 degree of phase error where the
       fundamentals were 90.000 degrees apart.
     - moderate
     - The crossing level is the mean over the whole periods between the first and last
       crossing.
     - ``tests/test_measure.py`` (a part-period window) and ``tests/test_model.py`` (the model in
       quadrature).
   * - V5
     - The Leeson estimate takes the device noise from ``.noise`` at the balanced operating
       point, where the pair's gm is largest, and treats the two tanks as one. It is an estimate
       and reads pessimistic, with a noise factor of 7 to 9.
     - minor
     - None, it is labelled as an estimate wherever it is shown.
     - The phase_noise stretch row (-120.1 to -120.8 dBc/Hz at 1 MHz in the sign-off run of
       CI on e65e5fc).
   * - V6
     - Kvco over 0.3 to 1.5 V spans a ratio of 190 to 570, since the varactor groups turn on
       between 1.0 and 1.8 V and the top of the band hardly tunes.
     - minor
     - None. It is a stretch row, and a flatter curve would need more groups with gate levels
       spread lower, which puts a bank edge on the swing peaks inside the band and weakens the
       lock there (M2). Listed as unmet.
     - The kvco_ratio stretch row and ``make records`` (``results/model_tuning.md``).
   * - F1
     - The phase row ran at vcont 0, 0.9 and 1.8 V only, and the lock of the drawn core was
       weakest between them. At ff_cold, vcont 1.65 V (2.05 GHz), the row's 8 samples read up to
       11.15 degrees, 3 of 8 over the limit, and the 30-seed spread had been closed at 1.8 V,
       not at the weakest control of the lock record (4.18 against 1.43 deg/fF).
     - critical
     - The locked phase row runs at seven controls (0, 0.9, 1.2, 1.35, 1.5, 1.65 and 1.8 V). The
       network moved to twice the carrier (F2), and with Lc at 0.33 nH (G2) the weakest lock of
       the record is 3.03 deg/fF on the three drawn cells (ff_cold, vcont 1.35 V; 2.52 with the
       buffers and the detector as schematic). The phase row reads 2.33 degrees at worst
       (ff_cold, vcont 1.35 V, sample 6, sign-off run of CI on 5b4a36f), 3.00 degrees (sample 7)
       on 61e6bd1, with the pfet-mirror reference and the detector's input stages, and 2.24
       degrees (sample 7) on b70bb6f with every cell drawn. The spreads are taken at each
       corner's weakest control of that record, which the spread targets read from it.
     - The phase row at seven controls. ``make lock`` (``results/lock_sensitivity.md``), ``make
       spread`` (``results/mismatch_spread.md``: 30 seeds at tt 1.35 V, ss_hot 1.2 V and ff_cold
       1.35 V on the three drawn cells, worst 3.15 degrees, sigma 0.81) and ``make mismatch64``
       (``results/mismatch_64.md``: 64 seeds at ff_cold, vcont 1.35 V, with the buffers and the
       detector as schematic, sigma 0.62 degree, worst 2.76).
   * - F2
     - The coupling network's odd-mode peak sat at 3.38 GHz on the drawn core, below twice the
       carrier (3.77 to 4.47 GHz at tt). Raising it with Lc made the lock about 18 times stronger
       at the weak spot, but the kicked even mode then held to 300 ns at ff_cold, vcont 0 V.
     - serious
     - Lc was set to 0.28 nH (peak 4.10 GHz at tt on the drawn core). The even mode is suppressed by its
       own means. The damped branch at z is gone, since 200 ohm or more, or none, let the even
       mode escape where 100 ohm held it. Each bank now takes vcont through its own 2.9 kohm
       resistor, because on one shared control node the kicked even mode held at the bank's
       first edge (vcont 1.2 V). I0 was left at 5.4 mA, since 4.3 to 6.5 mA freed none of those
       cases. Lc of 0.25 to 0.27 nH left the even mode held where twice the carrier sat 3 to 4 %
       above the peak, and 0.28 nH freed those cases. Lc then moved to 0.33 nH, the middle of its
       window (G2), which puts the peak at 3.75 GHz at tt.
     - The startup row at seven controls. ``make coupling-extracted``, ``make even-mode`` and
       ``make critical`` on the drawn core.
   * - F3
     - With the wells at vdd, abs(Vtp) is 1.33 V at vcont 0 and 0.99 V at 1.8 V (tt), so both
       bank edges sit near 1.5 to 1.7 V. Kvco is a few MHz/V from 0 to 0.9 V and up to about
       670 MHz/V near 1.5 V, and at ff_cold 2 GHz needs vcont 1.73 V.
     - serious
     - Open. The bank is still two groups. Three and four groups with staggered taps are a
       study on copies of the circuit (``make bank-study``), not yet drawn. The 0.3 to 1.5 V
       stretch row is out of reach of the bank as built, by analysis and three recorded
       attempts (``make kvco-stretch``).
     - ``make records`` (``results/model_tuning_kvco.csv``: the model's Kvco over control at
       every corner), ``results/kvco_stretch.md`` and the kvco_ratio stretch row.
   * - F4
     - Supply pushing was 290 MHz/V at vcont 1.5 V (tt, 1.80 to 1.75 V), half of Kvco, because
       the taps follow vdd and the wells sit at vdd.
     - serious
     - Open. The taps are still fixed fractions of vdd. The pushing bench prints the figure at
       five controls at tt (P2 replaces the 60 MHz/V goal by 100 MHz/V with the wells at vdd).
     - The pushing row of the project's configuration (stretch, tt).
   * - F5
     - ``benches/varactor_cv.sp`` held its own gate levels of 0.35 and 0.55 V, and its record
       showed 1.958 V gate-to-well at ff_cold, while R7 cited it for the device voltages.
     - moderate
     - The bench places the tail and takes the gate levels from its ladder, so it follows the
       netlist and the corner's resistors (0.450 and 0.655 V at ff_cold). The largest gate-to-well
       voltage of one bank side is 1.850 V at ff_cold. The largest device voltage of the tune
       bench is now a row of the project's configuration (device_voltage, at most 1.95 V at
       every corner).
     - ``make varactor`` (``results/varactor.txt``) and the device_voltage row of
       ``signoff/nouqad.toml``.
   * - P1
     - With the odd-mode peak at twice the carrier inside the band, the kicked even mode had not
       been started where the network is at its peak, and vcont 0 and 0.9 V are only 6 MHz
       apart, so the startup row tested the top of the band twice.
     - serious
     - The startup row runs at the phase row's seven controls. The critical-current sweep runs
       at the band ends and at the control where twice the carrier meets the peak, at every
       corner.
     - The startup row. ``make critical`` (``results/critical_current.md``).
   * - P2
     - An RC filter passes DC, so filtered wells would still give about 0.17 times Kvco of
       pushing, and after a ramp at vcont 1.8 V a 1 us well would lag vcont by more than 0.5 V,
       forward-biasing the S/D junctions and loading vcont.
     - serious
     - The wells stay tied to vdd, and the pushing goal is 100 MHz/V at tt. Taps that fall
       about 0.2 V per volt of vdd are the planned way to cancel the well's share, not yet built.
     - The pushing row (five controls at tt) and the ramp start at vcont 1.8 V in the startup
       row.
   * - P3
     - The seven-control rows were first estimated at 50 s a phase run, 187 CPU-minutes for the
       phase row alone.
     - none
     - No change. A phase run on the merged extraction takes about 20 s.
     - The CI wall time and CPU-minutes recorded in the README.
   * - P4
     - A 0.35 V lowest tap taken from iref through poly would fall to 0.315 V at 10 % low poly,
       which puts 1.985 V across the gate at ff_cold, vcont 0, and the device voltage was only
       printed.
     - serious
     - The taps come from a resistor ratio (0.25 and 0.361 of vdd), so the poly corner does not
       move them, and the lowest sits at 0.45 V. The largest device voltage is a row of the
       project's configuration at every corner.
     - The device_voltage row.
   * - P5
     - A lock goal of 1 deg/fF would break the phase budget, whose 2.5 degrees for mismatch need
       about 0.5 deg/fF against 2 fF of fixed-capacitor spread between the tanks.
     - serious
     - The goal is 0.5 deg/fF at every control and corner. With Lc at 0.33 nH the record meets
       it only from vcont 1.65 V. It reads 1.03 to 1.48 deg/fF at tt and 0.87 to 1.08 at ss_hot
       up to 1.35 V, and 1.43 to 2.52 at ff_cold, worst at vcont 1.35 V. The 30-seed spreads at
       each corner's weakest control read 1.72, 1.19 and 2.76 degrees worst (tt, ss_hot,
       ff_cold), inside the specification's 5 degrees, but ff_cold is over the 2.5 degrees that
       the budget gives mismatch. Lc at 0.28 nH had held the weakest lock to 1.36 deg/fF, at the
       cost of the even mode's margin (G2). Not met as a goal, and Cc, the source loading and I0
       are left to restore it in a redraw.
     - ``make lock`` and ``make spread``.
   * - G1
     - The phase-noise figure was a Leeson estimate at vcont 0.9 V, where Kvco is small. At each
       corner's steepest control the 2.9 kohm feed resistors and the gate resistors with the
       ladder put the estimate near -111 to -112 dBc/Hz at 1 MHz, against the printed -119.2.
     - serious
     - The model's estimate runs every 0.15 V and adds the frequency noise of every resistor
       that reaches a varactor terminal, from ``.noise`` of the whole circuit and the model's
       sensitivities. With Lc at 0.33 nH the worst is -108.7 dBc/Hz (tt, vcont 1.5 V), so the
       stretch row is now unmet. Lowering the FM term through Kvco is open (F3, P8).
     - ``make records`` (``results/phase_noise.md``, every 0.15 V at every corner) and the
       phase_noise stretch row, which reads the worst over the band.
   * - G2
     - The kicked even mode's escape sat at the bottom edge of its Lc window with Lc at 0.28 nH,
       where its time spreads with the noise realisation. At tt, vcont 1.1 V, Lc 0.275 nH (2 %
       low) missed 200 ns on all 8 noise seeds, and as built tt, vcont 1.15 V took 127 to 163 ns.
     - critical
     - Lc is 0.33 nH, in the middle of the window. Both starts pass at every corner with Lc from
       0.264 to 0.396 nH over vcont 0.6 to 1.8 V, except the kicked start at ss_hot, vcont
       1.05 V, at 0.264 nH. Every 5 % case of the coupling inductors, the tank inductors and all
       six together passes at each corner's slowest control, in 107 ns at worst. The lock at the
       top of the band is weaker for it (P5).
     - ``make even-mode`` (``results/even_mode.md``: every 0.15 V, 8 seeds at the slowest
       control of each corner, the 5 % cases, the window's edges) and the startup_inductors row
       of the project's configuration.
   * - G3
     - Supply pushing was 262 MHz/V at tt, vcont 1.5 V, and no record or document gave it. 20
       nV/sqrt(Hz) of supply noise at 1 MHz alone gives -108.6 dBc/Hz through this path.
     - serious
     - Open in the circuit (F4). The pushing bench prints the figure at five controls at tt as a
       stretch row of the project's configuration (345 MHz/V at vcont 1.5 V with Lc at 0.33 nH),
       and the datasheet states the supply noise that the radio must hold.
     - The pushing row, and the supply-noise requirement in the datasheet.
   * - G4
     - The iref pin sits at 1.42 V at ss_hot and ss_cold (vdd 1.7 V), leaving about 0.28 V for the
       radio's reference source, and the benches' ideal source hid it.
     - moderate
     - The datasheet states the headroom that the reference source must work in. A kit pfet
       mirror as the source comes with the power-down work, where the pin must open.
     - The iref pin's voltage printed by the tune bench at every corner (1.419 V at ss_hot).
   * - G5
     - At ss_hot with vcont at 1.8 V, above vdd of 1.7 V, the varactors' S/D junctions draw
       current from vcont, while the datasheet said that vcont draws no DC current.
     - moderate
     - The datasheet gives the current. The bank's arrangement is unchanged, so the junctions
       still conduct when vcont is above vdd.
     - The control current printed by the tune bench at vcont 1.8 V (13 nA at the operating
       point at ss_hot, 45 nA averaged over the swing while the bank settles).
   * - P6
     - Waking from power-down overstresses the varactor gates. With the taps off in power-down
       the gates rest at 0 V, and on waking the swing is full within a few ns while each gate
       climbs through 2.9 kohm and about 6.5 pF (19 ns). At ff_cold, vcont 0, a gate at 0.23 to
       0.32 V under full swing sees about 2.0 to 2.07 V to its well. The device-voltage row read
       only the tune bench.
     - serious
     - A keep-alive holds the taps in power-down: two L 8 pfets in series feed the taps, which
       the ladder's middle segment joins once both ends are cut, and a diode-connected nfet holds
       them at 0.57 to 0.63 V, for 0.5 to 1 uA. The startup and wake benches probe the device
       voltages over their whole runs, with rows of their own beside the tune bench's.
     - The rows device_voltage_startup and device_voltage_wake. In the CI run on 61e6bd1 the
       wake at ff_cold, vcont 0, reads 1.819 V at worst and every start and wake stays within
       1.820 V. ``make modes`` (``results/mode_changes.md``) adds pd rising in quadrature, a
       toggle with 500 ns between and a wake at each corner's slowest start control, all within
       1.82 V.
   * - P7
     - The iref pin cannot be opened against a current source: behind a pfet switch the 100 uA
       flows into vdd through the drain junction, behind an nfet switch the pin rises without
       bound. The standby row would read 100 uA, or pass falsely if it counted vdd only.
     - serious
     - The benches feed iref from a kit pfet mirror (L 1, W 300 um) whose own reference stays on
       from a copy of vdd, so only its output branch is drawn from vdd, and the tail opens the pin
       with a pfet switch. The standby bench counts every current that vdd delivers and prints
       the pin's voltage. The two small-signal model decks keep an ideal reference, since they
       estimate Nouqad's own noise and run no power-down.
     - The standby row at every corner: 0.48 to 0.97 uA in the CI run on 61e6bd1, with the iref
       pin at vdd. The planted fault
       ``pd_switch_on_iref`` (the cbias pull-down drawn onto iref, which holds the pin at vss)
       reads about 102 uA at tt.
   * - P8
     - Neither gate-resistor lever works. A gate is quieter at 1 MHz only above about 200 kohm,
       where a supply ramp leaves it following its tank for microseconds with about 2.2 V across
       it, and about 300 ohm in two groups drops the amplitude at ss_hot to about 0.41 V.
     - serious
     - The gate resistors stay at 2.9 kohm. The FM term is to be lowered through the
       sensitivities (peak Kvco, the steep region shared by groups, the feed). The three-group
       bank of the bank study lowers the peak Kvco by 11 to 19 % on the schematic but is not in
       the circuit.
     - The phase-noise record over the band and the amplitude row.
   * - P10
     - With the gates on the tank a 0.44 V tap puts the lowest edge near 1.49 V, so a Kvco ratio
       of 2.5 over 1.0 to 1.8 V cannot be reached, and the 70 MHz/V pushing estimate assumed a
       curve that cannot be had.
     - moderate
     - The ratio is judged over the working range that the edges allow. On the schematic the
       bank as built already holds 1.61 to 2.21 over its working range (the frequency span less
       its first and last tenth, 1.02 to 1.73 V over the corners), and the three-group bank 1.74
       to 2.14 with a lower peak. Pushing with the wells at vdd stays above 100 MHz/V unless the
       taps fall with vdd.
     - ``make bank-study`` (``results/bank_study.md``), ``make records`` and the pushing row.
   * - P9
     - The detector's roughly 30 MOSFETs at about 0.5 s of CPU each per 200 ns run would raise the
       phase row from 75 to about 130 CPU-minutes and CI to about 290, some 60 minutes on 8 cores.
     - serious
     - The phase, startup, pushing and model benches carry only the detector's two input stages,
       the buffers' real load. Tune, sequence, wake and standby carry the whole detector. One
       phase run was timed with each form (README, Run time): 33.0 s with the input stages and
       42.8 s with the whole detector on the drawn core, against 29.2 s without. The model bench
       runs its block simulations in parallel.
     - CI wall time and CPU-minutes recorded with each change: the clean-clone run on
       61e6bd1 took 3934 s and 439 CPU-minutes, against an estimate of about 400, so CI is over
       its 30 minutes (open, ``ci_time``).
   * - R11
     - The merge set nf to the finger count, so ngspice took each device's model bin from its total
       width, reading the tank amplitude 7 % low at ff_cold.
     - serious
     - Fingers join as one finger with m and mult.
     - ``tests/test_merged_extraction.py``
   * - R12
     - At ff, 1.7 V, 0 C the lock collapsed near vcont 1.3 V: the odd- and even-mode impedances
       at x nearly met at twice the carrier.
     - serious
     - Cc is 2.6 pF.
     - Row phase_error_low_supply.
