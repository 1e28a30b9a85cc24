Design failures
===============

Each note gives a failure met while building the design, its cause and the
fix. Figures are from the schematic at the corner named.

Leakage in power-down
---------------------

The gates of lna_comp, lna_dac and lna_wake first used pfet_01v8 at
L = 0.15 um. At ff_hot that device leaks about 80 nA per micron of width, which
used up most of the 2 uA power-down budget. Every PMOS in those gates now has
L = 0.25 um.

Sense switches and the IREF pin
-------------------------------

With the series switches of Rs1 and Rs2 at the pin end, their gate drive was
the supply less the pin voltage, and the switches saturated. The switches now
sit at the VDD end, so each gate sees the whole supply, and Rs1's switch is
twice as wide as Rs2's so that both carry the same Vds.

A 30 pF capacitance on IREF (pad, probe and cable) behind the 4.8 kohm of Rs2
gives 144 ns. With the sense switch closed only at the start of the search,
the pin was still low at the first comparison and bit 4 was kept. The switches
now close at the start edge and the search waits 16 clocks (1.6 us, more than
ten time constants) before its first comparison. The trim and system benches
carry the 30 pF on the pin.

Stored code after reset
-----------------------

CODE was an output only, so a code found on the tester was lost at the next
reset or supply cycle. CODE_IN[4:0] and CODE_LOAD now reach the code flops
through their asynchronous set and clear pins, without TRIM_CLK. The first
version let reset win over CODE_LOAD, so a receiver holding CODE_LOAD through
power-up still got 16. CODE_LOAD now wins. The set and clear terms are kept
apart in synthesis (load AND data OR reset), because the merged logic that
Yosys built first glitched a set pin as CODE_LOAD fell.

Reference drift and centring
----------------------------

With the first values of R1 and R0 in lna_ref, a code found at 27 C and 1.8 V
left the core 5.5 % low at ss_hot, beyond the 5 % limit before any trim error.
R1 and R0 were reworked to R1 / R0 of 18, which brought the held current to
-3.7 % at ss_cold and +2.2 % at ff_hot.

The reference was then about 9 % high, so the DC code for 100 uA sat at 10 at
tt and at 2 at ff_hot, with too little range left for mismatch. R1A, R1B, R0
and RC were all made 10 % longer, which keeps the temperature slope and the
cascode drop. The DC code at 27 C and 1.8 V is now 15 at tt, 7 at ff_hot and 23
at both ss corners, and the held current is -3.7 % at ss_cold, +0.7 % at ss_hot
and +2.3 % at ff_hot (``drift`` bench).

Trim logic on transistors
-------------------------

The first trim runs on transistors ended with 6 or 1 compare periods instead
of 5, or never started. The counter lost its carry from 15 to 16, or toggled
on a falling clock edge, and the result changed with the stop time of the run.
Two causes were found:

- The kit's SPICE netlists of the standard cells give no drain and source
  areas, so ngspice left out every junction capacitance and the flops' inner
  nodes were far too light. The netlist writer now adds W x 0.29 um per side,
  the estimate that the kit's own device symbols use.
- ngspice took steps of 0.2 to 0.5 ns across a clock edge, and within one
  step the slave latches of several flops flipped with their clock still low.
  The result then hung on the step sequence: a tighter tolerance, device
  bypass on or off, or another stop time each gave another outcome. The trim
  and system benches now take TRIM_CLK from a PWL source whose edges are cut
  into 100 ps pieces (scripts/clock.tcl). Each piece is a breakpoint, so the
  flops switch on steps of a few picoseconds, and the search then came out the
  same at two stop times. Device bypass is off in both benches.

The finer steps cost time, and a trim run took about 3.5 minutes on one
thread at first. The trim bench has since moved to the RTL through d_cosim
with decision windows (the notes below), and a sample takes 34 s at ss_cold on
a quiet machine, so nothing of this stays pending.

Comparator decisions at the slow corner
---------------------------------------

At ss_cold, three of ten mismatch samples ended 10 % low. In each search one
decision had cleared a bit with the replica drop 7 to 12 % below the
reference drop, and the other decisions were right. The comparator latch
fires about 3.5 ns after the TRIM_CLK edge at that corner, past the 100 ps
clock pieces, and ngspice crossed the whole regeneration in four steps of
about 0.3 ns, so the latch settled on the wrong side. The trim bench now runs
with trtol = 1, which gave 40 steps through the decision and the right bit
(sample 5, ss_cold). The system bench already runs at reltol = 1e-4, which
tightens the same truncation-error test tenfold. With trtol = 1 a trim sample
took about 12 minutes of one thread. The decision windows below replaced
trtol = 1 and brought a sample to well under a minute.

