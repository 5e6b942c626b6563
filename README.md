# scout-beam phase shifter

Analog IP for the phase shifter of one element of a 2.4 GHz phased-array receiver in SKY130. It uses the loss-compensated varactor-ladder technique of C. Lu, A.-V. H. Pham and D. Livezey, "Development of Multiband Phase Shifters in 180-nm RF CMOS Technology With Active Loss Compensation" (IEEE Transactions on Microwave Theory and Techniques, January 2006, Sections II and III). A varactor-tuned input ladder transforms the 50 ohm port to the 100 ohm lines of a three-stage cascaded single-stage distributed amplifier, and a matching output ladder transforms back to 50 ohm. The ladders set the phase, the amplifier restores their loss, and a lookup table of gain codes, loaded at production trim, keeps the gain flat over the phase codes.

```
 phase_code[5:0] --> phase_dac --> vtune --> varactor banks of both ladders

 rfin --+-- input ladder --Cc-- stage 1 -- stage 2 -- stage 3 --Cc-- output ladder --+-- rfout
          50 to 100 ohm          |           |           |         100 to 50 ohm
 gain_code[4:0] --> bias_dac --> vbias (through each gate-line termination)

 gain_lut: phase_code, write port, trim bypass --> gain_code
```

## Results

The figures below come from the CI run of a clean clone (`bash .ci/run`, which calls `make test`) of commit 3620618, at the corner named. The commits after it change only the documents and the curves drawn from that run's data. tt is 1.80 V and 27 C, slow_cold is ss with high R and C at 1.71 V and -40 C, fast_hot is ff with low R and C at 1.89 V and 85 C. In `signoff run signoff/phase_shifter.toml` the amplifier core da_core, with its bias DAC, is simulated from its C-only Magic extraction ("extracted core" below), while the ladders, phase_dac, the supply decoupling and the line inductors stay schematics with estimated wire loads. signoff's row lines say "on the schematic" for this mixed netlist. `signoff run signoff/da_core.toml` judges the drawn core alone.

| figure | limit | tt | slow_cold | fast_hot | bench, view |
|---|---|---|---|---|---|
| calibrated phase range at 2.45 GHz | at least 90 deg (stretch 180) | 150.5 deg | 152.8 deg | 146.2 deg | calibrate, extracted core |
| lowest calibrated S21 | at least -2 dB | -0.17 dB | 0.06 dB | 2.50 dB | calibrate, extracted core |
| calibrated S21 spread | at most 1.0 dB | 0.34 dB | 0.44 dB | 0.32 dB | calibrate, extracted core |
| gain overlap (lowest S21 at gain code 31 less highest at code 0) | at least 0 dB | 4.33 dB | 4.70 dB | 2.20 dB | calibrate, extracted core |
| phase monotonic in code | 1 | 1 | 1 | 1 | calibrate, extracted core |
| phase change across gain codes | at most 6 deg | 0.93 deg | 0.51 deg | 1.74 deg | grid, extracted core |
| worst S11, 2.40 to 2.50 GHz | at most -9 dB | -17.3 dB | -16.3 dB | -18.6 dB | grid, extracted core |
| worst S22, 2.40 to 2.50 GHz | at most -9 dB | -16.2 dB | -15.8 dB | -15.4 dB | grid, extracted core |
| phase span, one transient with the table in the loop | at least 90 deg | 151.3 deg | 153.3 deg | 147.5 deg | tran, extracted core |
| output spread over codes 0, 32, 63 in that transient | at most 1.0 dB | 0.07 dB | 0.16 dB | 0.16 dB | tran, extracted core |
| gain codes read back on the pins equal the trim | 1 | 1 | 1 | 1 | tran, extracted core |
| bias DAC DNL, nominal | at most 0.5 LSB | 0.092 LSB | 0.083 LSB | 0.143 LSB | dnl, extracted core |
| bias DAC DNL, worst of 30 fixed-seed mismatch samples | at most 0.5 LSB | 0.154 LSB | 0.177 LSB | 0.190 LSB | dnl, extracted core (slow_cold and fast_hot from da_core.toml) |
| drain termination current density at gain code 31 | at most 100 uA/um | 61.7 uA/um | 49.0 uA/um | 86.1 uA/um | dnl, extracted core |
| supply power at gain code 31 | at most 24 mW | 18.0 mW | | | power, extracted core |
| least mu and mu', 10 MHz to 20 GHz, supply through a 1 nH bond wire | at least 1 | 1.0007 | 1.0008 | 1.0005 | stability, extracted core |
| noise figure at 2.45 GHz (estimate from .noise, source at 290 K) | stretch, at most 8 dB | 14.6 dB | 12.3 dB | 13.7 dB | noise, extracted core |
| vtune settling within 10 mV, worst step | at most the 5.4 us dwell | 3.30 us | 4.10 us | 2.74 us | vtune_settle, schematic |
| varactor capacitance monotonic in code | 1 | 1 | 1 | 1 | varactor, schematic |
| gain codes on the analog pins, gain_lut in d_cosim | 0 errors | 0 | 0 | 0 | cosim_check |
| largest phase difference, Verilog-A model against transistors, phase codes 0, 32, 63 | at most 8 deg | 0.068 deg | 0.082 deg | 0.053 deg | model, extracted core and model |
| largest S21 difference, model against transistors, same codes | at most 0.5 dB | 0.034 dB | 0.028 dB | 0.061 dB | model, extracted core and model |
| phase range of the model alone | at least 90 deg | 150.6 deg | 152.8 deg | 146.2 deg | model, model |
| gain_lut mismatches against the testbench's reference table, seeds 1 and 2 | 0 | 0 | | | logic, RTL in Icarus |
| gain_lut output bits unknown after reset, over 64 codes and addresses | 0 | 0 of 640 | | | logic, RTL in Icarus |
| routing DRC and antenna violations | 0 | 0 | | | flow, sky130hd |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 5.650 ns (slow) | | | flow, sky130hd |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.311 ns (fast) | | | flow, sky130hd |

