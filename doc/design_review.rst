Design review
=============

Each table below holds the findings of one review, each with its failing
case, its severity, its fix and the test or run that covers it. The plan
was reviewed by hand calculation from the kit's model cards before design
work began, and a second reading of it added the cases of the second
table. Later reviews read the first cut of the whole circuit, the built
design, the plan of the rework, the reworked design (J1 to J7) and the plan
made from those findings (K1 to K5). A fix that is not in place yet is
written as planned, and its row names the part of the rework that will
cover it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Gate on the line at vtune, with source, drain and well on VDD, gives
       the U-shaped curve of a two-terminal MOS capacitor: codes 49 to 63
       tune backwards and C(0)/C(63) is only 1.9.
     - blocks the specification
     - Inversion-mode connection: gate on the line held at 0 V by a bleed
       resistor, source and drain on a decoupled node fed from vtune, well
       on VDD. The curve is monotonic over the whole 0 to 1.8 V range.
     - ``varactor`` bench prints C and Q at five codes at every corner;
       ``calibrate`` prints ``phase_monotonic``, held at 1 by a project row.
   * - R2
     - A fixed series resistance per bank gives Q near 28 at every code,
       while the channel near threshold gives Q of 4 to 8, so 3 to 6 dB of
       mid-code loss is hidden.
     - blocks the specification
     - Each varactor finger is drawn as three 0.15 um gates in series over
       one active area, with their gates tied and the islands' junctions
       simulated, so the loss follows the bias. The gain range covers the
       real loss spread.
     - ``varactor`` bench compares the simulated Q with R_sheet L / (12 W)
       from the device's own DC conductance at three biases.
   * - R3
     - Added gate capacitance cannot dilute the phase change against gain
       code, and the drain-side Miller term has the opposite sign.
     - costs margin
     - The budget counts both Miller terms with their signs and the change
       of C_gs with bias. The gain span is no wider than calibration needs.
     - ``grid`` prints ``phase_shift_deg`` (row ``phase_vs_gain``) at every
       corner. The ``stage`` bench on the extracted core gave gate
       capacitance of 307 and 335 fF and drain capacitance of 232 and
       214 fF at gain codes 0 and 31 at tt, run by hand while designing.
   * - R4
     - Three transients that each start from their own operating point never
       show vtune settling after a code change.
     - blocks the specification
     - One transient steps the phase code 0, 32, 63 with a dwell of six
       slow_cold time constants, the carrier gated off while vtune settles.
     - ``tran`` bench prints its dwell and the settled vtune; rows
       ``function_phase_tt``, ``function_gain_tt``, ``function_phase`` and
       ``function_gain``.
   * - R5
     - The diode sits at V_DS = V_GS and the stages at 1.45 V, so a device
       ratio of 20 gives 24 to 28 mW against the 24 mW row.
     - blocks the specification
     - The mirror ratio is set from the simulated stage current at gain
       code 31 at the stages' real drain voltage.
     - Row ``power`` at tt (18.0 mW, ``power`` bench by hand). The ``dnl``
       bench prints the stage current at code 31 (3.18 mA at tt) at every
       corner.
   * - R6
     - Thirty mismatch samples at three corners and the planted faults were
       left out of the CI time.
     - costs margin
     - Samples run at tt, a second row holds the nominal DNL at every
       corner, and the CPU table counts the faults.
     - The README records each bench's CPU time at one corner and the wall
       time of the CI run.
   * - R7
     - The 15 to 16 step switches 31 units, so the unit sigma bound is
       2.2 %, not 2.6 %, and a halved unit sits on the 0.5 LSB limit.
     - costs margin
     - Unit sigma bound 2.2 % (design 1.5 %). The planted slip wires bit 3
       with four units in place of eight. With ideal unit currents, as in
       the test case ``tests/cases/dnl_bit3``, the endpoint DNL is
       +4.74 LSB (codes 15 to 16) and -4.44 LSB (codes 7 to 8).
     - Planted fault ``tests/faults/bias_dac_bit3.patch``, made in the
       schematic and the layout script alike, on row
       ``bias_dac_dnl_corners``. By hand on the extracted core it gave
       4.71 LSB at tt and 4.70 LSB at fast_hot.
   * - R8
     - A varactor slip moves both the model's characterisation and the
       transistors, so the model rows stay near zero error.
     - blocks CI
     - The model bench prints the model's own phase range, held by a
       project row of 90 degrees; the planted slip ties every bank's source
       and drain to VDD.
     - ``model`` bench, row ``model_phase_range`` at every corner, and the
       fault ``tests/faults/varactor_vdd.patch``, which feeds every bank's
       isolation resistor from vdd. The model's range falls to 0.01 deg at
       tt while its error against the transistors stays at 0.03 deg.
   * - R9
     - Every reset clears the table to code 16, so the gain is flat only
       after the table is reloaded.
     - blocks the specification in use
     - No circuit change. The port table and the datasheet state that the
       trim loader rewrites the 64 entries after every power-up or reset.
     - ``logic`` bench (row ``logic_bench``): a clear in mid-run with a
       write pending, code 16 checked on every entry, a reload and a check of
       the written codes. The ``tran`` bench resets the table and loads it
       through the write port. The datasheet states the trim loader's
       contract.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Gate-poly resistance is missing from every simulation. A varactor
       finger of W = 10 um, L = 0.5 um contacted at one end has 320 ohm of
       gate resistance against 1570 ohm of reactance, a Q of 5, and the
       ladders would lose 10 dB at slow_cold while the simulation passes.
     - blocks the specification
     - Each varactor and amplifier device carries a series
       ``res_generic_po`` gate resistor of R_poly W/(3 L) per finger, divided
       by the finger count, and fingers are kept short.
     - ``varactor`` bench prints Q with the gate resistor in place;
       ``ladder`` and ``da`` benches and every whole-circuit row include it.

