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

The table gives the figure of each row at each corner from the clean-clone CI run of 9ee93d2 (`bash .ci/run`, which runs `make check`, `signoff run signoff/qvco_core.toml` and `signoff run signoff/eurus_quadra.toml`), except the row of 20 mismatch samples, which comes from `make quadrature_tail` outside CI. The QVCO core is drawn, and every bench that holds it simulates its capacitance-only extraction (marked extracted). The other blocks are simulated from their SPICE schematics in spice/ with estimated wire loads. Loop figures marked model come from the Python model in model/, fed by block runs and the settled tuning table at the same corner. Jitter and phase noise are estimates from simulated sensitivities and device noise (bench noise). A figure marked open is not met, and is listed in signoff/pending.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band | at most 5.00 GHz | 4.793 | 4.664 | 4.920 | qvco_tune, extracted | met |
| Highest frequency of the highest band | at least 5.20 GHz | 5.399 | 5.274 | 5.517 | qvco_tune, extracted | met |
| Band overlap | at least 30% of a step | 57.7 | 36.5 | 81.9 | qvco_tune, extracted | met |
| Device stress on the tank nodes | at most 1.65 V | 1.436 | 1.384 | 1.486 | qvco_tune, extracted | met |
| Drawn core covers 5.00 to 5.20 GHz (cover margin) | at least 0 MHz | 198.84 | 74.09 | 80.34 | core_tune, extracted | met |
| Whole transistor loop, phase error | at most 25 ps | 10.67 | 23.14 | 4.38 | loop, extracted | met |
| Whole transistor loop, frequency error | at most 20 ppm | 11.16 | 1.55 | 5.90 | loop, extracted | met |
| Settling run, phase error | at most 25 ps | 6.33 | 0.72 | 16.04 | pll_settle, extracted core probe and Verilog-A QVCO | met |
| Settling run, frequency error | at most 20 ppm | 0.39 | 3.40 | 6.47 | pll_settle, extracted core probe and Verilog-A QVCO | met |
| Ten-cycle run, cycles per divided period (-40, +40 ps) | exactly 32 | 32, 32 | 32, 32 | 32, 32 | pll_ten, extracted | met |
| Ten-cycle run, correction sign (-40, +40 ps) | right | 1, 1 | 1, 1 | 1, 1 | pll_ten, extracted | met |
| Quadrature error, worst of 5 mismatch samples | at most 3 deg | 2.61 | 2.62 | 1.96 | qvco_start, extracted | met |
| Wrong quadrature sense, of 5 mismatch samples | 0 | 0 | 0 | 0 | qvco_start, extracted | met |
| Quadrature error, worst of 20 mismatch samples | at most 3 deg | 2.61 | 2.62 | 2.03 | quadrature_tail, extracted, outside CI | met |
| Reference spur | at most -40 dBc | -64.7 | -59.8 | -66.3 | cp_spur, extracted | met |
| Bandwidth over the bands in use | 2.5 to 6 MHz | 3.90 to 5.08 | 3.23 to 4.38 | 4.03 to 5.18 | model | met |
| Phase margin | at least 50 deg | 64.7 | 66.0 | 64.4 | model | met |
| Integrated jitter, 10 kHz to 100 MHz (estimate) | at most 1.5 ps | 0.180 | 0.197 | 0.157 | noise, extracted | met |
| QVCO phase noise at 1 MHz (estimate, stretch) | at most -110 dBc/Hz | -109.1 | -108.0 | -114.8 | noise, extracted | open |
| Model against the transistor loop | at most 20% | 18.5 | 14.4 | 15.2 | loop | met |
| Power, buffers loaded | at most 36 mW | 32.49 | | | loop, extracted | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, Icarus | met, one case listed as a miss |
| Logic setup and hold slack, route violations | at least 0 ns, 0 ns, at most 0 | 0.278, 0.112, 0 | | | flow, OpenROAD, slow and fast corners | met |

Every bench runs the codes that make fit finds on the extracted core from settled tuning runs by the logic's own rules, which equal the model's gain set at 5.12 GHz (bias 6, 7 and 4, band 2, 1 and 4, pump 11, 15 and 12 at tt, ss and ff). Every row is met except the stretch row of the phase noise: with the kicks run with hold high, as in lock, the core flicker's sensitivity converged and entered the estimate, where it leads at 1 MHz. The drawn core signs off on its own in signoff/qvco_core.toml (DRC clean, LVS matched, 60,044 um2), and every bench runs a reduced view of its extraction at the schematic's cost. The bands keep 1.42% above 5.20 GHz at ss and 1.60% below 5.00 GHz at ff on the extracted core, not the 2% margins that the design review asks for. The coupling sweep (`make coupling_sweep`, outside CI, on an earlier drawing of the core) shows 18.5 deg of quadrature error at m = 0.4 when one tank's resonance sits 1% low, so the quadrature row holds only while the coils match. Over 20 mismatch samples a corner the quadrature error stays within 2.61, 2.62 and 2.03 deg at tt, ss and ff, none with the wrong sense (make quadrature_tail on 9ee93d2, extracted, outside CI): the I and Q band tracks are shielded and of one length, the source resistors and coil-node varactors are drawn for matching, and the converters' slicers are twice as large. The settled tuning table is read at 20 steps a cycle and lies about 0.7% below the benches' own oscillator readings (tuning_step). The clean-clone CI run of 9ee93d2 passed in 59.3 minutes on 8 cores, and that of b6928ad, the same code with its documents, in 65.3 minutes with the same figures: about 78 and 86 minutes when sized from the slower machine, over the 70 (ci_time in signoff/pending). doc/datasheet.md gives every figure with its run, with plots of the tuning curves, the lock transient and the phase noise by source in doc/img/.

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
| doc/ | Datasheet, design review, design failures, the layout picture and the plots (`make plots`) |