The logic and flow rows hold at tt alone because neither bench depends on a corner, and the flow times the kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners itself. The least mu lies at 10 MHz, where the DC blocks reflect almost all of the signal and a passive two-port approaches mu = 1 from above. Above 100 MHz it stays at 1.037 or more at every corner (the same run's stability data, read by hand). The lowest calibrated S21 sits near 0 dB at tt because the trim target is 0 dB wherever the gain range reaches it. At fast_hot the stages draw 40 % more current than at tt (4.44 against 3.18 mA at gain code 31) and the core takes 25.5 mW (dnl bench). The power row holds at tt only, as the specification states.

The drawn core (`signoff run signoff/da_core.toml`, same CI run) passes DRC in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and meets the DNL row over 30 fixed-seed samples at each corner. It measures 443 x 172.5 um (76,418 um2), of which 41,076 um2 are MIM capacitors, and its extraction carries 8,159 fF of wiring capacitance.

![da_core layout](doc/da_core.png)

`doc/da_core.png` is generated: `make layout && make png` renders it from the GDS with `layout/render.py` through KLayout's Python module.

The Verilog-A model (`model/`) is filled at each corner by the `model` bench from its own simulations of the varactor banks through the phase DAC and of the extracted core against gain code. `make model-records` (run once, outside CI) calibrates all 64 phase codes on the model and sweeps them from 1 to 5 GHz, against the transistors' calibrate bench, and writes `doc/model_records.rst`. The design notes give the model's equations and characterisation, and the flow's settings and per-corner figures.

All four planted faults are caught in the same run:

| fault | what it breaks | caught by |
|---|---|---|
| `tests/faults/da_core_contact.patch` | drops the via that joins the bias DAC's vdd to the core's vdd bus | LVS of da_core |
| `tests/faults/bias_dac_bit3.patch` | wires bit 3 of the bias DAC with four units in place of eight, in the schematic and the layout alike | row `bias_dac_dnl_corners`, 4.70 to 4.72 LSB |
| `tests/faults/varactor_vdd.patch` | feeds every varactor bank's source and drain from vdd in place of vtune | row `model_phase_range`, 0 to 0.01 deg |
| `tests/faults/lut_address.patch` | stores each write of gain_lut one address too high | row `logic_bench`, 2,500 mismatches |

The datasheet, `doc/datasheet.rst`, is the reference manual for integration, with the main curves drawn from this run's data by `make plots`. `signoff/pending` lists the two stretch rows that are missed, with their best figures. Every binding row of the specification is met. The crossings of the supply, temperature and process ranges (`make crossings`) and a five-sample mismatch run of the whole circuit (`make mismatch`) were run once outside CI; every row of their benches is met, and their figures are in `doc/crossings.rst` and `doc/design_notes.rst`.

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
| cells/ladder.spice | three Chebyshev sections of four L-C cells of 1.85 nH, inversion-mode pfet_01v8 varactor banks of contacted 0.15 um fingers in rows of ten, gate-poly and channel resistance as model elements above each bank, decaps, bleed and DC block |
| cells/phase_dac.spice | window reference from replicas of a varactor finger, res_high_po string with taps spaced by the varactor's C-V, six-level transmission-gate tree; generated by `cells/phase_dac_taps.tcl` |
| cells/bias_dac.spice | self-biased V_GS/R reference with start-up, 5-bit binary PMOS current-steering DAC with a 28-unit base into a replica of the stages with a cascode |
| cells/da_core.spice | three common-source nfet_01v8 stages, MIM coupling, res_high_po line terminations, bias feed, bias_dac; the drawn core |
| cells/supply_decap.spice | damped supply decoupling, 15 pF with 6 ohm in series |
| cells/phase_shifter.spice | top level: two ladders, da_amplifier (da_core with the twelve line inductors and three gate-resistance model elements), phase_dac, supply_decap |
| layout/da_core.tcl | Magic script that draws da_core and its bias DAC from the kit's device generators |
| layout/render.py | renders the GDS to `doc/da_core.png` through KLayout's Python module |
| rtl/gain_lut.sv | 64 x 5-bit lookup table with write port, readback and trim bypass |
| flow/ | Tcl script that runs the stock OpenROAD flow on gain_lut, its design configuration, constraints and per-corner slack hook, and the parser of its reports |
| lib/ | Tcl: measurements, ngspice runs for the command benches, the cascade of two-ports, the trim |
| benches/ | ngspice decks and Tcl command benches |
| signoff/ | sign-off configurations (whole circuit, drawn core), the locked limits and the pending list |
| crossings/ | configuration of the crossing corners, kept out of CI, and the generator of `doc/crossings.rst` |
| model/ | Verilog-A ladder cell and amplifier stage of the behavioural model, compiled with OpenVAF by `make model` |
| records/ | configuration of the records kept out of CI: the model records with their bench and the generator of `doc/model_records.rst`, and the replay of the tt table at -40 and 85 C |
| tests/ | tcltest unit tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| plots/ | generator of the datasheet's curves (`make plots RUN=<sign-off run folder>`): a Tcl reduction of the run data and a gnuplot script |
| doc/ | datasheet and its curves, design review table, design notes, crossings record, model records, picture of the drawn core |

## Benches

Every figure of a bench is printed as `name = value` and judged by `signoff`. The CPU time is the user time of one `signoff sim ... --corner tt --samples 0` run on this project's 8-core machine, with the other benches running beside it, after the CI run.

| bench | form | what runs | CPU at tt |
|---|---|---|---|
| calibrate | Tcl command | bounds at gain codes 0 and 31, binary search of the gain code for each phase code, then the 64 calibrated points at 2.40, 2.45 and 2.50 GHz | 4 min 40 s |
| grid | Tcl command | all 64 x 32 code pairs, S-parameters at five frequencies from 2.40 to 2.50 GHz, in four ngspice runs side by side | 19 min (5 min 46 s of wall time) |
| tran | Tcl command | its own trim of codes 0, 32 and 63, then one transient with gain_lut in d_cosim: reset, three writes through the write port, phase code stepped 0, 32, 63 with a dwell of 5.4 us, a gated carrier demodulated at the end of each dwell | 3 min 43 s |
| dnl | deck and Tcl post | da_core alone, 32 gain codes, stage currents at the inductor pins | 20 s a run, about 10 min for 30 samples |
| power | deck | whole circuit at gain code 31, supply current averaged over a 20 ns transient | 1 min 32 s |
| stability | deck and Tcl post | S-parameters from 10 MHz to 20 GHz at phase codes 0, 32, 63 and gain codes 0, 31, supply through a bond wire | 25 s |
| noise | deck and Tcl post | .noise at 2.45 GHz at the same six code pairs | 20 s |
| varactor | deck | one varactor bank: C and Q at 2.45 GHz against code, Q against the channel estimate | 2 s |
| vtune_settle | deck | phase_dac driving both ladders' vtune loads, settling after the worst code steps | 32 s |
| cosim_check | deck | gain_lut alone in d_cosim: reset, three writes, phase steps, trim bypass and readback seen on kit inverters | 3 s |
| model | Tcl command | varactor banks at 64 phase codes, the extracted core's 20-pin admittance (stage pins at 32 gain codes, the others at code 16) in three ngspice runs side by side, its own trim of codes 0, 32 and 63, then the model at the same points | 2 min 21 s (1 min 47 s of wall time) |
| ladder, stage, da | decks | block benches run by hand while designing; no row uses them | 3 s, 16 s and 25 s |
| logic | Tcl command, no corners | Icarus testbench of gain_lut against a reference table at seeds 1 and 2, with a clear in mid-run and a reload, then the reset test | 2 s |
| flow | Tcl command, no corners | stock OpenROAD flow of gain_lut on sky130hd, 20 ns clock, slow and fast corners with a 5 % derate, on two threads | 8 min 59 s (5 min 45 s of wall time) |

The whole CI run (`bash .ci/run` in a clean clone of 3620618 with an empty HOME) took 28 min 55 s of wall time and 163 min of CPU on 8 cores, under the 30 minutes that CI aims at with little to spare. signoff/da_core.toml took about 3.5 min of it. In signoff/phase_shifter.toml the benches took 23 min 33 s and the three planted faults 2 min 57 s, most of it the model bench rerun at three corners under the varactor fault. The machine's speed varies: the same benches took 138 CPU-min and 24 min 24 s of wall time in the CI run of 0ea1bcb, and 166 CPU-min and 30 min 58 s in that of 84c24ae, before the model bench's characterisation of the core was cut to the pins that carry bias current (design notes, "Model bench too long for CI's time").

The dwell of the transient is six slow_cold time constants of vtune (0.9 us assumed against 0.68 us measured by `vtune_settle` at slow_cold), and the project row `vtune_settled` holds the worst 10 mV settling time within it at every corner.
