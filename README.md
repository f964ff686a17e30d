# glecor

glecor is the correlating back end of one antenna channel of a multistatic UWB radar for breast
imaging, built as a hard macro on SKY130 for 1.62 to 1.98 V and 0 to 85 C. It converts the amplified
echo to current, multiplies it by the sign of a pulse template in a folded PMOS switch quad, and
integrates the product on MIM capacitors over a 20 ns window. Native source followers hand the result
to the platform's ADC, which loads each output with 100 ohm in series with 1 pF to VSS. A
SystemVerilog sequencer wakes the channel from power-down and raises READY once the bias and the
common modes have settled. A second signal path on the same leaves correlates the echo with a
quadrature template, so that one scan gives the echo's magnitude and phase (see Quadrature mode
below).

The quad is folded. The transconductor and the switches meet only through 2 pF cap_mim_m3_1
decoupling capacitors, so the transconductor runs at the 2.4 mA that gain wants while the switches
and the integrator run at a few hundred microamps, which keeps their mismatch current small. The
technique follows the folded PMOS switching quad with decoupling capacitors of *Ultra-Wideband Imaging
Systems for Breast Cancer Detection*, section Ultra-Wideband Mixer.

```
INP,INN -> Cin -> glecor_gm --X--> Cc -> glecor_quad --D--> glecor_integ --O--> glecor_obuf -> OUTP,OUTN
           (NMOS pair, 25 ohm      (200 uA PMOS        (folded NMOS cascode,    (native
            degeneration, split     sources, four       2.1 pF MIM a side,       followers,
            self-biased load)       PMOS switches)      reset gate, CMFB)        120 uA)
TPL -> glecor_tdrv -> LOP,LON (gated by EN and READY)
INP,INN -> the same five leaves, woken by ENQ, with TPLQ -> OUTQP,OUTQN          (Q path)
IREF -> glecor_bias -> 20 uA to every block, ENB; the Q path's lines switched by ENQ
PD, CLK, RSTW, QEN, CNT_BIAS, CNT_CM -> glecor_seq (RTL, clock gate) -> EN, ENQ, RSTI, READY
```

The datasheet, doc/datasheet.md, gives the pins, the wake-up timing, every row with its worst corner
and source, the error model, the template delay that peaks the correlation and the main curves. `make
datasheet` writes it from the last sign-off run.

## Results

Every figure in this section comes from the CI run of commit 9d26bdf (`.ci/run` on a clean clone,
`signoff run` on every configuration in signoff/), at the four corners of the specification: tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot
(1.98 V, 85 C, low R and C). All six leaves are simulated from their extracted layout (Magic's
extraction with the fingers merged, see below), which the tables call the extracted core. Only the
wires between leaves carry estimated loads, in cir/glecor_channel.spice. The sign-off command marks
the rows of benches that drive the macro through the kit's standard-cell buffers "met on the
schematic", because those buffers (and, in the sleep bench, the sequencer's cells) have no layout of
ours; every analog leaf in them is extracted. The worst corner is named. The macro benches (typ,
wake, the two ramps and sleep) carry the whole macro with the Q path asleep (QEN low), and the channel benches (corr,
compress, offset, model, noise and startup) carry the I path with only the asleep Q transconductor on
INP and INN, which is exact for the I path while ENQ is low.

| Row | Limit | Worst | Corner | Netlist | Status |
|---|---|---|---|---|---|
| Correlation gain at 1 GHz, macro with sequencer, typical | at least 15 V/V | 25.5 V/V | tt | extracted core | met |
| Correlation gain at 1 GHz, macro with sequencer | at least 15 V/V | 19.2 V/V | ss_hot | extracted core | met |
| Correlation gain at 1 GHz, 10 mV, 20 ns | at least 15 V/V | 19.6 V/V | ss_hot | extracted core | met |
| Gain at 1 GHz against 100 MHz, at one echo phase against the window | within 3 dB | -2.36 dB | ss_hot | extracted core | met |
| Input at 1 dB compression, 1 GHz | at least 25 mV | 44.9 mV | ss_cold | extracted core | met |
| Power-down release to READY | at most 500 ns | 385.5 ns | ss_cold | extracted core | met |
| First window after READY against settled, first window 24 ns after READY | at most 5% | 0.63% | ss_hot | extracted core | met |
| Zero-input output, mean and 3 sigma of 30 samples | within 60 mV | +40.9 mV | tt, 0 C | extracted core | met |
| Active power | at most 10 mW | 8.91 mW | tt | extracted core | met |
| Power-down supply current | at most 10 uA | 3.34 uA | ff_hot | extracted core, routed sequencer in kit cells | met |
| Integrator common-mode loop phase margin | at least 45 deg | 61.9 deg | ff_hot | extracted core | met |
| Transconductor load loop phase margin | at least 45 deg | 99.5 deg | ss_cold | extracted gm and quad | met |
| Common modes settled after a supply ramp, from either rail | at most 400 ns | 278.4 ns | ss_hot | extracted core | met |
| Input-referred noise at 500 MHz (stretch) | at most 4 nV/rtHz | 12.5 nV/rtHz | ss_hot | extracted core | missed |
| Error model against transistors | within 1 dB | +0.47 dB | ff_hot | model and extracted core | met |
| Sequencer bench against its reference model | 0 mismatches | 0 | none | RTL | met |
| Sequencer reset test, unknown outputs | 0 | 0 | none | RTL | met |
| Sequencer flow, worst setup and hold slack, 5% derate | at least 0 ns | 0.159 ns | fast Liberty | routed sequencer | met |
| Sequencer flow, routing and DRC violations | 0 | 0 | none | routed sequencer | met |

The channel's configuration ends SIGNOFF OPEN, because the stretch noise row is missed and stands in
signoff/pending (below). Every row of the specification is met, every row of our own in I and Q mode
is met, and every planted fault is caught. Five of the six leaves end SIGNOFF PASS in their own configurations, and the followers end
SIGNOFF OPEN with their own slope row listed.

Rows of our own guard the wake-up measurement, the error model and the power-down clamps.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Error model's correlation gain at 1 GHz | at least 15 V/V | 19.8 V/V | ss_hot | met |
| Common modes settled ahead of the READY time of the counts | at least 0 ns | 101.6 ns | ss_hot | met |
| Third and fourth windows after READY agree | at most 1% | 0.018% | ss_cold | met |
| O common mode at READY against its settled value | within 10 mV | 0.9 mV | ff_hot | met |
| First window after READY against settled, after a supply ramp from VSS, first window 24 ns after READY | at most 5% | 0.67% | ss_cold | met |
| First window after READY against settled, after a supply ramp from VDD, first window 24 ns after READY | at most 5% | 0.63% | ss_hot | met |
| Clamped bias lines of both paths against their rails in power-down | within 50 mV | 0.95 mV | ff_hot | met |

