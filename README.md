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
its schematic. Every row of the specification is met at the four locked
corners, and the transistor rows also at the five crossings of the operating
range that `make crossings` runs. The trim holds over 100 mismatch samples at
three corners. A real-number model in SystemVerilog, fitted at each corner
from block runs, predicts the gain over the band and gives IIP3 and P1dB, and
the trim logic has its own bench around the model and goes through the kit's
stock OpenROAD flow. What is not met is listed in `signoff/pending`, which CI
prints. The datasheet
([doc/datasheet.md](doc/datasheet.md)) is written by `make datasheet` from the
last sign-off run.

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

Every figure below comes from the extracted lna_core in place of its
schematic, with the other blocks from their xschem netlists and the estimated
loads of the wires between them; `signoff` words such a row "met on the
schematic", because the other blocks are not drawn. None comes from the model.
The figures at the four corners are from the whole `.ci/run` on a clean clone
of commit d4ff095 on 2026-12-25 (run CI below), at the circuit of this commit;
each row's limit is the specification's. `signoff run signoff/lna.toml` ended
SIGNOFF PASS in that run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| gain, 800 to 1000 MHz | at least 18 dB | 23.05 | 22.50 | 21.47 | 23.54 | ac |
| NF, 800 to 1000 MHz | at most 4.0 dB | 2.32 | 1.83 | 2.98 | 2.69 | noise |
| S11, 800 to 1000 MHz | at most -8 dB | -11.06 | -11.43 | -11.32 | -10.77 | ac |
| S11 at 900 MHz (stretch) | at most -10 dB | -18.35 | -16.15 | -19.11 | -21.22 | ac |
| wake to 1 dB, the worse of a settled power-down and a 40 ns EN-low pulse | at most 300 ns | 144.4 | 195.6 | 163.3 | 118.9 | wakeup |
| lowest Re(Zin), 1 MHz to 30 GHz | at least 0 ohm | 0.31 | 0.24 | 0.23 | 0.41 | stability |
| reference phase margin | at least 45 deg | 60.2 | 54.6 | 64.5 | 64.6 | refloop |
| reference start-up to 5 % | at most 300 ns | 151.9 | 164.7 | 212.2 | 146.3 | startup |
| supply power | at most 9 mW | 4.19 | | | | power |
| power-down current | at most 2 uA | | | | 0.137 | powerdown |
| trimmed core current, 10 samples | 1.9 to 2.1 mA | 1.968 to 2.057 | 1.985 to 2.063 | 1.996 to 2.063 | 1.954 to 2.032 | trim |
| lower sense drop, 10 samples | at least 400 mV | 483.8 | 536.7 | 567.3 | 425.7 | trim |
| untrimmed current at code 16 (stretch), 10 samples | (none) | 1.893 to 2.122 | 1.647 to 1.885 | 1.671 to 1.864 | 2.213 to 2.441 | trim |
| system gain at 900 MHz after the search | at least 18 dB | 26.20 | 26.15 | 25.32 | 25.80 | system |
| codes between the logic's search and the DC search | at most 0 | 0 | 0 | 0 | 0 | system |
| core current on the code held from 27 C | 1.9 to 2.1 mA | 1.985 | 1.971 | 1.975 | 2.004 | drift |
| core current after a stored code is loaded | 1.9 to 2.1 mA | 1.986 | 2.014 | 2.017 | 2.005 | restore |