Review of the first cut
-----------------------

The first cut of the whole circuit was read once more, with the data of a
clean CI run and four short decks on the same models, once every row that
had a bench was met on the schematic. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The varactor was three 0.15 um devices with no inner junction area,
       held by 100 Mohm elements, a structure that no layout has. One drawn
       0.45 um gate of the same width tunes from 80 to 402 fF and gives the
       first-cut ladder S11 of -5.5 dB and S22 of -6.4 dB.
     - blocks the specification
     - Each finger is drawn as three 0.15 um gates in series over one active
       area, with 0.21 um islands (rule poly.2) that carry their junction
       areas, and is simulated exactly so. The hold elements are gone, the
       gate-poly resistance stands one level above the bank, and the banks
       are 1.22 times wider (76, 50, 32 fingers) to balance the return loss
       between codes 0 and 63.
     - ``varactor`` (C, Q against R_sheet L / (12 W), row
       ``varactor_monotonic``) and ``grid`` (rows ``s11``, ``s22``) at every
       corner. The ladder alone at tt with the stack and with a single gate
       is recorded in the design notes.
   * - F2
     - At fast_hot the highest S21 at gain code 0 lay 0.49 dB above the
       lowest at code 31, so the trim fell back to a midpoint and the
       calibrated spread was 0.50 dB.
     - costs margin
     - The base segment is 28 units in place of 48, so code 0 runs the
       stages at 47 % of the current at code 31 and the gain range covers
       the ladders' loss spread at every corner. A constant-g_m reference was
       tried and dropped, because it lowered the range at fast_hot.
     - ``calibrate`` prints ``gain_overlap_db``, held at 0 dB or more by
       the project row ``gain_overlap`` at every corner.
   * - F3
     - Each drain termination carried 4.83 mA at fast_hot over 40.1 um of
       res_high_po, 120 uA/um against the kit's 100 uA/um.
     - costs margin
     - Nine strips of 5.73 um, 14.57 um long, still 100 ohm.
     - ``dnl`` prints ``termination_ua_per_um`` at gain code 31, held by the
       project row ``termination_density`` at every corner.
   * - F4
     - The amplifier's res_generic_po gate-resistance elements sat inside
       da_core, which the layout has no device for.
     - blocks LVS
     - They are model elements in phase_shifter, beside the line
       inductors, with their derivation; da_core holds only drawn devices.
     - LVS of the drawn core (``signoff/da_core.toml``); every
       whole-circuit row runs with the elements in place.
   * - F5
     - The noise figure was taken against a source at the corner
       temperature, not at 290 K.
     - costs accuracy
     - The bench's source resistor is noiseless, and ``noise::figure_db``
       takes F = 1 + the circuit's input-referred noise over that of 50 ohm
       at 290 K.
     - ``noise`` at every corner (stretch row ``noise_figure``);
       ``tests/noise.test`` holds the source's reference at 290 K at a
       cold corner.
   * - F6
     - Every bench held vdd ideal, so no loop through the stages' shared
       supply was tested.
     - costs margin
     - The stability bench feeds vdd through a 1 nH, 0.1 ohm bond wire.
       It found mu of 0.94 at 708 MHz at tt, where the bond wire resonates
       with the on-chip decaps, and a damped decap block (15 pF with 6 ohm
       in series) now holds the supply.
     - ``stability`` (row ``stability``) at every corner.

