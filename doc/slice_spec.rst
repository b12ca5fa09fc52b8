Slice template
==============

Every slice is drawn on one template, kept in ``specs/slice.toml``. A slice is a
column of bit rows at a fixed bit pitch, with met2 pins and spines on vertical
tracks, met1 wiring on horizontal tracks, and a tap at both ends of every row.
``matchslice/spec.py`` loads the template and refuses it unless every margin
below holds against the rule values in ``matchslice/rules.py``.

The values are those of the architecture with the compact column model below.
The drawn margins are the template's own arithmetic, which ``matchslice/spec.py``
checks in ``.venv/bin/python -m pytest -q tests/test_spec.py``, and
``tests/test_rules.py`` draws each column spacing through Magic DRC at its
value, where it passes, and a grid step nearer, where it fails. The first slice,
ms_psbuf_2_s4, is drawn on these values and passes Magic's and KLayout's DRC in
``signoff run signoff/central.toml``, which confirms them for that slice.

Coordinates
-----------

The origin of a slice is its bottom-left corner. Vertical tracks run up the
slice at x = 0.23 + 0.46 k um, for track k from 0, and a slice is a whole number
of vertical tracks wide, so tracks continue across abutting slices. Horizontal
tracks are 0.34 um apart and every bit is 4.08 um, twelve horizontal tracks,
high. Heights inside a bit are measured up from its VSS boundary as if the bit
were upright.

