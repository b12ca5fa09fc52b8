ms_psbuf_2_s4 datasheet
=======================

ms_psbuf_2_s4 is a slice of four pseudo-static buffers, one in each 4.08 um bit
row, with X[n] = A[n]. Each bit is the ms_psbuf_2 cell of Device sizing, which
follows the improved pseudo-static buffer of Energy-Performance Tunable Digital
Circuits, 3.3. The four bits share VDD and VSS and nothing else.

Ports
-----

Pins are met2 rectangles on the slice tracks. The table gives them in um from
the slice's bottom-left corner, as the slice's LEF abstract draws them.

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
     - 8.38 to 8.64 by 2.42 to 3.02, 5.14 to 5.74, 10.58 to 11.18 and 13.30 to 13.90
   * - X[0], X[1], X[2], X[3]
     - output
     - X[n] = A[n]
     - 11.14 to 11.40 by 1.06 to 1.66, 6.50 to 7.10, 9.22 to 9.82 and 14.66 to 15.26
   * - VDD
     - supply
     - 1.8 V at tt, 1.6 V at ss
     - two full-height stripes, 0.56 to 0.82 and 20.34 to 20.60
   * - VSS
     - ground
     - 0 V
     - two full-height stripes, 0.10 to 0.36 and 19.88 to 20.14

Area
----

The kitcompare bench below prints these areas from the slice's LEF abstract and
the kit's LEF.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - bits
     - 4
   * - width by height
     - 20.70 by 16.32 um
   * - area of the slice
     - 337.824 um2
   * - area a bit
     - 84.456 um2
   * - sky130_fd_sc_hd__buf_2, from the kit's LEF
     - 5.0048 um2
   * - area a bit over buf_2
     - 16.88

Comparison with sky130_fd_sc_hd__buf_2
--------------------------------------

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
read. They come from ``signoff sim signoff/central.toml kitcompare --corner tt``
and the same command with ``--corner ss``.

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
     - 179.1
     - 118.1
     - 1.516
     - 268.5
     - 175.2
     - 1.533
   * - delay, output falling
     - ps
     - 201.8
     - 152.2
     - 1.325
     - 281.6
     - 217.9
     - 1.292
   * - slew, output rising
     - ps
     - 80.33
     - 52.23
     - 1.538
     - 115.4
     - 73.16
     - 1.577
   * - slew, output falling
     - ps
     - 61.83
     - 38.35
     - 1.612
     - 81.5
     - 55.49
     - 1.469
   * - input capacitance of A
     - fF
     - 6.489
     - 1.921
     - 3.378
     - 6.4
     - 1.877
     - 3.41
   * - internal energy, output rising
     - fJ
     - 143.7
     - 11.28
     - 12.75
     - 112.9
     - 9.297
     - 12.15
   * - internal energy, output falling
     - fJ
     - 118.5
     - 17.35
     - 6.831
     - 94.86
     - 13.85
     - 6.851
   * - supply energy, output rising
     - fJ
     - 163.2
     - 30.72
     - 5.312
     - 128.3
     - 24.66
     - 5.202
   * - supply energy, output falling
     - fJ
     - 118.5
     - 17.35
     - 6.831
     - 94.86
     - 13.85
     - 6.851

The same runs measure two more points. Under a heavy load of 80 fF at 60 ps
input slew, the slice drives a rising output faster than buf_2, whose pull-up
is 2.0 um wide against the slice's 2.66 um. At a slow input of 540 ps into 15 fF, the gap narrows from the one at the
nominal point. The input capacitance ratio stays between 3.38 and 3.41 at every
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
     - 0.856
     - 0.868
     - 1.296
     - 1.178
   * - delay, output falling
     - 1.048
     - 1.001
     - 1.025
     - 0.9916
   * - slew, output rising
     - 0.5972
     - 0.5737
     - 1.13
     - 1.008
   * - slew, output falling
     - 0.7588
     - 0.7149
     - 1.155
     - 1.091
   * - internal energy, output rising
     - 14.09
     - 13.09
     - 13.78
     - 13.13
   * - internal energy, output falling
     - 6.873
     - 6.799
     - 7.069
     - 7.062
   * - supply energy, output rising
     - 1.558
     - 1.543
     - 3.345
     - 3.272
   * - supply energy, output falling
     - 6.873
     - 6.799
     - 7.069
     - 7.062

