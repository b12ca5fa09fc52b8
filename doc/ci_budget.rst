CI budget
=========

.ci/run installs the virtual environment and runs the README's test command, ``make test``. Each stage prints its wall time as ``stage NAME: N s``. The table compares the stages with the budget of the architecture. The runs are ``HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run`` in a fresh clone of commit fce0991 in /tmp, on six cores of this 8-core machine, and ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone of the same commit beside the shared folder, so that the lock check ran too. Both ran at the same time, each on its own cores. Every slice and the kit cell are extracted with wire resistance and capacitance, ``parasitics = "rc"``, and the characterisation and the benches simulate those netlists.

.. list-table::
   :header-rows: 1

   * - stage
     - budget, 8 cores
     - measured, 6 cores
     - budget, 2 cores
     - measured, taskset -c 0,1
   * - install
     - 1 min
     - 47 s
     - 2 min
     - 47 s
   * - unit tests, 522 tests
     - 1 min
     - 93 s
     - 2 min
     - 100 s
   * - sources, source match, retarget, GDS, LEF, slice match and kit cell extraction
     - 2 min
     - 26 s
     - 3 min
     - 28 s
   * - characterisation, both corners
     - 5 min
     - 214 s
     - 17 min
     - 469 s
   * - pin track check, central and stock slices
     - none set
     - 8 s
     - none set
     - 11 s
   * - signoff run central, slice and abutment array
     - 12 min
     - 153 s
     - 25 min
     - 350 s
   * - stock slices, GDS, LEF and signoff run of drc, lvs, lef and original
     - none set
     - 14 s
     - none set
     - 13 s
   * - comparison tests, ``pytest -m built``
     - 1 min
     - 17 s
     - 3 min
     - 15 s
   * - total
     - 22 min
     - 572 s
     - 52 min
     - 1033 s

A later run with the 0.28 um pins and the LEF obstruction as drawn, ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone of commit b5bf2ca while other work used four of the remaining cores, took 1015 s. Its stages took 38 s to install, 91 s for 566 unit tests, 23 s to build, 452 s to characterise, 10 s for the pin track check, 370 s for the central sign-off run, 15 s for the stock slices and 16 s for the comparison tests.

With the metal cover check added, commit 02757cb was run the same two ways at the same time in fresh clones in /tmp. Under ``taskset -c 0,1`` it took 1300 s, with 45 s to install, 101 s for 580 unit tests, 27 s to build, 652 s to characterise, 10 s for the pin track check, 6 s for the metal cover check, 420 s for the central sign-off run, 15 s for the stock slices and 24 s for the comparison tests. Under ``taskset -c 2-7`` it took 740 s, with 311 s of characterisation, 6 s for the cover check and 208 s of sign-off. Neither run had the lock check, which needs the shared folder beside the clone.

With the compact column model, commit 597208b was run the same two ways at the same time in fresh clones in /tmp. Under ``taskset -c 0,1`` it took 1329 s, with 42 s to install, 125 s for 635 unit tests, 24 s to build, 673 s to characterise, 9 s for the pin track check, 6 s for the metal cover check, 422 s for the central sign-off run, 10 s for the stock slices and 18 s for the comparison tests. Under ``taskset -c 2-7`` it took 743 s, with 120 s of unit tests, 337 s of characterisation and 174 s of sign-off. The unit tests grew by the new drawn rule cases, which run Magic DRC, and by the compaction tests.

The pair before, at commit 0bf8448 with the same characterisation, took 481 s on six cores and 877 s under ``taskset -c 0,1``, with 204 s and 447 s of characterisation and 129 s and 285 s of sign-off. Earlier pairs, before the straps were widened, took 698 s and 905 s under ``taskset -c 0,1`` (commits 599dd04 and cac7444), with 361 s and 452 s of characterisation, so two-core times on this machine move by about a quarter from run to run. On all eight cores, ``make models`` in the working tree at commit 0bf8448, with nothing else running, took 179 s.

