Design review
=============

The plan was reviewed before any design work, from the specification and the
plan alone, by working concrete cases through it and recomputing its budgets.
The plan carries every fix. The table gives each failing case, how serious it
is, what was changed, and the bench or test that keeps it covered. Benches are
the decks under ``benches/`` run by ``signoff run signoff/lna.toml``, and logic
test cases are those of the logic bench under ``tests/logic``, which the
``logic`` bench of the same run judges.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 26 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - The half-LSB cell stayed on during the comparisons. A target at code
       16.3 then compared as 16.5, lost the bit and ended at 15, so every
       result sat 0.5 to 1.5 LSB low (to -2.4 %) and the trim budget reached
       6.2 %.
     - The half cell is on in operation and off for the whole search (HALF),
       which puts the result within half an LSB.
     - ``trim`` bench (core_ma at every corner and sample); logic test cases
       with the target between two codes
   * - DR2
     - serious
     - The 2 mA core current drops 3 mV in the series loss of Ls, so M1 ran
       about 3 % below ten times Ms, an error the trim cannot see. With DR1 the
       typical corner gave 1.897 mA.
     - Mr, Ms and the boost units carry 17 ohm source resistors, ten times the
       coil model's 1.8 ohm loss.
     - ``trim`` bench, core_ma at every corner
   * - DR3
     - serious
     - With Cex half of the loop capacitance, the MIM corners moved the input
       resonance to 871 and 930 MHz. S11 reached -6.6 dB at 800 MHz (ff_hot) and
       -7.1 dB at 1000 MHz (ss_hot), and the tank shift left 18.0 dB of gain.
     - Both networks are sized at the MIM corners. With M1 at L = 0.35 um its
       own Cgs carries most of the loop capacitance and Cex is 0.21 pF, so the
       MIM shift moves the resonance by under 1 %.
     - ``ac`` bench at every corner; the cap-low and cap-high crossings outside CI
   * - DR4
     - serious
     - The gate node (Cc and Ct, up to 14.7 pF) charged from the DAC's 0.2 mA
       alone. The RC one-shot ended at 80 to 90 ns with the gate 0.3 V short, so
       1 dB came at 340 ns (ff_hot) and 373 ns (ss, cold, res and cap low).
     - BOOST adds three Mr units and three DAC copies at the same current
       density, so about 0.8 mA charges the gate during the pulse, which starts
       from the reference's READY.
     - ``wakeup`` bench at every corner; the passive crossings outside CI
   * - DR5
     - serious
     - The logic did not see EN. EN falling after the first bit pulled Mr down,
       every later compare kept its bit and CODE ended at 01111 with TRIM_DONE
       high. TRIM_START with EN low wrote code 31 over a good code.
     - EN reaches the logic through a two-flop synchroniser. EN low aborts a
       search, restores the previous code and raises TRIM_FAIL, and TRIM_START
       is refused while EN is low.
     - logic test cases for EN falling mid-search, TRIM_START with EN low and
       RST_N mid-search
   * - DR6
     - serious
     - Rs2 tied VDD to the IREF pad, so a board that grounds the test pin drew
       0.5 mA in power-down at ff_hot, 250 times the 2 uA limit.
     - Rs1 and Rs2 reach their pins through matched series switches that close
       only during a search.
     - ``powerdown`` bench with IREF tied to VSS
   * - DR7
     - serious
     - The sense drop was 440 mV at nominal, which falls to 391 mV at ff_hot with
       low resistors and to 368 mV cold, under the 400 mV that the comparator
       needs.
     - Rs1 and Rs2 drop 480 mV at nominal.
     - ``trim`` bench, sense_min_mv at every corner and sample
   * - DR8
     - minor
     - After a short EN-low pulse (high 60 ns, low 40 ns, high again) the RC
       timing node was still charged, so the second one-shot was short and the
       gate settled through Rb in about 510 ns.
     - The timing node is discharged whenever EN is low.
     - ``wakeup`` bench, whose EN has that pulse before the measured edge
   * - DR9
     - minor
     - Behind Rb the Cc and Ct charge left 2 to 2.4 % of each DAC step after a
       100 ns clock, 0.3 LSB on the first steps, which a search without
       redundancy cannot correct.
     - The search holds the fast-start switch closed, so each step settles
       through Mr, and the first bit gets extra settle clocks.
     - ``trim`` bench
   * - DR10
     - minor
     - The noise budget counted 0.1 for coil and Rb losses where Lg, Ls and Rb
       come to 0.17 in noise factor.
     - The budget uses 0.17, and the noise is referred to 290 K.
     - ``noise`` bench (scripts/nf.tcl refers the source noise to 290 K)
   * - DR11
     - minor
     - The S11 bound on the input Q used 11 % of detuning, where the 800 MHz edge
       is 0.236, which needs a Q under 1.84 even when centred. The wake budget
       gave two release windows.
     - The bound and one release window (60 to 150 ns after READY) are corrected.
     - ``ac`` and ``wakeup`` benches

