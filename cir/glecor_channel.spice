* glecor channel and macro, the six analog leaves joined
.include glecor_bias.spice
.include glecor_gm.spice
.include glecor_quad.spice
.include glecor_tdrv.spice
.include glecor_integ.spice
.include glecor_obuf.spice

* The I path with the Q transconductor asleep on the inputs, exactly as the I path sees the macro
* with ENQ low. The channel benches run this one.
.subckt glecor_channel VDD VSS INP INN TPL IREF EN RSTI READY OUTP OUTN
xbias VDD VSS IREF EN ENB IBG IBQ IBIN IBIP IBO VSS ENQB IBGQ IBQQ IBINQ IBIPQ IBOQ glecor_bias
xgm VDD VSS INP INN XP XN IBG EN ENB glecor_gm
xquad VDD VSS XP XN LOP LON DP DN IBQ EN ENB glecor_quad
xtdrv VDD VSS TPL EN READY LOP LON glecor_tdrv
xinteg VDD VSS DP DN OP ON RSTI IBIN IBIP EN ENB glecor_integ
xobuf VDD VSS OP ON OUTP OUTN IBO EN ENB glecor_obuf
xgmq VDD VSS INP INN XPQ XNQ IBGQ VSS ENQB glecor_gm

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
cwxpq XPQ VSS 8f
cwxnq XNQ VSS 8f
.ends

* The whole macro: the I path, and the Q path on the same leaves with its own template TPLQ,
* woken by ENQ. Both paths carry the same estimated wire loads.
.subckt glecor_iq VDD VSS INP INN TPL TPLQ IREF EN ENQ RSTI READY OUTP OUTN OUTQP OUTQN
xbias VDD VSS IREF EN ENB IBG IBQ IBIN IBIP IBO ENQ ENQB IBGQ IBQQ IBINQ IBIPQ IBOQ glecor_bias

* I path
xgm VDD VSS INP INN XP XN IBG EN ENB glecor_gm
xquad VDD VSS XP XN LOP LON DP DN IBQ EN ENB glecor_quad
xtdrv VDD VSS TPL EN READY LOP LON glecor_tdrv
xinteg VDD VSS DP DN OP ON RSTI IBIN IBIP EN ENB glecor_integ
xobuf VDD VSS OP ON OUTP OUTN IBO EN ENB glecor_obuf

* Q path
xgmq VDD VSS INP INN XPQ XNQ IBGQ ENQ ENQB glecor_gm
xquadq VDD VSS XPQ XNQ LOPQ LONQ DPQ DNQ IBQQ ENQ ENQB glecor_quad
xtdrvq VDD VSS TPLQ ENQ READY LOPQ LONQ glecor_tdrv
xintegq VDD VSS DPQ DNQ OPQ ONQ RSTI IBINQ IBIPQ ENQ ENQB glecor_integ
xobufq VDD VSS OPQ ONQ OUTQP OUTQN IBOQ ENQ ENQB glecor_obuf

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
cwxpq XPQ VSS 8f
cwxnq XNQ VSS 8f
cwlopq LOPQ VSS 25f
cwlonq LONQ VSS 25f
cwdpq DPQ VSS 10f
cwdnq DNQ VSS 10f
cwopq OPQ VSS 10f
cwonq ONQ VSS 10f
cwenbq ENQB VSS 30f
cwenq ENQ VSS 30f
.ends
