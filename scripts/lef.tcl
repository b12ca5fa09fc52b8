set cell $::env(CELL)
set out $::env(OUT)
addpath [file dirname [file normalize $::env(MAG)]]
load $cell -silent
select top cell
expand
lef write $out.tmp -hide -pinonly
file rename -force $out.tmp $out
