# eurus-quadra datasheet

## 1. Description

eurus-quadra is an integer-N charge-pump PLL that delivers four clock phases (I, Q, Ib, Qb) from 5.00 to 5.20 GHz for the quarter-rate transmitter of a 20.0 to 20.8 Gb/s serial link. It is built on IHP SG13G2 with the 1.2 V sg13_lv devices, for a supply of 1.14 to 1.26 V and a temperature of -40 to 125 C. The reference is 156.25 to 162.5 MHz and N is 32, so the figures at 5.12 GHz use a 160 MHz reference. Q rises a quarter period after I.

The oscillator is the capacitively coupled, enhanced-swing Colpitts quadrature VCO of F. Zhao and F. F. Dai, "A 0.6-V Quadrature VCO With Enhanced Swing and Optimized Capacitive Coupling for Phase Noise Reduction". Section 4 states what was changed to carry it to 1.2 V. The feedback path is a CML divide-by-two on the I core, a CML-to-CMOS converter and a TSPC divide-by-16. The Q core drives an identical dummy divider and converter. A tristate PFD of two kit flip-flops drives a current-steering pump whose unity-gain buffer holds the off branch at the filter voltage, and a third-order passive filter of rppd and cap_cmim sets the control voltage. A beta-multiplier bias feeds every tail, the QVCO's bias DAC and the pump reference.

Every figure in this datasheet comes from schematic simulation with kit devices, junction areas and estimated wire loads (cw_*), and names the run that made it. No block is drawn yet, and no figure comes from an extracted layout or from the loop model, which is not built.

## 2. Ports

The top level is spice/pll.sp. Its ports are listed in the table below. The code and enable inputs are driven by the calibration logic, which is not built yet, so the benches hold them at preset levels.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| ref | in | Reference clock, CMOS levels |
| en | in | PFD released when high, held in reset when low |
| osc_en | in | Bias and QVCO on |
| band0 to band2 | in | Bank code, band 7 is the lowest frequency |
| vb0 to vb2 | in | QVCO bias code, steps of x1.25 in DAC current |
| icp0 to icp3 | in | Pump code, Icp = 31 uA x (8 + code) x vdd / 1.2 V |
| p0, p1 | in | Filter preset: released (00), low, mid, high tap |
| clk_i, clk_q, clk_ib, clk_qb | out | Four phases, CMOS, each to one serializer flip-flop |
| div_clk | out | Divided clock to the logic |
| vctrl | out | Control voltage, for test |

## 3. Blocks

The blocks are one subcircuit a file in spice/. The table gives each block's device count, which sets the run time of the whole transistor loop, and its supply current at the typical corner from its own bench.

| Block | File | MOS devices | Supply current, tt | Bench |
|---|---|---|---|---|
| QVCO core | qvco_core.sp | 24 (with 3 kit inverters) | 3.9 to 4.1 mA | qvco_tune |
| Coil | coil.sp | pi model, Q of 10 at 5.12 GHz | | qvco_tune |
| Divider /2 | div2_cml.sp | 14 | 2.56 mA | div_chain |
| CML-to-CMOS | buf_c2c.sp | 7 | 1.12 mA at 5.12 GHz, 0.98 mA behind the /2 | div_chain |
| Divider /16 | div16_tspc.sp | 44 | 0.12 mA | div_chain |
| PFD | pfd.sp | 80 (two kit flops of 34) | | cp_check |
| Charge pump | cp.sp | 32 and its op-amp | Icp once, 0.33 mA at code 4 | cp_check |
| Op-amp | opamp.sp | 12 | | cp_check |
| Loop filter | lpf.sp | 10 (preset switches) | 60 uA in the preset ladder | cp_check |
| Bias | bias.sp | 24 | 0.23 to 0.62 mA over the vb codes | bias_check |

The whole PLL holds 290 MOS devices, and the loop bench adds the four serializer flops (sg13g2_dfrbpq_1) and the reference buffer.

## 4. The QVCO at 1.2 V

The core keeps the published structure: two differential Colpitts cores of sg13_lv_nmos devices (80u/0.13u, 40 fingers), a drain-to-source feedback capacitor and a source tank on each side, cross-coupled gm-enhancement capacitors from each source to the opposite gate, and four coupling capacitors from the sources of one core to the gates of the other at m = Cq/(Cq + Cc) = 0.4. The coils are pi models with a Q of 10 at 5.12 GHz, outside the core (2.07 nH a side to vdd, 3 nH a side to vss). The table lists what was changed to carry the design from the published 0.6 V to a 1.14 to 1.26 V supply, and why.

| Change | Reason |
|---|---|
| Each device source sits on 330 Ohm of rppd to its coil node, bypassed by 1 pF | With the gate held at vb and the source grounded through its coil, nothing limits the current. The first cut ran to 1.3 to 1.8 V of drain swing and 2.1 to 2.6 V across the devices, against the kit's 1.65 V. The rectified current across the resistor lifts the source and closes a class-C bias loop, which holds the drain swing near 0.5 V peak at the trim code. |
| The bottom tanks are kept, at about 0.5 of the lowest output frequency | At 1.2 V they are no longer needed for swing, but they set the Colpitts feedback, hold the sources near 0 V and raise the frequency. |
| The published qVCO is the I core | The published core settles with its iVCO lagging its qVCO when the coupling adds no phase shift, and here Q must rise a quarter period after I. |
| Varactors are sg13_lv pmos devices (rfmode = 1) in their own well at the source nodes, gate on the tank and well, source and drain on vctrl | The kit's svaricap stops a transient above 50 C. A pmos in its own well keeps its diffusion junctions off the tank. Three fifths sit on the device-source node (about 0.3 V), which spreads the C-V step over the control range. Each is a small unit repeated with the kit's multiplier, because the RF model adds a fixed gate resistance to every instance. |
| A 3-bit cap_cmim bank at the drains, a bias DAC and a pump code | The tuning must cover process and temperature at a fixed reference. |

