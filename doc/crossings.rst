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

Runs C1 and C2 come from one ``make crossings JOBS=3`` on 2026-12-25, at the
circuit of commit 93d9787 (lna_ref with MSV as nfet_01v8_lvt), with lna_core
extracted from its layout and the other blocks from their schematics. The
code row was then held to 1 to 30. The runs from C3 on follow under The code's
spread on this circuit.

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

The row stays in ``signoff/pending``. The next attempts follow under The
code's spread on this circuit.

The code's spread on this circuit
---------------------------------

The row is now held to 2 to 29, so that the mean and three sigma keep a code
inside the ends where a search raises TRIM_FAIL. The DAC's fixed part is 96
units in place of 94, so code 14 with the half cell is the nominal 2.0 mA,
which moves every code one down. The four sense units and the comparator's
changes (the record Mismatch) do not touch the DC code.

Run C3: ``tclsh scripts/crossings.tcl -j 2 -samples 30 mismatch`` on
2026-12-26, at the circuit of this commit with lna_core extracted from its
layout. The DC code has no sense current, so the drawing's single sense unit
does not bear on it. The run draws the same mismatch as run C2, so every mean
is exactly one code lower and every sigma the same:

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - mean
     - sigma
     - mean -3 to +3 sigma
   * - tt
     - 30
     - 13.94
     - 1.88
     - 8.29 to 19.59
   * - ss_cold
     - 30
     - 22.64
     - 2.48
     - 15.21 to 30.08
   * - ss_hot
     - 30
     - 22.38
     - 2.06
     - 16.20 to 28.56
   * - ff_hot
     - 30
     - 5.25
     - 1.46
     - 0.87 to 9.64
   * - ss_cold_rlow
     - 30
     - 6.06
     - 1.78
     - 0.71 to 11.41
   * - ff_hot_lowvdd
     - 30
     - 6.03
     - 1.48
     - 1.60 to 10.47
   * - ff_cold_rhigh
     - 30
     - 22.88
     - 2.47
     - 15.47 to 30.28
   * - ff_hot_rhigh
     - 30
     - 21.93
     - 2.01
     - 15.91 to 27.96
   * - ss_hot_rlow
     - 30
     - 5.66
     - 1.50
     - 1.16 to 10.16

**Missed: 0.71 at ss_cold_rlow and 30.28 at ff_cold_rhigh** against 2 to 29.
The span is centred, but 29.6 codes are needed for 27. In these 30 draws the
ends need 14 to 26 % less sigma.

Where the spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below use COPY, the crossings' configuration without lna_core's
layout entry, so that the core is simulated from its schematic, and the
previous circuit's runs use the netlists of commit 93d9787 in it. All are
from 2026-12-26.

- Run C4: ``signoff sim COPY dac_code --corner tt,ss_cold,ff_hot,
  ff_cold_rhigh,ss_cold_rlow --samples 100 -j 2``, previous circuit.
- Run C5: ``signoff sim COPY dac_code --corner`` with all nine, ``--samples
  30 -j 2``, this circuit with lna_ref's devices at four times their area.
- Run C6: the same as C5 on this circuit.
- Run C7: a deck outside the repository that reads the DAC's output from its
  switch currents, 100 samples at ss_cold on this circuit, with lna_core
  extracted and as a schematic.

The dac_code bench splits the core current at code 16 into IU, the current
that lna_ref delivers, and the core current per microampere of IU, which is
the DAC with the replica mirror in the core. Over 100 samples of the previous
circuit (run C4):

.. list-table::
   :header-rows: 1

   * - corner
     - IU sigma, %
     - core per IU sigma, %
     - code sigma
   * - tt
     - 1.78
     - 1.36
     - 1.42
   * - ss_cold
     - 2.22
     - 1.59
     - 1.98
   * - ff_hot
     - 1.53
     - 1.19
     - 1.05
   * - ss_cold_rlow
     - 2.04
     - 1.42
     - 1.38
   * - ff_cold_rhigh
     - 1.98
     - 1.66
     - 1.88

``sense_split`` splits the second share further (run M3 of the record
Mismatch): Mr against M1 is 1.28, 1.44 and 1.17 % at tt, ss_cold and ff_hot,
and the DAC's output against its diode 1.02, 1.21 and 0.88 %. So lna_ref sets
the larger share, not the DAC. Note that at ss_cold IU sits near 0.3 V, where
lna_ref's output mirror is close to leaving saturation, so part of the DAC
diode's mismatch shows up as a change of IU. The split between the shares
then moves with the draw while the total does not. Over 100 samples at
ss_cold (run C7) the extracted core gave IU 1.89 %, the DAC 1.41 % and Mr
against M1 1.58 %, and the schematic core 2.22, 1.08 and 1.35 %, with the
core current at 2.79 and 2.80 % in both. The attempts below therefore compare
whole codes over the same draws.

