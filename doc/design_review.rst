Design review
=============

The plan of the channel went through two reviews before and during the first build. Each finding
below is a failing case that a reviewer worked out by hand. The table gives the fix as built and the
test or run that covers it. Status is that of the sign-off run of this commit on the schematic
(four corners, 30 mismatch samples at 0 and 85 C for the offset row).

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
       The built gm_eff is 7.2 mS at 1 GHz, below the planned 11 mS, because R_X is about 1.2 kOhm.
     - rows corr_gain and function at every corner, met, worst 18.1 and 17.8 V/V at ss_hot. The
       gmcm bench prints gm_eff at 100 MHz and 1 GHz.
   * - 2
     - Flat losses (follower body effect, input divider, leaky uncascoded sources at O, ADC load)
       were missing from the budget and the model.
     - serious
     - Cin is 2 pF, the O sources are cascoded (leakage tau 530 to 640 ns), every bench carries the
       ADC load and 50 ohm sources. The follower slope is 0.84. The error model is not built yet.
     - corr_gain at every corner, met. model_agreement is pending (no model bench yet).
   * - 3
     - X and D nodes budgeted at 150 fF gave 2 to 3 dB of loss at X and flatness near -3 dB.
     - serious
     - Switches at gm/ID 11.5 (in the circuit 12), long sinks under a short cascode, pair Cgd
       neutralised. R_X stays near 1.2 kOhm, so X is a pole near 500 MHz rather than a
       10 kOhm node. A peaking capacitor was tried and left out (0.1 dB).
     - corr_flatness at every corner, met, worst -1.31 dB at ss_hot.
   * - 4
     - A fixed O common mode of 0.95 V left too little differential range at 1.62 V where gain
       is high, so compression failed.
     - serious
     - CMFB target at VDD/2 + 50 mV. The O range at ss_cold is 0.41 to 1.18 V.
     - compression row at every corner, met, worst 49.6 mV. The crossing runs (fast devices at
       1.62 V, low R and C at 0 C) are not run yet and are listed as pending.
   * - 5
     - Switch threshold mismatch pumps charge between S nodes at each commutation. With the first
       plan's 2 pF the offset reached 61 to 72 mV.
     - serious
     - gm_eff and C set as in finding 1, sinks long (L 2) and cascoded, integrating capacitors in
       units. No auto-zero.
     - offset row, 30 samples at 0 and 85 C, met, -33.6 mV (mean and 3 sigma) at 0 C. Ten mismatch
       seeds of the integrator alone, with ideal quad currents, gave 1.1 uA sigma from the sinks,
       0.56 uA from the sources and 1.3 mV from the followers. The switch charge-pumping term has
       not been broken out on the whole channel yet, which is listed as pending.
   * - 6
     - The sequencer's flops toggle in sleep with CLK running (17 to 27 uA), and a bench with the
       sequencer in d_cosim would not see it.
     - serious
     - The RTL gates CLK with the kit's sky130_fd_sc_hd__dlclkp_1 while PD is high.
     - sleep_current at every corner runs with the sequencer in d_cosim, which draws no current.
       The row stays pending until the synthesised sequencer joins the sleep bench.
   * - 7
     - At wake-up the sinks come up before the CMFB and pull O and the reference to 0.3 V, below
       an NMOS CMFB pair, so the first window starts in triode.
     - serious
     - One reset transmission gate from OP to ON, the reference is an unloaded follower copy,
       and the CMFB senses through native followers into an lvt PMOS pair. It holds the common
       mode in reset.
     - wake_gain met (worst 1.40% at ss_hot) and startup met. Our own row wake_ocm on the O common
       mode at READY misses at ff_hot (18.1 mV against 10 mV) and is pending.
   * - 8
     - The self-biased PMOS load of the transconductor had 30 to 43 degrees of margin and no
       start-up proof.
     - moderate
     - A sixth of the load is in the common-mode loop, so X is dominant and the gate node stays
       fast.
     - gm_cm_stability at every corner, met, worst 92.6 degrees at ss_cold. startup met, worst
       247 ns at ss_hot.
   * - 9
     - The cascoded tail had 0.25 V at ss_cold with the gates at 1.0 V, so the lower device was
       in triode.
     - moderate
     - Input gates biased from a pair replica, the tail cascode is a wide lvt device.
     - corr_gain at ss_cold, met (21.7 V/V). The corr bench prints the tail and cascode VDS
       (op_tail_vds, op_tail_cascode_vds) with the X, S, D and O levels; at ss_cold the lower tail
       device has 0.170 V.
   * - 10
     - Driving the switch gates at 1 GHz takes 1.25 to 1.6 mA, not 0.6 mA.
     - moderate
     - The template drivers draw about 1.6 mA at tt, over their 1.2 mA budget. The macro stays
       under 10 mW.
     - active_power at tt, met, 8.54 mW.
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
     - gm_cm_stability at every corner (gmcm bench), met, worst 92.6 degrees. startup met.
   * - 13
     - Comparing the first window with the first window of a run from the powered-up point hides
       settling errors that both share.
     - serious
     - The settled gain is that of the fourth window after READY in the same run, and our own row
       wake_settled_reference holds the third and fourth windows within 1%.
     - wake_gain and wake_settled_reference at every corner, met (1.40% and 0.004%).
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
       74.3 degrees.
   * - 16
     - READY could rise before the common modes settle after a supply ramp, with every row met.
     - serious
     - None needed in the circuit so far.
     - our own row startup_before_ready holds the settling from either rail under the READY time
       that the counts give, met with 52.8 ns to spare at ss_hot. The first window's gain after a
       supply ramp is not measured yet and is listed as pending.
