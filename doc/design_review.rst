Design review
=============

The plan of the channel went through two reviews before and during the first build, and a third
after it. Each finding below is a failing case that a reviewer worked out by hand. The table gives the
fix as built and the test or run that covers it. Status is that of the CI run of commit 630e359
(four corners, 30 mismatch samples at 0 and 85 C for the offset row), with the transconductor, the
quad and the integrator simulated from their extracted layout and the other leaves from the schematic
with estimated wire loads. Where a fix below was changed later, the later row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by, and status
   * - 1
     - Gain at ss_hot (1.62 V, 85 C, high R and C) fell to 13.5 to 15 V/V with the first plan's
       2 pF and light gm.
     - serious
     - 3 pF a side (four 0.75 pF units), pair at 1.2 mA with gm/ID 17 and 25 ohm of degeneration.
       Since finding 17 the capacitors are 2.1 pF and the pair runs at gm/ID 15.
     - rows corr_gain and function at every corner, met, worst 19.1 and 19.5 V/V at ss_hot. The
       gmcm bench prints gm_eff at 100 MHz and 1 GHz. Finding 17 reworked the gain.
   * - 2
     - Flat losses (follower body effect, input divider, leaky uncascoded sources at O, ADC load)
       were missing from the budget and the model.
     - serious
     - Cin is 2 pF, the O sources are cascoded (leakage tau 530 to 640 ns), every bench carries the
       ADC load and 50 ohm sources. The follower slope is 0.84. The error model carries the
       input divider in Y_D, the follower slope and ADC load in C_eff and the leak in L(T).
     - corr_gain at every corner, met. model_agreement met at every corner, worst +0.52 dB at
       ff_hot.
   * - 3
     - X and D nodes budgeted at 150 fF gave 2 to 3 dB of loss at X and flatness near -3 dB.
     - serious
     - Switches at gm/ID 11.5 (in the circuit 12), long sinks under a short cascode, pair Cgd
       neutralised. R_X stays near 1.2 kOhm, so X is a pole near 500 MHz rather than a
       10 kOhm node. A peaking capacitor was tried and left out (0.1 dB).
     - corr_flatness at every corner, met, worst -2.51 dB at ss_hot on the extracted core.
   * - 4
     - A fixed O common mode of 0.95 V left too little differential range at 1.62 V where gain
       is high, so compression failed.
     - serious
     - CMFB target at VDD/2 + 50 mV. The O range at ss_cold is 0.41 to 1.18 V.
     - compression row at every corner, met, worst 43.7 mV at ff_hot. Crossing runs on the
       extracted core of commit a26d173 in doc/crossings.md, worst 37.6 mV with fast devices at 1.62 V and 85 C.
   * - 5
     - Switch threshold mismatch pumps charge between S nodes at each commutation. With the first
       plan's 2 pF the offset reached 61 to 72 mV.
     - serious
     - gm_eff and C set as in finding 1, sinks long (L 2) and cascoded, integrating capacitors in
       units. No auto-zero.
     - offset row, 30 samples at 0 and 85 C, met, 56.9 mV (mean and 3 sigma) at 0 C. Ten mismatch
       seeds of the integrator alone, with ideal quad currents, gave 1.1 uA sigma from the sinks,
       0.56 uA from the sources and 1.3 mV from the followers. Finding 23 splits samples of the
       whole channel by term.
   * - 6
     - The sequencer's flops toggle in sleep with CLK running (17 to 27 uA), and a bench with the
       sequencer in d_cosim would not see it.
     - serious
     - The RTL gates CLK with the kit's sky130_fd_sc_hd__dlclkp_1 while PD is high.
     - sleep_current at every corner, met, worst 3.31 uA at ff_hot on the extracted core with the
       sequencer as the flow's routed netlist in the kit's cells, of which the sequencer draws
       0.88 uA with CLK at 100 MHz.
   * - 7
     - At wake-up the sinks come up before the CMFB and pull O and the reference to 0.3 V, below
       an NMOS CMFB pair, so the first window starts in triode.
     - serious
     - One reset transmission gate from OP to ON, the reference is an unloaded follower copy,
       and the CMFB senses through native followers into an lvt PMOS pair. It holds the common
       mode in reset.
     - wake_gain met (worst 4.12% at ss_cold) and startup met. Our own row wake_ocm on the O common
       mode at READY is met since finding 21 (worst 6.7 mV at ff_hot).
   * - 8
     - The self-biased PMOS load of the transconductor had 30 to 43 degrees of margin and no
       start-up proof.
     - moderate
     - A sixth of the load is in the common-mode loop, so X is dominant and the gate node stays
       fast.
     - gm_cm_stability at every corner, met, worst 100.7 degrees at ss_hot. startup met, worst
       291 ns at ss_hot.
   * - 9
     - The cascoded tail had 0.25 V at ss_cold with the gates at 1.0 V, so the lower device was
       in triode.
     - moderate
     - Input gates biased from a pair replica, the tail cascode is a wide lvt device.
     - corr_gain at ss_cold, met (22.3 V/V). The corr bench prints the tail and cascode VDS
       (op_tail_vds, op_tail_cascode_vds) with the X, S, D and O levels; at ss_cold the lower tail
       device has 0.170 V.
   * - 10
     - Driving the switch gates at 1 GHz takes 1.25 to 1.6 mA, not 0.6 mA.
     - moderate
     - The template drivers draw about 1.6 mA at tt, over their 1.2 mA budget. The macro stays
       under 10 mW.
     - active_power at tt, met, 8.69 mW.
   * - 11
     - CPU time: the first plan ran the 1 GHz template through every idle stretch, about
       470 CPU minutes.
     - serious
     - Template static and echo absent before READY, wake ends with the fourth window, the
       settled gain comes from the same run, compression bisects at the peak phase.
     - CI wall time and the CPU time of one window in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by, and status
   * - 12
     - With Cc and the conducting quad on X, a slow dominant gate pole gives either 45 degrees or
       a 500 ns wake-up, not both, and a bench on the transconductor alone reads the wrong margin.
     - serious
     - The split load makes X dominant, so no slow gate pole is needed. The loop bench carries Cc,
       the quad conducting in one static phase and a transistor stand-in for the integrator.
     - gm_cm_stability at every corner (gmcm bench), met, worst 100.7 degrees. startup met.
   * - 13
     - Comparing the first window with the first window of a run from the powered-up point hides
       settling errors that both share.
     - serious
     - The settled gain is that of the fourth window after READY in the same run, and our own row
       wake_settled_reference holds the third and fourth windows within 1%.
     - wake_gain and wake_settled_reference at every corner, met (4.12% and 0.068%).
   * - 14
     - The gain and offset budgets used different S-node capacitance, so flatness could miss 3 dB,
       and the planned peaking capacitor was too small to help.
     - serious
     - Both now come from the same sized netlist. The peaking capacitor was tried at 1.8 pF and
       gave 0.1 dB, so it is left out.
     - corr_flatness and offset, both met.
   * - 15
     - A PMOS-input CMFB sensing O directly has no headroom at 1.62 V, ss, 0 C, and near full
       output one side is off.
     - serious
     - Native followers shift O down, res_high_po resistors average them, and an equally shifted
       reference meets them at an lvt PMOS pair.
     - cmfb_stability at every corner, at zero and at 0.8 V of differential output, met, worst
       65.4 degrees on the extracted integrator.
   * - 16
     - READY could rise before the common modes settle after a supply ramp, with every row met.
     - serious
     - None needed in the circuit so far.
     - our own row startup_before_ready holds the settling from either rail under the READY time
       that the counts give, met with 89.0 ns to spare at ss_hot. The first window's gain after a
       supply ramp is finding 22.

