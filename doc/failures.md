# Design failures

Each entry is a failure met while building the channel, with its cause and the fix that went in.
All were seen in ngspice on the schematic.

## Transconductor and quad

- **No tail current.** The tail reference diode was not tied to the IBG pin. Tied.
- **Tail at 1.39 mA instead of 1.2 mA.** A 2 um mirror unit against 10 um fingers fell in another width bin of the model. Every mirror unit now has the finger width of its main device, and `glecor.size` keeps it so.
- **gm_eff of 5.6 mS.** The pair's Cgd Miller effect and the 0.7 kOhm ro of an L 0.15 pair. L went to 0.2 and cross-coupled 63 fF MIM capacitors cancel Cgd.
- **Lower tail device at the edge of saturation at ss_cold.** The cascode took too much of the 0.4 V. It became a wider lvt device, leaving 0.168 V across the tail with a Vdsat of 0.136 V.
- **Load common-mode loop crossing near 700 MHz.** With the whole load in the loop and 2.2 pF on X, the loop was far too fast. The load was split so that a sixth of it is in the loop and X is the dominant pole (98 degrees at tt).
- **Pair cascode made things worse.** It gave 5.0 mS at 1 GHz and -3.5 dB of flatness, and ate the headroom at ss_cold. Removed.
- **A 1.8 pF peaking capacitor across the degeneration added 0.1 dB.** The tail cascode drains already bypass the 25 ohm. Left out.
- **A cross-coupled PMOS pair across X raised the gain at 100 MHz only.** Four load units cross-coupled
  from X+ to X- raised R_X and gm_eff at 100 MHz by 17%, but at 1 GHz by 1%, and the transconductor's own
  flatness fell from -1.8 to -3.1 dB at ss_hot. At 1 GHz the signal current divides between the
  capacitance at X and the path through Cc into the switch's 1/gm and the capacitance at S, not into R_X.
  Removed. The pair went to gm/ID 15 (less drain capacitance at X, +4% at 1 GHz) and the integrating
  capacitors to 2.5 pF a side.
- **Wider or narrower switches both lost gain at 1 GHz.** gm/ID 14 and 9 gave 5.88 and 5.76 mS against
  6.28 mS at 11.5 (ss_hot, gmcm bench). The switches stay at 11.5.
- **2 pF MIMs of 31.5 um were beyond the kit's generator**, which draws at most 30 um a side. Cin and Cc
  became two 1 pF units of 22.25 um a side, as the common-centroid arrays want anyway.
- **"Timestep too small" at ff_hot start-up under `uic`.** Seen first in the transconductor's own start-up check and then in the channel's start-up bench, with every node held at VDD. Both set their starting levels with `.ic` and no `uic`, so ngspice solves the first point with the nodes held.

## Integrator and followers

- **CMFB pair 73 mV out of balance.** The 400 uA sinks and the quad's 200 uA did not meet at the mirror ratio. The sink became 330 uA fixed plus a CMFB share of about 56 uA.
- **Slow CMFB pole and wake-up.** A CMFB on the PMOS source gates put 1.5 to 5 pF on a 20 uA diode. The CMFB now steers a small NMOS share of the sinks.
- **IBIP pin below 0.45 V at ss.** The regular PMOS threshold is 1.0 to 1.25 V there. Every PMOS in the integrator is lvt.
- **O common mode took 178 ns to settle.** The 3.6 pF sink gate line slewed at 20 uA. A 64 uA boost branch drives it (about 100 ns now).
- **16 mV of reset residue at ss_cold.** About 800 ohm of switch resistance. The transmission gate was doubled (4 mV now).
- **No port can break the common-mode loop.** O and the sense gate are one net. A 2.3 kOhm res_high_po in each sense gate gives the bench a series branch to inject across, checked against a true break.
- **Native device refused L = 1 um.** Its model bins stop at 0.9 um for fingers under 10 um. L is 0.9.

## Bias, drivers and sequencer

