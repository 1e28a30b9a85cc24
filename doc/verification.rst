Verification
============

What CI runs
------------

``.ci/run`` installs the Debian packages that the project uses (Tcl with
tcllib, make, patch, coreutils, gnuplot), checks that every other tool is on
the machine, and calls ``make test``, then prints ``signoff/pending``.
``make test`` runs, in order:

- ``make build``: the netlists from xschem, the trim logic through Yosys and
  its SPICE on the kit's cells,
- ``make tcltest``: the tcltest suite of ``scripts/``,
- ``make logic-test``: the logic bench and the reset test in Icarus, on the RTL
  and on the gates,
- ``make layout``: lna_core drawn, Magic's full DRC, the kit's KLayout deck,
  netgen LVS, the extraction and the gate resistance check,
- ``signoff run signoff/lna.toml`` and ``signoff run signoff/lna_core.toml``
  side by side, each with its planted faults,
- the commands test, every ``make`` command of the README: beside the sign-off
  runs at nice 10 on 8 cores or more, after them on fewer,
- ``make datasheet`` on the sign-off runs, last.

Any failure fails the test.

What it costs
-------------

CI's run of commit 7321da8 passed in 1060 s (17.7 minutes) on 8 cores.

Run V1: ``make build layout`` and then the two ``signoff run`` side by side,
in a clean clone of commit 7321da8 on 8 cores with nothing else running,
2026-12-26. It took 1176 s (19.6 minutes). The layout took 19 s, the run of
lna_core 37 s, the rows of lna 1093 s and its three faults 63 s. Both runs
ended SIGNOFF PASS.

Each job of a bench is one ngspice or Icarus thread at one corner or sample.
The table gives, from the run folders of V1, the minutes from each job's deck
to its last output summed over the bench's jobs, and the longest job. With up
to nine jobs on eight cores these are at least the CPU minutes.

.. list-table:: The jobs of ``signoff run signoff/lna.toml`` (run V1)
   :header-rows: 1

   * - bench
     - jobs
     - minutes, all jobs
     - minutes, longest job
     - started, minutes into the run
   * - system
     - 4
     - 48.3
     - 12.8
     - 5.7
   * - trim
     - 40
     - 25.4
     - 0.8
     - 0.7
   * - wakeup
     - 4
     - 15.8
     - 4.2
     - 0.6
   * - model
     - 4
     - 13.9
     - 3.8
     - 6.3
   * - restore
     - 4
     - 5.5
     - 1.5
     - 10.4
   * - power
     - 1
     - 2.0
     - 2.0
     - 5.7
   * - flow
     - 1
     - 1.8
     - 1.8
     - 9.8
   * - ac, noise, powerdown, coil_dc, drift, stability, startup, refloop, logic
     - 30
     - 5.3
     - 1.1
     - 0.4

The rows take 118 job-minutes. The system bench's four corners set the wall
time: they start once the trim, wakeup and earlier jobs have taken the cores,
and run on alone for the last six minutes.
