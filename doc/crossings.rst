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

lna_ref's own spread
--------------------

We enlarged lna_ref's matching devices where the dac_code stages showed the
spread, and kept the loop and the start-up within their rows. The stages at tt
give the split: IU carries 2.0 % sigma, of which the reference current (MPA)
is 1.7 %, the copy MPO to MPA 1.0 % and the output mirror 0.9 %, against 1.7 %
for the DAC with Mr. A regression of the reference current on the amplifier's
offset over the 30 samples puts 0.7 % on the offset and 1.5 % on the MPA to
MPB mismatch, so the amplifier pair and its load are not the large share.

Run C8 is this circuit before the change and run C9 after it, both
``tclsh scripts/crossings.tcl -j 3 -samples 30 mismatch report`` on
2026-12-26, with lna_core extracted from its layout. In C8, two samples at
ss_cold and one at ss_cold_rlow rested at about 45 % of the reference current
with the start-up released (VA and VB at 0.65 V, diodes off), so those two
rows are given without them.

.. list-table::
   :header-rows: 1

   * - corner
     - C8 mean
     - C8 sigma
     - C8 mean -3 to +3 sigma
     - C9 mean
     - C9 sigma
     - C9 mean -3 to +3 sigma
   * - tt
     - 13.78
     - 1.71
     - 8.66 to 18.89
     - 13.51
     - 1.58
     - 8.76 to 18.26
   * - ss_cold
     - 22.88 (28 samples)
     - 2.30
     - 15.97 to 29.79
     - 22.56
     - 2.13
     - 16.16 to 28.97
   * - ss_hot
     - 22.81
     - 1.96
     - 16.95 to 28.68
     - 22.20
     - 1.78
     - 16.87 to 27.53
   * - ff_hot
     - 4.75
     - 1.28
     - 0.91 to 8.59
     - 4.57
     - 1.20
     - 0.97 to 8.16
   * - ss_cold_rlow
     - 5.28 (29 samples)
     - 1.61
     - 0.43 to 10.12
     - 4.87
     - 1.46
     - 0.50 to 9.25
   * - ff_hot_lowvdd
     - 5.53
     - 1.30
     - 1.64 to 9.42
     - 5.12
     - 1.21
     - 1.49 to 8.75
   * - ff_cold_rhigh
     - 23.23
     - 2.20
     - 16.64 to 29.82
     - 23.23
     - 2.11
     - 16.89 to 29.57
   * - ff_hot_rhigh
     - 22.32
     - 1.80
     - 16.91 to 27.73
     - 22.18
     - 1.73
     - 16.99 to 27.37
   * - ss_hot_rlow
     - 5.20
     - 1.38
     - 1.06 to 9.34
     - 4.63
     - 1.24
     - 0.92 to 8.33

**Missed: C9 runs from 0.50 (ss_cold_rlow) to 29.57 (ff_cold_rhigh)**
against 2 to 29, so code_range fails at ss_cold_rlow, ff_hot, ff_hot_lowvdd,
ss_hot_rlow and ff_cold_rhigh. The start_released row holds (S at most
0.036 V over 270 samples) and no sample rests in either false state.

C9 draws different mismatch from C8, because the change removes CVG and adds
two transistors, so its sigmas move by the draw as well as by the change. Run
C10 keeps the device count of C8 and so draws the same mismatch: the same
sizes with CVG kept at 0.1 pF, RC at 26 squares and MSA still driven from S
(``signoff sim build/crossings/lna_crossings.toml dac_code --corner`` with all
nine, ``--samples 30 -j 3``, 2026-12-26).

.. list-table:: Code sigma over the same draws
   :header-rows: 1

   * - corner
     - C8
     - C10
     - change
     - C10 mean -3 to +3 sigma
   * - tt
     - 1.71
     - 1.38
     - -19 %
     - 9.66 to 17.93
   * - ss_cold
     - 2.30
     - 1.87
     - -19 %
     - 17.21 to 28.42
   * - ss_hot
     - 1.96
     - 1.47
     - -25 %
     - 18.04 to 26.86
   * - ff_hot
     - 1.28
     - 1.04
     - -19 %
     - 1.75 to 8.01
   * - ss_cold_rlow
     - 1.61
     - 1.31
     - -19 %
     - 1.14 to 9.02
   * - ff_hot_lowvdd
     - 1.30
     - 1.05
     - -19 %
     - 2.20 to 8.50
   * - ff_cold_rhigh
     - 2.20
     - 1.90
     - -14 %
     - 17.90 to 29.29
   * - ff_hot_rhigh
     - 1.80
     - 1.47
     - -18 %
     - 18.17 to 26.97
   * - ss_hot_rlow
     - 1.38
     - 1.05
     - -24 %
     - 1.68 to 7.95