Review of the built design
--------------------------

The design with every binding row met, its amplifier core drawn and
extracted, was read again with its cells, benches, layout script, model
and design notes, and with block and whole-circuit decks of the reader's
own on the calibrate run's netlist. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - Each varactor finger was three 0.15 um gates in series over two
       uncontacted islands, with both ends of the stack on one node, so
       every device sat within a microvolt of V_DS = 0. BSIM4 partitions
       the channel charge by which terminal it takes as the source, so
       1 uV on one island moved a 76-finger bank by 14.3 fF at tt, and
       1 uV in every stack moved the whole circuit's phase at code 25 by
       6.65 degrees. It caused the three open oddities of the design notes
       (the bank that jumped at code 33, the transient's 4 to 6 degree
       error at code 32 and the model's 4.4 degree error at code 33).
     - costs accuracy of every mid-code figure
     - Each finger is one pfet_01v8 gate with both diffusions contacted to
       the bank's control node, so no node floats. The channel's loss,
       which the quasi-static cards leave out, is a model element one
       level above the bank, derived from the device's own channel
       conductance. The gate length was chosen from contacted fingers of
       three lengths with that element in place.
     - ``varactor_branch`` (1 uV on either diffusion of a 300-finger bank
       at every code) at every corner, held below 0.1 fF by the project row
       ``varactor_one_branch``: at most 0.012 fF in the CI run of 85e735c.
       The gate-length comparison is in the design notes. The transient's
       phase at code 32 now agrees with calibrate within 0.2 degrees, and
       the model with the transistors within 0.29 degrees (rows
       ``model_phase`` and ``model_band_phase``).
   * - G2
     - vtune was a fixed fraction of vdd and the bias reference was
       (VDD - V_GS)/R, so the phase moved about 175 degrees per volt of
       supply. The tt table trimmed at 1.80 V gave a lowest S21 of
       -2.28 dB and a spread of 1.71 dB at 1.71 V, and a spread of 1.66 dB
       at 1.89 V.
     - breaks binding rows in the field
     - The phase DAC's string runs between two levels taken from a replica
       of a varactor finger, so the window follows the varactor's
       threshold and not vdd, and the bias DAC's reference current no
       longer follows vdd.
     - ``calibrate`` replays its own table at 1.71 and 1.89 V, held by the
       project rows ``replay_s21_min``, ``replay_s21_spread`` and
       ``replay_phase_change`` at every corner: at worst -0.81 dB, 0.47 dB
       and 0.37 degrees in the CI run of 85e735c. The first fix, with the
       banks' n-wells still on vdd, left 4.55 degrees at slow_cold, because
       the depletion capacitance followed vdd; the wells now take a bias
       from the window reference. The tt table replayed at -40 and 85 C is
       recorded in the design notes.
   * - G3
     - The calibrated steps of the tt table ran from 0.04 to 11.75 degrees
       (mean 2.39), and at slow_cold the largest was 14.41 degrees, 5.9
       times the mean, about 4.5 effective bits.
     - costs resolution
     - The string's taps are spaced by the varactor's C-V, dense where it
       crosses threshold, inside the threshold-tracking window of G2.
     - ``calibrate`` prints the largest and the mean step, held by the
       project row ``phase_step_ratio`` (largest at most twice the mean)
       at every corner, and the RMS error against even steps: ratios of
       1.30, 1.32 and 1.52 at tt, slow_cold and fast_hot in the CI run of
       85e735c.

Review of the rework plan
-------------------------

The plan of the rework was read by a reader who had no part in it, with
the requirements and the built design's figures, before any work began.
H1 and H4 are answered by the next part of the rework (standby and the
stepped transient), which is not built yet. Their rows come with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - H1
     - A string spanning about 1.05 V draws about 33 uA, and gain_lut leaks
       about 4 uA at 85 C, against a 20 uA standby row. A string cut in
       standby makes a 1.1 V step on wake-up that needs 5.2 us at
       slow_cold to settle within 2 degrees, and a string slow enough for
       20 uA fails the transient's dwell.
     - blocks two new rows
     - In standby a switch at the tree output holds vtune on the banks'
       decaps while the string and the references are cut, and recloses
       after the references settle. The standby row counts the analog
       supply, with the table's leakage from the kit's Liberty stated
       beside it.
     - The standby mode and its bench come with the next part of the
       rework; the window and string of this part were sized for it.
   * - H2
     - The new benches as first planned add about 150 CPU-min to CI's 163
       to 186, past 30 minutes on 8 cores and past CI's limit on 2 cores.
     - blocks CI
     - One short transient a code for compression in CI, the sweeps as
       records outside it, the supply replay inside calibrate on its own
       table, faults aimed at short rows, and a budget of 200 CPU-min.
     - The README's bench table with each bench's CPU time and the CI
       run's total: 94 CPU-min in the CI run of 85e735c, with the grid and
       the trim formed from cascaded two-ports.
   * - H3
     - The kit's quasi-static cards show no channel loss, so a comparison
       of gate lengths without it favours the long gate, whose ratio of
       about 4 leaves 0.5 dB of match margin.
     - risks the wrong varactor
     - The channel element is derived for each length and corner first,
       and the lengths are compared with it in place, keeping the bank
       ratio near 3.5 or less.
     - The gate-length comparison table in the design notes, with the
       element in place: 0.15 um was chosen for a least Q of about 18
       against 5 and 3 at tt, with a ratio of 2.3.
   * - H4
     - The transient's phase cannot hold within 1 degree of calibrate at
       slow_cold, because vtune is 3 mV short at the end of the 5.4 us
       dwell.
     - blocks a new row
     - The transient's phase is held within 2 degrees of calibrate at the
       end of each dwell, with the code stepped 0, 63, 32.
     - Row ``tran_phase_tracking`` of the ``tran`` bench, stepped 0, 63, 32
       and two more calibrated points: met at tt (1.34 deg) and fast_hot
       (0.93 deg) in the CI run of 41b557c, missed at slow_cold (3.12 deg at
       code 32, after the step from 63) and held in ``signoff/pending``
       after three recorded attempts (design notes, "Phase at the end of a
       dwell after a downward step").
   * - H5
     - Drawing the banks before the window and the references exist redoes
       the ladders' sizing, the S11 centring and the noise attempts.
     - costs a redo
     - The varactor, the window and the references are designed together
       as schematics, then standby and the new benches, and the banks and
       the phase DAC are drawn last.
     - The order of the work: this part is schematic, the banks and the
       phase DAC are drawn in a later part.

Review of the reworked design
-----------------------------

The reworked design at a1be357 was read and simulated by a reader who had
no part in it, with decks of its own on the sign-off netlists of a clean
clone (schematic ladders and phase DAC, extracted da_core), beside a CI run
of the same commit on a clean clone that passed in 19 min 24 s of wall
time and 97.7 CPU-min, with both configurations at SIGNOFF PASS, 48 of 48
rows and 4 of 4 faults. J2, J4 and J7 were run again and agree with the
reader's figures. J3's corrected time constant was checked with an RC
model, and J5's loop gain was run again at tt (48.1 deg at 8.2 MHz),
slow_cold (54.4 deg) and fast_hot with half the loop capacitor (22.1 deg).
J3 to J6 are answered by later parts of the rework, which are not built
yet, and their rows come with them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - J1
     - On a fresh clone ``bash .ci/setup && make table`` stopped at once
       (exit 2), because the whole-circuit configuration loads the model's
       OSDI files and ``make table`` built only the RTL and the layout. CI
       never saw it, since ``make test`` builds the model first. With the
       model built first the table printed in 91 s of wall time and
       3.1 CPU-min.
     - blocks the user's first step
     - ``make table`` builds everything that its bench loads, the model
       included, and CI runs the README's main command on its clean
       checkout before ``make test``.
     - ``make table`` builds the model it loads, and CI runs it on its
       clean checkout before ``make test``.
   * - J2
     - Whole-circuit transients at fixed codes (12 ns, a 2.45 GHz tone from
       50 ohm, tmax 2 ps, reltol 1e-4) read the slow_cold table's points
       0/0, 7/0, 40/9 and 50/8 (phase/gain code) at 1.85, 1.55, 2.85 and
       2.50 dB at -20 dBm, against 2.58, 2.34, 2.68 and 2.76 dB in AC, a
       spread of 1.31 dB against 0.42 dB. At 7/0 the gain is 2.30 dB at
       -40 dBm, with HD2 at -21 dBc and 0.9 deg of AM-PM. At tt the point
       0/2 reads -0.65 against -0.20 dB, and the ``tran`` bench's 0.91 dB
       output spread is this compression. The 0 dB trim target puts every
       phase code on gain codes 0 to 10, where the stages run at their
       lowest currents.
     - blocks the flatness at the bench's own drive
     - Each stage is 64 fingers of 2/0.25 um in place of 80 of 2/0.18 um,
       with the bias replica scaled to keep its ratio, a base segment of 22
       units and a 92 um reference resistor, so that the calibrated points
       draw more current for the same g_m. The trim target at fast_hot
       falls to -0.97 dB, the power at gain code 31 rises to 22.8 mW at tt
       and the stretch noise figure gets worse (design notes, "Linearity of
       the calibrated points").
     - The ``tran`` bench's five calibrated points in the CI run of
       41b557c: compression at most 0.33, 0.48 and 0.26 dB and an output
       spread of 0.17, 0.39 and 0.27 dB at tt, slow_cold and fast_hot. The
       small-signal and phase rows are missed at code 32 at slow_cold and
       stand in ``signoff/pending`` (J3). The linearity records
       (``make linearity-records``) hold the input 1 dB compression point,
       IIP3 and AM-PM at phase codes 0, 32 and 63 at the three corners.
   * - J3
     - Each ladder's wells take the n-well bias through 20 kohm into
       157 pF, and the phase DAC's own 20 kohm feeds both ladders, so the
       wells charge through about 30 kohm into 314 pF, 9.4 us. An RC model
       of the path with its source ramped to 1.44 V in 10 us comes within
       35 mV at 41 us and within 5 mV at 59 us. The window_startup row runs
       the phase DAC alone with 5 pF on vwell, so no bench loads the well
       path, and the standby plan holds vtune but not the wells.
     - blocks the planned wake-up
     - Planned: window_startup loaded with both ladders' wells, the phase
       DAC's filter resistor and the ladders' resistors sized together, the
       wells held with vtune in standby, and a power-up bench of the phase
       path.
     - The loaded start-up row, the power-up record and then the wake-up
       row, which come with the parts of the rework on the well path, the
       window under mismatch and the steps, and on standby. Neither is
       built yet. The phase DAC's filter and each ladder's isolation
       resistor are already 2 kohm, because a downward vtune step drags the
       wells down and through 20 kohm they stayed 40 to 60 mV low at the
       end of the ``tran`` bench's dwell. The wells are still 22 mV low
       there at slow_cold, which keeps ``tran_phase_tracking`` and
       ``tran_small_signal`` in ``signoff/pending``.
   * - J4
     - The channel-loss element is a B-source, which ngspice treats as
       noiseless. One input ladder between a noiseless 50 ohm source and a
       100 ohm load at tt reads 2.47 dB in .noise at 0.8 V against 3.22 dB
       of 1/G_A, 2.65 against 3.25 dB at 0.9 V, 2.74 against 3.05 dB at
       1.0 V, and 2.01 against 2.04 dB at 0.6 V with the channel nearly
       off. In the whole circuit at slow_cold, phase code 40 and gain code
       6, the noise figure moves from 11.27 to 11.39 dB with the channel's
       noise restored.
     - the noise figure reads optimistic
     - The element makes the thermal noise 4kTG of its conductance at the
       circuit's temperature. A 1 kohm resistor shorted by a 0 V source
       gives the noise current, and a noiseless source injects it into the
       return scaled by the square root of G times 1 kohm, so C, Q and the
       S-parameters stay as they were (design notes, "Noise of the channel
       element").
     - The ``ladder_noise`` row (one input ladder on the phase DAC, 17
       codes): 0.136, 0.146 and 0.134 dB at tt, slow_cold and fast_hot
       (commit 3df7b4f) against 0.771, 0.818 and 0.738 dB with the
       noiseless element. It misses its 0.1 dB by up to 0.046 dB, because
       the kit card's charge model is not reciprocal at V_DS = 0, and
       stands in ``signoff/pending`` after three recorded attempts. The
       noise bench at commit d073300 read nf_db 0.07 to 0.08 dB higher
       than with the noiseless element.
   * - J5
     - The window reference, broken at the top driver's gate by voltage and
       current injection with both ladders on vtune and the well bias, has
       a phase margin at code 0 of 48 deg at tt (8.2 MHz), 49 deg at
       fast_hot, 51 deg at fast_hot and 1.71 V and 54 deg at slow_cold,
       and of 85 to 90 deg at codes 32, 33 and 63. With half of its 3.6 pF
       loop capacitor the margin is 22 to 28 deg, where a 100 mV limit
       cycle was seen. The bias DAC's output mirror (106 to 134 deg) and
       the V_GS/R reference (99 deg or more) are sound, but no bench shows
       any of the three loops.
     - thin margin, stability not shown
     - The 2 kohm well path (J3) had already raised the window loop's
       margin to 66 to 70 deg. A 6 um res_high_po in series with the
       3.6 pF loop capacitor puts a zero near the crossing, and a
       low-threshold pfet, off at the operating point, clamps the top
       driver's gate on a downward step (design notes, "Window reference
       loop"). The 100 mV limit cycle could not be reproduced on any state
       of the reference still in the history. With half the capacitor the
       circuit of a1be357 rings and decays.
     - Loop-gain rows on all three loops, each bench breaking the loop in a
       copy of the cell's netlist and taking the least margin over its
       codes, supplies and the corner's temperature, -40 and 85 C. At
       commit f77c0bb the window loop had 84.9, 86.5 and 82.4 deg at tt,
       slow_cold and fast_hot, the output mirror 103.8, 99.4 and 104.6 deg
       and the V_GS/R reference 66.9, 67.7 and 66.6 deg (broken at xnloop's
       gate, the only point that opens all of its loops; the bias loops on
       the schematic, because the extraction names no device). The
       disturbance row ``window_steps_settled`` is missed, because the
       n-well bias takes 6.7 to 8.5 us after the step from 63 to 0, and
       stands in ``signoff/pending`` until the well path is sized (J3).
   * - J6
     - The RMS error of the calibrated phases against even steps is 3.27,
       2.07 and 5.00 deg at tt, slow_cold and fast_hot, against mean steps
       of 3.22, 3.39 and 2.93 deg, because the taps were not fitted again
       after the wells moved to their own bias.
     - RMS phase error above the mean step
     - Planned: the taps fitted again over the three corners, and a row on
       the RMS error.
     - ``calibrate`` at every corner, with the part of the rework on the
       well path, the window under mismatch and the steps, not built yet.
   * - J7
     - A whole-circuit transient at slow_cold, phase code 41 and gain code
       9, with a -20 dBm tone, tmax 2 ps and reltol 1e-4, stops at 0.77 ns
       with "Timestep too small" at node xdut.xdac.selb0. The same deck
       runs at the other points tried.
     - blocks linearity runs
     - The cause was the channel-loss element, not the phase DAC. Its probe
       followed vtune, whose carrier ripple of about 0.5 mV drove more
       displacement current through the probe than conduction, so the
       probe current changed sign every cycle and the element's abs() cut
       the time step to nothing. selb0 is only the first node that ngspice
       names. The probe now follows vtune through a noiseless 10 ns
       low-pass. No tolerance was loosened.
     - The cause and the fix in the design notes (section "Whole-circuit
       benches"), and the fixed case in the linearity records, which
       records whether that run reaches 12 ns and its output level. Before
       the fix the records' own deck of the case stopped at 11.37 ns with
       the same message at the same node (slow_cold, commit 0755d77).

Review of the plan after J1 to J7
---------------------------------

The four parts of the rework planned from J1 to J7 (linearity and noise,
loops and steps, standby, and the drawn banks and phase DAC) and the
architecture's section "The reworked design and what it still needs" were
read by a reader who had no part in them, with the requirements, the built
design and the figures of the latest CI run, by reading, hand calculation
and small decks. The plan was then fixed. The fixes below are planned
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - CI takes 97.7 CPU-min. The README's main command adds 3.1, five
       whole-circuit linearity transients a corner at 4 min 10 s each add
       62.5, the window bench under 30 mismatch samples at three corners
       13.4, a -40 dBm self-check transient a corner 12.5, three loop-gain
       benches with both ladders about 5, a wake-up transient about 5 and
       a standby fault rerun about 5. That is at least 204 CPU-min against
       the 200 CPU-min budget, and about 219 if ``tran`` moves to reltol
       1e-4.
     - blocks CI
     - The linearity points come from ``tran``'s one transient a corner,
       with two more dwells at the trim's lowest and highest gain codes and
       a -40 dBm burst ahead of each -20 dBm burst. The stepped compression,
       two-tone and AM-PM sweeps stay outside CI in the linearity records.
       Planned: the standby current is measured in a short deck of its
       own, so that its fault reruns only that deck, and each part of the
       rework brings the CI time table up to date before it lands.
     - The CI run of 41b557c: 152.6 CPU-min for the whole ``.ci/run``, the
       main command included, and the README's bench table with each
       bench's CPU time at tt. The CI run of 41feaa1, with the ladder-noise,
       loop-gain and window step benches added: 114.5 CPU-min, less than
       before because most of the gmin stepping at fast_hot is gone.
   * - K2
     - An extraction writes one device a finger, so the 24 bank instances
       of the netlist, each a ten-finger row with m, would become 5,040
       BSIM4 instances. One 300-finger bank at tt, 4 ns at tmax 2 ps, takes
       8.12 s of CPU as 300 instances against 0.33 s as one, which adds 6.6
       to 24 CPU-min to a 12 ns whole-circuit transient and takes the
       planned benches past 400 CPU-min. One instance a finger also repeats
       the card's fixed 50 ohm body network 300 times. At vtune 0.30 V the
       bank's Q rises from 483 to 3,400 and C from 318.7 to 327.4 fF, the
       ratio falls from 2.488 to 2.426, and fast_hot's 184.8 deg range
       scales to about 180 deg.
     - blocks CI, moves the range
     - Planned: the whole-circuit benches keep the banks written one
       instance a row. A configuration of the drawn banks judges each one
       against that schematic, with rows on C and Q at every code and
       corner, and the whole-circuit netlist takes each bank's extracted
       wiring capacitance as its wire load. A timed whole-circuit transient
       with extracted banks may change this choice.
     - The part of the rework on the drawn banks and phase DAC, not built
       yet.
   * - K3
     - The window headroom (vdd less the n-well bias) is 0.219 V at
       slow_cold and 1.71 V against its 0.2 V row. Over 60 mismatch
       instances of the window reference at slow_cold, with its resistor
       chains replaced by ideal resistors of the same totals (which
       reproduce the nominal levels within 0.1 mV), the mean is 0.224 V,
       the sigma 30 mV and the least 0.145 V, and 12 of 60 fall under
       0.2 V (9 of the first 30). The spread comes from the window top. The
       well margin's sigma is 5.7 mV against 37 mV of margin, and the
       centre-tracking row at fast_hot has 21 mV of margin against about
       9 mV of sigma.
     - blocks a planned row
     - Planned: margin by design before the mismatch rows are added, with
       about 0.29 V of nominal headroom, or less spread from larger
       replicas and mirrors or a wider replica difference. No limit moves.
     - The window rows under mismatch, which come with the part of the
       rework on the well path, the window under mismatch and the steps,
       not built yet.
   * - K4
     - A passive network at temperature T, read with the source at 290 K,
       has F = 1 + (1/G_A - 1) T / 290 K, which equals its available loss
       only near 290 K. For the ladder's 3.1 to 3.3 dB near threshold, a
       correctly noisy element reads about 0.46 dB under 1/G_A at slow_cold
       and 0.51 dB over it at fast_hot. A resistive pad of 3.90 dB between
       noiseless terminations reads 3.36, 3.99 and 4.46 dB at -40, 27 and
       85 C.
     - blocks a planned row
     - The ladder-noise row compares the figure with
       1 + (1/G_A - 1) T / 290 K at the corner's temperature. The noiseless
       element fails it by up to 0.818 dB.
     - ``tests/noise.test`` holds the pad's 3.364, 3.989 and 4.466 dB at
       -40, 27 and 85 C, and the ``ladder_noise`` row runs at every corner
       (J4).
   * - K5
     - 20 kohm into 157 pF is 3.1 us, not the 3.1 ms first written in J3.
       With the phase DAC's filter resistor the path is 9.4 us, and with
       both ladders' wells on it the window's start-up to within 5 mV takes
       43 to 59 us against the 15 us row, which runs the phase DAC with
       nothing on vwell. The phase moves with the wells by 0.028 deg/mV at
       code 0, 0.057 deg/mV at the centre code and 0.0045 deg/mV at code 63
       (one ladder pair, tt), so a power-up record at codes 0 and 63 alone
       misses the sensitive codes. Driving the wells from 0 V again takes
       about 25 us to come within 35 mV, and without the filter resistor
       314 pF sits on the loop's lift node, about 4.5 us to slew at 100 uA.
     - misdirects the standby plan
     - J3 is corrected. Planned: window_startup loaded with both ladders'
       wells, the filter resistor and the ladders' resistors sized
       together, the wells held in standby, and a power-up record that
       includes a mid code.
     - The loaded start-up row and the power-up record, which come with
       the parts of the rework on the well path, the window under mismatch
       and the steps, and on standby, not built yet.
