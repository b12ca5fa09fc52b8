Design review
=============

The architecture of matchslice was examined for faults in ordinary operation, at limits and mode changes, and against the CI budget, before any cell was drawn. This table keeps each finding with the failing case, its severity, the fix in the architecture and what covers it here. A finding whose part is not built names its row in signoff/pending.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A flexcell source can hold only nfet_01v8 and pfet_01v8 at L 0.15 um and the canvas widths, so it cannot hold the hvt keepers or the CDL's sizes.
     - high
     - The source fixes topology and column order. The reader takes model, W and L from the hand-written CDL by instance name and refuses a source whose devices, nets or polarities differ. The source layout is matched against PDKMaster's own netlist.
     - tests/test_source.py (test_terminal_net_differs, test_polarity_differs, test_every_difference_in_one_error and the other reader cases), and ``signoff extract signoff/sources.toml`` in every ``make``
   * - R2
     - A CLK spine through four bits of ms_mbdff4_1 adds about 1.5 fF and raises the per-bit CLK capacitance above the source's.
     - high
     - Shared-clock leaves get a CLK stub over the shared inverter's gate contact, and only ck and ckb run as spines.
     - not built, ``central:spec:mbdff4_clock_pin`` and ``matchslice:cell:ms_mbdff4_1_s4``
   * - R3
     - ``make`` rewrote the committed views before ``signoff rebuilt`` compared them, so a stale view could never fail.
     - high
     - Every step writes under build/. Only ``make views`` copies to lef/, lib/ and verilog/.
     - tests/test_makefile.py (test_build_leaves_committed_views_alone, test_views_target_refreshes_committed_views)
   * - R4
     - The first glitch width measured the rise and fall skew, so a plain buf_2 reported hundreds of ps.
     - high
     - Expansion is measured against the offset of a pulse five times the reset-path delay, and buf_2 runs through the same bench.
     - the psglitch bench at tt and ss on the extracted slice, and tests/test_psglitch_second_method.py, which runs buf_2 through the bench's trains and measures
   * - R5
     - Characterisation as first planned needed about 12,400 transients per slice.
     - high
     - All bits and both edges in each transient and 3 by 3 constraint tables, about 450 transients a corner.
     - doc/ci_budget.rst, with the run count and time of each corner for ms_psbuf_2_s4; the constraint tables wait for ms_dff_1_s4
   * - R6
     - Comparison tests read extraction and sign-off outputs that do not exist when the unit tests run.
     - high
     - Unit tests run first (``pytest -m "not built"``), comparison tests after ``signoff run``.
     - the order of ``make test``, which .ci/run calls: unit tests, build, characterisation, sign-off, then ``pytest -m built``
   * - R7
     - A 1.0 um gap cannot hold two stacked poly contacts, a contacted gate next to an li1 strap breaks li.3 at 0.46 um, and an hvt gate next to an svt gate breaks hvtp.4.
     - medium
     - Bands at 0.30 to 1.35 um and 2.45 to 3.78 um with a 0.675 um window. Columns stand on a 0.23 um grid, a contacted gate 0.46 um from a strap that passes its pad and an hvt pfet gate 0.69 um from an svt pfet gate.
     - tests/test_rules.py, drawn through Magic DRC (two contacts at the window and at the poly.2 limit pass, 0.005 um past fails; a strap 0.46 um from a contacted gate passes and 0.23 um fails li.3; an hvt gate 0.69 um from an svt gate passes and 0.46 um fails hvtp.4)
   * - R8
     - The VDD rails of a 4-bit slice sit in separate nwells with no metal between them, so LVS reports VDD open.
     - medium
     - met2 VDD and VSS straps in both tap columns with via1 to every rail.
     - ``signoff run signoff/central.toml``, lvs of ms_psbuf_2_s4
   * - R9
     - A fault that breaks LVS breaks ``signoff extract`` inside ``make``, and a re-characterised fault costs tens of minutes.
     - medium
     - A fault's build remakes only its slice's layout, and ``make check-tracks`` needs only the LEF.
     - not built, ``matchslice:fault:*``
   * - R10
     - 1 ps bisection steps are coarser than the 0.5 ps that ``signoff rebuilt`` allows.
     - medium
     - Constraints and widths are interpolated on a continuous CLK-to-Q curve to 0.1 ps.
     - the glitch-expansion width is interpolated on the smooth excess over w/10 (tests/test_glitch.py); signoff rebuilt compares the committed Liberty with the one just built; the constraint search waits for ms_dff_1_s4
   * - R11
     - With clocked_on_also, ``signoff`` simulates no constraint of the dual-edge flop, so swapped edges would pass.
     - medium
     - The dedff bench binds storage and failure at each edge, and a test compares one value per edge with a bisection.
     - not built, ``matchslice:bench:dedff``
   * - R12
     - The template's reasons did not match its numbers.
     - low
     - doc/slice_spec.rst gives the drawn margin beside each rule value, and spec.py checks each margin.
     - tests/test_spec.py (test_band_on_limit_passes, test_band_past_limit_fails, test_bit_pitch_off_the_track_grid_fails)