Reference mismatch and the trim range
-------------------------------------

With the first sizes in lna_ref (amplifier pair W 4 L 1, its load W 1 L 1,
mirrors W 4 L 1), the reference current spread by about 9 % (one sigma, DC
operating points of 24 mismatch seeds at tt and code 16). At ss_cold the code
for 100 uA already sits near 24, so three of the first ten samples there ran
to code 31 and ended with TRIM_FAIL. The amplifier's input offset dominated:
about 5 mV sigma, and each millivolt moves the current by about 1 %.

The pair is now W 16 L 4 and its load W 4 L 4, the PMOS mirrors W 8 L 4 and
the NMOS mirror units W 8 L 4, with the DAC's diode four times larger at the
same current density. A DC run of the same seeds on nearly these sizes (the
load W 2 L 8, the NMOS mirror with two units) gave about 2.7 %.
Two earlier tries that gave the load less current density than the mirror
left the amplifier's output at its rail at ss_cold. The larger gates slow
the loop: READY now comes 80 to 134 ns after EN over the corners, against 60
ns in the plan, and the wake row is met with the worst at 244 ns (ss_hot).
With these sizes the ten samples of the trim bench ended on codes 24 to 30 at
ss_cold and 4 to 7 at ff_hot, all within the range, and the trimmed current
stayed within 2.005 to 2.083 mA and 1.957 to 2.043 mA (signoff sim, trim bench,
2026-12-25). Code 30 at ss_cold leaves one code of room; the next step is a
flatter spread of the reference over the corners.

XSPICE and the truncation-error tolerance
-----------------------------------------

Once a deck holds an XSPICE device, ngspice cuts trtol to 1 for the whole run
("Reducing trtol to 1 for xspice 'A' devices"), which cost the trim bench the
time that its decision windows saved. The bench sets ``xtrtol = 7`` to keep the
default.

Time reversal in the cosimulation
---------------------------------

The synthesised netlist on the kit's unit-delay models ran ahead of ngspice
whenever a step was cut back, and at ss_cold the Icarus shim reported a time
reversal on the decision edges, which voids the run. The trim bench now runs
the RTL, which switches on the clock edge itself, and d_cosim's 1 ns output
delay stands for the flops' clock to output.

Comparator decisions without trtol = 1
--------------------------------------

The trim bench replaces trtol = 1 by breakpoint windows of 100 ps pieces over
10 ns from each LATCH edge, and the trim script fails any compare that starts
outside a window. Without the windows, 7 of 10 ss_cold samples ended on other
codes and 2 ran to code 31. With pieces of 20, 50, 100 and 200 ps the ten
samples gave the same codes and currents (``signoff sim signoff/lna.toml trim
--corner ss_cold --samples 10``, 2026-12-25).

Tone tolerance in the system bench
----------------------------------

An ``option reltol`` given after ``stop`` is not taken up by ``resume``,
because the running analysis keeps its own options, so the tone could not be
read at a tighter tolerance than the search. The tone is now read in a 30 ns
window of 40 ps pieces at the project's tolerance, and lies within 0.06 dB of
the ac bench's gain at 900 MHz at every corner.

Logic levels in the trim script
-------------------------------

The trim script judged each pin against its own maximum, so a TRIM_FAIL
resting at a few nanovolts read as high. Levels are now judged at half of the
logic supply.

Resistor length in the drawn core
---------------------------------

Magic's full rules reject the 0.34 um body that the kit's generator draws for
a 5.73 x 0.5 um res_high_po (poly.1a). The source resistors of the mirror
units are now 0.51 um long in the schematic and the layout, about 0.5 % more
resistance.

Resistors missing from the extraction
-------------------------------------

Magic lost the poly resistors when it extracted the generator cells from the
hierarchical GDS, and lost some of them when its full DRC ran first in the
same session. The layout flow now flattens the GDS with KLayout and extracts
in a Magic session of its own.

D1 wiring capacitance
---------------------

