* injection-locked frequency doubler
.subckt doubler vddh vss ib inj dtank_p dtank_n
* MOS junctions: diffusion length 0.3u, ad = as = W*0.3u, pd = ps = 2*(W+0.3u)

* tank, two half coils fed from vddh
xl1 dtank_p vddh vss coil l=0.3n f=10g q=10 $ 0.6 nH differential with the bank resonates at 10 GHz
xl2 dtank_n vddh vss coil l=0.3n f=10g q=10 $ second half of the 0.6 nH

* cross-coupled pair
xq1 dtank_p base_p emit vss npn13G2 Nx=2 $ 1.6 mA peak, well inside 6 mA
xq2 dtank_n base_n emit vss npn13G2 Nx=2 $ matched to xq1
xc1 dtank_n base_p cap_cmim w=10u l=10u $ 150 fF, about 4x the base input
xc2 dtank_p base_n cap_cmim w=10u l=10u $ matched to xc1
xr1 base_p vbase vss rppd w=1u l=18u $ 4.7 kOhm, light load on the tank
xr2 base_n vbase vss rppd w=1u l=18u $ matched to xr1

* injection pair
* The VCO tail carries a common-mode 2f0. Driving one base only turns it into a differential tank current.
xc3 inj inj_b cap_cmim w=8u l=8u $ 98 fF, keeps the load on the VCO tail small
xr3 inj_b vbase vss rppd w=1u l=18u $ same rebias as the pair
xq3 dtank_p inj_b inj_e vss npn13G2 Nx=1 $ 1.0 mA tail
xq4 dtank_n vbase inj_e vss npn13G2 Nx=1 $ matched to xq3, base on the same DC

* base bias, 0.88 of vddh
* A divider from vddh keeps the emitters near 0.45 V at every corner, which the tail mirrors need
* for headroom when hot, while the peak Vce stays near 1.3 V.
xr4 vddh vbase vss rppd w=0.5u l=17u $ 9 kOhm top
xr5 vbase vss vss rppd w=0.5u l=125u $ 65 kOhm bottom, 20 uA
xc4 vbase vss cap_cmim w=25u l=25u $ 0.94 pF, grounds vbase at 10 GHz

* mirrors from ib
xm1 ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ 100 uA reference, pin near 0.69 V
xm3 emit ib vss vss sg13_lv_nmos w=34u l=0.5u ng=34 ad=10.2p as=10.2p pd=68.6u ps=68.6u $ 1.6 mA oscillator tail at 0.45 V
xm4 inj_e ib vss vss sg13_lv_nmos w=19u l=0.5u ng=19 ad=5.7p as=5.7p pd=38.6u ps=38.6u $ 1.0 mA injection tail, 0.6 of the oscillator for +-200 MHz lock

* wire loads
cw_base_p base_p vss 3f
cw_base_n base_n vss 3f
cw_emit emit vss 4f
cw_inj_b inj_b vss 3f
cw_inj_e inj_e vss 3f
cw_vbase vbase vss 8f
cw_ib ib vss 5f
.ends doubler
