set cell $::env(CELL)
set out $::env(OUT)
addpath [file dirname [file normalize $::env(MAG)]]
load $cell -silent
select top cell
expand

# -pinonly keeps each pin to its labelled stub and writes the rest as drawn
# obstruction. -hide stays out: it cuts a keep-out around every pin from the
# obstruction, which uncovers the near edge of a jumper on the next track.
lef write $out.tmp -pinonly
file rename -force $out.tmp $out
