Slice datasheet
===============

This datasheet describes the library's slices, ms_psbuf_2_s4 and
ms_psmux2_1_s4. Both are four bits of 4.08 um, with pins on met2 slice tracks
and supply straps in the tap columns at both ends.

ms_psbuf_2_s4
-------------

ms_psbuf_2_s4 is a slice of four pseudo-static buffers, one in each 4.08 um bit
row, with X[n] = A[n]. Each bit is the ms_psbuf_2 cell of Device sizing, which
follows the improved pseudo-static buffer of Energy-Performance Tunable Digital
Circuits, 3.3. The four bits share VDD and VSS and nothing else.

Ports
~~~~~

Pins are met2 rectangles 0.28 um wide on the slice tracks. The table gives
them in um from the slice's bottom-left corner, as the slice's LEF abstract
draws them. Every signal pin is 1.05 um long and reaches two met3 tracks of a
block whose rows start on the 2.72 um grid, so a router lands via2 on either,
for A[0] at 1.02 or 1.70 um.

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 40

   * - port
     - direction
     - function
     - pin, x by y
   * - A[0], A[1], A[2], A[3]
     - input
     - data in of bits 0 to 3
     - 7.45 to 7.73 by 0.835 to 1.885, 6.275 to 7.325, 8.995 to 10.045 and 14.435 to 15.485
   * - X[0], X[1], X[2], X[3]
     - output
     - X[n] = A[n]
     - 12.05 to 12.33 by 1.515 to 2.565, 5.595 to 6.645, 9.675 to 10.725 and 13.755 to 14.805
   * - VDD
     - supply
     - 1.8 V at tt, 1.6 V at ss
     - two full-height stripes, 0.54 to 0.84 and 18.48 to 18.78
   * - VSS
     - ground
     - 0 V
     - two full-height stripes, 0.08 to 0.38 and 18.02 to 18.32

Area
~~~~

The kitcompare bench below prints these areas from the slice's LEF abstract and
the kit's LEF.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - bits
     - 4
   * - width by height
     - 18.86 by 16.32 um
   * - area of the slice
     - 307.795 um2
   * - area a bit
     - 76.949 um2
   * - sky130_fd_sc_hd__buf_2, from the kit's LEF
     - 5.0048 um2
   * - area a bit over buf_2
     - 15.38

Comparison with sky130_fd_sc_hd__buf_2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kitcompare bench drives the slice and the kit's buf_2 with the same input
slew into the same load and prints each cell's figures and their ratio, slice
over buf_2. Both netlists are extracted with wire resistance and capacitance,
the slice by ``signoff extract signoff/central.toml`` and buf_2 by ``signoff
extract signoff/kit.toml sky130_fd_sc_hd__buf_2``. All four bits of the slice
take each point, and its figures are the mean over the bits. The edges are
measured by the characteriser's own edge runs.

Delay runs from half supply at A to half supply at X. Output slew runs from
20% to 80% of the swing, and the input slew of the grid is measured the same
way on a straight ramp. The input capacitance is the charge drawn through A
over the swing, averaged over the rising and falling input. The internal energy
is the supply's energy for one output edge less the load's C V\ :sup:`2` on a
rising output, as the characteriser defines it for Liberty. The supply energy
keeps the load's share.

The figures below are at 60 ps input slew and 6 fF load, the second slew and
second load of the characterisation grid, where the Verilog specify delays are
read. They come from the kitcompare bench in ``signoff run
signoff/central.toml`` on the slice of the compact column model, at both
corners.

.. list-table::
   :header-rows: 1
   :widths: 28 6 11 11 11 11 11 11

   * - figure
     - unit
     - slice, tt
     - buf_2, tt
     - ratio, tt
     - slice, ss
     - buf_2, ss
     - ratio, ss
   * - delay, output rising
     - ps
     - 169.2
     - 118.1
     - 1.433
     - 252.1
     - 175.2
     - 1.439
   * - delay, output falling
     - ps
     - 188.7
     - 152.2
     - 1.239
     - 267
     - 217.9
     - 1.225
   * - slew, output rising
     - ps
     - 83.86
     - 52.23
     - 1.606
     - 121.3
     - 73.16
     - 1.658
   * - slew, output falling
     - ps
     - 73.63
     - 38.35
     - 1.92
     - 95.8
     - 55.49
     - 1.726
   * - input capacitance of A
     - fF
     - 4.843
     - 1.921
     - 2.521
     - 4.75
     - 1.877
     - 2.531
   * - internal energy, output rising
     - fJ
     - 148.2
     - 11.28
     - 13.14
     - 116.4
     - 9.297
     - 12.52
   * - internal energy, output falling
     - fJ
     - 105
     - 17.35
     - 6.051
     - 84.44
     - 13.85
     - 6.098
   * - supply energy, output rising
     - fJ
     - 167.6
     - 30.72
     - 5.456
     - 131.8
     - 24.66
     - 5.346
   * - supply energy, output falling
     - fJ
     - 105
     - 17.35
     - 6.051
     - 84.44
     - 13.85
     - 6.098