Template
--------

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 20 18

   * - item
     - key in specs/slice.toml
     - value
     - rule and rule value
     - drawn margin
   * - horizontal track pitch
     - ``horizontal_track_pitch_um``
     - 0.34 um
     - met1.2, 0.14 um
     - 0.20 um between 0.14 um wires
   * - vertical track pitch
     - ``vertical_track_pitch_um``
     - 0.46 um
     - met2.2, 0.14 um
     - 0.32 um between 0.14 um wires
   * - first vertical track
     - ``first_vertical_track_um``
     - 0.23 um
     - half the vertical pitch
     - exact
   * - bit pitch
     - ``bit_pitch_um``
     - 4.08 um
     - twelve horizontal tracks
     - exact
   * - rail width
     - ``rail_width_um``
     - 0.48 um
     - met1.1, 0.14 um
     - 0.34 um
   * - free met1 tracks
     - ``free_met1_first_um``, ``free_met1_last_um``, ``free_met1_tracks``
     - 0.68 um to 3.40 um, nine
     - met1.2, 0.14 um
     - 0.325 um from the rail to an mcon pad on the first free track
   * - met1 signal wire width
     - ``signal_wire_width_um``
     - 0.14 um
     - met1.1, 0.14 um
     - 0 (on the limit)
   * - n diffusion band
     - ``n_band_bottom_um``, ``n_band_top_um``
     - 0.30 um to 1.35 um
     - difftap.3, 0.27 um
     - 0.60 um to the mirrored n band, and 1.05 um for the widest unfolded nfet
   * - nwell edge
     - ``nwell_edge_um``
     - 1.98 um
     - difftap.9, 0.34 um, and difftap.8, 0.18 um
     - 0.63 um from the n band, 0.47 um to the p band
   * - gate contact window
     - ``gate_contact_window_bottom_um``, ``gate_contact_window_top_um``
     - 1.54 um to 2.215 um
     - licon.14, 0.19 um, and licon.9 with psdm.5a, 0.235 um
     - 0.19 um from the n band and 0.235 um to the p band (both on the limit)
   * - gate contact window height
     - the same two keys
     - 0.675 um
     - two stacked poly contacts, 0.65 um
     - 0.025 um
   * - p diffusion band
     - ``p_band_bottom_um``, ``p_band_top_um``
     - 2.45 um to 3.78 um
     - difftap.3, 0.27 um
     - 0.60 um to the mirrored p band, and 1.33 um for the widest unfolded pfet
   * - column grid
     - ``column_grid_um``
     - 0.23 um
     - half the vertical track pitch
     - exact
   * - gate to diffusion contact
     - ``gate_contact_spacing_um``
     - 0.23 um
     - licon.11, 0.055 um, and poly.7, 0.25 um
     - 0.015 um from a 0.15 um gate to the contact, and 0.03 um of diffusion past the gate at an end contact
   * - gate to a contact where the diffusion widens
     - ``width_step_spacing_um``
     - 0.46 um
     - poly.4, 0.075 um
     - 0.185 um from the narrower finger's poly to the wider diffusion
   * - gate pad to a contact strap beside it
     - ``strap_beside_pad_spacing_um``
     - 0.46 um
     - li.3, 0.17 um, and met1.2, 0.14 um
     - 0.04 um from the 0.33 um pad to a 0.17 um strap, and 0.03 um between mcon pads on one track
   * - series gates sharing diffusion with no contact
     - ``uncontacted_gate_pitch_um``
     - 0.46 um
     - poly.2, 0.21 um
     - 0.10 um at L 0.15 um
   * - gates with pads at one level
     - ``split_gate_pitch_um``
     - 0.69 um
     - poly.2, 0.21 um, and li.3, 0.17 um
     - 0.15 um between 0.33 um poly pads, 0.19 um between their li1
   * - contacts on either side of a break
     - ``diffusion_break_pitch_um``
     - 0.69 um
     - difftap.3, 0.27 um
     - 0.17 um between the two contacts' diffusion
   * - mcon pads of different nets in one column or in neighbouring columns
     - ``mcon_column_spacing_tracks``
     - two tracks apart
     - met1.2, 0.14 um, and mcon.2, 0.19 um
     - 0.31 um between pads and 0.32 um between mcons
   * - jumper landing on a lower gate pad
     - ``jumper_lower_track``
     - free track 3, y 1.70 um
     - li.3, 0.17 um
     - 0.26 um from the landing's li1 to the upper pad
   * - jumper landing on an upper gate pad
     - ``jumper_upper_track``
     - free track 4, y 2.04 um
     - li.3, 0.17 um
     - 0.245 um from the landing's li1 to the lower pad
   * - jumper met2 past its via1
     - ``jumper_overhang_um``
     - 0.085 um
     - met2.5, 0.085 um
     - 0 (on the limit)
   * - pins and jumpers in neighbouring columns
     - ``vertical_track_pitch_um``
     - 0.46 um
     - met1.2, 0.14 um, between via1 pads, and met2.2, 0.14 um
     - 0 (on the limit) between 0.32 um via1 pads on one track, 0.18 um between 0.28 um pins and 0.19 um from a pin to a 0.26 um jumper
   * - hvt pfet gate to svt pfet gate
     - ``hvt_svt_gate_spacing_um``, ``hvt_svt_gate_pitch_um``
     - 0.36 um, 0.69 um apart
     - hvtp.4, 0.36 um
     - 0.18 um at L 0.15 um
   * - least nfet width
     - ``min_nfet_width_um``
     - 0.42 um
     - difftap.2, 0.42 um
     - 0 (on the limit)
   * - least gate length
     - ``min_gate_length_um``
     - 0.15 um
     - poly.1a, 0.15 um
     - 0 (on the limit)
   * - longest row between taps
     - ``longest_row_um``, ``tap_distance_um``
     - 28 um, tap distance 15 um
     - twice the tap distance less 2 um, 28 um
     - 0 (on the limit)
   * - tap width
     - ``tap_width_um``
     - 0.92 um
     - two vertical tracks, one for each supply strap
     - exact
   * - supply straps
     - ``supply_strap_width_um``
     - 0.30 um
     - via2.1a and via2.4, 0.28 um for via2 to land, and 0.30 um, the narrowest strap that a block's power grid has landed on
     - 0.02 um over the landing, 0.16 um between the two straps of a tap (met2.2, 0.14 um)
   * - signal pins
     - ``signal_pin_layer``, ``least_pin_width_um``, ``least_pin_length_um``
     - met2, at least 0.28 um wide and 0.68 um long
     - via2.1a and via2.4, 0.28 um for via2 to land, one met3 pitch of the kit's routing grid, 0.68 um, and centred on a vertical track
     - 0 (on the limit), tolerance 0.001 um, and 0.31 um of met2 between the pins of two mirrored bits
   * - via2 sites on pins
     - ``met3_track_pitch_um``, ``met3_first_track_um``
     - met3 tracks 0.34 um and every 0.68 um from the slice's bottom edge
     - via2.4a, 0.085 um of met2 past the 0.20 um cut, so a via2 centre stands 0.185 um inside each end of a pin, and met3.2, 0.30 um, between met3 pads
     - 0 (on the limit) for a 0.68 um pin centred on a met3 track
   * - spine end margin
     - ``spine_end_margin_um``
     - 0.14 um
     - met2.2, 0.14 um
     - 0 (on the limit)

