* passim decoder and 16 row drivers, every address read and written

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/passim_bitcell.sp
.include ../spice/passim_rowsupply.sp
.include ../spice/passim_rowdriver.sp
.include ../spice/passim_decoder.sp
.param vdd=1.2
.option method=gear reltol=1e-4

VSUPPLY  vdd   0  {vdd}
VHOLD    hold  0  0
VFOOT    foot  0  0

* ------------------------------------------------------------
*  Stimulus, through kit buffers
* ------------------------------------------------------------
* Access k starts at 1 ns + 2 ns k. Accesses 0 to 15 read address k,
* 16 to 31 write address k - 16. RD and WR are high from 0.4 to 1.4 ns
* into their access, the address is stable from 0.1 ns.
VA0  a0_in  0  pwl(0 0 3.05n 0 3.10n {vdd} 5.05n {vdd} 5.10n 0 7.05n 0 7.10n {vdd} 9.05n {vdd} 9.10n 0 11.05n 0 11.10n {vdd} 13.05n {vdd} 13.10n 0 15.05n 0 15.10n {vdd} 17.05n {vdd} 17.10n 0 19.05n 0 19.10n {vdd} 21.05n {vdd} 21.10n 0 23.05n 0 23.10n {vdd} 25.05n {vdd} 25.10n 0 27.05n 0 27.10n {vdd} 29.05n {vdd} 29.10n 0 31.05n 0 31.10n {vdd} 33.05n {vdd} 33.10n 0 35.05n 0 35.10n {vdd} 37.05n {vdd} 37.10n 0 39.05n 0 39.10n {vdd} 41.05n {vdd} 41.10n 0 43.05n 0 43.10n {vdd} 45.05n {vdd} 45.10n 0 47.05n 0 47.10n {vdd} 49.05n {vdd} 49.10n 0 51.05n 0 51.10n {vdd} 53.05n {vdd} 53.10n 0 55.05n 0 55.10n {vdd} 57.05n {vdd} 57.10n 0 59.05n 0 59.10n {vdd} 61.05n {vdd} 61.10n 0 63.05n 0 63.10n {vdd})
VA1  a1_in  0  pwl(0 0 5.05n 0 5.10n {vdd} 9.05n {vdd} 9.10n 0 13.05n 0 13.10n {vdd} 17.05n {vdd} 17.10n 0 21.05n 0 21.10n {vdd} 25.05n {vdd} 25.10n 0 29.05n 0 29.10n {vdd} 33.05n {vdd} 33.10n 0 37.05n 0 37.10n {vdd} 41.05n {vdd} 41.10n 0 45.05n 0 45.10n {vdd} 49.05n {vdd} 49.10n 0 53.05n 0 53.10n {vdd} 57.05n {vdd} 57.10n 0 61.05n 0 61.10n {vdd})
VA2  a2_in  0  pwl(0 0 9.05n 0 9.10n {vdd} 17.05n {vdd} 17.10n 0 25.05n 0 25.10n {vdd} 33.05n {vdd} 33.10n 0 41.05n 0 41.10n {vdd} 49.05n {vdd} 49.10n 0 57.05n 0 57.10n {vdd})
VA3  a3_in  0  pwl(0 0 17.05n 0 17.10n {vdd} 33.05n {vdd} 33.10n 0 49.05n 0 49.10n {vdd})
VRD  rd_in  0  pwl(0 0 1.35n 0 1.40n {vdd} 2.35n {vdd} 2.40n 0 3.35n 0 3.40n {vdd} 4.35n {vdd} 4.40n 0 5.35n 0 5.40n {vdd} 6.35n {vdd} 6.40n 0 7.35n 0 7.40n {vdd} 8.35n {vdd} 8.40n 0 9.35n 0 9.40n {vdd} 10.35n {vdd} 10.40n 0 11.35n 0 11.40n {vdd} 12.35n {vdd} 12.40n 0 13.35n 0 13.40n {vdd} 14.35n {vdd} 14.40n 0 15.35n 0 15.40n {vdd} 16.35n {vdd} 16.40n 0 17.35n 0 17.40n {vdd} 18.35n {vdd} 18.40n 0 19.35n 0 19.40n {vdd} 20.35n {vdd} 20.40n 0 21.35n 0 21.40n {vdd} 22.35n {vdd} 22.40n 0 23.35n 0 23.40n {vdd} 24.35n {vdd} 24.40n 0 25.35n 0 25.40n {vdd} 26.35n {vdd} 26.40n 0 27.35n 0 27.40n {vdd} 28.35n {vdd} 28.40n 0 29.35n 0 29.40n {vdd} 30.35n {vdd} 30.40n 0 31.35n 0 31.40n {vdd} 32.35n {vdd} 32.40n 0)
VWR  wr_in  0  pwl(0 0 33.35n 0 33.40n {vdd} 34.35n {vdd} 34.40n 0 35.35n 0 35.40n {vdd} 36.35n {vdd} 36.40n 0 37.35n 0 37.40n {vdd} 38.35n {vdd} 38.40n 0 39.35n 0 39.40n {vdd} 40.35n {vdd} 40.40n 0 41.35n 0 41.40n {vdd} 42.35n {vdd} 42.40n 0 43.35n 0 43.40n {vdd} 44.35n {vdd} 44.40n 0 45.35n 0 45.40n {vdd} 46.35n {vdd} 46.40n 0 47.35n 0 47.40n {vdd} 48.35n {vdd} 48.40n 0 49.35n 0 49.40n {vdd} 50.35n {vdd} 50.40n 0 51.35n 0 51.40n {vdd} 52.35n {vdd} 52.40n 0 53.35n 0 53.40n {vdd} 54.35n {vdd} 54.40n 0 55.35n 0 55.40n {vdd} 56.35n {vdd} 56.40n 0 57.35n 0 57.40n {vdd} 58.35n {vdd} 58.40n 0 59.35n 0 59.40n {vdd} 60.35n {vdd} 60.40n 0 61.35n 0 61.40n {vdd} 62.35n {vdd} 62.40n 0 63.35n 0 63.40n {vdd} 64.35n {vdd} 64.40n 0)
XBUFA0  a0  a0_in  vdd 0  sg13g2_buf_2
XBUFA1  a1  a1_in  vdd 0  sg13g2_buf_2
XBUFA2  a2  a2_in  vdd 0  sg13g2_buf_2
XBUFA3  a3  a3_in  vdd 0  sg13g2_buf_2
XBUFRD  rd  rd_in  vdd 0  sg13g2_buf_2
XBUFWR  wr  wr_in  vdd 0  sg13g2_buf_2