Findings of the first slice's review
------------------------------------

The first slice, ms_psbuf_2_s4, was built in a fresh clone at ce5cf31 and probed three ways: bit 0 of the extracted slice against sky130_fd_sc_hd__buf_2 extracted from the kit's GDS, twelve seeded mutants of the generator, and c4m-flexcell 0.4.7's own library cells through the source reader and the retargeter. The plan was then changed (router, 0.23 um column grid, stock sources, rc extraction) and read again against the requirements. Last, two slices were placed as hard macros in an OpenROAD-flow-scripts sky130hd block, where every signal pin routed clean.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - The router cannot route a crossed gate pair (n = a, p = b beside n = b, p = a), because every n gate pad sits below the p pad and each net keeps one met1 track. mux2_x1, xor2_x0 and dff_x1 fail with "no track assignment fits", and so would every remaining central cell.
     - high
     - met2 jumpers from both lower pads or both upper pads of the pair to their nets' tracks, each in its gate's column.
     - tests/test_place.py (crossed pair on track routes within its span, off track refused naming its columns); mux2_x1_s4, xor2_x0_s4 and dff_x1_s4 in ``signoff run signoff/stock.toml``
   * - R14
     - The source reader needs a ``columns`` attribute that only the project's own source sets, so none of c4m-flexcell's 40 library cells with transistors can be read. A pin may not stand on its own net's pad and blocks both neighbouring columns, so inv_x1, nand2_x1 and nor2_x1 get no pin.
     - high
     - The reader takes devices and their order from the placed layout, and a pin may stand on its own pad.
     - tests/test_source.py (the five stock cells read from their layout); tests/test_place.py (pin on its own gate pad, pins in neighbouring columns); inv_x1_s4 and nand2_x1_s4 in ``signoff run signoff/stock.toml``
   * - R15
     - Gate and contact columns each take a 0.46 um track. The slice is 84.5 um2 a bit, 16.9 times buf_2, with 21.6 fF of wiring a bit, and A's extracted input capacitance is 6.5 fF against 3.5 fF in the schematic.
     - high
     - Columns on a 0.23 um grid, widened only beside a strap that crosses the gate-contact window.
     - the compact column model of doc/slice_spec.rst; the datasheet's before and after table gives 76.9 um2 and 18.7 fF of wiring a bit and 4.84 fF on A. The goals of 60 um2 and 12 fF a bit are not met and stay on signoff/pending
   * - R16
     - The slices were extracted with parasitics "c", so li1 and met1 resistance was missing from every simulated figure.
     - medium
     - ``parasitics = "rc"`` on the slices, their arrays and the kit cells they are compared with.
     - signoff/central.toml and signoff/kit.toml; the datasheet gives the delay with "c" and with "rc" at one table point
   * - R17
     - Unit tests ran Magic DRC on the slice, its array and the source, a check that signoff makes in the same run.
     - medium
     - The three tests are removed. The drawn cases of the generator's rule table stay.
     - tests/test_rules.py is the only test that runs Magic DRC
   * - R18
     - The Makefile's ``touch`` on .venv/bin/python followed the link and re-dated the system interpreter.
     - medium
     - The install is dated by .venv/installed.
     - tests/test_makefile.py (test_install_is_dated_by_a_stamp_inside_the_environment)
   * - R19
     - Deleting the router's met1 pad-spacing refusal changed no output of ms_psbuf_2, so no test held it. Eleven of twelve seeded mutants were caught, ten of them by a crash.
     - low
     - A unit test of that refusal. Later mutation runs draw each kind of change evenly.
     - tests/test_place.py (pads of two nets one track apart refused, two tracks apart accepted); the refusal deleted from a copy fails the first
   * - R20
     - Track parity. A crossed pair whose gates fall between 0.46 um tracks has no legal met2 jumper inside its span, and every 0.23 um widening flips the parity of all columns to its right. The same holds for spine-fed gates, the CLK stub's gate and a pin on its pad.
     - high
     - Such gates stand on track positions, and the placer inserts 0.23 um where needed.
     - the compactor moves a jumper's, a spine's or a pin's column one grid step where it falls between tracks, with every column to its right (tests/test_place.py, a selector's crossed pair with the first column in both parities, and tests/test_compact.py)
   * - R21
     - A split gate column fills both pad levels of the window, and its 0.33 um poly pads are 0.13 um from a neighbour's pad at 0.46 um, against poly.2's 0.21 um.
     - medium
     - Two columns with pads at one level need 0.69 um.
     - the compactor's shape comparison; tests/test_compact.py compacts two split gates on a shared contact to 0.69 um, and tests/test_rules.py draws two split gate columns 0.69 um apart (passes) and 0.46 um apart (fails poly.2)
   * - R22
     - rc extraction doubles the transient time, 5.6 s with "c" and 11.2 s with "rc" for one transient of the slice, where the first estimate had assumed 1 to 2 s.
     - medium
     - Keep "rc". Each transient covers four table points, one a bit, and the budget is measured again on every characterisation change.
     - doc/ci_budget.rst, with the characterisation time on eight cores and under ``taskset -c 0,1``
   * - R23
     - hvtp.4 was read as a 0.36 um pitch, where it is an edge spacing, 0.69 um pitch at L 0.15 um.
     - low
     - Stated as an edge spacing.
     - tests/test_rules.py draws an hvt gate 0.69 um from an svt gate (passes) and 0.46 um (fails hvtp.4), and tests/test_compact.py holds hvt and svt gates 0.69 um apart in both orders
   * - R24
     - The block's power grid could not land via2 on the 0.26 um met2 supply straps, which need 0.28 um for a 0.20 um cut with 0.04 um around it, so every slice was left unpowered. Straps widened to 0.30 um in a copy of the LEF connected.
     - high
     - Supply straps 0.30 um wide, ``supply_strap_width_um`` in specs/slice.toml.
     - tests/test_spec.py (0.30 um passes, 0.295 um fails), tests/test_tracks.py (a 0.290 um strap fails the pin track check), and ``make check-tracks`` on the built LEF
   * - R25
     - A 0.6 um pin can sit exactly between two met3 tracks, so no via2 lands on it and the router must jog on met2.
     - low
     - Signal pins one met3 pitch long, ``least_pin_length_um = 0.68``.
     - tests/test_spec.py (0.68 um passes, 0.675 um fails), tests/test_tracks.py (a pin 0.68 um long passes, 0.675 um fails), and ``make check-tracks`` on the built LEF

