# glecor

glecor is the correlating back end of one antenna channel of a multistatic UWB radar for breast
imaging, built as a hard macro on SKY130 for 1.62 to 1.98 V and 0 to 85 C. It converts the amplified
echo to current, multiplies it by the sign of a pulse template in a folded PMOS switch quad, and
integrates the product on MIM capacitors over a 20 ns window. Native source followers hand the
result to the platform's ADC. A SystemVerilog sequencer wakes the channel from power-down and raises
READY once the bias and the common modes have settled.

The quad is folded. The transconductor and the switches meet only through 2 pF cap_mim_m3_1
decoupling capacitors, so the transconductor runs at the 2.4 mA that gain wants while the switches
and the integrator run at a few hundred microamps, which keeps their mismatch current small. The
technique follows the folded PMOS switching quad with decoupling capacitors of *Ultra-Wideband Imaging
Systems for Breast Cancer Detection*, section Ultra-Wideband Mixer.

```
INP,INN -> Cin -> glecor_gm --X--> Cc -> glecor_quad --D--> glecor_integ --O--> glecor_obuf -> OUTP,OUTN
           (NMOS pair, 25 ohm      (200 uA PMOS        (folded NMOS cascode,    (native
            degeneration, split     sources, four       2.1 pF MIM a side,       followers,
            self-biased load)       PMOS switches)      reset gate, CMFB)        100 uA)
TPL -> glecor_tdrv -> LOP,LON (gated by EN and READY)
IREF -> glecor_bias -> 20 uA to every block, ENB
PD, CLK, RSTW, CNT_BIAS, CNT_CM -> glecor_seq (RTL, clock gate) -> EN, RSTI, READY
```

The datasheet, doc/datasheet.md, gives the pins, the wake-up timing, every row with its worst corner
and source, the error model, the template delay that peaks the correlation and the main curves. `make
datasheet` writes it from the last sign-off run.

## Results

Every figure in the first two tables comes from the CI run of commit 0a9f50f (`.ci/run` on a clean
clone, `signoff run` on every configuration in signoff/), at the four corners of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C), ss_hot
(1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). The transconductor, the quad and
the integrator are simulated from their extracted layout (Magic's extraction with the fingers merged,
see below). The bias, the template drivers and the followers are not drawn and come from the
schematic with estimated wire loads, as do the wires between blocks. The worst corner is named.

| Row | Limit | Worst | Corner | Netlist | Status |
|---|---|---|---|---|---|
| Correlation gain at 1 GHz, macro with sequencer, typical | at least 15 V/V | 26.0 V/V | tt | extracted core | met |
| Correlation gain at 1 GHz, macro with sequencer | at least 15 V/V | 19.8 V/V | ss_hot | extracted core | met |
| Correlation gain at 1 GHz, 10 mV, 20 ns | at least 15 V/V | 19.7 V/V | ss_hot | extracted core | met |
| Gain at 1 GHz against 100 MHz | within 3 dB | -2.29 dB | ss_hot | extracted core | met |
| Input at 1 dB compression, 1 GHz | at least 25 mV | 44.8 mV | ss_cold | extracted core | met |
| Power-down release to READY | at most 500 ns | 305.3 ns | ss_cold | extracted core | met |
| First window after READY against settled | at most 5% | 3.89% | ss_hot | extracted core | met |
| Zero-input output, mean and 3 sigma of 30 samples | within 60 mV | 44.2 mV | tt, 0 C | extracted core | met |
| Active power | at most 10 mW | 8.61 mW | tt | extracted core | met |
| Power-down supply current | at most 10 uA | 2.10 uA | ff_hot | extracted core, routed sequencer in kit cells | met |
| Integrator common-mode loop phase margin | at least 45 deg | 65.4 deg | tt | extracted core | met |
| Transconductor load loop phase margin | at least 45 deg | 98.3 deg | ss_cold | extracted gm and quad | met |
| Common modes settled after a supply ramp, from either rail | at most 400 ns | 268.3 ns | ss_hot | extracted core | met |
| Input-referred noise at 500 MHz (stretch) | at most 4 nV/rtHz | 17.1 nV/rtHz | ss_hot | extracted core | missed |
| Error model against transistors | within 1 dB | +0.52 dB | ff_hot | model and extracted core | met |
| Sequencer bench against its reference model | 0 mismatches | 0 | none | RTL | met |
| Sequencer reset test, unknown outputs | 0 | 0 | none | RTL | met |
| Sequencer flow, worst setup and hold slack, 5% derate | at least 0 ns | 0.156 ns | fast Liberty | routed sequencer | met |
| Sequencer flow, routing and DRC violations | 0 | 0 | none | routed sequencer | met |

