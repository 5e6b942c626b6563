# scout-beam phase shifter

Analog IP for the phase shifter of one element of a 2.4 GHz phased-array receiver in SKY130. It uses the loss-compensated varactor-ladder technique of C. Lu, A.-V. H. Pham and D. Livezey, "Development of Multiband Phase Shifters in 180-nm RF CMOS Technology With Active Loss Compensation" (IEEE Transactions on Microwave Theory and Techniques, January 2006, Sections II and III). A varactor-tuned input ladder transforms the 50 ohm port to the 100 ohm lines of a three-stage cascaded single-stage distributed amplifier, and a matching output ladder transforms back to 50 ohm. The ladders set the phase, the amplifier restores their loss, and a lookup table of gain codes, loaded at production trim, keeps the gain flat over the phase codes. The varactors are contacted 0.15 um pfet_01v8 fingers in inversion mode. The phase DAC's window sets the banks' n-well bias, its taps are spaced for even phase steps, and it follows a replica of a varactor finger, so that vtune tracks the varactor's threshold over the tt, ss and ff corners and temperature and not the supply. At the skewed fs corner (fast nfet, slow pfet) near 85 C the window reference's large replica leaves saturation, the window collapses and the calibrated phase range falls below 90 deg. The amplifier's bias comes from a self-biased V_GS/R reference that does not follow the supply.

```
 phase_code[5:0] --> phase_dac --> vtune, n-well bias --> varactor banks of both ladders

 rfin --+-- input ladder --Cc-- stage 1 -- stage 2 -- stage 3 --Cc-- output ladder --+-- rfout
          50 to 100 ohm          |           |           |         100 to 50 ohm
 gain_code[4:0] --> bias_dac --> vbias (through each gate-line termination)

 gain_lut: phase_code, write port, trim bypass --> gain_code
```

## Results

The figures below come from the CI run of a clean clone (`bash .ci/run`, which runs the main command `make table` and then `make test`) of commit 07fd2a6, at the corner named. It passed with exit 0 in 22 min 47 s of wall time and 114.9 CPU-min (109.6 user, 5.3 system) on the otherwise idle machine, and gave every row's figure at every corner exactly as the CI run of 41feaa1 before it, which differs from it in the loop-gain and noise benches' shared library code and in the behavioural model's noise. The commits after 07fd2a6 change only documents. tt is 1.80 V and 27 C, slow_cold is ss with high R and C at 1.71 V and -40 C, fast_hot is ff with low R and C at 1.89 V and 85 C. In `signoff run signoff/phase_shifter.toml` the amplifier core da_core, with its bias DAC and reference, is simulated from its C-only Magic extraction ("extracted core" below), while the ladders, phase_dac, the supply decoupling and the line inductors stay schematics with estimated wire loads. signoff's row lines say "on the schematic" for this mixed netlist. `signoff run signoff/da_core.toml` judges the drawn core alone and ends on SIGNOFF PASS. `signoff/phase_shifter.toml` ends on SIGNOFF OPEN: every binding row is met, and four project rows stand in `signoff/pending` (below), each after three recorded attempts: two rows of the transient at slow_cold, the ladder-noise row and the window step row.

