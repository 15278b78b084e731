* Rumzo column alone: a one and a zero written into rows 0 and 15 and read back, twice
* with the data swapped, through the extracted column with real row drivers, the ladder's
* VIDLE and VREF, and kit cells on every input. Prints read_errors (of 4 reads).
vdd vdd 0 {vdd}

* Accesses on a 1 ns grid, edges of 50 ps. A write at T (as in the write bench): RL_EN from
* T+2 to T+5, WR_EN from T+3 to T+7, WL_EN from T+3 to T+6; 8 ns. A read at T at the default
* phases (DIS 1, CUT 1, WL 3, SNS 1): RL_EN from T+1 to T+6, BL_FLOAT from T+2 to T+6, WL_EN
* from T+2 to T+5, SA_EN from T+5 to T+6; 7 ns, DOUT judged at T+6.8.
*   T =  0  write row 0, DIN 1        T =  8  write row 15, DIN 0
*   T = 16  read row 0 (1)            T = 23  read row 15 (0)
*   T = 30  write row 0, DIN 0        T = 38  write row 15, DIN 1
*   T = 46  read row 0 (0)            T = 53  read row 15 (1)
.param e=50p
vrl_en rl_en_s 0 pwl(0 0
+ 2n 0 {2n+e} {vdd} 5n {vdd} {5n+e} 0 10n 0 {10n+e} {vdd} 13n {vdd} {13n+e} 0
+ 17n 0 {17n+e} {vdd} 22n {vdd} {22n+e} 0 24n 0 {24n+e} {vdd} 29n {vdd} {29n+e} 0
+ 32n 0 {32n+e} {vdd} 35n {vdd} {35n+e} 0 40n 0 {40n+e} {vdd} 43n {vdd} {43n+e} 0
+ 47n 0 {47n+e} {vdd} 52n {vdd} {52n+e} 0 54n 0 {54n+e} {vdd} 59n {vdd} {59n+e} 0)
vwl_en wl_en_s 0 pwl(0 0
+ 3n 0 {3n+e} {vdd} 6n {vdd} {6n+e} 0 11n 0 {11n+e} {vdd} 14n {vdd} {14n+e} 0
+ 18n 0 {18n+e} {vdd} 21n {vdd} {21n+e} 0 25n 0 {25n+e} {vdd} 28n {vdd} {28n+e} 0
+ 33n 0 {33n+e} {vdd} 36n {vdd} {36n+e} 0 41n 0 {41n+e} {vdd} 44n {vdd} {44n+e} 0
+ 48n 0 {48n+e} {vdd} 51n {vdd} {51n+e} 0 55n 0 {55n+e} {vdd} 58n {vdd} {58n+e} 0)
vwr_en wr_en_s 0 pwl(0 0
+ 3n 0 {3n+e} {vdd} 7n {vdd} {7n+e} 0 11n 0 {11n+e} {vdd} 15n {vdd} {15n+e} 0
+ 33n 0 {33n+e} {vdd} 37n {vdd} {37n+e} 0 41n 0 {41n+e} {vdd} 45n {vdd} {45n+e} 0)
vbl_float bl_float_s 0 pwl(0 0
+ 18n 0 {18n+e} {vdd} 22n {vdd} {22n+e} 0 25n 0 {25n+e} {vdd} 29n {vdd} {29n+e} 0
+ 48n 0 {48n+e} {vdd} 52n {vdd} {52n+e} 0 55n 0 {55n+e} {vdd} 59n {vdd} {59n+e} 0)
vsa_en sa_en_s 0 pwl(0 0
+ 21n 0 {21n+e} {vdd} 22n {vdd} {22n+e} 0 28n 0 {28n+e} {vdd} 29n {vdd} {29n+e} 0
+ 51n 0 {51n+e} {vdd} 52n {vdd} {52n+e} 0 58n 0 {58n+e} {vdd} 59n {vdd} {59n+e} 0)
vdin din_s 0 pwl(0 {vdd} 7.5n {vdd} {7.5n+e} 0 37.5n 0 {37.5n+e} {vdd})
* row selects: row 0 for the accesses at 0, 16, 30, 46; row 15 for 8, 23, 38, 53
vsel0 sel0_s 0 pwl(0 {vdd} 7.5n {vdd} {7.5n+e} 0
+ 15.5n 0 {15.5n+e} {vdd} 22.5n {vdd} {22.5n+e} 0
+ 29.5n 0 {29.5n+e} {vdd} 37.5n {vdd} {37.5n+e} 0
+ 45.5n 0 {45.5n+e} {vdd} 52.5n {vdd} {52.5n+e} 0)
vsel15 sel15_s 0 pwl(0 0 7.5n 0 {7.5n+e} {vdd} 15.5n {vdd} {15.5n+e} 0
+ 22.5n 0 {22.5n+e} {vdd} 29.5n {vdd} {29.5n+e} 0
+ 37.5n 0 {37.5n+e} {vdd} 45.5n {vdd} {45.5n+e} 0
+ 52.5n 0 {52.5n+e} {vdd} 60n {vdd})
vlow low_s 0 0
vhigh high_s 0 {vdd}