The same runs measure two more points. Under a heavy load of 80 fF at 60 ps
input slew, the slice drives a rising output faster than buf_2, whose pull-up
is 2.0 um wide against the slice's 2.66 um. At a slow input of 540 ps into 15 fF, the gap narrows from the one at the
nominal point. The input capacitance ratio stays between 2.52 and 2.54 at every
point. Both runs print the raw figures of each cell beside these ratios.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - ratio, slice over buf_2
     - 80 fF, tt
     - 80 fF, ss
     - 540 ps, tt
     - 540 ps, ss
   * - delay, output rising
     - 0.8488
     - 0.8547
     - 1.253
     - 1.142
   * - delay, output falling
     - 1.047
     - 0.9994
     - 0.9887
     - 0.9661
   * - slew, output rising
     - 0.6169
     - 0.5915
     - 1.265
     - 1.084
   * - slew, output falling
     - 0.7931
     - 0.7389
     - 1.316
     - 1.178
   * - internal energy, output rising
     - 14.48
     - 13.49
     - 14.22
     - 13.6
   * - internal energy, output falling
     - 6.178
     - 6.11
     - 6.299
     - 6.316
   * - supply energy, output rising
     - 1.575
     - 1.561
     - 3.425
     - 3.358
   * - supply energy, output falling
     - 6.178
     - 6.11
     - 6.299
     - 6.316

Compact column model
~~~~~~~~~~~~~~~~~~~~

The slice was first drawn with every gate and contact column on a 0.46 um track
of its own, so contacted gates stood 0.92 um apart. It is now drawn on the
compact column model of the slice template, with columns on a 0.23 um grid, and
its source orders its columns as the fall path, the rise path, the output stage
and the reset chain. The leaf is 17.02 um wide where it was 18.86 um.

The table compares the slice before and after this change with
sky130_fd_sc_hd__buf_2 extracted the same way, with wire resistance and
capacitance. It comes from ``.venv/bin/python benches/columns/run.py --before
e5e9cdc`` after ``make`` and ``signoff run signoff/central.toml``. The bench
builds the slice of commit e5e9cdc in a worktree of its own and signs off its
drc, lvs and pex there. Area and wiring come from signoff's figures of each
build, and the wiring of buf_2 is the sum of the capacitors in its extracted
netlist, which for the slice agrees with signoff's figure
(tests/test_columns_study.py). Every bit of the slice takes each point at 60 ps
input slew. The input capacitance is the mean over both loads, and the energy is
the supply's energy for one output edge at 10 fF, the load's share included.

.. list-table:: ms_psbuf_2_s4 before and after, a bit, against buf_2 at tt
   :header-rows: 1
   :widths: 28 8 11 11 11 15 15

   * - figure
     - unit
     - before
     - after
     - buf_2
     - before over buf_2
     - after over buf_2
   * - area
     - um2
     - 84.46
     - 76.95
     - 5.00
     - 16.88
     - 15.38
   * - wiring capacitance
     - fF
     - 21.82
     - 18.66
     - 2.54
     - 8.60
     - 7.36
   * - input capacitance of A
     - fF
     - 6.54
     - 4.84
     - 1.92
     - 3.40
     - 2.52
   * - delay at 10 fF, output rising
     - ps
     - 193.40
     - 183.57
     - 135.34
     - 1.43
     - 1.36
   * - delay at 10 fF, output falling
     - ps
     - 211.71
     - 200.95
     - 163.83
     - 1.29
     - 1.23
   * - delay at 30 fF, output rising
     - ps
     - 247.65
     - 239.82
     - 217.31
     - 1.14
     - 1.10
   * - delay at 30 fF, output falling
     - ps
     - 248.25
     - 243.30
     - 208.45
     - 1.19
     - 1.17
   * - supply energy at 10 fF, output rising
     - fJ
     - 178.08
     - 182.16
     - 43.84
     - 4.06
     - 4.16
   * - supply energy at 10 fF, output falling
     - fJ
     - 119.49
     - 105.73
     - 17.58
     - 6.80
     - 6.01

At ss the same run gives delay ratios within 0.05 of these, and the input
capacitance of A falls from 6.45 to 4.75 fF. The input capacitance falls
by a quarter, because A's two gate columns now stand side by side and its met1
track runs 1.61 um between its end columns where it ran 11.04 um. Every delay falls, by 5 to 11 ps
at tt and by 6 to 16 ps at ss, and the falling edge's energy by 12%. The rising edge's energy grows by 2%. The
slice meets neither goal of signoff/central.toml, 240 um2 and 48 fF for the
slice. fall_keeper, 2.97 um long, and outf_n, 1.15 um long, take 5.52 um of
the leaf between their contacts, and the p row holds nothing above
fall_keeper. Both rows stay on signoff/pending with their measured values.