The first window after READY follows a long reset, while the fourth, which stands for settled gain,
follows a reset of only 5 ns, so the row also holds the window-to-window memory of a short reset. It
read 4.12% at ss_cold in the CI run of commit 630e359. Two things brought it to 0.45% in the CI run of
commit c9255cf, and it reads 0.63% now. The reset lines
RSTI and rstb ran in the integrator's bias channels beside the CMFB tail, pcas and vref, and now sit
between static, driven lines, which took the loss after a 5 ns reset from 2.1% to 0.3% in a scratch channel
bench outside CI. The rest went with the followers as resized for noise. doc/failures.md (Layout of every leaf)
has both.

Each leaf also has a configuration of its own (kind analog), with zero DRC errors in Magic and
KLayout, an LVS match in netgen, and one row on its extracted netlist alone. These come from `signoff
run` on signoff/glecor_bias.toml, glecor_gm.toml, glecor_quad.toml, glecor_tdrv.toml,
glecor_integ.toml and glecor_obuf.toml in the same CI run.

| Leaf | Area | Wiring capacitance | Own row | Limit | Worst | Corner | Verdict |
|---|---|---|---|---|---|---|---|
| glecor_bias | 3410 um2 | 522 fF | largest error of a bias line against IREF, both paths, each into its block's diode | at most 3% | 1.20% | ff_hot | PASS |
| glecor_gm | 9754 um2 | 1194 fF | gm_eff into the quad's drains at 1 GHz | at least 5 mS | 5.95 mS | ss_hot | PASS |
| glecor_quad | 4021 um2 | 385 fF | commutated current gain at 1 GHz | at least 0.5 | 0.580 | ff_hot | PASS |
| glecor_tdrv | 657 um2 | 114 fF | LOP and LON crossing level into the switch gates at 1 GHz, fraction of VDD | 0.1 to 0.4 | 0.226 (0.255 at ss_cold) | tt | PASS |
| glecor_integ | 32484 um2 | 1669 fF | common-mode loop phase margin | at least 45 deg | 61.6 deg | ff_hot | PASS |
| glecor_obuf | 795 um2 | 133 fF | least follower slope into the ADC load over the O range | at least 0.84 | 0.813 | ss_hot | OPEN, missed and listed |

The bias row is held to 3% because the offset row keeps about 5% of margin and the integrator's
currents set its offset. On 20 fixed mismatch samples of the extracted bias of commit b0033c8 at tt,
outside CI, the ratio of each line's I and Q currents had a sigma of 1.7 to 2.7%: the rows cancel
gradients, and the random part is that of the L 1 units. In I and Q mode that ratio no longer reaches
the paths, since their lines are joined (see Quadrature mode). The
template drivers' row keeps the crossing low, since the quad's switch conducts only while its gate is
below 5 to 6% of VDD, and above 0.1 so that both switches of a pair are never on together. The
followers' slope is 0.83 at the O common mode and 0.81 at the low end of O's range at ss_hot, from the
native device's body effect, on the schematic as on the layout.

The corr bench prints the operating points for the review. Just before the first window at ss_cold,
X sits at 0.80 V, S at 1.06 V, D at 0.35 V and the O common mode at 0.84 V, with 0.170 V across the
lower tail device and 0.218 V across the integrator's sinks.

In the sleep bench the sequencer is the flow's routed netlist in the kit's cells (`make gates`,
bench/macro_gates.inc), on the macro's own supply and with the same kit buffers on its outputs, while
CLK runs at 100 MHz, PD is high, QEN is low and IREF is 0 A. Its flops start unknown, and PD clears
them when it rises at 1 ns. A 0 V source in its supply line prints its own share (seq_ua), so idd_ua is
still the whole macro's current, both paths included. The figures are from the CI run above.

| Corner | Whole macro | Sequencer | Clamped line farthest from its rail |
|---|---|---|---|
| tt | 0.74 uA | 0.72 uA | 0.006 mV |
| ss_cold | 0.62 uA | 0.62 uA | 0.0001 mV |
| ss_hot | 0.68 uA | 0.64 uA | 0.037 mV |
| ff_hot | 3.34 uA | 0.88 uA | 0.946 mV |

The sequencer's share follows the supply as the charge of about 4 fF at 100 MHz would, so it is the
clock toggling the clock gate, which CLK reaches directly. EN, ENQ, READY and RSTI read 0, 0, 0 and
VDD at the end of every run. The bench steps at 100 ps at most (doc/failures.md has why). The same
bench reads the 34 bias lines of both paths that a power-down clamp holds (glecor.post, HELD_LOW and
HELD_HIGH) over the last 100 ns and prints the largest distance from its rail as clamp_mv.

Each block's shortest bench was also run once at the five crossings of the specification's ranges,
outside CI, on the extracted core of commit a26d173, before the Q path and the redrawn transconductor
and quad (`make crossings`, written to doc/crossings.md). Every figure held there. It was not run
again for this core.

The noise figure is a .noise estimate with the switches held static, since ngspice has no periodic
noise analysis. The datasheet splits it by block and gives the model's estimate of one window's
output noise. The followers, their sinks and the ADC load's resistors make 80 to 87% of the static
figure's power, so one attempt at the stretch row went into the followers before they were drawn
(sinks at gm/ID 8, followers at 120 uA and gm/ID 16), which took it from 11.5 to 17.3 nV/rtHz down to
8.5 to 12.5 nV/rtHz. Every part of the specification is built. The unmet stretch row and the followers'
slope row are listed, with their reasons, in signoff/pending, which CI prints.

## Quadrature mode

The macro holds a second signal path, Q, which correlates the same echo with a second template,
TPLQ, so that one scan gives the in-phase and the quadrature window and from them the echo's
magnitude |I + jQ| and phase. The Q path is a second instance of glecor_gm, glecor_quad, glecor_tdrv,
glecor_integ and glecor_obuf, with the same estimated wire loads as the I path (subcircuit glecor_iq
in cir/glecor_channel.spice). Both transconductors hang on INP and INN, each behind its own 2 pF input
capacitors, and RSTI and READY serve both paths, so both windows open and close on the same edges.

The Q path's bias currents come from more branches of the one glecor_bias, each a copy of its I
branch with a series switch that ENQ closes. Every mirror copies at its outputs' length, so its ratio
is set by geometry over process and temperature: the transconductor's tail reference (XMT0, with XMT1
for its PMOS reference) is one tail unit at L 0.3, and the quad's diode (XM0) one source unit at L 0.5.
The paths' ratio is matched by sharing rather than by area. Behind the lines, a transmission gate that
ENQ closes joins each I line to its Q line (IBG, IBQ, IBIN, IBIP and IBO), so the two paths' reference
diodes sit in parallel, each on its own feed. The currents stay as in I mode, the gate carries only the
difference of the two feeds, and the diodes' and the feeds' mismatch is common to both paths. One feed
into two diodes would halve every current in I and Q mode. With ENQ low the gates are open, every Q
bias line is held by its own block's power-down clamp, and the Q outputs sit at their power-down
levels.

