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
   current at gain code 31. Both were changed again with the base segment
   (below).

Too little amplifier gain
   A 64-finger stage gave 9.5 dB and a 5.3 dB gain range (``da`` bench at
   tt), because
   g_m was only 31 mS at 3.5 mA. Eighty fingers give 12.5 dB and 5.6 dB. A
   96-finger trial gave 14.8 dB but only 5.9 dB of range, with much more
   line capacitance, so 80 fingers were kept.

Gain trim without overlap at fast_hot
   With a 48-unit base the gain range at fast_hot was 3.9 dB (``da`` at
   fast_hot) against 4.4 dB of ladder loss spread. The highest S21 at gain
   code 0 lay 0.49 dB above the lowest at code 31, so the trim target fell
   back to the midpoint and the calibrated spread was 0.50 dB (``calibrate``
   at fast_hot). The stages drew 4.83 mA there, 37 % more than at tt, and
   in the ff corner at 85 C their g_m flattens with current. Each neper of
   stage current adds 11 to 12 dB of S21 at fast_hot against 14.5 to 15 dB
   at tt (``da`` and ``dnl`` at both corners, one-off runs with bases of 32
   and 28 units). The base segment
   is now 28 units, which puts the DAC current at code 0 at 47 % of that at
   code 31, and the reference resistor is 104 um long, so a stage draws
   3.18 mA at code 31 at tt and 4.39 mA at fast_hot. ``calibrate`` prints
   the overlap as ``gain_overlap_db`` from the bounds of its trim search,
   and the project row ``gain_overlap`` holds it at 0 dB or more.

   .. list-table:: Schematic, nominal, by the bench named
      :header-rows: 1

      * - figure
        - tt
        - slow_cold
        - fast_hot
        - bench
      * - stage current at gain codes 0 and 31
        - 1.73, 3.18 mA
        - 1.40, 2.57 mA
        - 2.51, 4.39 mA
        - ``dnl``
      * - S21 at 100 ohm, gain codes 0 and 31
        - 1.75, 10.99 dB
        - 2.90, 12.84 dB
        - 4.28, 11.17 dB
        - ``da``
      * - gain range, codes 0 to 31
        - 9.23 dB
        - 9.94 dB
        - 6.89 dB
        - ``da``
      * - largest gain step
        - 0.48 dB
        - 0.51 dB
        - 0.39 dB
        - ``da``
      * - gain overlap
        - 4.47 dB
        - 4.65 dB
        - 2.47 dB
        - ``calibrate``
      * - calibrated S21 spread
        - 0.46 dB
        - 0.45 dB
        - 0.36 dB
        - ``calibrate``

   The overlap is the gain range less the ladder pair's loss spread, which
   is about 4.4 dB at fast_hot with the present ladders. A pair whose spread
   reaches 6 dB would leave about 0.9 dB at fast_hot. The larger steps near
   code 0 raise the calibrated spread at tt to 0.46 dB (0.22 dB before).
   The wider span moves the phase across gain codes by at most 1.23 degrees
   at fast_hot (``grid`` at fast_hot, 1.01 degrees before), where S11 and
   S22 stay at -12.6 and -11.0 dB. The lower current at code 0 raised the
   noise figure at tt from 12.8 to 14.7 dB (``noise`` at tt), a stretch
   figure that was missed before.

Constant-g_m reference tried and dropped
   A beta-multiplier reference (a 1:8 pair of nfet_01v8 of L = 0.18 um, a
   res_high_po source resistor and a start-up device) held S21 at gain
   code 31 within 0.75 dB over the corners (12.24, 12.99 and 12.56 dB,
   ``da`` with a 32-unit base). At fast_hot, though, the stages drew
   5.05 mA against 4.81 mA with the resistor reference and the same base,
   and the gain range fell to 5.43 dB against 5.68 dB. Holding g_m at 85 C
   takes more current, because g_m/I falls with temperature, and the
   low-resistance corner raises the g_m that the resistor sets, so the
   stages are pushed further into the flat part of their g_m curve at the
   corner that is short of range. The resistor reference was kept, and it
   has no zero-current state, so no start-up circuit is needed. The
   multiplier's first start-up switch, from the PMOS gate node to the NMOS
   diode, also held the loop at 5 uA at slow_cold, where a unit's V_SG of
   1.13 V and the diode's 0.59 V fill the 1.71 V supply. A switch from VDD
   into the diode node cured that, and was dropped with the multiplier.

Stage current follows the corner
   The reference is (VDD - V_GS) / R into an NMOS diode, so the stage
   current at code 31 is 19 % lower at slow_cold and 38 % higher at
   fast_hot than at tt (``dnl``). The core draws 25.3 mW at code 31 at
   fast_hot (``dnl``). The specification states power at tt only, where the
   whole circuit draws 18.0 mW (``power`` at tt). The reference was later
   replaced by the self-biased V_GS/R loop below, which also removed the
   supply dependence.

Drain termination over the kit's current density
   Seven 5.73 um strips carried 4.83 mA at fast_hot, 120 uA/um against the
   100 uA/um that the kit's documentation prefers for its precision poly
   resistors. Each drain termination is now nine 5.73 um strips of
   14.57 um, still 100 ohm, and with the lower current the density at
   fast_hot is 85.1 uA/um (49.9 at slow_cold and 61.7 at tt, at most 67.6
   over 30 mismatch samples at tt, ``dnl``). The dnl bench prints
   ``termination_ua_per_um`` at every corner, held by the project row
   ``termination_density``.

Gate resistance inside the drawn core
   Each stage's 2.2 ohm gate-poly resistance was a res_generic_po inside
   da_stage, for which the layout has no device, so LVS of the drawn core
   would have found an extra resistor. It is now a model element in
   phase_shifter between the gate line's midpoint and the stage's gate pin,
   and the dnl, stage and da benches place the same element beside their
   own lines. With the lower stage current the nodes are 293 fF (gate) and
   157 fF (drain) at code 31 on the schematic, which set the line inductors
   to 1.47 and 0.79 nH (``stage`` at tt) until the core was drawn.

Operating point at slow_cold
   Every operating point of the whole circuit at slow_cold fell back to
   gmin stepping, so a sweep point took 1.2 s against 0.3 s at tt
   (``calibrate`` at both corners, and the first quarter of ``grid``), and the
   ``grid`` bench would have run for 40 minutes. Two causes were found
   by taking the blocks apart. The bias DAC's steering switches and the
   phase DAC's n-channel transmission gates were 0.15 um long, in the
   kit's shortest length bin, and at 0.18 um the direct Newton solution
   converges again, with the stage current unchanged (3.53 mA at tt,
   2.85 mA at slow_cold, ``dnl`` bench) and vtune settled within 4.38 us
   at slow_cold (``vtune_settle``). The varactor's part is under
   "Ladders and phase DAC". The sweeps also visit the codes in Gray
   order, so that each operating point starts near the last one.

Code buffers from the standard-cell library
   The bias DAC first buffered its code bits with ``sky130_fd_sc_hd__inv_1``
   cells. They were replaced by the block's own inverters while the fault
   above was traced, and were not its cause. The block now holds the kit's
   primitive devices only, as its layout will.

Supply-independent reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier's bias current was (VDD - V_GS)/R, so it followed the supply
by about 20 % over 1.71 to 1.89 V. The reference is now the V_GS of an nfet
(xnref, 32/8 um) across a res_high_po (xrref, 0.69 by 128 um), held by a
self-biased loop through xnloop and the pfet mirror xpdiode and xpcopy.
xnmirror copies xnref into the eight reference units on vbp, so the DAC
array, its base segment and its code bits are unchanged. The current falls
where the nfet threshold and the poly resistance fall together, so a stage
draws 17 % more at fast_hot than at tt in place of 40 %.

The DAC output no longer goes into a diode. It goes into xrep, a 20th of
a stage's width at the same channel length, whose drain xpcascode holds a
fixed drop below vdd, so that it moves with the stage drains. xpcascode passes about one part in 16
of the DAC current into xnload, which sets vbias for the three stages.

A start-up branch (xpstart, xnsense, xnstart) pulls the loop's pfet gate
down while x is low. Its always-on pfet draws about 1 uA and is where a
later standby switch can cut the branch.

The new devices are drawn in a column right of the DAC array, each brought
out on met1 and met2 to one met3 track a net. The old reference, its diode
and the riser from the DAC's output bus to the channel are gone, and the
channel's vbias line is fed from the new column.

.. list-table:: Devices of the reference and the output mirror
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - role
   * - xrref
     - res_high_po
     - 0.69/92
     - sets the current with V_GS of xnref
   * - xnref, xnmirror
     - nfet_01v8
     - 32/8, 64/8
     - reference and its copy into the units
   * - xnloop
     - nfet_01v8_lvt
     - 32/1
     - closes the loop
   * - xpdiode, xpcopy
     - pfet_01v8_lvt
     - 64/8 each
     - loop mirror
   * - xpstart, xnsense, xnstart
     - pfet_01v8, nfet_01v8
     - 0.42/20, 4/1, 2/1
     - start-up
   * - xrep
     - nfet_01v8
     - 6.4/0.25, 4 fingers
     - replica of the stages
   * - xpcascode, xpgen, xngen
     - pfet_01v8_lvt, nfet_01v8
     - 8/0.5, 0.42/4, 8/8
     - hold the replica drain below vdd
   * - xnload
     - nfet_01v8
     - 0.5/0.18
     - sets vbias

Supply-independent reference alone was not enough
   With an ideal constant DAC current the stage current still rose by 6.5
   to 7.8 % from 1.71 to 1.89 V (a one-off deck with a current source into
   the old diode at tt, slow_cold and fast_hot). Each stage drain sits at
   vdd less its termination drop, and the output conductance of a 0.18 um
   channel is high, while the diode that set vbias sat at 0.84 V whatever
   the supply. The replica xrep and its cascode fix this. The finger ratio
   is now 20, and the current ratio about 22 because the replica drain sits
   near 1.0 to 1.2 V against 1.5 V at the stages.

First loop had no headroom
   With regular pfets in the loop (V_SG of 1.26 V at tt and 1.35 V at
   slow_cold for 8/2 um at 8 uA) and xnref at 0.72 V, xnloop had no drain
   voltage left at slow_cold and 1.71 V, and the stage current fell by
   30 % at 1.71 V. The loop pfets and xnloop are low-threshold devices,
   which leaves xnloop about 0.2 V at slow_cold and 1.71 V.

Start-up held on
   A start-up pull-up of 0.42/8 um against a 1/1 um sense device held the
   start-up switch on at tt, and the loop sat at the wrong point with x at
   0.54 V. The pull-up is now 0.42/20 um and the sense device 4/1 um, and
   the start-up node sits below 10 mV at every corner.

Channel-length modulation of the copies
   With 2 um channels in the loop mirror and in xnmirror the stage current
   still moved by 3 to 6 % over the supply. The drains of xpcopy and
   xnmirror move with vdd while those of xpdiode and xnref do not. Channels
   of 8 um bring this to the figures below. What is left, 0.8 to 1.9 %, is
   about equal parts xpcopy (its drain has only 0.33 V at slow_cold and
   1.71 V) and xnmirror (whose drain, vbp, sits 1.3 V below vdd), with up
   to 0.5 % from the replica. This is open. A cascode on either copy needs
   more headroom than 1.71 V leaves at slow_cold with the units' V_SG of
   1.3 V. A small pfet from z into x, which subtracts a supply-dependent
   part of the loop current, cancelled it at tt but left +1.1 % at
   slow_cold and -2.0 % at fast_hot.

.. list-table:: Stage current at 1.71, 1.80 and 1.89 V, extracted core, ``dnl`` with ``--at vdd``
   :header-rows: 1

   * - corner
     - gain code
     - 1.71 V
     - 1.80 V
     - 1.89 V
     - change
     - before, 1.71 and 1.89 V
   * - tt
     - 0
     - 1.797 mA
     - 1.805 mA
     - 1.811 mA
     - 0.8 %
     - 1.550, 1.921 mA
   * - tt
     - 31
     - 3.381 mA
     - 3.407 mA
     - 3.426 mA
     - 1.3 %
     - 2.863, 3.501 mA
   * - slow_cold
     - 0
     - 1.694 mA
     - 1.713 mA
     - 1.726 mA
     - 1.8 %
     - 1.372, 1.722 mA
   * - slow_cold
     - 31
     - 3.185 mA
     - 3.220 mA
     - 3.246 mA
     - 1.9 %
     - 2.528, 3.124 mA
   * - fast_hot
     - 0
     - 2.201 mA
     - 2.201 mA
     - 2.195 mA
     - -0.3 %
     - 2.054, 2.548 mA
   * - fast_hot
     - 31
     - 3.969 mA
     - 3.996 mA
     - 4.011 mA
     - 1.1 %
     - 3.635, 4.440 mA

The change is taken against the current at 1.80 V. This table and the
next are of the 80-finger stages of 0.18 um and the 28-unit base (commit
58f99a2). The stages were resized for linearity later (below).

.. list-table:: Amplifier core at the corner's own supply, extracted
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - bench
   * - S21 at gain codes 0 and 31
     - 2.87, 12.33 dB
     - 6.46, 16.03 dB
     - 2.97, 10.89 dB
     - ``da``
   * - gain range, codes 0 to 31
     - 9.45 dB
     - 9.58 dB
     - 7.92 dB
     - ``da``
   * - gain range with the old reference
     - 9.22 dB
     - 10.05 dB
     - 6.76 dB
     - ``da``
   * - largest gain step
     - 0.50 dB
     - 0.51 dB
     - 0.44 dB
     - ``da``
   * - DNL, nominal
     - 0.075 LSB
     - 0.070 LSB
     - 0.112 LSB
     - ``dnl``
   * - DNL, worst of 30 mismatch samples at each corner
     - 0.153 LSB (slow_cold)
     -
     -
     - ``dnl``
   * - termination density at gain code 31
     - 66.1 uA/um
     - 61.8 uA/um
     - 77.8 uA/um
     - ``dnl``
   * - core power at gain code 31
     - 18.8 mW
     - 16.7 mW
     - 23.2 mW
     - ``dnl``

The whole circuit draws 19.4 mW at gain code 31 at tt (``power``, with the
other blocks as they stood in the working tree), against 18.0 mW before.

The higher current at slow_cold raises S21 there by 3.2 dB at gain code 31.
At fast_hot S21 at gain code 31 is 1.0 dB lower than before, so the
calibrated level that every phase code reaches there is lower too.

Start-up
   ``bias_startup`` ramps the supply of the extracted core from 0 V in
   10 us with every node at 0 V and gain code 0. The reference starts at
   both ends of the temperature range at every corner. The stage current
   overshoots its final value by up to 14 % near the end of the ramp and
   is within 1 % of it 0.7 to 1.6 us after the ramp ends. A step of gain
   code 0 to 16 at a steady supply (a one-off deck) shows no overshoot at
   any corner, so the replica loop is well damped.

.. list-table:: Start-up, extracted core, ``bias_startup``
   :header-rows: 1

   * - corner
     - -40 C
     - 85 C
   * - tt
     - 10.7 us
     - 10.9 us
   * - slow_cold
     - 11.6 us
     - 11.1 us
   * - fast_hot
     - 10.7 us
     - 10.7 us

Loop gain of the reference and the output mirror
   ``loop_bias_reference`` and ``loop_bias_mirror`` break the two loops of
   the bias DAC with the probe of ``loop_window`` (voltage and current
   injection at one device terminal, Middlebrook's combination). Magic's
   extraction of the drawn core writes each finger as a numbered device, so
   no device of the simulated core can be named, and both benches break the
   schematic ``cells/bias_dac.spice``, read with ``cells/da_core.spice``
   around it into a copy in the run folder. The core sits between its
   terminated ports with the line inductors and gate-poly elements of the
   level above, as in ``bias_startup``. The cases are gain codes 0 and 31
   at 1.71 V, 1.89 V and the corner's supply, each at the corner's
   temperature, -40 and 85 C.

   The reference loop is broken at the gate of xnloop. Every loop of the
   reference passes there: the negative one through xnref and the positive
   one through xrref, xnloop and the pfet mirror. Broken at the gate of
   xnref or of xpcopy, the probe leaves one of the two closed and reads a
   loop gain of 180 degrees at DC (one-off runs at tt, commit 9f45dcf). The
   output mirror's loop (xrep, xpcascode, xnload) is broken at the gate of
   xrep.

   .. list-table:: Least phase margin over the cases, commit 9f45dcf
      :header-rows: 1

      * - loop
        - tt
        - slow_cold
        - fast_hot
      * - output mirror, ``loop_bias_mirror``
        - 103.8 deg at 396 MHz
        - 99.4 deg at 870 MHz
        - 104.6 deg at 382 MHz
      * - V_GS/R reference, ``loop_bias_reference``
        - 66.9 deg at 25.2 MHz
        - 67.7 deg at 24.2 MHz
        - 66.6 deg at 30.5 MHz

   Both hold the rows ``bias_mirror_loop_margin`` and
   ``bias_reference_loop_margin`` (60 degrees or more). The design review's
   finding J5 gives 99 degrees or more for the reference, where it does not
   say at which terminal the loop was broken. At tt the margin runs from
   66.9 degrees at 85 C and 1.89 V to 78.3 degrees at -40 C and 1.71 V,
   and the gain code moves it by under 0.2 degrees. Ten fixed-seed
   mismatch samples at tt give 66.8 to 67.0 degrees for the reference and
   102.3 to 104.7 degrees for the output mirror (each bench with a scratch
   samples row, commit f77c0bb).

Linearity of the calibrated points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each stage is 64 fingers of 2/0.25 um, and the bias replica xrep is four
fingers of 1.6/0.25 um, so that the mirror ratio stays 20. The base
segment is 22 units and the reference resistor xrref is 92 um long. The
trim still sets every phase code to the gain code whose S21 is nearest the
trim target, so the g_m of a calibrated point is fixed by the ladders' loss,
and the sizing only sets the current that this g_m costs. At -20 dBm and
0 dB overall the last stage swings about 1.3 mA peak, half of it into the
output ladder, and the first two stages swing nearly as much, so the
compression falls as the current at the calibrated g_m rises.

The gain that the amplifier must supply between 100 ohm ports is the
ladder pair's loss. It was taken from the ladders' two-ports that the
``calibrate`` runs of commit 58f99a2 store, cascaded with the amplifier's
by a one-off script on the trim's own procedures (``cascade`` and ``trim``
packages).

.. list-table:: Ladder pair loss at 2.45 GHz, least and largest over the phase codes
   :header-rows: 1

   * - corner
     - least
     - largest
   * - tt
     - 4.08 dB
     - 6.87 dB
   * - slow_cold
     - 3.90 dB
     - 7.53 dB
   * - fast_hot
     - 4.31 dB
     - 6.50 dB

Two corners bound the sizing. At slow_cold the g_m per mA is highest, so
the point of least loss draws the least current and compresses most. At
fast_hot the g_m per mA is lowest and flattens at high current, and gain
code 31 must still reach the largest loss, or the trim target falls below
0 dB. The current at code 31 is held by the power row at tt. A stage with a
lower g_m per mA raises the current at slow_cold's calibrated points and
lowers the gain of fast_hot's code 31 together, and the base segment only
moves code 0 within that range. Channels of 0.25 um keep about 1.3 dB more gain at fast_hot
than 0.18 um channels of the same W/L at equal gain at slow_cold, because
they saturate less in velocity.

