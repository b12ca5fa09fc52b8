Device sizing
=============

ms_psbuf_2
----------

The pseudo-static buffer follows the improved architecture of Energy-Performance
Tunable Digital Circuits, 3.3 (figure 3.8), with the weak devices at one fifth of
the drive they oppose (3.4.3) and the enable skew of equations 4.14 and 4.15
(4.3.3). Its topology is fixed in cells/ms_psbuf_2/ms_psbuf_2.cdl, and the
sizes below are the ones in that file. Widths and lengths are in micrometres.

================  =============  =====  =====  ==============================================
device            model          w      l      role
================  =============  =====  =====  ==============================================
rise_enable       nfet_01v8      1.05   0.15   rising path, enabled while X is low
rise_input        nfet_01v8      0.84   0.15   rising path input
rise_reset        pfet_01v8      1.33   0.15   returns intr high after X has risen
rise_keeper       pfet_01v8_hvt  0.42   0.17   weak keeper on intr, 1/5 of the rising stack
fall_enable       pfet_01v8      1.33   0.15   falling path, enabled while X is high
fall_input        pfet_01v8      1.00   0.15   falling path input
fall_reset        nfet_01v8      0.42   0.15   returns intf low after X has fallen
fall_keeper       nfet_01v8      0.42   2.97   weak keeper on intf, 1/5 of the falling stack
pull_up           pfet_01v8      2.66   0.15   output pull-up, two fingers of 1.33
pull_down         nfet_01v8      2.10   0.15   output pull-down, two fingers of 1.05
weak_input_n      nfet_01v8      0.42   0.15   weak path input inverter
weak_input_p      pfet_01v8      0.42   0.15   weak path input inverter
weak_up           pfet_01v8_hvt  0.74   0.15   weak output pull-up, 1/5 of pull_up
weak_down         nfet_01v8      0.47   0.15   weak output pull-down, 1/5 of pull_down
xbar_n            nfet_01v8      0.42   0.15   reset path stage 1
xbar_p            pfet_01v8      0.42   0.15   reset path stage 1
res_n             nfet_01v8      0.42   0.15   reset path stage 2
res_p             pfet_01v8      0.42   0.15   reset path stage 2
outr_n            nfet_01v8      0.42   0.15   outr falls fast
outr_p            pfet_01v8      0.42   0.30   outr rises slowly
outf_n            nfet_01v8      0.42   1.15   outf falls slowly
outf_p            pfet_01v8      0.84   0.15   outf rises fast
================  =============  =====  =====  ==============================================

All figures below come from schematic ngspice runs of this CDL with the kit's
combined models, made by ``python3 benches/sizing/run.py``. The decks are in
benches/sizing and include the CDL and the kit's sky130_fd_sc_hd__buf_2. They
read the CDL numbers as micrometres through ``.option scale=1e-6``, and the
script stops unless a 0.42/0.15 nfet draws between 100 and 300 uA (it draws
185.4 uA at tt). The schematic has no junction or wiring capacitance. After extraction the
delays grow, and the two ordering margins grow too, as the last section shows.

Weak to strong ratios
---------------------

Each weak device is sized so that its saturation current is one fifth of the
device or stack it opposes, at tt, 25 C, with Vgs = Vds = 1.8 V. A stack is
measured with both gates at 1.8 V and 1.8 V across the pair. The keeper on intf
is an nfet opposing two pfets in series, so it needs a 2.97 um length at the
minimum width.

=============  =========  ========================  ==========  =====
weak device    Idsat, uA  opposes                   Idsat, uA   ratio
=============  =========  ========================  ==========  =====
weak_up        99.2       pull_up                   493.2       0.201
weak_down      208.2      pull_down                 1039.1      0.200
rise_keeper    53.6       rise_enable, rise_input   269.2       0.199
fall_keeper    18.9       fall_enable, fall_input   94.3        0.200
=============  =========  ========================  ==========  =====

Function
--------

A follows a fast edge (20 ps) and a slow edge (20 ns) in each direction, each
followed by a 50 ns hold, with 10 fF on X. At both corners X crosses half
supply exactly once per edge, neither pulse node fires against the level of A,
and from 5 ns after a fast edge (2 ns after a slow one) to the end of each hold
X, intr, intf, outr, outf, res, xbar and weak stay within 1 mV of their rails.
On the slow rising edge the weak path moves X before the rising stack fires,
and on the slow falling edge intf fires late, after X has already fallen, which
only helps the pull-down.