With ms_psmux2_1_s4 and its array added, commit c36028e ran under ``taskset -c 2-7`` in a fresh clone in /tmp and took 1679 s, with 27 s to install, 133 s for 835 unit tests, 31 s to build, 618 s to characterise, 9 s for the pin track check, 6 s for the cover check, 822 s for the central sign-off run, 6 s for the stock slices and 27 s for the comparison tests. In the sign-off run, logic took 814 s, of which 13.5 minutes at each corner went to one transient of signoff's sampled walk of about 600 vectors over the mux slice's nine inputs. The run beside it under ``taskset -c 0,1`` characterised in 1562 s and had passed the sign-off run's logic, arcs and spec checks when it was stopped in its faults check, 23 minutes into the sign-off stage and about 55 minutes into the run. Commit 5401314 gave the mux slice 25 vectors that take every bit through every single-input change of S, A0 and A1 from every state, and the mux array four vectors, and logic then took 68 s on six cores. signoff's arcs check takes its side states from those vectors, and it then took 910 s where it had taken 447 s.

Commit 5401314 was run the same two ways at the same time in fresh clones in /tmp. Under ``taskset -c 2-7`` it took 1681 s, with 33 s to install, 162 s for 835 unit tests, 32 s to build, 523 s to characterise, 9 s for the pin track check, 6 s for the cover check and 916 s for the central sign-off run, in which logic took 214 s and arcs 910 s. That run ended SIGNOFF FAIL on two arcs items of the mux, which the datasheet gives. Under ``taskset -c 0,1`` it took 34 s to install, 162 s for the unit tests, 31 s to build and 1458 s to characterise, and 2135 s for the sign-off run, in which logic took 1938 s and arcs 2126 s side by side, so the run took 3833 s before the stock slices and the comparison tests. The slice's vectors were therefore taken out again, and its logic runs on signoff's sampled walk as at commit c36028e, while the array keeps its four vectors.

The build stage holds two budget lines, sources, retarget and views, and extraction, so its budget is their sum. The budgets of characterisation and of the sign-off run are for all six central slices, and two are built.

Characterisation
----------------

``python -m matchslice characterize`` runs one ngspice process a core, each with one thread, in stages that wait for the one before. Every transient drives all four bits. The table gives the decks of one corner and the CPU time that each kind took in the two-core run at commit 0bf8448, from the ``decks`` list of build/char/CORNER/ms_psbuf_2_s4.json.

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
     - 114 s
     - 90 s
   * - leakage, 16 operating points
     - 1
     - none
     - 2 s
     - 2 s
   * - glitch search, coarse
     - 5
     - 5
     - 168 s
     - 165 s
   * - glitch search, two refinements
     - 5
     - 5
     - 102 s
     - 126 s
   * - glitch search, all four bits at the widest point
     - 2
     - 2
     - 51 s
     - 48 s
   * - total
     - 17
     - 19
     - 437 s
     - 431 s

A corner takes about 435 CPU seconds, three quarters of them in the glitch-expansion search. In an eight-core run at that commit the same decks took 462 s at tt and 453 s at ss. The two corners run side by side, so the stage takes about half their sum on two cores, and on six cores the stages that hold fewer decks than cores set its length.

The mux's decks of one corner, and the CPU time that each kind took in the six-core run of commit c36028e, follow. Its data inputs each carry two timing groups, one for each level of the other data input, which share transients, 14 a corner for each input. S moves all four bits at once, so its 5 transients each hold 21 slots. Leakage covers 512 states in 4 decks.

.. list-table::
   :header-rows: 1

   * - kind
     - decks a corner
     - CPU time, tt
     - CPU time, ss
   * - delay, slew, energy and capacitance, A0, A1 and S
     - 19
     - 936 s
     - 639 s
   * - leakage, 512 operating points
     - 4
     - 139 s
     - 57 s
   * - glitch search, coarse, default trtol
     - 24
     - 267 s
     - 307 s
   * - glitch search, two refinements, default trtol
     - 23 and 27
     - 185 s
     - 208 s
   * - glitch search, all four bits at the widest point, trtol 0.15
     - 6
     - 199 s
     - 177 s
   * - total
     - 76 and 80
     - 1725 s
     - 1389 s

