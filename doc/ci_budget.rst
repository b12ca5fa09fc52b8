CI budget
=========

.ci/run installs the virtual environment and runs the README's test command, ``make test``. Each stage prints its wall time as ``stage NAME: N s``. The table compares the stages with the budget of the architecture. The runs are ``HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run`` in a fresh clone of commit 599dd04 in /tmp, on six cores of this 8-core machine, and ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone of the same commit beside the shared folder, so that the lock check ran too. Both ran at the same time, each on its own cores.

.. list-table::
   :header-rows: 1

   * - stage
     - budget, 8 cores
     - measured, 6 cores
     - budget, 2 cores
     - measured, taskset -c 0,1
   * - install
     - 1 min
     - 37 s
     - 2 min
     - 37 s
   * - unit tests, 446 tests
     - 1 min
     - 50 s
     - 2 min
     - 52 s
   * - sources, source match, retarget, GDS, LEF, slice match and kit cell extraction
     - 2 min
     - 20 s
     - 3 min
     - 19 s
   * - characterisation, both corners
     - 5 min
     - 172 s
     - 17 min
     - 361 s
   * - pin track check
     - none set
     - 0 s
     - none set
     - 0 s
   * - signoff run central, slice and abutment array
     - 12 min
     - 119 s
     - 25 min
     - 221 s
   * - comparison tests, ``pytest -m built``
     - 1 min
     - 9 s
     - 3 min
     - 8 s
   * - total
     - 22 min
     - 407 s
     - 52 min
     - 698 s

A second pair of runs on commit cac7444 took 905 s under ``taskset -c 0,1``, with 452 s of characterisation and 328 s of sign-off, and 458 s on six cores. Two-core times on this machine moved by about a quarter between the two pairs.

The build stage holds two budget lines, sources, retarget and views, and extraction, so its budget is their sum. The budgets of characterisation and of the sign-off run are for all six central slices, and only ms_psbuf_2_s4 is built.

Characterisation
----------------

``python -m matchslice characterize`` runs one ngspice process a core, each with one thread, in stages that wait for the one before. Every transient drives all four bits. The table gives the decks of one corner and the CPU time that each kind took in the two-core run, from the ``decks`` list of build/char/CORNER/ms_psbuf_2_s4.json.

.. list-table::
   :header-rows: 1

   * - kind
     - decks a corner
     - transients a corner
     - CPU time, tt
     - CPU time, ss
   * - delay, slew, energy and capacitance
     - 4
     - 7
     - 74 s
     - 75 s
   * - leakage, 16 operating points
     - 1
     - none
     - 2 s
     - 2 s
   * - glitch search, coarse
     - 5
     - 5
     - 156 s
     - 161 s
   * - glitch search, two refinements
     - 5
     - 5
     - 90 s
     - 71 s
   * - glitch search, all four bits at the widest point
     - 2
     - 2
     - 28 s
     - 25 s
   * - total
     - 17
     - 19
     - 349 s
     - 334 s

A corner takes about 350 CPU seconds, three quarters of them in the glitch-expansion search. The two corners run side by side, so the stage takes about half their sum on two cores, and on six cores the stages that hold fewer decks than cores set its length.

The central slices still to come carry more arcs and searches than the buffer. The mux has three inputs a bit, each with its own delay tables and pulse widths, about three times the buffer. The four flip-flops add setup and hold tables of 3 by 3 points, at two or three sweep transients each, and clock pulse widths. Scaled from the buffer, the six slices would take about 35 minutes of characterisation on two cores against the 17 minutes budgeted, so the glitch search, the largest part here, is where time must come out before the mux is characterised.
