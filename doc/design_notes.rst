Design notes
============

Each design failure met while building the circuit and its benches, with
its cause and its fix. A failure still open says so.

Amplifier and bias DAC
----------------------

Unit and stage current off target
   The first sizing (70-finger stage, 4-finger diode, reference resistor of
   120 um) gave 1.9 uA a unit and a 22:1 mirror (``stage`` and ``dnl``
   benches at tt). Channel-length modulation
   between the diode at 0.84 V and the stage drains at 1.45 V adds about
   25 % to the finger ratio. The reference resistor was shortened to 96 um
   (2.2 uA a unit) and the finger ratio set to 16 from the simulated stage
   current at gain code 31.

Too little amplifier gain
   A 64-finger stage gave 9.5 dB and a 5.3 dB gain range (``da`` bench at
   tt), because
   g_m was only 31 mS at 3.5 mA. Eighty fingers give 12.5 dB and 5.6 dB. A
   96-finger trial gave 14.8 dB but only 5.9 dB of range, with much more
   line capacitance, so 80 fingers were kept.

Gain range below the plan (open)
   In moderate inversion g_m rises only about as I^0.4, so 61 % of the
   current at code 0 gives about 1.9 dB a stage, and the range stays under
   6 dB at tt (5.6 dB in the ``da`` bench). It is still wider than the
   ladders' loss spread.

Stage current follows the corner (open)
   The reference is a resistor into an NMOS diode, so I = (VDD - V_GS) / R
   and the stage current is 19 % low at slow_cold and 37 % high at
   fast_hot. At fast_hot the gain range falls to 3.9 dB and the stages draw
   27.4 mW (``dnl`` bench). The power row holds at tt only.

Operating point at slow_cold
   Every operating point of the whole circuit at slow_cold fell back to
   gmin stepping, so a sweep point took 1.2 s against 0.3 s at tt
   (``calibrate`` at both corners, and the first quarter of ``grid``), and the
   ``grid`` bench would have run for 40 minutes. Three causes were found
   by taking the blocks apart. The bias DAC's steering switches and the
   phase DAC's n-channel transmission gates were 0.15 um long, in the
   kit's shortest length bin, and at 0.18 um the direct Newton solution
   converges again, with the stage current unchanged (3.53 mA at tt,
   2.85 mA at slow_cold, ``dnl`` bench) and vtune settled within 4.38 us
   at slow_cold (``vtune_settle``). The varactor's inner channel nodes were
   held only by the simulator's gmin to the well once the channel was off
   at -40 C, so they drifted toward VDD, half-inverted the segments and
   moved the phase at the low codes by about 1 degree (the bounds sweep of
   ``calibrate`` at slow_cold, with and without the fix). A 100 Mohm model
   element from each inner node to its channel end now holds them where
   the continuous channel would, and carries no RF current of note. The
   sweeps also visit the codes in Gray order, so that each operating
   point starts near the last one.

Code buffers from the standard-cell library
   The bias DAC first buffered its code bits with ``sky130_fd_sc_hd__inv_1``
   cells. They were replaced by the block's own inverters while the fault
   above was traced, and were not its cause. The block now holds the kit's
   primitive devices only, as its layout will.

Ladders and phase DAC
---------------------

Parameters inside a subcircuit
   A ``.param`` line inside the varactor subcircuit gave "Mismatch: 7 formal
   but 1 actual params" and "Undefined parameter [swx_nrds]" under the
   compatibility mode that the benches run in. Every size is now written
   inline from the subcircuit's ``fingers`` parameter.

Plot names in control loops
   ngspice numbers its plots across analysis types (op1, op2, ac2, op3), so
   ``acN.x`` picked the wrong runs in the varactor bench. Each result is
   copied into vectors of the first plot as it is made.

Split channel lowers the tuning ratio (open)
   Each series device adds its own overlap and fringe capacitance at the
   inner cuts, and the decap sits in series with the bank. The bare-device
   ratio falls from 5.6 for one 0.45 um device to 2.84 (one-off runs of the
   ``varactor`` bench), and the bank ratio to 2.5 to 2.65 (``varactor`` at
   the three corners), so the calibrated range is about 140 degrees against the
   169 of the plan. The 0.15 um segments also fall in the bin whose vth0 is
   -0.86 V, so inversion starts near 0.8 to 0.9 V of vtune at tt. Short
   segments are kept because Q falls as 1/L^2; the range still clears the
   90 degree row at every corner, and the 180 degree stretch row is missed.

Mid-code loss above the plan (open)
   Near threshold the varactor Q is 4.6 to 5.3, not 8 (``varactor`` at the
   three corners), so the worst loss of the ladder pair is 7.3, 7.8 and
   7.0 dB at tt, slow_cold and fast_hot (one-off sweeps of the ``ladder``
   bench over all 64 codes), against 5.5 dB in the plan. The amplifier's
   gain at code 31 covers it, and the calibrated S21 stays above 4 dB
   (``calibrate`` in the CI run).

Slow settling at mid-rail
   Standard-Vt transmission gates of 4 um took 14.4 us to settle within
   10 mV on a 0 to 32 step at slow_cold, while the 0 to 63 step took only
   4 us (``vtune_settle`` at slow_cold). Low-Vt gates of 8 um bring the
   worst step to 4.25 us, and the
   ``vtune_settle`` bench now includes the 0 to 32 step.

Varactor Q against the channel estimate
   The simulated Q is 1.19 to 1.49 times the R_sheet L / (12 W) estimate
   (``varactor`` at the three corners, codes 48, 56 and 63).
   The estimate sends all of the capacitance through the channel, overlap
   and depletion included, and three segments give R/13.5 rather than R/12.

Body network sets the depletion Q
   The kit's cards use rbodymod = 1 with a fixed body network per
   instance, which sets the depletion Q near 52 whatever the well
   (``varactor``, code 0). It is
   noted, not corrected.

Lookup table and measurement code
---------------------------------

Repeating clock source
   ngspice refused ``r=0.1n`` on a PWL clock with "repeat start time does not
   match any time point". A point was added at 0.1 ns.

Header lines in print output
   ``read_columns`` first took the title and date lines of an ngspice
   ``print`` page for garbled rows. Text above an ``Index`` line and rules of
   dashes are now dropped, and any other line that is not numeric is still
   an error.

Test runner exit status
   tcltest's ``runAllTests`` resets its counters and exits 0 even when tests
   fail. ``tests/all.tcl`` runs each file in its own tclsh, sums the summary
   lines and exits 1 on any failure.

Whole-circuit benches
---------------------

Transient step held at tstep
   The first ``tran`` run asked for ``tran 20p`` over 16.4 us and had not
   finished after five minutes, because ngspice never steps further than
   tstep. The bench now asks for ``tran 10n`` with a 10 ns ceiling, and the
   error control shortens the step under the carrier bursts. At the
   header's reltol of 1e-4 the bench took 4 min 34 s at tt and its phase
   span agreed with the AC result of ``calibrate`` within 0.05 degrees. It
   now sets reltol to 1e-3 for its own run, takes about 2 min at tt, and
   reads 0.6 degrees more span than the AC result (142.37 against 141.74
   degrees at tt), which is the phase error of the trapezoidal rule at
   about 50 steps a carrier cycle.

Shunt resistance as a convergence aid
   The varactor's inner channel nodes are held only by the channel's
   sub-threshold conduction when vtune is low. An ``rshunt`` of 1e12 ohm,
   tried as a convergence aid, pulled them toward ground at slow_cold and
   moved S21, so no shunt option is used.