Pulse widths
------------

The plot sends trains of single pulses from 0.2 to 3 ns wide through the slice
and through buf_2 at tt and draws the output width against the input width.
Each polarity runs at the grid point where the characteriser found the slice's
widest glitch-expansion width, 20 ps input slew into 80 fF for high pulses and
180 ps into 80 fF for low pulses, and both cells see the same pulses. The plot
comes from ``.venv/bin/python doc/plots/glitch_widths.py`` after ``make``.

.. image:: glitch_widths.png
   :alt: output pulse width against input pulse width for ms_psbuf_2_s4 and sky130_fd_sc_hd__buf_2, high and low pulses

Above about 0.9 ns both cells follow the diagonal, each with a small fixed
offset. Below it the slice stretches pulses. High pulses from 0.32 to 0.72 ns
leave it 0.36 to 0.78 ns wide, and low pulses from 0.38 to 0.72 ns leave it
0.67 to 0.80 ns wide. buf_2 narrows every high pulse by 0.12 ns or more and
widens low pulses of 0.6 ns and more by about 0.1 ns. The narrowest pulses are lost, where
the output never reaches half supply. The slice loses high pulses of 0.23 ns
and less and low pulses of 0.32 ns and less, and buf_2 loses high pulses of
0.32 ns and less and low pulses of 0.28 ns and less.

Characterisation
----------------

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
     - 0.93 and 0.20 ps
     - 1.53 and 0.32 ps
   * - slew, output rising and falling
     - 0.82 and 1.99 ps
     - 1.33 and 2.67 ps
   * - internal energy, output rising and falling
     - 0.27 and 0.24 fJ
     - 0.21 and 0.37 fJ

The largest spread is 3.2% of the falling slew at tt and 3.3% at ss, and each
bit lies within half of it from the mean that the tables hold. signoff's arcs
check compares every bit with fresh ngspice runs at a grid point of its own
choosing, and in ``signoff run signoff/central.toml`` every delay and slew
agreed within 2.8 ps, every pin capacitance within 1%, and every energy within
2.5%.

.. list-table:: figures from the Liberty files
   :header-rows: 1

   * - figure
     - tt, 1.8 V, 25 C
     - ss, 1.6 V, 100 C
   * - delay A to X at 60 ps and 6 fF, rising and falling
     - 179.1 and 201.8 ps
     - 268.5 and 281.6 ps
   * - delay at 1500 ps and 80 fF, rising and falling
     - 678.3 and 713.6 ps
     - 953.8 and 852.2 ps
   * - input capacitance of A
     - 6.49 fF
     - 6.41 fF
   * - leakage over the 16 states
     - 2.59 to 6.77 nW
     - 17.5 to 35.2 nW
   * - min_pulse_width_high
     - 762.1 ps
     - 1212.9 ps
   * - min_pulse_width_low
     - 686.1 ps
     - 981.2 ps

Glitch-expansion width
~~~~~~~~~~~~~~~~~~~~~~

A pulse on A narrower than the reset path comes out widened (Energy-Performance
Tunable Digital Circuits, 3.5 and 3.5.1). For an input pulse of width w,
measured between its 50% crossings, o(w) is the output's width between its own
50% crossings. A plain buffer shifts every pulse's width by the difference of
its two delays, so the expansion is o(w) less w less the offset d = o(W) - W of
a reference pulse W. W is five reset-path delays plus the full ramp, where the
reset-path delay runs from X at half supply to the later of outr and outf at
half supply. The glitch-expansion width is the narrowest w at which the
expansion's magnitude stays within w/10. A lost pulse counts as zero wide.

