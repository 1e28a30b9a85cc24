# lawake-lna

lawake-lna is a trimmed 900 MHz low-noise amplifier hard macro on SKY130 for a
duty-cycled sub-GHz receiver. It is an inductively degenerated cascode stage on
nfet_01v8 at 2.0 mA, with a MIM capacitor (Cex) across the input device's gate
and source beside the gate's own capacitance, which sets the input network's
quality factor so that the 50 ohm match holds over 800 to 1000 MHz at this
current. A bandgap-type reference, a 5-bit current DAC and a 1:10 replica
mirror set the bias, a successive-approximation search against the tester's
100 uA trims it to 2.0 mA, and a one-shot bypasses the bias resistor while the
macro wakes, so that the gain is final within 300 ns of EN.

## Use

The macro sits behind an off-chip gate coil in the 50 ohm line, 19.8 nH with
a Q of 30 or better at 900 MHz, and its match is designed for a pad and ESD
load of 200 fF on RFIN. RFOUT drives a mixer input of about 50 fF. In the
receiver, EN powers the LNA up and down with the listen windows, and the gain
is within 1 dB of its final value at most 300 ns after EN rises.

The bias is trimmed once on the tester. With EN high, TRIM_CLK at 10 MHz and
100 uA drawn from IREF, a rising edge on TRIM_START starts the search, which
ends with TRIM_DONE high and the code on CODE[4:0] (TRIM_FAIL where it was
refused, aborted or ran to either end). The receiver stores the code and loads
it at every power-up through CODE_IN[4:0] with CODE_LOAD high, which needs no
clock.

## Block diagram

```
 50 ohm -- Lg (off chip) -- RFIN (pad) -- lna_feed --+-- lna_core: M1 / M2 cascode -- RFOUT -- lna_tank -- VDD
                                          (Cc, Rb)    |   Cex g-s, Ls to VSS (lna_degen)      +-- 50 fF mixer
                                                      |
 lna_ref -- IU --> lna_dac (CODE, HALF, BOOST) --> Mr replica (1:10), Ms sense copy (10:4) --+
 lna_casc -- VCAS                                                                            |
 lna_wake (EN, READY, VCAS) --> fast-start switch, boost                                    |
                                      IREF -- Rs2 --+-- lna_comp <-- Rs1 -- Ms -------------+
                                                    +--> CMP --> lna_trim --> CODE[4:0], TRIM_DONE, TRIM_FAIL
```

| cell | view | contents |
|---|---|---|
| lna_core | xschem, Magic Tcl | M1 and M2, Cex, the replica Mr and the sense copy Ms with their sources on M1's through a Kelvin tap, boost units, fast-start switch, the S1 snubber; drawn by `layout/lna_core.tcl` |
| lna_feed | xschem | Cc 12 pF with its bottom plate as an estimated load, Rb 10 kohm, power-down pull-downs |
| lna_casc | xschem | cascode gate bias with its bypass |
| lna_degen, lna_tank | xschem | Ls, and the load tank with its de-Q resistor, as coil models with their 900 MHz loss and Ls's own DC resistance |
| lna_ref | xschem | Vbe and delta-Vbe current with one amplifier, flat over temperature, start-up and READY |
| lna_dac | xschem | 5-bit PMOS DAC, 0.75 to 1.25 of nominal, half-LSB cell, x4 boost |
| lna_comp | xschem | clocked latch comparator, Rs1 and Rs2 and their switches |
| lna_wake | xschem | enable buffers, the cascode detector and the one-shot with its boost, hard-on and held phases |
| lna_trim | SystemVerilog | SAR search, synthesised to sky130_fd_sc_hd cells for the transistor benches |
| lna_top | SPICE | the blocks above, with M1's gate resistance from the layout and estimated loads of the wires between them; lna_top_held puts kit buffers in place of the logic for the benches in which it holds still |

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VDDD, VSS | supply | analog and logic supplies, 1.62 to 1.98 V |
| RFIN | input | RF, after the off-chip gate coil; the match is designed for 200 fF of pad and ESD load |
| RFOUT | output | mixer node, 50 fF |
| EN | input | 1 is on, 0 is power-down |
| IREF | input | tester reference, 100 uA drawn from the pin during a search, at most 30 pF |
| TRIM_CLK | input | 10 MHz tester clock |
| TRIM_START | input | rising edge starts a search while EN is high |
| RST_N | input | logic reset, sets CODE to 16 unless CODE_LOAD is high |
| CODE_IN[4:0], CODE_LOAD | input | a stored code, loaded while CODE_LOAD is high, with no clock |
| CODE[4:0] | output | trim code |
| TRIM_DONE, TRIM_FAIL | output | search ended normally, or was refused, aborted or ran to 0 or 31 |

