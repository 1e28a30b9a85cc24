Mismatch
========

The trim search must end within 1.9 to 2.1 mA for every device, and we aim
at 4 % of 2.0 mA over 100 samples at tt, ss_cold and ff_hot. ``make
mismatch`` runs the trim bench (the whole search in one transient, every
analog block on transistors with mismatch, the search's RTL in Icarus through
d_cosim) over 100 mismatch samples at those corners, outside CI, and its
summary script (``scripts/mismatch.tcl``) prints the figures below. The
summary fails on a search outside 1.92 to 2.08 mA, a TRIM_FAIL, a missing
sample, or a code whose mean and three sigma leave 2 to 29.

What the search cannot see
--------------------------

The search ends on the last code whose sense current stays below the
comparator's threshold, with the half cell off, and then adds the half cell.
Half a code of quantisation (0.8 % of 2.0 mA) is the search's own error. The
rest comes from parts that no code can correct:

- the match of the sense copy Ms against M1, which sets how far the core
  current is from its share of the sense current,
- the ratio of the sense resistors Rs2 / Rs1,
- the comparator's threshold, input offset and kickback together.

Two benches measure them over mismatch samples. ``sense_split`` runs the
search at DC by the trim rule (sense switches closed, fast-start switch held,
half cell off, each trial judged by the two sense drops) and reads the device
currents and drops at the code it finds, so it needs the schematic core.
``comp_offset`` ramps the replica current through lna_comp alone from 2 %
below to 2 % above Rs2 / Rs1 times IREF and back, 0.1 % a compare, and takes
the threshold as the mean of the levels where CMP changed. Each ramp must
change CMP exactly once. The comparator's figure includes the sense resistors,
since its currents are forced.

In the previous circuit Ms was one unit of Mr's size (nfet_01v8, W 55, L 0.35,
nf 11, 19.25 um2), M1 ten. Its match against M1 alone (1.2 to 1.5 % sigma)
was over the 0.9 % aimed at for all three parts, so Ms is now four such units
and carries M1 / 2.5
(0.8 mA) while the sense switches are closed. Ms keeps M1's L and unit, so the
ratio holds over the corners. Rs1 became two of the 1.2 kohm units in parallel
against Rs2's four in series (Rs2 / Rs1 = 8), which keeps the 480 mV drop at
nominal, and the replica sense switch is eight times the width of the
reference one. The comparator changed as described under The last decision.

.. list-table:: Sigma of each part, % of the trimmed current (runs M3 and M4)
   :header-rows: 1

   * - part
     - previous, tt
     - previous, ss_cold
     - previous, ff_hot
     - now, tt
     - now, ss_cold
     - now, ff_hot
   * - Ms against M1
     - 1.28
     - 1.45
     - 1.16
     - 0.73
     - 0.84
     - 0.67
   * - Rs2 / Rs1
     - 0.16
     - 0.16
     - 0.16
     - 0.16
     - 0.16
     - 0.16
   * - comparator threshold with the sense resistors
     - 0.41
     - 0.23
     - 0.50
     - 0.37
     - 0.21
     - 0.45
   * - all three (Ms and comparator in quadrature)
     - 1.34
     - 1.47
     - 1.26
     - 0.82
     - 0.87
     - 0.81

The mean of the Ms match is not zero: +1.0 % at ss_cold and -0.8 % at ff_hot
in both circuits. It comes from the copy resistors in the mirror's sources
(the design review, DR25 and DR30), which the tap to M1's source replaces.
The comparator's threshold averaged +0.28 to +0.32 % in the previous circuit and
+0.03 to +0.06 % now.

One sample of run M4 at ss_cold (22) is void: an operating point of the DC
search fell into the reference's start-up state (lna_ref's node S at
0.82 V, the core current 30 % low), which ``sense_split`` reports as
start_v. Its figures above are from the other 29.

Runs
----

