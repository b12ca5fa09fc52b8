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
     - tests/test_retarget.py (test_build_leaves_committed_views_alone, test_views_target_refreshes_committed_views)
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
     - Bands at 0.30 to 1.35 um and 2.45 to 3.78 um with a 0.675 um window. Gate and contact columns each take a vertical track, so a contacted gate is 0.46 um from any strap and an hvt gate at least 0.92 um from an svt gate.
     - tests/test_rules.py, drawn through Magic DRC (two contacts at the window and at the poly.2 limit pass, 0.005 um past fails; a strap one column from a contacted gate passes and half a column fails li.3; an hvt gate two columns from an svt gate passes and one column fails hvtp.4)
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
     - the rule is in the template and the track check; no slice with a spine is drawn, ``matchslice:case:stacked-spines``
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
     - Liberty carries the largest glitch-expansion width over the delay table's loads and input slews at each corner, and psglitch runs at the load and slew that set it.
     - built for full-swing pulses: every slew at the heaviest load and every load at the fastest slew are searched, and the datasheet's table shows the width growing with load; the other 16 grid points are not searched