Two stacked poly contacts need 0.17 + 0.05 + 0.21 + 0.05 + 0.17 = 0.65 um
(licon.1, licon.8 and poly.2). The limit from the window to the p band is
licon.9's 0.11 um to psdm plus psdm.5a's 0.125 um enclosure of the diffusion,
which Magic checks as 0.235 um to the p diffusion. Magic also checks hvtp.4 from
an hvt gate to an svt gate, 0.36 um.

No slice is drawn inside ``areaid.standardc``, so every nfet is at least
0.42 um wide and every gate at least 0.15 um long.

Columns
-------

A row is a sequence of gate and contact columns. A gate column holds the poly
of one n device, one p device or both, and a contact column holds the diffusion
contacts and li1 straps between two gates. Columns stand on a 0.23 um grid,
half the vertical track pitch, so every other grid step is a vertical track.
Pins, spines, supply straps and the slice's width stay on the 0.46 um tracks.

The retargeter first routes the row, then compacts it. Each column stands as
far left as two sets of limits allow. The devices set the first, from the
table above: a gate stands 0.23 um from a contact beside it, or 0.46 um where
the diffusion beyond that contact is wider than the gate's own, two gates that
share diffusion with no contact between them stand 0.46 um apart, an hvt pfet
gate stands 0.69 um from an svt pfet gate, and the contacts on either side of a
break stand 0.69 um apart. A gate longer than 0.18 um widens these by its own
length, so a gate of length L stands L / 2 + 0.14 um from a contact, or
L / 2 + 0.20 um where the diffusion beyond is wider, rounded up to the grid.
fall_keeper of ms_psbuf_2, 2.97 um long, stands eight grid steps from each of
its contacts.

The drawn shapes set the second. For every pair of columns that could come
within a spacing, the compactor compares their poly, licon, li1, mcon and met1
and moves the right-hand column a grid step further while any two shapes of
different nets break poly.2, licon.2, li.3, mcon.2 or met1.2. A corner counts
as near as an edge, as in Magic, and met1 of one net may overlap, as the pads
on a net's own track do. This gives the two spacings of the table that depend
on routing. A gate's 0.33 um li1 pad needs 0.46 um from a contact column whose
strap passes it, which every contact that joins an n and a p diffusion of one
net has, while a supply contact or a contact whose strap stays in its band may
stand 0.23 um away. Two gates with pads at one level need 0.69 um, and a split
gate column has pads at both levels.

The track search therefore counts, for every assignment it tries, the grid
steps that the straps and pads of each pair of neighbouring columns add to the
distance their devices need, and keeps the assignment with the fewest. It
tries each net's tracks in the order of the neighbours they would crowd, then
of their distance from the net's terminals, and it keeps the best assignment
once 5,000 more trials have found none better.

A column that must stand on a vertical track, a crossed pair's gate with its
jumper, a spine's gate and a pin's column, moves one more grid step where the
compaction leaves it between tracks, and every column to its right moves with
it. A pin takes a column in its net's span, the net's own columns first and
then those nearest the middle of the span. It takes the first of them that
already stands on a track with room for its via1 pad beside its neighbours.
Where none does, it takes the first column of that order, and the row is
compacted again with the pin's via1 pad in place and its column held on a
track.

Horizontal nets run on the nine free met1 tracks as 0.14 um wires. An mcon pad
is 0.23 um tall, a 0.17 um mcon (ct.1) with 0.03 um of met1 around it
(met1.4). Pads of different nets on neighbouring tracks, 0.34 um apart, would
leave 0.11 um of met1 against met1.2's 0.14 um, so two mcon pads of different
nets in one column, or in columns 0.23 um apart, are at least two tracks apart.

Crossed gate pairs
------------------

A transmission gate or a clocked inverter is a crossed pair: a split gate
column with n = a and p = b next to one with n = b and p = a. In a split column
the n gate's poly contact sits at the bottom of the window and the p gate's at
the top, so each net's li1 strap would have to run below the other's in one
column and above it in the next.

