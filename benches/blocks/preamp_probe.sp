preamp dac probe
vdd vdd 0 {vdd}
ib vdd vbn 1u
xmr vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vp inp 0 1.0
vn inn 0 1.0
xp inp inn outp outn vbn vdd 0 kokil_preamp
xd t0 t1 t2 t3 t4 t5 outp outn vbn vdd 0 kokil_trimdac
v0 t0 0 0
v1 t1 0 0
v2 t2 0 0
v3 t3 0 0
v4 t4 0 0
v5 t5 0 {vdd}
.control
set wr_singlescale
set appendwrite
alter v5 dc = 1.8
alter vp dc = 1.0005
op
wrdata gain.dat v(outp)-v(outn)
alter vp dc = 0.9995
op
wrdata gain.dat v(outp)-v(outn)
alter vp dc = 1.0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let b = $code
  alter v0 dc = (b % 2) * 1.8
  alter v1 dc = (floor(b / 2) % 2) * 1.8
  alter v2 dc = (floor(b / 4) % 2) * 1.8
  alter v3 dc = (floor(b / 8) % 2) * 1.8
  alter v4 dc = (floor(b / 16) % 2) * 1.8
  alter v5 dc = (floor(b / 32) % 2) * 1.8
  op
  wrdata codes.dat v(outp)-v(outn)
end
.endc
.end