No requirement was eased in this round.

Findings of the review of every flexcell cell
---------------------------------------------

Main was built at bef602b in a clean clone with an empty HOME and probed three ways: the 35 library cells of c4m-flexcell 0.4.7 beyond the five stock slices, each with a CDL written from its circuit, through the retargeter and ``signoff run --only drc,lvs,lef,original``; four ms_psbuf_2_s4 as hard macros in a 99 by 98 um OpenROAD-flow-scripts sky130hd block with 35 kit cells; and twenty seeded mutants of the generator and the characteriser (seed 20261221). 29 of the 35 cells passed all four checks, every slice pin routed, and all 20 mutants were caught. The changed plan was then read against the requirements, which found R33 to R36.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R26
     - Signal pins were 0.26 um wide, and a via2 needs 0.28 um of met2 across it. The block's router reached every pin only by running met2 across the slice, which a slice with met2 jumpers would not allow.
     - medium
     - Signal pins and spines 0.28 um wide, ``least_pin_width_um`` in specs/slice.toml.
     - tests/test_spec.py (0.28 um passes, 0.275 um fails via2.4, and 0.32 um passes, 0.325 um fails met2.2 between neighbours), tests/test_tracks.py (test_pin_width_limit at 0.28 and 0.275 um, test_narrow_spine_fails), tests/test_rules.py (pins at and past met2.2 through Magic DRC), and ``make check-tracks`` on the built LEF
   * - R27
     - A block that uses the slices fails signoff's corners check, one slow corner and no fast one, because the slices have no fast-corner Liberty.
     - high
     - ff_n40C_1v95 tables with the block.
     - not built, ``matchslice:corner:ff``
   * - R28
     - The platform's macro grid joins only met4 and met5, so it never reaches the slices' met2 straps, and its fixed tap columns left the row pieces beside two slices untapped (123 Magic errors, nwell.4 and LU.3).
     - medium
     - A macro grid with met3 stripes in the pin-free bands and via2 onto the straps, and tap cells at both ends of every row piece.
     - not built, ``matchslice:block``
   * - R29
     - Route._fits with ``low <= slot < high`` in place of ``low <= slot <= high`` passed every test and built every slice unchanged, because no case had another net's jumper in a net's last column on its track.
     - medium
     - Router cases at that column and one past it, at both ends of the span.
     - tests/test_place.py (test_jumper_in_a_nets_end_column_on_its_track_is_refused and test_jumper_one_column_past_a_nets_end_is_accepted, each at the low and the high end); with ``<`` in place of either ``<=`` in the working tree, the end case of that side failed
   * - R30
     - c4m-flexcell's zero_x1, one_x1, zeroone_x1 and decap_w0 are refused, because a constant has no function in a cell record and the two tie nets that cross in one gate column get no track. Its set-reset latches have no record.
     - medium
     - Constant functions and latch records, and a route for the crossing tie nets, built with ms_tiehi and ms_tielo.
     - not built, ``matchslice:records:constants-and-latches``, ``matchslice:cell:ms_tiehi`` and ``matchslice:cell:ms_tielo``
   * - R31
     - CI on two cores took 1033 s with one slice, about 400 s of it characterisation and 177 s sign-off. Scaled to the six central slices it passes 60 minutes.
     - high
     - A CPU-second budget a slice and corner, a glitch search that shares transients, benches that reuse the characteriser's decks, and simulator settings chosen by a measured study.
     - not built, ``matchslice:ci:two-core-budget``
   * - R32
     - At the light loads the glitch search stops at its floor of about 0.24 of its reference width, 394 ps at tt, so those points report no width down to 393.7 ps. The Liberty value is the widest over the searched points, a safe bound, but the light-load width is not measured.
     - low
     - Each searched point goes down to the full ramp.
     - not built, ``matchslice:case:glitch-floor``
   * - R33
     - The CI table's two-core column left out the later slices, their three corners and the library run. Recounted at the measured rates the whole library with its block is near two hours on two cores.
     - high
     - The two-core column binds at 55 minutes for nine slices at three corners, and a measured or projected two-core total over 60 minutes is a pending row.
     - ``matchslice:ci:two-core-budget``
   * - R34
     - Nothing would simulate the ff Liberty again. The block's macro check compares pins only, and adding ff to the central corners would ask every thesis row to hold at ff.
     - high
     - ff joins the central and library corners, and the thesis rows keep to tt and ss through their corners key.
     - not built, ``matchslice:corner:ff``
   * - R35
     - Met3 tracks of a block whose rows start on the 2.72 um grid fall at odd multiples of 0.34 um from the slice's edge, and every pin was centred on an even multiple, so no via2 fitted inside any pin. Two pins on neighbouring tracks at one height cannot both take via2 on one met3 track.
     - medium
     - A pin on a met3 track is centred on it. A pin between two met3 tracks reaches both, 1.05 um long. A pin whose only site is a neighbour's only site stretches to a second track.
     - tests/test_spec.py (the met3 tracks against the bit pitch and the mirror, and the longest pins of mirrored bits at met2.2), tests/test_place.py (pin spans and the stretch in both column orders, up and down), tests/test_tracks.py (test_via2_site_limit at 0.185 and 0.180 um inside the end, test_neighbour_pins_need_via2_sites_of_their_own, test_neighbour_pins_in_the_other_order), tests/test_rules.py (via2 at its site margin and 0.005 um past, and met3 pads of neighbours on one track and a pitch apart, through Magic DRC), and ``make check-tracks`` on the built LEF
   * - R36
     - ``lef write -hide`` cut a keep-out around each pin out of the met2 obstruction, so the near edge of a jumper on the next track lay under neither PIN nor OBS, four 0.08 by 1.24 um strips in mux2_x1_s4. signoff's lef cover check counts whole pieces of metal and passed.
     - medium
     - The LEF is written with ``lef write -pinonly`` alone, so every obstruction is the drawn metal. ``make check-cover`` subtracts each built slice's LEF pins and obstructions from its GDS metal and fails on any remainder, standing in for signoff's cover item, which stays open as ``matchslice:tool:lef-cover``. Written with ``-hide``, mux2_x1_s4 gives four met2 strips 0.09 by 1.24 um at x 3.32 to 3.41 um in that check, and signoff 1.6c passed the same LEF.
     - tests/test_lef_write.py, a pin beside a jumper streamed and written through scripts/mag2gds.tcl and scripts/lef.tcl, with the cover check clean and the same cell written with ``-hide`` failing at the jumper's edge. tests/test_cover.py, metal covered by a pin and two overlapping obstructions, an obstruction 0.005 um short (fails), cover on the wrong layer (fails), and a missing or garbled GDS or LEF, a FOREIGN offset and a macro absent from the GDS (errors)