- **2.7 uA output.** Two nets of the bias shared a name. Renamed.
- **+4% output error.** The lvt PMOS mirror at gm/ID 12 and L 0.5 sat in triode. It runs at L 1 and gm/ID 7.5 with 0.26 V across it.
- **IREF pin at 17 V.** VCN needed PG and PG needed VCN, so the bias could rest with no current. Two start-up devices carry the reference until VCN is up.
- **Unknown values on the clock edges in d_cosim.** adc_bridge thresholds of 0.6 and 1.2 V left the input undefined between them, which corrupted the synchroniser. Both thresholds are VDD/2.
- **1 ns output delay.** d_cosim's default delay. Set to 100 ps.
- **12 ps between LOP and LON.** The split inverter and the pass gate were unequal. The inverter became 2/4 um.
- **Crossing at 23% and then 42% of VDD.** The predriver skew was tuned to 2.5/7 um for a crossing near 35%.
- **Sequencer stuck at unknown in the benches.** With PD high from time zero, Icarus sees no rising edge, so the flops' asynchronous reset never acts, and the gated clock never runs while PD is high. Every bench raises PD at 1 ns.
- **Slow macro benches.** The template source ran at 1 GHz through the whole quiet wake, so every edge cost time steps although the drivers held their phase. The first wake run at tt had used 7.5 CPU minutes and was still going when it was stopped. The template now starts at 320 ns, a whole number of periods, and the typ bench at tt fell from about 5 to 2.5 minutes.
- **RSTI fell before READY in the logic bench (557 mismatches).** The bench changed RSTW in the same
  time step as PD rose, so RSTI saw the new RSTW while READY was still high for a moment of zero width.
  PD and RSTW now change in separate steps of the bench. The RTL was right.
- **Sequencer lost after a simulation reset.** The d_cosim instance does not survive ngspice's `reset`, so the wake bench can't rerun at 90 degrees. A second channel on the same sequencer takes the 90 degree echo in the same run.

- **O common mode 18 mV off at READY at ff_hot.** The wake bench took the settled value 2.5 ns into the
  5 ns reset after the third window, where the common mode is still recovering from the window (it sits
  20 mV low there and about 3 mV from its READY value once settled). A larger CMFB share (five units for
  three) raised the loop gain by 3.5 dB and made the error 20.4 mV, with the phase margin down to 53
  degrees, so it was put back. The bench now ends with a 30 ns reset and takes the settled value as the
  mean over its last 5 ns (7.1 mV at ff_hot).
- **The supply-ramp wake run stopped at 50 fs from nodes held at VDD.** With `.tran 5p` ngspice gave
  "timestep too small" at once, with or without gear integration or looser tolerances. `.tran 0.1n ... 0 5p`
  starts and keeps the 5 ps step limit.
- **The sequencer's gate netlist stopped at 125 ns in a wake run of its own.** In the kit's cells, with
  `.tran 20p 360n` and PD falling at 10 ns, ngspice gave "timestep too small" on the clock edge at
  125 ns, with or without gear integration. A 10 ps step limit (`.tran 10p 360n 0 10p`) runs through,
  with EN at 35.6 ns and READY at 315.5 ns as in Icarus. The sleep bench, with the flow's netlist,
  stopped the same way at 125 ns at ff_hot with a 20 ps step and ran through at 10, 50 and 100 ps. It
  runs at 50 ps, 1.7 min against about 6 at 10 ps, and read 2.095 uA against 2.073 uA at 10 ps. With
  the Q path in the macro it runs at 100 ps, which read 3.305 uA against 3.301 uA at 50 ps at ff_hot
  in half the time.

## Layout and extraction

These were met while drawing the core, in Magic's and KLayout's DRC, netgen's LVS and the extracted
benches.

- **Magic's P+poly.1a on the degeneration resistors.** The kit's res_high_po_5p73 generator draws the
  body 0.16 um shorter than its l, so l = 0.5 gave 0.34 um against Magic's 0.35 um (KLayout passed).
  The resistors are l = 0.51.
