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
error rather than a figure. The four corners give codes 6 to 23, but a
mismatch run of this bench at ss_cold could reach that end (see DR21 in the
design review).

The model's NF (model.nf_max_db) comes from .noise with the logic held still.
ngspice has no periodic noise analysis, so the noise of the clocked parts (the
comparator and the logic) is an estimate from .noise of their static state.

Model figures
-------------

From `signoff sim signoff/lna.toml model --corner tt,ss_cold,ss_hot,ff_hot
-j 2` on 2026-12-25 (run M1), on the circuit of this commit.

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
     - 6
   * - model gain at 900 MHz, dB
     - 26.259
     - 26.201
     - 25.376
     - 25.897
   * - transistors' gain at 900 MHz, dB
     - 26.221
     - 26.172
     - 25.341
     - 25.862
   * - gain error at 800 MHz, dB (model_gain_800)
     - -0.015
     - -0.018
     - -0.016
     - -0.008
   * - gain error at 900 MHz, dB (model_gain)
     - 0.038
     - 0.029
     - 0.035
     - 0.036
   * - gain error at 1000 MHz, dB (model_gain_1000)
     - -0.019
     - -0.016
     - -0.023
     - -0.019
   * - IIP3, dBm
     - -8.44
     - -8.65
     - -8.65
     - -7.49
   * - P1dB, dBm
     - -18.05
     - -18.26
     - -18.26
     - -17.11
   * - NF, highest over 800 to 1000 MHz, dB
     - 2.31
     - 1.82
     - 2.97
     - 2.68
   * - wake to within 1 dB of the settled gain, ns
     - 91
     - 270
     - 225
     - 114
   * - wall time of the corner, minutes
     - 3.5
     - 3.3
     - 3.2
     - 2.7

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

Planted fault of the model
--------------------------

The circuit fault tank_cap_doubled (``tests/faults/tank_cap_doubled.patch``)
enters the tank's Cadd as 14 x 28 um in place of 14 x 14 um. The gain row
catches it on the ac bench: a patched copy gave 16.42 dB at tt and 14.46 dB at
ss_hot (``signoff sim signoff/lna.toml ac --corner tt,ss_hot``, 2026-12-25).
``make model`` at tt on the clean worktree and on a patched copy, run side by
side on 2026-12-25 (3.4 minutes each), shows the fitted model following the
circuit:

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