In the same run the buffer took 183 CPU-s at tt and 180 CPU-s at ss, against about 435 before the glitch search's brackets ran at the default trtol. Runs on this machine while other simulations shared it gave the mux between 1394 and 2334 CPU-s at tt, so the figures move by a third with the load.

The last glitch stage runs each input and polarity at the widest search's point and at every other slew at 80 fF whose boundary lies within 2% of it, each in trains and on a settled slice with the bits staggered. That is 12 decks a corner for the buffer, and 32 at tt and 34 at ss for the mux. In the ``make models`` that wrote the committed Liberty files, on all eight cores with nothing else running, the stage took 367 and 276 CPU-s for the buffer at tt and ss and 1378 and 1141 CPU-s for the mux, 3162 CPU-s in all. With the widest point alone, 4 and 12 decks a corner, the ``make models`` of commit 978f5c3 under ``taskset -c 2-7``, while a two-core CI run used cores 0 and 1, took 194 and 150 CPU-s for the buffer and 854 and 901 CPU-s for the mux, 2099 CPU-s in all. A deck with the bits staggered takes two to three times as long as one in trains, where the four bits switch together. In ``make`` of commit d0bd7ce on all eight cores, the stage in trains alone took 71 and 61 CPU-s for the buffer and 331 and 313 CPU-s for the mux.

A two-core CI run of commit 978f5c3, ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone with nothing else running, took 5427 s. It took 44 s to install, 192 s for 856 unit tests, 39 s to build, 2666 s to characterise, 13 s for the pin track check, 7 s for the cover check, 2419 s for the central sign-off run, 7 s for the stock slices and 40 s for the comparison tests. That is 74% over the 52 minutes budgeted.

A two-core CI run of commit f717b7e, whose last glitch stage runs every slew within 2%, took 4463 s in a fresh clone while a six-core run of the same commit used cores 2 to 7 for its first 1777 s. It took 28 s to install, 137 s for 874 unit tests, 23 s to build, 1910 s to characterise, 5 s for the pin track check, 4 s for the cover check, 2306 s for the central sign-off run, 5 s for the stock slices and 45 s for the comparison tests. That is 43% over the 52 minutes budgeted. Its characterisation took less time than that of 978f5c3 although its last stage ran more decks, so the two runs' stage times are not read as the cost of the wider stage. The CPU times of the last stage above are.

The two slices built take 1562 s of characterisation under ``taskset -c 0,1``, against the 17 minutes budgeted for nine slices at three corners. The mux alone takes about eight times the buffer's CPU time, two thirds of it now in its 19 edge decks and 4 leakage decks. The four flip-flops still to come add setup and hold tables of 3 by 3 points, at two or three sweep transients each, and clock pulse widths. At the mux's cost a slice, the six central slices at two corners would take about 130 minutes of characterisation on two cores, so the edge decks, the leakage states and the benches are where time must come out next, and signoff/pending holds the row ``matchslice:ci:two-core-budget`` with these figures.

Glitch search settings
----------------------

The coarse and refining stages of the glitch-expansion search run their decks with ngspice's default trtol. The last stage, which runs the widest search of each input and polarity, and every search at 80 fF within 2% of it, on all four bits in trains and on a settled slice and sets the published width, keeps signoff's trtol of 0.15, as every other deck does. signoff never simulates the glitch decks again, and the psglitch bench runs its own pulses at the published widths with trtol 0.15.