| Pin | Dir | Description |
|---|---|---|
| TPLQ | in | Quadrature template sign, CMOS level, driven like TPL |
| QEN | in | Mode, high for I and Q, low for I alone; sampled on the edge that raises EN, ignored while awake |
| OUTQP, OUTQN | out | The Q path's integrated output, into the same ADC load as OUTP and OUTN |

| Mode | QEN | Paths awake | Power at tt, 1.8 V, 27 C |
|---|---|---|---|
| I | low | I | 8.91 mW (typ bench, row active_power) |
| I and Q | high | I and Q | 17.63 mW (iq bench, row iq_power, limit 18 mW) |
| Sleep | either | none | 3.34 uA at most, at ff_hot (row sleep_current) |

For a sine echo TPLQ is TPL delayed by a quarter of the echo's period (250 ps at 1 GHz, 2.5 ns at
100 MHz), so a fixed delay is in quadrature at one frequency only. For a pulse echo TPLQ is the sign
of the template's Hilbert transform. The quadrature error is phase(I) - phase(Q) - 90 degrees,
wrapped to +-180, with each phase taken as atan2(V90, V0) as in the corr bench, so a Q path that lags I
by exactly a quarter period reads 0 and a swapped TPLQ reads 180.

### Bias currents by corner

Each mirror copies at its outputs' length, so the currents follow the corner only through the
devices' output conductance. The corr bench (I mode) and the iq bench (I and Q mode) print the
transconductor's tail current and the quad's source current of each path. The extracted leaves keep no
device names, so each tail sink and each quad source has a copy at the bench, driven by followers of
its own gate, drain and source voltages and read through a 0 V meter, while the macro's netlist stays
as delivered. On the schematic at ss_cold the copies read the leaf devices' own currents within 0.003%.
The quad's sources are at L 1 and gm/ID 4.5, because at L 0.5 their VSD, which follows VDD - S while
the diode sits at its own VSG, moved their current by -8.6% at ss_cold and +10.3% at ff_hot.

The table comes from the CI run of commit 9d26bdf, every leaf extracted.

| Corner | Tail, I mode | against tt | Quad, I mode | against tt | Tail I, Q in I and Q mode | Quad I, Q in I and Q mode |
|---|---|---|---|---|---|---|
| tt | 2.388 mA | | 397.6 uA | | 2.384, 2.384 mA | 397.6, 397.6 uA |
| ss_cold | 2.467 mA | +3.3% | 384.7 uA | -3.2% | 2.463, 2.457 mA | 384.7, 384.7 uA |
| ss_hot | 2.455 mA | +2.8% | 392.6 uA | -1.3% | 2.451, 2.450 mA | 392.6, 392.6 uA |
| ff_hot | 2.322 mA | -2.8% | 409.4 uA | +3.0% | 2.320, 2.320 mA | 409.3, 409.3 uA |

Both modes draw the same currents within 0.41% (the Q tail at ss_cold), so the joins halve nothing.
At ss_cold a join of standard-Vt NMOS left 0.5 mV between the tail lines and the Q tail 0.49% low,
so the joins' NMOS are lvt. The lines settle alike in both modes after EN rises: within 1 mV, IBG
takes 263 ns and IBO 229 ns at ss_cold, and IBQ, IBIN and IBIP 52 to 74 ns (scratch runs of the iq
wake deck with QEN high and low, outside CI, on the extraction before the quad's sources went to L 1).

### Figures in I and Q mode

The iq bench (bench/iq.sp with bench/iq.inc) runs glecor_iq with both paths awake, as the corr bench
runs the channel: one window per run, reset released at 20 ns (10 ns for the 1 GHz windows) and the
window closing 20 ns later. For each of 1 GHz and 100 MHz it runs the same template on TPL and TPLQ
and then TPLQ a quarter period late, each with a zero-input window and the echo at 0 and 90 degrees,
and takes each setting's zero-input window off its echo windows, since a path's offset alone would
move its phase by degrees. The paths' match is the Q path's complex gain over the I path's with the
same template on both, which has no window term. The quadrature error is held at 1 GHz, where the
window holds 20 periods, and printed at 100 MHz, where the window is not a whole number of template
periods once the reset's release and the followers' delay come off it, so I and Q integrate different
partial periods at its edges.

These figures come from the CI run of commit 9d26bdf, every leaf extracted.

| Corner | Gain I, Q | Match, 1 GHz | Match, 100 MHz | Quadrature error, 1 GHz | Quadrature error, 100 MHz (printed) | READY, I and Q | First-window error I, Q, first window 25 ns after READY |
|---|---|---|---|---|---|---|---|
| tt | 26.14, 26.18 V/V | -0.0008 dB, -0.0002 deg | -0.0005 dB, +0.002 deg | -0.088 deg | +4.81 deg | 385.4 ns | 0.53%, 0.53% |
| ss_cold | 24.27, 24.30 V/V | -0.0065 dB, +0.015 deg | -0.0037 dB, +0.038 deg | +0.000 deg | +6.39 deg | 385.5 ns | 3.21%, 3.22% |
| ss_hot | 19.92, 19.94 V/V | -0.0023 dB, +0.002 deg | -0.0014 dB, +0.009 deg | +0.026 deg | +6.36 deg | 385.5 ns | 2.58%, 2.59% |
| ff_hot | 24.60, 24.60 V/V | -0.0003 dB, -0.001 deg | -0.0002 dB, +0.000 deg | +0.083 deg | +4.11 deg | 385.4 ns | 0.39%, 0.39% |

| Row (own) | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| I path's gain at 1 GHz in quadrature operation | at least 15 V/V | 19.9 V/V | ss_hot | met |
| Q path's gain at 1 GHz in quadrature operation | at least 15 V/V | 19.9 V/V | ss_hot | met |
| Paths' gain match, same template, 1 GHz | within 0.2 dB | -0.0065 dB | ss_cold | met |
| Paths' phase match, same template, 1 GHz | within 1 deg | +0.015 deg | ss_cold | met |
| Paths' gain match, same template, 100 MHz | within 0.2 dB | -0.0037 dB | ss_cold | met |
| Paths' phase match, same template, 100 MHz | within 1 deg | +0.038 deg | ss_cold | met |
| Quadrature error, TPLQ a quarter period late, 1 GHz | within 2 deg | -0.088 deg | tt | met |
| Paths' gain match, 20 samples at tt, mean and 3 sigma | within 0.5 dB | +0.144 dB | tt | met |
| Paths' phase match, 20 samples at tt, mean and 3 sigma | within 3 deg | -1.23 deg | tt | met |
| I path's zero-input output, 20 samples at tt, mean and 3 sigma | within 60 mV | +55.1 mV | tt | met |
| Q path's zero-input output, 20 samples at tt, mean and 3 sigma | within 60 mV | -47.8 mV | tt | met |
| Power-down release to READY, I and Q mode | at most 500 ns | 385.5 ns | ss_cold | met |
| I path's first window after READY against settled, I and Q mode, first window 25 ns after READY | at most 5% | 3.21% | ss_cold | met |
| Q path's first window after READY against settled, I and Q mode, first window 25 ns after READY | at most 5% | 3.22% | ss_cold | met |
| Echo phase of the iq wake bench against the settled peak | at most 3 deg | 2.08 deg | ss_cold | met |
| Active power in I and Q mode | at most 18 mW | 17.63 mW | tt | met |

The iq wake bench (glecor/iq_wake.py with bench/iq_wake.sp) wakes the whole macro on the sequencer
with QEN high. A window gives one projection of a path's response, and a second macro taking the echo
at 90 degrees would double the run, so the bench first finds the echo phase at which both paths peak
when settled, from one window of the powered-up macro in quadrature operation, and runs the wake with
the echo there and the same template on both paths. Near the peak the first window over the settled
one is the gain ratio to second order in the phase that the first window moves by. Our own row
iq_wake_alignment holds the echo within 3 degrees of the settled peak. A copy with two macros, run
once at tt, read the same first-window errors within 0.001 points.

The iq wake bench takes the wake bench's window timing: the first window opens 25 ns after READY and
four more follow after 5 ns resets, the fourth standing for settled gain and the fifth taking the echo
90 degrees on. With 20 ns resets, as before, the first-window errors read 0.02 to 0.11%. With the
wake bench's timing both modes compare alike, and they differ: at ss_cold a 5 ns reset leaves 7.3 mV
of the previous 240 mV window at the next window's start with both paths awake (11.0 mV against
3.7 mV after the long reset), against 1.2 mV in I mode, which is the 3.2% against 0.6%. The window's
end reads the same, so this is memory of the short reset, not a change of gain. Removing the ten join
devices from a copy of that run's extracted netlist, outside CI, left 11.0 mV, so the joins are not
the cause. The cause is not found, and the 5% row is met with 1.8 points to spare.