Runs M1 and M2 are on the circuit before the four sense units, with lna_core
extracted from its layout and the other blocks from their schematics. The
runs from M3 on are from 2026-12-26 with lna_core from its schematic, since
its drawing has one sense unit. They use a copy of ``signoff/lna.toml``
without lna_core's layout entry (COPY below). The previous circuit's runs use
the netlists of commit 93d9787 in that copy, with this commit's benches.

Run M1: ``make mismatch`` (``signoff sim signoff/lna.toml trim --corner
tt,ss_cold,ff_hot --samples 100 -j 4``) on 2026-12-25.

Run M2: a copy of the project with lna_wake's HOLD tied to VSS in
``spice/lna_top.spice`` (so the fast-start switch is not held during the
search), ``signoff sim signoff/lna.toml trim --corner ss_cold --samples 10
-j 1`` on 2026-12-25, same circuit otherwise. The copy lives outside the
repository.

Run M3: ``signoff sim COPY sense_split --corner tt,ss_cold,ff_hot --samples
30 --at ms_units=1 --at resistor_ratio=2 --at fixed_units=94`` and
``signoff sim COPY comp_offset --corner tt,ss_cold,ff_hot --samples 30 --at
inom=200u --at resistor_ratio=2``, previous circuit.

Run M4: the same two benches with no ``--at``, this circuit.

Run M5: ``signoff sim COPY trim --corner tt,ss_cold,ff_hot --samples 30 -j
2``, this circuit. Run M6: the same on the previous circuit.

Run M7: copies of the netlists outside the repository with the four sense
units and the new filters, and MKR and MKF at W 32 and at W 48, the trim bench at tt, ss_cold and ff_hot with two
samples, each trial's comparator input at its LATCH rise compared with the
same difference at DC for that code, 2026-12-26.

Trimmed current (runs M5 and M6)
--------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - circuit
     - trimmed mA, range
     - sigma, %
     - codes
     - TRIM_FAIL
   * - tt
     - previous
     - 1.9300 to 2.0663
     - 1.44
     - 11 to 19
     - 0
   * - tt
     - now
     - 1.9619 to 2.0426
     - 0.90
     - 10 to 17
     - 0
   * - ss_cold
     - previous
     - 1.9489 to 2.0831
     - 1.52
     - 19 to 29
     - 0
   * - ss_cold
     - now
     - 1.9771 to 2.0541
     - 0.97
     - 18 to 27
     - 0
   * - ff_hot
     - previous
     - 1.9126 to 2.0449
     - 1.35
     - 3 to 9
     - 0
   * - ff_hot
     - now
     - 1.9442 to 2.0140
     - 0.93
     - 2 to 7
     - 0

Every search of both runs ended with TRIM_DONE. The worst of the 90 is now
+2.7 % (ss_cold), against -4.4 % before (ff_hot). The sense drop stayed at
532 mV or more at ss_cold. The means sit at +1.1 % (ss_cold) and -0.7 %
(ff_hot) for the copy resistors above. The codes are one lower than before
because the DAC's fixed part grew by two units (the record Crossings).

Runs M5 and M6 used the schematic core, because the drawing still had one
sense unit then. Runs M8 and M9 below are on the drawn four-unit core.

The last decision
-----------------

The comparator judges the difference of its two gates, each behind an RC
filter of 2 pF (2.7 pF with the gates). A search changes the code on the
clock edge that ends a compare and raises LATCH 100 ns later.
``scripts/settling.tcl`` gives, for each code step of a trim record, the
share of the step that a vector still lacked at the LATCH rise against its
value just before the next change. On the comparator's input it now reads by
default, as the trim record carries that difference.

In the previous circuit the slow node was the replica gate. Its filter ran
through 7.4 kohm and two more resistor units into SNS, with 2.4 kohm of Rs1
behind that. The reference gate saw 7.4 kohm into the IREF pin, which its
30 pF holds still. The sense drop ahead of the filter lacked up to 12 % of a
step at ss_cold, and the comparator's input up to 26 %. Because the error is
a share of the step, the largest one in codes was not on the last decision.
The trial after the 8-code step from 16 to 24 still lacked 9.7 to 11.3 % of
that step at ss_cold (0.8 to 0.9 code) and 3.1 to 5.6 % at tt (run M6),
against up to a quarter of a code on the last one.