Third review
------------

The third review read the first whole channel (cir/, bench/ and a CI log) before the core was drawn.
Its findings are numbered from 17 here.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by, and status
   * - 17
     - gm_eff at 1 GHz was 7.2 mS against the plan's 11 mS, and the worst gain of 17.8 V/V at ss_hot
       would sit near the limit once extracted (15.9 V/V with every wire load tripled).
     - serious
     - The split of the signal current at X is capacitive at 1 GHz. A cross-coupled PMOS pair that
       raised R_X gave +17% at 100 MHz but +1% at 1 GHz and -3.1 dB of transconductor flatness, so it
       was removed. The pair went to gm/ID 15 (less drain capacitance, +4% at 1 GHz, gmcm bench at
       ss_hot on the schematic) and the integrating capacitors to 2.1 pF a side, which the 1 dB
       compression and offset rows can afford. The gm, quad and integrator are drawn, and the
       channel's benches simulate their extraction.
     - corr_gain and corr_flatness on the extracted core at every corner, met, worst 19.1 V/V and -2.51 dB at ss_hot. Crossings in
       doc/crossings.md (commit a26d173), worst 20.4 V/V and -1.96 dB at ff, 1.98 V, 85 C with high R and C. Our own
       rows gm_eff_1g (glecor_gm) and quad_current_gain (glecor_quad) on each drawn block alone.
   * - 18
     - bench/window.inc drove RSTI, EN and READY from ideal sources with no impedance, while the macro
       drives them from kit buffers.
     - moderate
     - Each is driven by a sky130_fd_sc_hd__buf_2 from its source, as in the macro benches. The
       compression bench composes its windows from the same file.
     - corr, offset and compress at every corner, met.
   * - 19
     - `make tables` wrote fT and inverter-delay tables that nothing read, and the template driver was
       sized by hand.
     - moderate
     - The inverter table now holds 20 to 80% edges and the input capacitance at tt and ss_hot.
       `python -m glecor.size` sizes the drivers' last two stages from it: the lines fall in 60 ps
       and rise in 85 ps at ss_hot into two switch gates and 25 fF of wire, and the predrivers take
       100 ps. The output stage came out as drawn by hand (16 and 28 um) and the predrivers moved by
       4%. It prints the fT of the pair (19.3 GHz), the switches (6.9 GHz), the common-gate cascodes
       (15.6 GHz) and the followers (3.8 GHz) at their gm/ID and L.
     - `size --check` in CI. pytest cases on the edge table and the taper.
   * - 20
     - The compression search resolved only about 5%, so two corners printed the same figure.
     - minor
     - After five bisection steps the point is interpolated in dB against log amplitude between the
       ends of the last bracket, which resolves about 0.2% with no extra window.
     - compression row at every corner, met, worst 43.7 mV at ff_hot. pytest known answers to 1%.
   * - 21
     - Our own row wake_ocm missed at ff_hot (18.1 mV against 10 mV).
     - moderate
     - The bench's settled value was taken 2.5 ns into a 5 ns reset after a window, while the common
       mode still recovered. A larger CMFB share made it worse (20.4 mV) and was put back. The wake
       bench now ends with a 30 ns reset and takes the mean of its last 5 ns.
     - wake_ocm at every corner, met, worst 6.7 mV at ff_hot.
   * - 22
     - The first window's gain after a supply ramp under power-down was not measured.
     - moderate
     - None needed in the circuit. A command bench (glecor.ramp) runs the wake bench with the supply
       ramped from 0 V under PD and every node of both channels held at VSS and then at VDD.
     - our own rows wake_after_ramp_vss and wake_after_ramp_vdd at every corner, met, worst 4.65% at ss_cold. The run from the power-down
       operating point is wake_gain.
   * - 23
     - The offset of one mismatch sample was not broken into its terms on the whole channel.
     - moderate
     - `make offset-breakdown` (glecor.offset) meters the quad's drain current into the integrator
       in one seeded mismatch sample and takes the integrator's transimpedance from two injected
       nominal runs. See the split below.
     - offset row, met, 56.9 mV (mean and 3 sigma of 30 samples) at tt, 0 C.

