scout-beam phase shifter
========================

The scout-beam phase shifter sets the phase of one element of a 2.4 GHz
phased-array receiver in SKY130. It follows the loss-compensated
varactor-ladder technique of C. Lu, A.-V. H. Pham and D. Livezey,
"Development of Multiband Phase Shifters in 180-nm RF CMOS Technology With
Active Loss Compensation" (IEEE Transactions on Microwave Theory and
Techniques, January 2006, Sections II and III). A varactor-tuned input
ladder transforms the 50 ohm input to the 100 ohm lines of a three-stage
cascaded single-stage distributed amplifier, and a matching output ladder
transforms back to 50 ohm. A 6-bit phase code sets the varactor control
voltage of both ladders, and so the insertion phase. A 5-bit gain code sets
the amplifier's bias current, which restores the ladders' loss while leaving
the phase almost unchanged. A 64-entry lookup table, loaded at production
trim, maps each phase code to the gain code that holds S21 flat.

.. code-block:: text

    phase_code[5:0] --> phase_dac --> vtune, n-well bias --> varactor banks of both ladders

    rfin --+-- input ladder --Cc-- stage 1 -- stage 2 -- stage 3 --Cc-- output ladder --+-- rfout
             50 to 100 ohm          |           |           |         100 to 50 ohm
    gain_code[4:0] --> bias_dac --> vbias (through each gate-line termination)

    gain_lut: phase_code, write port, trim bypass --> gain_code

The amplifier core with its bias DAC (da_core) is drawn in Magic and is
simulated from its C-only extraction. The ladders, the phase DAC and the
supply decoupling are transistor-level schematics with estimated wire
loads. The twelve amplifier line inductors and the twenty-four ladder
inductors are lumped models with a Q of 10 at 2.45 GHz and lie outside the
drawn core.