The first drawing put 270 fF of wiring on D1, because the drain and source
met2 stripes of the array ran side by side. Drains now leave the top of their
stripes and sources the bottom, which gives 188 fF.

Input resonance on the extracted core
-------------------------------------

The extracted G to S1 wiring (38 fF) lies across Cex, so the input resonance
dropped and the NF at ss_hot reached 3.09 dB at 1000 MHz, against the 3.0 dB
aimed at for the extracted core. Cex went from 10 x 10 um to 9 x 9 um, which
gives 2.98 dB.

Negative input resistance on the extracted core
-----------------------------------------------

The extracted netlist carries M1 as 110 finger devices, each with its own
source junction. Against Ls the source then looks capacitive above the
junctions' resonance, and the lowest real part of the input impedance went to
-0.27 to -1.24 ohm between 6 and 13 GHz. Merging M1 back into one device, or
zeroing its source junctions, restored about +10 ohm, which located the cause.
An RC snubber from S1 to VSS (res_high_po of 96 ohm and a 0.46 pF MIM) now
keeps the stability row met at every corner, at about 0.05 dB of NF. A 2.5 ohm
gate resistor also worked but cost 0.14 dB.

netgen's match with property errors
-----------------------------------

netgen prints "Circuits match uniquely" even where device properties differ,
so ``make layout`` also fails on "Property errors".

Clock kick at the comparator's inputs
-------------------------------------

With 0.5 pF gate filters at lna_comp's inputs, the LATCH edge kicked both
inputs by about 200 mV of common mode. The SNS node behind Rs1 is soft and
the IREF pin with its 30 pF is stiff, so the kick reached them unequally and
turned a 1 % input around at ss with res low (comp_check bench). The filters
are now 2 pF (7.4 kohm and 31.6 x 31.6 um MIM, 15 ns), which the 16 settle
clocks and the 100 ns clock cover.

Reference spread over the corners
---------------------------------

The first reference had R1 / R0 of 18, so its current fell with temperature
and moved with the resistor corner, and the code for 100 uA sat at 25.4 on
average at ss_cold with a sigma of 2.57 codes over 30 samples (dac_sweep
bench): the mean plus three sigma was 33.1, past the DAC, and one sample in 30
needed code 31. R1 / R0 is now about 9, which makes the current flat over
temperature, so the code moves with the resistor corner alone; QB has 24
emitters, so an amplifier offset of a millivolt moves the current by 1.1 %
against 1.7 %; and the output mirror is nfet_01v8 with 0.8 % sigma against
1.2 % in lvt. The code's spread over the corners and crossings is in the
crossings record.

Wake from a settled power-down
------------------------------

The wakeup bench measured the wake only after a 40 ns EN-low pulse, when the
3 pF of lna_ref's output mirror gates had not yet discharged. From a settled
power-down the gain reached 1 dB at 262 ns at ss_hot, against 244 ns after the
pulse. lna_ref's start-up now charges those gates through three more copies
of MPO while it runs, READY follows the release within a few ns, and the
one-shot lasts 66 to 112 ns. The bench measures both cases and reports the
worse; the worst on the extracted core is 154.4 ns at ss_cold (signoff sim of
the wakeup bench at the four corners, 2026-12-25). The start-up change in
"A second operating point in the reference's start-up" below moved it to
195.6 ns at ss_cold.

System code one off at ff_hot
-----------------------------