Second review
-------------

A second reading of the plan and the specification, without simulation, gave
three more cases. The shortest bench that shows each one was run, and all three
held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 26 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR12
     - serious
     - CODE was an output only. A code found on the tester was lost at the next
       reset or supply cycle, when RST_N set 16, and a receiver has neither the
       100 uA nor the clock to search again. At a true code of 24 the core
       then runs about 11 % low.
     - CODE_IN[4:0] and CODE_LOAD load a stored code through the flops'
       asynchronous set and clear, with no clock, and CODE_LOAD wins over
       RST_N.
     - ``restore`` bench (power-up, reset, load, wake) at every corner, rows
       restore and restore_code
   * - DR13
     - serious
     - The trim bench searched again at each corner's own temperature and
       supply, which hides the reference's drift after trim. With the first
       reference a code found at 27 C and 1.8 V left the core 5.5 % low at
       ss_hot.
     - The reference's resistors were reworked, and the code found at 27 C
       and 1.8 V is held at each corner.
     - ``drift`` bench at every corner, row trim_drift
   * - DR14
     - serious
     - With 30 pF on IREF behind the 4.8 kohm of Rs2 (144 ns) and a 200 ns
       settle, the pin was still low at the first comparison. Bit 4 was kept
       wrongly and the search ended at code 24, 10 % high, with TRIM_FAIL low.
     - IREF is specified for at most 30 pF. The sense switches close at the
       start, and the first comparison comes 16 clocks (1.6 us, eleven time
       constants) later.
     - ``trim`` and ``system`` benches, both with 30 pF on IREF

Review of the first cut and the drawn core's plan
-------------------------------------------------

