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
            degeneration, split     sources, four       3 pF MIM a side,         followers,
            self-biased load)       PMOS switches)      reset gate, CMFB)        100 uA)
TPL -> glecor_tdrv -> LOP,LON (gated by EN and READY)
IREF -> glecor_bias -> 20 uA to every block, ENB
PD, CLK, RSTW, CNT_BIAS, CNT_CM -> glecor_seq (RTL, clock gate) -> EN, RSTI, READY
```

## Results

Every figure comes from `signoff run signoff/glecor.toml` on this commit, on the schematic with estimated
wire loads (no block is drawn yet), at the four corners of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V,
0 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). The
worst corner is named.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Correlation gain at 1 GHz, macro with sequencer, typical | at least 15 V/V | 23.1 V/V | tt | met |
| Correlation gain at 1 GHz, macro with sequencer | at least 15 V/V | 17.8 V/V | ss_hot | met |
| Correlation gain at 1 GHz, 10 mV, 20 ns | at least 15 V/V | 18.1 V/V | ss_hot | met |
| Gain at 1 GHz against 100 MHz | within 3 dB | -1.31 dB | ss_hot | met |
| Input at 1 dB compression, 1 GHz | at least 25 mV | 49.6 mV | tt, ss_cold | met |
| Power-down release to READY | at most 500 ns | 305.3 ns | ss_cold | met |
| First window after READY against settled | at most 5% | 1.40% | ss_hot | met |
| Zero-input output, mean and 3 sigma of 30 samples | within 60 mV | -33.6 mV | tt, 0 C | met |
| Active power | at most 10 mW | 8.54 mW | tt | met |
| Power-down supply current | at most 10 uA | 1.34 uA | ff_hot | met, sequencer still in d_cosim |
| Integrator common-mode loop phase margin | at least 45 deg | 74.3 deg | tt | met |
| Transconductor load loop phase margin | at least 45 deg | 92.6 deg | ss_cold | met |
| Common modes settled after a supply ramp, from either rail | at most 400 ns | 247.2 ns | ss_hot | met |
| Input-referred noise at 500 MHz (stretch) | at most 4 nV/rtHz | 19.6 nV/rtHz | ss_hot | missed |
| Error model against transistors | within 1 dB | not built | | pending |
| Sequencer bench, reset test, flow | | not built | | pending |

Three rows of our own guard the wake-up measurement.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Common modes settled ahead of the READY time of the counts | at least 0 ns | 52.8 ns | ss_hot | met |
| Third and fourth windows after READY agree | at most 1% | 0.004% | ss_hot | met |
| O common mode at READY against its settled value | within 10 mV | 18.1 mV | ff_hot | missed, first attempt |

The corr bench prints the operating points for the review. Just before the first window at ss_cold,
X sits at 0.79 V, S at 1.05 V, D at 0.36 V and the O common mode at 0.84 V, with 0.170 V across the
lower tail device and 0.221 V across the integrator's sinks.

The noise figure is a .noise estimate with the switches held static, since ngspice has no periodic
noise analysis. Every unmet row and every part not built yet is listed, with its reason, in
signoff/pending, which CI prints.

On this machine one window run of the channel (20 ns of reset with the template running, then the
20 ns window) takes 17.5 s of CPU time at tt on the schematic (`python3 -m glecor.run offset`, timed with
/usr/bin/time). The whole CI run (`.ci/run` on a clean clone with an empty HOME) took 710 s and 918 s
of wall time in two runs on 8 cores, 667 s and 883 s of them in the sign-off spec check.

## Using it

The project needs ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, the SKY130 PDK
under `$PDK_ROOT`, GNU make, Python 3.11 with numpy and pytest, and the sign-off command `signoff`.
The last line that `signoff` prints is the verdict, and only SIGNOFF PASS is signed off.

Run the whole macro at typical, waking from power-down and correlating two windows:

    make typ

Run the tests, the sizing check and the whole sign-off:

    make test

Other targets: `make tables` sweeps the kit's FETs into build/tables, `python -m glecor.size` sets
the sizes in cir/ from gm/ID targets (CI checks that it changes nothing), `make corr FREQ=1e9 AMP=10m`
prints the correlation gain, `make wake` prints the time from power-down release to READY, and
`make sim BENCH=corr CORNER=ss_hot` runs one bench at one corner through `signoff sim`.

## Layout of the project

| Folder | Contents |
|---|---|
| cir/ | one SPICE subcircuit a leaf, and glecor_channel.spice joining them |
| rtl/ | glecor_seq.sv, the wake-up sequencer |
| bench/ | the ngspice decks that signoff runs |
| glecor/ | tables, sizing, measurements and the command benches, in Python |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |
| tests/ | pytest cases for the measurement and sizing code |

The specification also names scipy and gdstk. The error model and the layout that would import them
are not written yet, so neither is installed.
