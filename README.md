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

All figures are from the schematic (no block is drawn yet), simulated in ngspice by `signoff run signoff/phase_shifter.toml` in the CI run of a clean clone, at the corner named. tt is 1.80 V and 27 C, slow_cold is ss with high R and C at 1.71 V and -40 C, fast_hot is ff with low R and C at 1.89 V and 85 C.

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| calibrated phase range at 2.45 GHz | at least 90 deg (stretch 180) | 141.7 deg | 143.3 deg | 138.4 deg | calibrate |
| lowest calibrated S21 | at least -2 dB | 4.31 dB | 5.83 dB | 5.29 dB | calibrate |
| calibrated S21 spread | at most 1.0 dB | 0.22 dB | 0.24 dB | 0.50 dB | calibrate |
| phase monotonic in code | 1 | 1 | 1 | 1 | calibrate |
| phase change across gain codes | at most 6 deg | 0.89 deg | 0.74 deg | 1.01 deg | grid |
| worst S11, 2.40 to 2.50 GHz | at most -9 dB | -12.9 dB | -13.0 dB | -12.6 dB | grid |
| worst S22, 2.40 to 2.50 GHz | at most -9 dB | -12.2 dB | -12.7 dB | -10.9 dB | grid |
| phase span, one transient with the table in the loop | at least 90 deg | 142.4 deg | 143.8 deg | 139.7 deg | tran |
| output spread over codes 0, 32, 63 in that transient | at most 1.0 dB | 0.21 dB | 0.08 dB | 0.02 dB | tran |
| bias DAC DNL, nominal | at most 0.5 LSB | 0.059 LSB | 0.054 LSB | 0.094 LSB | dnl |
| bias DAC DNL, worst of 30 fixed-seed mismatch samples | at most 0.5 LSB | 0.142 LSB | | | dnl |
| supply power at gain code 31 | at most 24 mW | 20.0 mW | | | power |
| least mu and mu', 10 MHz to 20 GHz | at least 1 | 1.0008 | 1.0009 | 1.0007 | stability |
| noise figure at 2.45 GHz (estimate from .noise) | stretch, at most 8 dB | 12.8 dB | 11.1 dB | 11.7 dB | noise |
| vtune settling within 10 mV, worst step | at most the 5.4 us dwell | 3.47 us | 4.38 us | 2.84 us | vtune_settle |

The least mu lies at 10 MHz, where the DC blocks reflect almost all of the signal and a passive two-port approaches mu = 1 from above. Above 300 MHz mu stays above 1.07 (stability bench at tt, read from its data file). The transient reads the phase span 0.6 degrees longer than the AC sweep, which is the trapezoidal rule's phase error at the step that the bench allows. At fast_hot the stages draw 37 % more current than at tt, so the power there is about 27 mW (dnl bench). The power row holds at tt only, as the specification states.

The Verilog-A model, the logic's own bench and reset test, the OpenROAD flow of the lookup table, the drawn amplifier core and the planted faults are not built yet, so their rows stand open. `signoff/pending` lists every open row and part with its reason.

## Getting started

On a machine of the project's kind (with ngspice, Icarus Verilog, Yosys, Magic, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the path), two commands do everything:

```
bash .ci/setup && make table   # main job: calibrate at tt and print the phase and gain table of the 64 codes
bash .ci/run                   # every test, as CI runs them (make test)
```

`.ci/setup` installs the distribution packages that the project uses and checks that the machine's own tools are present. `make test` builds the lookup table's simulation, runs the Tcl unit tests and then `signoff run` on each configuration in `signoff/`.

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification from the project's benches. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list, and CI passes on it while rows stay open.

## Contents

| path | contents |
|---|---|
| cells/ind_q10.spice | lumped inductor with a Q of 10 at 2.45 GHz |
| cells/ladder.spice | three Chebyshev sections of four L-C cells, inversion-mode pfet_01v8 varactor banks with split channels and gate-poly resistors, decaps, bleed and DC block |
| cells/phase_dac.spice | 64-unit res_high_po string and six-level transmission-gate tree |
| cells/bias_dac.spice | 5-bit binary PMOS current-steering DAC with a 48-unit base into an NMOS diode |
| cells/da_core.spice | three common-source nfet_01v8 stages, MIM coupling, res_high_po line terminations, bias feed, bias_dac |
| cells/phase_shifter.spice | top level: two ladders, da_core, the twelve line inductors, phase_dac |
| rtl/gain_lut.sv | 64 x 5-bit lookup table with write port, readback and trim bypass |
| lib/ | Tcl: measurements, ngspice runs for the command benches, the trim search |
| benches/ | ngspice decks and Tcl command benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest unit tests of the measurement code, with their inputs in tests/cases |
| doc/ | design review table and design notes |

## Benches

Every figure of a bench is printed as `name = value` and judged by `signoff`. The CPU time is the user time of one `signoff sim` run at tt on this project's 8-core machine, with other runs beside it.

| bench | form | what runs | CPU at tt |
|---|---|---|---|
| calibrate | Tcl command | bounds at gain codes 0 and 31, binary search of the gain code for each phase code, then the 64 calibrated points at 2.40, 2.45 and 2.50 GHz | 2 min 28 s (3 min 40 s at slow_cold) |
| grid | Tcl command | all 64 x 32 code pairs, S-parameters at five frequencies from 2.40 to 2.50 GHz | 11 min (14 min at slow_cold) |
| tran | Tcl command | its own trim of codes 0, 32 and 63, then one transient with gain_lut in d_cosim: reset, three writes through the write port, phase code stepped 0, 32, 63 with a dwell of 5.4 us, a gated carrier demodulated at the end of each dwell | 1 min 57 s |
| dnl | deck and Tcl post | da_core alone, 32 gain codes, stage currents at the inductor pins | 5 s a run, 116 s for 30 samples |
| power | deck | whole circuit at gain code 31, supply current averaged over a 20 ns transient | 48 s |
| stability | deck and Tcl post | S-parameters from 10 MHz to 20 GHz at phase codes 0, 32, 63 and gain codes 0, 31 | 8 s |
| noise | deck and Tcl post | .noise at 2.45 GHz at the same six code pairs | 6 s |
| varactor | deck | one varactor bank: C and Q at 2.45 GHz against code, Q against the channel estimate | 2 s |
| vtune_settle | deck | phase_dac driving both ladders' vtune loads, settling after the worst code steps | 25 s |
| cosim_check | deck | gain_lut alone in d_cosim: reset, three writes, phase steps, trim bypass and readback seen on kit inverters | 4 s |
| ladder, stage, da | decks | block benches run by hand while designing; no row uses them | 3 to 8 s |

The whole CI run (`bash .ci/run` in a clean clone with an empty HOME) took 14 min 59 s of wall time and 58 min of CPU on 8 cores, for the commit that these figures come from. The grid bench runs over the plan's 8 minutes at one corner, within twice that. Its operating points dominate, so the sweeps visit the codes in Gray order, and each operating point starts near the last one.

The dwell of the transient is six slow_cold time constants of vtune (0.9 us assumed against 0.74 us measured by `vtune_settle` at slow_cold), and the project row `vtune_settled` holds the worst 10 mV settling time within it at every corner.
