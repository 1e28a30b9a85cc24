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

Both runs come from one ``make crossings JOBS=3`` on 2026-12-25, at the
circuit of this commit (lna_ref with MSV as nfet_01v8_lvt), with lna_core
extracted from its layout and the other blocks from their schematics.

Run C1, the benches: ``signoff sim build/crossings/lna_crossings.toml ac noise
stability startup refloop dac_sweep comp_check wakeup powerdown --corner
ss_cold_rlow,ff_hot_lowvdd,ff_cold_rhigh,ff_hot_rhigh,ss_hot_rlow -j 3``.

Run C2, the code's spread: ``signoff sim build/crossings/lna_crossings.toml
dac_code --corner tt,ss_cold,ss_hot,ff_hot,ss_cold_rlow,ff_hot_lowvdd,
ff_cold_rhigh,ff_hot_rhigh,ss_hot_rlow -j 3`` with 30 mismatch samples.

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
     - 124.4
     - 127.8
     - 154.4
     - 173.3
     - 182.2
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
     - 135.4
     - 168.2
     - 184.4
     - 172.8
     - 183.4
   * - power-down current (at most 2 uA)
     - 0.003
     - 0.095
     - 0.004
     - 0.137
     - 0.011

The targets set for the extracted core at the worst corner and crossing hold:
NF 2.89 dB against 3.0 dB, S11 -10.50 dB against -9.5 dB, gain 22.26 dB
against 20 dB and the wake 182.2 ns against 250 ns. The stretch NF of 2.5 dB is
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
     - 64.1
     - 58.5
     - 59.1
     - 65.3
     - 69.8
   * - wake from a settled power-down, ns
     - 111.1
     - 127.8
     - 154.4
     - 173.3
     - 175.6
   * - wake after the 40 ns EN-low pulse, ns
     - 124.4
     - 127.8
     - 153.3
     - 171.1
     - 182.2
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

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - mean
     - sigma
     - range
     - mean -3 to +3 sigma
     - runs past gmin stepping
     - highest S, V
   * - tt
     - 30
     - 14.94
     - 1.88
     - 11.80 to 18.96
     - 9.29 to 20.59
     - 0
     - 0.0158
   * - ss_cold
     - 30
     - 23.64
     - 2.48
     - 19.44 to 28.71
     - 16.21 to 31.08
     - 0
     - 0.0063
   * - ss_hot
     - 30
     - 23.38
     - 2.06
     - 19.90 to 27.66
     - 17.20 to 29.56
     - 0
     - 0.0150
   * - ff_hot
     - 30
     - 6.25
     - 1.46
     - 3.69 to 9.44
     - 1.87 to 10.64
     - 0
     - 0.0344
   * - ss_cold_rlow
     - 30
     - 7.06
     - 1.78
     - 4.05 to 10.76
     - 1.72 to 12.41
     - 0
     - 0.0059
   * - ff_hot_lowvdd
     - 30
     - 7.04
     - 1.48
     - 4.46 to 10.26
     - 2.61 to 11.46
     - 0
     - 0.0158
   * - ff_cold_rhigh
     - 30
     - 23.88
     - 2.47
     - 19.80 to 29.19
     - 16.47 to 31.28
     - 0
     - 0.0177
   * - ff_hot_rhigh
     - 30
     - 22.94
     - 2.01
     - 19.65 to 27.30
     - 16.91 to 28.96
     - 0
     - 0.0365
   * - ss_hot_rlow
     - 30
     - 6.66
     - 1.50
     - 3.99 to 9.78
     - 2.17 to 11.16
     - 0
     - 0.0143

No DC operating point needed more than gmin stepping at any corner or
crossing, ff_cold_rhigh included, where the first cut's dac_sweep runs fell
back to ngspice's transient operating point. The start-up node S sits below
0.04 V in every sample (row start_released, at most 0.1 V), so no sample
rests in the start-up's second state (the failure notes, "A second operating
point in the reference's start-up").

**Missed: the code's mean plus three sigma passes 30 at ss_cold (31.08) and
at ff_cold_rhigh (31.28)**, the two corners with slow or cold devices and
high resistors, so the code_range row fails there and run C2 ends non-zero.
The other seven hold. The spread of the two ends together (16.6 codes between
the means of ss_cold and ss_cold_rlow, plus three sigma on each side, 12.8)
needs 29.4 of the 29 codes from 1 to 30, so centring the code alone cannot
close it; the spread itself must narrow.

The sigma depends on the draw: the same circuit before MSV became lvt, which
changes every later mismatch draw, gave 1.21 codes at tt and 1.60 at ss_cold
(28.31 at ss_cold and 28.42 at ff_cold_rhigh, 30 samples each, 2026-12-25),
against 1.88 and 2.48 here. The circuit sits at the edge rather than over it
by a margin. The stages of the dac_code bench at tt (run C2) give the shares
of the core current's 3.0 % sigma at code 16: the reference current 2.2 %
(its amplifier's offset 1.34 mV at 1.1 % a millivolt), the copy into the
output mirror 1.2 %, the output mirror 0.9 %, and the DAC with the replica
mirror in the drawn core 2.3 %.

Attempts recorded on this row:

1. The first cut's lna_ref sizes gave 9 % sigma; larger amplifier, mirror and
   DAC diode devices gave 2.7 % (the failure notes, "Reference mismatch and
   the trim range").
2. The reference made flat over temperature, 24 emitters in QB and an
   nfet_01v8 output mirror: mean plus three sigma 29.11 at ss_cold over 30
   samples on the schematic core (the failure notes, "Reference spread over
   the corners"), and the figures above on the extracted core.
3. A copy with four times the area in lna_ref's amplifier pair, its load,
   MPA, MPB, MPO and the output mirror (``signoff sim dac_code --corner
   ss_cold,tt --samples 30``, 2026-12-25, not adopted): the amplifier's
   offset fell to 0.72 mV and the code's sigma to 2.12 at ss_cold and 1.64 at
   tt, and the mean plus three sigma was still 30.06 at ss_cold, because the
   DAC with the replica mirror (2.7 % at ss_cold) is the larger share.

The row stays in ``signoff/pending``. The next step is the DAC's unit
devices (0.5 x 1 um) and the replica mirror Mr in the drawn core, together
with the larger reference devices of attempt 3.