The first cut, the plan for the drawn core and the faster sign-off run were
read again with hand calculations, and the first cut was run at five
crossings and from a settled power-down. Each case below was worked through
the design. Every fix is in it, but DR21's falls short at two corners and is
listed in ``signoff/pending``. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 26 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR15
     - serious
     - The extraction is capacitance only, so the DC drop of the source
       wiring never reaches a simulation. A 3 um met2 S1 bus of about 145 um
       fed from one end is 6 ohm, lifts M1's mean source by 4 mV and puts M1
       3.9 % under ten times Ms, which the trim cannot see.
     - S1 is met4 and met5 over the array, tapped at its centroid, 0.045 ohm
       effective. The source routes of Mr, Ms and the boost units are drawn
       at ten times that (0.444 to 0.447 ohm), so every mirror source sits as
       high as M1's.
     - ``make layout``, whose script prints each route's resistance from its
       squares; ``trim`` bench on the extracted core
   * - DR16
     - serious
     - A one-code allowance between the system bench's search and a DC search
       hides a real one-code error (1.3 % at ss_cold). The first DC search
       also followed another rule (core current nearest 2.0 mA, half cell
       on), and CODE_LOAD high into the transient would rewrite CODE with the
       DC code, so the distance was zero by construction.
     - The system bench searches at DC by the search's own rule (sense
       switches closed, fast-start held, half cell off, each trial judged by
       the two sense drops) on a second copy of the analog blocks, with
       CODE_LOAD low through the transient, and the distance must be zero.
     - ``system`` bench at every corner, row system_code; the lean of the
       last decision that can still part the two searches is in
       the record Mismatch and ``signoff/pending``
   * - DR17
     - serious
     - A model whose gain is fitted to the same corner's transistor gain can
       never miss its 900 MHz agreement, even when it is 0.55 dB and 0.94 dB
       off at 800 and 1000 MHz.
     - The model's parameters come from block runs (tank impedance, core gm
       and output admittance, input network), and none from the whole
       chain's gain, so its 900 MHz gain is a prediction, and the band edges
       are compared too.
     - ``model`` bench at every corner, rows model_gain, model_gain_800 and
       model_gain_1000 (errors -0.023 to +0.038 dB in run M1 of the README's
       Model section)
   * - DR18
     - serious
     - A trim bench that starts each decision from an operating point hides
       the settling of each DAC step (DR9) and of the IREF pin (DR14).
     - The trim bench runs the whole search in one transient on the logic's
       own clock, with the RTL in Icarus through d_cosim and every analog
       block on transistors.
     - ``trim`` bench; the recorded run with lna_wake's HOLD tied low, in
       the record Mismatch
   * - DR19
     - minor
     - Mr, Ms and the three boost units are single 11-finger units, so at
       most one of the five can sit on M1's centroid.
     - Ms, the only one whose match enters the trimmed current, sits on the
       centroid. Mr with one boost unit, and the other two boost units, sit
       in mirrored pairs at 24 um and 40 um either side.
     - ``make layout``, whose script prints each unit's offset from M1's
       centroid
   * - DR20
     - minor
     - At 900 MHz the core looks like 50 - j110 ohm, and 100 fF more at G
       lowers the input resonance by about 16 MHz and leaves S11 at -9.0 dB
       at 1000 MHz.
     - G runs on met4 below the array, away from D1 and BIAS, with about
       42 fF of wiring beyond the devices. The extracted G-S1 wiring of 38 fF
       lies across Cex, so Cex went from 10 x 10 um to 9 x 9 um.
     - ``ac`` bench on the extracted core at every corner, which prints G's
       extracted capacitance; the cap-high crossings in
       the record Crossings
   * - DR21
     - serious
     - The code for 100 uA moves mostly with the resistor corner and the
       reference's mismatch. Over 30 samples of the first cut it had a mean
       of 25.4 and a sigma of 2.57 codes at ss_cold, so the mean plus three
       sigma was 33.1, past the DAC, and one sample in 30 ended with
       TRIM_FAIL.
     - lna_ref's current is made flat over temperature (R1 / R0 about 9,
       within 0.1 % from -40 to 85 C at ss), so the code moves with the
       resistor corner alone. QB has 24 emitters against 8, so delta-Vbe is
       82 mV and a millivolt of amplifier offset moves the current by 1.1 %
       against 1.7 %. The output mirror is nfet_01v8 of 32 um2 units (0.8 %
       sigma against 1.2 % in lvt), with lvt cascodes for the headroom.
     - ``dac_code`` bench over 30 mismatch samples at every corner and
       crossing (``make crossings``), and the trim bench over 100 samples
       (``make mismatch``), recorded in the records Crossings and
       Mismatch; the fix falls short at ss_cold and at ff, 1.98 V, -40 C
       with res high, listed in ``signoff/pending``
   * - DR22
     - serious
     - The wakeup bench measured the wake after a 40 ns EN-low pulse only.
       From a settled power-down the gain reached 1 dB at 262 ns at ss_hot,
       against the 244 ns reported.
     - The wakeup bench measures both cases and prints the worse as
       settle_ns. lna_ref's start-up charges the 3 pF of output mirror gates
       through three more copies of MPO while it runs, READY follows the
       release within a few ns, and the one-shot that closes the fast-start
       switch lasts 66 to 112 ns over the corners and crossings. Worst wake on
       the extracted core 195.6 ns at ss_cold, from a settled power-down
       (signoff sim of the wakeup bench at the four corners and five
       crossings, 2026-12-25).
     - ``wakeup`` bench at every corner, which measures both cases and
       reports the worse; the wakeup bench at the crossings in
       the record Crossings