We changed the filters rather than the logic, because a second clock before
the last compare would have left the earlier decisions leaning:

- RGR is 3.1 kohm straight into SNS and RGF 3.7 kohm into the IREF pin, so
  that both inputs settle with about 10 ns once Rs1 (now 600 ohm) is counted.
  The two resistor units that carried no current left the replica path.
- With faster filters the clock kick reached the IREF pin, and its slow
  recovery through Rs2 and the pin's 30 pF moved every compare after the
  first by about 0.15 code at tt (run M7). The kickback dummies MKR and MKF,
  now sized as the input pair (W 48, L 1), cancel the kick to within 0.01 code
  at tt and ff_hot.

.. list-table:: Share of each step left at the LATCH rise, comparator input, 30 samples (runs M5 and M6)
   :header-rows: 1

   * - corner
     - previous
     - now
   * - tt
     - -4.4 to 12.8 %
     - -0.7 to 0.6 %
   * - ss_cold
     - -11.2 to 26.0 %
     - 0.9 to 2.3 %
   * - ff_hot
     - -10.5 to 15.6 %
     - -0.8 to 0.8 %

On the drawn core with the lvt fast-start switch (run M8) the share left at
the LATCH rise is -0.7 to 0.7 % at tt, -0.3 to 1.0 % at ss_cold and -0.8 to
0.8 % at ff_hot over every step of the 300 searches, under a hundredth of a
code on any decision (``tclsh scripts/settling.tcl`` on each record).

In runs M5 and M6 what was left at ss_cold was the bias node itself. BIAS reaches G through the
held fast-start switch, which is in subthreshold at ss_cold (about
3.75 kohm), so G's 15 pF draws a slow tail from Ms's gate for 60 ns after
each step. It puts the decision after an 8-code step 0.13 code off and the
last one at most 0.02 code off. It goes when the fast-start switch conducts at
every corner, which the wake's rework requires anyway (the design review,
DR23).

The fast-start switch during the search (DR18)
----------------------------------------------

Run M2 against the same ten samples of run M1 at ss_cold:

.. list-table::
   :header-rows: 1

   * - sample
     - code, clean
     - trimmed mA, clean
     - code, HOLD low
     - trimmed mA, HOLD low
   * - 1
     - 22
     - 2.0093
     - 22
     - 2.0092
   * - 2
     - 25
     - 2.0067
     - 25
     - 2.0080
   * - 3
     - 24
     - 2.0658
     - 24
     - 2.0672
   * - 4
     - 26
     - 2.0453
     - 26
     - 2.0456
   * - 5
     - 24
     - 2.0350
     - 24
     - 2.0364
   * - 6
     - 27
     - 2.0141
     - 27
     - 2.0143
   * - 7
     - 25
     - 2.0405
     - 25
     - 2.0419
   * - 8
     - 24
     - 1.9676
     - 24
     - 1.9689
   * - 9
     - 28
     - 2.0492
     - 28
     - 2.0497
   * - 10
     - 24
     - 2.0595
     - 24
     - 2.0609

Every code is the same, and the currents differ by at most 1.4 uA. The core
current (M1) lacks 17 to 18 % of each step at the LATCH rise with HOLD and 35
to 36 % without it (``tclsh scripts/settling.tcl RECORD -vector core``,
sample 1 of both runs). So holding the switch does what DR9 meant for M1's
gate behind Rb, but the comparator never judges M1. It judges Ms, whose gate
is BIAS ahead of Rb, and the slow node on that path was the comparator's
replica filter, as above.