The measured oscillator figures are in Section 6. The core draws about 4 mA from the supply at every corner, about half the plan's budget, because the self-bias sets the current and not the bias code alone. Three codes of the bias DAC now give about 1.36 times the core current, not the 1.9 times that the start-margin rule assumes, and this is open.

## 5. Loop

The loop is designed from the simulated oscillator gain and control-line capacitance, not from the plan's first-cut values. The varactors put about 2 pF on vctrl at mid control (qvco_tune, .ac run at tt), where the plan had assumed 0.45 to 1 pF for C3 including a capacitor. The filter was therefore resized on the full third-order network with C3 equal to the varactors alone.

The table gives the filter and pump as built, with the nominal loop figures from the linear network at Kvco = -250 MHz/V.

| Parameter | Value |
|---|---|
| R1, C1, C2 | 7.5 kOhm, 40 pF, 0.3 pF |
| R3, C3 | 250 Ohm, the varactors (about 2 pF) |
| Icp | 496 uA (code 8) |
| Unity-gain frequency, phase margin | 4.1 MHz, 59 deg |
| Over loop gain x0.63 to x1.6 | 2.6 to 5.5 MHz, at least 53 deg |

Kvco is negative, because the varactors add capacitance as vctrl rises. UP (reference early) therefore makes the pump sink, and vctrl falls to raise the frequency. These loop figures are hand calculations from the network, not rows of the model, which is not built.

## 6. Results

The table gives each row of the specification with the figure of the last run of its bench at each corner (`signoff sim` with the project's benches, schematic netlists). The same benches run in CI through `signoff run`.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| range_low | at most 5.00 GHz | 4.769 | 4.658 | 4.904 | qvco_tune | met |
| range_high | at least 5.20 GHz | 5.403 | 5.284 | 5.532 | qvco_tune | met |
| band_overlap | at least 30% | 101.6 | 60.3 | 125.1 | qvco_tune | met |
| core_stress | at most 1.65 V | 1.252 | 1.105 | 1.397 | qvco_tune | met |
| lock_settle_phase | at most 25 ps | 9.80 | 11.02 | 1.70 | pll_settle | met |
| lock_settle_freq | at most 20 ppm | 5.46 | 9.05 | 1.64 | pll_settle | met |
| lock_transistor_typical, lock_transistor | at most 25 ps | 40.0 | 47.6 | 33.4 | loop | not met |
| lock_transistor_freq | at most 20 ppm | 543 | 612 | 428 | loop | not met |
| power | at most 36 mW | 21.9 | | | loop | met |

The tuning bench runs the QVCO with its product loads (the divider and its full dummy, four buffers with their flops) at bias code 4, which is the start code plus three at ss. The whole transistor loop starts from preset codes (band, bias code 5, pump code 8) and a filter preset found by the bench itself: two short probes choose the band and measure the local slope, and an open run with the PFD held in reset gives the lock voltage, the charge that the tanks' start-up hands to the filter, and the divided clock's phase. The PFD is released 48 ns into the run with the reference about 53 ps ahead of the divided clock, and the run ends at 208 ns. The loop locks with the right sign at every corner, but it undershoots to about -40 ps and recovers over hundreds of ns, which the linear network does not predict, so the lock rows of the whole loop are not met. At a fixed control voltage the oscillator's frequency also creeps up by about 370 ppm over its first 100 ns (tt), which is why the release is late.

## 7. Simulation cost

ngspice's PSP devices cost about 8 to 14 us each per Newton iteration on this machine, at about three iterations a step, so the run time of the whole loop follows its device count. The table gives the cost of the loop bench at tt as measured by the bench itself (loop_steps, loop_cpu_s, loop_ms_per_step).

| Run | Steps | CPU time | Cost per step |
|---|---|---|---|
| Band probes (two, 12 ns each) | 5,125 | 57 s | 11.2 ms |
| Open run for the preset (56 ns) | 12,439 | 193 s | 15.5 ms |
| Closed loop (208 ns at 40 steps a cycle) | 46,271 | 503 s | 10.9 ms |

The whole bench took 12.6 minutes of analysis time at tt in that run, so the plan's 650 ns at 50 steps a cycle (about 45 minutes) was cut to 208 ns at 40 steps a cycle. Trap integration at 40 steps a cycle lowers every oscillator run by the same 0.2%, which the bench's own probes include. The settling run with the Verilog-A QVCO takes about 11 to 14 minutes a corner for 900 ns (242,000 steps at about 3 ms a step).

## 8. Open items

Everything that the specification asks for and that is not met or not built is listed in signoff/pending, which CI prints. The main open parts are the calibration logic, the loop model with its noise estimate, the quadrature start bench, the pump spur bench, the ten-cycle transistor run, the drawn QVCO core, and the four faults.
