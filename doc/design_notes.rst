Design notes
============

Each design failure met while building the circuit and its benches, with
its cause and its fix. A failure still open says so.

Amplifier and bias DAC
----------------------

Unit and stage current off target
   The first sizing (70-finger stage, 4-finger diode, reference resistor of
   120 um) gave 1.9 uA a unit and a 22:1 mirror. Channel-length modulation
   between the diode at 0.84 V and the stage drains at 1.45 V adds about
   25 % to the finger ratio. The reference resistor was shortened to 96 um
   (2.2 uA a unit) and the finger ratio set to 16 from the simulated stage
   current at gain code 31.

Too little amplifier gain
   A 64-finger stage gave 9.5 dB and a 5.3 dB gain range at tt, because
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
