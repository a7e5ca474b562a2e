* synthesiser top level
.subckt pll_top vdd vddh vss ref_in out_p out_n b0 b1 b2 b3 d0 d1 d2 d3 t0 t1 t2 t3 frc0 frc1
+ pfd_en bias_en logic_ck fb_ck vctrl

* reference and bias
xrefbuf vdd vss ref_in ref_ck logic_ck refbuf
xbias vdd vddh vss bias_en ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv bias

* phase detector, pump and filter
xpfd vdd vss ref_ck fb_ck pfd_en up upb dn dnb pfd
xcp vdd vss ib_cp up upb dn dnb t0 t1 t2 t3 frc0 frc1 vctrl cp
xlpf vctrl vss lpf

* oscillator
xvco vddh vss ib_vco tank_p tank_n tail vco_core
xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd vss vco_bank

* feedback divider
xbuf vddh vss ib_buf tank_p tank_n buf_p buf_n vco_buf
xdiv2 vddh vss ib_div buf_p buf_n div_p div_n div2
xcnv vddh vdd vss ib_cnv div_p div_n div_ck cml2cmos
xdiv16 vdd vss div_ck fb_ck div16

* doubler and output
xdbl vddh vss ib_dbl tail dtank_p dtank_n doubler
xdbank dtank_p dtank_n vctrl d0 d1 d2 d3 vdd vss dbl_bank
xdrv vddh vss ib_drv dtank_p dtank_n out_p out_n outdrv

* wire loads between blocks
* The tail and vctrl routes follow the floorplan: cores facing across a 150 um gap (15 fF and
* three branches on the tail) and 400 um from the filter to the two banks (40 fF and four branches).
cw_tank_p tank_p vss 3f
cw_tank_n tank_n vss 3f
cw_tail tail vss 18f
cw_dtank_p dtank_p vss 3f
cw_dtank_n dtank_n vss 3f
cw_buf_p buf_p vss 4f
cw_buf_n buf_n vss 4f
cw_div_p div_p vss 4f
cw_div_n div_n vss 4f
cw_div_ck div_ck vss 5f
cw_fb_ck fb_ck vss 11f
cw_ref_ck ref_ck vss 11f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vctrl vctrl vss 44f
cw_ib_cp ib_cp vss 21f
cw_ib_vco ib_vco vss 21f
cw_ib_buf ib_buf vss 21f
cw_ib_div ib_div vss 21f
cw_ib_cnv ib_cnv vss 21f
cw_ib_dbl ib_dbl vss 21f
cw_ib_drv ib_drv vss 21f
.ends pll_top
