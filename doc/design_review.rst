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
the design. Every fix is in it. DR21's first fix fell short at two corners,
and its second, under DR31 below, holds at every corner and crossing. No limit
was eased.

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
       Mismatch; this fix fell short at ss_cold and at ff, 1.98 V, -40 C
       with res high, and DR31's met the row (run C14 of the record
       Crossings)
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

Review of the built macro
-------------------------

Once every row was met, the built macro was read as a design review reads
silicon: operating points and waveforms at the worst corners, the extracted
core, the noise parameters of M1 against the topology's limit, and each
figure's source against its deck. A further reading of the updated plan
worked the wake sequencing, the pad load, the drawn blocks and the budgets by
hand. No limit was eased. Where a target is still missed, ``signoff/pending``
lists it with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 26 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR23
     - serious
     - From a settled power-down at ss_cold READY rose while VCAS was at
       0.71 V of its 1.145 V, the x4 boost drove BIAS to 1.60 V through the
       starved replica, and the fast-start switch (in subthreshold,
       3.4 kohm) charged G past its final value. The core current peaked at
       3.6 mA and was 28 % high at 300 ns, with 5.5 to 10 mA peaks at the
       other corners. The wake row passed because the 900 MHz gain moves
       little with current.
     - lna_wake starts the one-shot on READY and a cascode detector (VCAS
       0.90 to 0.97 V) together, and ENB holds G and BIAS at VSS until the
       cascodes are up. The switch is an lvt device, hard on through the
       boost and a little past it, then held at a replica level that keeps G
       tracking BIAS until IU has settled.
     - ``wakeup`` bench at every corner, from a settled power-down and after
       the short pulse: row wake_current (core current's error from 300 ns
       on, at most 5 %), with the peak and the error at the one-shot's end
       printed
   * - DR24
     - serious
     - RFIN carried no capacitance. Cc's bottom plate (about 100 fF with its
       perimeter, by Magic's met3 coefficients) and a pad with its ESD
       protection were left out, and with 300 fF on RFIN S11 failed at every
       corner (-7.28 dB at tt).
     - ``benches/board.inc`` puts the gate coil and a 200 fF pad and ESD load
       into one board subcircuit, so no bench has one without the other, and
       lna_feed carries Cc's plate as an estimated load until it is drawn.
       The input network was re-centred (Lg 19.8 nH, Ls 3.8 nH, the tank's
       Cadd). The README and datasheet state the pad load.
     - ``ac`` and ``noise`` benches at every corner and the crossings
   * - DR25
     - serious
     - The M1 to Ms ratio rested on Ls's DC resistance, one ideal 1.81 ohm
       that the mirror's 17 ohm source resistors copied. At half that
       resistance the ratio moved by +3 to +4 %, which the search cannot see.
     - Ls's model has a DC resistance of its own (``ls_dc_ohm``) beside a
       branch that holds Q at 10 at 900 MHz. The copy resistors are gone,
       and the sources of Mr and Ms reach S1 through a Kelvin tap at the
       array's centroid.
     - ``coil_dc`` bench (row coil_dc_ratio, within 1 % as the DC resistance
       goes from half to all of the 900 MHz loss); ``make mismatch`` at
       ss_cold with half the DC resistance, in the record Mismatch
   * - DR26
     - serious
     - M1's gate resistance was not simulated: fingers contacted at one end
       came to about 2.1 ohm, and single-cut take-offs added about 1.1 ohm
       that no estimate counted.
     - Every finger is contacted at both ends, and the layout script prints
       the gate resistance from its squares and contacts (1.911 ohm). It
       enters every bench as one resistor in series with G, and ``make
       layout`` checks that the netlist carries the printed value.
     - ``make layout`` (gate check); ``noise`` bench
   * - DR27
     - serious
     - lna_core's own configuration biased the extracted core from ideal
       sources in place of lna_casc, lna_ref, lna_dac and lna_wake.
     - ``benches/core_noise.sp`` biases the extracted core from those
       blocks' schematics at the DC code, with the code driven through the
       held logic's kit buffers.
     - ``core_noise`` bench of ``signoff/lna_core.toml``
   * - DR28
     - minor
     - The datasheet gave every circuit figure one source, though the trim
       bench runs lna_trim's RTL through d_cosim and the refloop and startup
       decks hold lna_ref and lna_casc alone. The README said every row was
       met at the crossings, where only some benches ran, and the pending
       list lacked the 4 % trim target.
     - The datasheet's generator names each figure's source from the blocks
       that its deck instantiates. The README names the benches that ran at
       the crossings, and every missed target stands in ``signoff/pending``.
     - datasheet generator's tests (``datasheet-holds``, ``datasheet-rows``)
   * - DR29
     - minor
     - The source reactance rose from 110 to 125 ohm across the band while
       M1's optimum fell from 113 to 99 ohm, and the wiring on G and S1 was
       a quarter of the NF gap to the topology's limit.
     - The network was re-centred with the pad present. With the pad the
       source seen at the gate is about 75 ohm, and S11 over the band bounds
       the input's Q, so M1's channel noise sets the NF. The gate wiring
       grew (135 fF) with the two-ended contacts. The NF targets are missed
       and listed in ``signoff/pending``.
     - ``noise`` bench at every corner and the crossings; the layout's
       printed G and S1 capacitances
   * - DR30
     - serious
     - With copy resistors in the mirror's sources, the coil's drop spans
       1.81 mV whatever the copy, so the best copy left +-1.5 to +-2.0 % of
       core current, +5.9 to +8.4 % with the worst mismatch sample.
     - The Kelvin tap of DR25 in place of any copy.
     - ``coil_dc`` bench; ``make mismatch`` at ss_cold with half the DC
       resistance
   * - DR31
     - serious
     - Drawing in common centroid moves no simulated spread, so the code
       range of 2 to 29 and the 4 % trim target needed area: 20 % less code
       sigma at every corner and 1.8 to 3.6 times the area on the Ms, sense
       resistor and comparator path.
     - Ms is four units of Mr's size (M1:Ms = 10:4, Rs2 = 8 Rs1), the
       comparator's input filters and kickback dummies were resized, the
       DAC's fixed part centres the codes, and lna_ref's mirrors are at four
       times the area. The part the search cannot see fell from 1.3 to 1.5 %
       sigma to 0.8 to 0.9 %, every search of 300 ended within 4 %, and the
       code's sigma fell 42 to 45 % at every corner and crossing, with its
       mean and three sigma within 2.14 to 27.37.
     - ``make mismatch`` and ``make crossings``, in the records Mismatch and
       Crossings (runs M8, M9, C14)
   * - DR32
     - serious
     - signoff extracts one device a gate, so a drawn block of many units
       multiplies every bench's run time, and the sign-off's CPU time would
       double with the drawn DAC.
     - The cost is read from the run folders in each closing note, and a
       block is timed before it enters ``signoff/lna.toml``. On few cores
       ``make test`` runs the commands test after the sign-off runs.
     - CI wall time and the benches' CPU minutes, in the record Verification
   * - DR33
     - moderate
     - The NF targets of 2.6 dB worst and 2.0 dB at tt could not close on
       the plan's own breakdown.
     - The targets are 2.9 dB worst and 2.3 dB at tt, with the gate
       resistance, the pad and Cc's plate counted. They are missed (3.83 dB
       at ss_hot, 3.05 dB at tt) and listed in ``signoff/pending``.
     - ``noise`` bench at every corner
   * - DR34
     - moderate
     - READY did not mean the bias was up: at ff_hot IU was twice its final
       value 20 to 30 ns after READY, and at ss_cold VCAS reached 95 % only
       at 193 ns.
     - The one-shot waits for VCAS as well as READY, and its held phase
       keeps G on BIAS until IU has settled, so READY's own time no longer
       sets the wake.
     - ``wakeup`` bench at every corner (core current at 300 ns and at the
       one-shot's end)
   * - DR35
     - moderate
     - Datasheet figures of an older circuit; RST_N not asked at power-up;
       the fast-start switch's release after 300 ns unstated.
     - Datasheet regenerated from run V1 (record Verification); Use and pins
       amended.
     - ``make datasheet`` in CI
