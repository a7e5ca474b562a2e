* output driver
.subckt outdrv vddh vss ib in_p in_n out_p out_n
* MOS junctions: diffusion length 0.3u, ad = as = W*0.3u, pd = ps = 2*(W+0.3u)

* emitter followers
xq1 vddh in_p fol_p vss npn13G2 Nx=1 $ 0.5 mA, small load on the doubler tank
xq2 vddh in_n fol_n vss npn13G2 Nx=1 $ matched to xq1

* coupling and rebias
xc1 fol_p cml_p cap_cmim w=22u l=22u $ 0.73 pF, several times the CML pair input
xc2 fol_n cml_n cap_cmim w=22u l=22u $ matched to xc1
xr1 cml_p vbias vss rppd w=1u l=8u $ 2.1 kOhm rebias
xr2 cml_n vbias vss rppd w=1u l=8u $ matched to xr1

* CML pair with 50 Ohm back-termination
xq3 out_n cml_p tail vss npn13G2 Nx=4 $ 8 mA tail, inside 12 mA
xq4 out_p cml_n tail vss npn13G2 Nx=4 $ matched to xq3
xr3 vddh out_p vss rppd w=8u l=1.45u $ 50 Ohm back-termination
xr4 vddh out_n vss rppd w=8u l=1.45u $ matched to xr3

* rebias level, one Vbe above 0.4 V
* Following Vbe holds the tail node near 0.3 V from hot to cold, so the tail mirror keeps its headroom.
xr5 vddh vbias vss rppd w=1u l=14u $ 3.7 kOhm, about 80 uA
xq5 vbias vbias vref vss npn13G2 Nx=1 $ diode, 100x lower density than the pair
xr6 vref vss vss rppd w=1u l=25u $ 6.6 kOhm sets the 0.4 V step
xc3 vbias vss cap_cmim w=20u l=20u $ 0.6 pF, grounds vbias at 10 GHz

* mirrors from ib
xr7 ib gate vss rppd w=1u l=7u $ 1.9 kOhm lifts the pin to 0.7 V above a wide reference
xm1 gate gate vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ 100 uA reference, low Vdsat
xm3 fol_p gate vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=12p as=12p pd=80.6u ps=80.6u $ 0.5 mA follower, slews the CML input at 10 GHz
xm4 fol_n gate vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=12p as=12p pd=80.6u ps=80.6u $ matched to xm3
xm5 tail gate vss vss sg13_lv_nmos w=620u l=0.5u ng=155 ad=186p as=186p pd=1240.6u ps=1240.6u $ 8 mA at a 0.3 V tail node

* wire loads
cw_fol_p fol_p vss 4f
cw_fol_n fol_n vss 4f
cw_cml_p cml_p vss 3f
cw_cml_n cml_n vss 3f
cw_tail tail vss 5f
cw_vbias vbias vss 6f
cw_vref vref vss 2f
cw_ib ib vss 5f
cw_gate gate vss 5f
.ends outdrv