The change cuts sigma by 14 to 25 % on the same draws, short of the 20 % at
six of the nine. With 30 samples a sigma is known to about 13 %, which is why
C9 and C10 differ as much as they do. The means have also moved apart since
run C3, because the Kelvin tap in lna_core put the low corners at 4.6 to 5.3
and the high ones at 22.2 to 23.6. In C10, ss_cold_rlow (mean 5.08) may spend
3.08 codes on three sigma and spends 3.93, and ff_cold_rhigh (mean 23.60) may
spend 5.40 and spends 5.69. The DAC with Mr is now the larger share at every
corner (1.4 to 2.1 % against 1.1 to 1.6 % for IU in C10).

What changed in lna_ref:

- MPA, MPB and MPO at W 16, L 8 (four times the area, the same W/L), which
  halves the copy and the MPA to MPB mismatch. CVG is gone, because the three
  gates now carry more than its 1 pF.
- The output mirror's cascodes MNIC, MNUC and MNCC at W 8, L 1. MNU runs near
  the edge of saturation (MU 0.15 V against a Vdsat of 0.17 V at tt), so the
  cascodes' Vgs mismatch reached IU. The mirror's share fell from 0.94 to
  0.67 %.
- R1B 5 % short of R1A in place of 2 %, with R1A at 598 and R0 at 62
  squares, which keeps IU at 63.9 uA at tt and flat within 0.2 % from -40 to
  85 C at ss. At 2 %, an MPA to MPB mismatch of about 2.3 % cancelled the
  skew and let the loop rest at half current with the diodes off (the C8
  samples above).
- MSA is driven by R1 through a new inverter (MSBP, MSBN) in place of S. With
  a stronger MSH (attempt 17 below) S rested near 0.9 V at ss_hot_rlow, MSA
  was then half on, and MPST held VG high against the amplifier.

Attempts on lna_ref
~~~~~~~~~~~~~~~~~~~

Each attempt is a copy of lna_ref with one change, run with ``signoff sim
build/crossings/lna_crossings.toml dac_code --corner tt --samples 30 -j 3``
and ``signoff sim signoff/lna.toml startup refloop --corner
tt,ss_cold,ss_hot,ff_hot -j 3`` on 2026-12-26. Every copy keeps the device
count except attempt 19, so the code sigma compares with the 1.71 of C8 at tt. Phase margin and
start-up are the worst of the four corners.

.. list-table::
   :header-rows: 1

   * - attempt
     - code sigma, tt
     - phase margin, deg
     - start-up to 5 %, ns
   * - C8, as it was
     - 1.71
     - 54.6
     - 212.2
   * - 9. MPA, MPB, MPO at four times the area
     - 1.51
     - 64.3
     - 303.5
   * - 10. amplifier load MPL1, MPL2 at four times the area
     - 1.66
     - 36.1
     - does not settle
   * - 11. amplifier pair MNA, MNB at four times the area
     - 1.71
     - 22.2
     - does not settle
   * - 12. output mirror at four times the area
     - 1.66
     - 58.5
     - does not settle at three corners
   * - 13. the output mirror's cascodes at four times the area
     - 1.57
     - 55.5
     - 226.1
   * - 14. MPA, MPB, MPO at W/L 0.5 and the same area
     - 1.69
     - no crossing at ss_cold
     - does not settle
   * - 15. 9 with 13, CVG at 0.1 pF, RC at 26 squares
     - 1.38
     - 56.1
     - 253.9
   * - 16. 15 with the pair at 2.25 times the area
     - 1.37
     - 42.3
     - does not settle
   * - 17. 15 with MSH at W 16
     - 1.38
     - 56.1
     - 268.0
   * - 18. MPA family at W/L 1 and twice the area
     - 1.35
     - 36.7
     - does not settle
   * - 19. 20 kohm in the sources of MPA, MPB, MPO and the load
     - 1.51
     - 42.0
     - 282.9, and the loop lost at ss_cold