- **Plate order of the MIMs.** LVS takes the top plate first, so the schematic's Cin had put the input
  on the top plate and the gates on the bottom plate with its 34 fF to the substrate, against its own
  comment. Cin now lists the gate first, and Cc lists X first, which puts the bottom plates on the
  input and on S as meant.
- **capm.2b and capm.11 next to MIM plates.** Via stacks and met3 buses too near a plate. Moved 1.6 to
  1.7 um clear.
- **met1.6 on lone gate pads and met3.6 on small via stacks.** Each is under the minimum area until a
  wire lands on it. Pads lengthened, stacks 0.7 um wide.
- **via.2 at 0.165 um in the integrator.** kit.via snapped each cut on its own, so an array centred off
  the 5 nm grid came out at a 0.315 um pitch. It now snaps the array's corner once.
- **mcon spacing at shared guard-ring corners.** Arrays of neighbouring units overlapped there. One array
  runs along the whole shared edge, or the side straps stay 0.6 um off the corners.
- **hvi.2a between native followers 0.6 um apart.** Spaced 0.9 um.
- **A dummy with its source and drain on a signal net was not dropped by netgen.** Every dummy has all
  its terminals on a rail.
- **Ports with no shape.** The quad's ENB and VSS touch no device. ENB is a labelled met1 pad and VSS a
  substrate tap.
- **gm_eff 13 to 16% below the schematic once extracted.** The device's own finger stripes and the
  full-length row straps put about 111 fF on each X and 154 fF on each gate (134 fF after the plate
  order was mended). On 2.5 pF the corr bench at ss_hot gave 22.1 V/V on the schematic with its
  estimated wire loads, and 19.5 V/V with the transconductor extracted and the other leaves
  schematic.
- **The extracted O nodes carry about 230 fF each**, 149 fF of it to VSS, and Magic adds about 28 fF of
  plate-to-plate wiring to each MIM unit. With the quad and integrator also extracted the gain at
  ss_hot was 18.6 V/V on 2.2 pF, so the capacitors went to 2.1 pF (19.7 V/V).
- **The quad bench at 0.5 mA a side failed its row at ff_hot (0.441).** That drive is two and a half
  times the quad's 200 uA bias, so the quad was in compression. The bench now drives 0.1 mA a side,
  near the 75 uA that the corr bench's 10 mV puts into X, and reads the gain against the fundamental
  of the X current, since its peak carries the spikes each commutation sends back through Cc.
- **Channel benches six to eight times slower on Magic's extraction.** Every gate finger is an instance
  of its own. The fingers are merged into nf devices before simulation (glecor/merge.py), which
  gave the same corr figures to 0.25% at tt.

## Layout of every leaf

These were met while putting the layout scripts on the shared helpers of layout/kit.py and drawing the
bias, the template drivers and the followers.

- **A 5 ns reset cost the next window 2% of its gain on the extracted integrator.** The schematic lost
  0.5%. In a scratch channel bench of four windows (5 ns resets, then a 30 ns one), run outside CI on
  the extracted gm, quad and integrator of commit 5075e40 with the other leaves on their schematics,
  at ss_cold the O common mode
  at each window's start agreed within 0.4 mV, so it was not the cause. Removing the extracted
  capacitance of the reset lines RSTI and rstb brought the loss back to 0.5%. In the bias channels
  RSTI ran beside rstb (18 fF), the CMFB tail (7 fF) and pcas (4 fF), and rstb beside pcas (6 fF). The
  reset lines moved to the far ends of the channels, a free track from the rest, and the loss fell to
  0.2%. That left RSTI one track from vref, whose divider node took a 24 mV kick at every reset edge and
  lifted the O common mode by up to 12 mV over a few windows. RSTI and rstb now sit between the static,
  driven lines VDD, EN and ENB, and the loss is 0.3 to 0.4% at ss_cold and ss_hot. A larger local
  inverter for rstb (4/8 and 8/16 um) had recovered only a quarter of the loss and was put back.