The setting was chosen from two characterisations of ms_psbuf_2_s4 and ms_psmux2_1_s4 at tt on the same extracted netlists, the mux with the 0.42 and 0.64 um transmission gates it had then, ``python -m matchslice characterize ms_psbuf_2_s4 ms_psmux2_1_s4 --corner tt --build DIR`` in scratch build folders, one with trtol 0.15 in every deck and one with the default in the glitch decks only. Both ran at once while other simulations shared the machine, so their times are loaded and only their ratio is read from them. The edge and leakage decks were the same in both runs.

.. list-table::
   :header-rows: 1

   * - slice
     - input and pulse
     - width, trtol 0.15
     - width, default trtol
     - difference
   * - ms_psbuf_2_s4
     - A high
     - 724.6 ps
     - 720.1 ps
     - -4.5 ps, -0.62%
   * - ms_psbuf_2_s4
     - A low
     - 722.2 ps
     - 724.8 ps
     - 2.6 ps, 0.36%
   * - ms_psmux2_1_s4
     - A0 high
     - 711.9 ps
     - 712.0 ps
     - 0.1 ps
   * - ms_psmux2_1_s4
     - A0 low
     - 699.9 ps
     - 701.8 ps
     - 1.9 ps, 0.27%
   * - ms_psmux2_1_s4
     - A1 high
     - 723.0 ps
     - 722.3 ps
     - -0.7 ps
   * - ms_psmux2_1_s4
     - A1 low
     - 684.5 ps
     - 685.1 ps
     - 0.6 ps
   * - ms_psmux2_1_s4
     - S high
     - 665.7 ps
     - 667.4 ps
     - 1.7 ps, 0.25%
   * - ms_psmux2_1_s4
     - S low
     - 745.0 ps
     - 744.2 ps
     - -0.8 ps

The glitch decks of the buffer took 241 CPU-s with trtol 0.15 and 66 CPU-s with the default, and those of the mux 1513 and 447 CPU-s, in the same 12 and 52 decks. Every width moved by less than 5 ps, under 0.7%. That was still too far for the psglitch rows. With every glitch deck at the default trtol, the psglitch bench, run by hand on that characterisation, found the buffer's high pulse expanded by 2.39 ps more than a tenth of its 720.1 ps width at tt, against the 1 ps of psbuf_high_pulse_kept, since near the boundary the excess moves by about 0.7 ps for each ps of width. The last stage therefore runs at trtol 0.15. In the next ``signoff run signoff/central.toml`` every psglitch excess at the published width lay within 0.03 ps of zero at both corners. The study of every simulator setting for every deck belongs to the two-core budget and is not made here.

Sources and retargeting
-----------------------

``python -m matchslice source --folder cells --folder tests/cases/stock`` builds every source in one process, so the kit is imported once. The retarget step is one process a cell. The figures come from runs in the working tree just after commit 28ad76a, on all eight cores with nothing else running. The source run took 8.05 s of wall time, 6.6 s of it the import of PDKMaster, c4m-flexcell and c4m-pdk-sky130. Retarget time is the whole process, from start to the .mag files written by Magic. Place and route is the mean of five runs in one process, without Magic.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - source build, after the import
     - retarget process
     - place and route
   * - ms_psbuf_2
     - 22
     - 0.3 s
     - 1.02 s
     - 9.5 ms
   * - inv_x1
     - 2
     - under 0.05 s
     - 1.05 s
     - 0.7 ms
   * - nand2_x1
     - 4
     - under 0.05 s
     - 1.19 s
     - 1.1 ms
   * - mux2_x1
     - 12
     - 0.1 s
     - 1.04 s
     - 5.9 ms
   * - xor2_x0
     - 12
     - 0.1 s
     - 1.02 s
     - 4.9 ms
   * - dff_x1
     - 24
     - 0.3 s
     - 1.15 s
     - 8.3 ms

Each retarget process spends about 0.3 s starting Python and about 0.7 s in Magic writing the four cells. The stock slices' GDS, LEF and ``signoff run signoff/stock.toml --only drc,lvs,lef,original`` took 10.6 s after the central run in a clean clone of commit 08ec2ff.
