# eurus-quadra

eurus-quadra is a 5.00 to 5.20 GHz quadrature LC PLL on IHP SG13G2 with the 1.2 V sg13_lv devices. It is the clock IP of the quarter-rate transmitter of a 20.0 to 20.8 Gb/s serial link, and delivers four phases (I, Q, Ib, Qb) from a 156.25 to 162.5 MHz reference with an integer N of 32. Its oscillator is the capacitively coupled, enhanced-swing Colpitts quadrature VCO of F. Zhao and F. F. Dai, "A 0.6-V Quadrature VCO With Enhanced Swing and Optimized Capacitive Coupling for Phase Noise Reduction" (Sections II-A to II-E), carried from 0.6 V to a 1.14 to 1.26 V supply.

```
 ref ──┬──────────────► PFD ─UP/DN─► CP ──► LPF (R1 C1 C2, R3) ─── vctrl ──┐
       │                 ▲            ▲ icp[3:0]   ▲ preset                 ▼
       │   div ──────────┘            │            │         band[2:0] ► QVCO (I core, Q core)
       │    ▲                         │            │         vb[2:0]   ►   │ I± drives the divider,
       │  TSPC /16 ◄─ C2C ◄─ CML /2 ◄─┼────────────┼───────────────────────┤ Q± an identical dummy
       │                              │            │                       ▼
       └─► logic (ref/2) ─────────────┴────────────┘         4 x CML-to-CMOS buffer ► I Q Ib Qb
           sequencer, band search, gain set, lock, LOL, registers
 beta-multiplier bias ► tails, QVCO bias DAC, pump reference
```

## Results

The table gives the figure of each row at each corner from the last run of its bench (`signoff sim` of the project's benches, the same benches that `signoff run signoff/eurus_quadra.toml` runs in CI). Transistor figures come from schematic simulation of the SPICE blocks in spice/ with estimated wire loads, because no block is drawn yet. Loop figures marked model come from the Python model in model/, fed by schematic block runs at the same corner. Jitter and phase noise are estimates from simulated sensitivities and device noise. A figure marked open is not met or not built, and is listed in signoff/pending.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band | at most 5.00 GHz | 4.768 | 4.677 | 4.895 | qvco_tune, schematic | met |
| Highest frequency of the highest band | at least 5.20 GHz | 5.403 | 5.286 | 5.523 | qvco_tune, schematic | met |
| Band overlap | at least 30% of a step | 102.3 | 39.3 | 128.6 | qvco_tune, schematic | met |
| Device stress on the tank nodes | at most 1.65 V | 1.943 | 1.788 | 2.089 | qvco_tune, schematic | open |
| Whole transistor loop, phase error | at most 25 ps | 18.32 | 22.40 | 3.20 | loop, schematic | met |
| Whole transistor loop, frequency error | at most 20 ppm | 29.6 | 29.3 | 41.3 | loop, schematic | open |
| Settling run, phase error | at most 25 ps | 8.91 | 13.63 | 15.32 | pll_settle, schematic and Verilog-A QVCO | met |
| Settling run, frequency error | at most 20 ppm | 3.62 | 7.64 | 1.43 | pll_settle, schematic and Verilog-A QVCO | met |
| Ten-cycle run, cycles per divided period (-40, +40 ps) | exactly 32 | 32, 32 | 32, 32 | 32, 32 | pll_ten, schematic | met |
| Ten-cycle run, correction sign (-40, +40 ps) | right | 1, 1 | 1, 1 | 1, 1 | pll_ten, schematic | met |
| Reference spur | at most -40 dBc | -72.1 | -67.0 | -72.4 | cp_spur, schematic | met |
| Bandwidth over the bands in use | 2.5 to 6 MHz | 3.17 to 3.85 | 2.59 to 3.13 | 3.72 to 5.36 | model | met |
| Phase margin | at least 50 deg | 56.8 | 59.4 | 51.5 | model | met |
| Integrated jitter, 10 kHz to 100 MHz (estimate) | at most 1.5 ps | 0.333 | 0.352 | 0.568 | model | met |
| QVCO phase noise at 1 MHz (estimate, stretch) | at most -110 dBc/Hz | -99.0 | -100.4 | -91.9 | model | open |
| Model against the transistor loop | at most 20% | 46.9 | 86.7 | 37.6 | loop | open |
| Power, buffers loaded | at most 36 mW | 21.07 | | | loop, schematic | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, Icarus | met |
| Quadrature error, wrong sense, logic flow | | | | | see below | open |

The settling run and the ten-cycle run figures come from the clean-clone CI run of this version (`bash .ci/run`), the others from the benches' last runs named in doc/datasheet.md. The quadrature start bench (qvco_start) is built but its 15 samples are not run, because the bias takes about 300 ns to start and each sample costs about 25 CPU minutes. The logic's OpenROAD flow, the drawn QVCO core and the coupling sweep are not built. doc/datasheet.md gives every figure with its run.

## Use

Two commands serve a fresh machine. The first runs the main job, the whole transistor loop at the typical corner. The second runs the tests, rebuilds the logic bench's fits and runs the whole sign-off, which is what CI does.

```
python3 -m pip install -r requirements.txt && make loop CORNER=tt
python3 -m pip install -r requirements.txt && make check
```

The project needs these tools on the PATH: ngspice 45, OpenVAF, Icarus Verilog, Yosys, and `signoff`, the sign-off command of this machine. `signoff run` prints one verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The PDK is taken from $PDK_ROOT (ihp-sg13g2).

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: the leaf blocks, then clockgen.sp and pll.sp above them |
| rtl/ | Calibration logic (SystemVerilog) and its generated pump table |
| tb/ | Logic bench with real-number block models and their generated fits |
| model/ | Loop model, gain set, noise estimate and jitter integration (Python) |
| bench/ | Sign-off benches, block benches and the fit and crossing runs |
| veriloga/ | The behavioural QVCO of the settling run |
| tools/ | Waveform measurements, deck pieces, calibration codes and the pump table |
| tests/ | Tests of the measurements, the model and the logic, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | The locked limits, the configuration and the pending list |
| doc/ | Datasheet, design review and design failures |