Pulse widths
~~~~~~~~~~~~

The plot sends trains of single pulses from 0.2 to 3 ns wide through the slice
and through buf_2 at tt and draws the output width against the input width.
Each polarity runs at the grid point where the characteriser found the slice's
widest glitch-expansion width, 20 ps input slew into 80 fF for high pulses and
180 ps into 80 fF for low pulses, and both cells see the same pulses. The plot
comes from ``.venv/bin/python doc/plots/glitch_widths.py`` after ``make``, on
the slice of the compact column model.

.. image:: glitch_widths.png
   :alt: output pulse width against input pulse width for ms_psbuf_2_s4 and sky130_fd_sc_hd__buf_2, high and low pulses

Above about 0.9 ns both cells follow the diagonal, each with a small fixed
offset. Below it the slice stretches pulses. High pulses from 0.38 to 0.72 ns
leave it 0.42 to 0.75 ns wide, and low pulses from 0.38 to 0.72 ns leave it
0.71 to 0.82 ns wide. buf_2 narrows every high pulse by 0.12 ns or more and
widens low pulses of 0.6 ns and more by about 0.1 ns. The narrowest pulses are lost, where
the output never reaches half supply. The slice loses high pulses of 0.23 ns
and less and low pulses of 0.32 ns and less, and buf_2 loses high pulses of
0.32 ns and less and low pulses of 0.28 ns and less.

Characterisation
~~~~~~~~~~~~~~~~

``python -m matchslice characterize`` writes build/lib/matchslice__tt_025C_1v80.lib
and build/lib/matchslice__ss_100C_1v60.lib from the netlist that ``signoff
extract signoff/central.toml`` writes with wire resistance and capacitance.
It loads the kit's combined models of the corner, with the ss corner's high
resistor and capacitor models swapped in as signoff does, and simulates with
the options of signoff's arcs check. The corners are those of the
specification.

.. list-table::
   :header-rows: 1

   * - item
     - method
   * - delay and slew tables
     - 5 input slews by 5 loads, 50% for delay, 20% to 80% for slew, straight input ramps
   * - input slews
     - 20, 60, 180, 540 and 1500 ps (20% to 80%)
   * - loads
     - 2, 6, 15, 35 and 80 fF, the last also max_capacitance
   * - internal energy
     - supply energy of one output edge beyond the standing current, less the load's C V\ :sup:`2` on a rising output
   * - pin capacitance
     - charge through A over the swing, the median over every point measured on that bit
   * - leakage
     - an operating point in each of the 16 input states at gmin 1e-15, with every output checked against the function
   * - min_pulse_width_high and _low on A
     - the glitch-expansion width, below

Each transient carries four grid points, one on each bit with its own input
slew and load. The bits rise in turn and then fall in turn, each edge in a slot
of its own, so that the supply charge of every edge belongs to one bit. A slot
ends only when the output is within 1% of its rail and its last fifth draws
less than 0.2% of the slot's energy, or the run stops. Six transients cover 24
points, turning the bits so that each sees light and heavy loads, and a seventh
puts the second slew and second load on all four bits. Every bit carries the
same tables, and the seventh transient gives their spread.

.. list-table:: spread between the four bits at 60 ps and 6 fF
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - delay, output rising and falling
     - 0.90 and 0.24 ps
     - 1.53 and 0.05 ps
   * - slew, output rising and falling
     - 0.70 and 1.73 ps
     - 1.05 and 2.64 ps
   * - internal energy, output rising and falling
     - 0.22 and 0.28 fJ
     - 0.10 and 0.38 fJ

The largest spread is 2.3% of the falling slew at tt and 2.8% at ss, and each
bit lies within half of it from the mean that the tables hold. signoff's arcs
check compares every bit with fresh ngspice runs at a grid point of its own
choosing, and in ``signoff run signoff/central.toml`` every delay and slew
agreed within 2.7 ps, every pin capacitance within 1%, and every energy within
2.3%.

.. list-table:: figures from the Liberty files
   :header-rows: 1

   * - figure
     - tt, 1.8 V, 25 C
     - ss, 1.6 V, 100 C
   * - delay A to X at 60 ps and 6 fF, rising and falling
     - 169.2 and 188.7 ps
     - 252.1 and 267.0 ps
   * - delay at 1500 ps and 80 fF, rising and falling
     - 669.9 and 701.2 ps
     - 944.2 and 839.2 ps
   * - input capacitance of A
     - 4.84 fF
     - 4.76 fF
   * - leakage over the 16 states
     - 2.59 to 6.77 nW
     - 17.5 to 35.2 nW
   * - min_pulse_width_high
     - 726.4 ps
     - 1166.6 ps
   * - min_pulse_width_low
     - 723.1 ps
     - 1033.1 ps

Wire resistance
^^^^^^^^^^^^^^^

