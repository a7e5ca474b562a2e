* bias generator, bench model
.subckt bias vdd vddh vss en ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv

* enable
ben on vss v = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/20m))

* Each output fades out within 0.25 V of its rail, so an unloaded pin stays bounded.
bcp vdd ib_cp i = v(on,vss)*0.5*v(vdd,vss)/33.3k*0.5*(1 + tanh((v(vdd,ib_cp) - 0.15)/50m))
bvco vddh ib_vco i = v(on,vss)*100u*0.5*(1 + tanh((v(vddh,ib_vco) - 0.15)/50m))
bbuf vddh ib_buf i = v(on,vss)*100u*0.5*(1 + tanh((v(vddh,ib_buf) - 0.15)/50m))
bdiv vddh ib_div i = v(on,vss)*100u*0.5*(1 + tanh((v(vddh,ib_div) - 0.15)/50m))
bcnv vddh ib_cnv i = v(on,vss)*50u*0.5*(1 + tanh((v(vddh,ib_cnv) - 0.15)/50m))
bdbl vddh ib_dbl i = v(on,vss)*100u*0.5*(1 + tanh((v(vddh,ib_dbl) - 0.15)/50m))
bdrv vddh ib_drv i = v(on,vss)*100u*0.5*(1 + tanh((v(vddh,ib_drv) - 0.15)/50m))
rcp ib_cp vss 100meg
rvco ib_vco vss 100meg
rbuf ib_buf vss 100meg
rdiv ib_div vss 100meg
rcnv ib_cnv vss 100meg
rdbl ib_dbl vss 100meg
rdrv ib_drv vss 100meg

* core and start-up currents
rcore vdd vss 6k
rcoreh vddh vss 6k
.ends bias