| figure | limit | tt | slow_cold | fast_hot | bench, view |
|---|---|---|---|---|---|
| calibrated phase range at 2.45 GHz | at least 90 deg (stretch 180) | 203.1 deg | 214.0 deg | 185.2 deg | calibrate, extracted core |
| lowest calibrated S21 | at least -2 dB | -0.15 dB | -0.13 dB | -1.09 dB | calibrate, extracted core |
| calibrated S21 spread | at most 1.0 dB | 0.31 dB | 0.52 dB | 0.22 dB | calibrate, extracted core |
| gain overlap (lowest S21 at gain code 31 less highest at code 0) | at least 0 dB | 6.87 dB | 5.70 dB | 8.08 dB | calibrate, extracted core |
| phase monotonic in code | 1 | 1 | 1 | 1 | calibrate, extracted core |
| largest calibrated phase step over the mean step | at most 2 | 1.30 | 1.31 | 1.51 | calibrate, extracted core |
| mean calibrated phase step |  | 3.22 deg | 3.40 deg | 2.94 deg | calibrate, extracted core |
| RMS error of the calibrated phases against even steps |  | 3.20 deg | 2.09 deg | 4.92 deg | calibrate, extracted core |
| lowest S21, the table replayed at the other supply ends | at least -2 dB | -0.36 dB | 0.36 dB | -1.45 dB | calibrate, extracted core |
| S21 spread in that replay | at most 1.0 dB | 0.31 dB | 0.52 dB | 0.21 dB | calibrate, extracted core |
| largest phase change at any code in that replay | at most 3 deg | 0.13 deg | 0.31 deg | 0.20 deg | calibrate, extracted core |
| phase change across gain codes | at most 6 deg | 0.74 deg | 0.61 deg | 1.07 deg | grid, extracted core |
| worst S11, 2.40 to 2.50 GHz | at most -9 dB | -14.3 dB | -13.4 dB | -14.4 dB | grid, extracted core |
| worst S22, 2.40 to 2.50 GHz | at most -9 dB | -14.3 dB | -13.9 dB | -13.3 dB | grid, extracted core |
| grid's cascade against the whole circuit, S21 phase | at most 0.05 deg | 0.0004 deg | 0.0006 deg | 0.0003 deg | grid, extracted core |
| grid's cascade against the whole circuit, S11 and S22 | at most 0.01 dB | 0.0001 dB | 0.0005 dB | 0.0001 dB | grid, extracted core |
| phase span, one transient with the table in the loop | at least 90 deg | 204.0 deg | 215.0 deg | 186.2 deg | tran, extracted core |
| output spread over codes 0, 32, 63 in that transient | at most 1.0 dB | 0.04 dB | 0.17 dB | 0.13 dB | tran, extracted core |
| gain codes read back on the pins equal the trim | 1 | 1 | 1 | 1 | tran, extracted core |
| -40 dBm burst against AC S21, five calibrated points | within 0.1 dB | 0.054 dB | 0.114 dB (pending) | 0.024 dB | tran, extracted core |
| compression, -20 dBm against -40 dBm burst, five calibrated points | at most 0.5 dB | 0.33 dB | 0.48 dB | 0.27 dB | tran, extracted core |
| output spread at -20 dBm over the five points | at most 1.0 dB | 0.18 dB | 0.39 dB | 0.27 dB | tran, extracted core |
| phase at the end of each dwell against AC, five points | within 2 deg | 1.45 deg | 3.14 deg (pending) | 0.93 deg | tran, extracted core |
| bias DAC DNL, nominal | at most 0.5 LSB | 0.040 LSB | 0.052 LSB | 0.025 LSB | dnl, extracted core |
| drain termination current density at gain code 31 | at most 100 uA/um | 78.7 uA/um | 77.5 uA/um | 81.4 uA/um | dnl, extracted core |
| bias reference started after a 10 us supply ramp, -40 and 85 C | 1 | 1, 1 | 1, 1 | 1, 1 | bias_startup, extracted core |
| bias start-up time, -40 and 85 C | at most 15 us | 10.5, 10.7 us | 11.7, 10.8 us | 10.5, 10.5 us | bias_startup, extracted core |
| supply power at gain code 31 | at most 24 mW | 22.8 mW |  |  | power, extracted core |
| least mu and mu', 10 MHz to 20 GHz, supply through a 1 nH bond wire | at least 1 | 1.0009 | 1.0007 | 1.0010 | stability, extracted core |
| noise figure at 2.45 GHz (estimate from .noise, source at 290 K) | stretch, at most 8 dB | 16.8 dB | 13.3 dB | 19.9 dB | noise, extracted core |
| noise figure at the calibrated points of phase codes 0, 32 and 63 (estimate) |  | 13.5 dB | 12.2 dB | 14.7 dB | noise, extracted core |
| one input ladder's noise figure against 1 + (1/G_A - 1) T / 290 K, 17 codes | within 0.1 dB | 0.136 dB (pending) | 0.146 dB (pending) | 0.134 dB (pending) | ladder_noise, schematic |
| window reference loop phase margin, codes 0, 32, 63, supply ends, -40 and 85 C | at least 60 deg | 84.9 deg | 86.5 deg | 82.4 deg | loop_window, schematic |
| bias DAC output mirror loop phase margin, same conditions | at least 60 deg | 103.8 deg | 99.3 deg | 104.6 deg | loop_bias_mirror, schematic |
| V_GS/R reference loop phase margin, same conditions | at least 60 deg | 66.9 deg | 67.7 deg | 66.6 deg | loop_bias_reference, schematic |
| window taps and n-well bias within 5 mV after codes 0 to 63 and back | at most the 5.4 us dwell | 7.00 us (pending) | 8.49 us (pending) | 6.67 us (pending) | window_steps, schematic |
| calibrate's operating points that fell back to gmin stepping |  | 0 of 288 | 1 of 224 | 45 of 224 | calibrate, extracted core |
| vtune settling within 10 mV, worst step | at most the 5.4 us dwell | 2.23 us | 3.02 us | 1.97 us | vtune_settle, schematic |
| window centre less the varactor's C-V midpoint | within 50 mV | -27.0 mV | -13.9 mV | -28.8 mV | window, schematic |
| vdd less the n-well bias | at least 0.2 V | 0.387 V | 0.219 V | 0.660 V | window, schematic |
| n-well bias less the top of the window | at least 0.1 V | 0.163 V | 0.137 V | 0.164 V | window, schematic |
| change of the n-well bias from 1.71 to 1.89 V | at most 10 mV | 0.62 mV | 0.74 mV | 0.69 mV | window, schematic |
| window span after a 10 us supply ramp, -40 and 85 C | at least 0.6 V | 0.816, 1.063 V | 0.826, 1.089 V | 0.801, 0.973 V | window_startup, schematic |
| window start-up time, -40 and 85 C | at most 15 us | 8.74, 8.41 us | 9.59, 9.41 us | 7.89, 6.81 us | window_startup, schematic |
| varactor capacitance monotonic in code | 1 | 1 | 1 | 1 | varactor, schematic |
| bank capacitance change with 1 uV on a diffusion | at most 0.1 fF | 0.007 fF | 0.012 fF | 0.005 fF | varactor_branch, schematic |
| gain codes on the analog pins, gain_lut in d_cosim | 0 errors | 0 | 0 | 0 | cosim_check |
| largest phase difference, model against transistors, codes 0, 32, 63 at 2.45 GHz | at most 8 deg | 0.245 deg | 0.224 deg | 0.291 deg | model, extracted core and model |
| largest S21 difference, same codes at 2.45 GHz | at most 0.5 dB | 0.024 dB | 0.024 dB | 0.024 dB | model, extracted core and model |
| largest phase difference at 2.40 and 2.50 GHz | at most 8 deg | 0.473 deg | 0.431 deg | 0.554 deg | model, extracted core and model |
| largest S21 difference at 2.40 and 2.50 GHz | at most 0.5 dB | 0.078 dB | 0.082 dB | 0.073 dB | model, extracted core and model |
| phase range of the model alone | at least 90 deg | 202.9 deg | 213.8 deg | 184.9 deg | model, model |
| bias DAC DNL, worst of 30 fixed-seed mismatch samples | at most 0.5 LSB | 0.107 LSB | 0.122 LSB | 0.097 LSB | dnl, extracted core (slow_cold and fast_hot in da_core.toml) |
| gain_lut mismatches against the testbench's reference table, seeds 1 and 2 | 0 | 0 | | | logic, RTL in Icarus |
| gain_lut output bits unknown after reset, over 64 codes and addresses | 0 | 0 of 640 | | | logic, RTL in Icarus |
| routing DRC and antenna violations | 0 | 0 | | | flow, sky130hd |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 5.650 ns (slow) | | | flow, sky130hd |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.311 ns (fast) | | | flow, sky130hd |