The split of three mismatch samples at tt on the schematic, from `python -m glecor.offset --seed N`
(`make offset-breakdown` runs seed 1). The injected runs give the integrator a transimpedance of
7.9 kOhm over the window, against 9.5 kOhm for 20 ns on 2.1 pF, the rest being the wiring and cascode
capacitance at O. With the template running the sources' mismatch averages out, so the quad's term is
mostly the switches' charge pumping. With READY low the quad holds one phase and its sources' mismatch
shows as the static current. In these three samples the integrator's sinks and sources are the largest
term.

.. list-table::
   :header-rows: 1

   * - Seed
     - Total
     - Quad (charge pumping)
     - Integrator sinks and sources
     - Followers
     - Reset residue
     - Quad current, running and static
   * - 1
     - 13.9 mV
     - 0.3 mV
     - 14.7 mV
     - -1.2 mV
     - 0.2 mV
     - 0.03 uA, -6.00 uA
   * - 2
     - -2.1 mV
     - 6.5 mV
     - -9.8 mV
     - 1.3 mV
     - 0.0 mV
     - 0.82 uA, -2.86 uA
   * - 3
     - 9.0 mV
     - -1.9 mV
     - 14.9 mV
     - -4.0 mV
     - 0.0 mV
     - -0.24 uA, -1.17 uA

