* glecor integrator common-mode loop bench
.include ../cir/glecor_integ.spice
.include ../cir/glecor_obuf.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VRST rsti 0 {vdd}

* bench bias currents
IBIN vdd ibin 20u
IBIP ibip 0 20u
IBO vdd ibo 20u
IQB qbias 0 20u

* quad stand-in, one source and one switch held on for each D
XQ1 qbias qbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XQ2 sp qbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XQ3 sn qbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XQ4 dp 0 sp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XQ5 dn 0 sn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

XINTEG vdd 0 dp dn op on rsti ibin ibip en enb glecor_integ
XOBUF vdd 0 op on outp outn ibo en enb glecor_obuf

* ADC sampling load
RLP outp adcp 100
CLP adcp 0 1p
RLN outn adcn 100
CLN adcn 0 1p

* Differential output is held by a floating source so that only the common mode is free.
VDM op on dc 0

* Injection at the sense gate resistors, equal on both sides. The source across each
* resistor is the Norton form of a series voltage injection.
IVP op xinteg.gatep dc 0 ac 0
IVN on xinteg.gaten dc 0 ac 0
IIP 0 xinteg.gatep dc 0 ac 0
IIN 0 xinteg.gaten dc 0 ac 0

.control
set num_threads=1
save v(op) v(xinteg.gatep)
let pm_case = vector(2)
let ugf_case = vector(2)
let dc_case = vector(2)
let k = 0
while k < 2
  * second pass: window open, 0.8 V differential output
  if k = 1
    alter VRST dc = 0
    alter VDM dc = 0.8
  end
  alter IVP acmag = 1
  alter IVN acmag = 1
  alter IIP acmag = 0
  alter IIN acmag = 0
  ac dec 20 1k 10g
  let va1 = v(op)
  let vb1 = v(xinteg.gatep)
  set first = "$curplot"
  alter IVP acmag = 0
  alter IVN acmag = 0
  alter IIP acmag = 1
  alter IIN acmag = 1
  ac dec 20 1k 10g
  * two-port matrix from the two runs, then the return ratio of the CMFB
  let z12 = v(op)
  let z22 = v(xinteg.gatep)
  let z11 = z12 - {$first}.va1
  let z21 = z22 - {$first}.vb1
  let det = z11*z22 - z12*z21
  let m11 = z22/det
  let m12 = -z12/det
  let m21 = -z21/det
  let m22 = z11/det
  let g = -m21
  let tl = (m12 + g)*g/(m11*m22 - g*g)
  let tmag = abs(tl)
  let tph = cph(tl)*180/pi
  let ugf = -1
  let phu = 1000
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph when tmag=1 fall=1
  if ugf > 0 and phu < 999
    let pm_case[k] = 180 + phu
    let ugf_case[k] = ugf
    let dc_case[k] = 20*log10(tmag[0])
  else
    echo "loop gain measure failed"
    quit 1
  end
  let k = k + 1
end
let pm = pm_case[0]
if pm_case[1] < pm
  let pm = pm_case[1]
end
let pm0 = pm_case[0]
let pm1 = pm_case[1]
let ugf0 = ugf_case[0]
let dc0 = dc_case[0]
echo "pm_deg = $&pm"
echo "pm_zero_deg = $&pm0"
echo "pm_full_deg = $&pm1"
echo "ugf_hz = $&ugf0"
echo "dc_loop_db = $&dc0"
.endc

.end
