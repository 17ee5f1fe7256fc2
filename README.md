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

The run is `.ci/run` on a clean clone of commit 6992165 (2026-12-23), with an empty HOME. `signoff run signoff/gwasd2.toml` ended SIGNOFF OPEN with every built row met and only the unbuilt model and decimator rows failing, and `signoff run signoff/gwasd2_integrator1.toml` ended SIGNOFF PASS. Each figure is the worst over the corners where its row runs (tt, ss_cold and ff_hot). Figures marked "extracted" come from benches that simulate the Magic extraction of the drawn first integrator and OTA1 (capacitance only), with every other block on its transistor schematic and estimated wire loads. The model does not exist yet. The noise figures are estimates from `.noise` plus kT/C.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| ones density off 0.25 / 0.75 at -0.2 / +0.2 V | at most 0.02 | 0.0045 | tt, mode H, -0.2 V | extracted core |
| ones density off 0.5 + vin / 0.8 at -0.3, 0, +0.3 V | at most 0.02 | 0.0045 | tt, mode L, 0 V | extracted core |
| integrator headroom to either rail | at least 0.2 V | 0.635 V | ss_cold, mode L, +0.2 V | extracted core |
| start-up from adverse CMFB charge | at most 32 cycles | 10 cycles | ff_hot, mode L, +0.2 V | extracted core |
| analog power, mode L | at most 160 uW | 61.8 uW | tt | extracted core |
| analog power, mode H | at most 500 uW | 172.5 uW | tt | extracted core |
| OTA1 DC gain with its load | at least 60 dB | 67.5 dB | ff_hot, mode L | extracted OTA1 |
| OTA1 phase margin, least of phase 1 and 2 | at least 60 deg | 74.3 deg | ff_hot, mode H | extracted OTA1 |
| OTA1 common-mode phase margin | at least 45 deg | 82.5 deg | ss_cold, mode L | extracted OTA1 |
| OTA2 phase margin | at least 45 deg | 85.9 deg | ff_hot, mode H | schematic |
| OTA2 common-mode phase margin | at least 45 deg | 84.8 deg | tt, mode L | schematic |
| input noise, mode L, 0.5 to 500 Hz (estimate) | at most 20 uV | 15.4 uV | ff_hot | extracted OTA1 |
| input noise, mode H, 0.5 Hz to 4 kHz (estimate) | at most 30 uV | 18.9 uV | ff_hot | extracted OTA1 |
| first-integrator offset, 20 seeds | at most 6 mV | 3.02 mV | tt | extracted core |
| first-integrator offset, 20 seeds, core configuration | at most 6 mV | 3.02 mV | tt | extracted core |
| DRC, LVS, extraction and LEF of the drawn core | zero errors, match | passed | | layout |
| area of the drawn core (no limit) | | 48,999 um2 | | layout |
| model SNDR, mode L / mode H | at least 76 / 70 dB | not built | | |
| model against transistors | at most 0.015 | not built | | |
| decimator bench, reset test, flow and slack | | not built | | |

The OTA1 and noise rows simulate OTA1's own extraction inside a fixture of the integrator's network of unit capacitors and switches, which carries the core's extracted summing-node and output wiring (`benches/core_wiring.sp`).

The project's own rows:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| x1 swing from VCM, -0.3 and +0.3 V | at most 0.3 V | 0.177 V | tt, mode H, -0.3 V |
| x2 swing from VCM, -0.3 and +0.3 V | at most 0.3 V | 0.186 V | tt, mode H, +0.3 V |
| settled output common mode of either OTA off VCM | within 20 mV | -15.9 mV | ss_cold, mode H, -0.2 V |
| CMFB control nodes at their adverse rails at the start | within 0.1 V | 0 V | every corner |
| unit switch on-resistance, 0.7 to 1.1 V | at most 10 kohm | 5.12 kohm | ss_cold |
| dead time between phase groups | 3 to 30 ns | 4.51 ns (least), 6.38 ns (most) | ff_hot, ss_cold |
| lag of a delayed phase | at least 1 ns | 1.76 ns | ff_hot |
| comparator decision for 1 mV | at most 1.5 ns | 0.623 ns | ss_cold |
| bit settled before p2d rises, 10 uV | at least 0 ns | 7.4 ns | ff_hot |
| OTA1 / OTA2 phase margin at unity feedback in reset | at least 45 deg | 71.0 / 87.9 deg | ff_hot, mode H |