Measured figures
----------------

Input capacitance is the charge drawn from the source of A over a 50 ps edge
and the 2 ns after it, divided by the supply. Delays are from A to X at 50%,
with a 50 ps linear input ramp and 10 fF on X. buf_2 runs beside the buffer in
the same deck with the same source and load. Its measured schematic input
capacitance is below the 1.73 fF of the kit's Liberty, which includes wiring.

===========================================  ===========  ===========
figure                                       tt 1.8 V     ss 1.6 V
                                             25 C         100 C
===========================================  ===========  ===========
input capacitance of A, ms_psbuf_2           3.46 fF      3.37 fF
input capacitance of A, buf_2                1.33 fF      1.29 fF
ratio                                        2.60         2.62
res rises, outf fall minus outr fall         71.0 ps      103.6 ps
res falls, outr rise minus outf rise         69.9 ps      94.5 ps
intr back high before outf falls             22.7 ps      35.0 ps
intf back low before outr rises              36.2 ps      35.7 ps
delay A rise to X rise, ms_psbuf_2           118.0 ps     177.6 ps
delay A rise to X rise, buf_2                98.0 ps      146.7 ps
delay A fall to X fall, ms_psbuf_2           117.7 ps     167.2 ps
delay A fall to X fall, buf_2                116.8 ps     170.3 ps
===========================================  ===========  ===========

The two ordering margins are the least over the 50 ps edges and the fast and
slow edges of the function run. The two restore margins cover a hazard that
equations 4.14 and 4.15 leave open. If outf falls while intr is still low,
intf is held by neither fall_keeper (its gate is intr) nor fall_reset, and the
charge left on fall_mid can pull intf up and fire the falling path. The length
of outf_n holds that margin, and it is why outf falls about 70 ps after outr.

Three branches load A, and the two stack inputs are wide. The rising stack
drives the long gate of fall_keeper on intr as well as pull_up, and the falling
stack is two pfets in series. A smaller rise_input or fall_input lowers the
input capacitance at a cost in delay.

Reset path
----------

Delays from X at 50% to each reset node at 50%, on the 50 ps edges above.

=============================  ===========  ===========
path                           tt           ss
=============================  ===========  ===========
X rise to res rise             99.9 ps      149.9 ps
X rise to outr fall            151.7 ps     241.8 ps
X rise to outf fall            222.8 ps     345.6 ps
X fall to res fall             84.8 ps      126.7 ps
X fall to outf rise            132.9 ps     197.6 ps
X fall to outr rise            203.4 ps     292.8 ps
=============================  ===========  ===========

Glitches
--------

Single pulses on A with 20 ps edges and 10 fF on X. Widths are between the 50%
crossings, and 0 means that X did not cross half supply.

===========  ======  ======  ======  ======  ======  ======
input, ps    20      50      100     200     400     600
===========  ======  ======  ======  ======  ======  ======
high, tt     0       0       55      229     369     584
low, tt      0       0       44      297     396     598
high, ss     0       0       0       260     417     540
low, ss      0       0       0       403     467     599
===========  ======  ======  ======  ======  ======  ======

Pulses of 50 ps and less are filtered at both corners. A 200 ps pulse comes
out widened, most for low pulses, because the path that must end it is only
enabled once outf or outr has switched.

How the figures are checked
---------------------------

``signoff`` simulates none of the figures above, so two test files hold
benches/sizing/run.py to them. tests/test_sizing_bench.py needs no simulator.
It gives the crossing, charge, ordering, function and file-reading functions
of run.py synthetic waveforms and broken files. It covers margins 0.5 ps above
and below zero, unequal margins in both orders wherever the least is taken,
the 2% rail limit of the function check, the 100 to 300 uA scale guard on
either side of each limit, waveforms that never cross, and garbled data files
and CDL lines, which must fail naming their file and line.

tests/test_sizing_second_method.py carries the pytest marker ``ngspice`` and
is skipped only when ngspice is not on PATH. It starts three short decks at
tt, 1.8 V, 25 C together and compares each kind of figure with a second
method.

