* Rumzo idle-level ladder and tap select

* One rung is 1/1000 of the string, about 23 kohm of rhigh at typical.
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
* String from VSS up, in rungs. Each segment sets the tap at its top:
*   segment   rungs   tap    share of VDD   use
*   s125      125     t125   0.125          VIDLE, TRIM 00
*   s140       15     t140   0.140          VIDLE, TRIM 01
*   s155       15     t155   0.155          VIDLE, TRIM 10 (default)
*   s167       12     VREF   0.167          sense reference
*   s170        3     t170   0.170          VIDLE, TRIM 11
*   s1000     830     VDD
* Moving a tap by one rung (1.2 mV at 1.2 V) takes one rung from the
* segment above it and gives it to the segment below.

* s125
xa0 VSS a1 VSS ladder_decade
xa1 a1 a2 VSS ladder_decade
xa2 a2 a3 VSS ladder_decade
xa3 a3 a4 VSS ladder_decade
xa4 a4 a5 VSS ladder_decade
xa5 a5 a6 VSS ladder_decade
xa6 a6 a7 VSS ladder_decade
xa7 a7 a8 VSS ladder_decade
xa8 a8 a9 VSS ladder_decade
xa9 a9 a10 VSS ladder_decade
xa10 a10 a11 VSS ladder_decade
xa11 a11 a12 VSS ladder_decade
xa12 a12 a13 VSS ladder_rung
xa13 a13 a14 VSS ladder_rung
xa14 a14 a15 VSS ladder_rung
xa15 a15 a16 VSS ladder_rung
xa16 a16 t125 VSS ladder_rung

* s140
xb0 t125 b1 VSS ladder_decade
xb1 b1 b2 VSS ladder_rung
xb2 b2 b3 VSS ladder_rung
xb3 b3 b4 VSS ladder_rung
xb4 b4 b5 VSS ladder_rung
xb5 b5 t140 VSS ladder_rung

* s155
xc0 t140 c1 VSS ladder_decade
xc1 c1 c2 VSS ladder_rung
xc2 c2 c3 VSS ladder_rung
xc3 c3 c4 VSS ladder_rung
xc4 c4 c5 VSS ladder_rung
xc5 c5 t155 VSS ladder_rung

* s167
xd0 t155 d1 VSS ladder_decade
xd1 d1 d2 VSS ladder_rung
xd2 d2 VREF VSS ladder_rung

* s170
xe0 VREF e1 VSS ladder_rung
xe1 e1 e2 VSS ladder_rung
xe2 e2 t170 VSS ladder_rung

* s1000
xf0 t170 f1 VSS ladder_century
xf1 f1 f2 VSS ladder_century
xf2 f2 f3 VSS ladder_century
xf3 f3 f4 VSS ladder_century
xf4 f4 f5 VSS ladder_century
xf5 f5 f6 VSS ladder_century
xf6 f6 f7 VSS ladder_century
xf7 f7 f8 VSS ladder_century
xf8 f8 f9 VSS ladder_decade
xf9 f9 f10 VSS ladder_decade
xf10 f10 VDD VSS ladder_decade

* tap select, TRIM0 then TRIM1, long-channel PMOS for low leakage
xi0p trim0b TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi0n trim0b TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p trim1b TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1n trim1b TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm0 t125 trim0b low VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1 t140 TRIM0 low VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 t155 trim0b high VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 t170 TRIM0 high VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 low trim1b vsel VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 high TRIM1 vsel VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference decoupling
xcr VREF VSS cap_cmim w=45u l=45u

xbuf KEEP vsel VIDLE VIDLE VDD VSS idle_buffer
.ends ladder