The netlist that the tables come from is extracted with ``parasitics = "rc"``,
the resistance of the li1, met1 and met2 wiring as well as its capacitance. A
netlist with capacitance alone flatters every delay of the slice. The table
gives the A-to-X delay at 60 ps and 6 fF, all four bits in one transient, with
each extraction. It comes from ``.venv/bin/python benches/parasitics/run.py``
after ``make`` at commit d53bd6b, which extracts the same GDS a second time
with ``parasitics = "c"`` in build/study/parasitics/c and runs the
characteriser's edge deck on both netlists. The wall time is that of one deck,
model load included, with four decks running side by side.

.. list-table:: A-to-X delay at 60 ps and 6 fF, mean of the four bits
   :header-rows: 1

   * - corner
     - extraction
     - output rising
     - output falling
     - wall time
   * - tt
     - c
     - 161.61 ps
     - 187.76 ps
     - 3.3 s
   * - tt
     - rc
     - 179.18 ps
     - 201.85 ps
     - 9.6 s
   * - ss
     - c
     - 248.08 ps
     - 265.25 ps
     - 3.0 s
   * - ss
     - rc
     - 268.61 ps
     - 281.67 ps
     - 9.8 s

Wire resistance adds 10.9% to the rising delay and 7.5% to the falling delay
at tt, and 8.3% and 6.2% at ss. The rc rows agree with the Liberty tables of that commit at
that point, 179.18 and 201.85 ps at tt, within 0.01 ps, which is the same
simulation of the same netlist. Each rc transient takes about three times as
long as a c transient.

Glitch-expansion width
^^^^^^^^^^^^^^^^^^^^^^

A pulse on A narrower than the reset path comes out widened (Energy-Performance
Tunable Digital Circuits, 3.5 and 3.5.1). For an input pulse of width w,
measured between its 50% crossings, o(w) is the output's width between its own
50% crossings. A plain buffer shifts every pulse's width by the difference of
its two delays, so the expansion is o(w) less w less the offset d = o(W) - W of
a reference pulse W. W is five reset-path delays plus the full ramp, where the
reset-path delay runs from X at half supply to the later of outr and outf at
half supply. The glitch-expansion width is the narrowest w at which the
expansion's magnitude stays within w/10. A lost pulse counts as zero wide.
The delay and slew tables hold for an edge that reaches a settled slice, and
the edge that ends a pulse near min_pulse_width can come up to a tenth of the
pulse width later than they give.

The search runs down from W and stops at the first width that fails, so a pulse
that is swallowed, or that passes again further down, never makes the width
smaller. It takes every slew at 80 fF and every load at 20 ps, high and low
pulses, eighteen searches in all. Only pulses that reach both rails are tried,
so none is narrower than its full ramp. Each search runs six widths, a ratio of
0.75 apart, from W down. Two refinements put three and then four more widths
into every bracket that may still hold the widest boundary, and the boundary is
interpolated linearly on the excess over w/10 between the last passing and the
first failing width. The widest search of each polarity, and every other
search at 80 fF whose boundary lies within 2% of it, then runs again on all
four bits, with six widths around its own boundary, in the two arrangements that
the psglitch bench drives. In trains the four bits are pulsed together, each
pulse a reset-path gap of about 5 ns after the one before. On a settled slice
each pulse starts 12 ns after the one before, and each bit 0.83 ns after the
bit below, so that the neighbours' edges fall within the pulse. The Liberty
value is the widest boundary over these runs and bits. The 2% is
confirm_within in specs/characterize.toml. The bracketing searches, at
ngspice's default trtol, place a boundary up to 0.62% away from the last
stage's, as the CI budget's study of the glitch search settings records, and
the settled arrangement moves it by up to 0.3% more.