* ------------------------------------------------------------
*  Decoder, row drivers and rows
* ------------------------------------------------------------
XDEC  a0 a1 a2 a3 rd wr
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 rsel_n4 rsel_n5 rsel_n6 rsel_n7
+ rsel_n8 rsel_n9 rsel_n10 rsel_n11 rsel_n12 rsel_n13 rsel_n14 rsel_n15
+ wsel_n0 wsel_n1 wsel_n2 wsel_n3 wsel_n4 wsel_n5 wsel_n6 wsel_n7
+ wsel_n8 wsel_n9 wsel_n10 wsel_n11 wsel_n12 wsel_n13 wsel_n14 wsel_n15
+ vdd 0  passim_decoder

* Each row carries its row supply (write assist on WR, SL pull-down on a
* grounded footer) and the gates of its 16 cells: 32 access devices on WL
* and 32 read devices on RL, as kit devices with the cell's sizes.

XDRV0  wl0 rl0 wsel_n0 rsel_n0 vdd 0  passim_rowdriver
XSUP0  vddc0 wl0 rl0 sl0 foot wr hold vdd 0  passim_rowsupply
XMWL0  0 wl0 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL0  0 rl0 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV1  wl1 rl1 wsel_n1 rsel_n1 vdd 0  passim_rowdriver
XSUP1  vddc1 wl1 rl1 sl1 foot wr hold vdd 0  passim_rowsupply
XMWL1  0 wl1 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL1  0 rl1 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV2  wl2 rl2 wsel_n2 rsel_n2 vdd 0  passim_rowdriver
XSUP2  vddc2 wl2 rl2 sl2 foot wr hold vdd 0  passim_rowsupply
XMWL2  0 wl2 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL2  0 rl2 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV3  wl3 rl3 wsel_n3 rsel_n3 vdd 0  passim_rowdriver
XSUP3  vddc3 wl3 rl3 sl3 foot wr hold vdd 0  passim_rowsupply
XMWL3  0 wl3 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL3  0 rl3 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV4  wl4 rl4 wsel_n4 rsel_n4 vdd 0  passim_rowdriver
XSUP4  vddc4 wl4 rl4 sl4 foot wr hold vdd 0  passim_rowsupply
XMWL4  0 wl4 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL4  0 rl4 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV5  wl5 rl5 wsel_n5 rsel_n5 vdd 0  passim_rowdriver
XSUP5  vddc5 wl5 rl5 sl5 foot wr hold vdd 0  passim_rowsupply
XMWL5  0 wl5 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL5  0 rl5 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV6  wl6 rl6 wsel_n6 rsel_n6 vdd 0  passim_rowdriver
XSUP6  vddc6 wl6 rl6 sl6 foot wr hold vdd 0  passim_rowsupply
XMWL6  0 wl6 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL6  0 rl6 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV7  wl7 rl7 wsel_n7 rsel_n7 vdd 0  passim_rowdriver
XSUP7  vddc7 wl7 rl7 sl7 foot wr hold vdd 0  passim_rowsupply
XMWL7  0 wl7 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL7  0 rl7 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV8  wl8 rl8 wsel_n8 rsel_n8 vdd 0  passim_rowdriver
XSUP8  vddc8 wl8 rl8 sl8 foot wr hold vdd 0  passim_rowsupply
XMWL8  0 wl8 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL8  0 rl8 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV9  wl9 rl9 wsel_n9 rsel_n9 vdd 0  passim_rowdriver
XSUP9  vddc9 wl9 rl9 sl9 foot wr hold vdd 0  passim_rowsupply
XMWL9  0 wl9 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL9  0 rl9 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV10  wl10 rl10 wsel_n10 rsel_n10 vdd 0  passim_rowdriver
XSUP10  vddc10 wl10 rl10 sl10 foot wr hold vdd 0  passim_rowsupply
XMWL10  0 wl10 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL10  0 rl10 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV11  wl11 rl11 wsel_n11 rsel_n11 vdd 0  passim_rowdriver
XSUP11  vddc11 wl11 rl11 sl11 foot wr hold vdd 0  passim_rowsupply
XMWL11  0 wl11 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL11  0 rl11 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV12  wl12 rl12 wsel_n12 rsel_n12 vdd 0  passim_rowdriver
XSUP12  vddc12 wl12 rl12 sl12 foot wr hold vdd 0  passim_rowsupply
XMWL12  0 wl12 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL12  0 rl12 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV13  wl13 rl13 wsel_n13 rsel_n13 vdd 0  passim_rowdriver
XSUP13  vddc13 wl13 rl13 sl13 foot wr hold vdd 0  passim_rowsupply
XMWL13  0 wl13 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL13  0 rl13 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV14  wl14 rl14 wsel_n14 rsel_n14 vdd 0  passim_rowdriver
XSUP14  vddc14 wl14 rl14 sl14 foot wr hold vdd 0  passim_rowsupply
XMWL14  0 wl14 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL14  0 rl14 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