The supply replay is made by the calibrate bench on its own table: it replays the table trimmed at the corner at 1.71 and 1.89 V, leaving out the corner's own supply, at the corner's process and temperature. The cascade rows check that the grid and the trim, which cascade the ladders' two-ports at every phase code with the amplifier's at every gain code, agree with whole-circuit simulations (design notes, "Whole-circuit operating points too slow for CI"). The transient carries the linearity rows: at the end of each 5.4 us dwell a -40 dBm burst is followed by a -20 dBm burst at five calibrated points (phase codes 0, 63 and 32, then the codes with the lowest and highest calibrated gain code). Each point's compression at -20 dBm is at most 0.33 dB at tt, 0.48 dB at slow_cold and 0.27 dB at fast_hot against the project's 0.5 dB, because the amplifier's stages were resized so that the calibrated points draw more current (design notes, "Linearity of the calibrated points"). At slow_cold the phase at code 32, reached by the downward step from 63, is 3.1 deg from AC at the end of its dwell and the -40 dBm burst there 0.11 dB off, because the wells are still recovering from that step (design notes, "Phase at the end of a dwell after a downward step"). The logic and flow rows hold at tt alone because neither bench depends on a corner, and the flow times the kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners itself. The least mu lies at 10 MHz, where the DC blocks reflect almost all of the signal and a passive two-port approaches mu = 1 from above. The lowest calibrated S21 sits near 0 dB at tt and slow_cold because the trim target is 0 dB wherever the gain range reaches it. At fast_hot gain code 31 no longer reaches 0 dB at the phase code of largest loss, so the target there is -0.97 dB. At fast_hot the stages draw 4.20 mA at gain code 31 against 4.06 mA at tt, and the core takes 24.4 mW at 1.89 V (dnl bench). The power row holds at tt only, as the specification states. The stretch noise figure is worse than before the resizing (16.8 against 14.1 dB at tt), at gain code 0, where the resized stages have the least gain, and it now includes the thermal noise of the varactors' channel-loss element, which added 0.07 to 0.08 dB. The ladder-noise row holds one input ladder's noise figure to that of a passive network with its available gain at the corner's temperature. It reads 0.13 to 0.15 dB low, because the kit card's charge model is not reciprocal at V_DS = 0 and the element's noise reaches the line through the smaller of the two transcapacitances (design notes, "Noise of the channel element"). Each of the three loops is broken in a copy of its cell's netlist by its loop-gain bench, the window reference with both ladders attached. The bias loops are broken in the bias DAC's schematic, because the extraction names no device. The window step row is missed because the n-well bias recovers from the step from 63 to 0 through the 2 kohm well path, whose sizing with the wells' start-up is not built yet. calibrate counts the operating points that fell back to gmin stepping. At fast_hot these are all in the replay at 1.71 V, where the phase DAC with the ladders does not converge by Newton iteration from its nodesets (design notes, "Code buffers").

