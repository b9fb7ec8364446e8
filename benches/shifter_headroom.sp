level shifter headroom: Vds - Vdsat of tails, sinks and loads, and switch drops, both states
* Run once outside CI on the schematic (make crossings), since it probes devices by name.
* Each figure is the worst over a - b from 0 to 1.3 V about 1.0 V in both select states.
.param vcm=1.0
.param dpoint=0.65
.csparam vsup={vdd}

vdd vdd 0 {vdd}
xbias vdd 0 nc_gainp nc_gainn nc_comparator ibias bias

vd dn 0 {dpoint}
ba asrc 0 v = {vcm} + 0.5*v(dn)
bb bsrc 0 v = {vcm} - 0.5*v(dn)
ra asrc a 1k
rb bsrc b 1k

vsel sel 0 {vdd}
vselb selb 0 0

xls vdd 0 a b out ibias sel selb level_shifter
xrl out lp 0 rhigh w=2e-6 l=144e-6 m=1 b=0
xcl lp 0 cap_cmim w=258e-6 l=258e-6 m=1

.control
save @n.xls.xmt1.nsg13_hv_pmos[vsat] @n.xls.xmt2.nsg13_hv_pmos[vsat]
+ @n.xls.xmt3.nsg13_hv_pmos[vsat] @n.xls.xmt4.nsg13_hv_pmos[vsat]
+ @n.xls.xmsx.nsg13_hv_nmos[vsat] @n.xls.xmsy.nsg13_hv_nmos[vsat]
+ @n.xls.xmlx.nsg13_hv_pmos[vsat] @n.xls.xmly.nsg13_hv_pmos[vsat]
+ xls.t1 xls.t2 xls.s1 xls.s2 xls.kx xls.ky xls.foldx xls.foldy
+ xls.lx xls.ly xls.qx xls.qy xls.e3 xls.e4 dn

* SEL HIGH, THEN SELB HIGH
let state = 0
while state lt 2
  if state eq 1
    alter vsel dc = 0
    alter vselb dc = $&vsup
  end
  dc vd 0 1.3 0.05
  let tail_a = (@n.xls.xmt1.nsg13_hv_pmos[vsat] + @n.xls.xmt2.nsg13_hv_pmos[vsat] - abs(@n.xls.xmt1.nsg13_hv_pmos[vsat] - @n.xls.xmt2.nsg13_hv_pmos[vsat]))/2
  let tail_b = (@n.xls.xmt3.nsg13_hv_pmos[vsat] + @n.xls.xmt4.nsg13_hv_pmos[vsat] - abs(@n.xls.xmt3.nsg13_hv_pmos[vsat] - @n.xls.xmt4.nsg13_hv_pmos[vsat]))/2
  let sink = (@n.xls.xmsx.nsg13_hv_nmos[vsat] + @n.xls.xmsy.nsg13_hv_nmos[vsat] - abs(@n.xls.xmsx.nsg13_hv_nmos[vsat] - @n.xls.xmsy.nsg13_hv_nmos[vsat]))/2
  let load = (@n.xls.xmlx.nsg13_hv_pmos[vsat] + @n.xls.xmly.nsg13_hv_pmos[vsat] - abs(@n.xls.xmlx.nsg13_hv_pmos[vsat] - @n.xls.xmly.nsg13_hv_pmos[vsat]))/2
  if state eq 0
    let high = v(xls.t1) - v(xls.s1)
    let low = v(xls.t2) - v(xls.s2)
    let sinkdrop = (abs(v(xls.foldx) - v(xls.kx)) + abs(v(xls.foldy) - v(xls.ky)) + abs(abs(v(xls.foldx) - v(xls.kx)) - abs(v(xls.foldy) - v(xls.ky))))/2
    let loaddrop = (abs(v(xls.lx) - v(xls.qx)) + abs(v(xls.ly) - v(xls.qy)) + abs(abs(v(xls.lx) - v(xls.qx)) - abs(v(xls.ly) - v(xls.qy))))/2
    let folddrop = (abs(v(xls.e3) - v(xls.foldy)) + abs(v(xls.e4) - v(xls.foldx)) + abs(abs(v(xls.e3) - v(xls.foldy)) - abs(v(xls.e4) - v(xls.foldx))))/2
  else
    let high = v(xls.t2) - v(xls.s1)
    let low = v(xls.t1) - v(xls.s2)
    let sinkdrop = (abs(v(xls.foldy) - v(xls.kx)) + abs(v(xls.foldx) - v(xls.ky)) + abs(abs(v(xls.foldy) - v(xls.kx)) - abs(v(xls.foldx) - v(xls.ky))))/2
    let loaddrop = (abs(v(xls.lx) - v(xls.qy)) + abs(v(xls.ly) - v(xls.qx)) + abs(abs(v(xls.lx) - v(xls.qy)) - abs(v(xls.ly) - v(xls.qx))))/2
    let folddrop = (abs(v(xls.e3) - v(xls.foldx)) + abs(v(xls.e4) - v(xls.foldy)) + abs(abs(v(xls.e3) - v(xls.foldx)) - abs(v(xls.e4) - v(xls.foldy))))/2
  end

  let tail_margin_v = vecmin((tail_a + tail_b - abs(tail_a - tail_b))/2)
  let sink_margin_v = vecmin(sink)
  let load_margin_v = vecmin(load)
  let high_drop_mv = 1e3*vecmax(high)
  let low_drop_mv = 1e3*vecmax(low)
  let sink_drop_mv = 1e3*vecmax(sinkdrop)
  let load_drop_mv = 1e3*vecmax(loaddrop)
  let fold_drop_mv = 1e3*vecmax(folddrop)
  echo "tail_margin_v_$&state = $&tail_margin_v"
  echo "sink_margin_v_$&state = $&sink_margin_v"
  echo "load_margin_v_$&state = $&load_margin_v"
  echo "high_drop_mv_$&state = $&high_drop_mv"
  echo "low_drop_mv_$&state = $&low_drop_mv"
  echo "sink_drop_mv_$&state = $&sink_drop_mv"
  echo "load_drop_mv_$&state = $&load_drop_mv"
  echo "fold_drop_mv_$&state = $&fold_drop_mv"
  let state = state + 1
end
.endc
.end