Quadrature mode
---------------

The plan of the quadrature second channel was reviewed on its own before it was built, by reading and
hand calculation. Its findings keep their labels Q1 to Q6.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by, and status
   * - Q1
     - A fixed TPLQ delay of 250 ps is in quadrature at 1 GHz only. At 100 MHz it reads 81 degrees
       of quadrature error with ideal circuits.
     - serious
     - The iq bench delays TPLQ by a quarter period of each test frequency (250 ps at 1 GHz, 2.5 ns
       at 100 MHz).
     - iq bench at every corner: iq_quadrature row at 1 GHz, met, worst -0.070 degrees at ss_hot. At 100 MHz it printed 3.6 to 6.1 degrees (no row).
   * - Q2
     - Each window carries its path's offset, about 13 mV sigma against 260 mV of signal, which moves
       the phase by 4 degrees sigma.
     - serious
     - Every template setting runs a window with no echo, and post-processing takes it off that
       setting's 0 and 90 degree windows (glecor.measure.path_response).
     - known-answer test in tests/test_iq.py (a planted offset leaves every figure unchanged); the
       iq and mismatch rows, the phase match over mismatch met (-1.91 to +1.59 degrees), the gain match missed (-0.88 to +0.75 dB) and listed in signoff/pending
   * - Q3
     - Each path sets its currents from small units (glecor_gm XMT0 at 0.6 um2, the quad's XM0, the
       bias branches), so the paths' currents differ by about 7% sigma and the phase at X by 3.7
       degrees at 3 sigma.
     - serious
     - The tail reference XMT0 (with XMT1) is 7.24/3 um in two fingers (22 um2) under four cascode
       units, and the quad's diode XM0 is 28.08/2.35 um in eight fingers (66 um2), each about 1%
       sigma of the paths' ratio by Pelgrom's law with the kit's constants; both blocks are redrawn.
       The bias units stay at L 1 (about 2% sigma), because longer ones slowed the start-up past its
       row. Three attempts are recorded in doc/failures.md.
     - iq_match rows at every corner and over 10 mismatch samples, met at every corner (worst -0.029 dB and +0.127 degrees at ss_cold); over mismatch the gain match is missed (-0.88 to +0.75 dB against 0.5 dB) and listed in signoff/pending, the phase match met; DRC and LVS of the redrawn
       glecor_gm and glecor_quad, SIGNOFF PASS
   * - Q4
     - With the whole asleep Q path in every deck, CI would grow to 34 to 45 minutes before any new
       bench.
     - serious
     - The macro benches (typ, wake, ramp, sleep) carry the whole Q path (glecor_iq). The channel
       benches carry glecor_channel, the I path with only the asleep Q transconductor on INP and INN.
       The two ramps run as two benches, and the macro benches step at 25 ps at most.
     - CI run of commit 630e359: 1676 s on 8 cores and 163 CPU minutes, with each bench's time in the README (Using it)
   * - Q5
     - phase(Q) - phase(I) - 90 degrees reads 180 for a perfect Q path.
     - moderate
     - The error is phase(I) - phase(Q) - 90 degrees, wrapped to +-180 (glecor.measure.quadrature_error_deg).
     - known-answer tests in tests/test_iq.py: a quarter-period lag reads 0, a swapped TPLQ 180
   * - Q6
     - The effective window is not a whole number of periods, so at 100 MHz I and Q integrate
       different partial periods and read 3.6 to 6.1 degrees of quadrature error with perfect
       circuits.
     - serious
     - The rows hold the paths' match with the same template on both, at 1 GHz and 100 MHz. The
       quadrature error is held at 1 GHz and printed at 100 MHz. The model's prediction of the
       window term waits for the model's Q path (signoff/pending).
     - iq_match rows, met at 1 GHz and 100 MHz at every corner, worst -0.029 dB and +0.127 degrees (ss_cold); quad_error_100m_deg printed, 3.6 to 6.1 degrees

Review of the drawn core
------------------------