The search runs down from W and stops at the first width that fails, so a pulse
that is swallowed, or that passes again further down, never makes the width
smaller. It takes every slew at 80 fF and every load at 20 ps, high and low
pulses, eighteen searches in all. Only pulses that reach both rails are tried,
so none is narrower than its full ramp. Each search runs six widths, a ratio of
0.75 apart, from W down. Two refinements put three and then four more widths
into every bracket that may still hold the widest boundary, and the boundary is
interpolated linearly on the excess over w/10 between the last passing and the
first failing width. The widest search of each polarity then runs again on all
four bits at once, with six widths around its boundary, as the psglitch bench
drives them, and the Liberty value is the widest of the four boundaries.

.. list-table:: glitch-expansion widths, ps, from build/char/CORNER/ms_psbuf_2_s4.json of the same run
   :header-rows: 1

   * - searched point
     - high, tt
     - low, tt
     - high, ss
     - low, ss
   * - 20 ps, 2 fF
     - none down to 393.5
     - 475.8
     - none down to 611.3
     - 672.5
   * - 20 ps, 6 fF
     - none down to 396.1
     - 520.7
     - 755.4
     - 736.9
   * - 20 ps, 15 fF
     - 568.6
     - 556.1
     - 909.1
     - 795.8
   * - 20 ps, 35 fF
     - 654.8
     - 602.4
     - 1030.8
     - 863.3
   * - 20 ps, 80 fF
     - 762.7
     - 680.3
     - 1194.4
     - 972.0
   * - 60 ps, 80 fF
     - 758.9
     - 679.6
     - 1190.6
     - 970.8
   * - 180 ps, 80 fF
     - 758.0
     - 684.9
     - 1196.3
     - 970.0
   * - 540 ps, 80 fF
     - none down to the ramp
     - none down to the ramp
     - 1211.9
     - 981.7
   * - 1500 ps, 80 fF
     - none down to the ramp
     - none down to the ramp
     - none down to the ramp
     - none down to the ramp
   * - all four bits at the widest point
     - 760.4 to 762.1
     - 684.1 to 686.1
     - 1210.8 to 1212.9
     - 978.5 to 981.2

The width grows with the load at every searched point and changes by less than
1% from 20 to 180 ps of input slew at 80 fF. The other 16 points of the grid
are not searched. A slow edge at the 540 and 1500 ps slews makes every
full-swing pulse long enough to pass, so those slews set a bound only where the
reset path is slow, as at ss.

``signoff`` simulates no min_pulse_width of a combinational input, so the
psglitch bench holds them. At each corner it reads the Liberty value of every
bit back, drives every bit at the point that set it with five widths from W
down to the value, the value itself and 0.7 times it, and prints the largest
excess over a tenth of the width from the value up to W and the least output
width error over input width at 0.7 times the value. These are the figures of
the specification's four psbuf rows, from ``signoff run signoff/central.toml``.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - tt
     - ss
   * - psglitch.psbuf_high_excess_at_mpw_ps
     - at most 1
     - -0.006
     - -0.006
   * - psglitch.psbuf_high_disturbance_at_0p7
     - at least 0.3
     - 0.417
     - 0.430
   * - psglitch.psbuf_low_excess_at_mpw_ps
     - at most 1
     - -0.006
     - -0.006
   * - psglitch.psbuf_low_disturbance_at_0p7
     - at least 0.3
     - 0.488
     - 0.351
   * - psorder.psbuf_res_rise_margin_ps
     - at least 1
     - 181.39
     - 280.63
   * - psorder.psbuf_res_fall_margin_ps
     - at least 1
     - 106.23
     - 140.84

tests/test_psglitch_second_method.py runs sky130_fd_sc_hd__buf_2, extracted the
same way, through the trains and measures that the bench used at each corner.
From the Liberty value up, buf_2 changes no pulse by more than a tenth of its
width, and it widens none. At 0.7 times the value and 80 fF it narrows high
pulses by up to 17% at tt and loses the 687 ps low pulse at ss, which is
filtering and not expansion.
