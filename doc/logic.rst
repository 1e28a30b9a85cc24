Trim logic
==========

lna_trim is checked in Icarus by ``scripts/logic.tcl`` (the logic bench) and
placed and routed by ``scripts/flow.tcl`` (the flow bench), both command benches
of ``signoff/lna.toml`` that run once, with no analog corner.

The logic bench (``tests/logic/tb_lna_trim.sv``) runs the search around
lna_model_bias with the nominal DAC and comparator. The values come from the
unit counts of ``xschem/lna_dac.sch`` and the sense ratio of the architecture:

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
   * - one DAC unit
     - 16 uA of core current
     - 125 units (code 15 with the half cell) make the nominal 2.0 mA
   * - fixed part
     - 94 units, 1.504 mA
     - code 0 is 0.75 of nominal
   * - code step
     - 2 units, 32 uA
     - code 31 is 1.25 of nominal
   * - half cell
     - 1 unit, 16 uA
     - on only while no search runs
   * - comparator threshold
     - 20 times IREF
     - M1:Ms of 10:4, Rs2 eight times Rs1
   * - decision after the LATCH rise
     - 10 ns
     - a budget, the same as the flow's

It searches every code with the threshold at five places inside the code's
step, and checks that the current left with the half cell on is within half a
step of 20 times IREF. It also covers IREF missing, too small and too large,
EN and RST_N falling at several points of a search, TRIM_START with EN low,
CODE_LOAD with the clock stopped, during a search, across the start edge and
against reset, and the timing of LATCH and of each trial code. The reset test
(``tests/logic/tb_lna_trim_reset.sv``) powers up with every input unknown, then
drives RST_N low and counts the output pins that are X or Z at any of five
checks, with the clock stopped low and high, running, and after the release.

Both run on the RTL and on ``build/logic/lna_trim.v``, the netlist of the
transistor benches, on the kit's functional cell models. The figures judged are
the sums over the two views. The RTL is the design, and the gates show what
the RTL's X handling hides, such as a flop without reset.

The flow bench runs the kit's stock OpenROAD flow (ORFS, platform sky130hd)
from the RTL on two cores, with the settings in ``flow/``, into build/flow (or,
under signoff, into the bench's own run folder). Note
that the flow synthesises the RTL itself, so the routed netlist is not the one
of the transistor benches.

- The corners are ss at -40 C and 1.60 V and ff at 100 C and 1.95 V, the
  slowest and fastest kit views at the ends of the operating range. The kit
  has no view above 1.95 V.
- The SDC derates cells and nets by 5 % early and late, and adds 0.25 ns of
  clock uncertainty.
- CMP may arrive 20 ns after the edge that raises LATCH, and every output must
  reach its analog block within 10 ns of the clock edge.
- EN and TRIM_START enter synchronisers, and RST_N, CODE_LOAD and CODE_IN reach
  the CODE flops' set and clear pins with no clock. Their paths into flops are
  bounded at 10 ns and have no hold check. A release of RST_N is safe on any
  edge, since every flop but the synchronisers then loads the value it holds
  in reset. A release of CODE_LOAD while idle is safe too, since each CODE
  flop's D then equals the loaded bit.
- The violations are the detailed router's and the antenna check's after the
  last routing pass. The flow writes no GDS here, so the kit's KLayout deck
  and LVS are not run on the routed logic.

Figures from ``signoff sim signoff/lna.toml logic --corner tt -j 1`` and
``signoff sim signoff/lna.toml flow --corner tt -j 1`` on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
   * - failed checks of the logic bench, RTL and gates
     - at most 0
     - 0
   * - outputs unknown after reset, RTL and gates
     - at most 0
     - 0
   * - routing and antenna violations
     - at most 0
     - 0
   * - worst setup slack
     - at least 0 ns
     - 5.596 ns (slow, output HALF)
   * - worst hold slack
     - at least 0 ns
     - 0.186 ns (fast, TRIM_DONE flop)

The logic bench takes about a second. The flow took 128 s of wall time
and 182 s of CPU time on two cores.