The tt table replayed at -40 and 85 C (`make replay-temperature`, one run outside CI on the design before the amplifier was resized, not made again) keeps its spread within 0.77 dB and its phase within 3.7 deg, but its level follows the amplifier's gain, 3.7 dB higher at -40 C and 2.5 dB lower at 85 C. That is recorded as open in the design notes. The figures hold with the table trimmed at the part's own temperature: a table trimmed at 27 C and held at 85 C falls below the -2 dB S21 row, so the trim loader must load a table for the temperature.

The drawn core (`signoff run signoff/da_core.toml`, same CI run) passes DRC in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and meets the DNL row over 30 fixed-seed samples at each corner. It measures 489.9 x 172.5 um (84,510 um2), and its extraction carries 8,479 fF of wiring capacitance.

![da_core layout](doc/da_core.png)

`doc/da_core.png` is generated: `make layout && make png` renders it from the GDS with `layout/render.py` through KLayout's Python module.

The Verilog-A model (`model/`) is filled at each corner by the `model` bench from its own simulations of the varactor banks through the phase DAC and of the extracted core against gain code, and is compared with the transistors at 2.40, 2.45 and 2.50 GHz. `make model-records` (run once, outside CI, on the stacked-varactor design before the rework, and not yet made again) calibrates all 64 phase codes on the model and sweeps them from 1 to 5 GHz, against the transistors' calibrate bench, and writes `doc/model_records.rst`. The design notes give the model's equations and characterisation, and the flow's settings and per-corner figures.