- **The wake bench's first window still read 2.3 to 2.7% high after that.** With the reset lines moved
  and the bias, drivers and followers still on their schematics, the wake bench (`signoff sim` at
  commit 14c21be, outside CI) at ss_cold went from 4.1 to 2.3% and at ss_hot from 4.0 to 2.7%. Starting the template 40 ns earlier, or the echo 40 ns
  earlier, changed the ss_hot figure by less than 0.05 points, and the bias lines and the X, S and D
  nodes sat within a few millivolts of their later values at the first window. The followers as
  resized for noise (below) brought it to 0.6% at ss_hot, where the old followers without their
  estimated wire loads gave 2.6%, so it was the followers and not their wiring. How the followers
  set the first window's gain was not found.
- **The drawn transconductor's gm_eff stays 14% under its schematic.** With the quad extracted too, the
  gmcm bench at ss_hot read 5.46 mS on the extraction of commit 5075e40 against 6.42 mS on the
  schematic (scratch runs outside CI). Removing the extracted
  capacitance of groups of nets one at a time gave back 6.0% for X to VDD and VBP, 5.6% for X to the
  other X and the gates, 2.4% for X to the pair's sources, and 2.8% each for the gate and the source
  nets. Most of it is the fingers' own met1 stripes side by side (drain beside source in the load and
  the pair), which the schematic's junction areas do not carry. The one part the layout could mend was
  XP beside XN: VDD now runs between them in the load row and the pair's straps are reordered, which
  took XP to XN from 15.5 to 8.4 fF and gave 5.51 mS (+0.8%).
- **The integrator's O wiring is mostly its own devices.** In the extraction of commit 14c21be, of about
  207 fF on each O, 130 fF is to VSS
  (Magic counts about 28 fF of plate edge on each of the four MIM units), 33 fF to the other O through
  the reset gate's interleaved stripes and the array's buses, 22 fF to the source cascode's source
  through its own stripes, and 10 fF to pcas. The bias lines fanned in from the right edge add less
  than 2 fF. Moving the bias devices beside the rows they feed would not shorten O, so they stay in
  their columns. Spreading the array's OP and ON buses 1.6 um further apart took 3 fF off O to O and
  was left out.
- **The noise stretch row, one attempt through the followers.** A .noise breakdown at tt gave the sinks
  45% of the output noise power, the followers 29% and the ADC load's resistors 15%, with the sinks' gm
  as large as the followers'. The sinks went to gm/ID 8 and six units of 120 uA, and the followers to
  gm/ID 16 at 120 uA. In `signoff sim` runs of the channel with the gm, quad and integrator extracted
  and the other leaves on their schematics, before commit b0033c8, the row went from 11.5 to 8.6
  nV/rtHz at tt and from 17.3 to 12.5 at ss_hot, with
  the gain, flatness and compression unchanged within 0.3% and power 8.76 mW (I mode) and 17.29 mW (I and
  Q mode) at tt. The sinks keep 84 mV of saturation at ss_cold with O at 0.41 V. The row stays missed:
  the ADC load's resistors alone give about 1.4 nV/rtHz at the output against a gain near 0.31 at
  500 MHz.
- **Wider followers would not simulate.** ngspice bins nfet_03v3_nvt by total width (up to 101 um), so
  a follower at gm/ID 19 (162 um) gave "could not find a valid modelname". They stay at 95 um.
- **Five sink units had no common centroid.** Six units, taken for noise, split into three-finger halves.
- **ON beside OUTP in the first follower layout.** The gate strip of each follower unit lies on its
  outer edge, so the inner units' ON strips ran beside the outer units' OUTP stripes (3.6 fF against
  1.2 fF on the other side). VDD now takes each unit's outer stripes and the risers run over supply
  stripes, which gives 1.4 and 1.0 fF.
- **The follower slope row misses.** The least slope over the O range is 0.81 at ss_hot against the
  0.84 of the gain budget, on the schematic as on the layout, from the native device's body effect and
  output conductance. The old sizing read the same. The row is listed in signoff/pending.
- **psdm.1 between small bias devices.** Small groups with separate rings put their p+ implants 0.27 um
  apart. They are now at least 0.5 um apart.