The mismatch bench (bench/iq_mismatch.sp) runs 20 fixed-seed samples at tt with the same template on
both paths at 1 GHz and reads the paths' match and each path's zero-input output. The gain match reads
-0.125 to +0.144 dB (mean and 3 sigma) against 0.5 dB, the phase match -1.23 to +1.14 degrees against 3,
and the zero-input outputs -51.9 to +55.1 mV (I) and -47.8 to +43.8 mV (Q) against 60 mV.

`make split` (glecor/split.py, outside CI) splits the samples' variance by block: it runs the mismatch
bench with the kit's mismatch switched on in one group of devices at a time and every other device
nominal. The kit then draws other values for the same seed, so the split is statistical, not per
sample, and the shares need not add up to one. On the schematic of commit 059c61e at tt, 10 seeds a
group:

| Group | Gain match | Phase match | Zero-input output, I and Q |
|---|---|---|---|
| glecor_gm | 81% | 17% | 0% |
| glecor_tdrv | 1% | 80% | 0% |
| glecor_quad | 3% | 2% | 64%, 77% |
| glecor_bias | 0.5% | 0% | 0% |
| integrator: diodes, source copy, sink copy, CMFB | 0.5%, 1.7%, 1.9%, 0.3% | under 0.2% | 0%, 21% and 10%, 8% and 8%, 5% and 4% |
| integrator, the rest | 10.5% | 0.6% | 1% |
| glecor_obuf | 0% | 0% | 1% |
| every device (sigma) | 0.056 dB | 0.56 deg | 10.4 mV, 14.6 mV |

Before the integrator was resized one sample of the CI run of commit c9255cf read -3.65 dB, with the
Q integrator's O resting at 1.49 V in reset. Every device group of that sample pushed the same way
(less sink current than source and quad current in Q), and the CMFB, which had about 60 uA of share
range and already carried 80 of 120 uA at ff_hot, ran out of range. Its tail is now 60 uA, centred at
every corner with about 63 uA of margin a side, and the integrator's sources are regular PMOS at L 2
(half the threshold sigma). doc/failures.md has each attempt. The transconductor now sets the gain
match and the template drivers the phase match, both well inside their rows. Within the transconductor
(`python -m glecor.split --groups gm_tail_reference,gm_gate_reference,gm_pair,gm_tail,gm_load`, same
schematic and seeds) the reference devices XMT0, XMC0, XMT1, XMC1 and XMP0 give 58% of its share, the
tail units 29% and the pair 13%. XMT0 sits on the joined IBG line, while XMT1 and XMP0 set each path's
own load reference VBP, and that group was not split further.

The sleep bench's 3.34 uA at ff_hot, both paths asleep, splits by leaf as follows (a scratch copy of
that bench's run with each leaf of glecor_iq on its own 0 V meter, outside CI, on the extraction
before the quad's sources went to L 1, 3.31 uA in all): the two template drivers 1.14 uA (their third
inverters), the two transconductors 0.90 uA (the lvt PMOS XMP1 to XMP5 leaking into the REF clamp),
the sequencer 0.88 uA, the two integrators 0.34 uA, the bias 0.05 uA, and the quads and followers under
0.002 uA. The shared bias leaks almost nothing, so it cannot bring the total under 3 uA; standard-Vt
PMOS in the transconductor's REF branch would take about 0.9 uA off, and is not done.

## The error model

`glecor/model.py` predicts the correlation gain from simulations of the blocks at one corner, and the
`model` bench of the sign-off holds it against the channel's transistors (row model_agreement). For an
echo at frequency f the window integrates the DC part of the echo current times the template's sign:

    G(f) = (2/pi) |Y_D(f) h_D(0) / h_D(f)| (T_w / C_eff) eta(f) L(T_w),   T_w = T - t_reset - t_out