.. image:: da_core.png
   :alt: layout of da_core, 489.9 x 172.5 um

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - block
     - direction
     - function
   * - rfin, rfout
     - phase_shifter
     - RF
     - 50 ohm ports, DC-blocked inside
   * - p5 to p0 (phase_code[5:0])
     - phase_shifter, gain_lut
     - in
     - phase code, 1.8 V CMOS. Code 63 gives the largest delay. The code is
       not registered.
   * - gc4 to gc0 (gain_code[4:0])
     - phase_shifter
     - in
     - amplifier bias code, normally driven by gain_lut. Code 31 gives the
       highest gain.
   * - vdd, vss
     - phase_shifter
     - supply
     - 1.71 to 1.89 V
   * - clk
     - gain_lut
     - in
     - write clock, 50 MHz at most
   * - rst_n
     - gain_lut
     - in
     - asynchronous active-low clear. Every entry becomes gain code 16.
   * - lut_we, lut_addr[5:0], lut_data[4:0]
     - gain_lut
     - in
     - write port, sampled on the rising edge of clk
   * - trim_en, trim_gain[4:0]
     - gain_lut
     - in
     - trim bypass. While trim_en is high, gain_code follows trim_gain.
   * - gain_code[4:0]
     - gain_lut
     - out
     - trim_en ? trim_gain : table[phase_code], combinational
   * - lut_rdata[4:0]
     - gain_lut
     - out
     - table[lut_addr], for production readback

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - minimum
     - typical
     - maximum
   * - supply vdd
     - 1.71 V
     - 1.80 V
     - 1.89 V
   * - temperature
     - -40 C
     - 27 C
     - 85 C
   * - frequency band
     - 2.40 GHz
     - 2.45 GHz
     - 2.50 GHz
   * - process
     -
     - tt, ss and ff, each with its resistor and capacitor corner
     -
   * - source and load impedance
     -
     - 50 ohm
     -
   * - varactor control vtune (inside, from the phase DAC's window)
     - 0.09 V (fast_hot)
     -
     - 1.35 V (slow_cold)
   * - write clock
     -
     -
     - 50 MHz

Electrical characteristics
--------------------------

The figures come from the sign-off run in CI (``signoff run
signoff/phase_shifter.toml`` in ``.ci/run`` on a clean clone of commit
07fd2a6, whose figures equal those of the run of 41feaa1), at three
corners. The model, logic and flow figures below come
from the same run. tt is the typical process at 1.80 V and 27 C. slow_cold is the
slow process with high resistance and capacitance at 1.71 V and -40 C.
fast_hot is the fast process with low resistance and capacitance at
1.89 V and 85 C. The last column names the bench and the view: "extracted
core" is the whole circuit with da_core from its extraction, "schematic" a
block simulated from its schematic. Every figure at 2.45 GHz is taken with
each phase code at its calibrated gain code unless the row says otherwise.
The supply replay uses the table trimmed at the corner, replayed at 1.71 and
1.89 V (leaving out the corner's own supply) at the corner's process and
temperature.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - slow_cold
     - fast_hot
     - run
   * - calibrated phase range at 2.45 GHz
     - at least 90 deg (stretch 180)
     - 203.1 deg
     - 214.0 deg
     - 185.2 deg
     - calibrate, extracted core
   * - lowest calibrated S21
     - at least -2 dB
     - -0.15 dB
     - -0.13 dB
     - -1.09 dB
     - calibrate, extracted core
   * - calibrated S21 spread
     - at most 1.0 dB
     - 0.31 dB
     - 0.52 dB
     - 0.22 dB
     - calibrate, extracted core
   * - gain overlap (lowest S21 at gain code 31 less highest at code 0)
     - at least 0 dB
     - 6.87 dB
     - 5.70 dB
     - 8.08 dB
     - calibrate, extracted core
   * - phase monotonic in code
     - 1
     - 1
     - 1
     - 1
     - calibrate, extracted core
   * - largest calibrated phase step over the mean step
     - at most 2
     - 1.30
     - 1.31
     - 1.51
     - calibrate, extracted core
   * - mean calibrated phase step
     -
     - 3.22 deg
     - 3.40 deg
     - 2.94 deg
     - calibrate, extracted core
   * - RMS error of the calibrated phases against even steps
     -
     - 3.20 deg
     - 2.09 deg
     - 4.92 deg
     - calibrate, extracted core
   * - lowest S21, the table replayed at the other supply ends
     - at least -2 dB
     - -0.36 dB
     - 0.36 dB
     - -1.45 dB
     - calibrate, extracted core
   * - S21 spread in that replay
     - at most 1.0 dB
     - 0.31 dB
     - 0.52 dB
     - 0.21 dB
     - calibrate, extracted core
   * - largest phase change at any code in that replay
     - at most 3 deg
     - 0.13 deg
     - 0.31 deg
     - 0.20 deg
     - calibrate, extracted core
   * - phase change across gain codes
     - at most 6 deg
     - 0.74 deg
     - 0.61 deg
     - 1.07 deg
     - grid, extracted core
   * - worst S11, 2.40 to 2.50 GHz
     - at most -9 dB
     - -14.3 dB
     - -13.4 dB
     - -14.4 dB
     - grid, extracted core
   * - worst S22, 2.40 to 2.50 GHz
     - at most -9 dB
     - -14.3 dB
     - -13.9 dB
     - -13.3 dB
     - grid, extracted core
   * - grid's cascade against the whole circuit, S21 phase
     - at most 0.05 deg
     - 0.0004 deg
     - 0.0006 deg
     - 0.0003 deg
     - grid, extracted core
   * - grid's cascade against the whole circuit, S11 and S22
     - at most 0.01 dB
     - 0.0001 dB
     - 0.0005 dB
     - 0.0001 dB
     - grid, extracted core
   * - phase span, one transient with the table in the loop
     - at least 90 deg
     - 204.0 deg
     - 215.0 deg
     - 186.2 deg
     - tran, extracted core
   * - output spread over codes 0, 32, 63 in that transient
     - at most 1.0 dB
     - 0.04 dB
     - 0.17 dB
     - 0.13 dB
     - tran, extracted core
   * - gain codes read back on the pins equal the trim
     - 1
     - 1
     - 1
     - 1
     - tran, extracted core
   * - -40 dBm burst against AC S21, five calibrated points
     - within 0.1 dB
     - 0.054 dB
     - 0.114 dB (pending)
     - 0.024 dB
     - tran, extracted core
   * - compression, -20 dBm against -40 dBm burst, five calibrated points
     - at most 0.5 dB
     - 0.33 dB
     - 0.48 dB
     - 0.27 dB
     - tran, extracted core
   * - output spread at -20 dBm over the five points
     - at most 1.0 dB
     - 0.18 dB
     - 0.39 dB
     - 0.27 dB
     - tran, extracted core
   * - phase at the end of each dwell against AC, five points
     - within 2 deg
     - 1.45 deg
     - 3.14 deg (pending)
     - 0.93 deg
     - tran, extracted core
   * - bias DAC DNL, nominal
     - at most 0.5 LSB
     - 0.040 LSB
     - 0.052 LSB
     - 0.025 LSB
     - dnl, extracted core
   * - drain termination current density at gain code 31
     - at most 100 uA/um
     - 78.7 uA/um
     - 77.5 uA/um
     - 81.4 uA/um
     - dnl, extracted core
   * - bias reference started after a 10 us supply ramp, -40 and 85 C
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
     - bias_startup, extracted core
   * - bias start-up time, -40 and 85 C
     - at most 15 us
     - 10.5, 10.7 us
     - 11.7, 10.8 us
     - 10.5, 10.5 us
     - bias_startup, extracted core
   * - supply power at gain code 31
     - at most 24 mW
     - 22.8 mW
     -
     -
     - power, extracted core
   * - least mu and mu', 10 MHz to 20 GHz, supply through a 1 nH bond wire
     - at least 1
     - 1.0009
     - 1.0007
     - 1.0010
     - stability, extracted core
   * - noise figure at 2.45 GHz (estimate from .noise, source at 290 K)
     - stretch, at most 8 dB
     - 16.8 dB
     - 13.3 dB
     - 19.9 dB
     - noise, extracted core
   * - noise figure at the calibrated points of phase codes 0, 32 and 63 (estimate)
     -
     - 13.5 dB
     - 12.2 dB
     - 14.7 dB
     - noise, extracted core
   * - one input ladder's noise figure against 1 + (1/G_A - 1) T / 290 K, 17 codes
     - within 0.1 dB
     - 0.136 dB (pending)
     - 0.146 dB (pending)
     - 0.134 dB (pending)
     - ladder_noise, schematic
   * - window reference loop phase margin, codes 0, 32, 63, supply ends, -40 and 85 C
     - at least 60 deg
     - 84.9 deg
     - 86.5 deg
     - 82.4 deg
     - loop_window, schematic
   * - bias DAC output mirror loop phase margin, same conditions
     - at least 60 deg
     - 103.8 deg
     - 99.3 deg
     - 104.6 deg
     - loop_bias_mirror, schematic
   * - V_GS/R reference loop phase margin, same conditions
     - at least 60 deg
     - 66.9 deg
     - 67.7 deg
     - 66.6 deg
     - loop_bias_reference, schematic
   * - window taps and n-well bias within 5 mV after codes 0 to 63 and back
     - at most the 5.4 us dwell
     - 7.00 us (pending)
     - 8.49 us (pending)
     - 6.67 us (pending)
     - window_steps, schematic
   * - calibrate's operating points that fell back to gmin stepping
     -
     - 0 of 288
     - 1 of 224
     - 45 of 224
     - calibrate, extracted core
   * - vtune settling within 10 mV, worst step
     - at most the 5.4 us dwell
     - 2.23 us
     - 3.02 us
     - 1.97 us
     - vtune_settle, schematic
   * - window centre less the varactor's C-V midpoint
     - within 50 mV
     - -27.0 mV
     - -13.9 mV
     - -28.8 mV
     - window, schematic
   * - vdd less the n-well bias
     - at least 0.2 V
     - 0.387 V
     - 0.219 V
     - 0.660 V
     - window, schematic
   * - n-well bias less the top of the window
     - at least 0.1 V
     - 0.163 V
     - 0.137 V
     - 0.164 V
     - window, schematic
   * - change of the n-well bias from 1.71 to 1.89 V
     - at most 10 mV
     - 0.62 mV
     - 0.74 mV
     - 0.69 mV
     - window, schematic
   * - window span after a 10 us supply ramp, -40 and 85 C
     - at least 0.6 V
     - 0.816, 1.063 V
     - 0.826, 1.089 V
     - 0.801, 0.973 V
     - window_startup, schematic
   * - window start-up time, -40 and 85 C
     - at most 15 us
     - 8.74, 8.41 us
     - 9.59, 9.41 us
     - 7.89, 6.81 us
     - window_startup, schematic
   * - varactor capacitance monotonic in code
     - 1
     - 1
     - 1
     - 1
     - varactor, schematic
   * - bank capacitance change with 1 uV on a diffusion
     - at most 0.1 fF
     - 0.007 fF
     - 0.012 fF
     - 0.005 fF
     - varactor_branch, schematic
   * - gain codes on the analog pins, gain_lut in d_cosim
     - 0 errors
     - 0
     - 0
     - 0
     - cosim_check
   * - largest phase difference, model against transistors, codes 0, 32, 63 at 2.45 GHz
     - at most 8 deg
     - 0.245 deg
     - 0.224 deg
     - 0.291 deg
     - model, extracted core and model
   * - largest S21 difference, same codes at 2.45 GHz
     - at most 0.5 dB
     - 0.024 dB
     - 0.024 dB
     - 0.024 dB
     - model, extracted core and model
   * - largest phase difference at 2.40 and 2.50 GHz
     - at most 8 deg
     - 0.473 deg
     - 0.431 deg
     - 0.554 deg
     - model, extracted core and model
   * - largest S21 difference at 2.40 and 2.50 GHz
     - at most 0.5 dB
     - 0.078 dB
     - 0.082 dB
     - 0.073 dB
     - model, extracted core and model
   * - phase range of the model alone
     - at least 90 deg
     - 202.9 deg
     - 213.8 deg
     - 184.9 deg
     - model, model
   * - bias DAC DNL, worst of 30 fixed-seed mismatch samples
     - at most 0.5 LSB
     - 0.107 LSB
     - 0.122 LSB
     - 0.097 LSB
     - dnl, extracted core (slow_cold and fast_hot in
       ``signoff/da_core.toml``)
   * - calibration target
     -
     - 0 dB
     - 0.12 dB
     - -0.97 dB
     - calibrate, extracted core

Calibration
-----------

The gain of the ladders falls with their phase, so every phase code needs
its own gain code. Calibration is made at production trim, and its tables
are stored in the chip's non-volatile memory. The figures in this manual
hold with the table trimmed at the part's own temperature. A table trimmed
at 27 C and held at 85 C falls below the -2 dB S21 row (the tt table's
replay at 85 C, under Phase control), so the trim loader must load a table
for the temperature. The procedure measures S21 at 2.45 GHz at every phase
code and each gain code it needs:

1. With trim_en high, measure S21 at gain codes 0 and 31 at each of the 64
   phase codes.
2. Take as the target the highest S21 at gain code 0, but not less than
   0 dB, and not more than the lowest S21 at gain code 31. The gain overlap
   above is the room between those two bounds. At fast_hot gain code 31
   does not reach 0 dB at the phase code of largest loss, so the target
   there is that code's S21 at gain code 31, -0.97 dB in the sign-off run.
3. For each phase code, find by binary search the smallest gain code whose
   S21 reaches the target, and keep that code or the one below, whichever
   lies nearer the target.
4. Write the 64 gain codes through the write port and read them back
   through lut_rdata.

The ``calibrate`` bench picks the same codes on the transistors at each
corner. It takes the ladders' S-parameters at every phase code and the
amplifier's at every gain code, cascades them for every code pair at
2.45 GHz, and chooses the nearest gain code to the target from that full
table, which the binary search of step 3 reaches too where S21 rises with
the gain code. It then simulates the 64 calibrated points on the whole
circuit, which checks the cascade within 0.05 deg and 0.01 dB, and its
table is the calibration of the electrical characteristics above.

Trim loader contract
~~~~~~~~~~~~~~~~~~~~

The table is volatile. rst_n clears every entry to gain code 16, so no
output is unknown after reset, but S21 then follows the ladders' loss with
a spread of about 3 dB over the phase codes. The chip's trim loader must
rewrite all 64 entries after every power-up and after every assertion of
rst_n, before the receiver uses the element. One entry is written on each
rising edge of clk while lut_we is high, so a full load takes 64 clock
cycles (1.28 us at 50 MHz). trim_en must be low in operation.

Phase settling time
-------------------

The phase code is not registered. A code step changes the phase DAC's tap,
and vtune then charges the varactor banks' local decaps through the string
and the switch tree. vtune settles within 10 mV after the worst code step
(from 63 to 0 at every corner, a downward step, in which the banks' charge
returns through the string) in 2.37 us at tt, 3.05 us at slow_cold and
2.31 us at fast_hot (vtune_settle, schematic), with a time constant of
0.46, 0.77 and 0.34 us. The worst upward step settles in 1.10 to 1.21 us.
The gain code from gain_lut follows the phase code at once, so the gain
settles with the phase.

A downward step also pulls the varactors' n-well bias down, because the
window reference's loop answers the returned charge by cutting the top
driver. The wells then recover with a time constant of about 2 us, and
vtune creeps with them. At the end of a 5.4 us dwell after the step from
63 to 32 the phase at code 32 is still 3.1 deg from its settled value at
slow_cold and 1.3 deg at tt, against the project's 2 deg (tran, extracted
core). This row stands in the pending list.

Where the taps are densest, one code is two half units of the string,
about 6 mV at slow_cold, for a phase step of up to 4.5 deg, so 10 mV of
residual vtune there is worth several degrees. This is a calculation from
the string's levels (window bench) and the largest calibrated step, not a
simulation. The transient bench steps the phase code through 0, 63, 32
and the two phase codes with the lowest and highest calibrated gain codes,
with a dwell of 5.4 us, and its phase span agrees with the calibrated range
within 1.0 deg at every corner (tran, extracted core).

Power
-----

The three stages draw almost all of the current. At gain code 31 the
circuit takes 22.8 mW at tt (power, extracted core, supply current averaged
over a 20 ns transient). The stage current at gain code 31 is 4.06 mA at tt,
4.00 mA at slow_cold and 4.20 mA at fast_hot, where the core takes 24.4 mW
at 1.89 V (dnl, extracted core). The power row holds at tt only, as the
specification states it. At gain code 0 the stages run at 1.79 to 1.81 mA,
about 44 % of their full current. The calibrated gain codes lie between 0
and 31 and draw between those two currents. The phase DAC draws 88 to
138 uA. The logic draws no static power beyond leakage.

Noise
-----

The noise figure at 2.45 GHz is an estimate from ngspice's .noise with the
source at 290 K, at phase codes 0, 32 and 63 and gain codes 0 and 31. Its
worst is 16.8 dB at tt, 13.3 dB at slow_cold and 19.9 dB at fast_hot
(noise, extracted core), each at gain code 0. The input ladder's loss of up
to about 3.7 dB comes ahead of the amplifier, so the noise figure is the
ladder's loss plus the amplifier's own noise figure at that gain code. The
stages resized for linearity at -20 dBm have less gain at gain code 0 than
before (14.1, 11.7 and 14.7 dB with the earlier stages), and the design
notes record that trade. At the three codes' own calibrated points the
worst is 13.5, 12.2 and 14.7 dB. The channel-loss element of the varactors
makes the thermal noise of its conductance, which added 0.07 to 0.08 dB to
these figures. The kit card's non-reciprocal charge still leaves one input
ladder's own noise figure up to 0.15 dB under that of a passive network with
its available gain (pending list).

Linearity
---------

The phase shifter works on small signals, and its calibration holds S21
flat in the small-signal limit. Its large-signal behaviour is recorded
outside CI in the Linearity records (``make linearity-records``), on the
whole circuit with da_core from its extraction and the ladders and the
phase DAC as schematics, between a 50 ohm source and a 50 ohm load. Every
level is the source's available power. The records cover phase codes 0, 32
and 63 at tt, slow_cold and fast_hot, each code at the gain code that the
bench's own trim of these three codes picks at that corner.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - input 1 dB compression point (P1dB)
     - A 2.45 GHz tone is stepped from -40 to -5 dBm in one transient. Each
       step settles and is demodulated over its last three carrier cycles.
       The gain at -40 dBm is the small-signal reference, and the point is
       interpolated between the steps against the input power.
   * - input third-order intercept (IIP3)
     - Two equal tones at 2.40 and 2.50 GHz, at -45 and then -40 dBm a
       tone, with the tones and the third-order products at 2.30 and
       2.60 GHz read over one whole 10 ns period at each level. IIP3 is the
       tone's input level plus half the distance from the output tone to
       its product, at -45 dBm, on the worse side. The products must rise
       about 3 dB per dB from -45 to -40 dBm for the figure to hold.
   * - AM-PM
     - The change of the output phase from -40 dBm to the input P1dB, in
       the same transient as the compression.

The figures below come from the Linearity records, made by ``make
linearity-records`` once outside CI at commit 0993612, whose circuit is
that of the electrical characteristics. The records give every run and
the compression at each step.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow_cold
     - fast_hot
     - run
   * - input P1dB, lowest of phase codes 0, 32 and 63
     - -13.5 dBm
     - -15.9 dBm
     - -11.5 dBm
     - linearity records, extracted core
   * - output P1dB, lowest of the same codes
     - -14.4 dBm
     - -16.8 dBm
     - -13.1 dBm
     - linearity records, extracted core
   * - compression at -20 dBm, largest of the same codes
     - 0.30 dB
     - 0.45 dB
     - 0.24 dB
     - linearity records, extracted core
   * - AM-PM at the input P1dB, largest of the same codes
     - -1.5 deg
     - -1.7 deg
     - -1.1 deg
     - linearity records, extracted core
   * - IIP3 read at -45 dBm a tone, lowest of the same codes
     - -12.4 dBm
     - -12.9 dBm
     - -12.6 dBm
     - linearity records, extracted core

The weakest point at every corner is phase code 0, which sits at the
lowest calibrated gain code and so at the least stage current. The IIP3
figures do not hold as intercepts: from -45 to -40 dBm the third-order
products rise 1.9 to 9.4 dB per dB, not 3, so the two-tone runs are not in
the cubic region at those levels, and the intercept read at -45 dBm is no
more than a point on the measured curve. The -20 dBm compression of the
records' trim agrees with the transient bench's rows within about 0.05 dB.

Stability and start-up
----------------------

The whole two-port is unconditionally stable from 10 MHz to 20 GHz at phase
codes 0, 32 and 63 and gain codes 0 and 31, with the supply fed through a
bond wire of 1 nH and 0.1 ohm. The least Edwards-Sinsky mu and mu' are
1.0009 at tt, 1.0007 at slow_cold and 1.0010 at fast_hot (stability,
extracted core). The least value lies at 10 MHz, where the DC blocks reflect
almost all of the signal. The supply decoupling block (15 pF with 6 ohm in
series) damps the bond wire's resonance with the on-chip decaps, which
otherwise gave mu = 0.94 at 708 MHz at tt.

Two blocks are self-biased and start from a zero-current state without
help: the bias DAC's V_GS/R reference, whose start-up branch pulls the loop
on while the reference node is low, and the phase DAC's window reference,
whose start-up device pulls the top driver's gate low until the large
replica carries current. Both were started from a supply ramped from 0 V in
10 us at -40 and 85 C at every corner. The bias reference settles within
1 % in 10.5 to 11.7 us (bias_startup, extracted core), and the window and
the n-well bias settle within 5 mV in 6.8 to 9.8 us with a span of 0.80 to
1.09 V (window_startup, schematic, from an initial state of 0 V everywhere).
That bench loads the n-well bias with the phase DAC's own 5 pF, not with
both ladders' 314 pF of well decaps behind 2 kohm, so the wells' own
start-up is not shown yet (pending list).
Each loop has a loop-gain bench that breaks it in a copy of its cell's
netlist and reports the least phase margin over its codes, both supply
ends and the corner's temperature, -40 and 85 C. The window reference's
loop, with both ladders attached, has a 3.6 pF MIM capacitor with 6 um of
res_high_po in series, whose zero lies near the crossing, and keeps 84.9,
86.5 and 82.4 deg at tt, slow_cold and fast_hot. The bias DAC's output
mirror keeps 103.8, 99.3 and 104.6 deg and the V_GS/R reference 66.9, 67.7
and 66.6 deg (loop_window, loop_bias_mirror and loop_bias_reference,
schematic). After phase code steps from 0 to 63 and back, the window's
taps settle within 5 mV in at most 4.93 us, but the n-well bias takes 7.00,
8.49 and 6.67 us after the step to code 0 (window_steps, pending list).

Varactors
---------

The kit has no hyperabrupt junction varactor, so the ladders tune with
pfet_01v8 devices in inversion mode. The gate is on the ladder line, held
at 0 V by a bleed resistor. The source and drain sit on a node fed from
vtune through a 20 kohm isolation resistor and grounded for RF by a MIM
decap, and the n-well sits on a bias that the phase DAC holds 0.14 to
0.16 V above the top of the vtune window (below). Below threshold the
channel is off and the capacitance rests at its depletion minimum. Above
it an inversion layer forms and the capacitance rises toward the oxide
value, so the curve is monotonic over the whole window.

Each finger is one 0.15 um gate, 2 um wide, between two contacted
diffusions, so no diffusion floats and the capacitance does not depend on
the sign of a microvolt (1 uV on either diffusion moves a 300-finger bank
by at most 0.012 fF, varactor_branch, schematic). The kit's cards are
quasi-static and show no channel resistance, so each bank carries the
channel's loss as a model element, R_sheet L / (12 W) with R_sheet taken
from the finger's own channel conductance at its bias and corner. The
cost of the inversion-mode varactor is Q near threshold, where the
inversion charge is thin. A gate of 0.15 um was chosen over 0.25 and
0.35 um because its least Q is about 18 against 5 and 3 at tt; its
capacitance ratio of about 2.2 against 3.3 and 3.9 is made up by ladders of
twelve 1.85 nH cells (design notes, "Gate length"). The first section's
bank of 300 fingers gives the figures below (varactor, schematic, each code
through the phase DAC).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - C at code 0
     - 316.9 fF
     - 305.1 fF
     - 336.7 fF
   * - C at code 63
     - 703.6 fF
     - 711.4 fF
     - 691.3 fF
   * - capacitance ratio
     - 2.22
     - 2.33
     - 2.05
   * - Q at code 0
     - 172
     - 171
     - 169
   * - Q at code 63
     - 64.5
     - 58.9
     - 66.5
   * - least Q over the codes
     - 18.1 (code 37)
     - 15.4 (code 38)
     - 20.1 (code 35)

Phase control
-------------

The phase DAC's string does not run from vss to vdd. Its ends and centre
follow a replica of a varactor finger, with the banks' gate, source and
well bias, so vtune follows the varactor's threshold over the tt, ss and ff
corners and temperature and not the supply. At the skewed fs corner (fast
nfet, slow pfet) near 85 C the large replica leaves saturation, the window
collapses and the calibrated phase range falls below 90 deg. A self-biased
loop holds equal currents in a 32-finger (small) and a 256-finger (large)
replica. The centre tap sits at the small replica's source, within 30 mV of
the bank's C-V midpoint, and the two ends are set by copies of the loop
current through counts of the same resistor units, so both offsets grow
with temperature as the C-V transition widens. The string's 63 steps are
counts of half units spaced by the varactor's C-V, dense where it crosses
threshold, so that every code moves the phase by about the same amount. The
top driver also feeds the n-well bias of the banks and replicas, 20 units
above the top tap, so that the depletion capacitance no longer follows vdd
either.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
     - run
   * - window bottom, centre and top
     -
     - 0.275, 0.752, 1.250 V
     - 0.528, 0.934, 1.353 V
     - 0.094, 0.566, 1.066 V
     - window, schematic
   * - centre less the bank's C-V midpoint
     - within 50 mV
     - -27.0 mV
     - -13.9 mV
     - -29.1 mV
     - window, schematic
   * - n-well bias, and its change from 1.71 to 1.89 V
     - at most 10 mV
     - 1.413 V, 0.62 mV
     - 1.491 V, 0.74 mV
     - 1.230 V, 0.52 mV
     - window, schematic
   * - phase DAC supply current
     -
     - 119 uA
     - 88 uA
     - 138 uA
     - window, schematic
   * - largest calibrated phase step over the mean step
     - at most 2
     - 1.30
     - 1.31
     - 1.51
     - calibrate, extracted core
   * - RMS and peak error against evenly spaced phases
     -
     - 3.27, 6.52 deg
     - 2.07, 4.64 deg
     - 5.00, 8.56 deg
     - calibrate, extracted core
   * - largest phase change, table replayed over the supply
     - at most 3 deg
     - 0.19 deg
     - 0.36 deg
     - 0.37 deg
     - calibrate, extracted core

The phase code's supply replay is made by the calibrate bench with its own
table, at the corner's process and temperature. The tt table replayed at
-40 and 85 C holds its spread within 0.77 dB and its phase within 3.74 deg,
but its level follows the amplifier's gain, 3.7 dB higher at -40 C and
2.5 dB lower at 85 C (records, one run outside CI on the amplifier before
its resizing, design notes).

Typical curves
--------------

The curves are generated by ``make plots RUN=<run folder>``
(``plots/datasheet.tcl`` and ``plots/datasheet.gp``) from the run folders
of a sign-off run, and each names its source in its footer. Those in this
manual were drawn from the CI sign-off run of commit 41feaa1, extracted
core.

.. image:: phase_vs_code.png
   :alt: calibrated phase against phase code at three corners

The calibrated phase falls with every code step, and the steps are even
within 1.30 to 1.51 times the mean at every corner, because the window
follows the varactors' threshold and the taps are spaced by their C-V
(calibrate).

.. image:: s21_vs_code.png
   :alt: S21 against phase code before and after calibration at tt

Before calibration S21 follows the ladders' loss, from -4.9 to -7.9 dB at
gain code 0 and from 5.0 to 2.0 dB at gain code 31, both worst at code 40
(calibrate's cascade, tt). After calibration it holds the 0 dB target
within -0.15 to 0.16 dB with gain codes from 11 to 21 (calibrate, tt).

.. image:: return_loss.png
   :alt: S11 and S22 against frequency at tt

S11 and S22 over 0.1 to 20 GHz at phase codes 0, 32 and 63 and gain codes
0 and 31 come from the stability bench's sweep of 20 points a decade
(stability, tt). That bench feeds the supply through a 1 nH bond wire, and
no point of its sweep lies inside the band. The in-band figures of the
table above are those of the grid bench, every code pair with an ideal
supply.

.. image:: vtune_step.png
   :alt: vtune and output phase after phase code steps at three corners

vtune and the output phase across the transient bench's code steps from 0
to 63, 63 to 32 and on to the two codes with the lowest and highest
calibrated gain code, with gain_lut in the loop (tran). vtune spans each
corner's own window. The carrier is gated on at the end of each dwell only,
so the phase is shown at those instants, from the -20 dBm burst.

.. image:: bias_dac_dnl.png
   :alt: bias DAC DNL against gain code at three corners

The bias DAC's DNL stays within 0.06 LSB at every corner without mismatch
(dnl, extracted core).

Lookup table
------------

gain_lut holds the 64 gain codes in 320 flip-flops behind two 64-to-1
read multiplexers, one for gain_code and one for lut_rdata. rst_n clears
every entry to code 16 asynchronously. A write stores lut_data at lut_addr
on the rising edge of clk while lut_we is high. gain_code is combinational
from phase_code, so it follows a code change without a clock.

The table passes its own Icarus testbench (``logic`` bench, seeds 1 and 2,
2,560 comparisons each) with no mismatch against the testbench's reference
table, through writes of two patterns, a clear in mid-run with a write
pending, a reload and the trim bypass. After reset none of the 640 output
bits over every phase code and address is unknown. The stock OpenROAD flow
on sky130hd (``flow`` bench) routes it with no DRC or antenna violation and
meets a 20 ns clock with a 5 % derate at the kit's slow
(ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - result
     - run
   * - testbench mismatches
     - 0
     - 0
     - logic
   * - output bits unknown after reset
     - 0
     - 0
     - logic
   * - routing DRC and antenna violations
     - 0
     - 0
     - flow
   * - worst setup slack
     - at least 0 ns
     - 5.650 ns (slow)
     - flow
   * - worst hold slack
     - at least 0 ns
     - 0.311 ns (fast)
     - flow
   * - cells, flip-flops, area
     -
     - 1,833, 320, 19,954 um2 at 46 % utilisation
     - flow

Behavioural model
-----------------

The Verilog-A model in ``model/`` stands for the circuit in system
simulation and in sweeps too long for transistor runs. ``ladder_cell`` is a
series inductor with the loss of its Q of 10 at 2.45 GHz and a shunt C and G
that depend on the phase code. ``da_stage`` is a common-source stage with
g_m, its first-order delay, C_in, C_gd, C_out, g_in and g_out that depend
on the gain code. ``make model`` compiles both with OpenVAF for ngspice.
The ``model`` bench fills them at each corner from its own simulations of
the varactor banks (driven through the phase DAC) and of the extracted core
(its admittance matrix at every gain code), and compares the model with the
transistors at phase codes 0, 32 and 63, each at its calibrated gain code.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
     - run
   * - largest phase difference, model against transistors, 2.45 GHz
     - at most 8 deg
     - 0.24 deg
     - 0.22 deg
     - 0.29 deg
     - model, extracted core and model
   * - largest S21 difference, model against transistors, 2.45 GHz
     - at most 0.5 dB
     - 0.024 dB
     - 0.024 dB
     - 0.024 dB
     - model, extracted core and model
   * - largest phase difference at 2.40 and 2.50 GHz
     - at most 8 deg
     - 0.473 deg
     - 0.431 deg
     - 0.554 deg
     - model, extracted core and model
   * - largest S21 difference at 2.40 and 2.50 GHz
     - at most 0.5 dB
     - 0.078 dB
     - 0.082 dB
     - 0.073 dB
     - model, extracted core and model
   * - phase range of the model alone, codes 0 to 63
     - at least 90 deg
     - 202.9 deg
     - 213.8 deg
     - 184.9 deg
     - model, model

The model holds each bank's G and each stage's parameters at their
2.45 GHz values, so it is exact at the band centre and an estimate away
from it, which the comparison at the band edges bounds. It leaves out the
line bleed resistor, vtune's AC path and Re(y12) of the stages. The full
64-code calibration on the model and its S21 and phase from 1 to 5 GHz in
``doc/model_records.rst`` (``make model-records``, run outside CI) were
made on the stacked-varactor design before the rework and have not been
made again.

Unmet rows
----------

Every binding row of the specification is met at tt, slow_cold and
fast_hot. Four project rows are missed after three recorded attempts each
and stand in the pending list: two rows of the transient bench at
slow_cold (design notes, "Phase at the end of a dwell after a downward
step"), the ladder-noise row ("Noise of the channel element") and the
window step row ("Window reference loop"). One stretch row is missed and
gates nothing.

.. list-table::
   :header-rows: 1

   * - row
     - target
     - best
     - worst
     - run
   * - phase at the end of each dwell against AC, five points
     - within 2 deg
     - 0.93 deg (fast_hot)
     - 3.14 deg (slow_cold)
     - tran, extracted core
   * - -40 dBm burst against AC S21, five points
     - within 0.1 dB
     - 0.024 dB (fast_hot)
     - 0.114 dB (slow_cold)
     - tran, extracted core
   * - one input ladder's noise figure against 1 + (1/G_A - 1) T / 290 K
     - within 0.1 dB
     - 0.134 dB (fast_hot)
     - 0.146 dB (slow_cold)
     - ladder_noise, schematic
   * - window taps and n-well bias within 5 mV after codes 0 to 63 and back
     - at most 5.4 us
     - 6.67 us (fast_hot)
     - 8.49 us (slow_cold)
     - window_steps, schematic
   * - noise figure at 2.45 GHz
     - at most 8 dB
     - 13.3 dB (slow_cold)
     - 19.9 dB (fast_hot)
     - noise, extracted core

Both transient rows are missed at code 32, which the bench reaches by a
downward step from 63. The wells are still recovering from that step at the
end of the dwell. The ladder's noise figure reads low because the kit
card's charge model is not reciprocal at V_DS = 0, so the channel element's
thermal noise reaches the line through the smaller transcapacitance. The
window's taps settle within 4.93 us after each step, and the n-well bias
recovers from the step to code 0 through the 2 kohm well path. The noise
figure follows the input ladder's loss of up to about 3.7 dB ahead of the
amplifier, and its worst case is at gain code 0, where the resized stages
have the least gain.
