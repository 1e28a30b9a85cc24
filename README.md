# lawake-lna

lawake-lna is a trimmed 900 MHz low-noise amplifier hard macro on SKY130 for a
duty-cycled sub-GHz receiver. It is an inductively degenerated cascode stage on
nfet_01v8 at 2.0 mA, with a MIM capacitor (Cex) across the input device's gate
and source beside the gate's own capacitance, which sets the input network's
quality factor so that the 50 ohm match holds over 800 to 1000 MHz at this
current. A bandgap-type reference, a 5-bit current DAC and a 1:10 replica
mirror set the bias, a successive-approximation search against the tester's
100 uA trims it to 2.0 mA, and a one-shot bypasses the bias resistor while the
macro wakes, so that the gain is within 1 dB of its final value at most 300 ns
after EN rises.

## Use

The macro sits behind an off-chip gate coil in the 50 ohm line, 19.8 nH with
a Q of 30 or better at 900 MHz, and its match is designed for a pad and ESD
load of 200 fF on RFIN. RFOUT drives a mixer input of about 50 fF. In the
receiver, EN powers the LNA up and down with the listen windows, and the gain
is within 1 dB of its final value at most 300 ns after EN rises. At the slow
corners the fast-start switch opens after the 300 ns mark (FS falls 381 ns
after EN at ss_cold and 394 ns at ss_hot, in the wakeup bench of the sign-off
run under Results),
and its release leaves a brief 900 MHz transient at RFOUT while the gain stays
within 1 dB.

The bias is trimmed once on the tester. With EN high, TRIM_CLK at 10 MHz and
100 uA drawn from IREF, a rising edge on TRIM_START starts the search, which
ends with TRIM_DONE high and the code on CODE[4:0] (TRIM_FAIL where it was
refused, aborted or ran to either end). The receiver stores the code and
restores it at every power-up, with no clock: it holds RST_N low, CODE_LOAD high
and the code on CODE_IN[4:0] until the supplies are up. RST_N is needed, because
the trim logic has no power-on reset, and a busy state left in its flops at
power-up blocks CODE_LOAD.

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
| RST_N | input | logic reset, sets CODE to 16 unless CODE_LOAD is high; hold low at every power-up until the supplies are up, with CODE_LOAD high, as the logic has no power-on reset and a busy state blocks CODE_LOAD |
| CODE_IN[4:0], CODE_LOAD | input | a stored code, loaded while CODE_LOAD is high, with no clock |
| CODE[4:0] | output | trim code |
| TRIM_DONE, TRIM_FAIL | output | search ended normally, or was refused, aborted or ran to 0 or 31 |

## Results

The worst figure of each row over the four corners (tt; ss at 1.62 V and -40
and 85 C; ff at 1.98 V and 85 C) and the trim's 40 mismatch samples, from
`signoff run signoff/lna.toml` and `signoff run signoff/lna_core.toml` at
commit 7321da8 on 2026-12-26 (both SIGNOFF PASS). In the source column,
"extracted core" is lna_core's extracted layout with M1's gate resistance and
every other analog block its schematic, on the board of the datasheet.
The datasheet gives every row, and what each bench holds of the
logic.

| row | worst | where | limit | status | source |
|---|---|---|---|---|---|
| gain, lowest over 800 to 1000 MHz | 22.82 dB | ff_hot | at least 18 dB | met | extracted core |
| NF, highest over 800 to 1000 MHz | 3.83 dB | ss_hot | at most 4.0 dB | met | extracted core |
| NF at tt, highest over the band (stretch) | 3.05 dB | tt | at most 2.5 dB | missed | extracted core |
| S11, highest over 800 to 1000 MHz | -10.21 dB | ff_hot | at most -8 dB | met | extracted core |
| wake to 1 dB of the final gain | 222.2 ns | ss_hot | at most 300 ns | met | extracted core |
| core current's error from 300 ns after EN | 4.39 % | ss_hot | at most 5 % | met | extracted core |
| core current after the trim search | 1.969 to 2.055 mA | ss_cold | 1.9 to 2.1 mA | met | extracted core |
| power, enabled and trimmed | 4.21 mW | tt | at most 9 mW | met | extracted core |
| current with EN low | 0.137 uA | ff_hot | at most 2 uA | met | extracted core |
| gain of the whole circuit on transistors after wake and search | 24.2 dB | ff_hot | at least 18 dB | met | extracted core |
| reference start-up to 5 % | 243.7 ns | ss_hot | at most 300 ns | met | lna_ref and lna_casc schematic |
| IIP3 and P1dB from the model (reported) | -8.84 and -18.45 dBm | ss_cold | none | reported | model |
| drawn lna_core, bounding box (reported) | 9976 um2 | | none | reported | layout |

The benches ac, noise, stability, startup, refloop, dac_sweep, comp_check,
wakeup and powerdown also ran at the five crossings, where the process meets
the other resistor and capacitor corner or the low supply, and every row held
(run C13 in the record Crossings); the trim and system
benches did not. Still open, in `signoff/pending`: the design review's NF
targets, READY's time, the drawings of lna_feed, lna_ref, lna_dac and
lna_comp, and the low-gain range.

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
| `make mismatch` | the trim bench over 100 mismatch samples at tt, ss_cold and ff_hot, outside CI, with a summary in build/mismatch/summary.txt (MISMATCH_CORNERS, MISMATCH_SAMPLES and JOBS narrow it); about an hour on 8 cores; its last run (M8 in the record Mismatch) was on the DAC's previous fixed part and ended non-zero, as the code's mean less three sigma fell to 0.78 at ff_hot |
| `make crossings` | each block's shortest bench at the five crossings, then the DC code over 30 mismatch samples at every corner and crossing, outside CI, into build/crossings, with the report's tables at the end (CROSSINGS, CROSSINGS_BENCHES, CROSSINGS_SAMPLES and JOBS narrow it); it ends non-zero where a run fails or a row misses |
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