The review of the drawn core read cir/, layout/, bench/, glecor/, signoff/ and doc/ with a clean-clone
CI run, and ran its own `signoff sim` runs on the extracted core. Its findings are labelled R5 to R10.
R6 (continued), R7, R9 and R10 went with the layout of the remaining leaves, and their status is that
of the CI run of commit c9255cf, in which all six leaves are simulated from their extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by, and status
   * - R5
     - The tail clamp fault was not caught, and the template phase fault moved the model only outside
       CI, because the model bench stopped on the railed integrator at ff_hot.
     - serious
     - The model closes a window whose fitted start of integration leaves no time to integrate, so a
       railed integrator gives a gain of zero, and the bench fails only where a run gives no figure.
       The template phase fault is held to model_gain as well as corr_gain (two named entries). Our
       own row sleep_clamp holds every bias line that a power-down clamp holds, in both paths, within
       50 mV of its rail in the sleep bench, and the tail clamp fault is held to it.
     - CI run of commit 630e359: template_phase caught by corr_gain (0.37 to 2.13 V/V) and by model_gain (0 to 0.0018 V/V), tail_clamp caught by sleep_clamp (124 to 273 mV); sleep_clamp met without faults, worst 0.95 mV at ff_hot. Known answers in tests/test_model.py (a start past the window closes it) and tests/test_post.py (the clamp figure)
   * - R6
     - The noise stretch row was never broken down by block, and then never attempted.
     - moderate
     - The model bench runs the noise bench's circuit with a summary of every device at 500 MHz and
       adds the shares by block, and it estimates one window's output noise. The datasheet gives both
       beside the stretch figure. One attempt went into the followers before they were drawn: the sinks
       gave 45% of the output noise power at tt and the followers 29%, so the sinks went to gm/ID 8
       (six units of 120 uA) and the followers to gm/ID 16 at 120 uA. With the bias and the drivers
       still on their schematics, power rose by 0.07 mW in I mode and 0.15 mW in I and Q mode, and the
       sinks keep 84 mV of saturation at ss_cold with O at 0.41 V.
     - noise row, 8.6 to 12.6 nV/rtHz, worst at ss_hot (it was 11.5 to 17.3); active_power 8.98 mW and iq_power 17.72 mW. The
       stretch row stays missed and listed, since the ADC load's resistors alone give about
       1.4 nV/rtHz at the output against a gain near 0.31 at 500 MHz
   * - R7
     - wake_gain read 3.89 to 4.12% of 5%, blamed on a 5 ns reset that leaves the O common mode short.
     - moderate
     - A scratch channel bench of four windows (5 ns resets, then 30 ns), outside CI on the extracted
       core of commits 5075e40 to 14c21be, showed the O common mode within
       0.4 mV at every window's start, so the common mode was not the cause. The extracted reset lines
       were: RSTI and rstb ran in the integrator's bias channels beside the CMFB tail, pcas and each
       other, and a window after a 5 ns reset lost 2.1% of gain at ss_cold (0.5% on the schematic).
       The reset lines now sit between the static, driven lines VDD, EN and ENB, clear of vref and the
       bias lines, and the loss is 0.3 to 0.4% at ss_cold and ss_hot. In the wake bench the first window
       still read 2.3% (ss_cold) and 2.7% (ss_hot) high with the other leaves on their schematics
       (`signoff sim` at commit 14c21be), and
       it fell to 0.6% at ss_hot with the followers as resized for R6 (2.6% with the old followers
       without their estimated wire loads). Moving the template or the echo 40 ns earlier changed
       nothing. How the followers set the first window was not found. No common-mode path was added.
     - wake_gain at every corner, 0.17 to 0.45%, worst at ss_cold (it was 4.12%); wake_after_ramp_vss 0.49% and wake_after_ramp_vdd
       0.50%; wake_ocm 6.2 mV at ff_hot. Failure notes in doc/failures.md (Layout of every leaf)
   * - R8
     - `make typ`, `make corr` and `make wake` simulated the schematic leaves without wire loads
       (35.19 V/V at tt against 26.0 V/V signed off).
     - serious
     - The three targets run `signoff sim` on signoff/glecor.toml after `make merged`, so they
       simulate the merged extraction of the drawn leaves as the sign-off does, and print which
       netlists they ran. glecor.run is gone.
     - `make typ`, `make corr` and `make wake` at tt on the clean clone of commit 630e359 printed the signed-off figures of that run: 25.51 V/V and 8.69 mW, 25.62 V/V and -1.79 dB, and READY at 385.3 ns with a first-window error of 1.86%
   * - R9
     - The integrator's O nodes carry about 230 fF of wiring, its cascodes have no dummies, and the
       drawn transconductor gives 13% less gm_eff than its schematic.
     - moderate
     - Both cascode rows of the integrator now end in dummy fingers. In its extraction at commit
       14c21be, of about 207 fF on each O, 130 fF
       is to VSS (about 28 fF of plate edge on each MIM unit), 33 fF to the other O through the reset
       gate's stripes and the array's buses, 22 fF to the source cascode's source through its own
       stripes and 10 fF to pcas; the bias lines fanned in from the right add under 2 fF, so the bias
       devices stay in their columns. For the transconductor, removing the extracted capacitance of one
       group of nets at a time (scratch gmcm runs at ss_hot on the extraction of commit 5075e40, quad
       extracted too, 5.46 against 6.42 mS) gave
       back 6.0% for X to VDD and VBP, 5.6% for X to the other X and the gates, 2.4% for X to the
       pair's sources and 2.8% each for the gate and source nets, mostly the fingers' own stripes side
       by side. VDD now runs between XP and XN in the load row and the pair's straps are reordered, which
       took XP to XN from 15.5 to 8.4 fF and gm_eff to 5.51 mS.
     - gm_eff_1g (glecor_gm) 5.97 mS at ss_hot, against 5.92 before; integ_cm_stability (glecor_integ)
       66.0 degrees at tt; DRC and LVS of both, SIGNOFF PASS. Failure notes in doc/failures.md
   * - R10
     - The three layout scripts carried three sets of the same helpers and ran to 452 to 848 lines.
     - moderate
     - layout/kit.py holds the shared helpers (Parts, Device, Placed, Layout, row, Row, Channel,
       centroid, interleaved, bars, rails and via arrays) as a thin layer over the kit's generators,
       and all six scripts use it. After the move the quad and the integrator drew the same GDS as
       before (XOR of the flattened layouts empty) and the transconductor differed only by 5 nm on two
       risers; all three passed DRC and LVS with their rows unchanged (gm_eff 5.9161 mS, quad gain
       0.5597, phase margin 65.4 degrees), before the R7 and R9 changes above.
     - `make layout` from a clean clone in CI; each leaf's configuration SIGNOFF PASS or OPEN with its
       row listed; the scripts run to 145 (followers) to 499 (integrator) lines