The channel's configuration ends SIGNOFF OPEN, because one planted fault (tail_clamp, below) is not
caught and stands in signoff/pending. The three drawn blocks end SIGNOFF PASS.

Four rows of our own guard the wake-up measurement, and one the error model.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Error model's correlation gain at 1 GHz | at least 15 V/V | 20.0 V/V | ss_hot | met |
| Common modes settled ahead of the READY time of the counts | at least 0 ns | 31.7 ns | ss_hot | met |
| Third and fourth windows after READY agree | at most 1% | 0.007% | ss_hot | met |
| O common mode at READY against its settled value | within 10 mV | 5.4 mV | ff_hot | met |
| First window after READY against settled, after a supply ramp from either rail | at most 5% | 3.93% | ss_hot | met |

The first-window error grew from 1.4% on the previous schematic to 3.9% at ss_hot here. The first
window follows a long reset, while the fourth, which stands for settled gain, follows a reset of only
5 ns, in which the O common mode does not quite recover. With a 30 ns reset before the fourth window
(the CI run's wake deck at ss_hot, edited by hand and run once) the two agreed within 0.07%. So the
3.9% is the window-to-window memory of a 5 ns reset rather than the wake-up, and the bench keeps the
stricter comparison.

Each drawn block also has a configuration of its own (kind analog), with zero DRC errors in Magic and
KLayout, an LVS match in netgen, and one row on its extracted netlist alone. These come from `signoff
run` on signoff/glecor_gm.toml, glecor_quad.toml and glecor_integ.toml, all SIGNOFF PASS.

| Block | Area | Wiring capacitance | Own row | Limit | Worst | Corner |
|---|---|---|---|---|---|---|
| glecor_gm | 9754 um2 | 1192 fF | gm_eff into the quad's drains at 1 GHz | at least 5 mS | 5.85 mS | ff_hot |
| glecor_quad | 4042 um2 | 370 fF | commutated current gain at 1 GHz | at least 0.5 | 0.561 | ff_hot |
| glecor_integ | 31909 um2 | 1645 fF | common-mode loop phase margin | at least 45 deg | 65.4 deg | tt |

The corr bench prints the operating points for the review. Just before the first window at ss_cold,
X sits at 0.79 V, S at 1.05 V, D at 0.36 V and the O common mode at 0.83 V, with 0.170 V across the
lower tail device and 0.222 V across the integrator's sinks.

In the sleep bench the sequencer is the flow's routed netlist in the kit's cells (`make gates`,
bench/macro_gates.inc), on the macro's own supply and with the same kit buffers on its outputs, while
CLK runs at 100 MHz, PD is high and IREF is 0 A. Its flops start unknown, and PD clears them when it
rises at 1 ns. A 0 V source in its supply line prints its own share (seq_ua), so idd_ua is still the
whole macro's current. The figures are from the CI run above.

| Corner | Whole macro | Sequencer |
|---|---|---|
| tt | 0.73 uA | 0.72 uA |
| ss_cold | 0.62 uA | 0.62 uA |
| ss_hot | 0.66 uA | 0.64 uA |
| ff_hot | 2.10 uA | 0.87 uA |

The sequencer's share follows the supply as the charge of about 4 fF at 100 MHz would, so it is the
clock toggling the clock gate, which CLK reaches directly. EN, READY and RSTI read 0, 0
and VDD at the end of every run. The rest of the macro leaks 1.2 uA at ff_hot and at most 0.02 uA at
the other corners. The bench steps at 50 ps at most (doc/failures.md has why).

Each block's shortest bench was also run once at the five crossings of the specification's ranges,
outside CI, on the extracted core (`make crossings`, written to doc/crossings.md). Every figure holds
there. The lowest gain is 20.4 V/V and the lowest flatness -1.96 dB, both at ff, 1.98 V, 85 C with
high R and C; the lowest compression point is 37.6 mV, with fast devices at 1.62 V and 85 C; and the
transconductor's own row comes within 2% of its 5 mS there (5.10 mS).

The noise figure is a .noise estimate with the switches held static, since ngspice has no periodic
noise analysis. Every part of the specification is built. The unmet stretch row and the uncaught
planted fault are listed, with their reasons, in signoff/pending, which CI prints.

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

These figures come from the model bench in the CI run of commit 0a9f50f, which printed the same
figures as the runs of `signoff sim signoff/glecor.toml model --corner C` made while the model was
built. The transistor gain and delay are the two 1 GHz windows of the channel on the extracted
core that the bench runs itself; every other figure is the model's.

| Corner | Model gain | Transistors | Error | Y_D at 1 GHz | h_D(0)/h_D | C_eff | tau | t_reset, t_out | eta | I_os | Noise | Delay, model and transistors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27.0 V/V | 26.0 V/V | +0.31 dB | 6.59 mS | 1.082 | 3.10 pF | 512 ns | 0.38, 0.84 ns | 0.9999 | -0.031 uA | 11.4 nV/rtHz | 362, 375 ps |
| ss_cold | 24.3 V/V | 23.8 V/V | +0.18 dB | 6.60 mS | 1.070 | 3.44 pF | 545 ns | 0.26, 0.79 ns | 0.9997 | -0.045 uA | 11.3 nV/rtHz | 278, 291 ps |
| ss_hot | 20.0 V/V | 19.7 V/V | +0.17 dB | 5.50 mS | 1.087 | 3.48 pF | 573 ns | 0.43, 0.93 ns | 0.9998 | -0.036 uA | 17.1 nV/rtHz | 292, 305 ps |
| ff_hot | 26.4 V/V | 24.9 V/V | +0.52 dB | 5.79 mS | 1.102 | 2.80 pF | 454 ns | 0.47, 0.94 ns | 0.9999 | -0.017 uA | 14.0 nV/rtHz | 401, 415 ps |

The model's flatness (1 GHz against 100 MHz) is -1.19 dB at tt and -1.99 dB at ss_hot, against
-1.68 and -2.29 dB on the transistors in the corr bench. One bench run takes about a minute at tt.

The model reads high by 0.2 to 0.5 dB and its delay is 13 to 14 ps early at every corner. In a metered
copy of the two tt windows, run once by hand, the transistors' mean current into D was 4.3% above
(2/pi) |Y_D| eta and 3.7% below it with the share h_D. The rest is the commutation's own dynamics: at
every edge the gate lines kick the S nodes through the switches' gate capacitance and the switches' gm
changes with it, which neither a static AC run nor a quasi-static steering function can see. The model
also leaves out the quad's charge pumping and the sources' mismatch, which average out with the
template running, compression (10 mV is well inside the 1 dB point), and the noise of harmonics of the
template folding down. The noise estimate is static too, so its density at 1 GHz (32 nV/rtHz at tt)
mostly measures the followers' noise through the integrator's 1/(jw C) and is not used.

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
either side, so the profile has a centre lobe where TPL leads the echo by 120 ps (+22.9 mV at tt) and
two larger lobes of the other sign beside it. The largest is -50.5 mV at -455 ps, which is where the
command reports the peak.

## The drawn core

<img src="doc/glecor_gm.png" width="260"> <img src="doc/glecor_quad.png" width="260"> <img src="doc/glecor_integ.png" width="260">

`make layout` draws the transconductor, the quad and the integrator into build/gds with one gdstk
script a block (layout/glecor_gm.py, glecor_quad.py, glecor_integ.py). Every device cell is the kit's
own, drawn by Magic's generators in batch (layout/kit.py), and the scripts read every size from the
schematic, so a new run of `python -m glecor.size` redraws without an edit. The input pair, its tails
and cascodes and the loads of the transconductor are ABBA rows with dummies at both ends, the input
capacitors a 2 by 2 cross, and the degeneration resistors mirror images about the pair. The four
switches form a 2 by 2 cross with the drains on the diagonals, the two sources an ABBA row around the
diode, and Cc a 2 by 2 cross. The integrator's sinks and sources are common-centroid rows with
dummies, its eight capacitor units a checkerboard between two dummy columns, and the reset gate sits
on the array's centre line. `make pictures` renders the pictures above with KLayout.

Magic gives every gate finger an instance of its own, 750 transistors for the 118 of the schematic,
which made one corr run at tt take 3 min 56 s instead of 35 s. `make merged` takes the extraction that
`signoff extract` writes and merges the parallel fingers of each device into one instance with nf
fingers and summed junctions, keeping every parasitic capacitor (glecor/merge.py). The channel's
configuration simulates that netlist (`extracted` in signoff/glecor.toml), and the sign-off command
matches it against the schematic and against Magic's capacitance before it does. At tt the corr bench
gave 26.05 V/V and -1.675 dB on the merged netlist in 49 s, against 26.11 V/V and -1.657 dB on Magic's
own in 3 min 56 s (`signoff sim signoff/glecor.toml corr --corner tt`, both timed with `time`). The
blocks' own configurations simulate Magic's extraction as it is.

On this machine one window run of the channel (20 ns of reset with the template running, then the
20 ns window) took 17.5 s of CPU time at tt on the previous schematic (`python3 -m glecor.run offset`,
timed with /usr/bin/time); it was not timed again on the extracted core. The CI run of commit 0a9f50f
(`.ci/run` on a clean clone with an empty HOME) took 1438 s of wall time on 8 cores, 1023 s of it in
the channel's sign-off spec check and 209 s in its planted faults.

## Planted faults

Each planted fault is a patch in tests/faults that the sign-off command applies to a copy of the
project, rebuilding what it touches, and then reruns the row or check that should catch it. The
figures are from the CI run of commit 0a9f50f.

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| quad_drain | one switch's drain crossed in the quad's layout script | LVS of glecor_quad | port DP lacks a source or drain |
| template_phase | the switches on SN of the quad on the other template phase, in schematic and layout | corr_gain | 0.24 to 1.57 V/V |
| ready_early | the sequencer's wait counter stops at 2, so READY rises one or two cycles early | logic_bench | 9203 mismatches |
| tail_clamp | the transconductor's tail mirror without its power-down clamp (XMS1), in schematic and layout | not caught | sleep_current 2.106 uA at ff_hot |

The template phase fault also moves the model. In a run of `signoff run signoff/glecor.toml --only
faults` on commit df9bfdc, where the fault was held to the model's own row model_gain, the model's gain
fell to 0.0019, 0.010 and 0.0033 V/V at tt, ss_cold and ss_hot, against 27.0, 24.3 and 20.0 V/V
without it, and at ff_hot the model's fit stopped because the integrator rails in a held phase. A
stopped bench is no catch, so the fault is held to the transistors' gain instead.

The tail clamp is not caught, and the case stays in, listed in signoff/pending. With XMS1 left out the
tail mirror's gate floats up to about 0.3 V in power-down and the tail conducts in subthreshold, but it
sits under the input pair, whose gates stay at VSS through the clamped reference (XMS2), and under the
loads, which are clamped off. The macro then drew 0.730, 0.620, 0.658 and 2.106 uA at tt, ss_cold,
ss_hot and ff_hot, against 0.730, 0.620, 0.657 and 2.095 uA without the fault. The design keeps
its clamps.

## The sequencer

glecor_seq (rtl/glecor_seq.sv) wakes the channel from power-down. PD clears it at once and stops its
flops' clock at the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), while CLK may keep running. After PD
falls, a two-flop synchroniser releases the state and EN rises on the third clock edge. The sequencer
then waits CNT_BIAS cycles for the bias and CNT_CM cycles with the integrator held in reset, and
raises READY. A count of 0 waits one cycle, like a count of 1. With CNT_BIAS = 4 and CNT_CM = 6, for
example, READY rises on the 13th edge, 120 to 130 ns after PD falls at 100 MHz.

| Port | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz clock |
| PD | in | power-down, asynchronous, active high |
| RSTW | in | window reset, passed to RSTI once READY is high |
| CNT_BIAS[4:0] | in | bias wait in cycles, static |
| CNT_CM[4:0] | in | common-mode wait in cycles, static |
| EN | out | enables the bias and the template drivers |
| RSTI | out | integrator reset, high until READY and then equal to RSTW |
| READY | out | the channel can integrate |

The logic bench (bench/glecor_seq_tb.sv) runs the RTL in Icarus with the kit's functional cell
models, as d_cosim does, and compares EN, RSTI and READY twice a cycle with a cycle model written from
the description above (bench/glecor_seq_ref.sv). It wakes the sequencer through READY for all 1024
pairs of counts, and then raises PD after every number of cycles from 0 to 70, which covers the
synchroniser, both waits and READY, for the four extreme pairs, two small ones and 24 pairs from a
fixed seed. RSTW toggles at random throughout. It also fails on any fall of RSTI before READY and on
any edge of the gated clock while PD is high. The reset test (bench/glecor_seq_reset_tb.sv) starts
with every input and flop unknown, raises PD and samples the outputs every nanosecond through three
wakes, counting each X or Z. `make logic` runs both through `python3 -m glecor.logic`. The planted
fault tests/faults/ready_early.patch stops the wait counter at 2, so READY comes one or two cycles
early. On a copy of the project with the patch applied the bench reported 9203 failures.

`make flow` takes glecor_seq through the stock OpenROAD flow for sky130hd (flow/config.mk and
flow/constraint.sdc, run by `python3 -m glecor.flow`, about one minute on two cores). The clock is
100 MHz with 0.2 ns of setup and 0.05 ns of hold uncertainty, ports have 2 ns budgets, and PD is
bounded to 5 ns as an asynchronous input. Every check carries a 5% derate each way. The flow repairs
at a slow corner (ss, 1.60 V, 100 C) and a fast one (ff, 1.95 V, -40 C), the nearest of the kit's
views outside 1.62 to 1.98 V and 0 to 85 C, with 0.1 ns of setup and hold margin. The script then
times the routed netlist with its extracted parasitics in OpenSTA, once for each corner with that
corner's Liberty alone. It counts as violations the detailed router's DRC, the antenna check after
routing (nets and pins) and the flow's final slew, capacitance and fanout counts.

The routed netlist lands in build/flow/results/sky130hd/glecor_seq/base/6_final.v. It is written
without power pins and without the physical cells (46 taps, 391 fillers and no decaps), has no assign
statements, and holds 76 kit cells: the clock gate, ten dfrtp_1 flops, a clock tree of three clkbuf_8
and a clkinv_1 dummy load, fifteen port buffers (clkdlybuf4s15_1), one conb_1 tying the
synchroniser's input high, and the logic between them.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Logic bench, mismatches against the model | 0 | 0 of 320753 checks | CI run of commit 0a9f50f |
| Reset test, unknown outputs | 0 | 0 of 7371 samples | same run |
| Flow, worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.156 ns | same run |
| Flow, routing and DRC violations | 0 | 0 | same run |

The flow bench in the same run printed these slacks for each corner.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 3.874 ns | 0.625 ns |
| fast | 4.559 ns | 0.156 ns |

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

Run the tests, the sizing check and the whole sign-off, and write the datasheet from it:

    make test

CI runs exactly this through `.ci/run`, which stays under 30 minutes on 8 cores (1438 s for commit
0a9f50f).

Other targets: `make tables` sweeps the kit's FETs and the unit inverter into build/tables,
`python -m glecor.size` sets the sizes in cir/ from gm/ID targets and the template drivers' taper from
the inverter table, printing the fT of each signal-path device (CI checks that it changes nothing),
`make corr FREQ=1e9 AMP=10m` prints the correlation gain, `make wake` prints the time from power-down
release to READY, `make logic` and `make flow` run the sequencer's benches and its flow, and `make
sim BENCH=corr CORNER=ss_hot` runs one bench at one corner through `signoff sim`. `make model`
(CORNER=tt by default) fits the error model from its own block runs and writes a range profile, and
`make datasheet` writes doc/datasheet.md and its plots from the last sign-off run, running the
sign-off first on a fresh checkout. `make gates` converts the flow's gate netlist of the sequencer (FLOW_NETLIST, by
default the stock flow's 6_final.v under build/flow) into the subcircuit glecor_seq_gates in
build/seq, which the sleep bench includes, and `make seq-yosys` writes a Yosys netlist that can stand
in for it (`make gates FLOW_NETLIST=build/seq_yosys/glecor_seq.v`). `make layout` draws the core,
`make merged` extracts it, and `make pex` runs the sign-off command on the three drawn blocks and on
the channel. Two records run outside CI: `make crossings` writes doc/crossings.md, and `make
offset-breakdown` splits one mismatch sample's offset by term (the split is in doc/design_review.rst).

## Layout of the project

| Folder | Contents |
|---|---|
| cir/ | one SPICE subcircuit a leaf, and glecor_channel.spice joining them |
| layout/ | the gdstk scripts of the drawn blocks, the kit's generators through Magic, the picture script |
| rtl/ | glecor_seq.sv, the wake-up sequencer |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| bench/ | the ngspice decks that signoff runs, and the sequencer's Icarus benches |
| glecor/ | tables, sizing, measurements and the command benches, in Python |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table, the design failures, the crossing runs, the model's pictures and the layout pictures |
| tests/ | pytest cases for the measurement, model, sizing, netlist, flow and datasheet code; inputs in tests/cases; planted faults in tests/faults |

The specification also names scipy. The error model needs only numpy and matplotlib, so scipy is not
installed.
