* switch cell
.subckt cell d g s vss gv vc top bot r1 r2
xm1 d g s vss sg13_lv_nmos w=42u l=0.13u ng=6 ad=12.6p as=12.6p pd=84.6u ps=84.6u
xv1 vc gv vc vss sg13_lv_nmos w=16u l=0.3u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u rfmode=1
xc1 top bot cap_cmim w=6.24u l=6.24u
xr1 r1 r2 vss rhigh w=0.5u l=40u
cw_d d vss 2f
.ends cell