`make linearity-records` (outside CI) records the large-signal behaviour of the whole circuit as transistors in `doc/linearity_records.rst`. At each corner its bench trims phase codes 0, 32 and 63, then measures at each code, at its trimmed gain code, the input 1 dB compression point and the AM-PM up to it from a 2.45 GHz tone stepped from -40 to -5 dBm in one transient, and the IIP3 from two tones at 2.40 and 2.50 GHz at two levels. At slow_cold it also runs one fixed case (phase code 41, gain code 9, -20 dBm, 12 ns at tmax 2 ps and reltol 1e-4) and records whether it reaches 12 ns. It runs up to four ngspice processes at a time, and a failed run is listed in the records with its log. It was run in full once at commit 0993612, whose circuit is that of the results above, in 124 CPU-min and 58 min of wall time: the input 1 dB compression point is -13.5, -15.9 and -11.5 dBm at tt, slow_cold and fast_hot at its weakest code (phase code 0), and the fixed case now reaches 12 ns. Its two-tone products do not rise 3 dB per dB at the levels used, so its IIP3 figures are not intercepts (datasheet, "Linearity").

All four planted faults are caught in the same run:

| fault | what it breaks | caught by |
|---|---|---|
| `tests/faults/da_core_contact.patch` | drops the via that joins the bias DAC's vdd to the core's vdd bus | LVS of da_core |
| `tests/faults/bias_dac_bit3.patch` | wires bit 3 of the bias DAC with four units in place of eight, in the schematic and the layout alike | row `bias_dac_dnl_corners`, 4.73 to 4.74 LSB |
| `tests/faults/varactor_vdd.patch` | feeds every varactor bank's source and drain from the bank's well pin in place of vtune | row `model_phase_range`, 0.14 to 0.16 deg |
| `tests/faults/lut_address.patch` | stores each write of gain_lut one address too high | row `logic_bench`, 2,500 mismatches |

The datasheet, `doc/datasheet.rst`, is the reference manual for integration, with the main curves drawn from this run's data by `make plots`. `signoff/pending` lists the four project rows missed after three recorded attempts, each with its best figure: the two transient rows at slow_cold (`tran_phase_tracking` and `tran_small_signal`), `ladder_noise` and `window_steps_settled`, and the stretch noise figure with its three attempts. Every binding row of the specification and every other project row is met, and the calibrated range meets the 180 deg stretch row at every corner. The crossings of the supply, temperature and process ranges (`make crossings`) and a five-sample mismatch run of the whole circuit (`make mismatch`) were run once outside CI on the design before the rework of the varactor, the phase DAC and the bias reference; they have not been run on this design, and their figures in `doc/crossings.rst` and `doc/design_notes.rst` belong to the earlier design.

## Getting started

On a machine of the project's kind (with ngspice, Icarus Verilog, Yosys, OpenROAD and its stock flow under `$FLOW_HOME`, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the path), two commands do everything:

```
bash .ci/setup && make table   # main job: calibrate at tt and print the phase and gain table of the 64 codes
bash .ci/run                   # every test, as CI runs them (make test)
```

`.ci/setup` installs the distribution packages that the project uses and checks that the machine's own tools are present. `make test` builds the lookup table's simulation and the drawn core's GDS, runs the Tcl unit tests and then `signoff run` on each configuration in `signoff/`.

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification from the project's benches and the drawn core's DRC, LVS and extraction. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list, and CI passes on it while rows stay open.

## Contents