XDRV15  wl15 rl15 wsel_n15 rsel_n15 vdd 0  passim_rowdriver
XSUP15  vddc15 wl15 rl15 sl15 foot wr hold vdd 0  passim_rowsupply
XMWL15  0 wl15 0 0  sg13_lv_nmos  w=0.30u  l=0.13u  m=32
XMRL15  0 rl15 0 0  sg13_lv_nmos  w=0.15u  l=0.13u  m=32

* ------------------------------------------------------------
*  Checks
* ------------------------------------------------------------
* An access is counted as an error when any of the 32 lines other than
* its own rises above half supply in its window, or its own does not.
* A crossing time is taken as the window end less the time above half
* supply, on a 1 ps grid, so no measure is printed per line.
.control
tran 1p 66n 0 10p
linearize v(vdd) v(rd) v(wr) v(rl0) v(rl1) v(rl2) v(rl3) v(rl4) v(rl5) v(rl6) v(rl7) v(rl8) v(rl9) v(rl10) v(rl11) v(rl12) v(rl13) v(rl14) v(rl15) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
let vh = v(vdd)[0] / 2
let errors = 0
let slowest = 0
let k = 0
let kind = 0
foreach access_kind rl wl
  foreach a 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let address = $a
    let start = floor((1e-9 + 2e-9 * k + 0.1e-9) / 1e-12)
    let finish = floor((1e-9 + 2e-9 * k + 1.35e-9) / 1e-12)
    let bad = 0
    let kind_of_line = 0
    foreach line rl wl
      foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let row = $r
        let top = vecmax(v($line$r)[$&start,$&finish])
        let mine = (kind_of_line = kind) & (row = address)
        if (mine = 1) & (top < vh)
          let bad = 1
        end
        if (mine = 0) & (top > vh)
          let bad = 1
        end
      end
      let kind_of_line = kind_of_line + 1
    end
    let errors = errors + bad
    if kind = 0
      let above_rd = mean(v(rd)[$&start,$&finish] gt vh) * (finish - start + 1)
      let above_rl = mean(v(rl$a)[$&start,$&finish] gt vh) * (finish - start + 1)
      let delay = above_rd - above_rl
      if delay > slowest
        let slowest = delay
      end
    end
    let k = k + 1
  end
  let kind = kind + 1
end
echo "errors = $&errors"
echo "rl_delay_ps = $&slowest"
rusage totalcputime
.endc

.end
