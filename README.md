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

Figures from the transistor schematics, as printed by `signoff run signoff/gwasd2.toml` in the run named beside them. Nothing is drawn yet, so no figure is extracted, and the model does not exist yet. Noise figures are estimates from `.noise` plus kT/C.

RESULTS_TABLE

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

RUN_TIMES
