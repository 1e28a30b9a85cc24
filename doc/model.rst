Model
=====

``model/lna_model.sv`` is a real-number model of lna_top in SystemVerilog.
lna_model joins two parts:

.. list-table::
   :header-rows: 1

   * - module
     - contents
   * - lna_model_rf
     - voltage gain from the source's open-circuit voltage to RFOUT, NF, compression and the wake after EN
   * - lna_model_bias
     - core current against CODE and HALF, and the trim comparator with its decision delay

The gain is the product of three block transfers, each a rational function of
frequency: the input network's transfer to M1's gate-source voltage, the
core's transconductance into an AC-grounded output, and the impedance of the
load, which is the tank on its 50 fF mixer load in parallel with the core's
output admittance. Compression is a third-order term on the source voltage,
from which the model's IIP3 and P1dB follow. The NF is a parabola in
frequency. After EN rises the gain follows the core current, which starts
after a delay and settles with one time constant, and the gain goes as a
fitted power of that current.

Fit
---

The command bench ``model`` (``scripts/model.tcl``) fits every parameter at its
corner from block runs on that corner's netlist, with the extracted lna_core,
in two ngspice decks. Every block runs at the DC code, the code whose core
current lies nearest 2.0 mA in a search of operating points as in the ac bench
(``benches/dc_trim.inc``), which is not the logic's own search rule.

.. list-table::
   :header-rows: 1

   * - parameters
     - block run
     - deck
   * - IN_A0 to IN_B3, CORE_GM to CORE_I1
     - the analog blocks without the tank, output held at the tank's DC level, fed from the 50 ohm source through the gate coil: gate-source voltage and short-circuit output current, 750 to 1050 MHz
     - benches/model_ac.sp
   * - OUT_G0 to OUT_B3
     - the same blocks driven at the output
     - benches/model_ac.sp
   * - TANK_G0 to TANK_L_H
     - lna_tank alone on the 50 fF mixer load, carrying the core's DC current
     - benches/model_ac.sp
   * - NF_F0 to NF_F2
     - .noise of the whole chain, as the noise bench
     - benches/model_ac.sp
   * - FIXED_MA, UNIT_MA
     - DC sweep of the code over codes 1, 6, 11 to 31 with the half cell off
     - benches/model_ac.sp
   * - HALF_MA
     - the half cell on and off at the DC code
     - benches/model_ac.sp
   * - SENSE_RATIO
     - the two sense drops with the sense switches closed and 100 uA drawn from IREF
     - benches/model_ac.sp
   * - DECIDE_NS
     - LATCH to CMP, the mean of a rising and a falling decision three codes either side of the DC code, each 100 ns after its code step
     - benches/model_ac.sp
   * - GAIN_EXPONENT
     - transfer from the source to the core's output current four codes either side of the DC code
     - benches/model_ac.sp
   * - K3
     - 900 MHz tones of -40, -25, -20, -17 and -14 dBm available on the whole chain, those within 3 dB of the small-signal gain
     - benches/model_tran.sp
   * - WAKE_DELAY_NS, WAKE_EXCESS, WAKE_TAU_NS
     - core current after EN rises from a settled power-down
     - benches/model_tran.sp

No parameter is fitted to the whole chain's gain, so the model's gain at
900 MHz is a prediction. The same deck simulates the whole chain as the ac
bench does, only to compare. The script then runs the model in Icarus
(``model/lna_model_check.sv``) and prints the model's gain less the
transistors' at 900 MHz (model.gain_error_db, row model_gain) and at 800 and
1000 MHz (model.gain_error_800_db and model.gain_error_1000_db, project rows
held to the same 0.5 dB), with model.iip3_dbm and model.p1db_dbm (reported
rows). Every figure of this bench is the model's and is named model.*.

The decision and exponent fits step the code three and four codes either side
of the DC code, so a DC code below 4 or above 27 stops the bench with an
error rather than a figure. The four corners give codes 5 to 23, but a
mismatch run of this bench at ss_cold could reach that end (see DR21 in the
design review).

The model's NF (model.nf_max_db) comes from .noise with the logic held still.
ngspice has no periodic noise analysis, so the noise of the clocked parts (the
comparator and the logic) is an estimate from .noise of their static state.

Model figures
-------------

From the model bench of ``signoff run signoff/lna.toml`` at commit 7321da8 on
2026-12-26 (run V1 in the record Verification), one thread a corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - DC code
     - 14
     - 23
     - 23
     - 5
   * - model gain at 900 MHz, dB
     - 25.555
     - 26.657
     - 26.002
     - 24.222
   * - transistors' gain at 900 MHz, dB
     - 25.538
     - 26.646
     - 25.980
     - 24.205
   * - gain error at 800 MHz, dB (model_gain_800)
     - -0.028
     - -0.040
     - -0.028
     - -0.019
   * - gain error at 900 MHz, dB (model_gain)
     - 0.017
     - 0.011
     - 0.023
     - 0.017
   * - gain error at 1000 MHz, dB (model_gain_1000)
     - 0.010
     - 0.020
     - 0.003
     - 0.005
   * - IIP3, dBm
     - -7.25
     - -8.84
     - -8.39
     - -5.17
   * - P1dB, dBm
     - -16.86
     - -18.45
     - -18.00
     - -14.79
   * - NF, highest over 800 to 1000 MHz, dB
     - 3.05
     - 2.40
     - 3.82
     - 3.57
   * - wake to within 1 dB of the settled gain, ns
     - 161
     - 182
     - 203
     - 128
   * - wakeup bench's wake, the worse case, ns
     - 164.4
     - 221.1
     - 222.2
     - 126.7
   * - minutes of the corner's job
     - 3.8
     - 3.4
     - 3.5
     - 3.2

The model's NF is within 0.01 dB of the noise bench. No row compares the
model's wake with the transistors'. It is the time until the model's gain
stays within 1 dB of its gain at the DC operating point, with the gain
following the core current alone. It is shorter than the wakeup bench's at
ss, by 39 ns at ss_cold and 19 ns at ss_hot, so it is not a bound on the wake.

Planted fault of the model
--------------------------

The circuit fault tank_cap_doubled (``tests/faults/tank_cap_doubled.patch``)
enters the tank's Cadd as 11.6 x 23.2 um in place of 11.6 x 11.6 um. The gain
row catches it on the ac bench: in the faults of run V1 the patched copy's gain
fell to 16.96 dB at ss_hot, and was 19.93 dB at its best corner.

The model was checked against the same fault on the circuit of 2026-12-25,
before the pad, Cc's plate and the gate resistance, when Cadd was 14 x 14 um
and the fault 14 x 28 um. ``make model`` at tt on the clean worktree and on a
patched copy, run side by side on 2026-12-25 (3.4 minutes each), showed the
fitted model following the circuit. It has not been run on this circuit, so
the clean column is not this circuit's:

.. list-table::
   :header-rows: 1

   * - figure
     - clean
     - patched
   * - TANK_C_F, pF
     - 0.445
     - 0.841
   * - model gain at 800 / 900 / 1000 MHz, dB
     - 27.06 / 26.26 / 23.03
     - 23.35 / 19.73 / 16.41
   * - gain error at 800 / 900 / 1000 MHz, dB
     - -0.015 / 0.038 / -0.019
     - -0.007 / 0.022 / -0.012
   * - K3, 1/V^2
     - -23.3
     - -3.2
   * - IIP3, dBm
     - -8.44
     - 0.21
   * - P1dB, dBm
     - -18.05
     - -9.42