The router first tries to give every net one met1 track. Where that fails, it
joins both lower pads of the pair, or both upper pads, to their nets' tracks
with met2 jumpers, one in each column. A jumper lands on its pad with an mcon
and a via1 on the jumper track of that level, free track 3 for a lower pad
and free track 4 for an upper pad, and runs on met2 in the gate's own column
to a second via1 on its net's track. The two pads left keep their li1 straps,
both below or both above the window. Both columns of the pair stand on vertical
tracks, and a column with a jumper takes no pin and no spine. The
LEF obstructs each jumper's met2 as drawn, so a router sees the real 0.19 um
between a jumper and a pin on the next track.

A pin may stand on its own net's mcon pad, with the via1 stacked on the mcon.
Pins and jumpers may take neighbouring columns, because their via1 pads and
their met2 then keep met1.2 and met2.2.

Rows
----

Each bit is one row. Bit 0 is upright with VSS at its bottom, bit 1 is mirrored
about the VDD rail it shares with bit 0, and so on up the slice. Adjacent bits
share a rail and, across a VDD boundary, an nwell. A slice with an even number
of bits has VSS on its top and bottom edges, so slices stack vertically and
abut horizontally. Everything a slice draws lies inside its box, with half of
each edge rail on either side of a shared boundary, so abutted slices complete
each other's rails. The array cell ms_psbuf_2_s4_2x2 places four
ms_psbuf_2_s4 side by side and stacked, and ``signoff run
signoff/central.toml`` holds it to DRC and LVS.

Rails and supply straps
-----------------------

A met1 rail 0.48 um wide is centred on every bit boundary. The VDD rails of a
4-bit slice lie in separate nwells and meet nowhere else, so met2 VDD and VSS
straps run through every bit in both tap columns, with via1 to every rail. The
straps join the rails of all bits inside the slice and carry the LEF power
pins. Each strap is 0.30 um wide, so that a block's power grid can land a via2
on it, and sits on the tap's own vertical track.

Contacts to a rail are not centred on the bit boundary. A mirrored bit places
its own rail contact at the same x, and two mcons on either side of a shared
boundary must be 0.19 um apart (mcon.2). Each rail mcon therefore sits 0.10 um
to 0.27 um inside its bit, on met1 widened to 0.30 um from the boundary in that
column only, and its li1 strap ends 0.10 um inside the bit. In the tap columns
each via1 sits 0.03 um to 0.29 um inside its bit on met1 widened to 0.32 um,
and the mirrored via1 is 0.06 um away.

Taps
----

An ms_tap sits at each end of every bit row and ties both wells of the row from
both sides. No row is longer than 28 um between its taps, which keeps every
diffusion within 14 um of a tap, under the tap distance of 15 um.

Pins and spines
---------------

Signal pins are met2 stubs 0.28 um wide, centred on a vertical track and inside
their own bit row, so that a via2 with its 0.04 um of met2 either side lands
across a pin. A block whose rows start on the 2.72 um grid places a slice with
its origin on that grid, R0 or MX, and its met3 tracks then fall 0.34 um and
every 0.68 um from the slice's bottom edge. The bit pitch is six met3 pitches,
so every bit and its mirror see the same tracks. A via2 needs 0.085 um of met2
beyond its cut at both ends of the pin (via2.4a), so its centre stands 0.185 um
inside each end, and each pin holds such a site on a met3 track.

A pin's via1 sits on its net's met1 track. Where that track is a met3 track,
the pin is 0.68 um long and centred on it, with one via2 site. Where it lies
between two met3 tracks, the pin reaches 0.185 um past both and is 1.05 um
long, with two sites.

.. list-table::
   :header-rows: 1

   * - met1 track in the bit
     - pin
     - via2 sites
   * - 1.02, 1.70, 2.38 or 3.06 um
     - 0.68 um, centred on the track
     - the track itself
   * - 0.68, 1.36, 2.04, 2.72 or 3.40 um
     - 1.05 um, centred on the track
     - 0.34 um below and above it