.. list-table:: glitch-expansion widths, ps, from build/char/CORNER/ms_psbuf_2_s4.json of the characterisation that wrote the committed Liberty files
   :header-rows: 1

   * - searched point
     - high, tt
     - low, tt
     - high, ss
     - low, ss
   * - 20 ps, 2 fF
     - no boundary found
     - 452.5
     - no boundary found
     - 624.6
   * - 20 ps, 6 fF
     - no boundary found
     - 533.6
     - no boundary found
     - 748.9
   * - 20 ps, 15 fF
     - 437.7
     - 582.0
     - 823.0
     - 835.3
   * - 20 ps, 35 fF
     - 612.8
     - 633.9
     - 975.7
     - 910.5
   * - 20 ps, 80 fF
     - 725.4
     - 717.2
     - 1141.2
     - 1026.3
   * - 60 ps, 80 fF
     - 721.8
     - 715.9
     - 1137.3
     - 1025.4
   * - 180 ps, 80 fF
     - 725.4
     - 721.1
     - 1154.1
     - 1023.0
   * - 540 ps, 80 fF
     - no boundary found
     - no boundary found
     - 1167.7
     - 1036.2
   * - 1500 ps, 80 fF
     - no boundary found
     - no boundary found
     - no boundary found
     - no boundary found
   * - four bits at 20 ps, 80 fF, in trains
     - 723.4 to 724.6
     - 712.6 to 714.7
     - not run
     - 1021.0 to 1023.9
   * - four bits at 20 ps, 80 fF, settled and staggered
     - 724.2 to 726.4
     - 713.8 to 715.8
     - not run
     - 1021.8 to 1025.7
   * - four bits at 60 ps, 80 fF, in trains
     - 723.0 to 724.2
     - 715.1 to 717.1
     - not run
     - 1022.5 to 1025.4
   * - four bits at 60 ps, 80 fF, settled and staggered
     - 723.7 to 726.1
     - 716.1 to 718.1
     - not run
     - 1023.3 to 1027.2
   * - four bits at 180 ps, 80 fF, in trains
     - 721.8 to 723.0
     - 720.2 to 722.2
     - 1145.2 to 1147.0
     - 1023.5 to 1026.4
   * - four bits at 180 ps, 80 fF, settled and staggered
     - 722.3 to 724.8
     - 720.8 to 723.1
     - 1147.3 to 1151.4
     - 1024.6 to 1028.0
   * - four bits at 540 ps, 80 fF, in trains
     - not run
     - not run
     - 1161.2 to 1163.1
     - 1027.8 to 1030.6
   * - four bits at 540 ps, 80 fF, settled and staggered
     - not run
     - not run
     - 1162.3 to 1166.6
     - 1029.7 to 1033.1

The width grows with the load at every searched point and changes by less than
1.5% from 20 to 180 ps of input slew at 80 fF. The other 16 points of the grid
are not searched. A slow edge at the 540 and 1500 ps slews makes every
full-swing pulse long enough to pass, so those slews set a bound only where the
reset path is slow, as at ss.

The last stage does not run where the search found no boundary, or one more
than 2% below the widest, as for high pulses at 20 and 60 ps at ss, 2.3% and
2.6% below the 540 ps search. The staggered bits set all four Liberty values,
0.9 to 1.8 ps above the trains at tt and 2.5 to 3.5 ps at ss. In trains, bits
0 and 3, with one neighbour each, lie above bits 1 and 2. At tt the high value
comes from 20 ps, where the search gave the same 725.4 ps as at 180 ps and the
last stage finds the boundary 1.6 ps wider than at 180 ps.

``signoff`` simulates no min_pulse_width of a combinational input, so the
psglitch bench holds them. At each corner it reads the Liberty value of every
bit back and drives every bit at every slew of the 80 fF column whose search
found a boundary, in each side state searched there, and at the point that set
the value, in both arrangements. In trains it runs five widths from W down to
the value, the value itself and 0.7 times it. On a settled slice, with the bits
staggered, it runs W, the value and 0.7 times it. W and the gaps between pulses
come from the search at that slew. For each arrangement it prints the largest
excess over a tenth of the width from the value up to W, over every slew and
at each slew, and the least output width error over input width at 0.7 times
the value at the point that set it. The trains' figures are those of the
specification's four psbuf rows, and the settled figures are held to the same
1 ps by two rows of signoff/central.toml. An excess is negative wherever the
expansion stays inside its tenth. The figures come from ``signoff run
signoff/central.toml`` on the characterisation that wrote the committed Liberty
files. The largest excess at any one slew is 0.03 ps at tt and 0.12 ps at ss,
both on a settled slice.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - tt
     - ss
   * - psglitch.psbuf_high_excess_at_mpw_ps
     - at most 1
     - -1.523
     - -2.774
   * - psglitch.psbuf_high_disturbance_at_0p7
     - at least 0.3
     - 0.371
     - 0.372
   * - psglitch.psbuf_low_excess_at_mpw_ps
     - at most 1
     - -0.744
     - -1.972
   * - psglitch.psbuf_low_disturbance_at_0p7
     - at least 0.3
     - 0.484
     - 0.468
   * - psglitch.psbuf_settled_high_excess_at_mpw_ps
     - at most 1
     - 0.009
     - 0.028
   * - psglitch.psbuf_settled_high_disturbance_at_0p7
     - none
     - 0.375
     - 0.374
   * - psglitch.psbuf_settled_low_excess_at_mpw_ps
     - at most 1
     - 0.029
     - 0.116
   * - psglitch.psbuf_settled_low_disturbance_at_0p7
     - none
     - 0.486
     - 0.470
   * - psorder.psbuf_res_rise_margin_ps
     - at least 1
     - 168.55
     - 261.96
   * - psorder.psbuf_res_fall_margin_ps
     - at least 1
     - 155.64
     - 209.64

tests/test_psglitch_second_method.py runs sky130_fd_sc_hd__buf_2, extracted the
same way, through the pulses and measures that the bench used at each corner,
in trains and on a settled slice, at every slew that the bench drove. From the
Liberty value up, buf_2 changes no pulse by more than a tenth of its width, and
it widens none. At 0.7 times the value and 80 fF it narrows high pulses by 18.7
to 19.3% at tt and 13.1 to 14.5% at ss, and low pulses by 4.9 to 7.7% at tt and
6.0 to 59.4% at ss, the most at 540 ps, in both arrangements, which is
filtering and not expansion.