| path | contents |
|---|---|
| cells/ind_q10.spice | lumped inductor with a Q of 10 at 2.45 GHz |
| cells/ladder.spice | three Chebyshev sections of four L-C cells of 1.85 nH, inversion-mode pfet_01v8 varactor banks of contacted 0.15 um fingers in rows of ten, gate-poly and channel resistance as model elements above each bank, the channel element with its thermal noise, decaps, bleed and DC block |
| cells/phase_dac.spice | window reference from replicas of a varactor finger with a zero in its loop capacitor, res_high_po string with taps spaced by the varactor's C-V, six-level transmission-gate tree; generated by `cells/phase_dac_taps.tcl` |
| cells/bias_dac.spice | self-biased V_GS/R reference with start-up, 5-bit binary PMOS current-steering DAC with a 22-unit base into a replica of the stages with a cascode |
| cells/da_core.spice | three common-source nfet_01v8 stages, MIM coupling, res_high_po line terminations, bias feed, bias_dac; the drawn core |
| cells/supply_decap.spice | damped supply decoupling, 15 pF with 6 ohm in series |
| cells/phase_shifter.spice | top level: two ladders, da_amplifier (da_core with the twelve line inductors and three gate-resistance model elements), phase_dac, supply_decap |
| layout/da_core.tcl | Magic script that draws da_core and its bias DAC from the kit's device generators |
| layout/render.py | renders the GDS to `doc/da_core.png` through KLayout's Python module |
| rtl/gain_lut.sv | 64 x 5-bit lookup table with write port, readback and trim bypass |
| flow/ | Tcl script that runs the stock OpenROAD flow on gain_lut, its design configuration, constraints and per-corner slack hook, and the parser of its reports |
| lib/ | Tcl: measurements, ngspice runs for the command benches, the cascade of two-ports, the trim, the noise arithmetic, and the loop-gain probe with its margins |
| benches/ | ngspice decks and Tcl command benches |
| signoff/ | sign-off configurations (whole circuit, drawn core), the locked limits and the pending list |
| crossings/ | configuration of the crossing corners, kept out of CI, and the generator of `doc/crossings.rst` |
| model/ | Verilog-A ladder cell and amplifier stage of the behavioural model, compiled with OpenVAF by `make model` |
| records/ | configuration of the records kept out of CI: the model records with their bench and the generator of `doc/model_records.rst`, the replay of the tt table at -40 and 85 C, and the linearity records (`make linearity-records`) with their bench and the generator of `doc/linearity_records.rst` |
| tests/ | tcltest unit tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| plots/ | generator of the datasheet's curves (`make plots RUN=<sign-off run folder>`): a Tcl reduction of the run data and a gnuplot script |
| doc/ | datasheet and its curves, design review tables, design notes, crossings record, model records, linearity records, picture of the drawn core |

## Benches

Every figure of a bench is printed as `name = value` and judged by `signoff`. The CPU time is the user time of one `signoff sim ... --corner tt --samples 0` run in the clean clone of 0993612 after its CI run, two benches at a time on this project's 8-core machine, while a second CI run and the linearity records also ran on it. A bench whose row names a commit was timed the same way in a working copy of that commit, with two other such runs on the machine. A loaded machine reads somewhat higher user times than an idle one.

