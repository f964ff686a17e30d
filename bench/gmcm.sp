* glecor gmcm bench
.include ../cir/glecor_gm.spice
.include ../cir/glecor_quad.spice

* integrator input stand-in, one common-gate device per side over a cascoded 400 uA sink
.subckt gmcm_standin vdd dp dn ldp ldn cgb skb skg
xmcgp ldp cgb dp 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmcgn ldn cgb dn 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmscp dp skb tp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmscn dn skb tn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmskp tp skg 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xmskn tn skg 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
.ends

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0

* static template phase, quad conducting
VLOP lop 0 0
VLON lon 0 {vdd}

* stand-in bias: D near 0.4 V, sink cascode drain near 0.2 V
ICGR vdd cgb 200u
VD0 d0 0 0.4
xmcgr cgb cgb d0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
ISKR vdd skb 400u
VS0 s0 0 0.2
xmskr skb skb s0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ISKG vdd skg 400u
xmskg skg skg 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

* four copies of the channel front end. Copy a takes the differential input, copies v, i and r
* take the loop injections, so one AC run gives everything.
VINP sinp 0 dc 0 ac 0.5
VINN sinn 0 dc 0 ac -0.5
RINPA sinp inpa 50
RINNA sinn innn 50
IBGA vdd ibga 20u
IBQA ibqa 0 20u
xgma vdd 0 inpa innn xpa xna ibga en enb glecor_gm
xqa vdd 0 xpa xna lop lon dqpa dqna ibqa en enb glecor_quad
VMDP dqpa dpa 0
VMDN dqna dna 0
RLPA vdd ldpa 1k
RLNA vdd ldna 1k
xsa vdd dpa dna ldpa ldna cgb skb skg gmcm_standin

RINPV inpv 0 50
RINNV innv 0 50
IBGV vdd ibgv 20u
IBQV ibqv 0 20u
xgmv vdd 0 inpv innv xpv xnv ibgv en enb glecor_gm
xqv vdd 0 xpv xnv lop lon dpv dnv ibqv en enb glecor_quad
RLPV vdd ldpv 1k
RLNV vdd ldnv 1k
xsv vdd dpv dnv ldpv ldnv cgb skb skg gmcm_standin

RINPI inpi 0 50
RINNI inni 0 50
IBGI vdd ibgi 20u
IBQI ibqi 0 20u
xgmi vdd 0 inpi inni xpi xni ibgi en enb glecor_gm
xqi vdd 0 xpi xni lop lon dpi dni ibqi en enb glecor_quad
RLPI vdd ldpi 1k
RLNI vdd ldni 1k
xsi vdd dpi dni ldpi ldni cgb skb skg gmcm_standin

RINPR inpr 0 50
RINNR innr 0 50
IBGR vdd ibgr 20u
IBQR ibqr 0 20u
xgmr vdd 0 inpr innr xpr xnr ibgr en enb glecor_gm
xqr vdd 0 xpr xnr lop lon dpr dnr ibqr en enb glecor_quad
RLPR vdd ldpr 1k
RLNR vdd ldnr 1k
xsr vdd dpr dnr ldpr ldnr cgb skb skg gmcm_standin

* loop break at the X end of both sense resistors (X to G)
* A current of 1 uA from X into G across each sense resistor is the same as a series source of
* 1 uA times Rs in that resistor, so copy v is a voltage injection without opening the cell.
* Copy i injects current at X, and copy r measures Rs itself at 10 Hz.
IVP xpv xgmv.g dc 0 ac 1u
IVN xnv xgmv.g dc 0 ac 1u
IIP 0 xpi dc 0 ac 1u
IIN 0 xni dc 0 ac 1u
IR 0 xgmr.g dc 0 ac 1u

.control
ac dec 20 10 10g

* sense resistor
let rpar = real(v(xgmr.g)[0] - (v(xpr)[0] + v(xnr)[0])/2)/1u
let rsense = 2*rpar

* double injection, common mode
let vy = (v(xpv) + v(xnv))/2
let vx = vy + 1u*rsense
let tv = -vy/vx
let ix = (v(xpi) + v(xni) - 2*v(xgmi.g))/rsense
let iy = 2u - ix
let ti = iy/ix
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let dc_loop_db = loop_db[0]

* transconductance into D
let gd = (i(VMDP) - i(VMDN))
let gd_ms = 1e3*mag(gd)

let ugf = -1
let ph_ugf = 0
let g100 = -1
let g1g = -1
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph at=ugf
meas ac g100 find gd_ms at=100e6
meas ac g1g find gd_ms at=1e9

let rs_kohm = rsense/1e3
echo "rs_kohm = $&rs_kohm"
if ugf > 0
  let pm = 180 + ph_ugf
  echo "pm_deg = $&pm"
  echo "ugf_hz = $&ugf"
else
  echo "gmcm: loop gain never crosses 0 dB"
end
echo "dc_loop_db = $&dc_loop_db"
if g1g > 0
  let flat = 20*log10(g1g/g100)
  echo "gm_eff_100m_ms = $&g100"
  echo "gm_eff_1g_ms = $&g1g"
  echo "gm_eff_flat_db = $&flat"
else
  echo "gmcm: transconductance measure failed"
end
.endc

.end