ms_psmux2_1_s4
--------------

ms_psmux2_1_s4 is a slice of four pseudo-static 2:1 muxes, one in each 4.08 um
bit row, with X[n] = S ? A1[n] : A0[n]. Each bit is the ms_psmux2_1 cell of
Device sizing, a transmission-gate selector with its own select inverter in
front of the output stage of ms_psbuf_2. The four bits share S, VDD and VSS. S
is one met2 spine on track 9, 0.14 um inside the slice's top and bottom edges,
with a via stack in every bit over the gate of the select inverter.

Ports
~~~~~

Pins are met2 rectangles 0.28 um wide on the slice tracks, in um from the
slice's bottom-left corner, as the slice's LEF abstract draws them. A0 and X
pins are 1.05 um long and reach two met3 tracks of a block whose rows start on
the 2.72 um grid. A1 pins are 0.68 um long and centred on one met3 track.

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 40

   * - port
     - direction
     - function
     - pin, x by y
   * - A0[0], A0[1], A0[2], A0[3]
     - input
     - data in of bits 0 to 3, passed while S is low
     - 1.01 to 1.29 by 2.195 to 3.245, 4.915 to 5.965, 10.355 to 11.405 and 13.075 to 14.125
   * - A1[0], A1[1], A1[2], A1[3]
     - input
     - data in of bits 0 to 3, passed while S is high
     - 2.85 to 3.13 by 0.68 to 1.36, 6.80 to 7.48, 8.84 to 9.52 and 14.96 to 15.64
   * - S
     - input
     - select of all four bits
     - 4.23 to 4.51 by 0.14 to 16.18
   * - X[0], X[1], X[2], X[3]
     - output
     - X[n] = S ? A1[n] : A0[n]
     - 15.73 to 16.01 by 1.515 to 2.565, 5.595 to 6.645, 9.675 to 10.725 and 13.755 to 14.805
   * - VDD
     - supply
     - 1.8 V at tt, 1.6 V at ss
     - two full-height stripes, 0.54 to 0.84 and 22.16 to 22.46
   * - VSS
     - ground
     - 0 V
     - two full-height stripes, 0.08 to 0.38 and 21.70 to 22.00

Area
~~~~

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - bits
     - 4
   * - width by height
     - 22.54 by 16.32 um
   * - area of the slice
     - 367.853 um2
   * - area a bit
     - 91.963 um2
   * - sky130_fd_sc_hd__mux2_1, from the kit's LEF
     - 11.2608 um2
   * - area a bit over mux2_1
     - 8.167

Characterisation
~~~~~~~~~~~~~~~~

The tables come from ``python -m matchslice characterize`` as for the buffer.
Each data input has two timing groups to X, one for each level of the other
data input, under ``when`` conditions such as ``!S&!A1[0]``. A1 and A0 held
high or low move the delays by under 0.2 ps. S has one non-unate group to every
X. S is one source for all four bits, so each S transient moves every bit at
once, all at one load and one side state, and the slower of the two side states
(A0 low and A1 high, where X follows S, or the reverse) gives each entry. The
energy of an S edge is a quarter of the slot's. Leakage is measured in every
one of the 512 input states.

signoff's arcs check compares the tables with fresh ngspice runs at points of
its own choosing. With the side states of signoff's own sampled walk every item
passed. In a run of commit 5401314, where the slice had logic vectors that put
the other bits in other states, it passed 294 of 296 items. The two others were
falling slews at ss and light loads. A1[1] to X[1] with A0[1] high gave
88.01 ps in the table at 20 ps and 6 fF against 80.67 ps in signoff's run
(+9.1%), and S to X[2] gave 78.03 ps at 180 ps and 2 fF against 74.01 ps
(+5.4%), against the 5% or 2 ps allowed. The falling slew at ss therefore
differs by several percent between the states and edge spacings that the
characteriser's transients and signoff's vectors leave the slice in. The cause
is not confirmed.