| Term | Meaning | Block run |
|---|---|---|
| Y_D(f) | differential current into the integrator's D nodes per volt of differential echo at the 50 ohm sources, (Y_A - Y_B)/2 of the two static template phases | AC of the metered channel (bias, gm, quad, integrator, followers, ADC load), 0 V meters between quad and integrator |
| h_D(f) | share of a current at the quad's drains that passes the meters | AC with a source at the quad's side of the meters |
| C_eff, R_out | integrator with its followers seen from D at OUTP - OUTN, as 1/R_out + jw C_eff; tau = R_out C_eff | AC with a source at the integrator's side of the meters |
| t_out | delay of the followers into the ADC load, the phase of the same AC at 5 MHz | same run |
| t_reset | time from the window's start until the O nodes integrate | window with the template held and 2 uA injected at D |
| eta(f) | fundamental of the steering function against that of an ideal sign | transient of the template drivers into the quad at f |
| I_os | zero-input window with the template held, mean of both phases, as a current at D | two held windows |
| noise | input-referred density at 500 MHz, switches static; rms after one window is G v_n / sqrt(T) | .noise of the metered channel |

The steering function is (LON - LOP) / 0.2 V, clipped to +-1: the switch pair hands its current over
linearly within 0.2 V of gate difference, about 2/(gm/ID) of the switches. The commutated product
reaches the integrator at DC, where the quad's drain capacitance takes nothing, so Y_D, measured at f,
is scaled by h_D(0)/h_D(f). The model also predicts the echo phase that peaks the window, from the
phases of Y_D and of the steering function, and gives it as the template delay that peaks the
correlation.

These figures come from the model bench in the CI run of commit 9d26bdf. The transistor gain and
delay are the two 1 GHz windows of the channel on the extracted core that the bench runs itself; every
other figure is the model's.

| Corner | Model gain | Transistors | Error | Y_D at 1 GHz | h_D(0)/h_D | C_eff | tau | t_reset, t_out | eta | I_os | Noise | Delay, model and transistors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 26.8 V/V | 25.9 V/V | +0.30 dB | 6.50 mS | 1.087 | 3.17 pF | 1147 ns | 0.32, 0.64 ns | 0.9999 | -0.043 uA | 8.6 nV/rtHz | 320, 336 ps |
| ss_cold | 24.3 V/V | 23.9 V/V | +0.15 dB | 6.61 mS | 1.070 | 3.51 pF | 956 ns | 0.19, 0.59 ns | 0.9997 | -0.053 uA | 8.5 nV/rtHz | 208, 223 ps |
| ss_hot | 19.8 V/V | 19.6 V/V | +0.08 dB | 5.42 mS | 1.082 | 3.55 pF | 1160 ns | 0.32, 0.70 ns | 0.9997 | -0.048 uA | 12.5 nV/rtHz | 227, 242 ps |
| ff_hot | 25.9 V/V | 24.5 V/V | +0.47 dB | 5.58 mS | 1.106 | 2.85 pF | 1389 ns | 0.37, 0.71 ns | 0.9999 | -0.034 uA | 10.6 nV/rtHz | 375, 390 ps |

The model's flatness (1 GHz against 100 MHz) is -1.35 dB at tt and -2.12 dB at ss_hot, against
-1.78 and -2.36 dB on the transistors in the corr bench. One bench run takes about three minutes at
tt, half of it for the Q path (below).

The model reads high by 0.08 to 0.47 dB and its delay is 15 ps early at every corner. In a metered
copy of the two tt windows, run once by hand on the core of commit 0a9f50f, the transistors' mean current into D was 4.3% above
(2/pi) |Y_D| eta and 3.7% below it with the share h_D. The rest is the commutation's own dynamics: at
every edge the gate lines kick the S nodes through the switches' gate capacitance and the switches' gm
changes with it, which neither a static AC run nor a quasi-static steering function can see. The model
also leaves out the quad's charge pumping and the sources' mismatch, which average out with the
template running, compression (10 mV is well inside the 1 dB point), and the noise of harmonics of the
template folding down. The noise estimate is static too, so its density at 1 GHz (32 nV/rtHz at tt
in the run of commit 0a9f50f) mostly measures the followers' noise through the integrator's 1/(jw C)
and is not used.

The model bench also splits the noise bench's .noise figure by block at 500 MHz and estimates one
window's output noise: the front end's density (the source's 50 ohm, both transconductors, the quad
and the integrator) through the window gain over the square root of the window, and the noise of the
followers and the ADC load at the ADC's capacitors, sampled at both ends of the window. The datasheet
gives both at every corner. In the CI run above the followers and the ADC load's resistors make 80%
of the static figure's power at tt, the front end alone gives 3.7 to 4.5 nV/rtHz, and one window's
output noise is 0.76 to 0.98 mV rms, which is 3.7 to 4.7 nV/rtHz referred back to the input.

The railed integrator of a planted fault shows a resistor at D rather than a capacitor, so the fit
cannot give C_eff. The small-signal runs print the split of the O nodes at their operating point, and
beyond 0.4 V (half the O range at ss_cold) the model reports a gain of zero and no other figure, as
it does for a window whose start of integration falls outside it. A working integrator rests within
microvolts of balance there (-1.5 nV at tt), and the template phase fault reads 1.70 V.

`make model` (CORNER=tt by default) fits the model from its own block runs in build/model/CORNER, with
the template drivers run at eight frequencies from 100 MHz to 1.5 GHz, in about a minute at tt. It then
writes the range profile to build/model/range_profile_CORNER.csv in about a second: five echoes 4 ns
apart (250 MHz repetition) in one window, each a first-derivative Gaussian of 10 mV peak centred on
1 GHz, against the sign of the third derivative of the same Gaussian, repeated every 4 ns, for template
delays of -1.5 to +1.5 ns. Each echo passes through Y_D h_D(0)/h_D and eta, is multiplied by the sign,
and leaks for the rest of the window. For tt it also writes the two pictures below (generated, with
their generator in glecor/model.py). The pictures are model figures at tt from `make model`'s own
block runs on the extracted core. The datasheet draws the same plots for the four corners from the
sign-off run, with the corr bench's transistor points on the gain curves.

<img src="doc/range_profile.png" width="380"> <img src="doc/gain_model.png" width="380">

The sign of the third derivative steps three times, at the centre and at sqrt(3) sigma (276 ps) on
either side, so the profile has a centre lobe where TPL leads the echo by 165 ps (+21.3 mV at tt) and
two larger lobes of the other sign beside it. The largest is -49.4 mV at -500 ps, which is where the
command reports the peak.

### Both paths

The model's equations (glecor/model_terms.py) are kept apart from the block runs that fit them
(glecor/model_runs.py) and from the range profiles (glecor/model_profile.py); glecor/model.py holds the
figures, the comparisons and the commands. For I and Q mode the runs fit both paths on the metered
macro (glecor_iq with both paths awake): the small-signal sweeps of each path, held windows for each
path's t_reset and the reset's release time, and both template drivers at 1 GHz and 100 MHz. Each
path's complex gain then comes from its own Y_D, steering function and window. The match is the Q
path's gain over the I path's with the same template on both. The quadrature error adds the window
term: the echo current times the template's sign is integrated from t_reset to the window's end, the
reset letting go linearly over its release time and the followers taken as a first-order lag of
t_out, so that I and Q integrate different partial periods at the window's edges.