The system bench's search ended on codes 15, 24, 24 and 6 at tt, ss_cold,
ss_hot and ff_hot, the codes of its DC search. The NF stretch row (at most
2.5 dB, at tt) is 2.32 dB. lna_core's own configuration (`signoff run
signoff/lna_core.toml`) ends SIGNOFF PASS in the same run: no DRC error, an
LVS match, and the core's NF in its RF surroundings with the bias fed through
a source impedance (row nf_core) of at most 2.98 dB.

The model's rows and the logic's rows of the same run:

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| model gain less the transistors', 900 MHz | -0.5 to 0.5 dB | 0.038 | 0.029 | 0.035 | 0.036 | model |
| the same at 800 MHz (project row) | -0.5 to 0.5 dB | -0.015 | -0.018 | -0.016 | -0.008 | model |
| the same at 1000 MHz (project row) | -0.5 to 0.5 dB | -0.019 | -0.016 | -0.023 | -0.019 | model |
| IIP3 (reported) | (none) | -8.44 dBm | -8.65 dBm | -8.65 dBm | -7.49 dBm | model |
| P1dB (reported) | (none) | -18.05 dBm | -18.26 dBm | -18.26 dBm | -17.11 dBm | model |
| failed checks of the logic bench | at most 0 | 0 | | | | Icarus, RTL and gates |
| outputs unknown after reset | at most 0 | 0 | | | | Icarus, RTL and gates |
| routing and antenna violations | at most 0 | 0 | | | | OpenROAD flow |
| worst setup slack, slow and fast | at least 0 ns | 5.596 | | | | OpenROAD flow |
| worst hold slack, slow and fast | at least 0 ns | 0.186 | | | | OpenROAD flow |

The three planted faults of the configuration (sense_switch_polarity,
tank_cap_doubled and trim_decide_edge) each failed their row in the same run.

### Targets set for the extracted core

Each at the worst of the four corners and the five crossings of `make
crossings` (runs C1 and C2 of the crossings record, and the CI run above).

| target | aimed at | worst | where | met |
|---|---|---|---|---|
| NF | at most 3.0 dB | 2.98 dB | ss_hot | yes |
| S11 | at most -9.5 dB | -10.50 dB | ff, 1.62 V, 85 C | yes |
| gain | at least 20 dB | 21.47 dB | ss_hot | yes |
| wake | at most 250 ns | 195.6 ns | ss_cold | yes |
| trimmed current over the ten CI samples | within 4 % | 2.063 mA (+3.2 %) | ss_hot | yes |
| trimmed current over 100 samples (`make mismatch`) | within 4 % | 2.0880 mA (+4.4 %) | ss_cold | no: the match of the sense copy Ms against M1, the sense resistors and the comparator's offset, which the search cannot see, add 1.5 to 1.7 % sigma to half a code of quantisation |
| DC code's mean and three sigma over 30 samples | within 1 to 30 | 31.28 | ff, 1.98 V, -40 C, res high | no: listed in `signoff/pending` (dr21-code-range) |

### Crossings and mismatch

`make crossings` ran each block's shortest bench at the five crossings and the
DC code over 30 mismatch samples at every corner and crossing
(the record Crossings, in doc/). Every row is met at every crossing; the thinnest are the
lowest input resistance, 0.27 ohm at ss, 1.62 V, 85 C with res low, and the
wake, 182.2 ns there. The code's mean plus three sigma passes 30 at ss_cold
(31.08) and at ff, 1.98 V, -40 C with res high (31.28).

`make mismatch` ran the trim bench over 100 samples at tt, ss_cold and ff_hot
(the record Mismatch, in doc/): all 300 searches ended inside 1.9 to 2.1 mA with no
TRIM_FAIL, and codes ran from 2 to 30. A copy with lna_wake's HOLD tied low
gave the same ten codes at ss_cold: the comparator judges the sense copy,
whose gate holding the fast-start switch does not touch, and its last
decision leans by about a tenth of a code towards keeping the bit (pending
row comparator-resolution).

### Verification cost

The whole `.ci/run` on a clean clone with the specification's folder beside it
and an empty HOME took 1829 s (30.5 minutes) on 8 cores on 2026-12-25 (run
CI, commit d4ff095), with the commands test and both configurations side by
side; that is over the 30 minutes aimed at, so the commands test now runs at a
lower priority than the sign-off runs. With that, the whole run took 1670 s
(27.8 minutes) on 2026-12-25 (run CI2, commit 79cbb96), while a `make model`
at tt also ran on the machine; both configurations ended SIGNOFF PASS. Minutes of one ngspice thread each bench took in run
CI, from its run folders' file times (so a run that shared the machine counts
its waiting too):

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| system | 4 | 68.8 | 17.6 (ss_cold) |
| trim | 40 | 51.9 | 2.2 |
| wakeup | 4 | 26.7 | 6.8 |
| model | 4 | 18.4 | 4.8 |
| restore | 4 | 7.0 | 2.2 |
| flow (two cores) | 1 | 3.2 | 3.2 |
| power | 1 | 3.2 | 3.2 |
| powerdown | 1 | 1.8 | 1.8 |
| ac, noise | 8 | 4.0 | 0.6 |
| drift, stability, refloop, startup, logic | 17 | 1.9 | 0.3 |

The system bench took 13.6 minutes at ss_cold in the run before the model and
flow benches were added; beside them it took 17.6.

On a quiet machine one trim sample takes 34 s at ss_cold (two runs at once)
and `make trim IREF=100u` 41 s. In the CI run `make trim` took 132 s beside
the sign-off runs.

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
capacitance, D1 188 fF and BIAS 89 fF (`make layout` and the ac bench's
printout in run CI).

## Model

`model/lna_model.sv` is a real-number model of lna_top in SystemVerilog.
lna_model joins two parts:

| module | contents |
|---|---|
| lna_model_rf | voltage gain from the source's open-circuit voltage to RFOUT, NF, compression and the wake after EN |
| lna_model_bias | core current against CODE and HALF, and the trim comparator with its decision delay |

The gain is the product of three block transfers, each a rational function of
frequency: the input network's transfer to M1's gate-source voltage, the
core's transconductance into an AC-grounded output, and the impedance of the
load, which is the tank on its 50 fF mixer load in parallel with the core's
output admittance. Compression is a third-order term on the source voltage,
from which the model's IIP3 and P1dB follow. The NF is a parabola in
frequency. After EN rises the gain follows the core current, which starts
after a delay and settles with one time constant, and the gain goes as a
fitted power of that current.

### Fit

The command bench `model` (`scripts/model.tcl`) fits every parameter at its
corner from block runs on that corner's netlist, with the extracted lna_core,
in two ngspice decks. Every block runs at the DC code, the code whose core
current lies nearest 2.0 mA in a search of operating points as in the ac bench
(`benches/dc_trim.inc`), which is not the logic's own search rule.

| parameters | block run | deck |
|---|---|---|
| IN_A0 to IN_B3, CORE_GM to CORE_I1 | the analog blocks without the tank, output held at the tank's DC level, fed from the 50 ohm source through the gate coil: gate-source voltage and short-circuit output current, 750 to 1050 MHz | benches/model_ac.sp |
| OUT_G0 to OUT_B3 | the same blocks driven at the output | benches/model_ac.sp |
| TANK_G0 to TANK_L_H | lna_tank alone on the 50 fF mixer load, carrying the core's DC current | benches/model_ac.sp |
| NF_F0 to NF_F2 | .noise of the whole chain, as the noise bench | benches/model_ac.sp |
| FIXED_MA, UNIT_MA | DC sweep of the code over codes 1, 6, 11 to 31 with the half cell off | benches/model_ac.sp |
| HALF_MA | the half cell on and off at the DC code | benches/model_ac.sp |
| SENSE_RATIO | the two sense drops with the sense switches closed and 100 uA drawn from IREF | benches/model_ac.sp |
| DECIDE_NS | LATCH to CMP, the mean of a rising and a falling decision three codes either side of the DC code, each 100 ns after its code step | benches/model_ac.sp |
| GAIN_EXPONENT | transfer from the source to the core's output current four codes either side of the DC code | benches/model_ac.sp |
| K3 | 900 MHz tones of -40, -25, -20, -17 and -14 dBm available on the whole chain, those within 3 dB of the small-signal gain | benches/model_tran.sp |
| WAKE_DELAY_NS, WAKE_EXCESS, WAKE_TAU_NS | core current after EN rises from a settled power-down | benches/model_tran.sp |

No parameter is fitted to the whole chain's gain, so the model's gain at
900 MHz is a prediction. The same deck simulates the whole chain as the ac
bench does, only to compare. The script then runs the model in Icarus
(`model/lna_model_check.sv`) and prints the model's gain less the
transistors' at 900 MHz (model.gain_error_db, row model_gain) and at 800 and
1000 MHz (model.gain_error_800_db and model.gain_error_1000_db, project rows
held to the same 0.5 dB), with model.iip3_dbm and model.p1db_dbm (reported
rows). Every figure of this bench is the model's and is named model.*.

The decision and exponent fits step the code three and four codes either side
of the DC code, so a DC code below 4 or above 27 stops the bench with an
error rather than a figure. The four corners give codes 6 to 23, but a
mismatch run of this bench at ss_cold could reach that end (see DR21 in the
design review).

The model's NF (model.nf_max_db) comes from .noise with the logic held still.
ngspice has no periodic noise analysis, so the noise of the clocked parts (the
comparator and the logic) is an estimate from .noise of their static state.

### Model figures

From `signoff sim signoff/lna.toml model --corner tt,ss_cold,ss_hot,ff_hot
-j 2` on 2026-12-25 (run M1), on the circuit of this commit.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| DC code | 14 | 23 | 23 | 6 |
| model gain at 900 MHz, dB | 26.259 | 26.201 | 25.376 | 25.897 |
| transistors' gain at 900 MHz, dB | 26.221 | 26.172 | 25.341 | 25.862 |
| gain error at 800 MHz, dB (model_gain_800) | -0.015 | -0.018 | -0.016 | -0.008 |
| gain error at 900 MHz, dB (model_gain) | 0.038 | 0.029 | 0.035 | 0.036 |
| gain error at 1000 MHz, dB (model_gain_1000) | -0.019 | -0.016 | -0.023 | -0.019 |
| IIP3, dBm | -8.44 | -8.65 | -8.65 | -7.49 |
| P1dB, dBm | -18.05 | -18.26 | -18.26 | -17.11 |
| NF, highest over 800 to 1000 MHz, dB | 2.31 | 1.82 | 2.97 | 2.68 |
| wake to within 1 dB of the settled gain, ns | 91 | 270 | 225 | 114 |
| wall time of the corner, minutes | 3.5 | 3.3 | 3.2 | 2.7 |

The four corners ran two at a time on one thread each and took 6.6 minutes
in all (12.7 minutes of CPU). The model's NF is within 0.01 dB of the noise
bench. No row compares the model's wake with the transistors. It is the time
until the gain stays within 1 dB of the gain at the DC operating point, and it
differs from the wakeup bench by -53 to +74 ns (tt to ss_cold), because the
model follows the core current alone. At ss_cold the core current is still
about 50 % above its DC value 250 ns after EN, and the fitted power of the current,
taken within four codes of the DC code, puts the gain more than 1 dB high
until 270 ns. On transistors the gain at 250 ns is only 0.56 dB above the ac
bench's 26.17 dB at 900 MHz, and falls to 26.20 dB at 500 ns (the wakeup
bench's record at ss_cold in the CI run of commit 4fcf370, 2026-12-25).
The wakeup bench's final value, 26.19 dB, lies within 0.02 dB of the ac
bench's, so its 195.6 ns stands, and the model's wake is a pessimistic
estimate far from the DC point.

### Planted fault of the model

The circuit fault tank_cap_doubled (`tests/faults/tank_cap_doubled.patch`)
enters the tank's Cadd as 14 x 28 um in place of 14 x 14 um. The gain row
catches it on the ac bench: a patched copy gave 16.42 dB at tt and 14.46 dB at
ss_hot (`signoff sim signoff/lna.toml ac --corner tt,ss_hot`, 2026-12-25).
`make model` at tt on the clean worktree and on a patched copy, run side by
side on 2026-12-25 (3.4 minutes each), shows the fitted model following the
circuit:

| figure | clean | patched |
|---|---|---|
| TANK_C_F, pF | 0.445 | 0.841 |
| model gain at 800 / 900 / 1000 MHz, dB | 27.06 / 26.26 / 23.03 | 23.35 / 19.73 / 16.41 |
| gain error at 800 / 900 / 1000 MHz, dB | -0.015 / 0.038 / -0.019 | -0.007 / 0.022 / -0.012 |
| K3, 1/V^2 | -23.3 | -3.2 |
| IIP3, dBm | -8.44 | 0.21 |
| P1dB, dBm | -18.05 | -9.42 |

## Trim logic

lna_trim is checked in Icarus by `scripts/logic.tcl` (the logic bench) and
placed and routed by `scripts/flow.tcl` (the flow bench), both command benches
of `signoff/lna.toml` that run once, with no analog corner.

The logic bench (`tests/logic/tb_lna_trim.sv`) runs the search around
lna_model_bias with the nominal DAC and comparator. The values come from the
unit counts of `xschem/lna_dac.sch` and the sense ratio of the architecture:

| parameter | value | source |
|---|---|---|
| one DAC unit | 16 uA of core current | 125 units (code 15 with the half cell) make the nominal 2.0 mA |
| fixed part | 94 units, 1.504 mA | code 0 is 0.75 of nominal |
| code step | 2 units, 32 uA | code 31 is 1.25 of nominal |
| half cell | 1 unit, 16 uA | on only while no search runs |
| comparator threshold | 20 times IREF | 1:10 replica, Rs2 twice Rs1 |
| decision after the LATCH rise | 10 ns | a budget, the same as the flow's |

It searches every code with the threshold at five places inside the code's
step, and checks that the current left with the half cell on is within half a
step of 20 times IREF. It also covers IREF missing, too small and too large,
EN and RST_N falling at several points of a search, TRIM_START with EN low,
CODE_LOAD with the clock stopped, during a search, across the start edge and
against reset, and the timing of LATCH and of each trial code. The reset test
(`tests/logic/tb_lna_trim_reset.sv`) powers up with every input unknown, then
drives RST_N low and counts the output pins that are X or Z at any of five
checks, with the clock stopped low and high, running, and after the release.

Both run on the RTL and on `build/logic/lna_trim.v`, the netlist of the
transistor benches, on the kit's functional cell models. The figures judged are
the sums over the two views. The RTL is the design, and the gates show what
the RTL's X handling hides, such as a flop without reset.

The flow bench runs the kit's stock OpenROAD flow (ORFS, platform sky130hd)
from the RTL on two cores, with the settings in `flow/`, into build/flow (or,
under signoff, into the bench's own run folder). Note
that the flow synthesises the RTL itself, so the routed netlist is not the one
of the transistor benches.

- The corners are ss at -40 C and 1.60 V and ff at 100 C and 1.95 V, the
  slowest and fastest kit views at the ends of the operating range. The kit
  has no view above 1.95 V.
- The SDC derates cells and nets by 5 % early and late, and adds 0.25 ns of
  clock uncertainty.
- CMP may arrive 20 ns after the edge that raises LATCH, and every output must
  reach its analog block within 10 ns of the clock edge.
- EN and TRIM_START enter synchronisers, and RST_N, CODE_LOAD and CODE_IN reach
  the CODE flops' set and clear pins with no clock. Their paths into flops are
  bounded at 10 ns and have no hold check. A release of RST_N is safe on any
  edge, since every flop but the synchronisers then loads the value it holds
  in reset. A release of CODE_LOAD while idle is safe too, since each CODE
  flop's D then equals the loaded bit.
- The violations are the detailed router's and the antenna check's after the
  last routing pass. The flow writes no GDS here, so the kit's KLayout deck
  and LVS are not run on the routed logic.

Figures from `signoff sim signoff/lna.toml logic --corner tt -j 1` and
`signoff sim signoff/lna.toml flow --corner tt -j 1` on 2026-12-25:

| row | limit | figure |
|---|---|---|
| failed checks of the logic bench, RTL and gates | at most 0 | 0 |
| outputs unknown after reset, RTL and gates | at most 0 | 0 |
| routing and antenna violations | at most 0 | 0 |
| worst setup slack | at least 0 ns | 5.596 ns (slow, output HALF) |
| worst hold slack | at least 0 ns | 0.186 ns (fast, TRIM_DONE flop) |

The logic bench takes about a second. The flow took 128 s of wall time
and 182 s of CPU time on two cores.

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
| `make layout` | draws lna_core, runs Magic's full DRC, the kit's KLayout deck, netgen LVS and the extraction, all into build/layout |
| `make mismatch` | the trim bench over 100 mismatch samples at tt, ss_cold and ff_hot, outside CI, with a summary in build/mismatch/summary.txt (MISMATCH_CORNERS, MISMATCH_SAMPLES and JOBS narrow it); about an hour on 8 cores, and it ends non-zero today, as the code's three sigma passes 30 at ss_cold |
| `make crossings` | each block's shortest bench at the five crossings, then the DC code over 30 mismatch samples at every corner and crossing, outside CI, into build/crossings, with the report's tables at the end (CROSSINGS, CROSSINGS_BENCHES, CROSSINGS_SAMPLES and JOBS narrow it); it ends non-zero today, as the code row misses at two corners |
| `make flow` | the stock OpenROAD flow on lna_trim into build/flow, printing the violations and the worst slack at the slow and fast corners |
| `make model` | the model bench at one corner (CORNER, default tt, VDD and TEMP as for make sim): fits the model from its block runs, runs it in Icarus and prints the fitted parameters, the gain errors at 800, 900 and 1000 MHz, IIP3 and P1dB; it exits non-zero where a run fails or a model row misses; 2.7 to 3.5 minutes of one thread on a quiet machine |
| `make datasheet` | writes doc/datasheet.md and its plots in doc/plots from the last `signoff run` of both configurations in build/signoff, at the commit RUN_COMMIT (the checkout's unless given), which must match the run's recorded inputs; it fails where a row's figure or a plot's input is missing |
| `make test` | the test command: builds, runs the tcltest, Icarus and layout checks, then `signoff run` on every configuration in `signoff/`, with every other command of this table tried beside it (make mismatch and make crossings narrowed to two and three samples, where the code row is only reported) and make datasheet after it, as it reads the runs |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
