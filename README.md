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

The table gives the figure of each row at each corner from the clean-clone CI run of de01e19 (`bash .ci/run`, which runs `make check` and `signoff run signoff/eurus_quadra.toml`). Transistor figures come from schematic simulation of the SPICE blocks in spice/ with estimated wire loads. The QVCO core is drawn, and the schematic writes its transistors as drawn and carries its extracted wiring as wire estimates, but no sign-off bench simulates its extraction yet. Loop figures marked model come from the Python model in model/, fed by schematic block runs at the same corner. Jitter and phase noise are estimates from simulated sensitivities and device noise (bench noise). A figure marked open is not met or not built, and is listed in signoff/pending.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band | at most 5.00 GHz | 4.793 | 4.668 | 4.923 | qvco_tune, schematic | met |
| Highest frequency of the highest band | at least 5.20 GHz | 5.388 | 5.266 | 5.507 | qvco_tune, schematic | met |
| Band overlap | at least 30% of a step | 71.0 | 47.7 | 92.2 | qvco_tune, schematic | met |
| Device stress on the tank nodes | at most 1.65 V | 1.492 | 1.439 | 1.531 | qvco_tune, schematic | met |
| Whole transistor loop, phase error | at most 25 ps | 11.91 | 21.88 | 4.80 | loop, schematic | met |
| Whole transistor loop, frequency error | at most 20 ppm | 3.21 | 5.43 | 6.15 | loop, schematic | met |
| Settling run, phase error | at most 25 ps | 3.29 | 2.17 | 6.66 | pll_settle, schematic and Verilog-A QVCO | met |
| Settling run, frequency error | at most 20 ppm | 3.29 | 3.51 | 4.28 | pll_settle, schematic and Verilog-A QVCO | met |
| Ten-cycle run, cycles per divided period (-40, +40 ps) | exactly 32 | 32, 32 | 32, 32 | 32, 32 | pll_ten, schematic | met |
| Ten-cycle run, correction sign (-40, +40 ps) | right | 1, 1 | 1, 1 | 1, 1 | pll_ten, schematic | met |
| Quadrature error, worst of 5 mismatch samples | at most 3 deg | 2.64 | 2.41 | 2.02 | qvco_start, schematic | met |
| Wrong quadrature sense, of 5 mismatch samples | 0 | 0 | 0 | 0 | qvco_start, schematic | met |
| Reference spur | at most -40 dBc | -64.7 | -59.9 | -69.0 | cp_spur, schematic | met |
| Bandwidth over the bands in use | 2.5 to 6 MHz | 4.01 to 4.78 | 3.19 to 4.27 | 3.81 to 5.16 | model | met |
| Phase margin | at least 50 deg | 66.7 | 67.1 | 66.1 | model | met |
| Integrated jitter, 10 kHz to 100 MHz (estimate) | at most 1.5 ps | 0.166 | 0.191 | 0.157 | noise, schematic | met |
| QVCO phase noise at 1 MHz (estimate, stretch) | at most -110 dBc/Hz | -116.1 | -113.6 | -116.4 | noise, schematic | met |
| Model against the transistor loop | at most 20% | 10.9 | 12.4 | 6.9 | loop | met |
| Power, buffers loaded | at most 36 mW | 31.65 | | | loop, schematic | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, Icarus | met |
| Logic setup, hold and route after the OpenROAD flow | 0 ns, 0 ns, 0 | | | | not built | open |

Every bench runs the codes that make fit finds on transistors by the logic's own rules (bias 6, 7 and 5, band 3, 1 and 5, pump 15, 11 and 12 at tt, ss and ff). Every row with a figure is met except the logic flow's, which is not built. The quadrature error came under 3 deg once the core's varactors and devices were written as eight instances each, which stopped one finger's length error from moving all 64 fingers of a varactor group, and the converters were rebuilt with a slicer on each leg. The bands meet range_low and range_high with the drawn core's wiring and with its transistors written as drawn, with 1.27% above 5.20 GHz at ss and 1.54% below 5.00 GHz at ff, not the 2% margins that the design review asks for. On the extracted core itself (end bands on the CI run's decks, outside CI) the bands reach 5.285 GHz at ss and 4.927 GHz at ff, 1.63% and 1.47% beyond the rows. The QVCO core is drawn (layout/qvco_core.tcl, clean in the kit's DRC deck and matched by LVS), but no sign-off bench simulates its extraction yet. The logic's OpenROAD flow and the coupling sweep are not built. The CI run takes 56 minutes on 8 cores (clean-clone CI run of 0c38f35). doc/datasheet.md gives every figure with its run.

## Use

Two commands serve a fresh machine. The first runs the main job, the whole transistor loop at the typical corner. The second runs the tests, rebuilds the logic bench's fits and runs the whole sign-off, which is what CI does.

```
python3 -m pip install -r requirements.txt && make loop CORNER=tt
python3 -m pip install -r requirements.txt && make check
```

The project needs these tools on the PATH: ngspice 45, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, Magic, Netgen, KLayout (and its Python module under $PYTHON_EXE), and `signoff`, the sign-off command of this machine. `make check` signs off two configurations: signoff/qvco_core.toml, the drawn QVCO core on its own (DRC, LVS, extraction and core_tune), and signoff/eurus_quadra.toml, the whole PLL. `signoff run` prints one verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The PDK is taken from $PDK_ROOT (ihp-sg13g2).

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
| layout/ | The QVCO core drawn in Magic Tcl from the kit's device generators (`make layout`, `make extracted`) |
| flow/ | The calibration logic's OpenROAD flow script and constraints (`make flow`) |
| signoff/ | The locked limits, the two configurations and the pending list |
| doc/ | Datasheet, design review, design failures and the layout picture |