- **met3 spacing where SWQQ jogs across a bias channel.** Two pieces of one net sat 0.29 um apart, joined
  only on met2, and the script's own spacing check skips a net against itself. The switch's input moved
  0.99 um.
- **licon.2 on ring sides shared by devices of unequal height in the template drivers.** Each ring
  centres its side contacts on its own length, so neighbouring arrays did not line up. The drivers'
  rings are drawn with contacts on top and bottom only (`glc 0 grc 0`).
- **The template drivers' chains split apart once extracted.** TPLB and TPLD carried 6.4 to 7.0 fF
  against the 2 fF estimate, and the pass gate drives TPLD about half as hard as the inverter drives
  TPLB, so LON ran about 11 ps late and the two edges crossed at 0.17 and 0.30 of VDD at ss_cold. The
  split moved into the chain rows beside the first gates and the rings were aligned to the channel,
  which gives 0.22 and 0.26.
- **VDD shorted to VSS in the template drivers.** With the rings aligned to the channel, the contacted
  outer side of a shorter ring ran into the output device's gate strip. Straps of shorter rings now stop
  0.4 um short of their ends.
- **ct.1_b, met1.3a and met1.2 in the template drivers.** Overlapping straps on neighbouring rings of
  equal height made long contacts, wide met1 fills to the rail counted as wide metal beside the
  stripes, and a ring strap sat 0.06 um under the VDD rail. Each run of equal rings has one strap,
  the fills became 0.3 um links, and straps that close to the rail are filled into it.
- **The crossing of LOP and LON sits near a quarter of VDD, not a third.** The predrivers that
  `glecor.size` gives (2.39/7.04 um) cross the schematic's lines at 0.22 to 0.26 of VDD at every
  corner. The quad's switch conducts only while its gate is below 5 to 6% of VDD, so a low crossing is
  what it needs. The template drivers' own row holds the crossing between 0.1 and 0.4.

## Error model

These were met while building the error model, on the extracted core.

- **Model 0.33 to 0.56 dB below the transistors with Y_D alone.** The quad's drain capacitance takes 7 to
  10% of the static current at 1 GHz, but the commutated product reaches the integrator at DC, where it
  takes nothing. Y_D is scaled by h_D(0)/h_D(f) from a source at the quad's side of the meters. The model
  now reads 0.17 to 0.52 dB high.
- **Integrator term 1.8% high at tt with the nominal 20 ns.** The O nodes start to integrate 0.38 ns
  after the window opens (reset gate), and the followers into the ADC load lag 0.84 ns more. Both come
  off the window: t_reset from a held window with 2 uA injected at D, t_out from the phase of the
  integrator's AC run.
- **No noise plot after the AC runs.** After three AC analyses and resets `setplot noise1` found no such
  plot. The noise analysis runs first in the small-signal deck.
- **The model bench stopped under the template phase fault at ff_hot.** With one switch pair on the
  other phase, a held template phase puts both sources' current into one drain, the integrator rails
  and the fit of t_reset left a negative effective window. The sign-off command counts a stopped bench
  as no catch. A railed integrator shows no ramp for the injected current, so the model now closes
  such a window at zero and reports a gain of zero, and fails only where a run gives no figure. Under
  the fault the model bench then gave 0 V/V at ff_hot and 1e-13 V/V at tt (schematic, `signoff sim
  ... model --schematic` on a patched copy), and the fault is held to model_gain as well as corr_gain.

- **Window term with the followers as a pure delay.** The model read -0.75 degrees of quadrature error
  at 1 GHz against -0.09 on the transistors at tt, since a pure delay keeps the whole 2 GHz ripple at
  the window's end. The followers are now a first-order lag of t_out.