Known answers in tests/test_model.py: two identical paths give 0 dB and 0 degrees, a path a quarter
period late gives 90 degrees (and a swapped TPLQ 180), and the tt fit in tests/cases/model matches the
iq bench's printed 100 MHz figure within 1 degree. Our own rows model_iq_match and model_iq_quadrature
hold the model's match and quadrature error at 1 GHz within 0.1 dB and 0.5 degrees of the iq windows
on the transistors, which the model bench runs itself. In the CI run of commit 9d26bdf:

| Corner | Match at 1 GHz, model and transistors | Quadrature error at 1 GHz, model and transistors | Quadrature error at 100 MHz, model and iq bench |
|---|---|---|---|
| tt | -0.0007, -0.0008 dB | +0.018, -0.082 deg | +3.93, +4.81 deg |
| ss_cold | -0.0074, -0.0065 dB | -0.140, +0.000 deg | +4.42, +6.39 deg |
| ss_hot | -0.0025, -0.0022 dB | -0.068, +0.026 deg | +4.59, +6.36 deg |
| ff_hot | -0.0003, -0.0003 dB | +0.111, +0.084 deg | +3.70, +4.11 deg |

At 100 MHz no row holds the model, and it reads 0.4 to 2.0 degrees under the transistors, most at the
slow corners. The model's window term is nearly all of its 100 MHz quadrature error. Reading the ADC
after a whole number of template periods (the window stretched by 0.98 to 1.23 ns) leaves 0.9 to 1.8
degrees in the model, and the best read time within one ripple period leaves 0.9 to 1.0 degrees; the
rest is the followers' lag. These timed reads are the model's and were not run on the transistors.

The range profile of both paths uses TPLQ as the sign of the template's Hilbert transform (taken over
exactly one 4 ns repetition), and draws the envelope |I + jQ| beside the I profile. With one-bit
templates the envelope does not peak at the echo: it reads 22.3 mV at the I profile's centre lobe
(-165 ps) and peaks at 61.1 mV at -600 ps, beside the larger side lobes, where the envelope of a linear
correlation would peak at the echo's delay.

## The drawn leaves

<img src="doc/glecor_bias.png" width="250"> <img src="doc/glecor_gm.png" width="250"> <img src="doc/glecor_quad.png" width="250">
<img src="doc/glecor_tdrv.png" width="250"> <img src="doc/glecor_integ.png" width="250"> <img src="doc/glecor_obuf.png" width="250">

`make layout` draws all six leaves into build/gds with one gdstk script a leaf (layout/glecor_bias.py,
glecor_gm.py, glecor_quad.py, glecor_tdrv.py, glecor_integ.py and glecor_obuf.py). Both paths of the
macro use the same drawn leaves. Every device cell is the kit's own, drawn by Magic's generators in
batch, and the scripts read every size from the schematic, so a new run of `python -m glecor.size`
redraws without an edit. The scripts share layout/kit.py, a thin layer over the kit's generators:

| Helper | Does |
|---|---|
| Parts | reads a leaf's schematic and asks Magic once for each distinct device, as a whole device or in equal units, and checks that devices drawn alike are alike in the schematic |
| Device, Placed | a device's met1 stripes, gate pads, end contacts and guard-ring sides, in its own frame and once placed, mirrored or turned |
| row, Row | devices side by side on shared guard-ring edges, centred, the right half mirrored for a common centroid; Row adds the nets, dummies tied to the ring, gate bars and met2 straps by net |
| centroid, interleaved | ABBA orders and one diffusion of two-finger units around each drain, with dummy fingers |
| bar, net_bars, levels, gate_runs, to_rail, rail | met2 bars over stripes, gate pads joined by net, rail stripes to the ring and rings widened into supply rails |
| Layout | the top cell with rectangles, via arrays on the grid, via stacks, labels, substrate taps, met3 risers that drop onto met2 tracks of their own net, and a spacing check of recorded lines by net |
| Channel | met3 lines, one a net, that the exits of a column of devices land on |

Each script then reads as its leaf's floorplan:

| Leaf | Floorplan and matching |
|---|---|
| glecor_bias | NMOS mirror units, their cascodes, the small NMOS devices, a channel of enable lines, the small PMOS devices, the PMOS cascodes and the PMOS mirror units, bottom up. Each mirror unit is split into two fingers mirrored about the centre, each line's I and Q units side by side (I Q ... Q I about the reference), dummies at the row ends. The ten join devices stand as five transmission gates in a band over the PMOS units (IBG, IBIN, IBO) and a band under the NMOS units (IBQ, IBIP), each side of a line reaching its gate on met4 from its own port |
| glecor_gm | input capacitors as a 2 by 2 cross, then tail, cascode, pair, common-mode load, sense resistors and load, each an ABBA row with dummies. The degeneration resistors are mirror images about the pair, and the single reference units XMT0 and XMT1 (XMC0 and XMC1) stand at the centre of the tail (cascode) row among the units they copy to |
| glecor_quad | the four switches as a 2 by 2 cross with the drains on the diagonals, the two sources an ABBA row around the diode, one source unit at the row's centre, and Cc a 2 by 2 cross |
| glecor_tdrv | the input split on the centre line, the LOP and LON chains as mirror images outward from it, PMOS above NMOS with a channel of tracks between, and the run gate beneath. LOP and LON leave at the top edge towards the quad |
| glecor_integ | sink, sink cascode, common-gate cascode and reset rows under the capacitor array, the source cascodes and sources over it, each a common-centroid row with dummies. The eight capacitor units are a checkerboard between two dummy columns and the reset gate sits on the array's centre line. The bias devices stand in two columns at the right edge, with a channel of lines each |
| glecor_obuf | the sinks as an ABBA row about the IBO diode and the native followers as an ABBA row over them, dummies at the ends, outputs and inputs in mirror-image columns |

`make pictures` renders the pictures above with KLayout.

Magic gives every gate finger an instance of its own, 750 transistors for the 118 of the schematic,
which made one corr run at tt take 3 min 56 s instead of 35 s. `make merged` takes the extraction that
`signoff extract` writes and merges the parallel fingers of each device into one instance with nf
fingers and summed junctions, keeping every parasitic capacitor (glecor/merge.py). The channel's
configuration simulates that netlist (`extracted` in signoff/glecor.toml), and the sign-off command
matches it against the schematic and against Magic's capacitance before it does. At tt the corr bench
gave 26.05 V/V and -1.675 dB on the merged netlist in 49 s, against 26.11 V/V and -1.657 dB on Magic's
own in 3 min 56 s (`signoff sim signoff/glecor.toml corr --corner tt`, both timed with `time`). The
blocks' own configurations simulate Magic's extraction as it is.

