Mismatch
========

The trim search must end within 1.9 to 2.1 mA for every device, and its code
must have room on both sides. ``make mismatch`` runs the trim bench (the whole
search in one transient, every analog block on transistors with mismatch, the
search's RTL in Icarus through d_cosim) over 100 mismatch samples at tt,
ss_cold and ff_hot, outside CI, and its summary script
(``scripts/mismatch.tcl``) prints the figures below.

Runs
----

Run M1: ``make mismatch`` (``signoff sim signoff/lna.toml trim --corner
tt,ss_cold,ff_hot --samples 100 -j 4``) on 2026-12-25, at the circuit of this
commit, with lna_core extracted from its layout and the other blocks from their
schematics. Its summary was printed again by ``tclsh scripts/mismatch.tcl`` of
this commit, which reads the untrimmed current before the first compare.

Run M2: a copy of the project with lna_wake's HOLD tied to VSS in
``spice/lna_top.spice`` (so the fast-start switch is not held during the
search), ``signoff sim signoff/lna.toml trim --corner ss_cold --samples 10
-j 1`` on 2026-12-25, same circuit otherwise. The copy lives outside the
repository.

Figures (run M1)
----------------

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

Every one of the 300 searches ended with TRIM_DONE and without TRIM_FAIL, and
every trimmed current lies within 1.9 to 2.1 mA: the worst are 2.0880 mA
(+4.4 %) at ss_cold and 1.9256 mA (-3.7 %) at ff_hot. The 4 % aimed at is
missed at ss_cold in this run of 100 samples. The trimmed current's sigma of
1.5 to 1.7 % comes from what the search cannot see (the match of the sense
copy Ms against M1, the ratio of the sense resistors and the comparator's
offset) on top of half a code of quantisation (0.8 %); this run does not
split it among them.

**Missed: the code's mean plus three sigma is 30.77 at ss_cold**, past the
DAC's 30, and one sample there needed code 30, one code short of the end
where the search raises TRIM_FAIL. The summary script therefore ends
non-zero. This is DR21's row, listed in ``signoff/pending`` with its
attempts in the crossings record.

The untrimmed current is the core current at the middle code (16), with the
half cell off and the fast-start switch held, over the 200 ns before the
first compare. The trimmed current is read over the last 200 ns of the record,
with the half cell on. The code's spread over 30 samples of the DC code at
every corner and at the five crossings is in the crossings record.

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

Every code is the same, and the currents differ by at most 1.4 uA. The bench
does carry the settling. ``tclsh scripts/settling.tcl RECORD -vector core``
on sample 1 of both runs gives the share of each DAC step that the core
current (M1) still lacks at the LATCH rise about 100 ns later, against its
value 196 ns after the step: 17 to 18 % with HOLD and 35 to 36 % without it.
So holding the fast-start switch
does what DR9 meant for M1's gate behind Rb. But the comparator never judges
M1: it compares the drop of the sense copy Ms, whose gate is BIAS ahead of Rb,
and that drop settles alike in both runs. The same script on the replica
drop (its default) shows that at the LATCH rise of the last trial it still
lacks 9 to 12 % of a one-code step (run M1: tt samples 2 and 3,
ss_cold samples 1, 4 and 6; run M2: ss_cold samples 1 and 4 alike), and after
a step that passes through a lower code on the way (26 to 25 through 24) it
lies 6 to 7 % of the step past its final value, low as well (run M1: tt sample
1, ss_cold samples 2, 3, 5, 7 and 8). Either way the replica drop reads low at the decision, so the last
decision leans towards keeping its bit by about a tenth of a code (about 0.16 %
of the current).

So the bench is right, and DR9's estimate was aimed at the wrong node: the
settling that reaches a decision is that of the sense path, which HOLD does not
touch. The lean is small against the trim row (a tenth of a code, against half
a code of quantisation), and it is the reason why the system bench's search
can differ from the DC search where a trial lies within a tenth of a code on
the side that clears the bit; it is listed in ``signoff/pending``.