- **Window term with a hard start at t_reset.** The quadrature error still missed its 0.5 degree row at
  ss_hot (+0.59) and ff_hot (-0.58), because the reset lets go over 0.47 to 1.03 ns and averages out
  the 2 GHz ripple at the start. The release time is now measured from the held windows (the 10 to 90%
  rise of the injected ramp's slope) and the start is spread linearly over it, which left gaps of 0.003
  to 0.05 degrees. A release shape from the slope's moments, and one from a switch-shunt model, held
  1 GHz within 0.1 degree but moved the 100 MHz prediction 1 to 1.8 degrees away, so neither was kept.
- **Hilbert transform over 16.001 ns.** The profile's time grid was not a whole number of pulse
  repetitions. The transform is now taken over exactly one 4 ns repetition and interpolated
  periodically.
- **The model bench stopped under the template phase fault again.** After the integrator and the quad
  were resized, the railed integrator of the fault showed 2.5 mS and -0.68 pF at D in the load run, and
  the fit of C_eff stopped the bench before the held windows could close it at zero, so CI failed the
  fault (CI run of commit 059c61e). The small-signal runs now print the O nodes' split at their
  operating point (1.70 V under the fault, -1.5 nV healthy at tt), and beyond 0.4 V the model reports a
  gain of zero. Under the fault the model bench then gave 0 V/V at tt (`signoff sim ... model` on a
  patched copy).
- **The envelope does not peak at the echo's delay.** With one-bit templates on both paths, |I + jQ|
  dips at the echo's delay and peaks on either side of it, where the architecture's plan expected the
  envelope of a linear correlation. The model draws it as it is and prints the delay of its peak.

## Quadrature mode

- **Long bias mirror units pushed start-up past READY.** For the paths' current ratio the bias units
  were tried at L 2.5 (XMNR1 and its copies) and L 3 (XMPG1 and XMPGQ1), which put about 3 pF more on
  IREF and PG. At ss_hot the common modes then settled 60 ns after READY (startup bench). The bias units
  went back to L 1, so the bias lines' ratio stays near 2% sigma (20 fixed seeds of a bias with two
  transconductors and two quads at tt).
- **The paths' gain match over mismatch stays above 0.5 dB.** With the tail reference and the quad's
  diode long and the bias units at L 1, ten samples at tt read -0.88 to +0.75 dB (mean and 3 sigma),
  with one sample at -0.77 dB. Two more attempts, each run once (`signoff sim ... iq_mismatch --samples
  10` and the startup bench): every unit of both bias families long (L 2.5 and L 3) met it at -0.31
  to +0.26 dB, but start-up then took 417 ns at ss_cold against 400 and failed to solve from VDD at
  ss_hot; only the copies that feed each path's tail and quad sources long (fitted to 20 uA at tt)
  gave -0.65 to +0.49 dB, and start-up from VDD failed to solve at ss_hot and ff_hot. The bias units
  stayed at L 1 and the row was listed, until the joined lines and the centred CMFB met it (Bias shared by the paths). The same sample is the outlier each time, and
  it moved most when the integrator's and followers' bias copies grew too, so those lines matter.
- **Back-to-back windows in I and Q mode.** With the iq wake bench on the wake bench's timing, the
  first window read 3.2% above the settled one at ss_cold, against 0.6% in I mode. The window's end is
  the same, and the settled window starts 7.3 mV higher after its 5 ns reset, against 1.2 mV in I mode.
  A copy of that run without the paths' ten join devices read the same 11.0 mV at the settled window's
  start, so the joins are not the cause. The cause is not found, and the row is met.
- **The long tail reference slowed the O common mode at wake.** With XMT0 at L 3 in the Sooch loop the
  wake bench read the O common mode 21 to 28 mV off its settled value at READY at ss_hot, against
  10 mV. CNT_BIAS went from 16 to 24, which moves READY from about 316 to 396 ns after PD falls.

## Bias shared by the paths

- **Long references cost margin at the corners.** The transconductor's tail reference at L 3 against
  tail units at L 0.3, and the quad's diode at L 2.35 against sources at L 0.5, made the ratios follow
  the threshold difference between the lengths: 2.29 mA of tail at ss_cold and 2.86 mA at ff_hot
  against 2.50 mA at tt, and 12% more quad current at tt and 0 C. Every reference is now one unit of
  the devices it copies to, and the paths are matched by joining their lines when ENQ is high.