.. list-table:: figures from the Liberty files
   :header-rows: 1

   * - figure
     - tt, 1.8 V, 25 C
     - ss, 1.6 V, 100 C
   * - delay A0 to X, S low at 60 ps and 6 fF, rising and falling
     - 215.3 and 227.5 ps
     - 321.7 and 325.4 ps
   * - delay A1 to X, S high at 60 ps and 6 fF, rising and falling
     - 226.6 and 216.4 ps
     - 337.8 and 307.7 ps
   * - delay S to X at 60 ps and 6 fF, rising and falling
     - 279.5 and 352.2 ps
     - 424.1 and 504.8 ps
   * - delay A0 to X at 1500 ps and 80 fF, rising and falling
     - 785.7 and 749.5 ps
     - 1087.0 and 935.8 ps
   * - delay S to X at 1500 ps and 80 fF, rising and falling
     - 705.7 and 882.8 ps
     - 1072.3 and 1155.0 ps
   * - input capacitance of A0[0] and A1[0]
     - 13.55 and 13.45 fF
     - 13.98 and 13.88 fF
   * - input capacitance of S, the whole pin
     - 21.58 fF
     - 21.23 fF
   * - leakage over the 512 states
     - 2.59 to 6.88 nW
     - 17.55 to 36.06 nW
   * - min_pulse_width_high and _low on A0
     - 701.1 and 712.1 ps
     - 1134.7 and 1020.2 ps
   * - min_pulse_width_high and _low on A1
     - 715.5 and 691.5 ps
     - 1149.6 and 988.6 ps
   * - min_pulse_width_high and _low on S
     - 678.6 and 765.5 ps
     - 1022.7 and 1123.7 ps

The glitch-expansion widths come from the search of the buffer's section, run
on each input. A0 is searched with S low and A1 held low, and A1 with S high
and A0 held low. S is searched in both side states, and the wider width is
kept. The bracketing stages run at ngspice's default trtol and the last stage,
which sets each width on all four bits in trains and on a settled slice, at
signoff's trtol of 0.15, as the CI budget's study of the glitch search settings
records. The staggered bits set every width of A0 and A1 but A0's low width at
ss. S moves all four bits at once, so it is never staggered, and its widths
come from the trains. These are the psglitch and psorder figures of the
specification's six psmux2 rows and of the two settled rows of
signoff/central.toml, each the worst over bits, inputs and slews, from
``signoff run signoff/central.toml`` on the characterisation that wrote the
committed Liberty files.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - tt
     - ss
   * - psorder.psmux2_res_rise_margin_ps
     - at least 1
     - 150.45
     - 230.74
   * - psorder.psmux2_res_fall_margin_ps
     - at least 1
     - 155.44
     - 209.16
   * - psglitch.psmux2_high_excess_at_mpw_ps
     - at most 1
     - -0.008
     - -0.017
   * - psglitch.psmux2_high_disturbance_at_0p7
     - at least 0.3
     - 0.326
     - 0.343
   * - psglitch.psmux2_low_excess_at_mpw_ps
     - at most 1
     - -0.006
     - -0.014
   * - psglitch.psmux2_low_disturbance_at_0p7
     - at least 0.3
     - 0.473
     - 0.476
   * - psglitch.psmux2_settled_high_excess_at_mpw_ps
     - at most 1
     - 0.001
     - 0.046
   * - psglitch.psmux2_settled_high_disturbance_at_0p7
     - none
     - 0.329
     - 0.340
   * - psglitch.psmux2_settled_low_excess_at_mpw_ps
     - at most 1
     - 0.022
     - 0.070
   * - psglitch.psmux2_settled_low_disturbance_at_0p7
     - none
     - 0.474
     - 0.475

A high pulse on A1 sets the least disturbance at both corners, 0.326 at tt and
0.343 at ss. Device sizing gives how the transmission gates were widened to
keep it above 0.3 at ss.

The last stage runs A0's high pulses at 180 ps alone at tt and at 540 ps alone
at ss, and A1's high pulses at 540 ps alone at ss, since every other search of
theirs lies more than 2% lower. Every other input and polarity runs at three or
four slews, and S in the side state whose searches were the wider. A1's low
value comes from 180 ps at both corners, 3.7 ps above the 20 ps point at tt,
where the bracketing search had found the widest boundary. The largest excess
at any one slew is 0.02 ps at tt and 0.07 ps at ss, both for low pulses on A1
on a settled slice.

Comparison with sky130_fd_sc_hd__mux2_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kitcompare bench drives ms_psmux2_1_s4 and the kit's mux2_1 with the same
input slew into the same load and prints each cell's figures and their ratio,
slice over mux2_1. Both netlists are extracted with wire resistance and
capacitance, the slice by ``signoff extract signoff/central.toml`` and mux2_1
by ``signoff extract signoff/kit.toml``. Delay, slew, input capacitance and
energy are measured as for buf_2 above, at 60 ps input slew and 6 fF load,
where the Verilog specify delays are read. Each input moves X with the other
two held as the table gives, and the side state of S makes X follow S, as in
the positive-unate S arc of mux2_1.

.. list-table::
   :header-rows: 1

   * - input that moves
     - inputs held
   * - A0
     - S low, A1 low
   * - A1
     - S high, A0 low
   * - S
     - A0 low, A1 high