The load and the pair cost phase margin and gave little, because their
offset is the smaller share. The output mirror's gate line G is slow already
(3 pF against MNI's 75 uS), so more area there stretches IU's settling.
Attempt 17 removed most of IU's overshoot at ss_hot (VG held at 0.77 V, the
final level, against 0.66 V through the weaker MSH), but at all nine corners
it left one sample at ss_cold and three at ss_hot_rlow in the start-up's
second state. Attempt 19 adds devices and so draws new mismatch, and lost the
loop at ss_cold in several samples.

The row stays in ``signoff/pending``. Closing it needs the DAC with Mr below
about 1.2 % sigma, or a narrower spread of the means over the resistor corner.

Rows after the change
~~~~~~~~~~~~~~~~~~~~~

Run C11 is ``signoff sim signoff/lna.toml startup refloop --corner
tt,ss_cold,ss_hot,ff_hot -j 3`` and ``signoff sim signoff/lna.toml wakeup
drift`` at the same corners, and run C12 is ``tclsh scripts/crossings.tcl -j 3
-benches startup,refloop,wakeup,powerdown benches``, both on 2026-12-26 at the
circuit of C9. Every row holds. Before the change the same benches gave 54.6
deg, 212.2 ns (startup), 214.4 ns (wake) and 1.28 % (wake_current) at the
locked corners.

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin, deg
     - start-up to 5 %, ns
     - wake, ns
     - core current error from 300 ns, %
   * - tt
     - 62.0
     - 182.2
     - 162.2
     - 1.21
   * - ss_cold
     - 54.3
     - 183.7
     - 218.9
     - 1.31
   * - ss_hot
     - 65.0
     - 243.7
     - 218.9
     - 4.38
   * - ff_hot
     - 68.2
     - 191.7
     - 124.4
     - 2.65
   * - ss_cold_rlow
     - 58.5
     - 168.5
     - 161.1
     - 0.89
   * - ff_hot_lowvdd
     - 68.2
     - 218.2
     - 146.7
     - 3.78
   * - ff_cold_rhigh
     - 55.7
     - 214.8
     - 162.2
     - 0.81
   * - ff_hot_rhigh
     - 64.7
     - 203.7
     - 172.2
     - 1.10
   * - ss_hot_rlow
     - 69.0
     - 233.1
     - 153.3
     - 3.42

IU now settles later (243.7 against 212.2 ns at ss_hot), and the one-shot's
timers were left as they were, so the core current at 300 ns is up to 4.38 %
off at ss_hot against the row's 5 %, and 6.5 % off at the end of the pulse at
ff_hot. The drift row gives 1.968 to 2.024 mA, the power at tt is 4.205 mW and
the power-down current at ff_hot 0.137 uA.

The merged circuit
------------------

Runs C13 and C14 are on the circuit that the design review's repairs left: the
drawn core with four sense units, the Kelvin tap, Cex and the gate resistance,
the pad and Cc's plate on RFIN, the reworked wake, the comparator's filters and
lna_ref at four times the mirror area. Runs C3 to C12 were taken while lna_core's
drawing still had one sense unit against the schematic's four, so the DC search
in them used the wrong sense ratio, and their means and sigmas do not carry
over.

Run C13: ``make crossings JOBS=6`` on 2026-12-26 at commit c608681, the
benches step (ac, noise, stability, startup, refloop, dac_sweep, comp_check,
wakeup, powerdown at the five crossings).

Run C14: ``tclsh scripts/crossings.tcl -j 6 -samples 30 mismatch report`` on
2026-12-26 at commit 8ecfa13, which differs from C13 only in the DAC's fixed
part (94 units against 96, one code higher everywhere).