Two pins on neighbouring vertical tracks cannot both take via2 on one met3
track. Their met3 pads, 0.33 um wide (met3.4), would stand 0.13 um apart
against met3.2's 0.30 um, and only pins 0.63 um or more apart in x can share a
track. Pins within 0.63 um of each other therefore each need a via2 site of
their own. The router gives every pin of a bit one, lengthening pins by whole
met3 pitches where their shortest spans leave neighbours with no site to spare.
A pin lengthened by one pitch from a met3 track is 1.05 um long with two sites.
Of the assignments that give each pin a site, the router keeps the one with the
least added met2, found by a branch and bound over the sites in the order of the
pins' columns. Where lengths tie, the pin stretches towards the middle of the
bit. Every pin stays at least the spine end margin, 0.14 um, inside its bit,
and the longest reach 0.155 um from its edge, so the pins of two mirrored bits
stay 0.31 um apart. Pins stand one to a vertical track, so only pins on
neighbouring tracks compete and they form a chain, and from any met1 track a pin
can reach every met3 track of its bit. An assignment therefore always exists in
this template. The router still refuses a bit whose pins have none, naming the
pins, as a template with fewer met3 tracks in the bit could give.

The four pins of c4m-flexcell's and21nor_x0 show the case. The compact column
model stands them on tracks 3 to 6, each a track from the next, with via1 at
2.04, 1.70, 2.04 and 2.38 um. i1 and i2 each have one site, 1.70 and 2.38 um,
and nq, between them, has only those two. The router lengthens i1 to 1.05 um
with sites at 1.70 and 2.38 um, so that i0 and nq take 1.70 um and i1 and i2
take 2.38 um.

Spines are met2 wires on reserved vertical tracks through every bit: CLK on
single-bit flop slices, S on the mux slice, and ck and ckb on shared-clock
slices. Every spine ends at least 0.14 um inside the top and bottom edges of its
slice, and only the supply straps reach those edges. Stacked slices therefore
never join their private spines. Stacking two slices whose spines ran to the
edges would short their ck, ckb and select spines together. Where CLK or S must
pass between stacked slices, it is joined on met3. The stock test slice
dff_x1_s4 is the only slice with a spine so far.

A cell's spine tracks are given in the ``[slice]`` table of its
``cells/NAME/cell.toml``, as ``spines = {CLK = 3}``, where the number is the
vertical track k. A port listed in both ``ports`` and ``spines`` is one pin
through the slice. Every other port is a bus with one bit a row. The spine's
track must be the one that a gate of its net reaches after compaction, moved
onto a track where it falls between two. In every bit a via1 on that column
joins the spine to the net's met1 track, at the mcon of the gate's li1 strap,
and the retargeter names the tracks that the net's gates reach when the record
gives another.

Checks
------

``matchslice.spec.load`` refuses the template with a MatchsliceError naming the
file, the line and the key for each of these faults.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - fault
     - example
   * - bit pitch not a whole number of horizontal tracks
     - ``bit_pitch_um = 4.09``
   * - a margin in the table above under its rule
     - ``n_band_top_um = 1.36`` leaves 0.18 um to the window (licon.14)
   * - a length that is not positive or is off the 0.005 um grid
     - ``n_band_bottom_um = 0.302``
   * - an unknown key, a table, a missing key or a value of the wrong type
     - ``rail_width_um = "0.48"``
   * - a line TOML cannot read, or a key given twice
     - ``nwell_edge_um 1.98``

The track check reads a LEF written by Magic's ``lef write`` and the cell's
``cell.toml``::

    python -m matchslice.checks.tracks build/lef/SLICE.lef cells/NAME/cell.toml

It prints one line a pin and exits 0 when every signal pin rectangle on met2 is
centred within 0.001 um on a vertical track, is at least 0.28 um wide and
0.68 um long, holds a via2 site on a met3 track, lies inside its bit row and at
least 0.14 um inside the slice's top and bottom edges, and every spine pin is
on its reserved track while no other pin is. Signal pins and spines closer in
x than 0.63 um that share a site must each be able to take a site of its own.
The check tries every choice of site for such a group, up to 10,000 trials, and
an undecided search is an error. The
VDD and VSS straps must be on vertical tracks too and at least 0.30 um wide, and the slice must be a
whole number of vertical tracks wide and its bits high. It exits 1 with the
reasons otherwise. A missing file, a garbled LEF line, a PIN section missing
for a port of ``cell.toml`` or a pin on an unknown layer is an error and also
exits 1.
