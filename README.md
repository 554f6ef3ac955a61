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

The table gives the figure of each row at each corner from the clean-clone CI run of ee21606 (`bash .ci/run`, which runs `make check` and `signoff run signoff/eurus_quadra.toml`). Transistor figures come from schematic simulation of the SPICE blocks in spice/ with estimated wire loads. The QVCO core is drawn, but no bench simulates its extraction yet. Loop figures marked model come from the Python model in model/, fed by schematic block runs at the same corner. Jitter and phase noise are estimates from simulated sensitivities and device noise (bench noise). A figure marked open is not met or not built, and is listed in signoff/pending.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band | at most 5.00 GHz | 4.756 | 4.678 | 4.896 | qvco_tune, schematic | met |
| Highest frequency of the highest band | at least 5.20 GHz | 5.395 | 5.286 | 5.525 | qvco_tune, schematic | met |
| Band overlap | at least 30% of a step | 112.7 | 38.4 | 128.5 | qvco_tune, schematic | met |
| Device stress on the tank nodes | at most 1.65 V | 1.797 | 1.668 | 1.915 | qvco_tune, schematic | open |
| Whole transistor loop, phase error | at most 25 ps | 6.71 | 21.91 | 2.41 | loop, schematic | met |
| Whole transistor loop, frequency error | at most 20 ppm | 16.72 | 8.68 | 4.05 | loop, schematic | met |
| Settling run, phase error | at most 25 ps | 11.60 | 3.57 | 13.71 | pll_settle, schematic and Verilog-A QVCO | met |
| Settling run, frequency error | at most 20 ppm | 4.91 | 4.25 | 7.10 | pll_settle, schematic and Verilog-A QVCO | met |
| Ten-cycle run, cycles per divided period (-40, +40 ps) | exactly 32 | 32, 32 | 32, 32 | 32, 32 | pll_ten, schematic | met |
| Ten-cycle run, correction sign (-40, +40 ps) | right | 1, 1 | 1, 1 | 1, 1 | pll_ten, schematic | met |
| Quadrature error, worst of 5 mismatch samples | at most 3 deg | 7.58 | 8.60 | 6.20 | qvco_start, schematic | open |
| Wrong quadrature sense, of 5 mismatch samples | 0 | 0 | 0 | 0 | qvco_start, schematic | met |
| Reference spur | at most -40 dBc | -64.2 | -61.8 | -66.4 | cp_spur, schematic | met |
| Bandwidth over the bands in use | 2.5 to 6 MHz | 3.37 to 4.51 | 2.63 to 3.34 | 3.90 to 5.71 | model | met |
| Phase margin | at least 50 deg | 65.7 | 69.4 | 62.5 | model | met |
| Integrated jitter, 10 kHz to 100 MHz (estimate) | at most 1.5 ps | 0.708 | 0.461 | 0.537 | noise, schematic | met |
| QVCO phase noise at 1 MHz (estimate, stretch) | at most -110 dBc/Hz | -90.6 | -96.4 | -91.6 | noise, schematic | open |
| Model against the transistor loop | at most 20% | 10.4 | 6.0 | 10.7 | loop | met |
| Power, buffers loaded | at most 36 mW | 21.39 | | | loop, schematic | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, Icarus | met |
| Logic setup, hold and route after the OpenROAD flow | 0 ns, 0 ns, 0 | | | | not built | open |

Every bench runs the codes that make fit finds on transistors by the logic's own rules (bias 3, 5 and 3, band 2, 1 and 4, pump 4, 8 and 7 at tt, ss and ff). The quadrature error is not met: the tanks alone leave up to 2.2 deg and the four CML-to-CMOS converters add up to 3.9 ps of delay skew, and five fixed mismatch seeds a corner give a new draw whenever a device is added in front of the QVCO in the deck. The stress row is set by the bank switches, whose off plates sit at vdd. The QVCO core is drawn (layout/qvco_core.tcl, clean in the kit's DRC deck and matched by LVS), but its drawn wiring lowers the bands by 3 to 5.5%, so the bands must be re-centred before its extraction replaces the schematic in the benches. The logic's OpenROAD flow and the coupling sweep are not built. The CI run takes 54 minutes on 8 cores. doc/datasheet.md gives every figure with its run.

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
| layout/ | The QVCO core drawn in Magic Tcl from the kit's device generators (`make layout`) |
| signoff/ | The locked limits, the configuration and the pending list |
| doc/ | Datasheet, design review, design failures and the layout picture |