The stretch row of 10 uV mode-L noise is missed (15.4 uV at ff_hot). The planted C_I3 sign fault is caught by the x2 swing row (0.99 V with the fault at tt), and the planted array-unit fault by LVS of the core. The corner crossings and the mismatch spread at ss_cold and ff_hot are in `doc/crossings.rst` (`make crossings`, run once on commit 49a3128 with the extracted core). Every row that applies is met at the five crossings. OTA2's DC gain, which no row bounds, falls to 59.0 dB in mode L at ff and 85 C, and the 20 offset seeds give at most 3.06 mV at ss_cold and 2.49 mV at ff_hot. Everything that is not built or not met is listed in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, simulates the whole modulator on transistors at tt (mode L, 0.1 V differential by default, `VIN=` and `MODE=` to change), and prints its figures and its 256-cycle bitstream |
| `make test` | installs the Python packages and runs the project's tests (`python3 -m pytest -q tests`) |
| `make layout` | draws gwasd2_ota1 and gwasd2_integrator1 with Magic and writes their GDS and the core's LEF under `build/layout/` (every target above builds it too) |
| `make wiring` | extracts the drawn cells and writes `benches/core_wiring.sp`, the core's summing-node and output wiring for the small-signal decks |
| `make crossings` | runs each block's shortest bench at the five corner crossings and the 20-seed offset at ss_cold and ff_hot, and writes `doc/crossings.rst` (about 25 minutes on 8 cores, outside CI) |
| `make doc/core_layout.png` | renders the drawn core for the datasheet |

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, netgen, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow, KLayout and `signoff`. `signoff` is the project's sign-off tool: `signoff run signoff/gwasd2.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. CI (`.ci/run`) builds everything, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits on the SKY130 kit |
| `layout/` | the Magic script that draws the first integrator and OTA1 from the kit's device generators, and its common procedures |
| `benches/` | ngspice testbenches, one for each bench of `signoff/gwasd2.toml`, and the integrator networks that the small-signal decks share |
| `measure/` | the modulator measurement that runs after each whole-modulator transient, and the core-wiring extraction |
| `signoff/` | the locked limits and corners, the two configurations (`gwasd2.toml` of kind models, `gwasd2_integrator1.toml` of kind analog for the drawn core) and `pending` |
| `crossings/` | the corner crossings and the script that runs them |
| `tests/` | tests of the measurements and of the small-signal benches, and planted faults |
| `doc/` | datasheet, design review, design failures, corner crossings |

## Run times

The clean-clone `.ci/run` of commit 6992165 took 31 min 6 s on 8 cores. The two configurations ran side by side, `gwasd2.toml` on 6 cores (1,416 s on the rows, 437 s on the planted fault) and `gwasd2_integrator1.toml` on 2 (its 20 offset seeds took 482 s).

One whole-modulator transient of 256 cycles took 372 to 398 s in that run with the first integrator extracted, eight simulations running at once. On the schematic the same transients took 257 to 285 s. The extraction adds about 40 %, so a transient is over the 5-minute budget at tt and the run time stays in `signoff/pending`.

The time goes into the comparator's regeneration and the clock edges. A maximum step of a fortieth of a clock period in place of a hundredth saved about 5 %, and the print step saved nothing. Trapezoidal integration ran the first-cut blocks in about 3.5 minutes but flipped comparator decisions of up to 0.19 V, and with Gear integration a looser reltol (2e-3) or vntol (10 uV) brought wrong decisions back, so the deck keeps Gear at the default tolerances. ngspice's KLU solver was measured on full 256-cycle runs at the three corners (+0.2 V, mode H). On the schematic it saved about 17 % but changed 20 of 256 decisions at ss_cold and 14 at ff_hot. With the extracted core it saved nothing clear under load and changed 14 decisions at tt and 4 at ss_cold. It is not used, because the figures would then depend on the solver.