No requirement was eased in this round.

Findings of the review of the compact column model
--------------------------------------------------

Main was built at 57620ec in a clean clone with an empty HOME on two cores and probed three ways: the 35 further c4m-flexcell cells through the retargeter, ``signoff run --only drc,lvs,lef,original``, the cover check and the pin track check; four ms_psbuf_2_s4 as macros in the sky130hd block, with the LEF as built and with met2 blocked over each slice; and twenty seeded mutants. Every pin of the block took one via2 from met3 with met2 blocked. Three mutants passed every unit test, which R38, R39 and R40 answer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R37
     - The compact column model put the four pins of and21nor_x0 on neighbouring met2 tracks 3 to 6, two of them 0.68 um long with one met3 track each, and the pin track check refused the slice ("cannot each take via2 on a met3 track of its own"). and21nor_x1, or21nand_x0 and or21nand_x1 failed the same way. The retargeter wrote slices that its own check refused.
     - medium
     - matchslice/pins.py gives every pin of a bit a via2 site of its own. It lengthens pins by whole met3 pitches, keeps the assignment with the least added met2 from a branch and bound over the sites, and refuses a bit with no assignment, naming its pins. The greedy stretch of the later pin in a pair is gone.
     - tests/test_pins.py (the and21nor_x0 pins, whose shortest spans have no assignment and which take one with 0.37 um added; the least length found past the first assignment with the pins in both orders; of two pins the one with a second site keeps its length, in both orders; pins a clearance apart share a site and pins 0.005 um nearer do not; no assignment refused naming the pins; the trial limit; every via2 site of the bit reachable from every met1 track) and test_retargeted_cell_with_four_neighbouring_pins_gives_each_a_site on the retargeter case tests/cases/retarget/aoi21. and21nor_x0_s4 is a stock slice in ``make stock-signoff``, ``make check-tracks`` and ``make check-cover``. The held-out probe, 34 c4m-flexcell cells retargeted with a CDL written from each record and their LEF through the pin track check, gave 34 passes in the working tree and 4 failures (the four cells above) at 57620ec.
   * - R38
     - With ``confirm_decks`` in the characteriser returning None every unit test passed, and characterisation crashed after 198 s of ngspice with no Liberty written. The unit tests reached characterize/library.py only through ``liberty_cell``.
     - medium
     - Unit tests run the library step end to end with a stand-in for ngspice that writes the decks' waveforms and logs from an ideal buffer. They found that the last glitch deck of a stage, with fewer trains than bits, left the spare bits' inputs floating. glitch.deck now holds every bit past the last train low with 1 fF, for every caller, and refuses more trains than the netlist has bits.
     - tests/test_library.py, whose tables, energies, capacitance, leakage and glitch widths are held to the hand figures of the stand-in, with a missing output of an edge deck and of a glitch deck, a garbled output of each, and a leakage log without a state's supply, each failing with an error that names the deck or file and writing no Liberty, and every bit of every glitch deck driven; tests/test_glitch.py (a bit past the last train held low, and three trains for two bits refused). With ``confirm_decks`` returning None, or ``read_trains`` doing nothing, the tests fail.
   * - R39
     - In the router's pin column choice ``abs(slot - middle)`` changed to ``abs(slot + middle)`` moved X[0] to X[3] of ms_psbuf_2_s4 from met2 track 26 to 22, and every unit test passed.
     - low
     - The choice is Router.pin_choices, held by cases.
     - tests/test_place.py (the own column nearest the middle comes first with it on the left of the middle and with it on the right, and place_columns stands the pin there); with ``slot + middle`` or ``-abs(slot - middle)`` in the working tree the cases fail
   * - R40
     - The ``if not choices:`` branch of the jumper choice could not run. Both nets of a crossed pair have gates in both columns, so both are routed, and gates on supplies are refused in ``terminals()``.
     - low
     - The branch and the routed-net filter before it are removed, and the docstring says why both levels always qualify.
     - tests/test_place.py, the crossed pair cases, and mux2_x1_s4, xor2_x0_s4 and dff_x1_s4 unchanged in the stock run
   * - R41
     - The pending row of signoff's lef cover item cited the ``-hide`` LEF of mux2_x1_s4, which at 57620ec covers the jumpers with one met2 box and no longer shows the fault.
     - low
     - The row cites a case on the current build. The met2 obstruction 3.32 to 3.58 by 13.10 to 14.78 um of build/lef/mux2_x1_s4.lef cut to start at x 3.41 leaves a strip of 0.1512 um2. ``signoff run`` of that LEF with ``--only lef`` gave "0 pieces of metal under no PIN or OBS" under signoff 1.6c, and the cover check fails on it.
     - tests/test_cover.py (test_jumper_obstruction_cut_short_on_the_built_mux_fails, a built test that cuts the rectangle of the current build and expects the strip and its area) and ``matchslice:tool:lef-cover``
   * - R42
     - matchslice/place.py and matchslice/spec.py imported each other, and pin_span and via2_sites were defined in both.
     - low
     - The pin geometry lives in matchslice/pins.py. spec.py and place.py reach it there, and spec.py imports place.py's Template at the top.
     - tests/test_pins.py (test_package_modules_import_no_circle reads every module's imports and finds no circle; it fails on the tree of 57620ec)

Item 7 of the repair restated ``matchslice:case:stacked-spines``. The stock slice dff_x1_s4 has a clk spine, so the row now says what is missing: no library slice with a spine and no stacked array of one. No requirement was eased in this round.

Cases of the second review
--------------------------

These cases were found by reading the architecture and the specification. A part that is not built carries the rule below into its design, and its case stands in signoff/pending. Cases 1 and 5 were run on the sized schematic of ms_psbuf_2 at tt with ``ngspice -b glitch_load.sp`` in tests/cases/review, single pulses with 20 ps edges, output widths at half supply in ps.

.. list-table::
   :header-rows: 1

   * - input pulse
     - high, 10 fF
     - high, 60 fF
     - low, 10 fF
     - low, 60 fF
   * - 100 ps
     - 125
     - lost
     - 177
     - lost
   * - 150 ps
     - 210
     - lost
     - 286
     - 417
   * - 200 ps
     - 240
     - 226
     - 301
     - 439
   * - 300 ps
     - 307
     - 354
     - 335
     - 444
   * - 1000 ps
     - 1016
     - 975
     - 1019
     - 1053

Both cases hold for this cell. A lost 100 ps pulse has a negative expansion and would pass a signed test, while a 150 ps high pulse at 10 fF leaves 210 ps wide. At 300 ps and against the offset of the 1000 ps pulse, a high pulse expands by 79 ps at 60 fF and by less than 10 ps at 10 fF, so a width measured at a light load is too small for a heavy one.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - case
     - failing case
     - rule for the part
     - state
   * - 1
     - A pulse that the buffer swallows has a negative expansion, which passes the a-tenth test, so a far too small min_pulse_width would be published and pass both psglitch rows.
     - The search runs down from the wide pulse W and stops at the first width where the pulse is lost or the magnitude of the expansion exceeds a tenth of the width. psglitch reports the largest magnitude of expansion less a tenth of the width over all widths from the Liberty value to W.
     - built: the characteriser's search and the psglitch bench count a lost pulse as zero wide, and tests/test_glitch.py holds the search order and the lost pulse
   * - 2
     - Spines that reach the slice edges join when two slices stack, so two private ck, ckb or S nets short.
     - Signal spines end at least 0.14 um inside the top and bottom edges (``spine_end_margin_um`` in specs/slice.toml, held by the pin track check). Only supply straps reach the edges, and CLK or S between stacked slices is joined on met3.
     - built for S: the S spine of ms_psmux2_1_s4 runs 0.14 to 16.18 um, and ms_psmux2_1_s4_2x2 stacks two slices in each column with a port of its own for each S (s0_S to s3_S), which lvs of ``signoff run signoff/central.toml`` matches. The clock spines of the flops wait for their slices
   * - 3
     - The 2-bit shared-clock slices hold two leaves, each with its own clock pair and CLK stub, under one CLK port, while ck and ckb through every bit short the two leaves' clock nets.
     - The upper leaf is mirrored so the two clock inverters sit in bits 1 and 2, their CLK gates join on a short met2 segment, and ck and ckb break between the leaves.
     - not built, ``matchslice:case:two-bit-clock-stubs``
   * - 4
     - With a negative hold limit L, a failure test at 0.7 L is easier than the limit, so no Liberty value passes the dedff row.
     - The failure test runs at L less 0.3 times the magnitude of L for setup and hold, and the storage test stays at L plus 2 ps.
     - not built, ``matchslice:case:negative-hold``
   * - 5
     - The glitch-expansion width depends on the output load through the reset path, but the architecture names no load or slew for it.
     - Liberty carries the largest glitch-expansion width over the delay table's loads and input slews at each corner, and psglitch runs at the point that set it and at every slew of the heaviest load whose search found a boundary.
     - built for full-swing pulses: every slew at the heaviest load and every load at the fastest slew are searched, and the datasheet's table shows the width growing with load; the other 16 grid points are not searched

Findings of the benches
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - min_pulse_width came from bits pulsed together in trains. With bits staggered on a settled slice, such pulses expanded up to 3.2 ps past a tenth.
     - low
     - The confirmation takes the wider arrangement.
     - psglitch's settled rows
   * - B2
     - min_pulse_width, confirmed at one slew, left pulses at other 80 fF slews up to 3.26 ps past a tenth.
     - low
     - The confirmation runs every 80 fF slew within 2% of the widest.
     - psglitch at every searched slew