Figures of run M1
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - untrimmed mA, mean and sigma
     - code, range
     - code sigma
     - code mean -3 to +3 sigma
     - trimmed mA, worst
     - trimmed sigma, mA
     - TRIM_FAIL
   * - tt
     - 100
     - 2.0330, 0.0479
     - 10 to 19
     - 1.72
     - 9.42 to 19.76
     - 2.0740
     - 0.0308
     - 0
   * - ss_cold
     - 100
     - 1.7864, 0.0498
     - 18 to 30
     - 2.31
     - 16.93 to 30.77
     - 2.0880
     - 0.0337
     - 0
   * - ff_hot
     - 100
     - 2.3569, 0.0486
     - 2 to 9
     - 1.39
     - 1.39 to 9.71
     - 1.9256
     - 0.0308
     - 0

All 300 searches of the previous circuit ended inside 1.9 to 2.1 mA without
TRIM_FAIL. The worst were 2.0880 mA (+4.4 %) at ss_cold and 1.9256 mA (-3.7 %)
at ff_hot, so the 4 % aimed at was missed at ss_cold, and the code's mean plus
three sigma reached 30.77 there. The untrimmed current is the core current at
code 16, with the half cell off and the fast-start switch held, over the
200 ns before the first compare. The trimmed current is read over the last
200 ns of the record, with the half cell on.

Figures of runs M8 and M9
-------------------------

Run M8: ``make mismatch`` (``signoff sim signoff/lna.toml trim --corner
tt,ss_cold,ff_hot --samples 100 -j 5``) on 2026-12-26 at commit c608681, with
lna_core extracted from its drawing (Ms and Msc as four units each, the Kelvin
tap, Cex, the gate resistance), the pad load, and the other blocks from their
schematics, Ls's DC resistance at its nominal 1.57 ohm.

Run M9: a copy of the same commit with Ls's DC resistance at half of its
900 MHz loss (``ls_dc_ohm`` = 1.0745 ohm in ``spice/lna_top.spice``),
``signoff sim signoff/lna.toml trim --corner ss_cold --samples 100 -j 3`` on
2026-12-26. The copy lives outside the repository.

.. list-table::
   :header-rows: 1

   * - run, corner
     - samples
     - untrimmed mA, mean and sigma
     - code, range
     - code sigma
     - code mean -3 to +3 sigma
     - trimmed mA, worst
     - trimmed sigma, mA
     - TRIM_FAIL
   * - M8, tt
     - 100
     - 2.0787, 0.0434
     - 10 to 17
     - 1.41
     - 9.17 to 17.61
     - 2.0662
     - 0.0217
     - 0
   * - M8, ss_cold
     - 100
     - 1.8172, 0.0443
     - 18 to 26
     - 1.81
     - 16.88 to 27.76
     - 2.0744
     - 0.0211
     - 0
   * - M8, ff_hot
     - 100
     - 2.4267, 0.0449
     - 1 to 7
     - 1.22
     - 0.78 to 8.08
     - 1.9299
     - 0.0240
     - 0
   * - M9, ss_cold, half the DC resistance
     - 100
     - 1.8172, 0.0443
     - 18 to 26
     - 1.81
     - 16.88 to 27.76
     - 2.0728
     - 0.0211
     - 0

All 300 searches of run M8 ended within 4 % of 2.0 mA, from 1.9299 mA
(-3.5 %, ff_hot) to 2.0744 mA (+3.7 %, ss_cold), every one with TRIM_DONE and
none with TRIM_FAIL. The trimmed sigma fell from 1.5 to 1.7 % of 2.0 mA in run
M1 to 1.1 to 1.2 %. The lowest sense drop was 419.5 mV (ff_hot). Run M9 ended
on the same codes in every sample, and its worst search moved from 2.0744 to
2.0728 mA, so the coil's DC resistance no longer reaches the trimmed current.

The summary of run M8 fails at ff_hot: the code's mean minus three sigma is
0.78, below the 2 that the code row asks for, and one sample ended on code 1.
The DAC's fixed part then went from 96 to 94 units, which puts every code one
higher, and the code row is met over 30 samples at every corner and crossing
on that circuit (run C14 in the record Crossings). ``make mismatch`` has not
been run on it.
