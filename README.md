# eurus-quadra

eurus-quadra is a 5.00 to 5.20 GHz quadrature LC PLL on IHP SG13G2 with the 1.2 V sg13_lv devices. It is the clock IP of the quarter-rate transmitter of a 20.0 to 20.8 Gb/s serial link, and delivers four phases (I, Q, Ib, Qb) from a 156.25 to 162.5 MHz reference with an integer N of 32. Its oscillator is the capacitively coupled, enhanced-swing Colpitts quadrature VCO of F. Zhao and F. F. Dai, "A 0.6-V Quadrature VCO With Enhanced Swing and Optimized Capacitive Coupling for Phase Noise Reduction" (Sections II-A to II-E), carried from 0.6 V to a 1.14 to 1.26 V supply.

```
 ref ──┬──────────────► PFD ─UP/DN─► CP ──► LPF (R1 C1 C2, R3) ─── vctrl ──┐
       │                 ▲            ▲ icp[3:0]   ▲ preset                 ▼
       │   div ──────────┘            │            │         band[2:0] ► QVCO (I core, Q core)
       │    ▲                         │            │         vb[2:0]   ►   │ I± drives the divider,
       │  TSPC /16 ◄─ C2C ◄─ CML /2 ◄─┼────────────┼───────────────────────┤ Q± an identical dummy
       │                              │            │                       ▼
       └─► logic (ref/2, not built) ──┴────────────┘         4 x CML-to-CMOS buffer ► I Q Ib Qb
 beta-multiplier bias ► tails, QVCO bias DAC, pump reference
```

## Results

The table gives the figures of the last whole sign-off run at each corner (`signoff run signoff/eurus_quadra.toml`). Every figure comes from schematic simulation of the SPICE blocks in spice/ with estimated wire loads, because no block is drawn yet. A figure marked open is not met or not built, and is listed in signoff/pending.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band | at most 5.00 GHz | 4.769 | 4.658 | 4.904 | qvco_tune | met |
| Highest frequency of the highest band | at least 5.20 GHz | 5.403 | 5.284 | 5.532 | qvco_tune | met |
| Band overlap | at least 30% of a step | 101.6 | 60.3 | 125.1 | qvco_tune | met |
| Core device stress | at most 1.65 V | 1.252 | 1.105 | 1.397 | qvco_tune | met |
| Settling run, phase error | at most 25 ps | 9.80 | 11.02 | 1.70 | pll_settle | met |
| Settling run, frequency error | at most 20 ppm | 5.46 | 9.05 | 1.64 | pll_settle | met |
| Whole transistor loop, phase error | at most 25 ps | 40.0 | 47.6 | 33.4 | loop | open |
| Whole transistor loop, frequency error | at most 20 ppm | 543 | 612 | 428 | loop | open |
| Power, buffers loaded | at most 36 mW | 21.9 | | | loop | met |
| Quadrature error, wrong sense, reference spur, ten-cycle run | | | | | not built | open |
| Bandwidth, phase margin, jitter, model agreement | | | | | model not built | open |
| Logic bench, reset test, flow | | | | | not built | open |

The QVCO's signed tuning slope at the 5.12 GHz lock point is -251 MHz/V at tt, -254 MHz/V at ss and -247 MHz/V at ff (qvco_tune), and Q trails I by 89.6 to 90.0 degrees. The settling run uses the Verilog-A QVCO fitted at each corner to a transistor probe, with the PFD, pump, filter and bias on transistors. The whole transistor loop runs 46,000 steps at tt in about 8 to 13 minutes of CPU time (10.9 to 13.8 ms a step), depending on the load of the machine.

## Use

Two commands serve a fresh machine. The first runs the main job, the whole transistor loop at the typical corner. The second runs the tests and the whole sign-off, which is what CI does.

```
python3 -m pip install -r requirements.txt && make loop CORNER=tt
python3 -m pip install -r requirements.txt && make check
```

The project needs these tools on the PATH: ngspice 45, OpenVAF, and `signoff`, the sign-off command of this machine. `signoff run` prints one verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The PDK is taken from $PDK_ROOT (ihp-sg13g2).

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: the leaf blocks, then clockgen.sp and pll.sp above them |
| bench/ | Sign-off benches (qvco_tune, pll_settle, loop) and block benches |
| veriloga/ | The behavioural QVCO of the settling run |
| tools/ | Waveform measurements and ngspice runs for the command benches |
| tests/ | Tests of the measurements, with their inputs in tests/cases/ |
| signoff/ | The locked limits, the configuration and the pending list |
| doc/ | Datasheet, design review and design failures |