- **The quad's ratio moved with the supply at L 0.5.** With the diode at the sources' length, the
  quad current still read -8.6% at ss_cold and +10.3% at ff_hot against tt (extracted, corr bench),
  because the sources' VSD follows VDD - S while the diode sits at its own VSG. At L 1 and gm/ID 4.5
  it reads -3.2% and +3.0%, and the sources' drains are a little smaller than before. Flatness at
  ss_hot went from -2.31 to -2.36 dB with the lower current.
- **Standard-Vt NMOS in the joins.** At ss_cold the IBG join left 0.5 mV between the lines and the Q
  tail read 0.49% low. The joins' NMOS are lvt, which halved it.
- **Bench replicas on the bench's supply.** The first iq runs with the current replicas read 19.14 mW,
  since the copies drew 0.83 mA from the supply that the power meter reads. Their supply is now a
  follower of VDD.
- **Meters read with from and to.** The project's figure reader takes only "name = value" lines, and
  a meas line with from and to prints more. The decks now echo each meter.
- **Transconductor LVS, TR and TB open.** The met3 risers ended exactly at their met2 pieces' edges and
  rounding left the vias off. The risers now run 0.1 um past the pieces. The tail clamp fault's first
  rebase failed LVS the same way and its riser now starts 1 um below the capacitors' top.
- **Bias DRC at the joins.** The upper band's PMOS wells sat 1.2 um from the units' well (nwell.2a,
  1.27 um), the far VDD rail's stack sat near a dummy's met1 (met1.2), and the join landings' via pads
  were 0.25 um from the next met3 level (met3.2). The gap is now 1.7 um, the rail's stack moved to a
  tab off the ring, and the pads are 0.37 um on levels 0.36 um apart.
- **One mismatch sample out of the CMFB's range.** In the sample at -3.65 dB the Q integrator's O sat at
  1.49 V in reset. Setting that sample's threshold draws one device group at a time on nominal models
  showed every group pushing the same way (less sink current than source and quad current in Q): the
  IBIPQ feed +71 mV, the Q integrator's diodes +48 mV, the shared reference +34 mV, the source copy +27
  mV and the sink copy +21 mV. The CMFB had about 60 uA of share range and already carried 80 of 120 uA
  at ff_hot, so the share saturated and O rose until the sources left saturation. The CMFB tail went
  to 60 uA (three units of the IBIP diode), the sinks to 313 uA and XM3 to 60 uA, which centres the
  share at every corner with about 63 uA of margin a side.
- **Regular-Vt PMOS for the whole IBIP family.** For matching, XM2, XM3, XM7, XM10 and XM37 were tried
  as regular PMOS. The IBIP pin fell to 0.54 V at tt and 0.32 V at ss_cold, below the bias sink's
  0.45 V. Only the sources XM22 and XM23 and their master XM6 are regular PMOS (L 2), whose cascode
  replica sets their VSD.
- **CMFB tail at 66 uA.** The layout pairs XM37 with the IBIP diode at one finger width, so the tail
  became a whole three-finger copy of it (60 uA). With XM3 at 56 uA the share sat at 102 uA, O was 78
  mV high at tt and XM38 carried 13.8 uA at ff_hot; XM3 at 60 uA centred it.
- **Integrator met4 clash.** The shorter rows put sensep onto rstb, and the first fix used 0.14 um
  spacing (m4.2 wants 0.3 um). A free met4 level is now found for the resistor taps.

## Planted faults

- **The tail clamp fault is not caught by sleep_current.** Left without XMS1, the tail mirror's gate
  floats to about 0.3 V in power-down, but the tail sits under the input pair, whose gates stay
  clamped through REF (XMS2), and the loads are clamped off. The macro drew 2.106 uA against
  2.095 uA at ff_hot. The clamps stay as they are. The clamp exists so that no bias gate floats in
  power-down, so our own row sleep_clamp now holds every clamped bias line of both paths within
  50 mV of its rail, and the fault is held to it. On a patched copy (schematic) IBG sat at 202 mV at
  tt and 321 mV at ff_hot.
