Crossings
=========

The four locked corners pair slow devices with high resistors and fast devices
with low ones. The specification's operating range also allows the crossings
below, where a block can fail that holds at every locked corner. ``make
crossings`` runs each block's shortest bench once at each crossing, then the
DC code for 100 uA over 30 mismatch samples at every corner and crossing. It
runs outside CI, through a configuration written into ``build/crossings`` that
includes ``signoff/lna.toml`` and adds the crossings as corners, and ends with
the tables of its report step (``tclsh scripts/crossings.tcl report``).

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD
     - temperature
     - res and cap
   * - ss_cold_rlow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_lowvdd
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_rhigh
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_rhigh
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ss_hot_rlow
     - ss
     - 1.62 V
     - 85 C
     - low

The slow and cold crossing with res and cap both high is the locked ss_cold.
The logic supply VDDD follows VDD at every crossing.

Runs
----

Run C1, the benches: ``signoff sim build/crossings/lna_crossings.toml ac noise
stability startup refloop dac_sweep comp_check wakeup powerdown --corner
ss_cold_rlow,ff_hot_lowvdd,ff_cold_rhigh,ff_hot_rhigh,ss_hot_rlow -j 3``, from
``make crossings`` on 2026-12-25 at the design of this commit, with lna_core
extracted from its layout and the other blocks from their schematics.

Run C2, the code's spread: ``signoff sim build/crossings/lna_crossings.toml
dac_code --corner tt,ss_cold,ss_hot,ff_hot,ss_cold_rlow,ff_hot_lowvdd,
ff_cold_rhigh,ff_hot_rhigh,ss_hot_rlow -j 3`` with 30 mismatch samples, the
mismatch step of ``make crossings``, on 2026-12-25, same design.

Rows at the crossings (run C1)
------------------------------

Every row that the benches judge is met at every crossing. Figures are rounded
from the report.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_cold_rlow
     - ff_hot_lowvdd
     - ff_cold_rhigh
     - ff_hot_rhigh
     - ss_hot_rlow
   * - gain, lowest over the band (at least 18 dB)
     - 23.74
     - 23.11
     - 23.56
     - 22.26
     - 22.86
   * - NF, highest over the band (at most 4.0 dB)
     - 1.71
     - 2.70
     - 1.77
     - 2.89
     - 2.80
   * - S11, highest over the band (at most -8 dB)
     - -11.45
     - -10.50
     - -11.25
     - -10.72
     - -11.63
   * - S11 at 900 MHz, stretch (at most -10 dB)
     - -19.26
     - -19.45
     - -16.51
     - -17.33
     - -23.77
   * - NF, stretch (at most 2.5 dB)
     - 1.71
     - 2.70 (missed)
     - 1.77
     - 2.89 (missed)
     - 2.80 (missed)
   * - wake to 1 dB, the worse case (at most 300 ns)
     - 120.0
     - 136.7
     - 156.7
     - 186.7
     - 108.9
   * - lowest Re(Zin), 1 MHz to 30 GHz (at least 0 ohm)
     - 0.276
     - 0.401
     - 0.412
     - 0.357
     - 0.267
   * - reference phase margin (at least 45 deg)
     - 54.7
     - 64.6
     - 56.0
     - 64.4
     - 65.2
   * - reference start-up to 5 % (at most 300 ns)
     - 134.4
     - 163.6
     - 184.6
     - 164.8
     - 180.0
   * - power-down current (at most 2 uA)
     - 0.003
     - 0.095
     - 0.004
     - 0.137
     - 0.010

The targets set for the extracted core at the worst corner and crossing hold:
NF 2.89 dB against 3.0 dB, S11 -10.50 dB against -9.5 dB, gain 22.26 dB
against 20 dB and the wake 186.7 ns against 250 ns. The stretch NF of 2.5 dB is
missed at the three hot crossings, as at ss_hot; the stretch row has no
limit of the specification behind it. The thinnest figure is the lowest input
resistance, 0.27 ohm at ss_hot_rlow, where the snubber from S1 to VSS holds
the extracted core's input resistance positive above 6 GHz.

Figures that no row judges (run C1)
-----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_rlow
     - ff_hot_lowvdd
     - ff_cold_rhigh
     - ff_hot_rhigh
     - ss_hot_rlow
   * - DC code for 100 uA, typical devices (ac bench)
     - 7
     - 7
     - 23
     - 22
     - 6
   * - READY after EN, ns (startup bench)
     - 65.7
     - 67.9
     - 60.4
     - 77.7
     - 85.7
   * - wake from a settled power-down, ns
     - 110.0
     - 136.7
     - 156.7
     - 186.7
     - 108.9
   * - wake after the 40 ns EN-low pulse, ns
     - 120.0
     - 134.4
     - 154.4
     - 182.2
     - 102.2
   * - wrong comparator decisions of eight at 1 %
     - 0
     - 0
     - 0
     - 0
     - 0
   * - code nearest 2.0 mA in the DAC sweep
     - 7
     - 7
     - 23
     - 22
     - 6

The DC code of the first cut was 26 at ff_cold_rhigh on typical devices; with
the reference flat over temperature it is 23, and the codes at the crossings
sit near those of the locked corners with the same resistor corner.

The code's spread (run C2)
--------------------------

CODE_SPREAD_TABLE
