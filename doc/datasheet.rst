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

    phase_code[5:0] --> phase_dac --> vtune --> varactor banks of both ladders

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
   :alt: layout of da_core, 443 x 172.5 um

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
   * - source and load impedance
     -
     - 50 ohm
     -
   * - varactor control vtune (inside, from the phase DAC)
     - 0 V
     -
     - 63/64 vdd
   * - write clock
     -
     -
     - 50 MHz

Electrical characteristics
--------------------------

The figures come from the sign-off run in CI (``signoff run
signoff/phase_shifter.toml`` in ``.ci/run`` on a clean clone of commit
3620618), at three corners. The model, logic and flow figures below come
from the same run. tt is the typical process at 1.80 V and 27 C. slow_cold is the
slow process with high resistance and capacitance at 1.71 V and -40 C.
fast_hot is the fast process with low resistance and capacitance at
1.89 V and 85 C. The last column names the bench and the view: "extracted
core" is the whole circuit with da_core from its extraction, "schematic" a
block simulated from its schematic. Every figure at 2.45 GHz is taken with
each phase code at its calibrated gain code unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - slow_cold
     - fast_hot
     - run
   * - calibrated phase range, codes 0 to 63
     - at least 90 deg
     - 150.5 deg
     - 152.8 deg
     - 146.2 deg
     - calibrate, extracted core
   * - lowest calibrated S21
     - at least -2 dB
     - -0.17 dB
     - 0.06 dB
     - 2.50 dB
     - calibrate, extracted core
   * - calibrated S21 spread, peak to peak
     - at most 1.0 dB
     - 0.34 dB
     - 0.44 dB
     - 0.32 dB
     - calibrate, extracted core
   * - calibration target
     -
     - 0 dB
     - 0.26 dB
     - 2.65 dB
     - calibrate, extracted core
   * - gain overlap, lowest S21 at gain code 31 less highest at code 0
     - at least 0 dB
     - 4.33 dB
     - 4.70 dB
     - 2.20 dB
     - calibrate, extracted core
   * - phase monotonic in code
     - 1
     - 1
     - 1
     - 1
     - calibrate, extracted core
   * - phase change across the 32 gain codes, worst phase code
     - at most 6 deg
     - 0.93 deg
     - 0.51 deg
     - 1.74 deg
     - grid, extracted core
   * - worst S11, 2.40 to 2.50 GHz, every code pair
     - at most -9 dB
     - -17.3 dB
     - -16.3 dB
     - -18.6 dB
     - grid, extracted core
   * - worst S22, 2.40 to 2.50 GHz, every code pair
     - at most -9 dB
     - -16.2 dB
     - -15.8 dB
     - -15.4 dB
     - grid, extracted core
   * - phase span in one transient with gain_lut in the loop
     - at least 90 deg
     - 151.3 deg
     - 153.3 deg
     - 147.5 deg
     - tran, extracted core
   * - output spread in that transient, codes 0, 32, 63
     - at most 1.0 dB
     - 0.07 dB
     - 0.16 dB
     - 0.16 dB
     - tran, extracted core
   * - bias DAC DNL, nominal
     - at most 0.5 LSB
     - 0.092 LSB
     - 0.083 LSB
     - 0.143 LSB
     - dnl, extracted core
   * - bias DAC DNL, worst of 30 fixed-seed mismatch samples
     - at most 0.5 LSB
     - 0.154 LSB
     - 0.177 LSB
     - 0.190 LSB
     - dnl, extracted core (slow_cold and fast_hot in
       ``signoff/da_core.toml``)
   * - stage current density in a drain termination, gain code 31
     - at most 100 uA/um
     - 61.7 uA/um
     - 49.0 uA/um
     - 86.1 uA/um
     - dnl, extracted core
   * - supply power, gain code 31
     - at most 24 mW (tt)
     - 18.0 mW
     -
     -
     - power, extracted core
   * - least mu and mu', 10 MHz to 20 GHz
     - at least 1
     - 1.0007
     - 1.0008
     - 1.0005
     - stability, extracted core
   * - noise figure, .noise estimate, worst code pair
     - at most 8 dB (stretch)
     - 14.6 dB
     - 12.3 dB
     - 13.7 dB
     - noise, extracted core
   * - vtune settling within 10 mV, worst code step
     - at most 5.4 us
     - 3.30 us
     - 4.10 us
     - 2.74 us
     - vtune_settle, schematic
   * - varactor bank capacitance monotonic in code
     - 1
     - 1
     - 1
     - 1
     - varactor, schematic

Calibration
-----------

The gain of the ladders falls with their phase, so every phase code needs
its own gain code. Calibration is made once a part, at production trim, and
its table is stored in the chip's non-volatile memory. The procedure
measures S21 at 2.45 GHz at every phase code and each gain code it needs:

1. With trim_en high, measure S21 at gain codes 0 and 31 at each of the 64
   phase codes.
2. Take as the target the highest S21 at gain code 0, but not less than
   0 dB, and not more than the lowest S21 at gain code 31. The gain overlap
   above is the room between those two bounds.
3. For each phase code, find by binary search the smallest gain code whose
   S21 reaches the target, and keep that code or the one below, whichever
   lies nearer the target.
4. Write the 64 gain codes through the write port and read them back
   through lut_rdata.

The ``calibrate`` bench runs exactly these steps on the transistors at each
corner (five search passes of the 64 codes at 2.45 GHz), and its table is
the calibration of the electrical characteristics above.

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
and the switch tree. vtune settles within 10 mV after the worst code step in
3.30 us at tt, 4.10 us at slow_cold and 2.74 us at fast_hot (vtune_settle,
schematic), with a time constant of 0.58, 0.68 and 0.48 us. The gain code
from gain_lut follows the phase code at once, so the gain settles with the
phase.

The steepest phase slope is 14.4 deg a code (0.51 deg/mV) at code 41 at
slow_cold (calibrate, extracted core), so 10 mV of residual vtune leaves at
most 5.1 deg. Settling to within 1 deg at that code takes about
ln(5.1) tau = 1.1 us longer, 5.2 us in all at slow_cold. This last figure
is a calculation from the two runs, not a simulation. The transient bench
steps the phase code through 0, 32 and 63 with a dwell of 5.4 us, and its
phase span agrees with the calibrated range within 1.3 deg at every corner
(tran, extracted core).

Power
-----

The three stages draw almost all of the current. At gain code 31 the
circuit takes 18.0 mW at tt (power, extracted core, supply current averaged
over a 20 ns transient). The stage current rises by 40 % at fast_hot, where
the core takes 25.5 mW (dnl, extracted core). At gain code 0 the stages run
at 55 % of their full current. The logic draws no static power beyond
leakage.

Noise
-----

The noise figure at 2.45 GHz is an estimate from ngspice's .noise with the
source at 290 K, at phase codes 0, 32 and 63 and gain codes 0 and 31. Its
worst is 14.6 dB at tt, 12.3 dB at slow_cold and 13.7 dB at fast_hot
(noise, extracted core). The input ladder's loss of up to 4 dB comes ahead
of the amplifier, so the noise figure is the ladder's loss plus the
amplifier's own noise figure at that gain code.

Stability and start-up
----------------------

The whole two-port is unconditionally stable from 10 MHz to 20 GHz at phase
codes 0, 32 and 63 and gain codes 0 and 31, with the supply fed through a
bond wire of 1 nH and 0.1 ohm. The least Edwards-Sinsky mu and mu' are
1.0007 at tt, 1.0008 at slow_cold and 1.0005 at fast_hot (stability,
extracted core). The least value lies at 10 MHz, where the DC blocks reflect
almost all of the signal. Above 100 MHz mu stays at 1.037 or more. The
supply decoupling block (15 pF with 6 ohm in series) damps the bond wire's
resonance with the on-chip decaps, which otherwise gave mu = 0.94 at
708 MHz at tt.

No block is self-biased. The bias DAC takes its reference current from a
res_high_po resistor into an NMOS diode, and the phase DAC is a resistor
string, so neither has a zero-current state and no start-up circuit or
start-up run is needed.

Varactors
---------

The kit has no hyperabrupt junction varactor, so the ladders tune with
pfet_01v8 devices in inversion mode. The gate is on the ladder line, held
at 0 V by a bleed resistor, the source and drain sit on a node fed from
vtune through a 20 kohm isolation resistor and grounded for RF by a MIM
decap, and the n-well is on vdd. Below about vtune = 1.1 V at tt the channel
is off and the capacitance rests at its depletion minimum. Above it an
inversion layer forms and the capacitance rises toward the oxide value, so
the curve is monotonic over the whole control range and the tuning gathers
in the upper half of the codes.

