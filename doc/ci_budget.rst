CI budget
=========

.ci/run installs the virtual environment and runs the README's test command, ``make test``. Each stage prints its wall time as ``stage NAME: N s``. The table compares the stages with the budget of the architecture. The runs are ``HOME=$(mktemp -d) bash .ci/run`` in a fresh clone of commit 8009272 on this 8-core machine, and the same command under ``taskset -c 0,1`` in a fresh clone beside the shared folder, so that the lock check ran too.

.. list-table::
   :header-rows: 1

   * - stage
     - budget, 8 cores
     - measured, 8 cores
     - budget, 2 cores
     - measured, taskset -c 0,1
   * - install
     - 1 min
     - 35 s
     - 2 min
     - 29 s
   * - unit tests, 234 tests
     - 1 min
     - 37 s
     - 2 min
     - 36 s
   * - sources, source match, retarget, GDS, LEF and slice match
     - 2 min
     - 11 s
     - 3 min
     - 11 s
   * - pin track check
     - none set
     - 0 s
     - none set
     - 0 s
   * - characterisation, both corners
     - 5 min
     - not written
     - 17 min
     - not written
   * - signoff run central, slice and abutment array
     - 12 min
     - 8 s
     - 25 min
     - 9 s
   * - comparison tests
     - 1 min
     - none written
     - 3 min
     - none written
   * - total
     - 22 min
     - 91 s
     - 52 min
     - 85 s

The build stage holds two budget lines for sources, retarget and views and for extraction, so its budget is their sum. Almost all of the work is serial, which is why two cores take about as long as eight. The unit tests spend about 22 s in Magic DRC of the rule cases, the retargeted slice and its abutment array, about 6 s building the flexcell source and checking its DRC, and about 11 s in the three ngspice runs of the sizing comparisons, as ``pytest --durations=15`` shows. No characterisation deck runs yet, so the expected run counts are not measured.
