* Rumzo idle-level ladder and tap select

* One rung, about 23 kohm of rhigh at typical
.subckt ladder_rung a b vss
xr a b vss rhigh w=0.5u l=7.0u b=0
.ends ladder_rung

* Ten rungs in one strip, 0.9 um longer than ten rung bodies to make up
* for the nine contact pairs it lacks, so the ratio holds.
.subckt ladder_decade a b vss
xr a b vss rhigh w=0.5u l=70.89u b=0
.ends ladder_decade

.subckt ladder_century a b vss
x0 a n1 vss ladder_decade
x1 n1 n2 vss ladder_decade
x2 n2 n3 vss ladder_decade
x3 n3 n4 vss ladder_decade
x4 n4 n5 vss ladder_decade
x5 n5 n6 vss ladder_decade
x6 n6 n7 vss ladder_decade
x7 n7 n8 vss ladder_decade
x8 n8 n9 vss ladder_decade
x9 n9 b vss ladder_decade
.ends ladder_century

.subckt ladder TRIM0 TRIM1 KEEP VIDLE VREF VDD VSS
* Every tap is a fraction of the foot, which sits a diode's gate-source voltage above VSS.
* The idle level so rises when cold and with a slow NMOS, where M1 sinks least, and falls
* when fast and hot, where the stored ones draw most.
*   tap    rungs up the bottom string   use
*   t00    341                          VIDLE, TRIM 00
*   t01    382                          VIDLE, TRIM 01
*   t10    423                          VIDLE, TRIM 10 (default)
*   VREF   456                          sense reference
*   t11    464                          VIDLE, TRIM 11
*   foot   500
* One rung of the bottom string is about 0.47 mV at tt.

* Foot diodes. A narrow, long device runs close to its threshold at some 10 nA, so the foot
* falls by only 0.5 mV/K and loses little from tt to sf, where the M2 stack leaks most. A
* wider or shorter one rose past 270 mV at ss. Two in parallel average their mismatch.
xd0 foot foot VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd1 foot foot VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Bottom string, 500 rungs. It takes about half the string current at tt, and a longer one
* would raise the tap's source resistance and VIDLE's error in standby.
xa0 VSS a1 VSS ladder_century
xa1 a1 a2 VSS ladder_century
xa2 a2 a3 VSS ladder_century
xa3 a3 a4 VSS ladder_decade
xa4 a4 a5 VSS ladder_decade
xa5 a5 a6 VSS ladder_decade
xa6 a6 a7 VSS ladder_decade
xa7 a7 t00 VSS ladder_rung
xb0 t00 b1 VSS ladder_decade
xb1 b1 b2 VSS ladder_decade
xb2 b2 b3 VSS ladder_decade
xb3 b3 b4 VSS ladder_decade
xb4 b4 t01 VSS ladder_rung
xc0 t01 c1 VSS ladder_decade
xc1 c1 c2 VSS ladder_decade
xc2 c2 c3 VSS ladder_decade
xc3 c3 c4 VSS ladder_decade
xc4 c4 t10 VSS ladder_rung
xk0 t10 k1 VSS ladder_decade
xk1 k1 k2 VSS ladder_decade
xk2 k2 k3 VSS ladder_decade
xk3 k3 k4 VSS ladder_rung
xk4 k4 k5 VSS ladder_rung
xk5 k5 VREF VSS ladder_rung
xe0 VREF e1 VSS ladder_rung
xe1 e1 e2 VSS ladder_rung
xe2 e2 e3 VSS ladder_rung
xe3 e3 e4 VSS ladder_rung
xe4 e4 e5 VSS ladder_rung
xe5 e5 e6 VSS ladder_rung
xe6 e6 e7 VSS ladder_rung
xe7 e7 t11 VSS ladder_rung
xh0 t11 h1 VSS ladder_decade
xh1 h1 h2 VSS ladder_decade
xh2 h2 h3 VSS ladder_decade
xh3 h3 h4 VSS ladder_rung
xh4 h4 h5 VSS ladder_rung
xh5 h5 h6 VSS ladder_rung
xh6 h6 h7 VSS ladder_rung
xh7 h7 h8 VSS ladder_rung
xh8 h8 foot VSS ladder_rung

* Top string, 1000 rungs from the foot to VDD. It sets the current, 42 nA at tt and 78 nA
* at ff.
xf0 foot f1 VSS ladder_century
xf1 f1 f2 VSS ladder_century
xf2 f2 f3 VSS ladder_century
xf3 f3 f4 VSS ladder_century
xf4 f4 f5 VSS ladder_century
xf5 f5 f6 VSS ladder_century
xf6 f6 f7 VSS ladder_century
xf7 f7 f8 VSS ladder_century
xf8 f8 f9 VSS ladder_century
xf9 f9 f10 VSS ladder_decade
xg0 f10 g1 VSS ladder_decade
xg1 g1 g2 VSS ladder_decade
xg2 g2 g3 VSS ladder_decade
xg3 g3 g4 VSS ladder_decade
xg4 g4 g5 VSS ladder_decade
xg5 g5 g6 VSS ladder_decade
xg6 g6 g7 VSS ladder_decade
xg7 g7 f11 VSS ladder_decade
xf10 f11 VDD VSS ladder_decade

* tap select, TRIM0 then TRIM1, long-channel PMOS for low leakage
xi0p trim0b TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi0n trim0b TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p trim1b TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1n trim1b TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm0 t00 trim0b low VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1 t01 TRIM0 low VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 t10 trim0b high VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 t11 TRIM0 high VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 low trim1b vsel VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 high TRIM1 vsel VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference decoupling
xcr VREF VSS cap_cmim w=45u l=45u

xbuf KEEP vsel VIDLE VIDLE VDD VSS idle_buffer
.ends ladder
