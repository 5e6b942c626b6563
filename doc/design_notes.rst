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
   whole circuit draws 18.0 mW (``power`` at tt).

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
   157 fF (drain) at code 31, so the line inductors are 1.47 and 0.79 nH
   (``stage`` at tt).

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

The core is 443 x 172.5 um (76,418 um2), of which the 48 MIM squares take
41,076 um2. The 20 RF pins sit on the top edge, so that the line inductors
of the level above reach them directly: each coupling capacitor is a column
of three squares with both plates pinned at the top, and each stage has its
gate termination, transistor (four rows of 20 fingers, gate straps on met1,
sources on met2, drains on met3) and drain termination in one row under its
pins, with the six bias decap squares below. A channel under the stages
carries vbias (met1), vdd (met2) and vss (met3) across the core. Below it
lie the 18 vdd decap squares and the bias DAC, whose 67 units fill an 11 x 7
common-centroid map inside a ring of dummies, 117 units in all. Every group
of units (reference, base and each bit) is point-symmetric about the bit-0
unit, and each unit has its own n-tap under its vdd rail. Each row of units
carries twelve met2 tracks, and a unit joins the tracks of its group by
via1 on its four switch risers. The code buffers, the reference and the
output diode stand left of the array. The bit-3 units are the eight ``3``
letters of the map in the script, so a fault that halves bit 3 turns two
point-symmetric pairs of them into ``D`` and drops ``xbit3_4`` to
``xbit3_7`` from ``cells/bias_dac.spice``.

The extraction (``signoff extract signoff/da_core.toml da_core``) gives
8,159 fF of wiring capacitance in all, most of it on the decap plates. The
line pins carry the following capacitance, the same for each stage within
1.4 fF, and the line inductors of the level above must take it into the
100 ohm lines.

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
signoff/da_core.toml``, 30 fixed-seed samples at each corner).

=========== ================== =================
corner      worst DNL (LSB)    mean DNL (LSB)
=========== ================== =================
tt          0.154              0.115
slow_cold   0.177              0.123
fast_hot    0.189              0.152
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