## Results

@@RESULTS@@

## Building and testing

The project needs ngspice, xschem, Yosys, Icarus Verilog, Magic, netgen,
KLayout with its Python module (in PYTHON_EXE), Tcl with tcllib, gnuplot, the SKY130
PDK under PDK_ROOT, and `signoff`, the sign-off command installed on the
machine. `signoff` judges every row. Only a run whose last line is SIGNOFF PASS is
signed off, and a SIGNOFF OPEN run has items still listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make build` | netlists from xschem, logic synthesis with Yosys, and its SPICE on the kit's cells |
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | ac, noise and wakeup benches at one corner (CORNER tt, ss or ff; VDD and TEMP move it) |
| `make trim IREF=100u` | one search at tt on typical devices on the trim bench, printing the code, TRIM_DONE, TRIM_FAIL and the core current; it exits non-zero only where the search failed |
| `make layout` | draws lna_core, runs Magic's full DRC, the kit's KLayout deck, netgen LVS and the extraction, all into build/layout, and checks that the netlists carry the gate resistance that the layout prints |
| `make mismatch` | the trim bench over 100 mismatch samples at tt, ss_cold and ff_hot, outside CI, with a summary in build/mismatch/summary.txt (MISMATCH_CORNERS, MISMATCH_SAMPLES and JOBS narrow it); about an hour on 8 cores, and it ends non-zero today, as the code's three sigma passes 30 at ss_cold |
| `make crossings` | each block's shortest bench at the five crossings, then the DC code over 30 mismatch samples at every corner and crossing, outside CI, into build/crossings, with the report's tables at the end (CROSSINGS, CROSSINGS_BENCHES, CROSSINGS_SAMPLES and JOBS narrow it); it ends non-zero today, as the code row misses at two corners |
| `make flow` | the stock OpenROAD flow on lna_trim into build/flow, printing the violations and the worst slack at the slow and fast corners |
| `make model` | the model bench at one corner (CORNER, default tt, VDD and TEMP as for make sim): fits the model from its block runs, runs it in Icarus and prints the fitted parameters, the gain errors at 800, 900 and 1000 MHz, IIP3 and P1dB; it exits non-zero where a run fails or a model row misses; 2.7 to 3.5 minutes of one thread on a quiet machine |
| `make datasheet` | writes doc/datasheet.md and its plots in doc/plots from the last `signoff run` of both configurations in build/signoff, at the commit RUN_COMMIT (the checkout's unless given), which must match the run's recorded inputs; it fails where a row's figure or a plot's input is missing |
| `make test` | the test command: builds, runs the tcltest, Icarus and layout checks, then `signoff run` on every configuration in `signoff/`, and tries every other command of this table (make mismatch and make crossings narrowed to two and three samples, where the code row is only reported): beside the sign-off runs at a lower priority on 8 cores or more (BESIDE_CORES), after them and CORES at a time on fewer; make datasheet comes last, as it reads the runs |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Documents

| document | contents |
|---|---|
| [doc/datasheet.md](doc/datasheet.md) | every row at every corner with its source, the board and pad, linearity from the model, area and plots, written by `make datasheet` from the last sign-off runs |
| [doc/design_review.rst](doc/design_review.rst) | the design reviews' failing cases, their fixes and the bench, row or run that covers each |
| [doc/failures.rst](doc/failures.rst) | each design failure met while building, with its cause and fix |
| [doc/crossings.rst](doc/crossings.rst) | the runs of `make crossings` |
| [doc/mismatch.rst](doc/mismatch.rst) | the runs of `make mismatch` and the trim's parts by sigma |
| [doc/layout.rst](doc/layout.rst) | the drawn core, its route and gate resistances |
| [doc/model.rst](doc/model.rst) | the real-number model, its fit and its figures |
| [doc/logic.rst](doc/logic.rst) | the trim logic's bench, reset test and flow |
| [doc/verification.rst](doc/verification.rst) | what CI runs and what it costs |