The time of each bench in CI is given under Using it.

## Planted faults

Each planted fault is a patch in tests/faults that the sign-off command applies to a copy of the
project, rebuilding what it touches, and then reruns the row or check that should catch it. The
figures are from the CI run of commit 9d26bdf.

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| quad_drain | one switch's drain crossed in the quad's layout script | LVS of glecor_quad | port DP lacks a source or drain |
| template_phase | the switches on SN of the quad on the other template phase, in schematic and layout | corr_gain | 1.76 to 4.52 V/V |
| template_phase_model | the same patch | model_gain | 0 V/V at every corner |
| ready_early | the sequencer's wait counter stops at 2, so READY rises one or two cycles early | logic_bench | 14613 mismatches |
| tail_clamp | the transconductor's tail mirror without its power-down clamp (XMS1), in schematic and layout | sleep_clamp | 183 to 321 mV |

The template phase fault is held twice, to the transistors' gain and to the error model's own gain.
With one switch pair on the other phase, a held template phase puts both sources' current into one
drain and the integrator rails. The model's small-signal runs see its O nodes 1.70 V apart at tt, a
railed integrator whose AC run shows a resistor at D, and the model reports a gain of zero where it
used to stop (see The error model).

The tail clamp fault leaves the tail mirror's gate IBG without its clamp, so it floats up to a few
hundred millivolts in power-down. The supply current hardly moves, because the tail sits under the
input pair, whose gates stay at VSS through the clamped reference (XMS2), and under the loads, which
are clamped off. The clamp is there so that no bias gate floats in power-down and every wake starts
from the same state, so our own row sleep_clamp holds every clamped bias line of both paths within
50 mV of its rail, and catches the fault.

## The sequencer

glecor_seq (rtl/glecor_seq.sv) wakes the channel from power-down. PD clears it at once and stops its
flops' clock at the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), while CLK may keep running. After PD
falls, a two-flop synchroniser releases the state and EN rises on the third clock edge. The sequencer
then waits CNT_BIAS cycles for the bias and CNT_CM cycles with the integrator held in reset, and
raises READY. A count of 0 waits one cycle, like a count of 1. With CNT_BIAS = 4 and CNT_CM = 6, for
example, READY rises on the 13th edge, 120 to 130 ns after PD falls at 100 MHz. The macro benches
use CNT_BIAS = 24 and CNT_CM = 12, which give READY 380 to 390 ns after PD falls.

QEN selects the mode. The sequencer samples it on the clock edge that raises EN, the third after PD
falls, and ENQ rises on that edge if QEN was high. QEN is ignored while the macro is awake, so a new
mode takes effect at the next wake. ENQ falls with EN as soon as PD rises, so it is never high while
EN is low. READY and RSTI serve both paths, with the same timing in both modes.

| Port | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz clock |
| PD | in | power-down, asynchronous, active high |
| RSTW | in | window reset, passed to RSTI once READY is high |
| QEN | in | mode, high for I and Q, low for I alone; sampled on the edge that raises EN |
| CNT_BIAS[4:0] | in | bias wait in cycles, static |
| CNT_CM[4:0] | in | common-mode wait in cycles, static |
| EN | out | enables the bias and the I path |
| ENQ | out | enables the Q path; rises with EN when QEN was high on that edge, falls with EN |
| RSTI | out | integrator reset, high until READY and then equal to RSTW |
| READY | out | the channel can integrate |

The logic bench (bench/glecor_seq_tb.sv) runs the RTL in Icarus with the kit's functional cell
models, as d_cosim does, and compares EN, ENQ, RSTI and READY twice a cycle with a cycle model
written from the description above (bench/glecor_seq_ref.sv). It wakes the sequencer through READY
for all 1024 pairs of counts in each mode, with QEN changing at random every cycle once EN is up,
and then raises PD after every number of cycles from 0 to 70, which covers the synchroniser, both
waits and READY, for the four extreme pairs, two small ones and 24 pairs from a fixed seed, with QEN
changing on every cycle. RSTW toggles at random throughout. It also fails on any fall of RSTI before
READY, on any edge of the gated clock while PD is high, and on ENQ high while PD is high or EN low,
checked at every strobe and 0.1 ns after every change of PD, EN or ENQ. It counts the wakes in each
mode and fails if either count is zero. The reset test (bench/glecor_seq_reset_tb.sv) starts with
every input and flop unknown, raises PD and samples the outputs every nanosecond through four wakes
(modes I and Q, I, I and Q, I and Q), with QEN unknown once EN is up, counting each X or Z. `make
logic` runs both through `python3 -m glecor.logic`. The planted fault tests/faults/ready_early.patch
stops the wait counter at 2, so READY comes one or two cycles early. On a copy of the project with the
patch applied the bench reported 14613 failures.

`make flow` takes glecor_seq through the stock OpenROAD flow for sky130hd (flow/config.mk and
flow/constraint.sdc, run by `python3 -m glecor.flow`, about one minute on two cores). The clock is
100 MHz with 0.2 ns of setup and 0.05 ns of hold uncertainty, ports have 2 ns budgets, and PD is
bounded to 5 ns as an asynchronous input. QEN has the 2 ns budget of the counts, and ENQ that of EN. Every check carries a 5% derate each way. The flow repairs
at a slow corner (ss, 1.60 V, 100 C) and a fast one (ff, 1.95 V, -40 C), the nearest of the kit's
views outside 1.62 to 1.98 V and 0 to 85 C, with 0.1 ns of setup and hold margin. The script then
times the routed netlist with its extracted parasitics in OpenSTA, once for each corner with that
corner's Liberty alone. It counts as violations the detailed router's DRC, the antenna check after
routing (nets and pins) and the flow's final slew, capacitance and fanout counts.

The routed netlist lands in build/flow/results/sky130hd/glecor_seq/base/6_final.v. It is written
without power pins and without the physical cells (46 taps, 391 fillers and no decaps), has no assign
statements, and holds 79 kit cells, among them the clock gate, eleven flops, the clock tree, a buffer on
every port and the logic between them.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Logic bench, mismatches against the model | 0 | 0 of 959500 checks | CI run of commit 9d26bdf |
| Reset test, unknown outputs | 0 | 0 of 13028 samples | same run |
| Flow, worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.159 ns | same run |
| Flow, routing and DRC violations | 0 | 0 | same run |

The flow bench in the same run printed these slacks for each corner.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (ss, 1.60 V, 100 C) | 3.79 ns | 0.633 ns |
| fast (ff, 1.95 V, -40 C) | 4.52 ns | 0.159 ns |

