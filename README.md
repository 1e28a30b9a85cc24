# lawake-lna

lawake-lna is a trimmed 900 MHz low-noise amplifier hard macro on SKY130 for a
duty-cycled sub-GHz receiver. It is an inductively degenerated cascode stage on
nfet_01v8 at 2.0 mA, with a MIM capacitor across the input device's gate and
source so that the 50 ohm match and a low noise figure are reached together at
that current. A bandgap-type reference, a 5-bit current DAC and a 1:10 replica
mirror set the bias, a successive-approximation search against the tester's
100 uA trims it to 2.0 mA, and a one-shot shorts the bias resistor while the
macro wakes, so that the gain is final within 300 ns of EN.

Every block is a transistor schematic except lna_core, which is drawn with
Magic and extracted, and every bench simulates that extracted core in place of
its schematic. Every row of the specification that has its part built is met
at the four locked corners and at the five crossings of the operating range
that `make crossings` runs, and the trim holds over 100 mismatch samples at
three corners. The real-number model, the trim logic's own bench and flow, the
last two planted faults and the datasheet are not built yet. What is not met
or not built is listed in `signoff/pending`, which CI prints.

## Block diagram

```
 50 ohm -- Lg (Q 30, off chip) -- RFIN -- lna_feed --+-- lna_core: M1 / M2 cascode -- RFOUT -- lna_tank -- VDD
                                          (Cc, Rb)    |   Cex g-s, Ls to VSS (lna_degen)      +-- 50 fF mixer
                                                      |
 lna_ref -- IU --> lna_dac (CODE, HALF, BOOST) --> Mr replica (1:10), Ms sense copy --+
 lna_casc -- VCAS                                                                     |
 lna_wake (EN, READY) --> fast-start switch, boost                                   |
                                      IREF -- Rs2 --+-- lna_comp <-- Rs1 -- Ms ------+
                                                    +--> CMP --> lna_trim --> CODE[4:0], TRIM_DONE, TRIM_FAIL
```

| cell | view | contents |
|---|---|---|
| lna_core | xschem, Magic Tcl | M1 and M2, Cex, the mirror Mr and Ms with their source resistors, boost units, fast-start switch, the S1 snubber; drawn by `layout/lna_core.tcl` |
| lna_feed | xschem | Cc 12 pF, Rb 10 kohm, power-down pull-downs |
| lna_casc | xschem | cascode gate bias with its bypass |
| lna_degen, lna_tank | xschem | Ls, and the load tank with its de-Q resistor, as coil models with their loss |
| lna_ref | xschem | Vbe and delta-Vbe current with one amplifier, flat over temperature, start-up and READY |
| lna_dac | xschem | 5-bit PMOS DAC, 0.75 to 1.25 of nominal, half-LSB cell, x4 boost |
| lna_comp | xschem | clocked latch comparator, Rs1 and Rs2 and their switches |
| lna_wake | xschem | enable buffers and the one-shot |
| lna_trim | SystemVerilog | SAR search, synthesised to sky130_fd_sc_hd cells for the transistor benches |
| lna_top | SPICE | the blocks above, with estimated loads of the wires between them; lna_top_held puts kit buffers in place of the logic for the benches in which it holds still |

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VDDD, VSS | supply | analog and logic supplies, 1.62 to 1.98 V |
| RFIN | input | RF, after the off-chip gate coil |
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

All figures are from the schematic (xschem netlists with junction areas and
estimated wire loads), not from an extracted layout or the model. Each comes
from `signoff sim signoff/lna.toml BENCH --corner CORNER` (with `--samples 10`
for the trim rows) on 2026-12-25, at the sources of this commit, and each
row's limit is the specification's. The CI run of `signoff run` makes them all
again.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| gain, 800 to 1000 MHz | at least 18 dB | 24.85 | 24.37 | 23.49 | 24.82 | ac |
| NF, 800 to 1000 MHz | at most 4.0 dB | 2.20 | 1.76 | 2.83 | 2.56 | noise |
| S11, 800 to 1000 MHz | at most -8 dB | -11.05 | -11.09 | -11.26 | -10.09 | ac |
| S11 at 900 MHz (stretch) | at most -10 dB | -21.85 | -17.42 | -21.03 | -31.29 | ac |
| wake to 1 dB | at most 300 ns | 172.2 | 197.8 | 244.4 | 142.2 | wakeup |
| lowest Re(Zin), 1 MHz to 30 GHz | at least 0 ohm | 10.37 | 10.29 | 10.55 | 10.45 | stability |
| reference phase margin | at least 45 deg | 59.2 | 54.2 | 62.9 | 63.6 | refloop |
| reference start-up to 5 % | at most 300 ns | 135.2 | 149.4 | 190.5 | 132.4 | startup |
| supply power | at most 9 mW | 4.24 | | | | power |
| power-down current | at most 2 uA | | | | 0.14 | powerdown |
| trimmed core current, 10 samples | 1.9 to 2.1 mA | 1.982 to 2.061 | 2.005 to 2.083 | 2.006 to 2.065 | 1.957 to 2.043 | trim |
| trim code, 10 samples | (none) | 13 to 18 | 24 to 30 | 20 to 25 | 4 to 7 | trim |
| lower sense drop, 10 samples | at least 400 mV | 483.1 | 536.6 | 567.8 | 422.8 | trim |
| system gain at 900 MHz after the search | at least 18 dB | 27.04 | 27.44 | 26.72 | 26.10 | system |
| core current on the code held from 27 C | 1.9 to 2.1 mA | 2.014 | 1.911 | 2.029 | 2.045 | drift |
| core current after a stored code is loaded | 1.9 to 2.1 mA | 2.013 | 1.988 | 1.998 | 2.007 | restore |

