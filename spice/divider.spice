* ==============================================================================
* divider.spice         Divide-by-16 of four TSPC stages
* ==============================================================================

* Wire loads are estimates at 0.1 fF/um, as at the top level. The tank_buf sits
* beside tp about 30 um from the first stage, and the stages are placed in a row
* at about 15 um pitch. The fb route to the PFD is held at the top level.

.subckt divider vdd vss ck fb

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------

xdiv1 vdd vss ck   ck2  ck2b tspc_div2
xdiv2 vdd vss ck2  ck4  ck4b tspc_div2
xdiv3 vdd vss ck4  ck8  ck8b tspc_div2
xdiv4 vdd vss ck8  fb   fbb  tspc_div2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_ck   ck   vss 3f
cw_ck2  ck2  vss 2f
cw_ck4  ck4  vss 2f
cw_ck8  ck8  vss 2f

.ends divider