The candidates were compared on the schematic with a one-off deck of the
amplifier alone between its lines and 100 ohm ports, driven at -21 dBm
available (about -20 dBm less the input ladder's loss) at the lowest
calibrated gain code of slow_cold. On the design before, that deck gave
0.78 dB at slow_cold and 0.42 dB at tt, against 0.75 dB (-20 against
-40 dBm at phase/gain code 7/0) and 0.45 dB (against AC at 0/2) in the
whole-circuit runs of the design review's finding J2. The gains are S21 at
100 ohm of the same one-off decks, on the schematic.

.. list-table:: Candidates, schematic, amplifier alone
   :header-rows: 1

   * - stage, base, xrref
     - S21 at code 0, slow_cold
     - S21 at code 31, fast_hot
     - compression at slow_cold
     - kept or why not
   * - 80 x 2/0.18 um, 28, 128 um (before)
     - 7.35 dB
     - 10.89 dB
     - 0.78 dB
     - trim target clamped to +2.6 dB at slow_cold, compression
   * - 80 x 1.4/0.18 um, 28, 104 um
     - 6.41 dB
     - 6.47 dB
     - 0.59 dB
     - target still clamped at slow_cold
   * - 80 x 1.2/0.18 um, 28, 104 um
     - 4.23 dB
     - 3.46 dB
     - 0.44 dB
     - 3 dB short of the largest loss at fast_hot
   * - 80 x 1.0/0.18 um, 28, 128 um
     - -1.27 dB
     - -2.28 dB
     - 0.29 dB (code 20)
     - 8.8 dB short at fast_hot
   * - 80 x 1.6/0.25 um, 28, 104 um
     - 4.35 dB
     - 4.89 dB
     - 0.43 dB
     - 1.6 dB short at fast_hot
   * - 64 x 2/0.25 um, 22, 96 um
     - 3.86 dB
     - 5.23 dB
     - 0.46 dB
     - target -1.25 dB at fast_hot, supply replay near -2 dB
   * - 64 x 2/0.25 um, 22, 90 um
     - 4.74 dB
     - 5.97 dB
     - 0.48 dB
     - 23.5 mW at tt, 2 % under the power row
   * - 64 x 2/0.25 um, 22, 92 um
     - 4.45 dB
     - 5.72 dB
     - 0.46 dB
     - kept
   * - 68 x 2/0.25 um, 20, 92 um
     - 3.67 dB
     - 6.34 dB
     - not run
     - 6 % less current at the slow_cold point
   * - 72 x 2/0.25 um, 18, 92 um
     - 2.61 dB
     - 6.84 dB
     - not run
     - 11 % less current at the slow_cold point

The kept sizing trims to 0 dB at tt and to 0.12 dB at slow_cold, where
gain code 0 is just above the least loss, and at fast_hot its trim target
is the level that every phase code reaches, -0.97 dB. The 68 and 72-finger
stages would reach 0 dB at fast_hot, but the compression at slow_cold falls
with about the 1.4th power of the current at the calibrated point (0.43 dB
at 1.9 mA and 0.29 dB at 2.5 mA in the one-off decks), which would put
them at about 0.50 and 0.54 dB against the kept sizing's 0.46 dB.

Compression measured
   ``compression`` (``benches/compression.sp``) simulates the whole
   circuit at fixed codes given with ``--at``: a 2.45 GHz carrier from
   50 ohm into 50 ohm, 12 ns at tmax 2 ps and reltol 1e-4, demodulated over
   the last 16 cycles, first at -40 and then at -20 dBm. The points are those of the lowest and highest
   calibrated gain codes and phase codes 0, 32 and 63, from the trim of
   the extracted core at commit fb56a34 (the codes that ``calibrate``
   chooses).

   .. list-table:: Compression of calibrated points, whole circuit with the extracted core, ``compression``, commit fb56a34
      :header-rows: 1

      * - corner
        - phase/gain code
        - gain at -40 dBm
        - gain at -20 dBm
        - compression
        - HD2 at -20 dBm
        - AM-PM
      * - tt
        - 0/11
        - 0.13 dB
        - -0.17 dB
        - 0.30 dB
        - -28.7 dBc
        - -0.06 deg
      * - tt
        - 32/19
        - -0.01 dB
        - 0.32 dB
        - -0.34 dB
        - -23.8 dBc
        - -1.26 deg
      * - tt
        - 40/21
        - -0.01 dB
        - 0.25 dB
        - -0.26 dB
        - -24.8 dBc
        - -0.94 deg
      * - tt
        - 63/18
        - -0.03 dB
        - -0.18 dB
        - 0.15 dB
        - -30.1 dBc
        - -0.04 deg
      * - slow_cold
        - 0/0
        - 0.09 dB
        - -0.37 dB
        - 0.46 dB
        - -25.6 dBc
        - -0.20 deg
      * - slow_cold
        - 32/6
        - 0.17 dB
        - 0.39 dB
        - -0.21 dB
        - -21.6 dBc
        - -1.53 deg
      * - slow_cold
        - 40/8
        - 0.04 dB
        - 0.24 dB
        - -0.20 dB
        - -24.1 dBc
        - -1.37 deg
      * - slow_cold
        - 63/5
        - -0.07 dB
        - -0.34 dB
        - 0.28 dB
        - -26.9 dBc
        - -0.12 deg
      * - fast_hot
        - 0/20
        - -0.94 dB
        - -1.17 dB
        - 0.24 dB
        - -30.1 dBc
        - -0.01 deg
      * - fast_hot
        - 32/30
        - -0.95 dB
        - -0.82 dB
        - -0.13 dB
        - -26.9 dBc
        - -0.54 deg
      * - fast_hot
        - 40/31
        - -0.97 dB
        - -0.72 dB
        - -0.24 dB
        - -26.3 dBc
        - -0.67 deg
      * - fast_hot
        - 63/28
        - -0.97 dB
        - -1.07 dB
        - 0.09 dB
        - -32.1 dBc
        - -0.01 deg

   The largest compression is at the points of least ladder loss, which
   sit at the lowest calibrated gain codes. At the middle phase codes the
   gain rises with the drive by about 0.2 dB and the phase moves by 1 to
   1.5 deg at -20 dBm. The amplifier alone compressed at every point tried
   with the one-off deck above, though that deck was run at the lowest
   calibrated codes only. The expansion is therefore most likely the
   varactor ladders' at the steep part of their C-V, and it was there
   before the resizing (phase code 40 at slow_cold read 2.85 dB at -20 dBm
   against 2.68 dB in AC in the design review's finding J2). It was not
   traced further. The output at -20 dBm spreads over these points by
   0.50 dB at tt, 0.75 dB at slow_cold and 0.45 dB at fast_hot. A point
   took 8 to 16 CPU-min (``/usr/bin/time``).

Other rows with the resized stages
   The rows that the sizing can move were run one bench at one corner at a
   time, at the corner where each is tightest, on the extracted core of
   commit fb56a34. The grid bench was not run, because it starts four
   ngspice processes at once. Its amplifier part is covered by ``da``
   (phase change across gain codes of the amplifier alone) and the
   calibrated points' return loss by ``calibrate``. The DNL over mismatch
   samples of ``signoff/da_core.toml`` was not run, and the ``dnl`` bench's
   30 samples at fast_hot stand for it.

   .. list-table:: Rows the sizing can move, extracted core
      :header-rows: 1

      * - figure
        - bench, corner
        - before
        - now (commit fb56a34)
        - limit
      * - lowest calibrated S21
        - ``calibrate``, tt, slow_cold, fast_hot
        - -0.21, 2.34, -0.18 dB
        - -0.15, -0.13, -1.09 dB
        - at least -2 dB
      * - calibrated S21 spread
        - ``calibrate``, same
        - 0.43, 0.47, 0.35 dB
        - 0.31, 0.52, 0.22 dB
        - at most 1.0 dB
      * - gain overlap
        - ``calibrate``, same
        - 6.45, 5.79, 5.57 dB
        - 6.87, 5.70, 8.08 dB
        - at least 0 dB
      * - lowest S21 in the supply replay
        - ``calibrate``, same
        - -0.41, 2.71, -0.81 dB
        - -0.36, 0.36, -1.45 dB
        - at least -2 dB
      * - phase change in the supply replay
        - ``calibrate``, same
        - 0.19, 0.36, 0.37 deg
        - 0.13, 0.31, 0.20 deg
        - at most 3 deg
      * - worst return loss of the calibrated points, 2.40 to 2.50 GHz
        - ``calibrate``, same
        -
        - -14.3, -13.5, -13.4 dB
        - at most -9 dB (S11, S22)
      * - trim target
        - ``calibrate``, same
        - 0, 2.58, 0 dB
        - 0, 0.12, -0.97 dB
        -
      * - calibrated gain codes
        - ``calibrate``, same
        - 2 to 10, 0 to 9, not kept
        - 11 to 21, 0 to 8, 20 to 31
        -
      * - amplifier S21 at gain codes 0 and 31
        - ``da``, same
        - 2.87, 12.33; 6.46, 16.03; 2.97, 10.89 dB
        - -0.84, 9.05; 3.97, 13.48; -4.79, 5.68 dB
        -
      * - amplifier phase change across gain codes
        - ``da``, same
        - 1.15, 1.15, 1.59 deg
        - 0.49, 0.38, 0.82 deg
        - at most 6 deg (whole circuit)
      * - power at gain code 31
        - ``power``, tt
        - 19.4 mW
        - 22.8 mW
        - at most 24 mW
      * - termination density at gain code 31
        - ``dnl``, fast_hot
        - 77.8 uA/um
        - 81.4 uA/um
        - at most 100 uA/um
      * - bias DAC DNL, nominal and worst of 30 samples
        - ``dnl``, fast_hot
        - 0.112, 0.150 LSB
        - 0.025, 0.171 LSB
        - at most 0.5 LSB
      * - least mu
        - ``stability``, slow_cold
        - 1.0003
        - 1.0006
        - at least 1
      * - bias start-up, -40 and 85 C
        - ``bias_startup``, slow_cold
        - 11.6, 11.1 us
        - 11.7, 10.8 us
        - at most 15 us
      * - noise figure, worst of six code pairs
        - ``noise``, tt
        - 14.1 dB
        - 16.7 dB
        - stretch, at most 8 dB
      * - stage current at gain codes 0 and 31
        - ``dnl``, fast_hot
        - 2.20, 4.01 mA
        - 1.80, 4.20 mA
        -
      * - model against transistors at 2.45 GHz, phase and S21
        - ``model``, fast_hot
        - 0.290 deg, 0.060 dB
        - 0.296 deg, 0.025 dB
        - at most 8 deg, 0.5 dB
      * - the same at 2.40 and 2.50 GHz
        - ``model``, fast_hot
        - 0.543 deg, 0.109 dB
        - 0.558 deg, 0.073 dB
        - at most 8 deg, 0.5 dB

   The figures before are those of the CI run of 85e735c, whose design is
   that of 58f99a2, except the ``da`` figures and the calibrated codes at
   slow_cold, which come from runs of 58f99a2 made here (the ``calibrate``
   run at fast_hot on 58f99a2 was stopped after its trim). The da_core
   configuration passes DRC and LVS (``signoff run
   signoff/da_core.toml --only drc,lvs``) at commit fb56a34, with the
   reference resistor extracted at 91.97 um.

The trade
   Against the design before (CI run of 85e735c and the design review's
   runs), the worst compression falls from 0.79 to 0.46 dB at slow_cold
   and from 0.45 to 0.30 dB at tt. The power at gain code 31 at tt rises
   from 19.4 to 22.8 mW, because the shorter reference resistor must give
   the narrower g_m per mA enough current at code 31 for fast_hot. The gain
   overlap rises at tt and fast_hot, since the shorter base segment widens
   the range downward. The calibrated spread falls at tt and fast_hot,
   since the calibrated codes now lie where a code moves S21 by about
   0.3 dB against about 0.5 dB near code 0, and rises from 0.47 to 0.52 dB
   at slow_cold, whose calibrated codes are still 0 to 8. The lowest S21 at fast_hot
   falls from -0.18 to -1.09 dB and its supply replay from -0.81 to
   -1.45 dB, because the trim target there is -0.97 dB (below). The noise
   bench's figure at tt rises from 14.1 to 16.7 dB. Its worst code pair is
   at gain code 0, where the amplifier now has 3.7 dB less gain (``da`` at
   tt). The calibrated points run at more current than before, but no
   bench takes the noise figure at them, so their own figure was not
   measured.

Compression deck without its carrier frequency
   The first runs of ``compression`` defined the carrier frequency as a
   vector of the operating-point plot, which the transient's plot cannot
   see, so every demodulated figure was void and the deck ended on an error
   after 12 CPU-min a point. The frequency is now written into each
   expression.

Trim target below 0 dB at fast_hot
   With the power row capping the current at code 31 and the width set by
   slow_cold, S21 at gain code 31 at fast_hot is 0.8 dB short of the
   largest ladder loss, so the trim target there is -0.97 dB, the level
   that every phase code reaches. The S21 and supply replay rows hold with
   0.9 and 0.55 dB to spare. This is open. A ladder pair with less loss
   spread at fast_hot, or a bias whose current at fast_hot rises further
   against tt, would bring it back to 0 dB.

Code buffers
~~~~~~~~~~~~

Each code bit of the bias DAC passes two inverters (``bias_dac_buffer``)
whose four devices are 0.18 um long, like the phase DAC's bit buffers. The
longer gate moves each drain strip of the kit's generated device 15 nm
outward, which left 0.13 um of met1 between the strip and the inverter's
output column and gave the 20 spacing errors of the first attempt. The
column now stands 0.495 um from the device centre, the strap links and the
rails follow it, and the via of each output moves with it. DRC in the
kit's KLayout deck and in Magic's full rules and LVS pass (``signoff run
signoff/da_core.toml``, commit 79a3474). The bit-3 fault patch was
regenerated for the two lines that the buffer's comment adds above its
hunk. Planted in a copy of 79a3474, it leaves LVS clean and gives a
nominal DNL of 4.73 LSB at tt (``dnl``), so ``bias_dac_dnl_corners``
still catches it.

``calibrate`` prints how many operating points its sweeps ran
(``operating_points``, one for each point of every deck, trim included)
and how many of them fell back to gmin stepping (``gmin_stepped``). The
count is read from each deck's ngspice log, in which such a point starts
with the note "Starting dynamic gmin stepping" (or "Starting spice3 gmin
stepping" when gminsteps is set). A true gmin or source stepping that
follows a failed dynamic stepping belongs to the same point. The notes come
on the unbuffered stderr and can land inside a line of the buffered stdout,
so the count is not anchored to line starts. A log that is missing or has
no ngspice title line, or more stepped points than its deck ran, fails the
bench.

.. list-table:: ``calibrate`` on the extracted core, ``/usr/bin/time -v signoff sim signoff/phase_shifter.toml calibrate --corner CORNER``
   :header-rows: 1

   * - corner
     - buffers, commit
     - points in gmin stepping
     - user CPU
     - wall time
   * - tt
     - 0.15 um, 951a441
     - 0 of 288
     - 4 min 23 s
     - 1 min 54 s
   * - tt
     - 0.18 um, 79a3474
     - 0 of 288
     - 4 min 29 s
     - 1 min 57 s
   * - fast_hot
     - 0.15 um, 951a441
     - 151 of 224
     - 24 min 14 s
     - 15 min 49 s
   * - fast_hot
     - 0.18 um, 79a3474
     - 145 of 224
     - 22 min 55 s
     - 14 min 23 s

The machine ran other simulations at the same time (load average 4 to 8),
so these user times read higher than an idle machine's. The run of 951a441
at fast_hot predates the count, which was taken from its logs by the same
procedure, and its tt run used the counting code of commit 47f5963. At
fast_hot the stepped points are all 32 of the amplifier sweep, all 64
calibrated points and 55 (49 after the change) of the 64 points replayed
at 1.71 V. The ladder sweeps converge directly. The longer gate thus does
not remove the fallback from the extracted core, and ``calibrate`` at
fast_hot still takes about five times its CPU time at tt. The buffers keep
0.18 um all the same, because a lone on nfet of 0.15 um needs gmin stepping
at fast_cold ("Code buffers without Newton convergence at fast_cold" under
"Ladders and phase DAC").

Fallback of the extracted bias reference (open)
   A one-off deck of ``da_amplifier`` alone at fast_hot (the trim's
   amplifier deck with an operating point at each of the 32 gain codes,
   itl1 = 200) located the cause.

   .. list-table:: Gain codes in gmin stepping, ``da_amplifier`` alone at fast_hot, commit 79a3474
      :header-rows: 1

      * - core
        - points in gmin stepping
      * - extracted
        - 32 of 32
      * - schematic, buffers of 0.18 um
        - 0 of 32
      * - schematic, buffers of 0.15 um
        - 0 of 32
      * - extracted, reference node x held by a source
        - 0 of 32
      * - extracted, vbias held by a source
        - 32 of 32
      * - extracted, xnref, xnloop, xpdiode, xpcopy and xnmirror each one four-finger instance as in the schematic
        - 0 of 32
      * - the same with any one of the five back in its four extracted fingers
        - 0 of 32
      * - extracted, the schematic's reference resistor in place of the extracted one
        - 32 of 32
      * - extracted, nodeset of 0.68 V on x
        - 0 of 32

   Direct Newton iteration fails on the self-biased reference from its
   zero start when all five of its transistors are separate fingers, as the
   extraction gives them, and the code buffers play no part in the present
   design. The solution that gmin stepping reaches is the schematic's to
   within 5 mV (vbias 0.782 against 0.786 V and x 0.677 V in both, at gain
   code 0). The extracted deck took 40 s for the 32 points and the
   schematic one 3 s. A nodeset on x must sit in the level above, where the
   node is ``xda.xdac.x`` in the schematic and ``xda.xdac_x`` in the
   extraction. ngspice ignores a nodeset on a missing node with a warning,
   and 0.68 V on both names removed the fallback of the amplifier alone at
   fast_hot and its one stepped code at slow_cold (1.71 V), and left tt at
   none. With that nodeset in ``da_amplifier`` of a scratch copy of
   79a3474, ``calibrate`` at fast_hot on the extracted core stepped at 56
   of its 224 points, all in the replay at 1.71 V, in 11 min 15 s of user
   CPU against 22 min 55 s, and gave the same figures. The nodeset is now
   in ``da_amplifier``. ``calibrate`` at fast_hot on the extracted core
   stepped at 53 of its 224 points at commit 6145bad, in 10 min 45 s of
   user CPU with the same figures, and at 45 in the CI run of 41feaa1,
   which adds the window loop's zero and clamp. Every stepped point lies in
   the replay at 1.71 V. On the schematic core (a scratch
   configuration without the core's layout key, 0.18 um buffers) the whole
   circuit still steps at 53 of the 64 points replayed at 1.71 V at
   fast_hot and at no other point (``calibrate``, 7 min 13 s of CPU). That
   cause lies outside the amplifier, which converges alone at 1.71 V in
   both views (the extracted one with the nodeset). The trim's ladder deck
   (the phase DAC with both ladders) at fast_hot and 1.71 V steps at 25 of
   phase codes 0 to 31, so it lies in the phase DAC or the ladders. A
   scratch deck of the phase DAC with both ladders, operating points at
   codes 0, 21, 32, 42 and 63 (cells of commit 6145bad), shows that it
   follows the reference's nodesets, which lie above every corner's levels
   (top 1.47 V, lift 1.6 V against 1.06 and 1.23 V at fast_hot). With
   them 3 of the 5 points stepped at fast_hot and 1.71 V, 4 at tt and
   1.71 V, and none at 1.89 V. Without them none stepped at 1.71 V, but 4
   did at tt and 1.89 V. Nodesets a fixed drop below vdd cleared both
   supplies at tt and fast_hot at 1.71 V but stepped 4 points at fast_hot
   and 1.89 V. No set converged directly at every case, so the nodesets are
   unchanged. slow_cold was not run in that deck, because its plain ngspice
   run stopped on the kit card's parameter check of the l = 20 um pull-up.
   The note that tied the fallback at fast_hot to these buffers
   ("Operating point at fast_hot" under "Ladders and phase DAC") was taken
   on the amplifier before its resizing.

Noise figure
~~~~~~~~~~~~

The stretch row takes the worst noise figure of ``noise`` over phase codes
0, 32 and 63 at gain codes 0 and 31. The worst pair is gain code 0 at
phase code 32 at every corner, 16.7 dB at tt, 13.3 dB at slow_cold and
19.8 dB at fast_hot on the extracted core (``noise``, commit 79a3474). The
budget below comes from the bench's own deck at that pair, with ngspice's
contribution of each device (``noise`` with one point per summary, the
noise1 plot printed in full) grouped by block.

.. list-table:: Share of the output noise at phase code 32 and gain code 0, extracted core, commit 79a3474
   :header-rows: 1

   * - source
     - tt
     - slow_cold
     - fast_hot
   * - the three stage transistors
     - 61.1 %
     - 61.0 %
     - 60.2 %
   * - drain-line terminations
     - 15.2 %
     - 13.3 %
     - 16.7 %
   * - gate-line terminations
     - 14.5 %
     - 16.7 %
     - 12.8 %
   * - line inductors and gate resistance of ``da_amplifier``
     - 2.8 %
     - 3.1 %
     - 2.7 %
   * - output ladder
     - 4.7 %
     - 2.9 %
     - 6.6 %
   * - input ladder
     - 1.7 %
     - 3.0 %
     - 1.0 %
   * - S21 of the whole circuit at that pair
     - -7.4 dB
     - -2.8 dB
     - -11.2 dB

The amplifier's own devices make 92 to 94 % of the noise, and the bias DAC
and the phase DAC less than 0.1 %. The input ladder adds little noise of
its own, but its loss divides the signal ahead of the amplifier, and at
gain code 0 the stages give too little gain for the first one to set the
figure. At fast_hot, where each stage loses more than it gains, the last
stage carries 27.8 % of the noise against 13.2 % for the first.

Three changes were tried in scratch copies of commit 79a3474 with the core
simulated as its schematic (a scratch configuration without the core's
layout key), against the same copy unchanged. Figures without a bench
named come from a scratch deck that takes the S-parameters of the whole
circuit at 2.40, 2.45 and 2.50 GHz at the noise bench's six code pairs.

.. list-table:: Noise figure of the attempts, ``noise``, schematic core
   :header-rows: 1

   * - change
     - tt
     - slow_cold
     - fast_hot
   * - none
     - 16.62 dB
     - 13.15 dB
     - 19.85 dB
   * - 1, base segment of 28 units, xrref 102.4 um
     - 15.87 dB
     - 12.55 dB
     - 18.93 dB
   * - 2, one strip a gate-line termination (about 200 ohm)
     - 12.75 dB
     - 10.13 dB
     - 15.12 dB
   * - 3, input ladder of 6 cells, output ladder of 18
     - 15.30 dB
     - 11.74 dB
     - 18.60 dB

Attempt 1, more stage current at gain code 0
   Six more base units put the DAC current at code 0 at 47 % of that at
   code 31 (42 % before), and xrref was lengthened from 92 to 102.4 um to
   hold the current at code 31. A stage then draws 1.99, 2.03 and 2.00 mA
   at code 0 at tt, slow_cold and fast_hot against 1.79, 1.81 and 1.79 mA,
   and 3.99, 3.97 and 4.11 mA at code 31 against 4.06, 4.00 and 4.19 mA
   (``dnl``). The whole circuit takes 22.40 mW at code 31 at tt against
   22.77 mW (``power``, row at most 24 mW). S21 at gain code 0 rises by
   1.5 dB (-3.19 against -4.69 dB at phase code 0, tt), so at slow_cold
   gain code 0 lies further above the least ladder loss and the trim
   target is clamped to 2.10 dB against 0.55 dB, with a gain overlap of
   4.35 against 5.97 dB and the same 217.5 deg range (``calibrate`` at
   slow_cold). The calibrated points at slow_cold then carry 1.5 dB more
   output, and ``tran`` at slow_cold gives a compression of 0.523 dB
   against the project's 0.5 dB, where the unchanged copy gives 0.496 dB.
   Not adopted, because it breaks ``tran_compression``.

Attempt 2, gate-line terminations of about 200 ohm
   With one 5.73 um strip in place of two, each gate line ends in about
   200 ohm. The termination's noise current into the line halves, and the
   line, no longer matched at its far end, returns part of the gate wave,
   so each stage's gate swings more and the whole circuit gains 6.7 to
   7.5 dB at the six code pairs (S21 at phase code 0 and gain code 0 is
   2.77 against -4.69 dB at tt). Most of the improvement comes from that
   gain, which lowers the share of every stage's own noise. Gain code 0 now
   lies above every phase code's loss, so at slow_cold the trim target is
   clamped to 7.64 dB, the calibrated S21 is at least 7.40 dB, the worst
   return loss of the calibrated points is -9.96 dB against the -9 dB of
   the return-loss rows (-14.0 dB before) and the range is 214.6 against
   217.5 deg (``calibrate`` at slow_cold). S11 over the band reaches -10.4, -10.1
   and -11.0 dB at tt, slow_cold and fast_hot against -14.4, -14.0 and
   -13.4 dB. The least mu is unchanged at 1.0008, 1.0007 and 1.0009
   (``stability``), and the supply current is unchanged because the
   terminations carry no DC current. The calibrated output at slow_cold
   rises by 7.1 dB, where a rise of 1.5 dB already took the compression
   past 0.5 dB in attempt 1, so ``tran`` was not run. Not adopted. Bringing gain code 0 back under the target would take a
   smaller stage or less current, which gives back part of the gain, and
   was not tried.

Attempt 3, input ladder shorter than the output ladder (scratch only)
   The input ladder kept two cells of each of its three sections (6 cells)
   and the output ladder took six (18 cells), so both ladders together
   keep their 24 banks on vtune and the phase range. The input loss ahead
   of the amplifier falls, and the figure improves by 1.2 to 1.4 dB. The
   range at gain code 31 is 207.6 deg at tt against 205.8 deg, and
   188.1 deg at fast_hot against 187.6 deg. S11 over the band is
   -15.2, -14.8 and -15.6 dB at tt, slow_cold and fast_hot against -14.4,
   -14.0 and -13.4 dB, and S22 -14.3, -13.3 and -13.7 dB against -13.2,
   -14.1 and -12.4 dB. The least mu is 1.0011 at every corner
   (``stability``). ``calibrate`` and ``grid`` were not run, because their
   cascade takes one ladder subcircuit for both sides. This changes the
   architecture (two ladder subcircuits, their layout, and the cascade of
   both benches), so it is kept out of the design until a design review.

No attempt is adopted, and the core, its layout and the rows stand as
before. The figures above do not include the noise of the varactors'
channel-loss element, which is still a noiseless behavioural source.


Ladders and phase DAC
---------------------

Each varactor finger is one pfet_01v8 gate, 0.15 um long and 2 um wide,
between two contacted diffusions that both sit on the bank's control node.
No node floats, and every device is at V_DS = 0 exactly. A bank is drawn as
rows of ten fingers, each row in its own active area between n-well taps,
and the schematic has one instance a row (``m`` of fingers/10). The gate-poly
and channel resistances are model elements in ``ladder_shunt``, one level
above the drawn bank. Each ladder has twelve cells of 1.85 nH, four in each
Chebyshev section.

.. list-table:: Ladder cells
   :header-rows: 1

   * - section
     - cells
     - inductor
     - fingers a bank
     - decap a bank
   * - 57.4 ohm
     - x1 to x4
     - 1.85 nH
     - 300
     - 2160 um2
   * - 70.7 ohm
     - x5 to x8
     - 1.85 nH
     - 200
     - 1440 um2
   * - 87.1 ohm
     - x9 to x12
     - 1.85 nH
     - 130
     - 936 um2

The decaps are 7.2 um2 a finger, about six times the bank's largest
capacitance, or 18,100 um2 (36 pF) of MIM a ladder. At the geometric mean
of the window's capacitance each section sits about 9 % above its nominal
impedance. The banks' n-wells take the phase DAC's well bias through a
20 kohm resistor into a 157 pF MIM decap for each ladder ("N-well bias of
the varactor banks" below). The figures of this part up to that section
were taken with the wells on vdd.

Channel-loss element
~~~~~~~~~~~~~~~~~~~~

The kit's cards run quasi-static, so the inversion charge of a finger sees
no channel resistance in ``.ac``. A finger contacted at both ends is a
distributed RC line whose inversion charge sees R_sheet L/(12 W), which is
1/(12 g) for a bank of end-to-end conductance g. A probe copy of the bank
(``xprobe``) sits at the bank's DC bias with 1 mV between its source and
drain, and its current sets a behavioural conductance (``bchannel``) in the
return of the bank's decap. Only the charge that reaches the source-drain
node passes through that return. The depletion charge returns through the
well and is not loaded.

The overlap charge (about 0.3 fF a finger) does pass through the return.
A plain 1/(12 g) therefore blocks it when the channel is off, and a
conductance floor of 0.2 mS a finger, tried first, still gave a Q of 58 to
70 at 0 V on a ten-finger bank and cut the element by a quarter near
threshold (one-off run at tt). The element is now 1/(12 g) times the squared
inversion share of the return, taken as (g/(g + g_k))^2. Below threshold the
inversion charge of a finger is g L^2/(mu n V_T), and g_k = 1e-7 S um^2 / L^2
a finger is the conductance at which it equals the overlap (holes at
100 cm2/Vs, n V_T of 34 mV). The element falls to zero with the channel
and tends to 1/(12 g) in strong inversion, where it still loads the overlap
and overstates the channel loss by up to (1 + C_ov/C_inv)^2, about 1.2.

The probe sees vtune, which equals the bank's source-drain level while the
isolation resistor carries no DC current. It sees vtune through a noiseless
10 ns low-pass, because the carrier's ripple on vtune otherwise flips the
sign of the probe current every cycle and stops a transient (section
"Whole-circuit benches", "Timestep too small at slow_cold").

The ``varactor`` bench compares the simulated Q of the first-section bank
(300 fingers) with q_channel = 12 g/(omega C), the Q that R_sheet L/(12 W)
alone would give if the whole capacitance were inversion charge.

.. list-table:: Simulated Q against the channel formula, 300 fingers, ``varactor`` bench, window as below
   :header-rows: 1

   * - code
     - tt
     - slow_cold
     - fast_hot
   * - 32, simulated and q_channel
     - 19.1, 2.63
     - 19.2, 1.45
     - 20.5, 3.55
   * - 48, simulated and q_channel
     - 43.3, 35.9
     - 42.4, 39.9
     - 44.2, 32.6
   * - 63, simulated and q_channel
     - 63.3, 88.7
     - 61.6, 98.7
     - 65.4, 81.1

At code 48 the two agree within 36 %. At code 63 the gate poly (Q of about
125) and the overlap bring the simulated Q below the formula. At code 32,
near threshold, most of the capacitance is depletion and overlap charge,
which the formula wrongly puts behind the channel.

Noise of the channel element
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice gives a behavioural source no noise, so ``bchannel`` at first
stood for a loss without its thermal noise. Its conductance G follows the
probe, so no resistor of its own value can be placed beside it. A fixed
1 kohm resistor (``rthermal``) is shorted by a 0 V source (``vthermal``),
and its noise current 4kT/R, at the circuit's temperature, flows in that
loop alone. A second behavioural source (``bthermal``) puts i(vthermal)
sqrt(G R) into the decap's return, which has the spectral density 4kTG.
Neither loop carries DC or signal current, so the operating point, ``.ac``
and ``.tran`` are those of the noiseless element. The ``varactor`` bench
at tt (commits a52bfdb and d073300) prints the same C and Q at codes 0, 32,
48 and 63 to nine digits. At code 16 C moves by 0.004 fF and Q from 67.095
to 67.131. The ``ladder`` bench's figures agree to their printed digits
(largest change 4e-6 dB in loss and 6e-5 degrees in phase), and the
``ladder_noise`` bench's own S-parameters at tt move by at most 1e-4 dB in
S21, 7e-4 dB in S11 and 0.01 degrees. That is the tolerance of the DC
solution with three more elements a bank.

Both behavioural sources write out G in full. A shared node that held G as
a voltage for the two of them failed at once: Newton iteration drove it
negative on the way to the operating point, and the square root in
``bthermal`` stopped the ``varactor`` bench at tt (a working copy of
commit 755f90e, not committed).

The ``ladder_noise`` bench checks the element. One input ladder sits on
the phase DAC, with the output ladder on the same vtune and well bias as
in the phase shifter, between a noiseless 50 ohm source and a noiseless
100 ohm load. At phase codes 0 to 60 in steps of 4 and at 63 it takes
G_A = abs(S21)^2 / (1 - abs(S22)^2) from S-parameters with port 1 at
50 ohm and port 2 at 100 ohm, and the noise figure from ``.noise`` with
the source taken at 290 K. A passive network at temperature T reads
F = 1 + (1/G_A - 1) T / 290 K, which equals 1/G_A only near 290 K, and
``ladder_noise_error_db`` is the largest difference between the two in dB
(project row ``ladder_noise``, at most 0.1 dB).

.. list-table:: ``ladder_noise_error_db``, ``ladder_noise`` bench
   :header-rows: 1

   * - element
     - commit
     - tt
     - slow_cold
     - fast_hot
   * - noiseless
     - 5e50bc4
     - 0.771 dB, code 36
     - 0.818 dB, code 40
     - 0.738 dB, code 36
   * - 4kTG
     - 3889c82
     - 0.136 dB, code 40
     - 0.146 dB, code 40
     - 0.134 dB, code 36

Every figure reads low. At code 0, with the channel off, both elements
agree with the expected figure within 0.001 dB, so the terminations, the
phase DAC and the kit's resistors make their noise. The row is missed by
the remaining shortfall, which is the card's and not the element's.

Quasi-static charge that is not reciprocal
   A 300-finger bank at 0.832 V (code 36 at tt, vtune and well from ideal
   sources, scratch decks) gives the same admittance and the same
   ``.noise`` output to ten digits with the element as with a plain
   10.07 ohm resistor in its place, so the injected noise is exactly that
   of G. With the return shorted the bank's noise is within 3 % of
   4kT Re(Y), but with 10 and 100 ohm in the return it is about 16 and
   20 % below. The card's transcapacitances at that bias are not
   reciprocal. The source-drain charge moves with the gate by 423 fF, and
   the gate charge with the source-drain by 320 fF. The line then loses power in proportion to
   the product of the two, while the return's noise reaches the line
   through the gate's 320 fF alone, so it brings about 0.76 of the noise
   that the loss should make. A real bank at V_DS = 0 is reciprocal, so a
   real ladder's noise figure follows its available gain as the row
   expects, and the simulated one reads up to 0.15 dB low at codes 28 to
   48. Raising the element's noise
   by 423/320 brought one ladder within 0.04 dB of the expected figure at
   0.6, 0.832, 1.0 and 1.2 V at tt (scratch deck), but the factor is the
   card's, varies with bias and would no longer be the element's 4kTG, so
   it is not applied.

Source of the asymmetry
   In scratch copies of the kit's ``pfet_01v8`` card at the same bias,
   ``xpart`` (0, 0.5 and 1) and ``rbodymod`` (1 and 0) leave every
   transcapacitance unchanged to ten digits, since source and drain are
   one node. With ``capmod`` = 1 the asymmetry stays (324 fF against
   464 fF), and with ``capmod`` = 0 the matrix is reciprocal, although
   that model puts the whole gate charge on the bulk at this bias. The
   charge model of ``capmod`` 1 and 2 is therefore the source. With source
   and drain tied the bank has three terminals, and because its charges
   sum to zero and depend only on voltage differences, the asymmetric part
   of its capacitance matrix is one number that shows in every pair. The
   gate-bulk pair reads 198 fF against 94 fF, the same 103 fF as the
   gate to source-drain pair. The card is local to the kit's subcircuit,
   so ``capmod`` cannot be set on the instance.

Two further changes were tried against the row, both in a scratch copy of
the ``ladder_noise`` bench at commit 3df7b4f that adds control lines
before every analysis. ngspice 45 does not let a behavioural source read a
device's operating-point quantity (in a scratch deck ``@m1[gm]`` in a
B-source expression is taken as a node name and reads 0). Both changes
therefore run an ``op`` at every code, read each bank's capacitances in
the control language and ``alter`` an element. The scratch copy with no
added lines gives the bench's 0.13627 dB at tt.

The transcapacitances that the operating point prints (``cgs``, ``csg``
and the like) leave out the overlap capacitances, which the card adds in
``.ac`` and which are reciprocal. On the 300-finger bank at 0.832 V,
``cgso`` and ``cgdo`` are 44.4 fF each, and ``.ac`` gives 408.6 fF and
512.0 fF for the two transcapacitances, against 319.7 and 423.2 fF from
the operating point. Both changes use the totals.

Noise scaled by the operating point's ratio
   Each bank's ``rthermal`` is set to 1 kohm C_gx/C_xg, with C_gx the
   gate charge's response to the source-drain and C_xg the reverse. In
   the quasi-static two-port of gate and source-drain this makes the
   noise that reaches the line exactly 4kT Re(Y) of the return's loss. On
   one bank at 0.7, 0.832 and 1.0 V (tt, scratch deck) the whole bank's
   noise is then within 1.2 % of 4kT Re(Y), against 13 to 16 % below with
   the 4kTG element. The operating point, ``.ac`` and the S-parameters do
   not change, so C, Q and the ladder's figures are today's. The row is
   met at every code of the three corners. The scaling, however, sits in
   the deck's control section and not in the cell, so every other
   analysis of the ladder, the ``noise`` bench among them, would keep the
   4kTG element. It is not adopted. With the operating point's
   transcapacitances alone the ladder read high by up to 0.064 dB.

Channel element in series with the gate
   The element moves from the decap's return to the gate, after the gate
   poly, as a resistor (``rseries``, 4kTR at the circuit's temperature),
   and the return is grounded. The bank is then a one-port whose
   transcapacitances to source-drain and bulk together equal C_gg both
   ways, so the resistor's own noise reaches the line as the Nyquist noise
   of its loss whatever the card does. At each code the resistor is set
   to the return element's first-order series equivalent,
   R C_gx C_xg (C_d/C_t)^2 / C_eff^2. Here R is the return element, C_d
   the decap, C_t the source-drain node's total capacitance with the
   decap, overlap and junctions, and C_eff = C_gg - C_gx C_xg / C_t. On
   one bank from 0.275 to 1.4 V at tt (scratch deck), C stays within
   0.41 % and Q within 1.3 % of today's. The row is met at every code of
   the three corners. The ladder's G_A moves by up to 0.035 dB, S11 by
   0.041 dB and the phase of S21 by up to 0.83 degrees (slow_cold), which
   would move the calibration. The value also needs the operating-point
   capacitances, which no element in the cell can read. It is not
   adopted. Sized from the operating point's intrinsic capacitances
   alone, it met the row by the same margin but moved G_A by up to
   0.11 dB.

.. list-table:: ``ladder_noise_error_db``, ``ladder_noise`` bench and its scratch copies at commit 3df7b4f
   :header-rows: 1

   * - change
     - tt
     - slow_cold
     - fast_hot
   * - none (4kTG element)
     - 0.136 dB, code 40
     - 0.146 dB, code 40
     - 0.134 dB, code 36
   * - noise scaled by C_xg/C_gx
     - 0.007 dB, code 24
     - 0.005 dB, code 24
     - 0.009 dB, code 20
   * - element in series with the gate
     - 0.007 dB, code 20
     - 0.005 dB, code 28
     - 0.009 dB, code 20
   * - noise scaled, overlap left out
     - 0.056 dB, code 32
     - 0.046 dB, code 36
     - 0.064 dB, code 28

With either change the figure reads high by at most 0.009 dB at the
middle codes and low by at most 0.004 dB at codes 52 to 63. The first row
was run by the committed bench through ``signoff sim`` (26 to 28 s user a
corner). The scratch runs took
13 to 17 s user for the scaled noise, which reuses the bench's
S-parameters, and 41 to 56 s for the series element, which reruns them.
Neither the ``varactor`` nor the ``ladder`` bench was run for the two
changes, as neither was committed. The cell keeps the 4kTG element, and
the row stays missed at 0.136, 0.146 and 0.134 dB.

Fixed body network of the card
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a whole 270-finger bank as one instance (``nf`` = 270) its Q at
code 0 was 17.6 at tt (``varactor`` bench). The card has rbodymod = 1 with
rbpb, rbpd, rbps, rbdb and rbsb of 50 ohm for each instance whatever its
size, so all the bank's depletion charge flowed through 50 ohm. One
instance a row of ten fingers, with ``m`` counting the rows, gives each ten
fingers their own 50 ohm, about the lateral well resistance under a row with
taps on both sides. The Q at code 0 rose to 180, and the junction areas
are those of rows of eleven strips. Bank sizes are multiples of ten fingers.

Subcircuit parameter
~~~~~~~~~~~~~~~~~~~~

A ``.param`` line inside ``ladder_shunt`` failed under signoff's
``ngbehavior=hsa`` when the subcircuit was called from ``ladder_cell``
("3 formal but 2 actual params"), and the element came out undefined. The
expression is now written out in ``bchannel``.

Gate length
~~~~~~~~~~~

Contacted fingers of 0.15, 0.25 and 0.35 um were compared with both
model elements in place (``varactor_lengths`` bench). Each length has a
ten-finger test bank and a trial ladder of twelve 1 nH cells whose banks
centre each section on the geometric mean of that length's tt window
(185, 121 and 79 fingers at 0.15 um, 149, 98 and 64 at 0.25 um, 123, 80 and
53 at 0.35 um, so the row count need not be whole), with decaps of six
times the largest capacitance. Each length has its own window, set from its
own C-V midpoint as below.

.. list-table:: Gate length comparison, ``varactor_lengths`` bench
   :header-rows: 1

   * - figure
     - length
     - tt
     - slow_cold
     - fast_hot
   * - C-V midpoint
     - 0.15, 0.25, 0.35 um
     - 0.81, 0.98, 1.06 V
     - 0.97, 1.08, 1.15 V
     - 0.65, 0.88, 0.97 V
   * - bank ratio over the window
     - 0.15, 0.25, 0.35 um
     - 2.26, 3.32, 3.95
     - 2.38, 3.49, 4.09
     - 2.12, 3.13, 3.75
   * - Q at 2.45 GHz, worst code
     - 0.15, 0.25, 0.35 um
     - 18.3, 5.3, 3.1
     - 15.7, 4.5, 2.8
     - 20.2, 5.8, 3.2
   * - ladder worst S11
     - 0.15, 0.25, 0.35 um
     - -16.5, -12.3, -11.1 dB
     - -15.6, -11.9, -11.1 dB
     - -17.6, -12.9, -11.4 dB
   * - ladder worst S22
     - 0.15, 0.25, 0.35 um
     - -19.6, -14.3, -12.9 dB
     - -18.4, -13.8, -12.8 dB
     - -21.3, -15.1, -13.3 dB
   * - ladder pair phase range
     - 0.15, 0.25, 0.35 um
     - 122, 185, 215 deg
     - 130, 193, 222 deg
     - 113, 175, 207 deg
   * - ladder pair worst loss
     - 0.15, 0.25, 0.35 um
     - 3.9, 7.1, 10.0 dB
     - 4.2, 8.0, 10.9 dB
     - 3.7, 6.5, 9.4 dB
   * - ladder pair loss spread
     - 0.15, 0.25, 0.35 um
     - 1.7, 4.9, 7.7 dB
     - 2.0, 5.8, 8.7 dB
     - 1.5, 4.4, 7.1 dB

The worst Q falls about as 1/L^2, as the channel resistance near threshold
predicts. At 0.25 um the ratio is near 3.5, but a ladder long enough for
185 degrees at fast_hot would lose about 8.5 dB with a spread of about
6 dB at slow_cold, at the limit of the gain trim, and its S11 is -11.9 dB
at 1 nH. At 0.35 um the ratio of about 4 leaves too little match margin and
the loss is out of reach. The 0.15 um finger has the lowest ratio, so its
ladder must be about 1.65 times longer electrically for the same phase
range. Its loss per degree is still the lowest, because the inductors' Q of
10 sets most of the loss near threshold and the varactor adds little, and
its match is 4 dB better. The gate length is 0.15 um.

Window
~~~~~~

The banks were sized before the phase DAC's window existed, over an ideal
window. Each bench found the C-V midpoint of a bank at its corner (the
vtune at which C lies half way between its values at 0 V and at vdd, from
91 points) and stepped codes 0 to 63 in 64 equal steps from the midpoint
less 0.50 V to the midpoint plus 0.45 V. The ``varactor_branch`` and
``ladder`` benches still do, while ``varactor`` now steps the phase DAC
itself. Each prints its window with its figures.

.. list-table:: Ideal window of the 0.15 um bank, ``varactor`` bench as it was then
   :header-rows: 1

   * - corner
     - midpoint
     - bottom
     - top
   * - tt
     - 0.815 V
     - 0.315 V
     - 1.265 V
   * - slow_cold
     - 0.969 V
     - 0.469 V
     - 1.419 V
   * - fast_hot
     - 0.652 V
     - 0.152 V
     - 1.102 V

Bank figures
~~~~~~~~~~~~

.. list-table:: First-section bank, 300 fingers, ``varactor`` bench, window above
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - C at codes 0 and 63
     - 312.7, 704.5 fF
     - 301.8, 716.6 fF
     - 326.6, 692.1 fF
   * - ratio
     - 2.25
     - 2.37
     - 2.12
   * - Q at codes 0, 16, 32, 48, 63
     - 180, 149, 19.1, 43.3, 63.3
     - 175, 168, 19.2, 42.4, 61.6
     - 183, 114, 20.5, 44.2, 65.4
   * - lowest Q, at code
     - 18.6, 34
     - 16.0, 35
     - 20.5, 32
   * - capacitance rising with every code
     - 1
     - 1
     - 1

No floating node
~~~~~~~~~~~~~~~~

The ``varactor_branch`` bench builds the 300-finger bank with its drain and
source apart, and at each of the 64 codes sets the drain 1 uV above, then
1 uV below, the source. The largest change of capacitance is 0.011 fF at
tt, 0.015 fF at slow_cold and 0.011 fF at fast_hot, against 0.1 fF
allowed and the 14.3 fF that the stacked fingers gave at tt.

Ladder sizing
~~~~~~~~~~~~~

Every ladder below was run in the ``ladder`` bench with the window above,
at 50 and 100 ohm, S11 and S22 over 2.40 to 2.50 GHz and 64 codes.

.. list-table:: Ladders tried, ``ladder`` bench
   :header-rows: 1

   * - ladder
     - corner
     - pair phase range
     - worst S11, S22
     - pair worst loss, spread
   * - 1.6 nH, 297, 195, 128 fingers, one instance a bank, 8 times decaps
     - tt
     - 204.4 deg
     - -14.4, -12.2 dB
     - 7.0, 2.3 dB
   * -
     - slow_cold
     - 216.0 deg
     - -14.2, -12.1 dB
     - 7.5, 2.8 dB
   * -
     - fast_hot
     - 191.0 deg
     - -14.7, -12.4 dB
     - 6.8, 2.0 dB
   * - 1.75 nH, 270, 177, 116 fingers, one instance a bank, 8 times decaps
     - tt
     - 203.1 deg
     - -14.7, -13.8 dB
     - 6.9, 2.2 dB
   * -
     - slow_cold
     - 214.7 deg
     - -14.6, -13.6 dB
     - 7.4, 2.7 dB
   * -
     - fast_hot
     - 189.7 deg
     - -14.8, -14.0 dB
     - 6.7, 1.9 dB
   * - 1.75 nH, 270, 180, 120 fingers, one instance a row, 8 times decaps
     - tt
     - 203.9 deg
     - -15.0, -13.4 dB
     - 6.5, 2.9 dB
   * -
     - slow_cold
     - 215.5 deg
     - -14.9, -13.3 dB
     - 7.0, 3.4 dB
   * -
     - fast_hot
     - 190.4 deg
     - -15.1, -13.6 dB
     - 6.2, 2.5 dB
   * - 1.75 nH, 270, 180, 120 fingers, one instance a row, 6 times decaps
     - tt
     - 196.8 deg
     - -15.0, -13.6 dB
     - 6.3, 2.7 dB
   * -
     - slow_cold
     - 208.8 deg
     - -14.9, -13.4 dB
     - 6.8, 3.3 dB
   * -
     - fast_hot
     - 183.1 deg
     - -15.1, -13.8 dB
     - 6.1, 2.4 dB
   * - 1.8 nH, 280, 190, 120 fingers, one instance a row, 6 times decaps
     - tt
     - 202.6 deg
     - -13.7, -14.6 dB
     - 6.5, 2.7 dB
   * -
     - slow_cold
     - 214.8 deg
     - -13.6, -14.4 dB
     - 7.0, 3.2 dB
   * -
     - fast_hot
     - 188.5 deg
     - -13.8, -14.8 dB
     - 6.3, 2.4 dB
   * - 1.9 nH, 300, 200, 130 fingers, one instance a row, 6 times decaps
     - tt
     - 215.6 deg
     - -12.9, -14.4 dB
     - 7.0, 2.8 dB
   * -
     - slow_cold
     - 228.5 deg
     - -12.8, -14.3 dB
     - 7.6, 3.4 dB
   * -
     - fast_hot
     - 200.7 deg
     - -13.0, -14.5 dB
     - 6.7, 2.5 dB
   * - 1.85 nH, 300, 200, 130 fingers, one instance a row, 6 times decaps (chosen)
     - tt
     - 212.7 deg
     - -13.5, -14.2 dB
     - 6.9, 2.9 dB
   * -
     - slow_cold
     - 225.5 deg
     - -13.4, -14.2 dB
     - 7.4, 3.4 dB
   * -
     - fast_hot
     - 198.0 deg
     - -13.6, -14.3 dB
     - 6.6, 2.5 dB

The first ladder centred each section's impedance on the geometric mean of
its bank's window. Its S22 was worst at the top codes (-12.1 dB at
slow_cold), where the sections are electrically longest and lowest in
impedance. Raising the inductors to 1.75 nH and cutting the banks by 9 %
kept the phase and centred each section about 10 % higher in impedance,
which balances the match between codes 0 and 63.

Decaps of eight times the largest capacitance came to 21,900 um2 a ladder
against 15,400 um2 before, and vtune charges them through the phase DAC,
so its settling time would grow by the same 42 %. At six times the series
decap takes a little more of the ratio, and the phase range at fast_hot
fell to 183 degrees. The 1.8 nH ladder restored 188.5 degrees for the
ladder pair, but the whole chain then gave only 185 degrees at fast_hot.
At 1.9 nH the S11 at the lowest codes rose to -12.8 dB, because the
sections there sit too high in impedance. The chosen 1.85 nH ladder keeps
13 degrees of margin at fast_hot and -13.4 dB of S11. The pair's worst
loss is at codes 35 and 36, near threshold, and stays within the
amplifier's 11 dB at gain code 31 and its gain range of about 7 dB at
fast_hot.

Ladders with the amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~

Both ladders and ``da_amplifier`` were run together with an ideal window
(a one-off deck that was not kept, every third code, 2.40 to 2.50 GHz),
before the phase DAC's window existed. The whole circuit's figures with the
window are those of the CI run in the datasheet.

.. list-table:: Ladders with the amplifier, window as above, gain codes 0 and 31
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - worst S11 at gain codes 0 and 31
     - -14.5, -14.1 dB
     - -13.6, -13.4 dB
     - -14.2, -14.2 dB
   * - worst S22 at gain codes 0 and 31
     - -13.8, -13.1 dB
     - -13.6, -13.1 dB
     - -12.7, -12.1 dB
   * - S21 at 2.45 GHz, gain code 0, lowest and highest
     - -4.2, -1.1 dB
     - -1.3, 2.7 dB
     - -3.7, -1.2 dB
   * - S21 at 2.45 GHz, gain code 31, lowest and highest
     - 5.2, 8.3 dB
     - 8.3, 12.2 dB
     - 4.2, 6.7 dB
   * - overlap of the two gain codes
     - 6.3 dB
     - 5.7 dB
     - 5.4 dB
   * - phase range at gain codes 0 and 31
     - 209.4, 208.6 deg
     - 221.3, 220.4 deg
     - 195.5, 194.8 deg

With these ladders and the phase DAC then in the tree, the ``vtune_settle``
bench gave a settling time of 4.15 us at slow_cold (time constant 1.26 us).

Phase DAC window
~~~~~~~~~~~~~~~~

The figures of this part were taken with the wells of the banks and the
replicas on vdd, before the n-well bias below moved the window by up to
25 mV.

The string of ``phase_dac`` runs between two levels that replicas of the
varactor finger set, so vtune follows the varactor's threshold and not vdd.
Both replicas are contacted pfet_01v8 fingers, 2 um wide with a gate length
of 0.15 um as in the banks, each with its gate at vss and its n-well on the banks' well bias. A self-biased loop holds equal currents in a 32-finger replica, whose
source is the centre tap (tap 33), and a 256-finger replica, whose source
sits 124 units below it on the resistor rx. The current is the difference
of their source voltages over rx, which is 85 mV at slow_cold, 105 mV at
tt and 119 mV at fast_hot. The centre tap sits at the small replica's source
voltage, which lies 15 to 31 mV below the bank's C-V midpoint at every
corner.

A copy of the large replica's current, eight times larger, sinks the lower
half of the string at tap 0. The top driver, a pfet that the loop
controls, feeds tap 63 with that current plus both replica currents (ten
times in all). Each end therefore sits at a count of units times a current
that is a replica voltage over a count of the same units, and both offsets
grow with temperature as the C-V transition widens. The mirrors are
low-Vt nfets, l = 1 um and 64 um wide, so that their inputs sit low enough
for the large replica to keep about 0.1 V across it at fast_hot. The sink
has the same length and is 512 um wide. A 3.6 pF MIM capacitor on the
driver's gate sets the loop's dominant pole. The start-up device pulls the
driver's gate low until the large replica's mirror carries current.

The string and rx use one unit, two res_high_po of w = 5.73 um and
l = 1.70 um (169 ohm each) in parallel, and the string also uses a half
unit of four in parallel. Taps fall on half units, so the steps can be
finer without a higher string resistance. The string holds 148 half units
below the centre tap and 122 above it. The counts between adjacent taps,
from tap 0 up, are kept in ``cells/phase_dac_taps.tcl``, which writes
``cells/phase_dac.spice``:

``21 14 11 8 6 7 5 4 4 5 5 3 4 3 3 3 3 3 3 3 3 3 3 2 2 2 2 2 2 2 2 2 3 2 2
2 2 2 2 2 2 2 2 2 2 2 2 3 3 2 3 3 3 4 4 4 5 5 6 8 10 12 19``

The switch tree is unchanged (six levels of 16 um low-Vt transmission
gates).

.. list-table:: Window levels, schematic, ``window`` bench at 1.71 and 1.89 V
   :header-rows: 1

   * - corner
     - bottom
     - centre
     - top
     - top to vdd
     - DAC supply current
   * - slow_cold
     - 0.545, 0.556 V
     - 0.954, 0.967 V
     - 1.375, 1.388 V
     - 0.335, 0.502 V
     - 88.5, 89.8 uA
   * - tt
     - 0.298, 0.309 V
     - 0.777, 0.790 V
     - 1.277, 1.290 V
     - 0.433, 0.600 V
     - 118.5, 119.8 uA
   * - fast_hot
     - 0.104, 0.110 V
     - 0.608, 0.619 V
     - 1.142, 1.158 V
     - 0.568, 0.732 V
     - 146.5, 149.1 uA

``window`` also finds the C-V midpoint of a ten-finger ``ladder_shunt`` by
bisection between 0 and 1.7 V and prints each level less the midpoint
(``center_offset_mv``, in mV, and ``bottom_offset`` and ``top_offset``).

.. list-table:: Supply sensitivity, mV per volt of vdd between 1.71 and 1.89 V, ``window``
   :header-rows: 1

   * - corner
     - bottom
     - centre
     - top
     - C-V midpoint
   * - slow_cold
     - 65
     - 71
     - 76
     - 74
   * - tt
     - 65
     - 68
     - 69
     - 71
   * - fast_hot
     - 34
     - 60
     - 84
     - 59

The midpoint moves with vdd because the well is on vdd and the threshold
carries the body effect. The centre tap follows it to within 3 mV/V at
every corner, so ``center_offset_mv`` changes by less than 1 mV over the
supply range.

.. list-table:: Replica against the varactor, schematic, at the corner's supply
   :header-rows: 1

   * - figure
     - slow_cold
     - tt
     - fast_hot
     - bench
   * - C-V midpoint of ten fingers
     - 0.969 V
     - 0.813 V
     - 0.650 V
     - ``window``
   * - bottom, centre and top less the midpoint
     - -0.425, -0.015, +0.405 V
     - -0.510, -0.029, +0.471 V
     - -0.540, -0.030, +0.508 V
     - ``window``
   * - share of the bank's capacitance swing at bottom and top
     - 1.3, 97.8 %
     - 1.5, 97.0 %
     - 1.3, 95.9 %
     - ``w2_sweep`` (one-off deck)
   * - phase range of the ladder pair
     - 222.6 deg
     - 213.8 deg
     - 202.6 deg
     - ``w2_steps`` (one-off deck)
   * - largest over mean phase step, ladder pair
     - 1.34
     - 1.32
     - 1.30
     - ``w2_steps`` (one-off deck)
   * - vtune settling within 10 mV, worst step
     - 3.33 us
     - 2.58 us
     - 1.87 us
     - ``vtune_settle``
   * - start-up after a 10 us ramp, at -40 and 85 C
     - 9.73, 9.76 us
     - 9.64, 9.68 us
     - 9.45, 9.66 us
     - ``window_startup``
   * - window span after start-up, at -40 and 85 C
     - 0.830, 1.102 V
     - 0.821, 1.087 V
     - 0.805, 1.048 V
     - ``window_startup``

``w2_sweep`` drives one ladder of ``cells/ladder.spice`` from an ideal
vtune in 10 mV steps and takes the phase of its S21 at 2.45 GHz with the
ten-finger ``ladder_shunt`` beside it. ``w2_steps`` drives both ladders
from the DAC at every code and adds the two phases. The worst step in
``vtune_settle`` is the one from code 63 to 0 at every corner.

At tt the centre tap sits 22 mV below the midpoint at -40 C, 29 mV below at
27 C and 37 mV below at 85 C (``window`` at tt with the temperature set),
so a table trimmed at 27 C moves by about one code at either end of the
temperature range.

.. list-table:: CPU time of one corner, user time of ``signoff sim``
   :header-rows: 1

   * - bench
     - slow_cold
     - tt
     - fast_hot
   * - ``window``
     - 9.8 s
     - 10.5 s
     - 6.5 s
   * - ``window_startup``, each temperature
     - 5.3 to 5.7 s
     - 5.6 to 5.7 s
     - 6.0 to 6.3 s
   * - ``vtune_settle``
     - 24.9 s
     - 22.8 s
     - 25.4 s
   * - ``w2_steps`` (one-off deck)
     - about 84 s
     - about 84 s
     - about 84 s

Replicas in triode at fast_hot
   With replicas of 0.15 um and the first cut's standard-Vt mirrors (8 um,
   l = 1 um), the window at fast_hot came up with a span of 0.24 V. The
   centre fell to 0.58 V while the mirror diodes stayed near 0.55 V, so
   neither replica had any voltage across it. Low-Vt mirrors of 32 um gave
   a window that tracked the C-V at every corner, but the large replica
   still had only 67 mV across it at fast_hot (58 mV at 1.71 V), about two
   thermal voltages, so its current depended on the nfet diode (``w2_probe``
   at fast_hot, nodes probed). At 64 um it has 95 mV (84 mV at 1.71 V). A
   replica ratio of 4 with a 62-unit rx gave 0.14 V but raised the loop
   current to 15 uA and the offsets with it, and was not kept.

Start-up release too weak at slow_cold
   With the low-Vt mirrors of 32 um, a low-Vt release of l = 0.5 um and
   w = 2 um did not overcome the pull-up at slow_cold. The kick node rested
   at 0.88 V, so the kick device drew current from the driver's gate. The top
   then sat at 1.53 V, 0.21 V above its level with the release fully on,
   and only 0.18 V below vdd (``w2_probe`` at slow_cold). The release now
   has the mirror's length and a quarter of its width, and the kick node
   rests near 10 mV at every corner.

Limit cycle with the wider mirrors
   With 64 um mirrors and the 1.8 pF loop capacitor, the loop had no stable
   operating point. ``window_startup`` never settled (span_end 0.60 to
   0.93 V at 40 us, startup_us 40), and a 20 uA, 1 us pulse into vtune at
   code 0 started a limit cycle of about 100 mV on the centre tap at every corner
   and at tt at -40 and 85 C (``w2_ring``, one-off deck). The operating point
   that ``window`` finds was the same as now, so a bench of operating points
   alone cannot see this. A capacitor of 2.7 pF left a ring that took 5 us
   to die out at tt and -40 C. With 3.6 pF a 50 uA, 1 us pulse recovers to
   within 0.5 mV in 1.4 to 1.8 us at every corner and at both temperature
   ends, against up to 18 us for the 32 um mirrors with 1.8 pF (fast_hot
   at -40 C).
   These runs were made on a state of the reference that is no longer in
   the history. Neither the circuit of commit a1be357 nor today's, each
   with 1.8 pF, holds a limit cycle; both ring and decay ("Window
   reference loop").

Tap rounding with whole units
   The C-V of the 0.15 um finger is wider than that of the 0.25 um one,
   and where it is steepest the ideal spacing is 0.9 to 1.2 units of the
   128-unit string. Whole units there alternate between one and two, and
   the counts rounded from the ideal spacing, averaged over the three
   corners, gave a largest step of 1.84 to 2.06 times the mean (fitted from
   ``w2_sweep`` and the levels of ``w2_probe``). The half unit of four
   resistors makes the ideal spacing 1.9 to 2.4 steps, and a search that
   moves single half units between neighbouring taps, judged on the worst
   corner, reaches 1.30 to 1.34. The ladder pair driven from the DAC
   confirms it (table above).

Top short of the C-V at fast_hot
   The upper tail of the C-V widens faster with temperature than the
   replica's offsets do. The capacitance reaches 97 % of its swing 0.37 V
   above the midpoint at slow_cold and 0.57 V above it at fast_hot, while
   the offsets grow by 26 % from slow_cold to fast_hot. With 54 units above
   the centre the top reached 94 % at fast_hot. With 61 units it reaches
   96 % there and 98 % at slow_cold, with 0.34 V left to vdd at slow_cold
   and 1.71 V. The extra range is about 3 degrees of the pair at fast_hot.

Sink headroom at fast_hot
   The bottom reaches 0.540 V below the midpoint at fast_hot (0.110 V at
   1.89 V and 0.104 V at 1.71 V), below the planned 0.50 V, so the sink's
   headroom costs no phase range. The sink there carries about 11 % less
   than eight times the replica current, against 5 % less at tt and 1 %
   more at slow_cold (from the string's voltage drops, ``w2_probe``), so
   only part of the shortfall comes from the sink's headroom at 0.11 V. The
   bottom also follows vdd by only 34 mV/V at fast_hot. The taps were fitted to the levels as
   simulated, so the shortfall is in the fit. The table below gives what a
   higher bottom would cost, with the top held at 1.158 V.

   .. list-table:: Phase range of the ladder pair at fast_hot against the bottom of the window, ``w2_sweep``
      :header-rows: 1

      * - bottom less the midpoint
        - -0.54 V
        - -0.50 V
        - -0.45 V
        - -0.40 V
        - -0.35 V
      * - phase range
        - 202.6 deg
        - 200.6 deg
        - 197.5 deg
        - 193.1 deg
        - 187.2 deg

Probe of the channel element on vtune
   The probe devices of ``ladder_shunt`` (a copy of every bank, 5040
   fingers on both ladders) now take vtune through a controlled source.
   With them on vtune directly, as before, the worst step at slow_cold took
   3.62 us instead of 3.33 us, and the 63 % time rose from 0.91 to
   1.06 us (``w2_settle_oldprobe``, a one-off copy of ``cells/ladder.spice``
   with the probe moved back onto vtune).

Other open points
   The window and the string current are not cut in standby yet (H1).
   Mismatch was not simulated. The centre tap sits 15 to 37 mV below the
   midpoint over the corners and temperatures run. ``calibrate``, ``tran``
   and ``model`` were not run with this window.

Phase DAC operating point
~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of ``phase_dac`` is found by direct Newton iteration at
every phase code and corner, in 13 to 42 iterations against the limit
itl1 = 200 of the sign-off configuration. Two changes made this possible.
The code buffers (``phase_dac_bit``) use a gate length of 0.18 um in place
of 0.15 um, and the window reference starts from a nodeset that lies above
its levels at every corner. The circuit of the window and its levels are
unchanged, and the start-up bench runs with uic, so it does not see the
nodeset.

.. list-table:: Nodeset of ``phase_dac_reference``
   :header-rows: 1

   * - node
     - nodeset
     - slow_cold level
     - fast_hot level
   * - top (tap 63)
     - 1.47 V
     - 1.375 V
     - 1.158 V
   * - center (tap 33)
     - 1.05 V
     - 0.954 V
     - 0.619 V
   * - bottom (tap 0)
     - 0.64 V
     - 0.545 V
     - 0.110 V
   * - sense
     - 0.97 V
     - 0.869 V
     - 0.500 V
   * - sense_small, vss_large
     - 0.51 V
     - 0.510 V
     - 0.405 V
   * - drive
     - vdd - 1.19 V
     - vdd - 1.19 V
     - vdd - 0.98 V
   * - fold
     - vdd - 1.22 V
     - vdd - 1.22 V
     - vdd - 1.06 V
   * - kick
     - 0.01 V
     - 0.008 V
     - 0.011 V

The string and replica nodes are set about 0.1 V above their highest level
(slow_cold_low_rc, centre at 0.965 V), and the mirror and loop nodes at
their slow_cold levels. If the reference or the string is changed so that a
level rises, the nodeset must be raised with it.

.. list-table:: Newton iterations for each of codes 0, 7, 21, 33, 42, 47, 55 and 63, ``dacop_codes`` (one-off deck ``w3_codes``, code levels 1.7 V)
   :header-rows: 1

   * - corner
     - before
     - codes in gmin stepping, before
     - after
   * - slow_cold
     - 104 865 41 72 47 842 790 845
     - 4
     - 28 20 22 22 23 16 16 18
   * - tt
     - 11 21 26 24 19 17 43 70
     - 0
     - 16 21 20 22 26 23 24 22
   * - fast_hot
     - 22 28 22 27 38 47 31 22
     - 0
     - 25 28 25 28 32 26 26 28
   * - slow_hot
     - 55 23 26 20 30 61 96 27
     - 0
     - 20 23 23 22 21 24 25 23
   * - fast_cold
     - 700 800 789 776 773 805 763 801
     - 8
     - 18 23 24 25 25 29 24 22
   * - fast_hot_1v71
     - 52 280 371 370 76 371 372 155
     - 5
     - 24 23 27 23 26 23 23 23
   * - slow_cold_low_rc
     - 653 747 762 729 745 600 471 536
     - 8
     - 30 17 29 26 25 16 16 18
   * - fast_hot_high_rc
     - 372 376 376 377 374 376 377 159
     - 7
     - 26 27 27 31 30 31 27 31

A count above 200 includes the gmin stepping that followed the failed
Newton iteration. The crossings were run through ``crossings/crossings.toml``.

.. list-table:: Newton iterations over all 64 codes after the change, one-off deck ``w3_all``
   :header-rows: 1

   * - corner
     - largest
     - mean
   * - slow_cold at 1.71 and 1.89 V
     - 35, 42
     - 22.7, 22.9
   * - tt at 1.71 and 1.89 V
     - 31, 33
     - 23.7, 23.5
   * - tt at -40 and 85 C
     - 28, 30
     - 18.9, 24.2
   * - fast_hot at 1.71 and 1.89 V
     - 29, 32
     - 24.9, 26.8
   * - slow_hot
     - 30
     - 24.0
   * - fast_cold
     - 34
     - 23.7
   * - fast_hot_1v71
     - 29
     - 24.9
   * - slow_cold_low_rc
     - 33
     - 22.9
   * - fast_hot_high_rc
     - 33
     - 28.2

No run in either table fell back to gmin stepping.

.. list-table:: Operating points in gmin stepping, ``grid`` at slow_cold
   :header-rows: 1

   * - log
     - before
     - after
   * - ``blocks_ladder0.log``
     - 16
     - 0
   * - ``blocks_ladder32.log``
     - 18
     - 0
   * - ``check.log``
     - 3
     - 2
   * - ``blocks_amplifier.log``
     - 1
     - 1

The two left in ``check.log`` are the amplifier's, at gain code 0 (see
below). ``grid`` at slow_cold took 35 s before and 23 s after (wall time on
a shared machine, load average 7 to 10), and its figures are
cascade_phase_error_deg = 0.0032, cascade_gain_error_db = 0.00016,
cascade_return_error_db = 0.00028, phase_shift_deg = 1.59,
s11_max_db = -13.3 and s22_max_db = -13.1. At tt and fast_hot the ladder
logs also hold no gmin stepping.

Window figures
~~~~~~~~~~~~~~

The levels are those of the window before the change to within 0.1 mV.

.. list-table:: Window levels, ``window`` bench at 1.71 and 1.89 V
   :header-rows: 1

   * - corner
     - bottom
     - centre
     - top
     - centre less the C-V midpoint
     - DAC supply current
   * - slow_cold
     - 0.545, 0.556 V
     - 0.954, 0.967 V
     - 1.375, 1.388 V
     - -15.4, -15.9 mV
     - 88.5, 89.8 uA
   * - tt
     - 0.298, 0.309 V
     - 0.777, 0.790 V
     - 1.277, 1.290 V
     - -29.1, -30.2 mV
     - 118.5, 119.8 uA
   * - fast_hot
     - 0.104, 0.110 V
     - 0.608, 0.619 V
     - 1.142, 1.158 V
     - -30.5, -30.5 mV
     - 146.0, 148.3 uA

The supply current at fast_hot is 0.5 to 0.7 uA lower than with the
0.15 um buffers (146.5 and 149.1 uA, ``window``), because the longer
devices leak less there. At slow_cold and tt it is unchanged.

.. list-table:: Supply sensitivity, mV per volt of vdd between 1.71 and 1.89 V, ``window``
   :header-rows: 1

   * - corner
     - bottom
     - centre
     - top
     - C-V midpoint
   * - slow_cold
     - 65
     - 71
     - 76
     - 74
   * - tt
     - 65
     - 68
     - 69
     - 74
   * - fast_hot
     - 34
     - 60
     - 84
     - 60

The midpoint at tt moves by 74 mV/V against 71 mV/V in the earlier notes
(0.8197 V at 1.89 V against 0.8193 V then). The window levels at both
supplies are as before, so the difference lies in the midpoint's part of
the bench and its ladder, which have changed since.

.. list-table:: Start-up, settling and temperature
   :header-rows: 1

   * - figure
     - slow_cold
     - tt
     - fast_hot
     - bench
   * - start-up after a 10 us ramp, at -40 and 85 C
     - 9.73, 9.76 us
     - 9.64, 9.68 us
     - 9.45, 9.66 us
     - ``window_startup``
   * - window span after start-up, at -40 and 85 C
     - 0.830, 1.102 V
     - 0.821, 1.087 V
     - 0.805, 1.048 V
     - ``window_startup``
   * - vtune settling within 10 mV, worst step
     - 3.33 us
     - 2.58 us
     - 1.87 us
     - ``vtune_settle``
   * - centre less the midpoint at -40 and 85 C
     -
     - -22.1, -37.0 mV
     -
     - ``window``

Every figure equals the one before the change. The transient of
``vtune_settle`` at tt took 10553 Newton iterations over 3644 time points,
against 10140 over 3738 with the 0.15 um buffers (one-off deck
``w3_settle_count``, a copy of the bench that prints ``rusage``).

Code buffers without Newton convergence at fast_cold
   With the reference replaced by ideal sources and the switch tree
   removed, the operating point still fell back to gmin stepping at every
   code at fast_cold. One ``phase_dac_bit`` alone does the same (237
   iterations, then gmin stepping), and so does a single nfet_01v8 of
   0.15 um that is on, with a 100 kohm load and with either width (1 and
   2 um). The pfet converges, and at the other five corners the buffer
   converges in 7 to 11 iterations. At 0.18 um the buffer converges in 10
   iterations at fast_cold. The four buffer devices now have a length of
   0.18 um, like the nfets of the transmission gates.

Reference started below its state at a cold corner
   The loop converges from a start near its own state, but the region from
   which Newton iteration reaches it is narrow below the state at cold
   corners and wide above it. With every reference node set to its
   slow_cold level the codes at slow_cold took 13 to 32 iterations. The tt
   levels failed at slow_cold and fast_cold, and so did a nodeset 50 mV
   below the slow_cold levels at slow_cold_low_rc, whose centre is 65 mV
   above it. A start 100 and 200 mV above converged at every corner tried,
   including fast_hot, where the centre sits 0.53 V below such a start. The
   nodeset of the centre alone was not enough at fast_hot, nor was one
   without the mirror nodes (fold, sense_small and vss_large), which
   needed gmin stepping at every code at fast_hot.

Loop node impedance and start-up branch not the cause
   A resistor of 1 Mohm between drive and fold left 7 codes of 8 in gmin
   stepping at slow_cold, and one of 30 kohm, far too low for the loop's
   accuracy, still left 3 (ideal resistors, for the test), and without the start-up branch the loop needed gmin stepping
   at 7 codes. With the top driver replaced by a fixed 85 uA source the
   codes converged (at most 184 iterations at slow_cold), so the difficulty
   lies in the closed loop's start and not in a single device. No resistor
   was added, so the loop's accuracy is as before.

Amplifier operating point at gain code 0 (open, not in this block)
   ``da_amplifier`` alone falls back to gmin stepping at gain code 0 at
   slow_cold (373 iterations), at code 31 at fast_cold, and at codes 0 and
   31 at fast_hot (one-off deck ``w3_ampop``). These are the two points left in
   ``check.log`` at slow_cold (with every gain code set to 31 the seven
   points of the check converge in 20 to 50 iterations), the 32 of
   ``blocks_amplifier.log`` and the 7 of ``check.log`` at fast_hot. The bias
   DAC's code buffer (``bias_dac_buffer``) uses the same 0.15 um nfets that
   fail at fast_cold, which likely explains the fast_cold point. The cause
   at slow_cold and fast_hot was not traced.

Other open points
   ``calibrate``, ``tran`` and ``model`` were not run with this change.
   Mismatch was not simulated.

N-well bias of the varactor banks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The n-wells of both ladders' varactor banks and of the window reference's
replica fingers sit on vwell, an output of phase_dac. The reference's top
driver xsource feeds the node lift, 20 string units (40 res_high_po of the
string's own size) above the window's top tap. vwell is lift through a
2 kohm res_high_po into a 5 pF MIM decap, and the replica wells take vwell.
Each ladder takes vwell through its own 2 kohm res_high_po into a 157 pF
MIM decap (bank_well, 280 by 280 um), which is the banks' RF ground. Both
resistors were 20 kohm until the downward step of the ``tran`` bench
showed the wells lagging ("Phase at the end of a dwell after a downward
step"). No DC current flows
into the wells apart from junction leakage, so vwell equals lift.

The offset above the top is the string current times 20 units. It grows with
the window's span, and so with temperature, and needs no amplifier or
start-up circuit of its own. The string current is set by the reference loop
and not by vdd, so vwell moves with vdd only through the loop's finite gain.

.. list-table:: Window and n-well bias, ``window`` bench at the corner's supply
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - window bottom, centre, top
     - 0.275, 0.752, 1.250 V
     - 0.528, 0.934, 1.353 V
     - 0.094, 0.566, 1.066 V
   * - vwell
     - 1.413 V
     - 1.491 V
     - 1.230 V
   * - vwell less the window's top (row ``well_margin``, 0.1 V or more)
     - 0.163 V
     - 0.137 V
     - 0.164 V
   * - vdd less vwell (row ``window_headroom``, 0.2 V or more)
     - 0.387 V
     - 0.219 V
     - 0.660 V
   * - change of vwell from 1.71 to 1.89 V (row ``well_supply``, 10 mV or less)
     - 0.62 mV
     - 0.74 mV
     - 0.52 mV
   * - centre tap less the C-V midpoint (row ``window_center_tracking``)
     - -27.0 mV
     - -13.9 mV
     - -29.1 mV

At slow_cold the window moved down by 20 mV (top 1.375 to 1.353 V) when the
wells left vdd, because the smaller reverse body bias lowers the replicas'
threshold. The centre tap still tracks the bank's C-V midpoint, since the
replicas carry exactly the banks' well bias.

Phase change with the supply
   With the wells on vdd the calibrated phase moved by 4.55 deg at
   slow_cold, 4.02 deg at fast_hot and 2.11 deg at tt when the table trimmed
   at the corner was replayed at 1.71 and 1.89 V (``calibrate``). The change
   was largest at phase code 0, about 23 deg/V, and fell to about 2.5 deg/V
   at code 63. Below threshold the surface under the gate is pinned near the
   diffusions' potential, so the depletion capacitance is set by the well
   less vtune, and with the well on vdd it followed vdd. The window tracks
   the threshold through its replicas, but where the C-V is flat in vtune no
   window can cancel the depletion part. The wells now sit on vwell, which
   moves by less than 1 mV over the supply range (table above).

   .. list-table:: ``calibrate`` in the CI run of 85e735c
      :header-rows: 1

      * - figure
        - tt
        - slow_cold
        - fast_hot
      * - replay_phase_change_deg (row 3 or less)
        - 0.19
        - 0.36
        - 0.37
      * - replay_relative_phase_change_deg
        - 0.068
        - 0.158
        - 0.114
      * - replay_s21_min_db
        - -0.41
        - 2.71
        - -0.81
      * - replay_s21_spread_db
        - 0.43
        - 0.47
        - 0.35
      * - phase_range_deg
        - 202.7
        - 213.5
        - 184.8
      * - phase_step_ratio
        - 1.30
        - 1.32
        - 1.52
      * - phase_rms_error_deg, phase_peak_error_deg
        - 3.27, 6.52
        - 2.07, 4.64
        - 5.00, 8.56
      * - s21_min_db, s21_spread_db
        - -0.21, 0.43
        - 2.34, 0.47
        - -0.18, 0.35
      * - gain_overlap_db
        - 6.45
        - 5.79
        - 5.57
      * - calibrated_return_max_db
        - -13.73
        - -13.49
        - -12.73
      * - cascade_phase_error_deg, cascade_gain_error_db
        - 0.0042, 0.00047
        - 0.0085, 0.0012
        - 0.0033, 0.00043

   The phase range fell from 210 to 203 deg at tt, from 218 to 213 deg at
   slow_cold and from 200 to 185 deg at fast_hot, because the smaller
   reverse body bias lowers the banks' threshold and the depletion
   capacitance at code 0 rises. The RMS error against even steps rose to
   3.27 deg at tt and 5.00 deg at fast_hot. The taps were not refitted to
   the new well bias, because the step ratio holds with margin, and a refit
   is left for when the phase DAC is drawn.

Wells shared between the two ladders
   With both ladders' wells on one node with 30 pF, the output ladder's
   depletion current reached the input ladder's wells. ``calibrate`` stopped
   at tt because its cascade of ladder and amplifier two-ports missed the
   whole circuit by 1.47 deg and 0.039 dB in S21, against 0.05 deg and
   0.01 dB. Each ladder now has its own isolation resistor and decap. A
   resistor of 200 kohm in place of 20 kohm left the miss unchanged, so the
   remaining coupling does not pass through vwell. It scales with the well
   decap's reactance, and the likely path is the p+ junctions to vtune, which
   joins both ladders. The decap was raised until the ``grid`` bench's check
   (0.05 deg, 0.01 dB) held with margin at every corner.

   .. list-table:: Cascade against the whole circuit, ``grid`` bench
      :header-rows: 1

      * - well decap a ladder
        - corner
        - S21 phase
        - S21
        - S11 and S22
      * - 20 pF
        - tt
        - 0.030 deg
        - 0.0035 dB
        - 0.019 dB
      * - 80 pF
        - tt
        - 0.010 deg
        - 0.0011 dB
        - 0.0054 dB
      * - 80 pF
        - slow_cold
        - 0.014 deg
        - 0.0028 dB
        - 0.013 dB
      * - 80 pF
        - fast_hot
        - 0.0096 deg
        - 0.0010 dB
        - 0.0064 dB
      * - 157 pF
        - slow_cold
        - 0.010 deg
        - 0.0015 dB
        - 0.0068 dB

   The two 157 pF decaps take 0.16 mm2 of MIM. A decap on vtune might be
   cheaper but would slow vtune_settle, and was not tried.

Operating point at fast_hot
   The well nodes and lift are high-impedance nodes in a loop with positive
   feedback through the replicas' body effect (gain about 0.25). From 0 V the
   operating point of phase_dac needed gmin stepping at fast_hot. Nodesets
   on lift, vwell and bank_well removed it from the ladder jobs at every
   corner, and the reference's nodesets now lie above every corner's level
   (1.6 V on lift and vwell). In the whole circuit at fast_hot every
   operating point still goes into gmin stepping, because of the
   amplifier's bias loop, and with the new nodes ngspice's dynamic gmin
   stepping fails at a few points and hands over to true gmin stepping,
   which completes. spicerun voided such runs on the warning line. It now
   voids a run only when source stepping fails or ngspice falls back to a
   transient operating point, which is where a failed solution ends
   (``tests/run_decks.test``). ``calibrate`` at fast_hot then runs to its
   end.

   The amplifier's part was first put down to the 0.15 um code buffers of
   the bias DAC. On the resized amplifier the cause is the extracted bias
   reference, and the buffers are now 0.18 um anyway (section "Code
   buffers" under "Amplifier and bias DAC").

Other benches
   .. list-table:: Final netlist
      :header-rows: 1

      * - figure
        - tt
        - slow_cold
        - fast_hot
        - bench
      * - settle_us (row 5.4 us or less)
        - 2.37 us
        - 3.07 us
        - 1.93 us
        - ``vtune_settle``
      * - c_ratio, c_monotonic
        - 2.22, 1
        - 2.33, 1
        - 2.05, 1
        - ``varactor``
      * - s11_max_db, s22_max_db
        - -14.15, -13.19 dB
        - -13.35, -13.10 dB
        - -14.32, -12.17 dB
        - ``grid``
      * - phase_shift_deg (row phase_vs_gain)
        - 1.52
        - 1.57
        - 1.85
        - ``grid``
      * - s11_worst_db, s22_worst_db, phase_pair_deg
        - -13.64, -14.20 dB, 205.2 deg
        - not run
        - not run
        - ``ladder``

   ``varactor_branch`` at tt gives c_shift_ff 0.0073 fF (row 0.1 fF). The
   ``model`` bench at tt, whose bank characterisation now carries the
   ladder's well resistor and decap, gives 0.245 deg and 0.040 dB against
   the transistors, 0.467 deg and 0.095 dB at the band edges and a model
   phase range of 202.4 deg.

   ``window_startup`` at tt (``--at temp=-40`` and ``temp=85``) settles in
   8.73 and 8.39 us, with a span of 0.816 and 1.062 V and vwell 0.136 and
   0.179 V above the top.

Window reference loop
~~~~~~~~~~~~~~~~~~~~~

The window reference is a loop. The top driver xsource feeds lift and the
string, the centre tap and rx set the two replica currents, their mirrors
and the fold meet at drive, and drive is the driver's gate. The loop
capacitor xloop on drive, with xzero in series, sets the dominant pole. At
code 0 the switch tree puts vtune, and with it both ladders' decaps, on the
string's bottom, which a current sink holds, so the string's level moves
with the charge on those decaps and the loop has a second slow pole there.
Without xzero, code 0 is the worst case. The large replica's mirror and
xsink close a local loop through the string's level that does not pass the
driver's gate, so the measurement below takes it closed.

``loop_window`` breaks the loop at the gate of xsource in a copy of the
netlist that signoff hands to the bench, so the probed circuit cannot drift
from the simulated one. It inserts a voltage source in series with the gate
and a current source into drive (``loopgain::break_at``), runs one AC sweep
with each (1 kHz to 10 GHz, 20 points a decade), and combines the two
return ratios by Middlebrook's formula, T = (Tv Ti - 1)/(Tv + Ti + 2)
(``loopgain::from_probe``). Only the gate of xsource loads the load side of
the probe, so no reverse path escapes the formula. Both ladders sit on
vtune and vwell with their ports terminated. The cases are phase codes 0,
32 and 63 at the corner's supply and code 0 at 1.71 and 1.89 V, each at the
corner's temperature, -40 and 85 C. The bench prints the least margin with
its unity-gain frequency and gain margin, and the least margin at each
temperature and each code (row ``window_loop_margin``, 60 degrees or more).

.. list-table:: Least phase margin, ``loop_window``
   :header-rows: 1

   * - corner
     - before (phase DAC of commit 951a441)
     - after (commit f77c0bb)
     - after, code 0 alone
   * - tt
     - 67.6 deg at 4.32 MHz (code 0, -40 C, 1.89 V)
     - 84.9 deg at 1.70 MHz (code 32, 85 C)
     - 95.2 deg at 5.54 MHz (-40 C, 1.89 V)
   * - slow_cold
     - 69.6 deg at 3.49 MHz (code 0, -40 C, 1.89 V)
     - 86.5 deg at 1.31 MHz (code 32, 85 C)
     - 98.2 deg
   * - fast_hot
     - 66.4 deg at 5.40 MHz (code 0, -40 C)
     - 82.4 deg at 1.92 MHz (code 32, 85 C)
     - 92.7 deg

After the change the gain margin is 11.9 dB or more in every case at tt.
The design review's finding J5 gives 48 degrees at 8.2 MHz at tt for the
design of commit a1be357, whose well path had 20 kohm in place of 2 kohm.
The same bench on that design gives 43.6 degrees at 7.99 MHz at tt, 27 C
and code 0 (41.5 degrees at -40 C), and 77 to 86 degrees at codes 32 and
63. The 2 kohm well path of commit 96aa6af loads lift with the wells'
decaps through a lower resistance, which halved the unity-gain frequency
and had already raised the margin to the 66 to 70 degrees of the table.

Zero in the loop capacitor
   A res_high_po of 0.35 by 6 um (xzero) sits in series with the 3.6 pF
   MIM. Its zero lies near the unity-gain frequency at code 0 and lifts the
   margin there by about 28 degrees at tt, and code 32 becomes the worst
   case. The length was chosen from a sweep at tt, each point a full
   ``loop_window`` run in a scratch copy of the generator of commit 9f45dcf,
   which has no xclamp. xclamp moves these figures by under 0.4 degrees.

   .. list-table:: Length of xzero, ``loop_window`` at tt, 3.6 pF
      :header-rows: 1

      * - length
        - least margin
        - unity-gain frequency
        - gain margin
      * - none
        - 67.6 deg
        - 4.32 MHz
        - 12.8 dB
      * - 4 um
        - 80.9 deg
        - 1.69 MHz
        - 21.4 dB
      * - 6 um (kept)
        - 85.1 deg
        - 1.71 MHz
        - 18.8 dB
      * - 8 um
        - 89.2 deg
        - 1.74 MHz
        - 16.8 dB
      * - 12 um
        - 71.9 deg
        - 12.5 MHz
        - 7.1 dB
      * - 24 um
        - 18.8 deg
        - 20.7 MHz
        - 2.1 dB

   Beyond about 8 um the gain above the zero flattens near 0 dB and the
   crossing moves out past the mirror poles. A third less or more
   resistance (4 and 8 um) keeps 80.9 and 89.2 degrees.

Capacitor tolerance and mismatch
   The MIM capacitance is taken as at most 20 % low, more than three sigma
   of the kit's mismatch parameter for the MIM (2.8 % a sigma), with room
   for the cap corners. With xloop at 48 by 30 um (2.88 pF) the least
   margin is 84.7 degrees at tt and 82.4 degrees at fast_hot (scratch copy
   of commit f77c0bb). Under the kit's mismatch, ten fixed-seed samples at
   tt give 83.4 to 86.7 degrees (sigma 1.1 degrees), with code 0 at 94.0
   degrees or more (``loop_window`` with a scratch samples row, the
   netlist of commit f77c0bb).

Check against a transient
   ``window_ring`` (run by hand, no row) puts a 20 uA, 1 us current pulse
   into vtune at code 0 with both ladders attached and saves the centre
   tap. On the design of commit a1be357 with half the loop capacitor,
   where ``loop_window`` gives 16.6 degrees at tt and 27 C with the
   unity-gain frequency near 13 MHz, the centre tap rings at 12.5 MHz after
   the pulse's edge, with swings of 5.0, 2.8, 1.5 and 0.6 mV on successive
   half cycles. With the full capacitor (43.6 degrees) it overshoots and
   rings for about one and a half cycles. At commit f77c0bb it rises by
   3.2 mV and decays with no second extremum (``window_ring`` at tt on
   each).

Limit cycle at half the capacitor
   The comment in the generator recorded a limit cycle of about 100 mV
   with half the loop capacitor, and the note "Limit cycle with the wider
   mirrors" above gives the runs of that time. It was not reproduced on any
   state of the circuit still in the history. Each of the following is a
   short run of ``window_ring`` (or of a copy of it without the ladders)
   or of ``window_startup`` in a scratch copy:

   * the circuit of commit 951a441 with 1.8 pF. ``loop_window`` gives 43.1
     to 48.3 degrees at tt. The pulse into the unloaded vtune rings for a
     few cycles and decays within 0.5 us at tt, slow_cold and fast_hot.
     The kick node stays below 13 mV and drive moves by less than 50 mV,
     so neither the start-up device nor slewing takes part.
   * the same with the replicas' wells on vdd, as they were when the cycle
     was recorded, which removes the second loop through the replicas' body
     effect. ``window_startup`` settles in 9.7 us at tt.
   * the design of commit a1be357 with 1.8 pF (10.4 to 17.0 degrees at tt
     and fast_hot). The pulse with both ladders attached rings and decays
     at tt, slow_cold and fast_hot, and ``window_startup`` settles in 8.5 us
     at tt.
   * the circuit of commit 951a441 with 1.8 pF and the weak start-up
     release of before (0.5 by 2 um). The release no longer overcomes the
     pull-up, the kick device holds drive near 0.05 V and the loop stays
     saturated with the centre tap 80 mV high at tt, as the note "Start-up
     release too weak at slow_cold" describes. This is a stuck state and
     not a cycle.

   The recorded cycle therefore belonged to an intermediate state that the
   history does not hold, and no run here shows slewing, a second loop or
   the kick device sustaining one. The generator's comment now describes
   the zero instead.

Downward vtune step and the drive clamp
   On a step from 63 to 0 the banks' charge enters the string at the
   bottom tap, which rises from 0.28 to 0.88 V at tt. The loop drives drive
   to 1.69 V, which cuts xsource, and the loop capacitor then slews back
   for about a microsecond while the sink drains the string. The top tap
   falls 0.34 V and lift 0.42 V below their levels, vwell follows lift down
   by 0.28 V and recovers through the well path with a time constant of
   about 1.6 us (``window_steps`` at tt with the lift and drive nodes
   saved, scratch copy of commit 9f45dcf).

   xclamp, a low-threshold pfet of 4/1 um from drive to vss with its gate
   on fold and its well on drive, conducts once drive rises far above
   fold, so the gate returns from a lower level. It is off at the operating
   point. It moves the window's top by 1.1 mV and vwell's change over the
   supply range from 0.52 to 0.69 mV at fast_hot, and nothing at tt and
   slow_cold (``window``, commit f77c0bb). A 2/0.5 um device helped more
   but moved the top by 7 mV at fast_hot through its leakage.

   ``window_steps`` steps the phase code from 0 to 63 at 1 us and back to 0
   at 13 us with both ladders attached, and prints the time after each step
   until the bottom, centre and top taps and vwell stay within 5 mV of their
   level 11.9 us after the step (row ``window_steps_settled``, at most the
   5.4 us dwell of ``tran``). The taps settle within 4.93 us at every
   corner, but vwell does not, so the row is missed at every corner and
   stays open until the well path is resized with the loaded start-up.

   .. list-table:: Settling within 5 mV, ``window_steps`` at commit f77c0bb
      :header-rows: 1

      * - corner
        - taps, 0 to 63 and 63 to 0
        - vwell, 0 to 63 and 63 to 0
        - vwell 63 to 0 at commit 951a441
      * - tt
        - 1.54, 3.80 us
        - 4.74, 7.00 us
        - 7.39 us
      * - slow_cold
        - 1.79, 4.93 us
        - 5.57, 8.49 us
        - 8.53 us (commit 9f45dcf)
      * - fast_hot
        - 2.21, 4.65 us
        - 4.35, 6.67 us
        - 7.31 us (commit 9f45dcf)

   The loop changes were compared on the two figures that the open rows
   ``tran_phase_tracking`` and ``tran_small_signal`` depend on: the phase
   error of ``tran`` at slow_cold, set at code 32 after the step from 63,
   and ``well_shift_mv`` of ``vtune_settle`` at slow_cold, the largest
   offset of vwell one dwell after any of its steps. Each variant is a
   scratch copy of the generator, and the last column is ``window_steps``
   at tt.

   .. list-table:: Loop variants against the downward step, slow_cold
      :header-rows: 1

      * - loop capacitor, xzero, xclamp
        - least margin at tt
        - tran phase_error_deg
        - well_shift_mv
        - vwell settling, 63 to 0, tt
      * - 3.6 pF, none, none (commit 951a441)
        - 67.6 deg
        - 3.123
        - 31.9 mV
        - 7.39 us
      * - 3.6 pF, 6 um, none (commit 9f45dcf)
        - 85.1 deg
        - 3.138
        - 31.3 mV
        - 7.40 us
      * - 3.6 pF, 4 um, none
        - 80.9 deg
        - 3.134
        -
        - 7.40 us
      * - 4.5 pF, 4 um, none (commit f5c552d)
        - 80.7 deg
        - 3.120
        - 33.5 mV
        - 7.65 us
      * - 4.5 pF, 4 um, 4/1 um
        -
        -
        - 33.3 mV
        -
      * - 2.7 pF, 8 um, none
        - 83.3 deg
        - 3.165
        -
        - 7.16 us
      * - 3.6 pF, 6 um, 2/0.5 um
        - 85.4 deg
        -
        - 29.4 mV
        - 6.92 us
      * - 3.6 pF, 6 um, 4/2 um
        - 84.6 deg
        - 3.138
        - 31.0 mV
        - 7.09 us
      * - 3.6 pF, 6 um, 4/1 um (commit f77c0bb)
        - 84.9 deg
        - 3.139
        - 30.5 mV
        - 7.00 us

   The phase error moves by under 0.05 degrees over all of them. That is
   about the 0.1 mV by which vtune at code 32 differs between the runs
   (0.92498 to 0.92509 V) at about half a degree a mV, the size of the
   bench's reltol of 1e-4 on a 0.93 V node, so none of them helps the row.
   The larger loop capacitor, which gives the least phase error, leaves the
   wells lower after the step from 63 to 0. The kept zero of 6 um gives the
   most phase margin among the variants whose phase error stays within
   0.016 degrees of the design before (3.139 against 3.123 degrees, and
   0.1143 against 0.1137 dB for ``tran_small_signal``), and the clamp
   lowers ``well_shift_mv`` from 31.9 to 30.5 mV and the wells' settling
   at tt from 7.39 to 7.00 us (``tran`` at slow_cold, commit f77c0bb and
   the phase DAC of commit 951a441).

The window rows hold after the change (``window`` at tt, slow_cold and
fast_hot, commit f77c0bb). At tt and slow_cold every figure equals the
table "Window and n-well bias" above to the digits printed there, and at
fast_hot the top is 1.067 V, vwell 1.232 V, the well margin 0.164 V, the
headroom 0.658 V and the centre offset -28.8 mV. ``window_startup``
settles in 8.74 us at tt, 9.59 us at slow_cold and 7.89 us at fast_hot,
the worse of -40 and 85 C at each, and ``vtune_settle`` settles in
2.23 us at tt and 3.02 us at slow_cold (commit f77c0bb), against 2.37 us
at tt in the table "Other benches" above and 3.05 us at slow_cold on the
phase DAC of commit 951a441.

.. list-table:: CPU time at tt
   :header-rows: 1

   * - bench
     - user time
     - commit
   * - ``loop_window``
     - 17.3 s
     - f77c0bb
   * - ``loop_bias_mirror``
     - 9.7 s
     - 9f45dcf
   * - ``loop_bias_reference``
     - 9.5 s
     - 9f45dcf
   * - ``window_steps``
     - 23.6 s
     - f77c0bb

Stacked-gate varactor, replaced
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design before the rework drew each finger as three 0.15 um gates in
series over two uncontacted islands, with both ends of the stack on the
bank's control node. Its islands floated at V_DS = 0, so its capacitance
had two branches picked by a microvolt (finding G1 of the design review),
and it was replaced by the contacted fingers above. Its notes follow as
they were written.

Each varactor finger is drawn as three 0.15 um gates in series over one
active area, 2 um wide, and the netlist holds exactly those devices
(``ladder_stack``). The two inner islands are 0.21 um long and carry no
contact. Their length is the poly spacing of rule poly.2 in Magic's sky130A
technology file. That file's poly.7 (0.25 um of diffusion beyond a gate)
applies at the outer ends only. A test stack of bare diffusion and poly
with 0.21 um islands and 0.29 um ends raises no poly rule in Magic's full
DRC, while 0.20 um islands fail poly.2 and 0.20 um ends fail poly.7. Each island's area and perimeter
is split between the two devices that share it, and perimeters include the
gate edge, as the cards' permod = 1 expects. A bank (``ladder_varactor``)
holds the stack, its isolation resistor and its decap. The gate-poly
resistance is a model element in ``ladder_shunt``, one level above the bank.

The banks tune as follows (``varactor`` bench, first-section bank of 76
fingers with its gate resistance, schematic).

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
   * - ratio
     - 2.50
     - 2.55
     - 2.42
   * - least Q
     - 5.79
     - 5.40
     - 6.08
   * - Q over the channel estimate at codes 48, 56, 63
     - 1.46, 1.34, 1.27
     - 1.58, 1.39, 1.29
     - 1.40, 1.30, 1.24
   * - C monotonic in code
     - 1
     - 1
     - 1

One ladder alone between 50 and 100 ohm ports over all 64 codes, 2.40 to
2.50 GHz, gives the figures below at tt. The stacked rows come from the
``ladder`` bench. The single-gate rows are one-off runs of the same deck
with each stack replaced by one 0.45 um device of the same width, which the
kit's quasi-static cards show without channel loss, so their loss is too
low. The first-cut banks are 62, 41 and 26 fingers with decaps of 8 times
the bank's largest capacitance.

.. list-table::
   :header-rows: 1

   * - varactor and banks
     - worst S11
     - worst S22
     - phase a ladder
     - loss at codes 0, 32, 63
   * - stack, 76, 50, 32 fingers
     - -22.1 dB
     - -18.2 dB
     - 75.8 deg
     - 1.23, 3.47, 2.32 dB
   * - stack, first-cut banks
     - -15.0 dB
     - -17.4 dB
     - 70.5 deg
     - 1.18, 3.18, 2.12 dB
   * - single 0.45 um gate, 76, 50, 32 fingers
     - -6.7 dB
     - -7.7 dB
     - 105.0 deg
     - 1.84, 1.12, 1.74 dB
   * - single 0.45 um gate, first-cut banks
     - -5.5 dB
     - -6.4 dB
     - 96.1 deg
     - 2.16, 1.20, 1.62 dB

The ladder pair loses the following (``ladder`` bench, twice one ladder's
loss at 2.45 GHz, schematic). The amplifier's gain range must cover the
spread.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0
     - code 32
     - code 63
     - worst (code)
     - spread
   * - tt
     - 2.46 dB
     - 6.94 dB
     - 4.64 dB
     - 7.50 dB (34)
     - 5.05 dB
   * - slow_cold
     - 2.44 dB
     - 2.71 dB
     - 4.86 dB
     - 7.95 dB (41)
     - 5.51 dB
   * - fast_hot
     - 2.49 dB
     - 6.23 dB
     - 4.48 dB
     - 7.23 dB (27)
     - 4.75 dB

Parameters inside a subcircuit
   A ``.param`` line inside the varactor subcircuit gave "Mismatch: 7 formal
   but 1 actual params" and "Undefined parameter [swx_nrds]" under the
   compatibility mode that the benches run in. Every size is now written
   inline from the subcircuit's ``fingers`` parameter.

Plot names in control loops
   ngspice numbers its plots across analysis types (op1, op2, ac2, op3), so
   ``acN.x`` picked the wrong runs in the varactor bench. Each result is
   copied into vectors of the first plot as it is made.

Varactor that no layout had
   The first banks stood three 0.15 um devices with no inner junction area
   for one 0.45 um channel, and 100 Mohm model elements held the inner
   nodes at the channel ends' potential, because the simulator's gmin alone
   let them drift toward VDD at -40 C and move the phase at the low codes
   by about 1 degree. No layout has that structure, so phase range, S11,
   S22 and the calibration rested on a C-V that could not be built. One
   drawn 0.45 um gate was no way out, because the kit's quasi-static cards
   show no channel loss for it and its 80 to 402 fF range mismatches the
   first-cut ladder (S11 of -5.5 dB, table above). The stack above replaces
   it. Its islands carry their junctions and the hold elements are gone. On
   the same 62 fingers and decap it tunes from 180 to 461 fF at tt against
   176 to 461 fF for the split channel (one-off sweep of the bank over the
   64 codes).

Inner islands at -40 C
   With the channel off, each island settles where the off channel's
   current meets its junction's. At slow_cold the islands sit 0.36 V above
   the channel ends at code 0 and follow them from about code 24 (operating
   point of one stack alone). The capacitance stays monotonic in code at
   every corner (``varactor``).

Operating point at slow_cold with the island junctions
   The whole circuit's operating point fell back to gmin stepping at phase
   code 47 for every gain code at slow_cold (32 points of ``grid``) and at
   8 points of ``calibrate``, where the direct Newton solution needs more
   than ngspice's default limit of 100 iterations (itl1). The same sweep
   with zero island junction area converges directly, so the junctions
   cause it. gmin stepping reaches the same solution: with itl1 = 200,
   ``calibrate`` at slow_cold converges directly at every point and prints
   the same figures to five digits, and the first 200 points of ``grid``'s
   sweep of phase codes 32 to 47, which hold all of its failing points,
   converge directly too. The sign-off configuration's simulator options
   now carry itl1=200.

Return loss worst at code 0
   With each section's banks centred on the geometric mean of their
   capacitance range (62, 41 and 26 fingers), the whole circuit's worst S11
   and S22 were -13.2 and -12.5 dB at tt, -13.3 and -13.1 dB at slow_cold
   and -12.9 and -11.2 dB at fast_hot, always at phase code 0 and gain code
   31, against -20 to -26 dB at code 63 (one-off sweeps of the whole
   circuit at gain codes 0 and 31 and ten phase codes). The sections are
   only about 30 to 76 degrees long over the codes, well short of a quarter
   wave, so they match the 50 to 100 ohm step worst where they are
   shortest. Banks 1.22 times wider (76, 50 and 32 fingers) balance codes 0
   and 63, and ``grid`` gives -16.9 and -16.6 dB at tt, -16.2 and -17.0 dB
   at slow_cold, and -17.2 and -14.9 dB at fast_hot. Wider banks also
   lengthen the ladders, so the calibrated range rose from about 140 to
   151, 153 and 146 degrees at tt, slow_cold and fast_hot (``calibrate``)
   and the pair's worst loss by about 0.6 dB.

Decaps against vtune settling
   With the wider banks and decaps of 8 times each bank's largest
   capacitance, vtune took 5.33 us to settle within 10 mV on the 0 to 32
   step at slow_cold (``vtune_settle``), against the 5.4 us dwell of the
   transient. Decaps of 6 times bring it to 4.10 us (3.30 us at tt and
   2.74 us at fast_hot), with a time constant of 0.68 us at slow_cold.
   The larger series decap share costs 2 % of the bank's ratio. Each
   ladder now carries 31 pF of decap.

Mid-code loss above the plan (closed by the contacted fingers)
   Near threshold the varactor Q is 5.4 to 6.1, not 8 (``varactor`` at the
   three corners), so the pair's worst loss is 7.2 to 8.0 dB (table above)
   against 5.5 dB in the plan. The amplifier's gain at code 31 covers it,
   and the calibrated S21 stays at -0.17 dB or more (``calibrate`` in the
   CI run, extracted core). The loss spread of 4.75 to 5.51 dB is what the
   amplifier's gain range must cover.

Tuning ratio and the 180 degree stretch row (closed by the contacted fingers)
   The stack's bank ratio is 2.42 to 2.55, and the calibrated range is 146
   to 153 degrees, so the 180 degree stretch row is missed. More range at
   this ratio needs electrically longer ladders (more cells, or wider banks
   with larger inductors), and the loss grows with the phase. Scaled in
   proportion from the tt figures, 180 degrees would cost a worst pair
   loss near 8.9 dB and a spread near 6 dB, which the amplifier does not
   cover today.

Slow settling at mid-rail
   Standard-Vt transmission gates of 4 um took 14.4 us to settle within
   10 mV on a 0 to 32 step at slow_cold, while the 0 to 63 step took only
   4 us (``vtune_settle`` at slow_cold). Low-Vt gates of 8 um bring the
   worst step to 4.25 us, and the
   ``vtune_settle`` bench now includes the 0 to 32 step.

Varactor Q against the channel estimate
   The simulated Q is 1.24 to 1.58 times the R_sheet L / (12 W) estimate
   (``varactor`` at the three corners, codes 48, 56 and 63). The estimate
   sends all of the capacitance through the channel, overlap, junction and
   depletion included. The quasi-static cards also treat each 0.15 um
   segment as lumped, so the three segments give R/13.5 in place of the
   R/12 of one distributed channel, and the loss inside each segment,
   about a ninth of the channel's loss, is not simulated.

Body network sets the depletion Q
   The kit's cards use rbodymod = 1 with a fixed body network per
   instance, which sets the depletion Q whatever the well, 52 for a bank
   of 62 fingers and 43 for one of 76 (``varactor``, code 0). It is
   noted, not corrected.

Behavioural model
-----------------

The Verilog-A model replaces each block of the phase shifter by its
small-signal equivalent at 2.45 GHz. ``ladder_cell`` is a series inductor L
with the loss R = 2 pi f0 L / Q of its Q at f0 = 2.45 GHz, as ``ind_q10``
has, and a shunt C and G at its out node. ``da_stage`` is a common-source
stage between its gate and drain pins:

.. code-block:: text

   I(g) = (g_in + j w C_in) V(g) + j w C_gd (V(g) - V(d))
   I(d) = g_m (1 - j w tau) V(g) + (g_out + j w C_out) V(d) + j w C_gd (V(d) - V(g))

where tau is the first-order delay of g_m. Both modules are linear and
continuous-time, and ``make model`` compiles them with OpenVAF into
``build/model``.

Each loss makes its thermal noise: white_noise of 4kTR on the inductor's R,
and of 4kTG on the shunt G, g_in and g_out wherever they are positive, at
the circuit's temperature. g_m's channel noise is not modelled, so the
model's .noise is a lower bound. Between noiseless 50 ohm terminations at
1 kHz and 27 C, one ``ladder_cell`` with G = 10 mS reads the same output
noise as a kit-free R and G network of the same values (2.6805e-10 V/rtHz
in both, scratch deck on the model of commit a0359d2), where before it
read none. No bench runs .noise on the model.

The ``model`` bench fills them at the corner it runs, from its own
simulations of the blocks on the same models and netlists as the
transistor benches:

- Each ladder section's cell (76, 50 and 32 fingers) is driven on its line
  pin with the far end of its inductor open, and vtune comes from the
  phase DAC. C and G at 2.45 GHz are taken at all 64 phase codes. The
  blocking capacitor and its wire load are taken as a two-port.
- The extracted core is held at its operating point through a bias tee on
  each of its 20 RF pins, and each pin is driven in turn. This gives the
  core's admittance matrix at every gain code. Only the six gate and drain
  pins of the stages are driven at every gain code. The fourteen other
  pins (terminations, coupling caps, line ends) carry no bias current, and
  their columns are taken at gain code 16 alone. The three stages' two-ports
  fill ``da_stage`` (Re y12 is dropped). The four coupling capacitors become
  series R and C, and what is left at each pin becomes a shunt G and C.
  Couplings between other pins go into those shunts.

The model's top level rebuilds the circuit from these parts, with the
cells in the order of ``ladder`` and the line inductors and gate-poly
resistors of ``phase_shifter`` as they are. The line bleed (60 kohm) and
vtune's AC path are left out, and the core's operating point leaves out
the drain inductors' 7 mV of DC drop. The
bench trims phase codes 0, 32 and 63 on the transistors and compares the
model with them at 2.45 GHz, each at its calibrated gain code. It writes
its tables (``banks.csv``, ``block.csv``, ``stages.csv`` and
``core_passives.csv``) in its run folder.

The model agrees with the transistors as follows (``model`` bench,
extracted core, one run at each corner). The CPU time is user plus system
time of one ``signoff sim`` run, with two ngspice processes side by side
for the core.

.. list-table::
   :header-rows: 1

   * - corner
     - phase error
     - S21 error
     - model phase range
     - CPU time
     - wall time
   * - tt
     - 0.07 deg
     - 0.034 dB
     - 150.6 deg
     - 3 min 43 s
     - 2 min 23 s
   * - slow_cold
     - 0.08 deg
     - 0.028 dB
     - 152.8 deg
     - 3 min 36 s
     - 2 min 19 s
   * - fast_hot
     - 0.05 deg
     - 0.061 dB
     - 146.2 deg
     - 3 min 17 s
     - 2 min 5 s

The core's characterisation took most of it when all 20 pins were driven
at every gain code (640 AC runs, each with its own operating point). In an
earlier tt run, with the core in one ngspice process, it took 2 min 30 s,
the trim on the transistors 45 s, and the banks and the model a few
seconds (file times of its run folder).

Model bench too long for CI's time
   The second CI run with the model (commit 84c24ae) took 30 min 58 s of
   wall time, against the 30 minutes that CI aims at, and 166 CPU-min,
   where the first (0ea1bcb) had taken 24 min 24 s and 138 CPU-min for the
   same work. The planted varactor fault reruns the model bench at three
   corners after the rows, so the bench's own wall time adds to CI's. The
   core's characterisation now drives the fourteen pins that carry no bias
   current at one gain code only (206 AC runs in place of 640). At tt the
   bench then gave the same figures to the fifth digit (0.0677 deg,
   0.0342 dB, 150.556 deg) in 1 min 47 s of wall time and 2 min 21 s of
   CPU, against 2 min 23 s and 3 min 43 s (``signoff sim`` at tt). The CI
   run of 3620618 then took 28 min 55 s and 163 CPU-min, with the model's
   figures unchanged at every corner and the planted faults' part down from
   4 min 27 s to 2 min 57 s. The machine ran that CI as slowly as the one
   before, so the margin under 30 minutes stays small.

The planted fault ``varactor_vdd`` feeds every bank from VDD in place of
vtune. With it the model still agrees with the transistors (0.03 deg and
0.04 dB), because both follow the same banks, but the model's range falls
to 0.01 deg at tt (``model`` bench on a patched copy), so the project row
``model_phase_range`` catches it. In the CI runs of commits 0ea1bcb and
3620618 the fault gave 0 to 0.010 deg over the three corners.

Sweeps too long for CI use the model. ``make model-records`` runs the
model bench, a record bench that fills the model from that bench's tables,
calibrates all 64 phase codes on it and sweeps them from 1 to 5 GHz, and
the transistors' ``calibrate`` bench, at tt, slow_cold and fast_hot. Its
results are in the model records document. Over all 64 codes the model's
calibration differs from the transistors' by at most 0.08 deg at
slow_cold and 0.04 deg at fast_hot. At tt it differs by 4.4 deg at code 33
alone (see below). Where both pick the same gain code, S21 agrees within
0.035, 0.03 and 0.066 dB at tt, slow_cold and fast_hot. Three codes at tt
and one at fast_hot calibrate one gain step apart, because S21 sits almost
halfway between two gain codes there, and differ by up to 0.33 dB.

Ports of ngspice's sp analysis on the core
   The core's 20-pin admittance was first taken in one ``sp`` run with a
   50 ohm port on each pin. ngspice spent over two minutes on the first
   operating point of that deck (``model`` at tt), while the same deck with
   plain sources solved it in 0.1 s. Each pin now has a plain source, and
   one AC run a driven pin gives a column of the matrix directly.

Series resistors at the simulator's floor
   The kit's MIM cards carry no series loss, so the fitted series
   resistance of the blocking and coupling capacitors came out at 0 or
   about -1e-12 ohm, and ngspice raised each to +-1e-12 ohm. Those 1e12 S
   entries in the matrix moved the model's S21 by about 0.12 dB (``model``
   at tt: 0.085 dB of S21 error, then 0.034 dB with the same transistor
   points). A series resistance under a micro-ohm is now left out and the
   capacitor is written alone.

Bank capacitance that jumps at one code (closed)
   Over all 64 calibrated codes at tt the model follows the transistors
   within 0.05 deg except at phase code 33, where it is 4.4 deg off (model
   records at tt). The banks bench gives the 76-finger bank 391.6 fF at
   that code, between 378.7 and 432.1 fF at codes 32 and 34, while the same
   bank fed from an ideal source at the DAC's 0.928125 V gives 405.6 fF. The
   node voltages of the two runs agree within 2 nV, and only the current
   through the middle device of the stack differs (7e-13 against 4e-18 A).
   The bank's capacitance seems to follow the sign of the sub-nanovolt
   drain-source voltage across the stacked devices, whose ends are one node,
   so a characterisation and the whole circuit can land on different sides
   at the same code (one-off decks of one bank at tt, with the DAC and with
   an ideal source). It was not seen at codes 0, 32 and 63 at any corner.
   The cause was the floating islands of the stacked fingers (finding G1
   of the design review), and the contacted fingers that replaced them
   move by at most 0.015 fF with 1 uV on either diffusion (``varactor_branch``).
   The model records have not been made again on the contacted fingers.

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

Error lines never matched
   ``spicerun`` looked for ngspice's error lines with ``\b``, which Tcl's
   regular expressions read as a backspace, not a word boundary, so a deck
   that printed "Error:" and exited 0 passed. The test of the parallel runner
   (``tests/run_decks.test``, a stand-in ngspice that prints an error line)
   found it. The pattern now uses ``\y``, and each failure message quotes
   the whole line.

Gain lookup table
-----------------

``gain_lut`` holds 320 flip-flops (256 ``dfrtp_1`` and 64 ``dfstp_1``,
because the clear loads code 16) behind two 64-to-1 read multiplexers. It
has its own testbench and reset test in Icarus (``logic`` bench) and goes
through the stock OpenROAD flow on sky130hd (``flow`` bench). Both benches
run once, with no corner.

The testbench ``benches/gain_lut_tb.sv`` keeps a reference table of 64
codes that its write task updates on the clock edge that stores each
entry. The clock runs at 50 MHz. Inputs change 4 ns after a rising edge,
which leaves 16 ns of setup, and outputs are compared 15 ns after the
edge. Every pass reads all 64 entries through ``lut_rdata`` and all 64
phase codes through ``gain_code``, once with the trim bypass off, once on
(``gain_code`` must follow a random ``trim_gain``) and once off again. The
sequence is as follows.

.. list-table::
   :header-rows: 1

   * - step
     - expected
   * - clear at power-up, then three passes
     - code 16 everywhere
   * - write pattern ``(11 i + 7) mod 32``, then three passes
     - neighbouring entries differ
   * - write a random pattern, then three passes
     - the written codes
   * - ``rst_n`` asserted 3 ns after an edge with a write pending, two
       passes with ``lut_we`` held high
     - code 16 everywhere, the clear wins
   * - release, three passes, reload the random pattern, three passes
     - code 16, then the written codes
   * - 64 cycles of address and data with ``lut_we`` low, three passes
     - the table unchanged

The random patterns come from ``+seed``. ``benches/logic.tcl`` runs the
testbench at seeds 1 and 2 (2,560 comparisons each) and prints the sum of
the mismatches as ``failures``. Each mismatch is printed with its output,
index, value, expected value and time.

The reset test ``benches/gain_lut_reset_tb.sv`` starts with ``rst_n``
released and no initial value in the design. It counts the unknown bits of
``gain_code`` and ``lut_rdata`` over all 64 phase codes and addresses
(640 bits) before the clear, holds ``rst_n`` low over two clock edges and
counts them again. The parser fails the bench when the first count is zero,
because a test that sees no unknown before the clear could not see one
after it. In ``tests/logic.test`` a copy of the RTL whose clear loads
nothing gives 640 unknown bits after reset, and 1,616 mismatches in the
testbench.

.. list-table::
   :header-rows: 1

   * - figure
     - result
     - run
   * - ``failures``, seeds 1 and 2
     - 0
     - ``signoff sim signoff/phase_shifter.toml logic``, 1.3 s wall, 2.1 s CPU
   * - ``reset_unknowns``
     - 0 of 640 bits
     - same run
   * - ``failures`` with ``tests/faults/lut_address.patch``
     - 2,500
     - the same command on a patched copy of the project under /tmp, and
       the fault run of ``signoff run`` in CI (commits 0ea1bcb and 3620618)

The flow is started by ``flow/run.tcl``, which removes ``build/flow``,
runs ``make finish`` in ``$FLOW_HOME`` with ``flow/gain_lut/config.mk``
and reads the figures from the flow's own files. Its settings are these.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - clock
     - 20 ns on ``clk``, inputs and outputs delayed by 4 ns, 0.02 pF on each output
   * - derate
     - 0.95 early, 1.05 late (``set_timing_derate`` in ``flow/gain_lut/constraint.sdc``)
   * - corners
     - ``slow``: ``sky130_fd_sc_hd__ss_100C_1v60``, ``fast``: ``sky130_fd_sc_hd__ff_n40C_1v95``
   * - synthesis
     - ``SYNTH_ARGS = -noabc``, typical Liberty of the platform
   * - floorplan and placement
     - ``CORE_UTILIZATION = 40``, ``PLACE_DENSITY = 0.60``
   * - repair margins
     - setup 0.2 ns, hold 0.1 ns
   * - run
     - ``OR_SEED = 1``, ``NUM_CORES = 2``, ``TMPDIR = /tmp``

The kit has no Liberty at 1.71 V and 85 C, so the slow view at 1.60 V and
100 C and the fast view at 1.95 V and -40 C, which enclose the supply and
temperature ranges, were the only ones timed. ``rst_n`` is timed as an
input, so its recovery and removal checks count. The script sets TMPDIR to
/tmp to avoid a hang of yosys's abc under a long TMPDIR where TERM is unset
or dumb. That hang was not reproduced here. With TERM unset and an empty
HOME, as in CI, ``tclsh flow/run.tcl`` gave the same three figures as the
run below (6 min 51 s wall).

``violations`` is the router's DRC count (the metric
``detailedroute__route__drc_errors``, which must equal the number of
violations listed in ``5_route_drc.rpt``) plus the nets that fail the
router's last ``check_antennas``. An unrouted net stops the flow's route
step, and with it the bench. The flow's own slack metrics and
``6_finish.rpt`` give only the worst over both corners, so the hook
``flow/gain_lut/corners.tcl`` (``POST_FINAL_REPORT_TCL``) writes the worst
slack of every path group at each corner after the final extraction into
``6_corners.rpt``. The bench prints the worse of the two corners and fails
if it differs from the flow's own ``finish__timing__setup__ws`` or
``finish__timing__hold__ws`` by more than 1 ps.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - printed
   * - setup slack
     - 5.650 ns
     - 10.003 ns
     - 5.6497 ns
   * - hold slack
     - 0.987 ns
     - 0.311 ns
     - 0.3110 ns
   * - recovery and removal slack
     - 13.469 and 2.692 ns
     - 15.101 and 3.550 ns
     -
   * - routing DRC and antenna violations
     -
     -
     - 0

All figures are from ``signoff sim signoff/phase_shifter.toml flow``
(5 min 45 s wall, 9 min 16 s CPU on two threads, with other benches
running on the machine). The router needed five iterations (640, 224, 200,
8 and 0 violations). The worst setup path runs from ``lut_addr[0]`` to
``lut_rdata[3]`` at the slow corner, and the worst hold path is the
enable feedback of ``entries[62]`` at the fast corner. The routed block
holds 1,833 instances in 19,954 um2 at 46 % utilization of a 43,457 um2
core. Removing the derate from the final SDC in a hand run of OpenSTA on
the same database raised the slow setup slack to 5.952 ns and the fast
hold slack to 0.327 ns, so the derate is in effect.

Slack per corner
   ``report_worst_slack -corner slow`` stopped with STA-0562 in this
   OpenROAD, which has no corner option on that command (hand run of
   OpenSTA on the first routed database). ``report_checks -scenes`` with
   ``-format slack_only`` reports each corner, and the hook uses it.

Slack printed without its last digit
   The first run of ``tests/flow_reports.test`` printed a hold slack of
   0.311 where the test expected 0.3110, because ``min()`` returns a
   number and drops trailing zeros. The figures are now formatted with
   four decimals.

Whole-circuit benches
---------------------

The ``tran`` bench runs the whole circuit with ``gain_lut`` in the loop
through d_cosim. It trims all 64 phase codes as ``calibrate`` does
(``trim::table``), resets the table, writes five entries through the write
port and steps the phase code through five calibrated points, each for the
5.4 us dwell. The points are phase codes 0, 63 and 32, then the phase code
with the lowest and the one with the highest calibrated gain code. Phase
codes rank by gain code and then by phase code, and where the lowest or
the highest is already one of 0, 63 and 32 the next one in that ranking is
taken, so five distinct points remain. The step from 63 to 32 drives
vtune down to mid-rail, so the charge of both ladders' banks leaves
through the DAC.

Each dwell ends with a -40 dBm burst followed at once by a -20 dBm burst
(6.32 and 63.2 mV EMF from 50 ohm into 50 ohm, 100 ps edges). Each burst
lasts 2 ns plus five carrier cycles, and the last five cycles are
demodulated. The gain is 20 log(2 V_out / V_EMF), which equals S21 for a
matched source and load. The bench takes the AC S21 at the same five
points (``spicerun::sp_sweep`` at 2.45 GHz) and prints the following.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - project row
   * - ``lut_codes_match``
     - 1 when the gain code pins carry the written entries in every dwell
     - ``lut_codes_match``
   * - ``phase_span_deg``
     - phase at -20 dBm of code 63 against code 0
     - ``function_phase``
   * - ``gain_spread_db``
     - peak-to-peak -20 dBm gain over codes 0, 32 and 63
     - ``function_gain``
   * - ``small_signal_error_db``
     - largest abs(-40 dBm gain less AC S21)
     - ``tran_small_signal``
   * - ``compression_db``
     - largest abs(-40 dBm gain less -20 dBm gain) in one dwell
     - ``tran_compression``
   * - ``output_spread_db``
     - peak-to-peak -20 dBm gain over the five points
     - ``tran_output_spread``
   * - ``phase_error_deg``
     - largest abs(-20 dBm phase less AC phase), both against code 0
     - ``tran_phase_tracking``

Phases are unwrapped in order of phase code before they are taken against
code 0, because the span passes 180 degrees. The small-signal row is the
bench's check on its own time step and demodulation.

The transient asks for ``tran 50n`` with a 50 ns ceiling and reltol 1e-3.
The error control takes about 26 steps a carrier cycle under the bursts,
and the dwells are limited by the error control too, not by the ceiling.
At tt the -40 dBm output settles within 0.01 dB 2 ns into its burst and
the -20 dBm output within 0.02 dB 2 ns after the step (2-cycle windows
slid in 0.5 ns steps over the bursts of the first run). The demodulation
integrates on the simulator's own time points. Interpolating the output
onto a fine grid first reads about 0.05 dB low at this step, which is the
loss of linear interpolation at 26 points a cycle.

The five points at tt and slow_cold are given below (``tran``, commit
eb9ea3b, schematic ladders and DAC, extracted core). The fast_hot run is
of commit 96dee2b, whose bench differs only in how it names the burst
length.

.. list-table:: tran at tt
   :header-rows: 1

   * - phase code
     - gain code
     - AC S21
     - -40 dBm
     - -20 dBm
     - AC phase
     - -40 dBm phase
     - -20 dBm phase
     - n-well bias
   * - 0
     - 2
     - -0.203 dB
     - -0.236 dB
     - -0.676 dB
     - 0
     - 0
     - 0
     - 1.413 V
   * - 63
     - 8
     - 0.059 dB
     - 0.047 dB
     - -0.232 dB
     - -202.67 deg
     - -203.59 deg
     - -203.34 deg
     - 1.436 V
   * - 32
     - 9
     - 0.112 dB
     - 0.040 dB
     - 0.228 dB
     - -96.42 deg
     - -99.23 deg
     - -99.69 deg
     - 1.388 V
   * - 1
     - 3
     - 0.225 dB
     - 0.180 dB
     - -0.279 dB
     - -2.87 deg
     - -4.11 deg
     - -4.18 deg
     - 1.382 V
   * - 46
     - 10
     - 0.139 dB
     - 0.136 dB
     - -0.159 dB
     - -143.65 deg
     - -144.00 deg
     - -143.69 deg
     - 1.409 V

.. list-table:: tran at slow_cold
   :header-rows: 1

   * - phase code
     - gain code
     - AC S21
     - -40 dBm
     - -20 dBm
     - AC phase
     - -40 dBm phase
     - -20 dBm phase
     - n-well bias
   * - 0
     - 0
     - 2.576 dB
     - 2.530 dB
     - 1.810 dB
     - 0
     - 0
     - 0
     - 1.491 V
   * - 63
     - 6
     - 2.719 dB
     - 2.699 dB
     - 2.180 dB
     - -213.47 deg
     - -214.40 deg
     - -214.35 deg
     - 1.511 V
   * - 32
     - 6
     - 2.421 dB
     - 2.321 dB
     - 2.160 dB
     - -106.32 deg
     - -110.17 deg
     - -111.26 deg
     - 1.479 V
   * - 1
     - 0
     - 2.549 dB
     - 2.495 dB
     - 1.768 dB
     - -2.50 deg
     - -3.47 deg
     - -3.59 deg
     - 1.468 V
   * - 44
     - 9
     - 2.735 dB
     - 2.726 dB
     - 2.353 dB
     - -150.80 deg
     - -150.62 deg
     - -151.07 deg
     - 1.490 V

.. list-table:: tran figures
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - ``phase_span_deg``
     - 203.34 deg
     - 214.35 deg
     - 185.58 deg
   * - ``gain_spread_db``
     - 0.904 dB
     - 0.370 dB
     - 0.497 dB
   * - ``small_signal_error_db``
     - 0.072 dB
     - 0.100 dB
     - 0.042 dB
   * - ``compression_db``
     - 0.459 dB
     - 0.727 dB
     - 0.419 dB
   * - ``output_spread_db``
     - 0.904 dB
     - 0.585 dB
     - 0.558 dB
   * - ``phase_error_deg``
     - 3.27 deg
     - 4.94 deg
     - 1.74 deg
   * - ``lut_codes_match``
     - 1
     - 1
     - 1
   * - user time of ``signoff sim``
     - 460 s
     - 544 s
     - 489 s

At fast_hot the points are phase codes 0, 63, 32, 1 and 48 at gain codes
3, 8, 10, 3 and 10, and every row is met.

The compression is that of the amplifier's lowest stage currents (gain
codes 0 to 10). The phase row is missed at code 32 at tt and slow_cold.
That dwell follows the step from 63, and vwell is still 25 mV (tt) and
12 mV (slow_cold) below its operating point at its end, with the ladders' own
wells a further 20 kohm and 157 pF behind it (see below). At code 32 the
-40 dBm burst also reads 2.8 and 3.9 degrees and 0.07 and 0.10 dB off the
AC result, so the small-signal row is met at slow_cold by 0.0001 dB. At
the other four points the -40 dBm burst reads within 0.045 dB (tt) and
0.054 dB (slow_cold) of AC, like the 0.03 to 0.04 dB that the review of
the reworked plan found at reltol 1e-4.

At slow_cold the -20 dBm output still moves by about 0.02 dB a
nanosecond through its window (2-cycle windows slid over the bursts). A
run with 6 ns ahead of each window in place of 2 ns (a scratch copy of
the bench, slow_cold) moved the -20 dBm gains by 0.041 dB at most and
the -40 dBm gains by 0.004 dB at most, ``compression_db`` from 0.727 to
0.707 dB and ``output_spread_db`` from 0.585 to 0.523 dB, and took 708 s
against 544 s. A 12 ns tone at code 0 read 1.85 dB in the review of the
reworked design, against 1.81 dB here and 1.83 dB with the longer
bursts.

The user times were taken on a shared machine under a load of about 7 on
8 cores, where the earlier bench (codes 0, 32 and 63, 12 ns bursts with
10 cycles measured, a 10 ns ceiling) took 488 s at tt in the same hour.
The first cut of this bench, with 10 cycles measured and the 10 ns
ceiling, took 648 s at tt and gave the same figures within 0.01 dB and
0.03 degrees. The 50 ns ceiling and five cycles brought it to 460 s.
At the header's reltol of 1e-4 the earlier bench took about twice as long.

The figures above are of the amplifier before its resizing, with the
channel element's probe unfiltered and 20 kohm in the well path. With all
three changes the CI run of 41b557c gives the following, each the worst of
the five points.

.. list-table:: tran, CI run of 41b557c, extracted core
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - ``compression_db``
     - 0.329 dB (code 1)
     - 0.484 dB (code 1)
     - 0.261 dB (code 1)
   * - ``output_spread_db``
     - 0.174 dB
     - 0.392 dB
     - 0.265 dB
   * - ``small_signal_error_db``
     - 0.049 dB (code 32)
     - 0.114 dB (code 32)
     - 0.025 dB
   * - ``phase_error_deg``
     - 1.34 deg (code 32)
     - 3.12 deg (code 32)
     - 0.93 deg (code 63)
   * - ``gain_spread_db``
     - 0.035 dB
     - 0.175 dB
     - 0.128 dB

The points with the least current compress most, phase codes 0 and 1 at
gain code 0 at slow_cold. Code 32 at slow_cold is the subject of the note
"Phase at the end of a dwell after a downward step" below.

Transient step held at tstep
   The first ``tran`` run asked for ``tran 20p`` over 16.4 us and had not
   finished after five minutes, because ngspice never steps further than
   tstep. Since then tstep equals the ceiling, and the error control
   shortens the step under the carrier bursts. At the header's reltol of
   1e-4 the three-point bench took 4 min 34 s at tt and its phase span
   agreed with the AC result of ``calibrate`` within 0.05 degrees. At
   reltol 1e-3 it took about 2 min and read 0.6 degrees more span than the
   AC result (142.37 against 141.74 degrees at tt), which is the phase
   error of the trapezoidal rule at about 26 steps a carrier cycle. The
   five-point bench reads 0.67 degrees more span than AC at tt.

Downward steps of vtune
   ``vtune_settle`` steps the phase code 0 to 63, 63 to 0, 0 to 32, 32 to
   63 and 63 to 32, each for 20 us, and ``settle_us`` is the worse of the
   slowest upward and the slowest downward step, each the last exit from a
   10 mV band on either side of the level at the end of its 20 us. The
   downward steps are the slower ones, because the charge of both ladders'
   banks leaves through the switch tree into the string. Steps from 63 to
   codes 0, 8, 16, 20, 24, 28, 32, 36, 40, 44, 48 and 56 at slow_cold
   (one-off deck ``down`` with the bench's circuit, 10 us a step) settled
   in 3.15 us to code 0 and in 1.09 to 2.16 us to the others (1.84 us to
   code 32), so 63 to 0 is the worst downward step. The step from 63 to
   32, which ``tran`` takes, is kept beside it. With the band on both
   sides the 0 to 32 step at tt reads 0.57 us against 0.40 us with the
   upper edge alone, because vtune overshoots there.

   .. list-table:: vtune_settle, commit eb9ea3b
      :header-rows: 1

      * - figure
        - slow_cold
        - tt
        - fast_hot
      * - slowest upward step
        - 1.37 us (0 to 32)
        - 1.21 us (0 to 63)
        - 0.48 us (0 to 63)
      * - slowest downward step, ``settle_us``
        - 3.07 us (63 to 0)
        - 2.37 us (63 to 0)
        - 1.93 us (63 to 0)
      * - step 63 to 32
        - 1.82 us
        - 1.41 us
        - 1.17 us
      * - ``well_shift_mv``
        - 36.2 mV
        - 42.2 mV
        - 48.1 mV
      * - user time of ``signoff sim``
        - 82 s
        - 83 s
        - 86 s

   The three-step bench took 54 s at tt in the same hour, on the shared
   machine described above.

N-well bias pulled down by the downward steps
   Every downward step of vtune also pulls the n-well bias down, and the
   wells then recover through their bias path (20 kohm into 157 pF a
   ladder, behind the DAC's own 20 kohm). At tt vwell fell from 1.418 to
   1.146 V within 1 us of the step from 63 to 32 and was still 42 mV low
   5.4 us later (one-off copy of ``vtune_settle`` that saves vwell).
   ``well_shift_mv`` is the largest difference between vwell and its
   operating point one dwell (5.4 us) after each step. No row holds it. It
   is the likely cause of the phase error that ``tran`` reads at code 32,
   which follows the step from 63, and vtune itself creeps by about 4 mV
   over the 20 us after that step as the wells recover. The path inside
   the DAC was not traced further.

Timestep too small at slow_cold
   A 12 ns whole-circuit transient at slow_cold, phase code 41 and gain
   code 9, with a 2.45 GHz tone of 63.2 mV EMF from 50 ohm (a sine source
   from 0 s), tmax 2 ps and the header's reltol of 1e-4, stopped at 5.25
   ns with "Timestep too small" and "trouble with node xdut.xdac.selb0".
   The deck of the review stopped at the same node at 0.77 ns, and the
   time moves with any change of the deck. ngspice names the first node in
   its own order that misses the convergence test, and selb0 rests at 0 V,
   where the test is the 1 uV of vntol. With the bit-0 buffer four times
   wider the same deck stopped at 1.98 ns at node p1, and with vntol at 1
   mV (a diagnostic run only) it stopped at the same time at the branch of
   ``vprobe`` in the last section of the output ladder. The DAC only
   reports the failure.

   The cause is the channel-loss element ``bchannel``. It takes the bank's
   conductance from i(vprobe), and the probe bank sits on a copy of vtune.
   vtune carries about 0.5 mV of carrier ripple under the tone, so the
   probe's displacement current, about 5 uA at its peak in the largest
   bank, exceeds its 1.4 to 3.2 uA of conduction, and i(vprobe) changed
   sign 135 to 146 times in the first 2 ns (the run that stopped at 1.98
   ns, with every vprobe current saved). The element's abs() then has a
   corner on every carrier cycle. Once the step is cut, the displacement
   current grows as 1/step, so a shorter step makes the corner sharper and
   the step falls to its minimum. The same deck ran the whole 12 ns with
   the probe fed through a 10 ns low-pass (``efollow`` copying vtune into
   1 kohm and 10 pF, ``eprobe`` copying the filtered node), and also with
   a fixed 10 mS element in place of ``bchannel``. With the wider buffer,
   a probe current frozen at its operating point (1.0639e-8 A a finger)
   also passed 1.98 ns. Without the amplifier, the DAC and both ladders
   ran 12 ns without a failure, with the tone into one ladder and into
   both.

   The low-pass probe is the fix, and it leaves the AC results as they
   are, because the return node carries no DC. ``ladder_shunt`` now feeds
   the probe from vtune through ``efollow``, a noiseless 1 kohm and 10 pF
   and ``eprobe``. The ripple seen by the probe
   also modulates the element's conductance at the carrier in every
   transient, which shows in ``tran``. With the low-pass probe (a scratch
   copy of the configuration, bench of commit 96dee2b, tt) the -20 dBm
   gain at code 32 reads -0.243 dB against 0.228 dB, so the 0.19 dB of
   apparent expansion there was the element. ``gain_spread_db`` falls
   from 0.904 to 0.447 dB, ``output_spread_db`` from 0.904 to 0.539 dB,
   ``phase_error_deg`` from 3.27 to 2.56 degrees, and ``compression_db``
   reads 0.473 dB against 0.459 dB. The other points move by 0.02 dB or
   less, the -40 dBm gains by 0.003 dB or less, and the run took 375 s
   against 460 s. At slow_cold the same change takes code 32 at -20 dBm
   from 2.160 to 1.772 dB and code 44 from 2.353 to 2.208 dB.
   ``compression_db`` reads 0.734 against 0.727 dB, ``output_spread_db``
   0.444 against 0.585 dB, ``phase_error_deg`` 4.10 against 4.94
   degrees, and ``small_signal_error_db`` 0.131 against 0.100 dB, because
   the -40 dBm gain at code 32 reads 0.031 dB lower. That run took 420 s
   against 544 s.

   With the low-pass probe, ``varactor`` and ``window`` at slow_cold print
   the same figures as without it, and ``vtune_settle`` gives a
   ``settle_us`` of 3.0705 against 3.0703 us.

Phase at the end of a dwell after a downward step
   The step from 63 to 32 leaves code 32 short of its settled state at the
   end of the 5.4 us dwell, so ``tran_phase_tracking`` (at most 2 degrees)
   and ``tran_small_signal`` (at most 0.1 dB) are missed at code 32 at
   slow_cold. The charge that leaves both ladders' banks enters the string
   at the selected tap, the window reference's loop cuts the top driver to
   hold the centre, and the lift node falls by about 0.6 V for about a
   microsecond. The wells, which hang from the lift node, and the
   replicas' wells with them, then recover for several microseconds, and
   vtune creeps up with them. Three changes were tried, each in ``tran`` at
   slow_cold with the worst point at code 32.

   .. list-table:: Attempts on the phase after the step from 63 to 32, ``tran`` at slow_cold
      :header-rows: 1

      * - attempt
        - phase error
        - -40 dBm gain less AC
        - kept
      * - none (commit eb9ea3b)
        - 4.94 deg
        - 0.100 dB
        -
      * - low-pass probe of the channel-loss element (scratch copy of
          commit 96dee2b)
        - 4.10 deg
        - 0.131 dB
        - yes, it also removes the convergence failure above
      * - both 2 kohm in the well path, the phase DAC's filter and each
          ladder's isolation, in place of 20 kohm (commit 96aa6af)
        - 3.36 deg
        - 0.105 dB
        - yes
      * - loop capacitor doubled to 7.2 pF, on top of the above
          (one-off copy of ``vtune_settle`` that saves the wells)
        - not run in ``tran``. The ladders' wells were 25 mV low at the
          end of the dwell against 22 mV without it
        -
        - no

   With 2 kohm the ladders' wells dip deeper (to 1.18 V against 1.34 V
   after the step from 63 to 0 at tt) but recover with a time constant of
   about 1.9 us in place of about 10 us (one-off copy of ``vtune_settle``
   that saves the wells and the lift node, tt and slow_cold, before and
   after commit 96aa6af; the time constant is read from ``tran`` at
   slow_cold, commit db1d9e9). At the end of the dwell after 63
   to 32 they are 22 mV low at slow_cold and 14 mV low at tt, against
   about 40 mV with 20 kohm, and vtune is 1.5 mV low at slow_cold. At
   0.057 degrees a mV of well bias and about half a degree a mV of vtune
   near the centre code, that is the 3 degrees that remain. With the
   resized amplifier (commit db1d9e9) the phase error is 3.12 degrees and
   the -40 dBm gain 0.114 dB off at slow_cold, and 1.34 degrees and
   0.049 dB at tt. The ``window``, ``window_startup`` and ``vtune_settle``
   rows hold at slow_cold with 2 kohm. Both rows stay in
   ``signoff/pending`` until the window reference no longer drags the
   wells when the banks return their charge, which the loop's own margin
   and the sizing of the well path with its loaded start-up take up next.

Shunt resistance as a convergence aid
   The varactor's inner nodes (then zero-area channel nodes, now the
   islands of the stack) are held only by the channel's sub-threshold
   conduction when vtune is low. An ``rshunt`` of 1e12 ohm, tried as a
   convergence aid on the first cut, pulled them toward ground at slow_cold
   and moved S21, so no shunt option is used.

Supply resonance with the bond wire
   Once the stability bench fed vdd through a 1 nH, 0.1 ohm bond wire, the
   least mu fell to 0.94 at 708 MHz at tt, with phase code 0 and gain code
   31 (``stability`` at tt, on the extracted core with the new ladders and
   bias DAC). The bond wire resonates there with about 45 pF of on-chip
   decap at a Q near 45, and the drain terminations of all three stages
   share that node, so the supply closes a loop around stages 2 and 3. A
   plain 25 pF more only moved the resonance, and mu fell to 0.96 at
   slow_cold (one-off runs of the same deck). The damped decap block
   ``supply_decap`` (15 pF in series with 6 ohm of res_generic_po, near
   sqrt(L/C) of the tank) removes the peak, and the least mu above 100 MHz
   is then 1.05, 1.06 and 1.04 at tt, slow_cold and fast_hot (one-off runs
   with the same element in the deck). The row's least mu over the whole
   sweep stays at 10 MHz, where the DC blocks reflect.

Line inductors on the extracted core
   The extraction adds 55 fF at the ends of each gate line and 24 fF at
   the ends of each drain line, and raises the gate and drain pins to 329
   and 216 fF at gain code 31 (``stage`` at tt, extracted), against 293 and
   157 fF on the schematic with its wire-load estimates. With the schematic's
   1.47 and 0.79 nH, the amplifier's worst S11 and S22 at 100 ohm were
   -15.9 and -14.7 dB (``da`` at tt, extracted). Z^2 C / 2 on the whole
   line capacitance gives 1.92 and 1.20 nH. The inductors are now 2.0 and
   1.3 nH, which gave -19.8 and -18.8 dB at tt, -17.3 and -17.5 dB at
   slow_cold and -22.7 and -17.3 dB at fast_hot (``da``, extracted). Larger
   values tune out more of the coupling caps' 12 ohm of reactance and match
   better still (-22.8 and -28.6 dB at 2.6 and 1.9 nH), but peak the gain
   and move the phase across gain codes from 0.9 to 2.0 degrees, so the
   values nearest the line impedance were kept.

Grid over half an hour at slow_cold
   On the extracted core, with the island junctions and itl1 = 200, one
   quarter of the grid's 2048 operating points took about 8 minutes at
   slow_cold, so the bench took over 30 minutes in one process
   (``grid`` at the three corners side by side). The four quarters of the
   phase codes now run as four ngspice processes at once, and ``grid`` at
   tt takes 5 min 46 s of wall time for 19 min of CPU, with the same
   figures as the single process to five digits.

Whole-circuit operating points too slow for CI
   The grid bench ran 2048 whole-circuit operating points a corner, about
   19 CPU-min at tt and 57 of the 186 CPU-min of a CI run, and the calibrate
   bench's binary search about 500 more. With the window reference and the
   supply-independent bias loop in place, most whole-circuit operating
   points at slow_cold and fast_hot fell back to gmin stepping and took 3
   to 5 s each, so the search alone would have taken about 40 CPU-min a
   corner. The ladders and the amplifier meet only at their RF ports and
   their DC nodes are decoupled, so both benches now take the S-parameters
   of one ladder at each phase code (50 and 100 ohm ports, with the phase
   DAC and the other ladder in place on vtune) and of the amplifier with
   its line inductors at each gain code (100 ohm ports, subcircuit
   ``da_amplifier``), 96 operating points in all, and cascade them as ABCD
   matrices (``lib/cascade.tcl``). The grid cascades every code pair; seven
   whole-circuit code pairs at the five frequencies check it. The trim of
   calibrate picks each gain code from the cascade at 2.45 GHz, and the 64
   calibrated points and the supply replays are then simulated on the whole
   circuit, which also checks the cascade. Either bench fails where the
   cascade departs from the whole circuit by more than 0.05 degrees or
   0.01 dB, and project rows hold the grid's departure. On the
   stacked-varactor design at tt the grid's cascade departed by 0.0022
   degrees, 0.00015 dB in S21 and 0.003 dB in S11 and S22, and gave the
   earlier CI run's figures (0.93 degrees, -17.3 and -16.2 dB) in 25 s of
   CPU.

Table over the supply and temperature
   The calibrate bench replays its own table at the ends of the supply
   range that differ from the corner's, at the corner's process and
   temperature, and ``make replay-temperature`` replays the tt table at
   -40 and 85 C. On the stacked-varactor design, with vtune a fraction of
   vdd and the bias current following vdd, they gave the following
   (calibrate and temperature benches at tt, one run each).

   .. list-table:: tt table of the stacked-varactor design, replayed
      :header-rows: 1

      * - condition
        - lowest S21
        - S21 spread
        - largest phase change
      * - 1.71 and 1.89 V, 27 C
        - -2.28 dB
        - 1.71 dB
        - 15.8 deg
      * - 1.80 V, -40 C
        - 2.42 dB
        - 5.02 dB
        - 48.5 deg
      * - 1.80 V, 85 C
        - -5.29 dB
        - 3.91 dB
        - 36.6 deg

   The same run gave calibrated steps from a mean of 2.39 degrees up to
   11.75 degrees (ratio 4.92) and an RMS error of 24.6 degrees against
   evenly spaced phases.

   With the contacted fingers, the window from the replicas, the n-well
   bias that follows the window and the V_GS/R bias reference, the tt
   table replayed at the temperature ends gives the figures below
   (``temperature`` bench of ``records/model.toml`` at tt, the command that
   ``make replay-temperature`` runs, one run on the design of the CI run).
   The supply replays are in the datasheet, from the CI run.

   .. list-table:: tt table of the reworked design, replayed
      :header-rows: 1

      * - condition
        - S21
        - S21 spread
        - largest phase change, absolute and against code 0
      * - 1.80 V, 27 C, as trimmed
        - -0.21 to 0.22 dB
        - 0.43 dB
        -
      * - 1.80 V, -40 C
        - 3.33 to 4.10 dB
        - 0.77 dB
        - 2.56, 2.06 deg
      * - 1.80 V, 85 C
        - -2.95 to -2.32 dB
        - 0.63 dB
        - 3.74, 3.35 deg

   The spread and the phase hold over temperature with one table, but the
   level follows the amplifier's gain at a fixed gain code: at 85 C the
   whole table sits about 2.5 dB lower and misses the -2 dB of the S21 row,
   at -40 C about 3.7 dB higher. A table that holds S21 over temperature
   needs a bias whose gain holds over temperature, or a table for each
   temperature range. The cause within the bias loop was not traced. This
   is open, and no row judges it.

Whole-circuit mismatch
   ``make mismatch`` runs ``calibrate`` at tt with five fixed-seed mismatch
   samples (``signoff sim signoff/phase_shifter.toml calibrate --corner tt
   --samples 5``, extracted core). Every sample meets the calibrated rows.

   .. list-table::
      :header-rows: 1

      * - run
        - phase range
        - lowest S21
        - S21 spread
        - gain overlap
      * - nominal
        - 150.52 deg
        - -0.17 dB
        - 0.34 dB
        - 4.33 dB
      * - sample 1
        - 150.51 deg
        - 0.12 dB
        - 0.42 dB
        - 4.11 dB
      * - sample 2
        - 150.51 deg
        - -0.22 dB
        - 0.44 dB
        - 4.14 dB
      * - sample 3
        - 150.53 deg
        - -0.22 dB
        - 0.45 dB
        - 4.26 dB
      * - sample 4
        - 150.54 deg
        - -0.17 dB
        - 0.40 dB
        - 4.25 dB
      * - sample 5
        - 150.56 deg
        - 0.52 dB
        - 0.41 dB
        - 3.91 dB

   The lowest S21 rises above 0 dB in samples 1 and 5 because the trim
   target is clamped up to the highest S21 at gain code 0 there (0.30 and
   0.71 dB), where mismatch lifts one phase code's gain.

Crossings
   ``make crossings`` runs the varactor, vtune_settle, stage, dnl and
   calibrate benches at slow_hot, fast_cold, fast_hot at 1.71 V, and ss and
   ff with the passives at the opposite extreme, and writes every figure to
   the page ``doc/crossings.rst``. Every row of those benches is met at
   every crossing. Two cases come close. At fast_cold the drain
   terminations carry 92.9 uA/um at gain code 31, against the kit's
   100 uA/um, and the trim target is clamped up to 9.6 dB, because at
   gain code 0 the cold ff stages already give that much, so the gain
   overlap falls to 1.86 dB. Also at fast_cold, every operating point of
   ``calibrate`` falls back to gmin stepping, which reaches a solution but
   makes the bench about three times slower than at tt. It is noted, and
   no CI corner is affected.

Noise at the calibrated points
   The ``noise`` bench is a Tcl command bench. It trims all 64 phase codes
   as ``tran`` does (``trim::table``) and runs ``.noise`` at 2.45 GHz on
   the whole circuit between a noiseless 50 ohm source and a noiseless
   50 ohm load, with the source's noise taken at 290 K. ``nf_db`` is the
   worst figure at phase codes 0, 32 and 63 at gain codes 0 and 31, as
   before, and ``nf_calibrated_db`` the worst at the same phase codes each
   at its own trimmed gain code. The figures below are with the noisy
   channel element (commit d073300), the earlier ones in parentheses with
   the noiseless element (commit a52bfdb, 662e468 at tt).

   .. list-table:: ``noise`` bench
      :header-rows: 1

      * - figure
        - tt
        - slow_cold
        - fast_hot
      * - ``nf_db``
        - 16.77 dB (16.69)
        - 13.35 dB (13.27)
        - 19.88 dB (19.79)
      * - phase code 0, calibrated
        - 13.20 dB at gain code 11
        - 11.99 dB at gain code 0
        - 14.53 dB at gain code 20
      * - phase code 32, calibrated
        - 13.46 dB at gain code 19
        - 12.23 dB at gain code 6
        - 14.66 dB at gain code 30
      * - phase code 63, calibrated
        - 13.38 dB at gain code 18
        - 12.23 dB at gain code 5
        - 14.59 dB at gain code 28
      * - ``nf_calibrated_db``
        - 13.46 dB (13.39)
        - 12.23 dB (12.22)
        - 14.66 dB (14.60)

   The channel's noise adds at most 0.09 dB, because the amplifier's own
   noise dominates behind the input ladder. The calibrated points lie 3.3,
   1.1 and 5.2 dB below ``nf_db``, whose worst pair is at gain code 0. The
   bench takes 60 s of user time at tt, 60 s at slow_cold and 190 s at
   fast_hot, where the amplifier's operating points fall back to gmin
   stepping, against 25 s at tt for the deck it replaced.

Layout
------

da_core and its bias DAC are drawn by ``layout/da_core.tcl``, which places
the kit's own device generators (the ``sky130::*_draw`` procedures behind
``magic::gencell_makecell``) and wires them. ``make layout`` runs it in
Magic and writes ``build/layout/da_core.gds`` in about 2 s, and
``signoff/da_core.toml`` holds the block to DRC in the kit's KLayout deck and
in Magic's full rules, to LVS against ``cells/da_core.spice``, and to the
DNL row on a C-only extraction. ``make png`` renders ``doc/da_core.png``
from the GDS with ``layout/render.py``.

The core is 489.9 x 172.5 um (84,510 um2), of which the 48 MIM squares
take 41,076 um2. The 20 RF pins sit on the top edge, so that the line inductors
of the level above reach them directly: each coupling capacitor is a column
of three squares with both plates pinned at the top, and each stage has its
gate termination, transistor (four rows of 16 fingers of 2/0.25 um, gate straps on met1,
sources on met2, drains on met3) and drain termination in one row under its
pins, with the six bias decap squares below. A channel under the stages
carries vbias (met1), vdd (met2) and vss (met3) across the core. Below it
lie the 18 vdd decap squares and the bias DAC, whose 61 units fill an 11 x 7
common-centroid map with 16 dummies inside a ring of dummies, 117 units in
all. Six of the map's places held base units until the base segment went
from 28 to 22 units, and they are dummies now, in point-symmetric pairs. Every group
of units (reference, base and each bit) is point-symmetric about the bit-0
unit, and each unit has its own n-tap under its vdd rail. Each row of units
carries twelve met2 tracks, and a unit joins the tracks of its group by
via1 on its four switch risers. The code buffers, the reference and the
output diode stand left of the array. The bit-3 units are the eight ``3``
letters of the map in the script, so a fault that halves bit 3 turns two
point-symmetric pairs of them into ``D`` and drops ``xbit3_4`` to
``xbit3_7`` from ``cells/bias_dac.spice``.

The extraction gives 8,479 fF of wiring capacitance in all (``signoff run
signoff/da_core.toml`` in the CI run of 41b557c), most of it on the decap
plates. The line pins carried the following capacitance in the extraction
of the 80-finger stages of 0.18 um, the same for each stage within 1.4 fF.
This table was not taken again for the 64-finger stages. Their gate pin
carries 326 fF and their drain pin 191 fF at gain code 31 in the ``stage``
bench, against 329 and 216 fF before, and the line inductors of the level
above take that into the 100 ohm lines.

=========== ============ ================================================
pin         to vss (fF)  to other nets (fF)
=========== ============ ================================================
s1gi        50.1         243.2 to in, across the coupling capacitor
s1g         26.1         9.5 to s1d
s1gt        4.8          0.6
s1dt        20.1         0.1
s1d         48.8         9.5 to s1g
s1do        3.9          243.2 to s2gi, 1.9 to vdd
in          5.0          243.2 to s1gi
out         50.1         243.2 to s3do, 2.3 to vdd
=========== ============ ================================================

The extracted block meets the DNL row at every corner (``signoff run
signoff/da_core.toml`` in the CI run of 41b557c, 30 fixed-seed samples at
each corner).

=========== ================== =================
corner      worst DNL (LSB)    mean DNL (LSB)
=========== ================== =================
tt          0.192              0.071
slow_cold   0.221              0.084
fast_hot    0.171              0.059
=========== ================== =================

Inner units far from an n-tap
   The first array had n-taps only in its ring, and Magic's full rules
   flagged LU.3 (p-diffusion more than 15 um from an n-tap) on every inner
   unit, and nwell.4 on a unit alone (Magic ``drc(full)`` on the script's
   output). Each unit now has an n-tap strip under its vdd rail.

Switch gate pads below the met1 area
   The steering switches reach their risers on li, which left each gate's
   met1 pad isolated and under the met1.6 area rule (Magic full rules). The
   switches are now generated with ``viagate 0``, without the pad.

Bit-3 fault after the resizing
   The first CI run of the resized core (clean clone of 0993612) ended on
   SIGNOFF FAIL because ``tests/faults/bias_dac_bit3.patch`` no longer
   applied: six base units of the array map had become dummies, so the
   patch's context lines were stale. The patch now takes the same two
   point-symmetric pairs of ``3`` from the new map. With it the layout
   still passes DRC and LVS (``signoff run signoff/da_core.toml --only
   drc,lvs`` on a patched copy) and the nominal DNL reads 4.73 LSB at tt
   (``dnl`` on that copy), and the CI run of 41b557c caught it at 4.73 to
   4.74 LSB at every corner.

Reference mirror tied to vss through the substrate
   LVS (``signoff run signoff/da_core.toml --only lvs``) found that nref and
   nmirror reached vss only through the substrate, because their tap rings
   had no metal to the vss bus. Both rings are now joined to it.

Meander length of the reference resistor
   The kit's meander of eight 13 um legs extracts at 103.73 um against the
   schematic's 104 um (``signoff extract``), and legs between 13.005 and
   13.035 um extract alternately near 103.8 and 104.8 um because of the
   grid. Legs of 13.03 um extract at 103.97 um.

vss pads across the vbias track
   After vss was put between vbias and the code lines, the vss bus still
   stood right of the vbias bus, so its via pads crossed the vbias tracks
   0.01 um apart (Magic met2.2). The vss bus now stands leftmost while its
   track stays second from the bottom. The new order also cut the coupling
   of the code lines into vbias from 116 fF (b0) to 27 fF (b4_n, across the
   row boundary) in the extraction.

Drain node capacitance
   With drains and sources both on met2, each stage's drain pin carried
   60.8 fF in the extraction (50.4 fF to vss and 10.3 fF to the gate).
   Drains on met3 bring it to 58.4 fF (48.8 and 9.5 fF). Most of the rest
   lies between the drain and source contact stubs of the 80 fingers,
   which the generator draws at full finger width.

Layout build in a fresh copy
   ``make layout`` first wrote its log under ``build/`` before the folder
   existed, so it failed in a fresh copy of the project (the planted fault's
   build). The recipe now makes ``build/layout`` first.

Plate overlap counted twice (open)
   Magic's extraction adds the met3 to met4 overlap inside each MIM
   capacitor as wiring capacitance beside the MIM device itself: 243 fF
   across each 5.4 pF coupling capacitor (4.5 %, about 0.5 ohm of its 12 ohm
   at 2.45 GHz) and 2,755 fF between vdd and vss, because the kit's Magic
   technology file does not let the capacitor layer shield met3 from met4.
   The extraction is kept as the sign-off simulates it.

Resistor models of the extraction
   Magic names each res_high_po by its fixed width
   (``sky130_fd_pr__res_high_po_0p69``, ``_5p73``), whose model cards carry
   their own sheet and contact resistance, while the schematic uses the
   generic ``sky130_fd_pr__res_high_po``. The nominal ``dnl`` runs agree at
   tt (3.18 mA a stage at code 31, DNL 0.091 LSB, extracted and schematic),
   but the extracted stage current is 1.6 % lower at slow_cold (2.53 against
   2.57 mA) and 1.3 % higher at fast_hot (4.45 against 4.39 mA). It is
   noted, not corrected.

Datasheet curves
----------------

The curves of the datasheet are drawn by ``make plots`` from the run
folders of the CI sign-off run (extracted core). Reading them side by side
showed two things that no row covers.

Phase at code 32 in the transient (closed)
   At the end of its second dwell the ``tran`` bench reads the phase at
   code 32 as 72.8 deg at tt and 24.8 deg at slow_cold, against 77.0 and
   30.6 deg from ``calibrate`` at the same corners, while the two agree
   within 0.2 deg at fast_hot and within 1.3 deg at code 63 at every
   corner. vtune is 1 mV (tt) and 3 mV (slow_cold) short of its settled
   value there, which accounts for about 0.4 and 1.7 deg. The rest is not
   explained yet. The transient runs at reltol = 1e-3, and its comment's
   0.6 deg agreement holds for the span from code 0 to 63 only. The rows of
   the ``tran`` bench judge that span and the output spread, which are met.
   The cause was the stacked fingers' floating islands (finding G1 of the
   design review). With the contacted fingers the transient's phase at code
   32, taken against code 0, agrees with calibrate within 0.1 deg at tt and
   fast_hot and 0.2 deg at slow_cold (CI run of 85e735c).

Output spread in the transient (open)
   In the CI run of 85e735c the ``tran`` bench reads an output spread of
   0.91 dB at tt over codes 0, 32 and 63, against 0.32 dB between the same
   codes in calibrate's AC table, and at slow_cold the order of the codes
   differs from the AC table. At every corner the code whose trim is the
   lowest gain code reads lowest (code 0 at gain codes 2, 0 and 3 at tt,
   slow_cold and fast_hot). The carrier is -20 dBm, a few dB below the
   1 dB compression point of about -16 dBm that the review of the built
   design found on the earlier circuit, and compression is deeper at low
   stage current, so compression is the likely cause. It has not been
   checked with a smaller carrier. The row ``function_gain`` (1.0 dB) is
   met with 0.09 dB to spare at tt.

In-band match on the wide sweep
   The ``stability`` bench sweeps 20 points a decade, so none of its points
   lies inside 2.40 to 2.50 GHz (the nearest are 2.24 and 2.51 GHz). Its
   curve of S11 and S22 is therefore shown over frequency only, and the
   in-band figures stay those of ``grid``. At 2.24 GHz, phase code 0 at
   gain code 31 reaches -12.9 dB S11 at tt, below the band.

Match with the supply through the bond wire (open)
   The ``stability`` bench feeds vdd through the 1 nH bond wire, while
   ``grid`` holds it ideal. At 2.51 GHz, the stability sweep's point next to
   the band, S11 at tt is -16.7 dB at phase code 0 and gain code 0, -13.8 dB
   at code 0 and gain code 31 and -16.8 dB at code 63 and gain code 31,
   against -19.2, -18.0 and -17.3 dB from ``grid`` at 2.50 GHz (both from the
   CI run's data, read with ``lib/spicerun.tcl`` and ``plots/datasheet.tcl``).
   S22 is -14.7 dB at code 0 and gain code 31 against -16.7 dB. The supply's
   return path through the drain terminations therefore costs up to 4 dB of
   match at code 0. The specification's -9 dB holds with 4.8 dB to spare at
   these six code pairs, but no bench sweeps every code pair in the band
   with the bond wire, so the rows ``s11`` and ``s22`` are judged with an
   ideal supply.

Phases of the five dwells wrapped (closed)
   The curves of the first five-point ``tran`` run put the phase at code 63
   at +155 deg in place of -205 deg, because the plot script unwrapped the
   dwells' phases in time order (0, 63, 32, 1, 45), where steps pass
   180 degrees, while the bench unwraps them in order of phase code. The
   script now unwraps in order of phase code too, reads the sixteen columns
   of the bench's data, demodulates the five cycles at the end of each
   -20 dBm burst, and shows all five dwells (``make plots`` on the CI run
   of 0993612, then of 41b557c).

