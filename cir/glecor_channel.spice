* glecor channel, the six analog leaves joined
.include glecor_bias.spice
.include glecor_gm.spice
.include glecor_quad.spice
.include glecor_tdrv.spice
.include glecor_integ.spice
.include glecor_obuf.spice

.subckt glecor_channel VDD VSS INP INN TPL IREF EN RSTI READY OUTP OUTN
xbias VDD VSS IREF EN ENB IBG IBQ IBIN IBIP IBO glecor_bias
xgm VDD VSS INP INN XP XN IBG EN ENB glecor_gm
xquad VDD VSS XP XN LOP LON DP DN IBQ EN ENB glecor_quad
xtdrv VDD VSS TPL EN READY LOP LON glecor_tdrv
xinteg VDD VSS DP DN OP ON RSTI IBIN IBIP EN ENB glecor_integ
xobuf VDD VSS OP ON OUTP OUTN IBO EN ENB glecor_obuf

* estimated wire loads between blocks
cwxp XP VSS 8f
cwxn XN VSS 8f
cwlop LOP VSS 25f
cwlon LON VSS 25f
cwdp DP VSS 10f
cwdn DN VSS 10f
cwop OP VSS 10f
cwon ON VSS 10f
cwenb ENB VSS 30f
cwen EN VSS 30f
.ends
