ms_psbuf_2_s4 datasheet
=======================

ms_psbuf_2_s4 is a slice of four pseudo-static buffers, one in each 4.08 um bit
row, with X[n] = A[n]. Each bit is the ms_psbuf_2 cell of Device sizing, which
follows the improved pseudo-static buffer of Energy-Performance Tunable Digital
Circuits, 3.3. The four bits share VDD and VSS and nothing else.

Ports
-----

Pins are met2 rectangles 0.28 um wide on the slice tracks. The table gives
them in um from the slice's bottom-left corner, as the slice's LEF abstract
draws them. Every signal pin is 1.05 um long and reaches two met3 tracks of a
block whose rows start on the 2.72 um grid, so a router lands via2 on either,
for A[0] at 2.38 or 3.06 um.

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
     - 8.37 to 8.65 by 2.195 to 3.245, 4.915 to 5.965, 10.355 to 11.405 and 13.075 to 14.125
   * - X[0], X[1], X[2], X[3]
     - output
     - X[n] = A[n]
     - 11.13 to 11.41 by 0.835 to 1.885, 6.275 to 7.325, 8.995 to 10.045 and 14.435 to 15.485
   * - VDD
     - supply
     - 1.8 V at tt, 1.6 V at ss
     - two full-height stripes, 0.54 to 0.84 and 20.32 to 20.62
   * - VSS
     - ground
     - 0 V
     - two full-height stripes, 0.08 to 0.38 and 19.86 to 20.16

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
     - 179.6
     - 118.1
     - 1.521
     - 269.3
     - 175.2
     - 1.537
   * - delay, output falling
     - ps
     - 202.2
     - 152.2
     - 1.328
     - 282.2
     - 217.9
     - 1.295
   * - slew, output rising
     - ps
     - 80.51
     - 52.23
     - 1.541
     - 115.6
     - 73.16
     - 1.581
   * - slew, output falling
     - ps
     - 61.97
     - 38.35
     - 1.616
     - 81.74
     - 55.49
     - 1.473
   * - input capacitance of A
     - fF
     - 6.536
     - 1.921
     - 3.402
     - 6.447
     - 1.877
     - 3.435
   * - internal energy, output rising
     - fJ
     - 144.1
     - 11.28
     - 12.78
     - 113.2
     - 9.297
     - 12.17
   * - internal energy, output falling
     - fJ
     - 118.9
     - 17.35
     - 6.853
     - 95.16
     - 13.85
     - 6.873
   * - supply energy, output rising
     - fJ
     - 163.5
     - 30.72
     - 5.324
     - 128.5
     - 24.66
     - 5.213
   * - supply energy, output falling
     - fJ
     - 118.9
     - 17.35
     - 6.853
     - 95.16
     - 13.85
     - 6.873

The same runs measure two more points. Under a heavy load of 80 fF at 60 ps
input slew, the slice drives a rising output faster than buf_2, whose pull-up
is 2.0 um wide against the slice's 2.66 um. At a slow input of 540 ps into 15 fF, the gap narrows from the one at the
nominal point. The input capacitance ratio stays between 3.40 and 3.44 at every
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
     - 0.8571
     - 0.8693
     - 1.298
     - 1.18
   * - delay, output falling
     - 1.049
     - 1.002
     - 1.026
     - 0.9929
   * - slew, output rising
     - 0.5975
     - 0.5741
     - 1.132
     - 1.01
   * - slew, output falling
     - 0.7596
     - 0.7157
     - 1.157
     - 1.094
   * - internal energy, output rising
     - 14.12
     - 13.11
     - 13.81
     - 13.16
   * - internal energy, output falling
     - 6.893
     - 6.82
     - 7.09
     - 7.084
   * - supply energy, output rising
     - 1.559
     - 1.544
     - 3.35
     - 3.277
   * - supply energy, output falling
     - 6.893
     - 6.82
     - 7.09
     - 7.084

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
     - 0.94 and 0.21 ps
     - 1.55 and 0.33 ps
   * - slew, output rising and falling
     - 0.79 and 1.97 ps
     - 1.28 and 2.66 ps
   * - internal energy, output rising and falling
     - 0.26 and 0.24 fJ
     - 0.22 and 0.36 fJ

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
     - 179.6 and 202.2 ps
     - 269.3 and 282.2 ps
   * - delay at 1500 ps and 80 fF, rising and falling
     - 678.9 and 714.2 ps
     - 954.6 and 853.0 ps
   * - input capacitance of A
     - 6.54 fF
     - 6.45 fF
   * - leakage over the 16 states
     - 2.59 to 6.77 nW
     - 17.5 to 35.2 nW
   * - min_pulse_width_high
     - 763.1 ps
     - 1214.6 ps
   * - min_pulse_width_low
     - 686.7 ps
     - 982.0 ps

Wire resistance
~~~~~~~~~~~~~~~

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
     - none down to 394.0
     - 477.2
     - none down to 612.2
     - 674.4
   * - 20 ps, 6 fF
     - none down to 396.6
     - 521.6
     - 760.2
     - 738.3
   * - 20 ps, 15 fF
     - 570.0
     - 556.8
     - 911.1
     - 796.9
   * - 20 ps, 35 fF
     - 656.0
     - 603.1
     - 1032.6
     - 864.3
   * - 20 ps, 80 fF
     - 763.8
     - 681.1
     - 1196.2
     - 972.9
   * - 60 ps, 80 fF
     - 760.0
     - 680.3
     - 1192.6
     - 971.7
   * - 180 ps, 80 fF
     - 759.3
     - 685.5
     - 1198.2
     - 970.8
   * - 540 ps, 80 fF
     - none down to the ramp
     - none down to the ramp
     - 1213.9
     - 982.7
   * - 1500 ps, 80 fF
     - none down to the ramp
     - none down to the ramp
     - none down to the ramp
     - none down to the ramp
   * - all four bits at the widest point
     - 761.5 to 763.1
     - 684.7 to 686.7
     - 1212.6 to 1214.6
     - 979.4 to 982.0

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
     - 0.002
   * - psglitch.psbuf_high_disturbance_at_0p7
     - at least 0.3
     - 0.417
     - 0.430
   * - psglitch.psbuf_low_excess_at_mpw_ps
     - at most 1
     - -0.009
     - -0.015
   * - psglitch.psbuf_low_disturbance_at_0p7
     - at least 0.3
     - 0.487
     - 0.352
   * - psorder.psbuf_res_rise_margin_ps
     - at least 1
     - 181.73
     - 281.24
   * - psorder.psbuf_res_fall_margin_ps
     - at least 1
     - 106.30
     - 140.89

tests/test_psglitch_second_method.py runs sky130_fd_sc_hd__buf_2, extracted the
same way, through the trains and measures that the bench used at each corner.
From the Liberty value up, buf_2 changes no pulse by more than a tenth of its
width, and it widens none. At 0.7 times the value and 80 fF it narrows high
pulses by up to 17% at tt and loses the 687 ps low pulse at ss, which is
filtering and not expansion.