The least setup slack is on the PD bound into the clock gate; the clocked paths have more. The
least hold slack is between the two synchroniser flops at the fast corner. One parasitic extraction
(OpenRCX's single corner) serves both corners.

## Using it

The project needs ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, the SKY130 PDK
under `$PDK_ROOT`, Magic, netgen and KLayout, GNU make, Python 3.11 with numpy, pytest, gdstk and
matplotlib (`make deps` installs the Python packages), and the sign-off command `signoff`. The flow needs OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD,
Yosys, OpenSTA (`sta`) and KLayout.
The last line that `signoff` prints is the verdict, and only SIGNOFF PASS is signed off.

Run the whole macro at typical, waking from power-down and correlating two windows:

    make typ

`make typ`, `make corr` and `make wake` run their bench through `signoff sim` on signoff/glecor.toml
(CORNER=tt by default), after `make merged` has extracted the six leaves, so they simulate the same
netlists as the sign-off: the merged extraction of every leaf, joined by the estimated wires of
cir/glecor_channel.spice. Each prints a line naming those netlists before the run, and `signoff` names
any schematic it used (the kit's standard cells) in its last line. On the clean clone of commit
9d26bdf, after its CI run, `make typ` printed 25.53 V/V and 8.91 mW, `make corr` 25.86 V/V and
-1.78 dB of flatness, and `make wake` READY at 385.4 ns with a first-window error of 0.21% (first
window 24 ns after READY), the same figures as the sign-off at tt in the Results above.

Run the tests, the sizing check and the whole sign-off, and write the datasheet from it:

    make test

CI runs exactly this through `.ci/run`. It must stay under 30 minutes on 8 cores and finish within
120 minutes on a 2-core machine, so the whole run is kept under about 180 CPU minutes. The CI run of
commit 9d26bdf (`.ci/run` on a clean clone with an empty HOME) took 1061 s of wall time on 8 cores and
90 CPU minutes (user and system time of `time bash .ci/run`). Of that wall time the channel's
configuration took 752 s (its spec check 631 s and its planted faults 120 s), the six leaves' own
configurations 3 to 24 s each and 51 s together, and `make all` with pytest, the flow, the merged
extraction and the datasheet's model fit the rest. The benches below add up to 77 minutes, so a 2-core
machine should need about 50 minutes; that was not run. The CI run of commit 059c61e, the same circuit
without the model's railed-integrator check, gave the same values.csv in 1219 s and 100 CPU minutes
while a split run of two ngspice processes shared the machine, and failed on the template phase fault
of the error model (doc/failures.md). The run time varies from run to run with the machine's load.

| Configuration | Time in the CI run of commit 9d26bdf |
|---|---|
| signoff/glecor.toml | 752 s |
| signoff/glecor_bias.toml | 5 s |
| signoff/glecor_gm.toml | 8 s |
| signoff/glecor_integ.toml | 7 s |
| signoff/glecor_obuf.toml | 3 s |
| signoff/glecor_quad.toml | 24 s (with its planted fault) |
| signoff/glecor_tdrv.toml | 4 s |

| Bench | Runs | Time of all runs | Longest run |
|---|---|---|---|
| model | 4 | 10.9 min | 2.8 min |
| wake | 4 | 10.7 min | 2.9 min |
| ramp_vdd | 4 | 8.0 min | 2.2 min |
| iq_mismatch | 20 | 7.7 min | 0.4 min |
| offset | 60 | 7.6 min | 0.2 min |
| ramp_vss | 4 | 7.5 min | 2.0 min |
| iq_wake | 4 | 5.0 min | 1.3 min |
| compress | 4 | 4.4 min | 1.1 min |
| iq | 4 | 4.3 min | 1.2 min |
| sleep | 4 | 4.1 min | 1.1 min |
| typ | 4 | 3.2 min | 0.9 min |
| corr | 4 | 1.9 min | 0.5 min |
| startup | 4 | 1.4 min | 0.4 min |

The times are the spans of each run's files in the CI run's build/signoff/glecor/spec, with eight runs
sharing the eight cores, so they are wall times under load. The macro benches step at 100 ps at most
and the channel's window benches at 20 ps, since a 5 ps limit took two to three times as long for
figures within 0.3% (the benches' comments give each comparison). The first CI run with the Q path
(commit f02efa7), with a 25 ps limit on the macro benches and 5 ps on the others, took 2546 s and
255 CPU minutes.

Other targets: `make tables` sweeps the kit's FETs and the unit inverter into build/tables,
`python -m glecor.size` sets the sizes in cir/ from gm/ID targets and the template drivers' taper from
the inverter table, printing the fT of each signal-path device (CI checks that it changes nothing),
`make corr FREQ=1e9 AMP=10m` prints the correlation gain, `make wake` prints the time from power-down
release to READY and the first window's error, `make logic` and `make flow` run the sequencer's benches and its flow, and `make
sim BENCH=corr CORNER=ss_hot` runs one bench at one corner through `signoff sim`. `make model`
(CORNER=tt by default) fits the error model from its own block runs and writes a range profile, and
`make datasheet` writes doc/datasheet.md and its plots from the last sign-off run, running the
sign-off first on a fresh checkout. `make gates` converts the flow's gate netlist of the sequencer (FLOW_NETLIST, by
default the stock flow's 6_final.v under build/flow) into the subcircuit glecor_seq_gates in
build/seq, which the sleep bench includes, and `make seq-yosys` writes a Yosys netlist that can stand
in for it (`make gates FLOW_NETLIST=build/seq_yosys/glecor_seq.v`). `make layout` draws the six leaves,
`make merged` extracts them, and `make pex` runs the sign-off command on the six leaves and on
the channel. Three records run outside CI: `make crossings` writes doc/crossings.md, `make
offset-breakdown` splits one mismatch sample's offset by term (the split is in doc/design_review.rst),
and `make split` splits the paths' match and offsets over mismatch by block (see Quadrature mode).

## Layout of the project

| Folder | Contents |
|---|---|
| cir/ | one SPICE subcircuit a leaf, and glecor_channel.spice joining them |
| layout/ | one gdstk script a leaf, the shared helpers over the kit's generators (kit.py), the picture script |
| rtl/ | glecor_seq.sv, the wake-up sequencer |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| bench/ | the ngspice decks that signoff runs, and the sequencer's Icarus benches |
| glecor/ | tables, sizing, measurements and the command benches, in Python |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table, the design failures, the crossing runs, the model's pictures and the layout pictures |
| tests/ | pytest cases for the measurement, model, sizing, netlist, flow and datasheet code; inputs in tests/cases; planted faults in tests/faults |

The specification also names scipy. The error model needs only numpy and matplotlib, so scipy is not
installed.
