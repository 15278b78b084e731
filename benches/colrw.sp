* column write and read check
.include ip/column.sp

vdd vdd 0 {vdd}
vsel sel_s 0 {vdd}
xbs sel sel_s vdd 0 sg13g2_buf_2

vacc acc_s 0 pwl(0 0 3n 0 3.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0 22n 0 22.05n {vdd} 26n {vdd} 26.05n 0 32n 0 32.05n {vdd} 37n {vdd} 37.05n 0)
xbacc acc acc_s vdd 0 sg13g2_buf_2
vwl_en wl_en_s 0 pwl(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 12n 0 12.05n {vdd} 15n {vdd} 15.05n 0 22n 0 22.05n {vdd} 25n {vdd} 25.05n 0 32n 0 32.05n {vdd} 35n {vdd} 35.05n 0)
xbwl_en wl_en wl_en_s vdd 0 sg13g2_buf_2
vrl_en rl_en_s 0 pwl(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0 21n 0 21.05n {vdd} 24n {vdd} 24.05n 0 31n 0 31.05n {vdd} 36n {vdd} 36.05n 0)
xbrl_en rl_en rl_en_s vdd 0 sg13g2_buf_2
vwr_en wr_en_s 0 pwl(0 0 3n 0 3.05n {vdd} 7n {vdd} 7.05n 0 22n 0 22.05n {vdd} 26n {vdd} 26.05n 0)
xbwr_en wr_en wr_en_s vdd 0 sg13g2_buf_2
vbl_float bl_float_s 0 pwl(0 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0 32n 0 32.05n {vdd} 37n {vdd} 37.05n 0)
xbbl_float bl_float bl_float_s vdd 0 sg13g2_buf_2
vdin din_s 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0)
xbdin din din_s vdd 0 sg13g2_buf_2
vsa_en sa_en_s 0 pwl(0 0 16n 0 16.05n {vdd} 17n {vdd} 17.05n 0 36n 0 36.05n {vdd} 37n {vdd} 37.05n 0)
xbsa_en sa_en sa_en_s vdd 0 sg13g2_buf_2
* selected row 0 drivers, 15 idle rows
xrails acc act actb idleg vddw vssw vdd 0 wl_rails
xwl0 sel wl_en act actb idleg vidle wl0 vddw vssw vdd 0 wl_driver
xrl0 sel rl_en rl0 vdd 0 rl_driver
cwl0 wl0 0 8f
crl0 rl0 0 8f
xwlu 0 wl_en act actb idleg vidle wlu vddw vssw vdd 0 wl_driver
xrlu 0 rl_en rlu vdd 0 rl_driver
cwlu wlu 0 8f
* idle level from a divider for now
rvi1 vdd vidle 1meg
rvi2 vidle 0 0.18meg
cvi vidle 0 10p
xcol bl wl0 wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu rl0 rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu din wr_en bl_float vref sa_en dout vdd 0 column
vref vref 0 0.2
.ic v(xcol.xc0.st)=0 v(xcol.xc0.stb)={vdd} v(xcol.xc1.st)={vdd} v(xcol.xc1.stb)=0
.tran 500p 40n
.control
run
meas tran st_w1 find v(xcol.xc0.st) at=9n
meas tran bl_r1 find v(bl) at=16n
meas tran st_w0 find v(xcol.xc0.st) at=29n
meas tran bl_r0 find v(bl) at=36n
meas tran st_end find v(xcol.xc0.st) at=40n
meas tran st1_end find v(xcol.xc1.st) at=40n
meas tran wlmax find v(wl0) at=14n
meas tran wlidle find v(wl0) at=9n
meas tran wlu_acc find v(wlu) at=14n
wrdata /work/tmp/colrw.txt v(bl) v(wl0) v(rl0) v(xcol.xc0.st) v(xcol.xc0.stb) v(wlu)
.endc
