* glecor template driver bench: LOP and LON crossing into the quad's switch gates at 1 GHz
.include ../cir/glecor_tdrv.spice

.param freq=1e9
.csparam freq={freq}
.csparam supply={vdd}

* supply and static controls
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
REN en_s en 1k
VREADY ready_s 0 {vdd}
RREADY ready_s ready 1k

* template from 50 ohm with 50 ps edges
VTPL tpl_s 0 pulse(0 {vdd} 0 50p 50p {0.5/freq-50p} {1/freq})
RTPL tpl_s tpl 50
xdut vdd 0 tpl en ready lop lon glecor_tdrv

* The quad's four switches, each line on two gates as in the channel. Each pair's sources share a
* 200 uA feed behind the 2 pF of decoupling, and the drains sit at the integrator input's 0.4 V.
xl3 dp lop sp vdd sky130_fd_pr__pfet_01v8 w=60.24 l=0.15 nf=8 ad=8.735 as=10.92 pd=62.56 ps=78.2
xl4 dn lon sp vdd sky130_fd_pr__pfet_01v8 w=60.24 l=0.15 nf=8 ad=8.735 as=10.92 pd=62.56 ps=78.2
xl5 dn lop sn vdd sky130_fd_pr__pfet_01v8 w=60.24 l=0.15 nf=8 ad=8.735 as=10.92 pd=62.56 ps=78.2
xl6 dp lon sn vdd sky130_fd_pr__pfet_01v8 w=60.24 l=0.15 nf=8 ad=8.735 as=10.92 pd=62.56 ps=78.2
ISP vdd sp 200u
ISN vdd sn 200u
CSP sp xb 2p
CSN sn xb 2p
VXB xb 0 0.85
VDP dp 0 0.4
VDN dn 0 0.4

* channel wiring from the drivers to the quad
CWLOP lop 0 25f
CWLON lon 0 25f

.tran 1p 8n
.control
save v(lop) v(lon) v(sp) v(sn)
run

* TPL rises at every whole ns. The edges that follow TPL's sixth rise and fall are taken, from
* 5.1 ns on, by when the S nodes have settled and the edges of the period before have ended at every
* corner. A failed meas keeps its last value, so every measure starts from a marker and is checked.
let d = v(lop) - v(lon)
let low = 0.2 * supply
let mid = 0.5 * supply
let high = 0.8 * supply
let t_cross_fall = 1e30
let t_cross_rise = 1e30
let lop_fall_low = 1e30
let lop_fall_high = 1e30
let lop_rise_low = 1e30
let lop_rise_high = 1e30
let lon_fall_low = 1e30
let lon_fall_high = 1e30
let lon_rise_low = 1e30
let lon_rise_high = 1e30
let lop_fall_mid = 1e30
let lop_rise_mid = 1e30
let lon_fall_mid = 1e30
let lon_rise_mid = 1e30
let s_mean = 1e30
meas tran t_cross_fall when d=0 fall=1 from=5.1n to=6.1n
meas tran t_cross_rise when d=0 rise=1 from=5.1n to=6.1n
meas tran lop_fall_low when v(lop)=$&low fall=1 from=5.1n to=6.1n
meas tran lop_fall_high when v(lop)=$&high fall=1 from=5.1n to=6.1n
meas tran lop_rise_low when v(lop)=$&low rise=1 from=5.1n to=6.1n
meas tran lop_rise_high when v(lop)=$&high rise=1 from=5.1n to=6.1n
meas tran lon_fall_low when v(lon)=$&low fall=1 from=5.1n to=6.1n
meas tran lon_fall_high when v(lon)=$&high fall=1 from=5.1n to=6.1n
meas tran lon_rise_low when v(lon)=$&low rise=1 from=5.1n to=6.1n
meas tran lon_rise_high when v(lon)=$&high rise=1 from=5.1n to=6.1n
meas tran lop_fall_mid when v(lop)=$&mid fall=1 from=5.1n to=6.1n
meas tran lop_rise_mid when v(lop)=$&mid rise=1 from=5.1n to=6.1n
meas tran lon_fall_mid when v(lon)=$&mid fall=1 from=5.1n to=6.1n
meas tran lon_rise_mid when v(lon)=$&mid rise=1 from=5.1n to=6.1n
meas tran s_mean avg v(sp) from=5n to=7n
let failed = 0
let times = vector(15)
let times[0] = t_cross_fall
let times[1] = t_cross_rise
let times[2] = lop_fall_low
let times[3] = lop_fall_high
let times[4] = lop_rise_low
let times[5] = lop_rise_high
let times[6] = lon_fall_low
let times[7] = lon_fall_high
let times[8] = lon_rise_low
let times[9] = lon_rise_high
let times[10] = lop_fall_mid
let times[11] = lop_rise_mid
let times[12] = lon_fall_mid
let times[13] = lon_rise_mid
let times[14] = s_mean
if vecmax(times) > 1e29
  let failed = 1
end

* The crossing level is LOP at the instant the lines meet, as a fraction of VDD. The row takes
* the higher edge, where the quad comes nearest to having both switches of a pair off.
if failed = 0
  let v_cross_fall = 1e30
  let v_cross_rise = 1e30
  meas tran v_cross_fall find v(lop) at=$&t_cross_fall
  meas tran v_cross_rise find v(lop) at=$&t_cross_rise
  if v_cross_fall > 1e29 | v_cross_rise > 1e29
    let failed = 1
  end
end
if failed = 0
  let crossing_fall = v_cross_fall / supply
  let crossing_rise = v_cross_rise / supply
  let crossing = crossing_fall
  if crossing_rise > crossing_fall
    let crossing = crossing_rise
  end
  let lop_fall_ps = 1e12 * (lop_fall_low - lop_fall_high)
  let lop_rise_ps = 1e12 * (lop_rise_high - lop_rise_low)
  let lon_fall_ps = 1e12 * (lon_fall_low - lon_fall_high)
  let lon_rise_ps = 1e12 * (lon_rise_high - lon_rise_low)
  let skew_fall_ps = 1e12 * (lon_rise_mid - lop_fall_mid)
  let skew_rise_ps = 1e12 * (lop_rise_mid - lon_fall_mid)
  echo "crossing = $&crossing"
  echo "crossing_lop_fall = $&crossing_fall"
  echo "crossing_lop_rise = $&crossing_rise"
  echo "lop_fall_ps = $&lop_fall_ps"
  echo "lop_rise_ps = $&lop_rise_ps"
  echo "lon_fall_ps = $&lon_fall_ps"
  echo "lon_rise_ps = $&lon_rise_ps"
  echo "skew_lop_fall_ps = $&skew_fall_ps"
  echo "skew_lop_rise_ps = $&skew_rise_ps"
  echo "s_node_v = $&s_mean"
else
  echo "tdrv: a measure failed, no crossing printed"
end
.endc
.end