* static pins, data and row selects through kit cells
xblow low low_s vdd 0 sg13g2_buf_1
xbhigh high high_s vdd 0 sg13g2_buf_1
xbdin din din_s vdd 0 sg13g2_buf_1
xbsel0 sel0 sel0_s vdd 0 sg13g2_buf_1
xbsel15 sel15 sel15_s vdd 0 sg13g2_buf_1
xbselv selv low_s vdd 0 sg13g2_buf_1

* control buffers, each driving a 40 um line of the macro
xb_wl_en wl_en_i wl_en_s vdd 0 sg13g2_buf_8
cw_wl_en wl_en_i 0 8f
xb_rl_en rl_en_i rl_en_s vdd 0 sg13g2_buf_8
cw_rl_en rl_en_i 0 8f
xb_wr_en wr_en_i wr_en_s vdd 0 sg13g2_buf_8
cw_wr_en wr_en_i 0 8f
xb_bl_float bl_float_i bl_float_s vdd 0 sg13g2_buf_8
cw_bl_float bl_float_i 0 8f
xb_sa_en sa_en_i sa_en_s vdd 0 sg13g2_buf_8
cw_sa_en sa_en_i 0 8f

* row drivers: kit AND gates of the row select and the line enable, as the decoder's last
* stage; rows 1 to 14 share one pair of lines held low. Each driven line also carries the
* gates and wire of the macro's other fifteen columns. Word-lines rest at ground here, not
* at the idle level, which the 60 ns of the bench does not need.
xwl0 wl0 sel0 wl_en_i vdd 0 sg13g2_and2_2
xrl0 rl0 sel0 rl_en_i vdd 0 sg13g2_and2_2
xwl15 wl15 sel15 wl_en_i vdd 0 sg13g2_and2_2
xrl15 rl15 sel15 rl_en_i vdd 0 sg13g2_and2_2
xwlv wlv low_s vdd 0 sg13g2_buf_2
xrlv rlv low_s vdd 0 sg13g2_buf_2
cgwl0 wl0 0 13.5f
cgrl0 rl0 0 14f
cgwl15 wl15 0 13.5f
cgrl15 rl15 0 14f

* reference tap as in the sense bench: a sixth of VDD from rhigh, 3 pF of cap_cmim
xrtop1 vdd rt1 0 rhigh w=0.5u l=2960u
xrtop2 rt1 vref 0 rhigh w=0.5u l=2960u
xrbot vref 0 0 rhigh w=0.5u l=1184u
xcref vref 0 cap_cmim w=45u l=45u

xcol bl wl0 wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv wl15
+ rl0 rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv rl15
+ din wr_en_i bl_float_i vref sa_en_i dout vdd 0 column
xbdout dout_b dout vdd 0 sg13g2_buf_1

.control
save v(vdd) v(bl) v(dout) v(wl0) v(wl15) v(rl0) v(rl15) v(sa_en_i) v(vref)
option method=trap vntol=1e-4 abstol=1e-10
tran 0.1n 60n 0 0.1n
let half = 0.5*v(vdd)[0]
* DOUT after each read's SA_EN pulse
meas tran d1 find v(dout) at=22.8n
meas tran d2 find v(dout) at=29.8n
meas tran d3 find v(dout) at=52.8n
meas tran d4 find v(dout) at=59.8n
* BL sampled as SA_EN rises: a one, a zero, a zero, a one
meas tran bl1 find v(bl) at=21n
meas tran bl2 find v(bl) at=28n
meas tran bl3 find v(bl) at=51n
meas tran bl4 find v(bl) at=58n
meas tran vref_v find v(vref) at=21n
let read_errors = (d1 lt half) + (d2 gt half) + (d3 gt half) + (d4 lt half)
let bl_one_mv = 1000*min(bl1, bl4)
let bl_zero_mv = 1000*max(bl2, bl3)
let vref_mv = 1000*vref_v
print read_errors bl_one_mv bl_zero_mv vref_mv
.endc