| bench | form | what runs | CPU at tt |
|---|---|---|---|
| calibrate | Tcl command | one ladder's S-parameters at every phase code and the amplifier's at every gain code, cascaded for every code pair at 2.45 GHz to choose the gain codes, then the 64 calibrated points on the whole circuit at 2.40, 2.45 and 2.50 GHz (which check the cascade), and the same table replayed at the other ends of the supply range | 5 min 14 s (4 min 20 s of wall time) |
| grid | Tcl command | the same two-ports at five frequencies from 2.40 to 2.50 GHz, cascaded for all 64 x 32 code pairs, checked against seven whole-circuit code pairs | 1 min 7 s |
| tran | Tcl command | its own trim of all 64 phase codes, then one transient with gain_lut in d_cosim: reset, five writes through the write port, phase code stepped 0, 63, 32 and the codes with the lowest and highest calibrated gain code with a dwell of 5.4 us, and at the end of each dwell a -40 dBm burst followed by a -20 dBm burst, demodulated over five cycles each, beside the AC S21 of the same five points | 6 min 8 s |
| dnl | deck and Tcl post | da_core alone, 32 gain codes, stage currents at the inductor pins | 22 s a run, about 11 min for 30 samples |
| bias_startup | deck | da_core alone, supply ramped from 0 V in 10 us, stage current and start-up time, at -40 and 85 C | 1 min 51 s for both temperatures |
| power | deck | whole circuit at gain code 31, supply current averaged over a 20 ns transient | 2 min |
| stability | deck and Tcl post | S-parameters from 10 MHz to 20 GHz at phase codes 0, 32, 63 and gain codes 0, 31, supply through a bond wire | 24 s |
| noise | Tcl command | its own trim of all 64 phase codes, then .noise at 2.45 GHz at phase codes 0, 32 and 63 at gain codes 0 and 31 and at the three codes' calibrated points | 1 min 0 s (commit 662e468) |
| ladder_noise | Tcl command | one input ladder on the phase DAC, with the output ladder on vtune and the wells, at 17 phase codes: S-parameters with 50 and 100 ohm ports, and .noise between noiseless terminations | 27 s (commit 3889c82) |
| varactor | deck | one varactor bank driven through the phase DAC: C and Q at 2.45 GHz at every code, Q against the channel estimate | 22 s |
| varactor_branch | deck | the same bank with 1 uV between its drain and source at every code of the ideal window | 26 s |
| window | deck | phase DAC alone: window levels, C-V midpoint of a ten-finger bank, n-well bias and its headroom, both at 1.71 and 1.89 V, supply current | 4 s |
| window_startup | deck | phase DAC alone, supply ramped from 0 V in 10 us, window levels and n-well bias, at -40 and 85 C | 16 s for both temperatures |
| loop_window | Tcl command | phase_dac with both ladders, loop broken at the top driver's gate in a copy of the cell's netlist, AC at codes 0, 32 and 63 and at code 0 at both supply ends, each at the corner's temperature, -40 and 85 C | 17 s (commit f77c0bb) |
| loop_bias_mirror, loop_bias_reference | Tcl command | the bias DAC's schematic, broken at the gate of xrep or of xnloop, gain codes 0 and 31 at three supplies and three temperatures | 10 s each (commit f77c0bb) |
| window_steps | Tcl command | phase_dac with both ladders, phase code 0 to 63 and back, settling of the three taps and the n-well bias | 24 s (commit f77c0bb) |
| vtune_settle | deck | phase_dac driving both ladders, settling after the code steps 0 to 63, 63 to 0, 0 to 32, 32 to 63 and 63 to 32, the worse of the slowest upward and downward step, and the n-well bias one dwell after each step | 1 min 25 s |
| cosim_check | deck | gain_lut alone in d_cosim: reset, three writes, phase steps, trim bypass and readback seen on kit inverters | 3 s |
| model | Tcl command | varactor banks at 64 phase codes, the extracted core's 20-pin admittance (stage pins at 32 gain codes, the others at code 16) in three ngspice runs side by side, its own trim of codes 0, 32 and 63, then the model at the same points at 2.40, 2.45 and 2.50 GHz | 2 min 44 s (3 min 30 s of wall time) |
| ladder, stage, da, varactor_lengths, compression, window_ring | decks | block benches run by hand while designing, the record of the gate-length comparison, the whole circuit at fixed codes at -40 and -20 dBm (12 ns at tmax 2 ps), and a current pulse into the window loop; no row uses them, so signoff does not run them | 15 s, 10 s, 22 s and 13 s (before the amplifier was resized), 8 to 16 min a point |
| logic | Tcl command, no corners | Icarus testbench of gain_lut against a reference table at seeds 1 and 2, with a clear in mid-run and a reload, then the reset test | 1 s |
| flow | Tcl command, no corners | stock OpenROAD flow of gain_lut on sky130hd, 20 ns clock, slow and fast corners with a 5 % derate, on two threads | about 9 min (CI run of 3620618) |

The whole CI run (`bash .ci/run` in a clean clone of 07fd2a6 with an empty HOME, `CI=true`) took 22 min 47 s of wall time and 114.9 min of CPU (109.6 min user and 5.3 min system) on 8 cores, within the 200 CPU-min budget; at that CPU time a 2-core machine needs about 60 minutes. signoff/da_core.toml took about 4.5 min of wall time. In signoff/phase_shifter.toml the rows took 13 min 39 s and the three planted faults 4 min 12 s, most of it the model bench rerun at three corners under the varactor fault. The tran bench is the largest single bench. The run is shorter than the 139.4 CPU-min of the CI run of 4f9c68d, although it adds the ladder-noise, loop-gain and window step benches and a noise bench with its own trim, because a nodeset on the bias reference ended most of the gmin stepping at fast_hot: calibrate stepped at 0 of 288 operating points at tt, 1 of 224 at slow_cold and 45 of 224 at fast_hot, against 145 of 224 at fast_hot before, and a calibrate run at fast_hot on commit 6145bad took 10 min 45 s of user CPU against 22 min 55 s on 79a3474 (design notes, "Code buffers").

The dwell of the transient is 5.4 us, six times the slow_cold time constant of vtune as first planned (0.9 us), and the project row `vtune_settled` holds the worst 10 mV settling time within it at every corner: 2.23 us at tt, 3.02 us at slow_cold and 1.97 us at fast_hot in the CI runs of 41feaa1 and 07fd2a6, each after the downward step from 63 to 0, where the time constant measured at slow_cold is 0.77 us.