=======================  ===================================================  ===============
figure from run.py       second method                                        tolerance
=======================  ===================================================  ===============
input capacitance of A   small-signal AC at 1 MHz, C = Im(I)/(2 pi f V), at   15%
                         19 DC levels of A from 0 to 1.8 V, integrated over
                         the swing and divided by it, against the rise, fall
                         and mean of ms_psbuf_2
margins and delays       ngspice ``meas tran ... trig ... targ`` on the same  1 ps, same sign
                         transient, for the ordering and restore margins on
                         the 50 ps edges, the delays A to X of both cells,
                         the reset path delays and the 200 ps glitch widths
saturation current       ``.dc`` sweep of the supply in the same deck, read   1%
                         at 1.8 V, for every device and stack in idsat.sp
                         and the weak_up to pull_up ratio
=======================  ===================================================  ===============

The transient is edges.sp with only the 200 ps pulses, so its time steps
differ from those of the full run. Each measure is positive by design, so the
sign check fails on a swapped edge. The function run is not repeated, and the
least ordering margins in the table above also take its edges. The AC figure
follows the DC solution as A moves, not the 50 ps edge, which is why its
tolerance is wider. It still fails on a factor of two. The command is
``.venv/bin/python -m pytest -q -m ngspice tests/test_sizing_second_method.py``.

ms_psmux2_1
-----------

The pseudo-static 2:1 mux puts a selector in front of the output stage of
ms_psbuf_2. Energy-Performance Tunable Digital Circuits, 4.3.3 (figure 4.8)
drives the pseudo-static buffer from nMOS pass devices with boosted gates. This
kit has no boosted supply, and an nMOS pass device alone would leave the stage
input a threshold below VDD, so each data input passes through a transmission
gate. A select inverter makes sbar from S. The selected input drives the net
data, which takes the place of A in the stage, and every other device and net
of the stage keeps its name and size. The weak path therefore keeps its one
fifth of the strength of the main drivers (equations 4.12 and 4.13), as in the
table of ms_psbuf_2. The devices below are the ones added in
cells/ms_psmux2_1/ms_psmux2_1.cdl.

================  =============  =====  =====  ==============================================
device            model          w      l      role
================  =============  =====  =====  ==============================================
select_n          nfet_01v8      0.42   0.15   select inverter, S to sbar
select_p          pfet_01v8      0.42   0.15   select inverter, S to sbar
pass0_n           nfet_01v8      0.84   0.15   passes A0 to data while S is low, gate sbar
pass0_p           pfet_01v8      1.33   0.15   passes A0 to data while S is low, gate S
pass1_n           nfet_01v8      0.84   0.15   passes A1 to data while S is high, gate S
pass1_p           pfet_01v8      1.33   0.15   passes A1 to data while S is high, gate sbar
================  =============  =====  =====  ==============================================

The figures of this section come from ``.venv/bin/python benches/sizing/mux.py``,
which runs benches/sizing/mux.sp on the schematic with the kit's combined models
and the kit's sky130_fd_sc_hd__mux2_1 beside the mux in the same deck. Each
input edge is a 50 ps linear ramp and each output carries 10 fF. Each pfet of a
transmission gate stands in the p band of its column and each nfet in the n
band, so any width up to the band's 1.05 um (n) or 1.33 um (p) adds no column
and no area. The sweep at tt gives the delays below.

====  ====  =========  =========  ========  ========
n     p     A0 rise    A0 fall    S rise    S fall
====  ====  =========  =========  ========  ========
0.42  0.42  165.6 ps   148.7 ps   187.1 ps  179.2 ps
0.42  0.64  153.8 ps   147.7 ps   173.9 ps  183.7 ps
0.42  1.33  141.9 ps   147.2 ps   163.8 ps  199.6 ps
0.64  0.64  149.9 ps   141.6 ps   174.7 ps  180.8 ps
0.84  0.84  142.8 ps   138.3 ps   171.5 ps  184.9 ps
0.84  1.33  137.8 ps   137.9 ps   167.4 ps  195.6 ps
====  ====  =========  =========  ========  ========

S rise and S fall are the delays with A0 low and A1 high, where X follows S.
The stage behind data sets most of the delay, and the pair moves it by under
30 ps across the sweep. The rising edge through the pair is carried mostly by
its pfet, so a wider pfet evens the two edges from A0, and wider devices load S
and sbar and slow the falling edge from S by up to 20 ps.