.. list-table:: Rows at the crossings (run C13)
   :header-rows: 1

   * - row
     - ss_cold_rlow
     - ff_hot_lowvdd
     - ff_cold_rhigh
     - ff_hot_rhigh
     - ss_hot_rlow
   * - gain, lowest over the band (at least 18 dB)
     - 23.73
     - 22.93
     - 25.43
     - 24.28
     - 22.95
   * - NF, highest over the band (at most 4.0 dB)
     - 2.32
     - 3.58
     - 2.31
     - 3.69
     - 3.71
   * - S11, highest over the band (at most -8 dB)
     - -10.26
     - -10.43
     - -11.14
     - -10.65
     - -10.28
   * - wake to 1 dB, the worse case (at most 300 ns)
     - 163.3
     - 153.3
     - 164.4
     - 174.4
     - 152.2
   * - core current's error from 300 ns on (at most 5 %)
     - 0.89
     - 3.78
     - 0.75
     - 1.18
     - 3.37
   * - lowest Re(Zin), 1 MHz to 30 GHz (at least 0 ohm)
     - 0.172
     - 1.115
     - 0.885
     - 1.121
     - 1.010
   * - reference phase margin (at least 45 deg)
     - 58.5
     - 68.2
     - 55.7
     - 64.7
     - 69.0
   * - reference start-up to 5 % (at most 300 ns)
     - 168.5
     - 218.2
     - 214.8
     - 203.7
     - 233.1
   * - power-down current (at most 2 uA)
     - 0.003
     - 0.095
     - 0.004
     - 0.137
     - 0.011
   * - comparator's wrong decisions of eight at 1 %
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sense drop at nominal (the comparator bench), mV
     - 405.9
     - 432.1
     - 543.2
     - 576.2
     - 430.6

Every row is met at every crossing. The NF is the thinnest, 3.71 dB at
ss_hot_rlow against 4.0 dB, and misses the targets of the design review (the
pending row nf-targets). The core current at the one-shot's end is 4.5 to
6.1 % off at ff_hot_lowvdd and ss_hot_rlow, where lna_ref's current settles
last, and within 3.8 % from 300 ns on. The comparator bench's sense drop at
ss_cold_rlow is 405.9 mV at nominal current, just above the 400 mV that the
locked row asks at the four corners.

.. list-table:: The code's spread over 30 mismatch samples (run C14, against run C2)
   :header-rows: 1

   * - corner
     - mean
     - sigma
     - sigma in C2
     - change
     - mean -3 to +3 sigma
   * - tt
     - 13.75
     - 1.06
     - 1.88
     - -44 %
     - 10.56 to 16.94
   * - ss_cold
     - 22.54
     - 1.44
     - 2.48
     - -42 %
     - 18.22 to 26.87
   * - ss_hot
     - 22.35
     - 1.19
     - 2.06
     - -42 %
     - 18.77 to 25.93
   * - ff_hot
     - 4.99
     - 0.81
     - 1.46
     - -45 %
     - 2.56 to 7.42
   * - ss_cold_rlow
     - 5.17
     - 1.01
     - 1.78
     - -43 %
     - 2.14 to 8.20
   * - ff_hot_lowvdd
     - 5.54
     - 0.82
     - 1.48
     - -45 %
     - 3.08 to 8.00
   * - ff_cold_rhigh
     - 23.22
     - 1.39
     - 2.47
     - -44 %
     - 19.06 to 27.37
   * - ff_hot_rhigh
     - 22.35
     - 1.14
     - 2.01
     - -43 %
     - 18.94 to 25.75
   * - ss_hot_rlow
     - 5.04
     - 0.85
     - 1.50
     - -43 %
     - 2.49 to 7.59

The code_range row is met: the mean and three sigma lie within 2.14
(ss_cold_rlow) and 27.37 (ff_cold_rhigh) against 2 to 29, and every sigma is
42 to 45 % below run C2's, against the 20 % aimed at. The nominal code at tt is
13.75 against 14.94. The start_released row holds (S at most 0.037 V over the
270 samples). The draws differ from C2's, because the circuit has other devices,
so the change in sigma carries the draw's own spread of about 13 % at 30
samples. Against C2 the sense copy is four units, which the DC search judges
through the sense drops, and lna_ref's mirrors have four times their area. The
low end is thin: the resistor corner moves the means by 17 to 18 codes, which
leaves about 9 codes for the spread.