The CI run of the sign-off on the drawn core with the first reference found
the logic's search one code from the DC search at ff_hot (system_code row,
1 against at most 0), while the other corners agreed. The CI log gives the
distance alone; the system bench on the same reference with the schematic
core shows the case (signoff sim at ff_hot, 2026-12-25): the logic ended on 5
and the DC search on 4, because trial 5 put the replica drop 1.08 mV above the
reference drop, which clears the bit at DC, and the logic kept it. The trim
bench's records show why: the last decision judges a sense drop that still
lacks about a tenth of its one-code step (about 0.8 mV), so it leans towards
keeping the bit (the mismatch record, "The fast-start switch during the
search"). With the reworked reference and the 2 pF comparator filters the two
searches agree at all four corners, because every trial near its boundary now
lies on the side that keeps the bit: the closest at ff_hot (code 6) is
0.33 mV below the reference drop (signoff sim of the system bench at the four
corners, 2026-12-25). The lean itself is listed in signoff/pending.

Untrimmed current read during the wake
--------------------------------------

The trim bench read the untrimmed current over the 200 ns before TRIM_START,
150 to 350 ns after EN. There the wake's boost was still decaying through Rb
and Cc: at ss_cold, sample 1, the core current was 2.33 mA at 400 ns and
settled at 1.824 mA only from about 1.1 us, so the figure spread from 2.4 to
3.2 mA over ten samples (make mismatch, 2026-12-25). The trim and mismatch
scripts now read it over the 200 ns before the first compare, at the middle
code with the half cell off and the fast-start switch held.

A second operating point in the reference's start-up
----------------------------------------------------

Over 30 mismatch samples of the dac_code bench, the DC operating point of
lna_ref came out in a second state in one sample at ss_cold and two at ss,
1.62 V, -40 C with res and cap low: S at 0.90 V instead of 6 mV, so the
start-up stayed half on, MPST held VG high, the core branch carried 3.2 uA
instead of 7.4 uA with VA at 0.64 V, and the extra start-up copy of MPO fed
the output mirror (make crossings, 2026-12-25). MSV, which releases the
start-up once VA nears Vbe, was nfet_01v8 with its threshold near 0.7 V at
ss and -40 C, so at VA = 0.64 V it could not pull S down against MPW. MSV is
now nfet_01v8_lvt: the 60 samples at those two corners all come out in the
normal state (S below 7 mV), the final currents at the four corners are
unchanged, and the release comes earlier. The wake from a settled power-down
grew with it, to 195.6 ns at ss_cold (from 154.4) and 182.2 ns at ss, 85 C,
res low (from 108.9), still within the 250 ns aimed at (signoff sim of the
wakeup bench at the four corners and five crossings, 2026-12-25).

Model bench: a latch decision lost to the step size
---------------------------------------------------

The model bench's comparator transient first allowed steps of up to 0.5 ns.
At tt the latch then missed a decision with three codes of overdrive, because
it regenerates inside one step. The transient now holds its steps to 0.1 ns
(model bench at tt, 2026-12-25).

Model bench: decisions ahead of the sense drop
----------------------------------------------

The model bench first raised LATCH 35 ns after each code step. At ss_cold the
sense drop had not followed the step by then, so CMP kept its old state and
the fitted decision delay was void. Each LATCH now rises 100 ns after its code
step, as in the search (model bench at ss_cold, 2026-12-25).

Model: gain against core current
--------------------------------

The model's wake first scaled the gain with M1's gm, which goes as the core
current to the power 0.68, and gave 391 ns at ss_cold. The input match moves
with gm too, so the gain from the source goes as the current to about 0.35 to
0.39. The exponent is now fitted on the transfer from the source to the core's
output current, four codes either side of the DC code (model bench at the four
corners, 2026-12-25).

Model: compression fitted against a compressed reference
--------------------------------------------------------

The tone sweep's gains were first taken relative to the -40 dBm tone, which is
itself slightly compressed, so a pure cubic came back 0.5 % small. The fit now
takes the small-signal gain as a free coefficient (model bench at tt,
2026-12-25).

Model bench run time
--------------------

A tester sink with compliance on the open IREF pin doubled the time of every
operating point, and a DC sweep through all 32 codes took 82 s. The fixture
now switches in a 100 uA sink behind 30 pF only for the sense drops, and the
sweep uses seven codes that set every bit both ways, so a corner takes 2.7 to
3.5 minutes of one thread (model bench at the four corners, 2026-12-25).

Reset test: inputs at their reset levels from time zero
--------------------------------------------------------

The reset test first counted five unknown outputs on the RTL and none on the
gates. Its inputs started at their reset levels at time zero, so the RTL
flops' negedge RST_N never fired, while the kit's gate models clear on the
level. The test now leaves every input unknown for 1 ns after power-up and then
drives RST_N low, as a tester does (logic bench, 2026-12-25).

Flow: slow and fast corners swapped
-----------------------------------

The flow's first settings took ss at 100 C as the slow corner and ff at -40 C
as the fast one. The kit's views show the reverse: at 1.60 V inv_1 is about
24 % slower at -40 C than at 100 C, and at 1.95 V about 8 % slower at -40 C.
The flow now times ss at -40 C and 1.60 V and ff at 100 C and 1.95 V.

Flow: hold slack eaten by extraction
------------------------------------

With a hold margin of 0.1 ns in the flow's repair, the fast corner ended at
0.09 ns of hold slack on TRIM_DONE's flop after extraction. The margin is now
0.2 ns, which leaves 0.186 ns (flow bench, 2026-12-25).

Flow: slack report of a path group with a space
-----------------------------------------------

The flow script first failed on its slack report, because OpenSTA names the
set_max_delay group "path delay", with a space. The reader now takes group
names with spaces and still fails on any other line.

Fast start that overshoots
--------------------------

From a settled power-down at ss_cold the core current peaked at 3.6 mA and was
still 28 % high 300 ns after EN, with 5.5 to 10 mA peaks at the other corners,
while the wake row passed because the 900 MHz gain moves little with current.
READY came while VCAS was still charging, so the x4 boost drove BIAS towards
VDD through the starved replica, and the fast-start switch, in subthreshold at
ss_cold (3.4 kohm), then charged G past its final value. The one-shot now
starts on READY and the cascode bias together, ENB holds G and BIAS at VSS
until the cascodes are up, the switch is an lvt device, and after its hard-on
phase it keeps G tracking BIAS through a replica level until IU has settled.
The wakeup bench prints the current's error from 300 ns on, held by the row
wake_current (wakeup bench at the four corners, 2026-12-26).

We met four failures on the way there:

- A one-shot ended by an RC timer from READY left 6.3 to 6.9 % of core
  current at 300 ns at ss_hot_rlow, because the timer follows the resistor and
  capacitor corners while IU's settling follows the transistors. The held
  replica phase removed the dependence on the pulse's end.
- With the boost ending together with the hard-on phase, G was left 16 mV
  above BIAS at ss_cold (+11 % at 230 ns), from the step BIAS takes when the
  boost stops. The hard-on phase now outlasts the boost by 14 to 27 ns.
- Three timer resistors on one small inverter held its output near half of
  VDD at ss_cold_rlow. The timers now have a driver of their own.
- A cascode detector at half of the replica's current fired at about 1.08 V
  of VCAS at ss_cold. It now fires at a quarter, 0.90 to 0.97 V.

Five changes to lna_ref's start-up that would have brought READY within 60 ns
were not kept: each slowed IU at ss_hot (to 248 to 264 ns) or took the loop's
phase margin under 45 deg at ss_cold (startup bench, 2026-12-26).

Comparator input filters lagging each step
------------------------------------------

At ss_cold the comparator's replica input still lacked up to 26 % of a DAC step
at the LATCH rise, 0.9 code after the 8-code step of bit 4, because its filter
ran through 7.4 kohm, two resistor units and Rs1 into about 2.7 pF. Waiting a
second clock before the last compare alone would have left the earlier bits
leaning more than the last. The filters were made fast enough to settle both
inputs in about 10 ns. That let the clock's kick reach the IREF pin and move
later compares by about 0.15 code, so the kickback dummies are now sized as
the input pair, which leaves under 0.01 code (trim bench with the comparator
inputs recorded, ss_cold, 2026-12-26). The comparator ramp bench, at 0.2 ns
steps, gave wrong decisions and now runs at 0.1 ns.

Larger DAC units and the wake
-----------------------------

DAC units of 2.2 times the area cut the code's sigma by only 4 % and moved the
wake at ss_cold from 154.4 to 195.6 ns, because IU came down after the
one-shot ended, and units of four times the area left IU 34 mV short of
headroom at ss_cold_rlow. The DAC kept its 0.5 x 1 um units. The larger share
of the code's spread was found in lna_ref's output current (1.5 to 2.2 %
sigma against 1.2 to 1.7 % for the DAC with Mr).

Start-up state in a DC operating point
--------------------------------------

In one ss_cold sample and one ss_cold_rlow sample an operating point of a later
code fell into lna_ref's start-up state (S at 0.82 V, core current 30 % low),
which the dac_code bench had missed because it read S at its first operating
point only. It now keeps the highest S over every operating point, and the
crossings' start_released row judges it.

Pad load on RFIN
----------------

With the 200 fF pad and ESD load and Cc's 100 fF bottom plate put on RFIN,
which no bench had carried, S11 rose to -7.28 dB at tt and -6.68 dB at
ff_hot, failing the specification's -8 dB at every corner (ac bench,
2026-12-25). The gate coil and the pad now form one board subcircuit, so no
bench can have one without the other, and the input network was re-centred
with Lg, Ls and the tank.

