* second review, cases 1 and 5: glitch widths of the ms_psbuf_2 schematic at 10 fF and 60 fF, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../cells/ms_psbuf_2/ms_psbuf_2.cdl
.option scale=1e-6
.temp 25
vdd vdd 0 1.8
.param w=150p
* high pulses and low pulses, 20 ps edges, at 10 fF and at 60 fF
va1 a1 0 pwl(0 0 1n 0 '1n+20p' 1.8 '1n+20p+w' 1.8 '1n+40p+w' 0)
x1 a1 x1 vdd 0 ms_psbuf_2
c1 x1 0 10f
va2 a2 0 pwl(0 0 1n 0 '1n+20p' 1.8 '1n+20p+w' 1.8 '1n+40p+w' 0)
x2 a2 x2 vdd 0 ms_psbuf_2
c2 x2 0 60f
va3 a3 0 pwl(0 1.8 1n 1.8 '1n+20p' 0 '1n+20p+w' 0 '1n+40p+w' 1.8)
x3 a3 x3 vdd 0 ms_psbuf_2
c3 x3 0 10f
va4 a4 0 pwl(0 1.8 1n 1.8 '1n+20p' 0 '1n+20p+w' 0 '1n+40p+w' 1.8)
x4 a4 x4 vdd 0 ms_psbuf_2
c4 x4 0 60f
.control
set num_threads=1
foreach width 100p 150p 200p 300p 1000p
  alterparam w=$width
  reset
  tran 1p 4n
  meas tran hi10 trig v(x1) val=0.9 rise=1 targ v(x1) val=0.9 fall=1
  meas tran hi60 trig v(x2) val=0.9 rise=1 targ v(x2) val=0.9 fall=1
  meas tran lo10 trig v(x3) val=0.9 fall=1 targ v(x3) val=0.9 rise=1
  meas tran lo60 trig v(x4) val=0.9 fall=1 targ v(x4) val=0.9 rise=1
  echo "width $width"
end
.endc
.end