A0 and A1 move one bit at a time, and the slice's figures are the mean over its
four bits. S moves every output at once. Its delay and slew are the mean over
the four outputs, and its input capacitance and energies are a quarter of what
the pin draws, a bit's share to set beside one mux2_1. The whole S pin draws
16.54 fF at tt and 16.20 fF at ss. The figures are from the same ``signoff run
signoff/central.toml``. The Liberty capacitance of S, 21.58 fF at tt, is the
median over every edge of both side states. Read back from the characteriser's
S transients that made the committed Liberty files, S draws 16.54 fF where X
follows it and 26.62 fF where X opposes it, with A0 high and A1 low, at tt, and
16.20 and 26.26 fF at ss, each within 0.02 fF over the grid.

.. list-table::
   :header-rows: 1
   :widths: 28 6 11 11 11 11 11 11

   * - figure
     - unit
     - slice, tt
     - mux2_1, tt
     - ratio, tt
     - slice, ss
     - mux2_1, ss
     - ratio, ss
   * - A0, delay, output rising
     - ps
     - 215.3
     - 170
     - 1.267
     - 321.7
     - 266.2
     - 1.208
   * - A0, delay, output falling
     - ps
     - 227.5
     - 298.5
     - 0.7621
     - 325.4
     - 502.4
     - 0.6477
   * - A0, slew, output rising
     - ps
     - 85.95
     - 90.64
     - 0.9482
     - 122.3
     - 128.1
     - 0.9549
   * - A0, slew, output falling
     - ps
     - 67.83
     - 85.41
     - 0.7941
     - 86.99
     - 134
     - 0.6493
   * - A0, input capacitance
     - fF
     - 13.55
     - 1.801
     - 7.524
     - 13.98
     - 1.754
     - 7.967
   * - A0, internal energy, output rising
     - fJ
     - 130.2
     - 8.091
     - 16.09
     - 101.6
     - 6.673
     - 15.23
   * - A0, internal energy, output falling
     - fJ
     - 121.2
     - 14.43
     - 8.404
     - 97.64
     - 11.54
     - 8.462
   * - A0, supply energy, output rising
     - fJ
     - 149.6
     - 27.53
     - 5.435
     - 117
     - 22.03
     - 5.308
   * - A0, supply energy, output falling
     - fJ
     - 121.2
     - 14.43
     - 8.404
     - 97.64
     - 11.54
     - 8.462
   * - A1, delay, output rising
     - ps
     - 226.6
     - 172.5
     - 1.314
     - 337.8
     - 271.4
     - 1.245
   * - A1, delay, output falling
     - ps
     - 216.4
     - 308.7
     - 0.7008
     - 307.7
     - 519.9
     - 0.5918
   * - A1, slew, output rising
     - ps
     - 86.05
     - 90.84
     - 0.9472
     - 122.2
     - 128.6
     - 0.9504
   * - A1, slew, output falling
     - ps
     - 68.16
     - 86.2
     - 0.7907
     - 87.41
     - 134.9
     - 0.6478
   * - A1, input capacitance
     - fF
     - 13.45
     - 2.186
     - 6.153
     - 13.88
     - 2.14
     - 6.483
   * - A1, internal energy, output rising
     - fJ
     - 135.4
     - 8.105
     - 16.71
     - 105.6
     - 6.766
     - 15.61
   * - A1, internal energy, output falling
     - fJ
     - 116
     - 14.63
     - 7.929
     - 93.6
     - 11.71
     - 7.995
   * - A1, supply energy, output rising
     - fJ
     - 154.9
     - 27.54
     - 5.622
     - 121
     - 22.13
     - 5.468
   * - A1, supply energy, output falling
     - fJ
     - 116
     - 14.63
     - 7.929
     - 93.6
     - 11.71
     - 7.995
   * - S, delay, output rising
     - ps
     - 281.2
     - 178.2
     - 1.579
     - 427.8
     - 284.7
     - 1.502
   * - S, delay, output falling
     - ps
     - 352.2
     - 360.2
     - 0.9778
     - 504.8
     - 605.7
     - 0.8335
   * - S, slew, output rising
     - ps
     - 86.81
     - 90.99
     - 0.954
     - 123.3
     - 128.6
     - 0.9589
   * - S, slew, output falling
     - ps
     - 68.35
     - 80.92
     - 0.8447
     - 86.73
     - 125.5
     - 0.6911
   * - S, input capacitance, a bit's share
     - fF
     - 4.135
     - 4.109
     - 1.006
     - 4.05
     - 4.015
     - 1.009
   * - S, internal energy, output rising, a bit's share
     - fJ
     - 137.3
     - 7.77
     - 17.67
     - 107.1
     - 6.651
     - 16.11
   * - S, internal energy, output falling, a bit's share
     - fJ
     - 133.5
     - 25.29
     - 5.278
     - 107.2
     - 20.21
     - 5.307
   * - S, supply energy, output rising, a bit's share
     - fJ
     - 156.7
     - 27.21
     - 5.759
     - 122.5
     - 22.01
     - 5.565
   * - S, supply energy, output falling, a bit's share
     - fJ
     - 133.5
     - 25.29
     - 5.278
     - 107.2
     - 20.21
     - 5.307