Input resistance after the Kelvin tap
-------------------------------------

With the mirror's sources moved from their copy resistors onto S1 through the
Kelvin tap, the input resistance went to -0.54 ohm at 3.1 GHz at ss_cold and
-1.16 ohm at ss_cold_rlow, because the boost units' junctions on S1 lower the
resonance of Ls with what loads that node. A larger snubber capacitor and the
re-centring brought it back above zero, at a cost of about 0.09 dB of NF.

Core current read through the tank
----------------------------------

Once Ls also carries the mirror's current, the core current is read as M1's
through the tank. The first reading was 0.1 mA low, because the netlist's pin
order of the de-Q resistor made its current negative. Its pins in lna_tank's
schematic were swapped, so the two currents add with one sign.

Gate wiring with both finger ends contacted
-------------------------------------------

The first layout with M1's gates contacted at both ends put 167 fF on G, from a
wide gate bus doubled on the fifth metal and wide bars and straps. A 1 um bus
fed at the centroid, thin bars and source and drain metal over part of each
stripe brought it to 114 fF.

Four sense units on S1
----------------------

Drawing Ms as four units lengthened the row and added about 35 fF to S1, and
the lowest input resistance went to -0.21 ohm at ss_cold. The boost units'
sources moved from the tap to VSS, since they conduct only while the macro
wakes, the sense line was narrowed and the snubber's capacitor set to 0.3 pF,
which gave 0.63 ohm at ss_cold and 0.17 ohm at ss_cold_rlow. The first values
of the re-centred network then missed S11 at ff_hot_lowvdd (-9.93 dB) and
ff_hot_rhigh (-10.00 dB) against the -10 dB aimed at, and Lg of 19.8 nH with
Cadd at 11.6 um brought them to -10.42 and -10.67 dB. With the mirror units in
the middle of the row, M1's outer units first gave 2.374 ohm of gate
resistance, and a 2 um gate bus brought it to 1.911 ohm.