The widths were first set at 0.42 um for the nfets and 0.64 um for the pfets,
the narrowest pair with edges from A0 within 6 ps of each other. On the
extracted slice at ss, a high pulse on A0 or A1 at 0.7 times its published
min_pulse_width then left X only 22% away from its input width, against the
30% of the specification's row psmux2_high_pulse_short. The point that sets
that width is 540 ps of input slew into 80 fF, whose full ramp of 900 ps is
longer than the 0.8 ns pulse, so the pulse reaches only 89% of the supply. The
pair's resistance into data and the stage's four input gates lowers that peak
further and the rising path fires weakly. The psglitch bench in ``signoff run
signoff/central.toml`` gave these figures for the two pairs, the first on the
build of commit 4078e36 and the second on the build of the commit that took the
wider pair.

==================  ====================  ====================  ====================
transmission gate   A0 high, ss           A1 high, ss           worst high, tt
==================  ====================  ====================  ====================
0.42 and 0.64 um    0.222                 0.230                 0.317
0.84 and 1.33 um    0.342                 0.336                 0.326
==================  ====================  ====================  ====================

The pair therefore takes 0.84 um nfets, the widest of the sweep, and 1.33 um
pfets, the widest that the p band holds, with the slice's area unchanged at
22.54 by 16.32 um. The n band would hold 1.05 um nfets, and the pair at that
width is not simulated. A0 and A1 draw more from their drivers, and S and sbar
drive more gate. With the chosen widths the mux and mux2_1 compare as below.
The first edge of each row is the rising input edge. X rises on it except in
the rows where S opposes X, with A0 high and A1 low.

===============================  ===========  ===========  ===========  ===========
delay to X                       tt, mux      tt, mux2_1   ss, mux      ss, mux2_1
===============================  ===========  ===========  ===========  ===========
A0 rise, S low                   137.8 ps     146.4 ps     207.0 ps     222.9 ps
A0 fall, S low                   137.9 ps     218.6 ps     199.2 ps     363.0 ps
A1 rise, S high                  143.6 ps     146.5 ps     215.4 ps     223.1 ps
A1 fall, S high                  132.3 ps     218.6 ps     189.7 ps     362.9 ps
S rise, X follows                167.4 ps     148.2 ps     255.1 ps     227.5 ps
S fall, X follows                195.6 ps     250.9 ps     282.4 ps     411.2 ps
S rise, X opposes                137.3 ps     265.0 ps     199.0 ps     437.5 ps
S fall, X opposes                151.0 ps     193.3 ps     220.5 ps     299.4 ps
===============================  ===========  ===========  ===========  ===========

Input capacitance is the charge drawn from the moving input's source over its
edge and the 2 ns after it, over the supply. The selected data input charges
data and the stage's four input gates through its transmission gate, so A0 and
A1 each weigh 6.95 fF at tt against 1.09 fF on mux2_1, whose data inputs drive
only small gates. S drives the select inverter and one gate of each pair, 2.23
fF at tt against 2.14 fF on mux2_1.

=====================  ===========  ===========  ===========  ===========
input capacitance      tt, mux      tt, mux2_1   ss, mux      ss, mux2_1
=====================  ===========  ===========  ===========  ===========
A0 or A1, rising       6.95 fF      1.09 fF      6.99 fF      1.04 fF
A0 or A1, falling      6.92 fF      1.09 fF      6.96 fF      1.04 fF
S, rising              2.23 fF      2.14 fF      2.15 fF      2.05 fF
S, falling             2.23 fF      2.13 fF      2.15 fF      2.03 fF
=====================  ===========  ===========  ===========  ===========

Single pulses with 20 ps edges reach X as on the buffer. Pulses on A0 are taken
with S low and A1 low, and pulses on S with A0 low and A1 high, so that X follows
S. Widths are between the 50% crossings, and 0 means that X did not cross half
supply.

============  ====  ====  ====  ====  ====  ====
input, ps     20    50    100   200   400   600
============  ====  ====  ====  ====  ====  ====
A0 high, tt   0     0     47    229   372   587
A0 low, tt    0     0     0     293   393   595
S high, tt    0     0     94    244   400   615
S low, tt     0     0     0     273   369   568
A0 high, ss   0     0     0     239   421   545
A0 low, ss    0     0     0     350   465   593
S high, ss    0     0     0     273   446   579
S low, ss     0     0     0     41    447   561
============  ====  ====  ====  ====  ====  ====