Each finger is drawn as three 0.15 um gates in series over one active area,
so that the channel's resistance shows in the kit's quasi-static cards. The
cost is Q. Near threshold the inversion charge is thin and the channel
resistance high, and the bank's Q falls to between 5 and 6. The first
section's bank of 76 fingers, with its gate resistance, gives the figures
below (varactor, schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - C at code 0
     - 220.7 fF
     - 217.1 fF
     - 227.5 fF
   * - C at code 63
     - 552.4 fF
     - 554.2 fF
     - 550.1 fF
   * - capacitance ratio
     - 2.50
     - 2.55
     - 2.42
   * - Q at code 0
     - 43.2
     - 43.4
     - 43.3
   * - Q at code 63
     - 25.7
     - 22.2
     - 29.2
   * - least Q over the codes
     - 5.79
     - 5.40
     - 6.08

The low Q near threshold is what the amplifier's gain trim restores. The
capacitance ratio of about 2.5 limits the calibrated phase range to about
150 deg, short of the 180 deg stretch row.

Typical curves
--------------

The curves are generated by ``make plots RUN=<run folder>``
(``plots/datasheet.tcl`` and ``plots/datasheet.gp``) from the run folders
of a sign-off run, and each names its source in its footer. Those in this
manual were drawn from the CI sign-off run of commit 3620618, extracted
core.

.. image:: phase_vs_code.png
   :alt: calibrated phase against phase code at three corners

The calibrated phase falls with every code step. The steepest step moves
with the corner, from code 26 at fast_hot to code 41 at slow_cold, because
the varactors' threshold moves with process and temperature (calibrate).

.. image:: s21_vs_code.png
   :alt: S21 against phase code before and after calibration at tt

Before calibration S21 follows the ladders' loss, from -0.3 to -5.2 dB at
gain code 0 and from 8.9 to 4.0 dB at gain code 31, both worst at code 34.
After calibration it holds the 0 dB target within 0.17 dB with gain codes
from 1 to 14 (calibrate, tt).

.. image:: return_loss.png
   :alt: S11 and S22 against frequency at tt

S11 and S22 over 0.1 to 20 GHz at phase codes 0, 32 and 63 and gain codes
0 and 31 come from the stability bench's sweep of 20 points a decade
(stability, tt). That bench feeds the supply through a 1 nH bond wire. No
point of its sweep lies inside the band, and at 2.51 GHz, the point next to
it, S11 reaches -13.8 dB and S22 -14.7 dB at phase code 0 and gain code 31,
about 4 dB above the grid bench's figures with an ideal supply. The in-band
figures of the table above are those of the grid bench, every code pair
with an ideal supply.

.. image:: vtune_step.png
   :alt: vtune and output phase after phase code steps at three corners

vtune and the output phase across the transient bench's code steps from 0
to 32 and 32 to 63, with gain_lut in the loop (tran). The carrier is gated
on at the end of each dwell only, so the phase is shown at those instants.

.. image:: bias_dac_dnl.png
   :alt: bias DAC DNL against gain code at three corners

The bias DAC's DNL slopes from positive at gain code 1 to negative at code
31 and stays within 0.15 LSB at every corner (dnl, extracted core).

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
   * - largest phase difference, model against transistors
     - at most 8 deg
     - 0.07 deg
     - 0.08 deg
     - 0.05 deg
     - model, extracted core and model
   * - largest S21 difference, model against transistors
     - at most 0.5 dB
     - 0.034 dB
     - 0.028 dB
     - 0.061 dB
     - model, extracted core and model
   * - phase range of the model alone, codes 0 to 63
     - at least 90 deg
     - 150.6 deg
     - 152.8 deg
     - 146.2 deg
     - model, model

The model holds each bank's G and each stage's parameters at their
2.45 GHz values, so it is exact in the band and an estimate away from it.
It leaves out the line bleed resistor, vtune's AC path and Re(y12) of the
stages. The full 64-code calibration on the model and its S21 and phase
from 1 to 5 GHz are recorded in ``doc/model_records.rst`` (``make
model-records``, run outside CI). There the model's calibration agrees with
the transistors' within 0.08 deg at slow_cold and fast_hot. At tt it differs
by 4.4 deg at phase code 33, where the varactor bank's simulated capacitance
changes by 14 fF between a bank driven by the phase DAC and one driven by
an ideal source at the same voltage (design notes, "Behavioural model").

Unmet rows
----------

Every binding row of the specification is met at tt, slow_cold and
fast_hot. Two stretch rows are not, and gate nothing.

.. list-table::
   :header-rows: 1

   * - row
     - target
     - best
     - worst
     - run
   * - calibrated phase range
     - at least 180 deg
     - 152.8 deg (slow_cold)
     - 146.2 deg (fast_hot)
     - calibrate, extracted core
   * - noise figure at 2.45 GHz
     - at most 8 dB
     - 12.3 dB (slow_cold)
     - 14.6 dB (tt)
     - noise, extracted core

The phase range is set by the varactor banks' capacitance ratio of 2.4 to
2.55. A range of 180 deg needs electrically longer ladders, whose loss
would exceed the amplifier's gain range. The noise figure follows the input
ladder's loss of up to 4 dB ahead of the amplifier, whose stages run at
55 % of their full current at gain code 0.