Cex and the noise figure
------------------------

With the pad load present, every search over Lg, Ls and the tank drove Cex to
zero, and a first cut left it out. The kit's nfet_01v8 has no induced gate
noise, so a capacitor beside Cgs adds capacitance to the input without the
noise benefit that the technique relies on, and each 0.1 pF costs about
0.3 dB of NF at ss_hot and 1000 MHz. A smaller M1 with more Cex did no better
(3.94 dB at best with S11 at -10 dB). Cex stays in the core at 0.13 pF, where
S11 holds over the band and the NF is 3.83 dB at ss_hot, and the NF targets
are listed in ``signoff/pending``.

The reference at half current
-----------------------------

Three mismatch samples (two at ss_cold, one at ss_cold_rlow) rested with both
amplifier inputs at 0.65 V, the diodes off and the reference at 3.2 uA
against 7.2 uA, while the start-up's node S read released. R1B's 2 % skew had
been cancelled by a 2.3 % mismatch of MPA against MPB, which left a flat,
balanced region. R1B is now 5 % short and MPA and MPB have four times the
area, and no sample of the next runs rested there. The state appeared only
under signoff's ngspice settings. A wider start-up switch, tried to cut IU's
overshoot, let the start-up rest half on (S at 0.9 V) in four of 270 samples,
so MSA is now driven from R1 through an inverter and the switch kept its size.

A longer hard-on phase in the wake
----------------------------------

With IU settling later after lna_ref's change, the core current was 4.4 %
off at 300 ns at ss_hot. Keeping the fast-start switch hard on 2.5 times
longer brought that to 1.0 %, but the gain then came within 1 dB only at
301 ns at ss_hot, past the 300 ns limit, as G followed BIAS through IU's
overshoot for longer (wakeup bench at the four corners, 2026-12-26). The timer was
left as it was.

DC codes too low at the low-resistor corners
--------------------------------------------

With the DAC's fixed part at 96 units the nominal code was 14, and over 30
samples the DC code's mean less three sigma was 1.14 at ss_cold_rlow, while
the top end was 26.37 at ff_cold_rhigh (``make crossings``, 2026-12-26). The
fixed part is now 94 units, so code 15 with the half cell is the nominal
2.0 mA, and the range is 2.14 to 27.37.