Pulses of 100 ps on A0 and S at tt leave runts of 47 and 94 ps at X, and a
200 ps low pulse on S at ss leaves a 41 ps runt. The glitch-expansion search
of the characteriser counts such a pulse against the width it should have, so
the published minimum pulse widths lie above them.

tests/test_sizing_mux.py holds mux.py's delay, pulse and CDL functions to
synthetic waveforms and a broken CDL, and, under the ``ngspice`` marker, runs
the edge deck at tt with ngspice's own ``meas tran`` beside the bench's
crossings. The delays from A0, from S where X opposes it and from S on mux2_1
agree within 1 ps on both edges.

Ordering margins of the extracted slice
---------------------------------------

benches/psorder/run.py measures the enable skew of equations 4.14 and 4.15 on
the extracted ms_psbuf_2_s4, with the wiring resistance and capacitance that
Magic extracts. ``signoff`` runs it as the bench psorder, once per corner. All
four bits share one transient of 10.7 ns. Each bit's input A rises and then
falls on a straight ramp, the 50% points of all bits coincide, and each bit
has its own input slew (20% to 80%) and load from the characterisation grid.

===  ==========  =====
bit  input slew  load
===  ==========  =====
0    20 ps       2 fF
1    180 ps      15 fF
2    1500 ps     80 fF
3    20 ps       80 fF
===  ==========  =====

After res rises, the margin is the time from outr falling through half supply
to outf falling through it. After res falls, it is the time from outf rising
through half supply to outr rising through it. Each of res, outr and outf must
cross half supply exactly once in each direction, within the window of its own
input edge, or the run fails. The bench prints the least margin over the bits
under the names that the specification judges, then each bit's margins, and it
writes the waveform as psbuf/psorder.raw in its run folder. The figures below
come from ``signoff run signoff/central.toml`` on the slice of the compact
column model built by ``make``.

=====  ================  ================  ================  ================
bit    res rise, tt      res fall, tt      res rise, ss      res fall, ss
=====  ================  ================  ================  ================
0      168.92 ps         155.64 ps         261.97 ps         210.86 ps
1      169.49 ps         157.29 ps         262.93 ps         212.00 ps
2      170.08 ps         158.08 ps         263.48 ps         211.54 ps
3      168.55 ps         155.85 ps         261.96 ps         209.64 ps
least  168.55 ps         155.64 ps         261.96 ps         209.64 ps
=====  ================  ================  ================  ================

Both margins are larger than the schematic figures above at both corners.
tests/test_psorder_second_method.py reads the raw file with a reader of its
own, recomputes every bit's margins from the first crossings in the run, and
requires each printed figure to agree within 1 ps and with the same sign. Its
command is ``.venv/bin/python -m pytest -q -m built tests/test_psorder_second_method.py``.

The bench drives ms_psmux2_1_s4 the same way from each input that moves X. A0
moves with S low and A1 with S high, the other data input alternating from bit
to bit. S, one source for all four bits, rises and falls once at the fastest
slew of the grid with A0 and A1 apart, in both side states. The specification's
figures psorder.psmux2_res_rise_margin_ps and psorder.psmux2_res_fall_margin_ps
are the least over bits and inputs. The figures below come from the same
``signoff run signoff/central.toml`` as the psglitch figures of the wider
transmission gates above.

=======================  ================  ================  ================  ================
input that moves X       res rise, tt      res fall, tt      res rise, ss      res fall, ss
=======================  ================  ================  ================  ================
A0                       151.92 ps         156.47 ps         233.22 ps         210.49 ps
A1                       152.00 ps         156.37 ps         233.35 ps         210.39 ps
S, A1 high               150.57 ps         155.69 ps         230.90 ps         209.35 ps
S, A0 high               150.45 ps         155.44 ps         230.74 ps         209.16 ps
least                    150.45 ps         155.44 ps         230.74 ps         209.16 ps
=======================  ================  ================  ================  ================

The mux's margins lie within 20 ps of the buffer's at tt and within 32 ps at ss,
since its stage has the same devices. The second method test recomputes every
case of the mux from the raw file as it does for the buffer.