Review of the quadrature mode
-----------------------------

The review of the quadrature mode read cir/, bench/, glecor/, signoff/, README and doc/ with a
clean-clone CI run and operating points of the schematic channel at every corner. Its findings are
labelled R11 to R15, and two findings of the top level's review, T1 and T5, belong to the bias shared
by the paths. Status is that of the CI run of commit 9d26bdf, every leaf extracted, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by, and status
   * - R11
     - Mirrors copied across lengths (the tail reference at L 3 for tail units at L 0.3, the quad's
       diode at L 2.35 for sources at L 0.5), so the tail read 2.29 to 2.86 mA against 2.50 mA at tt
       and flatness, offset and first-window margins fell.
     - serious
     - Every reference is one unit of the devices it copies to, drawn at the centre of their row. The
       paths are matched by joining their lines behind the diodes (below, T1). At L 0.5 the quad
       still moved -8.6% and +10.3% with the supply (its sources' VSD follows VDD - S), so its sources
       and diode went to L 1 at gm/ID 4.5.
     - corr and iq benches print both paths' tail and quad currents at every corner (replicas at the
       bench, tests in tests/test_post.py): tail within +3.3% and -2.8% of tt, quad within -3.2% and
       +3.0%, the two modes within 0.41% (README, Bias currents by corner). Margins against the CI run
       of 8b3f987: flatness -2.36 dB (it was -2.29 there, so 0.07 dB less margin), offset 40.9 mV (44.2),
       first-window error 0.63% (3.89%)
   * - R12
     - The paths' gain match over mismatch missed (-0.88 to +0.75 dB, then -3.85 to +3.19 dB with
       every leaf extracted), and three attempts changed area without a split of the variance.
     - serious
     - `make split` (glecor/split.py) runs the mismatch bench with the kit's mismatch on in one group
       of devices at a time. On the schematic of commit 8afabec the transconductor gave 85% of the
       gain ratio's variance and the integrator about 11%; the outlier sample was the Q integrator's
       CMFB out of range, with every group pushing the same way. The CMFB tail went to 60 uA and was
       centred, and the integrator's sources to regular PMOS at L 2. Repeated on the schematic of commit
       059c61e: the transconductor 81%, the rest of the integrator 10.5%, the template drivers 80% of the
       phase.
     - iq_match_gain_mismatch at 20 samples, met, -0.125 to +0.144 dB; iq_match_phase_mismatch -1.23
       to +1.14 deg. The split's table is in the README (Figures in I and Q mode). Within the
       transconductor (same schematic, 10 seeds a group) the reference group (XMT0, XMC0, XMT1, XMC1,
       XMP0) gives 58% of its share, the tail 29% and the pair 13%; how much of the reference group is
       the shared XMT0 and how much each path's own VBP reference was not split
   * - R13
     - The offset rows sat at 56.9 mV (30 samples) and 63.2 mV (I path, I and Q mode) against 60 mV,
       mostly from the integrator's sinks and sources.
     - moderate
     - The sources XM22 and XM23 and their master are regular PMOS at L 2 (half the threshold sigma,
       same VSD from the cascode replica), and the quad's current came back to 200 uA with R11. The
       split now puts 64 to 77% of each path's offset in the quad and 10 to 21% in the integrator's
       source copy. The 40 mV aim is not reached at 0 C.
     - offset, 30 samples at 0 and 85 C, met, +40.9 mV at 0 C and +36.1 mV at 85 C; iq_offset_i and
       iq_offset_q at 20 samples, met, +55.1 and -47.8 mV
   * - R14
     - The iq wake bench reset for 20 ns between windows and the wake bench for 5 ns, so the two
       modes' first-window rows measured different things.
     - moderate
     - The iq wake bench takes the wake bench's timing (four windows after 5 ns resets, the fourth
       settled). The two modes now differ: at ss_cold a 5 ns reset leaves 7.3 mV of a 240 mV window
       with both paths awake against 1.2 mV in I mode. A copy of that run without the ten join devices
       read the same, so the joins are not the cause; the cause is not found.
     - iq_wake_gain_i and iq_wake_gain_q, met, 3.21% and 3.22% at ss_cold (wake_gain 0.61% there);
       iq_wake_alignment 2.08 deg
   * - R15
     - Sleep current with both paths read 3.31 uA at ff_hot, 79% of it outside the sequencer.
     - moderate
     - Split by leaf on a scratch copy of the sleep run at ff_hot: the template drivers 1.14 uA, the
       transconductors 0.90 uA (lvt PMOS into the REF clamp), the sequencer 0.88 uA, the integrators
       0.34 uA, the bias 0.05 uA. The shared bias cannot take it under 3 uA, and nothing was changed.
     - sleep_current, met, 3.34 uA at ff_hot; the split is in the README (Figures in I and Q mode)
   * - T1
     - One feed into two diodes would halve every current of both paths in I and Q mode and double
       the gate capacitance one feed charges at wake-up.
     - serious
     - Each path keeps its own feed into its own diode, and a transmission gate (lvt NMOS and PMOS,
       4/0.15) that ENQ closes joins each I line to its Q line at the bias, carrying only the
       feeds' difference. With ENQ low the Q leaves' clamps hold their side.
     - iq rows at every corner, met (gains 19.9 V/V at ss_hot in both paths); tail and quad currents
       equal in both modes within 0.41%; READY 385.5 ns in both modes at ss_cold
   * - T5
     - The integrator's source current is copied inside each leaf (XM5, then XM6 and XM22), about 2%
       sigma, and sets the pole at D: 0.4 deg sigma between the paths estimated.
     - moderate
     - Not resized for the ratio: the split gave the source copy 2.9% of the gain ratio's variance and
       0.024 deg of phase sigma at commit 8afabec (1.7% and 0.016 deg at 059c61e). Its master and
       outputs are regular PMOS at L 2 for the offset (R13).
     - iq_match_phase_mismatch, met, -1.23 to +1.14 deg
