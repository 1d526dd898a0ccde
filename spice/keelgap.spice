* Keelgap reference top

.subckt keelgap vdd vss vout en range trim4 trim3 trim2 trim1 trim0

* core
* The trim tree's rail vtree is taken from vbg, so that supply ripple never
* reaches the ladder through the switch wells and gate drivers.
xpnp e1 e8 vss kg_pnp_array
xres vbg e1 e8 inp inn vtap trim4 trim3 trim2 trim1 trim0 vbg vss kg_core_res
xamp inp inn vbg kick nbias nflat pflat en vdd vss kg_error_amp
xstart vbg kick en vdd vss kg_startup

* flat bias for the amplifier tail and the buffer
xbias vtap nbias nflat pflat en vdd vss kg_bias

* output
xbuf vtap vout vout range nflat en vdd vss kg_buffer

* estimated wire loads between blocks
cw_vbg vbg vss 20f
cw_e1 e1 vss 10f
cw_e8 e8 vss 15f
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_vtap vtap vss 15f
cw_kick kick vss 10f
cw_nbias nbias vss 20f
cw_nflat nflat vss 30f
cw_pflat pflat vss 20f
cw_vout vout vss 20f

.ends keelgap
