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

The table gives the figure of each row at each corner from the clean-clone CI run of 162ee28 (`bash .ci/run`, which runs `make check`, `signoff run signoff/qvco_core.toml` and `signoff run signoff/eurus_quadra.toml`). The QVCO core is drawn, and every bench that holds it simulates its capacitance-only extraction (marked extracted). The other blocks are simulated from their SPICE schematics in spice/ with estimated wire loads. Loop figures marked model come from the Python model in model/, fed by block runs and the settled tuning table at the same corner. Jitter and phase noise are estimates from simulated sensitivities and device noise (bench noise). A figure marked open is not met, and is listed in signoff/pending.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band | at most 5.00 GHz | 4.796 | 4.672 | 4.927 | qvco_tune, extracted | met |
| Highest frequency of the highest band | at least 5.20 GHz | 5.407 | 5.285 | 5.527 | qvco_tune, extracted | met |
| Band overlap | at least 30% of a step | 62.0 | 39.5 | 86.1 | qvco_tune, extracted | met |
| Device stress on the tank nodes | at most 1.65 V | 1.492 | 1.440 | 1.532 | qvco_tune, extracted | met |
| Drawn core covers 5.00 to 5.20 GHz (cover margin) | at least 0 MHz | 198.96 | 84.81 | 71.06 | core_tune, extracted | met |
| Whole transistor loop, phase error | at most 25 ps | 13.89 | 23.16 | 5.94 | loop, extracted | met |
| Whole transistor loop, frequency error | at most 20 ppm | 14.08 | 1.15 | 7.39 | loop, extracted | met |
| Settling run, phase error | at most 25 ps | 6.58 | 0.67 | 17.43 | pll_settle, extracted core probe and Verilog-A QVCO | met |
| Settling run, frequency error | at most 20 ppm | 6.04 | 3.26 | 4.88 | pll_settle, extracted core probe and Verilog-A QVCO | met |
| Ten-cycle run, cycles per divided period (-40, +40 ps) | exactly 32 | 32, 32 | 32, 32 | 32, 32 | pll_ten, extracted | met |
| Ten-cycle run, correction sign (-40, +40 ps) | right | 1, 1 | 1, 1 | 1, 1 | pll_ten, extracted | met |
| Quadrature error, worst of 5 mismatch samples | at most 3 deg | 2.36 | 1.90 | 1.78 | qvco_start, extracted | met |
| Wrong quadrature sense, of 5 mismatch samples | 0 | 0 | 0 | 0 | qvco_start, extracted | met |
| Reference spur | at most -40 dBc | -65.1 | -59.4 | -67.3 | cp_spur, extracted | met |
| Bandwidth over the bands in use | 2.5 to 6 MHz | 4.08 to 4.84 | 3.27 to 4.49 | 4.28 to 5.42 | model | met |
| Phase margin | at least 50 deg | 64.9 | 65.5 | 63.9 | model | met |
| Integrated jitter, 10 kHz to 100 MHz (estimate) | at most 1.5 ps | 0.181 | 0.196 | 0.168 | noise, extracted | met |
| QVCO phase noise at 1 MHz (estimate, stretch) | at most -110 dBc/Hz | -109.0 | -108.3 | -109.0 | noise, extracted | open |
| Model against the transistor loop | at most 20% | 16.2 | 17.1 | 18.1 | loop | met |
| Power, buffers loaded | at most 36 mW | 30.96 | | | loop, extracted | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, Icarus | met, two cases listed as misses |
| Logic setup and hold slack, route violations | at least 0 ns, 0 ns, at most 0 | 0.278, 0.112, 0 | | | flow, OpenROAD, slow and fast corners | met |

Every bench runs the codes that make fit finds on the extracted core from settled tuning runs by the logic's own rules, which equal the model's gain set at 5.12 GHz (bias 6, 7 and 5, band 2, 1 and 4, pump 10, 14 and 11 at tt, ss and ff). Every row is met except the stretch row of the phase noise: with the kicks run with hold high, as in lock, the core flicker's sensitivity converged and entered the estimate, where it leads at 1 MHz. The drawn core signs off on its own in signoff/qvco_core.toml (DRC clean, LVS matched, 59,086 um2), and every bench runs a reduced view of its extraction at the schematic's cost. The bands keep 1.63% above 5.20 GHz at ss and 1.46% below 5.00 GHz at ff on the extracted core, not the 2% margins that the design review asks for. The coupling sweep (`make coupling_sweep`, outside CI) shows 18.5 deg of quadrature error at m = 0.4 when one tank's resonance sits 1% low, so the quadrature row holds only while the coils match. Over 20 mismatch samples a corner (make quadrature_tail at tt on 98e47bb, and the same bench of the sign-off configuration at ss and ff on af4b1de, the same circuit; extracted, outside CI) the quadrature error exceeds 3 deg in 4, 5 and 2 samples at tt, ss and ff, up to 4.90 deg, so quadrature_error is met on its five samples a corner only and the 20-sample row fails (quadrature_tail in signoff/pending). The settled tuning table is read at 20 steps a cycle and lies about 0.7% below the benches' own oscillator readings (tuning_step). The clean-clone CI run of 162ee28 passed in 43.7 minutes on 8 cores, about 58 minutes when sized from the slower machine, and that of 98e47bb passed with the same figures in 54.8 minutes, about 72 when so sized, over the 70 (ci_time in signoff/pending). doc/datasheet.md gives every figure with its run, with plots of the tuning curves, the lock transient and the phase noise by source in doc/img/.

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