Attempts on this circuit
~~~~~~~~~~~~~~~~~~~~~~~~

Each copy keeps the device count, so it draws the same mismatch as the
circuit it starts from and the change in sigma is the change's own. Runs
``signoff sim COPY dac_code --corner ss_cold,ff_hot --samples 50 -j 2`` on
copies of the previous circuit's netlists edited outside the repository:

.. list-table:: Code sigma over the same 50 draws
   :header-rows: 1

   * - copy
     - ss_cold
     - ff_hot
     - cost
   * - previous circuit
     - 2.06
     - 1.10
     -
   * - 4. DAC units 1 x 2 um (four times the area)
     - 1.86 (-10 %)
     - 1.03 (-6 %)
     - IU 34 mV lower (0.245 V at ss_cold_rlow), IU's gate line four times as
       heavy
   * - 5. DAC units 0.7 x 1.4 um
     - 1.97 (-4 %)
     - 1.06 (-4 %)
     - IU 20 mV lower
   * - 6. Mr two units, the DAC output doubled
     - 1.97 (-4 %)
     - 1.04 (-5 %)
     - 0.36 mW more at tt, IU's gate line twice as heavy
   * - 7. attempts 4 and 6 together
     - 1.81 (-12 %)
     - 0.97 (-12 %)
     - both
   * - 8. four times the area in lna_ref (as attempt 3)
     - 1.51 (-27 %)
     - 0.85 (-23 %)
     - lna_ref only
   * - 8 with DAC units 0.7 x 1.4 um
     - 1.40 (-32 %)
     - 0.80 (-27 %)
     - as 5

In attempt 4 one sample at ss_cold is left out, where the operating point of
code 31 fell into the start-up's second state. A heavier IU line also delays
the wake. With DAC units of 0.8 x 1.4 um (2.2 times the area, IU within 5 mV
of today), the wakeup bench at ss_cold on the schematic core went from 154.4
to 195.6 ns, and the core current was still 1.69 mA at 500 ns against
2.01 mA, because IU came down later than the one-shot (2026-12-26). The DAC's
units therefore stay at 0.5 x 1 um and Mr at one unit.

Run C5 puts attempt 8 on this circuit at every corner and crossing, against
run C6 without it:

.. list-table::
   :header-rows: 1

   * - corner
     - sigma, this circuit (C6)
     - sigma, lna_ref at four times the area (C5)
     - change
     - C5 mean -3 to +3 sigma
   * - tt
     - 1.68
     - 1.27
     - -24 %
     - 10.41 to 18.04
   * - ss_cold
     - 2.30
     - 1.72
     - -25 %
     - 17.60 to 27.91
   * - ss_hot
     - 1.94
     - 1.47
     - -24 %
     - 18.01 to 26.81
   * - ff_hot
     - 1.24
     - 0.96
     - -23 %
     - 2.82 to 8.57
   * - ss_cold_rlow
     - 1.61
     - 1.19
     - -26 %
     - 2.78 to 9.94
   * - ff_hot_lowvdd
     - 1.26
     - 0.98
     - -22 %
     - 3.55 to 9.41
   * - ff_cold_rhigh
     - 2.21
     - 1.65
     - -25 %
     - 18.28 to 28.18
   * - ff_hot_rhigh
     - 1.80
     - 1.38
     - -23 %
     - 18.09 to 26.34
   * - ss_hot_rlow
     - 1.33
     - 1.02
     - -23 %
     - 2.85 to 8.96

Every sigma falls by 22 to 26 %, and the row would hold with 0.8 code to
spare at either end on the schematic core. Run C6 left out one sample at
ss_cold and one at ss_cold_rlow whose operating points fell into the
start-up's second state (node S at 0.82 and 0.87 V). The dac_code bench now
keeps the highest S over all its operating points, so the start_released row
catches such a sample rather than a wrong code. Note that the extracted core
sits 0.4 to 0.9 code above the schematic one (runs C3 and C6), and that referring the mirror's
sources to M1's source will move ss_cold about 0.7 code up and ff_hot about
0.6 code down (the record Mismatch, the mean of the Ms match), which leaves
little margin.

The row stays in ``signoff/pending``. It needs lna_ref's devices at about
four times their area. The DAC's unit area is the next step only if that
leaves the ends short.
