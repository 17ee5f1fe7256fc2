# gwasd2

gwasd2 is the biopotential ADC of a wearable ECG/EMG patch chip on SKY130. It is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator that sits behind the patch's instrumentation amplifier, and a sinc3 decimator follows it. Its main figure is 20 uV rms in-band input noise in the 500 Hz mode.

```
              vrefp vrefn (DAC)            vrefp vrefn (DAC)
                    |                            |
 vinp ---+   +------+---------+   x1   +--------+--------+   x2   +--------------+
         +---| integrator 1   |--------| integrator 2    |--------| comparator   |--- bit
 vinn ---+   | OTA1, Cs1, CI1 |        | OTA2, C_I2,     |        | StrongARM,   |
             | non-delaying   |        | C_I3, C_F2,     |        | SR latch,    |
             +------+---------+        | delaying        |        | DAC gating   |
                    ^                  +--------+--------+        +------+-------+
                    |                           ^                        |
                    +---------------------------+---- dp dpb dn dnb -----+
 clk ---> gwasd2_clock (p1, p2, p1d, p2d and complements) ---> every switch
 ibias, mode ---> gwasd2_bias (1x / 3x) ---> OTA1, OTA2
```

The loop is the generic second-order topology with G1 = G2 = G3 = 0.4. Both DAC paths subtract, so C_I3 is cross-coupled. Full scale is 0.4 V differential about VCM = 0.9 V, and the ones density is 0.5 + vin / 0.8.

| Mode | `mode` | fs | OSR | Band | OTA bias |
|---|---|---|---|---|---|
| L | 0 | 256 kHz | 256 | 0.5 to 500 Hz | 1x |
| H | 1 | 1.024 MHz | 128 | 0.5 Hz to 4 kHz | 3x |

## Results

The run is `.ci/run` on a clean clone of commit c94627e (2026-12-23), whose `signoff run signoff/gwasd2.toml` ended SIGNOFF OPEN with every built row met. Each figure is the worst over the corners where its row runs (tt, ss_cold and ff_hot), from the transistor schematics with estimated wire loads. Nothing is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet. The noise figures are estimates from `.noise` plus kT/C.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| ones density off 0.25 / 0.75 at -0.2 / +0.2 V | at most 0.02 | 0.0045 | ss_cold, mode H, -0.2 V |
| ones density off 0.5 + vin / 0.8 at -0.3, 0, +0.3 V | at most 0.02 | 0.0045 | tt, mode L, 0 V |
| integrator headroom to either rail | at least 0.2 V | 0.647 V | ff_hot, mode H, +0.2 V |
| start-up from adverse CMFB charge | at most 32 cycles | 12 cycles | ss_cold, mode H, -0.2 V |
| analog power, mode L | at most 160 uW | 60.6 uW | tt |
| analog power, mode H | at most 500 uW | 168.3 uW | tt |
| OTA1 DC gain with its load | at least 60 dB | 67.3 dB | ff_hot, mode L |
| OTA1 phase margin, least of phase 1 and 2 | at least 60 deg | 69.9 deg | ff_hot, mode H |
| OTA1 common-mode phase margin | at least 45 deg | 62.6 deg | ss_cold, mode L |
| OTA2 phase margin | at least 45 deg | 85.7 deg | ff_hot, mode H |
| OTA2 common-mode phase margin | at least 45 deg | 85.0 deg | tt, mode L |
| input noise, mode L, 0.5 to 500 Hz (estimate) | at most 20 uV | 16.3 uV | ff_hot |
| input noise, mode H, 0.5 Hz to 4 kHz (estimate) | at most 30 uV | 20.1 uV | ff_hot |
| first-integrator offset, 20 seeds | at most 6 mV | 2.32 mV | tt |
| model SNDR, mode L / mode H | at least 76 / 70 dB | not built | |
| model against transistors | at most 0.015 | not built | |
| decimator bench, reset test, flow and slack | | not built | |

The project's own rows:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| x1 swing from VCM, +0.3 V | at most 0.3 V | 0.192 V | tt, mode H |
| x2 swing from VCM, +0.3 V | at most 0.3 V | 0.233 V | tt, mode H |
| CMFB control nodes at their adverse rails at the start | within 0.1 V | 0 V | every corner |
| unit switch on-resistance, 0.7 to 1.1 V | at most 10 kohm | 5.12 kohm | ss_cold |
| dead time between phase groups | 3 to 30 ns | 4.51 ns (least), 6.38 ns (most) | ff_hot, ss_cold |
| lag of a delayed phase | at least 1 ns | 1.76 ns | ff_hot |
| comparator decision for 1 mV | at most 1.5 ns | 0.648 ns | ss_cold |
| bit settled before p2d rises, 10 uV | at least 0 ns | 7.38 ns | ff_hot |
| OTA1 / OTA2 phase margin at unity feedback in reset | at least 45 deg | 68.5 / 87.7 deg | ff_hot, mode H |

The stretch row of 10 uV mode-L noise is missed (16.3 uV at ff_hot), and the planted C_I3 sign fault is caught by the x2 swing row (1.05 V with the fault in a run at tt). Everything that is not built or not met is listed in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, simulates the whole modulator on transistors at tt (mode L, 0.1 V differential by default, `VIN=` and `MODE=` to change), and prints its figures and its 256-cycle bitstream |
| `make test` | installs the Python packages and runs the project's tests (`python3 -m pytest -q tests`) |

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, netgen, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow, KLayout and `signoff`. `signoff` is the project's sign-off tool: `signoff run signoff/gwasd2.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. CI (`.ci/run`) builds everything, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits on the SKY130 kit |
| `benches/` | ngspice testbenches, one for each bench of `signoff/gwasd2.toml` |
| `measure/` | the modulator measurement that runs after each whole-modulator transient |
| `signoff/` | the locked limits and corners, the project's configuration and `pending` |
| `tests/` | tests of the measurement and of the small-signal benches, and planted faults |
| `doc/` | design review, design failures |

## Run times

A whole `.ci/run` on a clean clone of commit c94627e took 20 min 5 s on 8 cores, of which `signoff run` spent 898 s on the rows and 293 s on the planted fault. Each whole-modulator transient of 256 cycles took 287 to 315 s there, with eight running at once, and `make run` took 5 min 18 s on its own, set-up included. That is at the 5-minute budget for one transient at tt, not clearly under it.

The time goes into the comparator's regeneration and the clock edges. A maximum step of a fortieth of a clock period in place of a hundredth saved about 5 %, and the print step saved nothing. Trapezoidal integration ran the first-cut blocks in about 3.5 minutes but flipped comparator decisions of up to 0.19 V, and with Gear integration a looser reltol (2e-3) or vntol (10 uV) brought wrong decisions back, so the deck keeps Gear at the default tolerances. The run time is listed in `signoff/pending` until it is clearly under budget.