At tt the trim figures are from the whole `signoff run` of `make test` on a
clean clone (2026-12-25, 77 minutes on 8 cores), whose worst figures and trim
ranges agree with the single runs; the tt run of `signoff sim` had lost a
sample to the machine running out of memory. The system bench runs the search
on the typical devices and a 900 MHz tone after it; its code was 15 at tt, 26
at ss_cold, 22 at ss_hot and 5 at ff_hot, and at tt that is the code that the
DC sweep of the DAC gives for 100 uA (15). The lowest sense drop is the lower
of the two drops at the last comparison, over the ten samples.

## Drawn core

![lna_core](doc/lna_core_layout.png)

The core is drawn by `layout/lna_core.tcl` with Magic's own sky130 device
generators (the picture is written by `doc/lna_core_layout.py` from the GDS).
M1 is ten units of eleven 5 um fingers at L = 0.35 um in one row of seventeen
places, with a dummy at each end. Ms sits on M1's centroid, Mr and one boost
unit sit 24 um either side of it and the other two boost units 40 um either
side. M2 and the other cascodes sit in a second row right over their units, so
D1 is a short bar between the rows. S1 is met4 and met5 over the mirror row,
tapped at the centroid, and G runs on met4 below the row. The source
resistors sit under their units, and an RC snubber (96 ohm, 0.46 pF) from S1
to VSS keeps the input resistance positive above 6 GHz. The core is
8840 um2 (lna_core.area_um2).

The extraction is for capacitance only, so the DC drop of the source wiring is
budgeted from the drawn squares. The script prints it:

| route | drawn resistance | as a multiple of S1 |
|---|---|---|
| S1, effective for 2 mA, from the centroid | 0.045 ohm | 1 |
| Ms source and return, for 0.2 mA | 0.444 ohm | 9.96 |
| Mr source and return, for 0.2 mA | 0.447 ohm | 10.02 |

`make layout` runs the script, Magic's full rules and the kit's KLayout deck
(no error in either), netgen against the xschem netlist (a unique match) and
the extraction. In the extracted netlist G carries 95 fF of wiring
capacitance, D1 188 fF and BIAS 89 fF.

## Building and testing

The project needs ngspice, xschem, Yosys, Icarus Verilog, Tcl with tcllib, the
SKY130 PDK under PDK_ROOT, and `signoff`, the sign-off command installed on the
machine. `signoff` judges every row. Only a run whose last line is SIGNOFF PASS is
signed off, and a SIGNOFF OPEN run has items still listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make build` | netlists from xschem, logic synthesis with Yosys, and its SPICE on the kit's cells |
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | ac, noise and wakeup benches at one corner (CORNER tt, ss or ff; VDD and TEMP move it) |
| `make trim IREF=100u` | one search at tt on typical devices on the trim bench, printing the code, TRIM_DONE, TRIM_FAIL and the core current; it exits non-zero only where the search failed |
| `make layout` | draws lna_core, runs Magic's full DRC, the kit's KLayout deck, netgen LVS and the extraction, all into build/layout |
| `make mismatch` | the trim bench over 100 mismatch samples at tt, ss_cold and ff_hot, outside CI, with a summary in build/mismatch/summary.txt (MISMATCH_CORNERS, MISMATCH_SAMPLES and JOBS narrow it) |
| `make crossings` | each block's shortest bench at the five crossings, then the DC code over 30 mismatch samples at every corner and crossing, outside CI, into build/crossings (CROSSINGS, CROSSINGS_BENCHES, CROSSINGS_SAMPLES and JOBS narrow it) |
| `make model` | not built yet: stops with a message (signoff/pending) |
| `make datasheet` | not built yet: stops with a message (signoff/pending) |
| `make test` | the test command: builds, runs the tcltest, Icarus and layout checks, then `signoff run` on every configuration in `signoff/`, with every other command of this table tried beside it (make mismatch and make crossings narrowed to two and three samples, where the code row is only reported) |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
