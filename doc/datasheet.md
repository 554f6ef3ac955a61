# eurus-quadra datasheet

## 1. Description

eurus-quadra is an integer-N charge-pump PLL that delivers four clock phases (I, Q, Ib, Qb) from 5.00 to 5.20 GHz for the quarter-rate transmitter of a 20.0 to 20.8 Gb/s serial link. It is built on IHP SG13G2 with the 1.2 V sg13_lv devices, for a supply of 1.14 to 1.26 V and a temperature of -40 to 125 C. The reference is 156.25 to 162.5 MHz and N is 32, so the figures at 5.12 GHz use a 160 MHz reference. Q rises a quarter period after I.

The oscillator is the capacitively coupled, enhanced-swing Colpitts quadrature VCO of F. Zhao and F. F. Dai, "A 0.6-V Quadrature VCO With Enhanced Swing and Optimized Capacitive Coupling for Phase Noise Reduction". Section 4 states what was changed to carry it to 1.2 V. The feedback path is a CML divide-by-two on the I core, a CML-to-CMOS converter and a TSPC divide-by-16. The Q core drives an identical dummy divider and converter. A tristate PFD of precharged flip-flops with a NAND reset drives a current-steering pump whose unity-gain buffer holds the off branch at the filter voltage, and a third-order passive filter of rppd and cap_cmim sets the control voltage. A beta-multiplier bias feeds every tail, the QVCO's bias DAC and the pump reference. SystemVerilog logic, clocked at half the reference, starts the core, searches the band, sets the pump current and watches lock.

Every transistor figure in this datasheet comes from schematic simulation with kit devices, junction areas and estimated wire loads (cw_*), and names the run that made it. Loop figures marked model come from the Python loop model in model/, fed by schematic block runs at the same corner. No block is drawn yet, so no figure comes from an extracted layout.

## 2. Ports

The top level is spice/pll.sp. Its ports are listed in the table below. The code and enable inputs are driven by the calibration logic of Section 6. The transistor benches hold them at the codes that the calibration leaves at their corner.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| ref | in | Reference clock, CMOS levels |
| en | in | PFD released when high, held in reset when low |
| osc_en | in | Bias and QVCO on |
| band0 to band2 | in | Bank code, band 7 is the lowest frequency |
| vb0 to vb2 | in | QVCO bias code, steps of x1.25 in DAC current |
| icp0 to icp3 | in | Pump code, Icp = 31 uA x (8 + code) x vdd / 1.2 V |
| p0, p1 | in | Filter preset: released (00), low (0.275 vdd), mid (0.50 vdd), high (0.725 vdd) tap |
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
| PFD | pfd.sp | 40 (14 own, 13 kit gates) | | cp_check, cp_spur |
| Charge pump | cp.sp | 32 and its op-amp | Icp once, 0.33 mA at code 4 | cp_check, cp_spur |
| Op-amp | opamp.sp | 12 | | cp_check |
| Loop filter | lpf.sp | 10 (preset switches) | 60 uA in the preset ladder | cp_check |
| Bias | bias.sp | 30 (with 2 kit inverters) | 0.25 to 0.65 mA over the vb codes | bias_check |

The whole PLL holds 258 MOS devices, and the loop bench adds the four serializer flops (sg13g2_dfrbpq_1) and the reference buffer.

The beta multiplier starts from a sense-and-kick circuit. While its mirror gate sits near vdd, xm_stop holds the sense node low and xm_kick injects 20 to 70 uA from en into the loop's diode, while two further devices pull the DAC's pmos gate down until vb follows. Once the mirror conducts, a 1/50 copy lifts the sense node to vdd and every kicker turns off, leaving only leakage (8.7 nA at most, ff at 1.14 V and 125 C). The tails take ibias from their own 25 uA branch outside the loop, so their 2 pF of gates does not slow the loop's start. Supply sweeps up and down give the same currents at every corner, so the wanted state is the only one. The DAC's largest stage is switched at its gate by an nmos and a pmos in parallel, because the nmos alone stalled near its threshold in transient runs and left codes 4 to 7 short of their current. The table gives the time to 1% of the final value after osc_en rises on a settled supply, and from a 2 ns supply ramp with en high (bias_check, schematic).

| Case | tt | ss | ff | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---|---|---|---|---|
| osc_en step, ibias (ns) | 9.6 | 12.7 | 11.7 | 18.4 | 14.6 |
| osc_en step, vb (ns) | 16.5 | 19.4 | 14.2 | 23.9 | 15.9 |
| supply ramp, vb (ns) | 20.0 | 25.7 | 14.7 | 33.1 | 18.5 |
| osc_en step with the tails on ibias (ns) | 65.5 | 77.2 | 57.0 | 76.0 | 65.9 |
| vb code 3 to 4 (ns) | 33.0 | 36.5 | 28.8 | 50.6 | 26.4 |

The previous circuit, started by a 0.3 uA leak, took 64 to 126 ns for ibias after osc_en in the same bench. The DAC currents moved by at most 1.3% with the new circuit.

The PFD passes ref and div through identical two-inverter stages, so both flip-flops see the same edge whatever drives the pins. Each flip-flop has its D input tied high: a node precharged while its clock is low is read by an evaluate stack on the rising edge, and the reset discharges that node, which holds the output low until the next rising edge. The reset is NAND(NAND(up, dn), en). Its pulse is 220 ps at tt, 310 ps at ss and 160 ps at ff (cp_check and the crossings), against 415 to 600 ps of the kit flip-flops that it replaces.

## 4. The QVCO at 1.2 V

The core keeps the published structure: two differential Colpitts cores of sg13_lv_nmos devices (80u/0.13u, 40 fingers), a drain-to-source feedback capacitor and a source tank on each side, cross-coupled gm-enhancement capacitors from each source to the opposite gate, and four coupling capacitors from the sources of one core to the gates of the other at m = Cq/(Cq + Cc) = 0.4. The coils are pi models with a Q of 10 at 5.12 GHz, outside the core (2.07 nH a side to vdd, 3 nH a side to vss). The table lists what was changed to carry the design from the published 0.6 V to a 1.14 to 1.26 V supply, and why.

| Change | Reason |
|---|---|
| Each device source sits on 330 Ohm of rppd to its coil node, bypassed by 1 pF | With the gate held at vb and the source grounded through its coil, nothing limits the current. The first cut ran to 1.3 to 1.8 V of drain swing and 2.1 to 2.6 V across the devices, against the kit's 1.65 V. The rectified current across the resistor lifts the source and closes a class-C bias loop, which holds the drain swing near 0.5 V peak at the trim code. |
| The bottom tanks are kept, at about 0.5 of the lowest output frequency | At 1.2 V they are no longer needed for swing, but they set the Colpitts feedback, hold the sources near 0 V and raise the frequency. |
| The published qVCO is the I core | The published core settles with its iVCO lagging its qVCO when the coupling adds no phase shift, and here Q must rise a quarter period after I. |
| Varactors are sg13_lv pmos devices (rfmode = 1) in their own well at the source nodes, gate on the tank and well, source and drain on vctrl | The kit's svaricap stops a transient above 50 C. A pmos in its own well keeps its diffusion junctions off the tank. Three fifths sit on the device-source node (about 0.3 V), which spreads the C-V step over the control range. Each is a small unit repeated with the kit's multiplier, because the RF model adds a fixed gate resistance to every instance. |
| A 3-bit cap_cmim bank at the drains, a bias DAC and a pump code | The tuning must cover process and temperature at a fixed reference. |

The core draws about 4 mA from the supply at every corner, about half the plan's budget, because the self-bias sets the current and not the bias code alone. Three codes of the bias DAC give about 1.36 times the core current, not the 1.9 times that the start-margin rule assumes, and this is open.

The bias search of the logic, run on transistors at band 7 with the bias from bias.sp (`signoff sim bench/qvco_start.toml qvco_search`, schematic), gives the start and trim codes below. The trim code (start + 3) is the bias code of every bench that holds the QVCO, from tools/calibration.py.

| Corner | Start code | Trim code | Lock band at 5.12 GHz |
|---|---|---|---|
| tt | 0 | 3 | 2 |
| ss | 2 | 5 | 1 |
| ff | 0 | 3 | 4 |

qvco_tune runs the QVCO inside clockgen.sp, so its tanks carry both dividers, the TSPC chain, the dummy load and four buffers with their flip-flops. The table gives its figures for the record (qvco_tune, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Kvco at the 5.12 GHz lock point (MHz/V) | -251.7 | -229 | -282.6 |
| df/f for 1% of core current (ppm) | 134 | 190 | 263 |
| Supply sensitivity (MHz per 10 mV) | 0.77 | 1.15 | 1.37 |
| Worst of Vgs, Vgd, Vds on the tank nodes (V) | 1.42 | 1.40 | 1.47 |
| stress_v, every terminal pair (V) | 1.94 | 1.79 | 2.09 |

stress_v counts every terminal pair of every device on the tank nodes (the core, both dividers' clock pairs and every converter input pair) at trim codes 3 to 7. It exceeds 1.65 V gate to bulk at the converters' input pairs and drain to bulk at the core, at code 7 and band 0, so the row core_stress is open.

The calibration chooses the bias and band codes once and does not repeat the search when the temperature changes. The frozen-code benches (`make frozen`, benches frozen_low and frozen_high of bench/qvco_start.toml) run the logic's bias search and a nearest-count band search at one end of the temperature range, then hold those codes at the other end with the filter input at 0.30 V, vdd/2 and vdd - 0.30 V. The table gives the chosen codes, the frequencies at the other temperature and the lock point at 5.12 GHz (make frozen at tt, ss and ff, schematic). The last column covers every target that the band search gives to the band, interpolated on the same tuning run.

| Corner | vdd (V) | Chosen, run (C) | Start, trim, band | f at 0.30 V, vdd/2, vdd - 0.30 V (GHz) | vctrl at 5.12 GHz (V) | vctrl over the band's targets (V) |
|---|---|---|---|---|---|---|
| tt | 1.14 | -40, 125 | 1, 4, 3 | 5.1605, 5.1065, 5.0430 | 0.502 | 0.486 to 0.799 |
| tt | 1.14 | 125, -40 | 1, 4, 3 | 5.1600, 5.0909, 5.0057 | 0.456 | 0.377 to 0.632 |
| tt | 1.26 | -40, 125 | 1, 4, 2 | 5.2425, 5.1774, 5.1075 | 0.901 | 0.551 to 0.903 |
| tt | 1.26 | 125, -40 | 0, 3, 3 | 5.1618, 5.0696, 4.9937 | 0.450 | 0.443 to 0.704 |
| ss | 1.14 | -40, 125 | 2, 5, 1 | 5.2001, 5.1492, 5.0879 | 0.699 | 0.456 to 0.830 |
| ss | 1.14 | 125, -40 | 2, 5, 1 | 5.1974, 5.1350, 5.0454 | 0.615 | 0.343 to 0.654 |
| ss | 1.26 | -40, 125 | 2, 5, 1 | 5.2066, 5.1489, 5.0784 | 0.765 | 0.513 to 0.914 |
| ss | 1.26 | 125, -40 | 1, 4, 1 | 5.2001, 5.1184, 5.0233 | 0.623 | 0.400 to 0.713 |
| ff | 1.14 | -40, 125 | 1, 4, 5 | 5.1652, 5.1101, 5.0507 | 0.521 | 0.501 to 0.790 |
| ff | 1.14 | 125, -40 | 1, 4, 5 | 5.1659, 5.0960, 5.0212 | 0.477 | 0.401 to 0.635 |
| ff | 1.26 | -40, 125 | 0, 3, 4 | 5.2328, 5.1583, 5.1004 | 0.849 | 0.593 to 0.957 |
| ff | 1.26 | 125, -40 | 1, 4, 5 | 5.1758, 5.0920, 5.0240 | 0.520 | 0.448 to 0.712 |

The core runs in every case, with 0.71 to 1.39 V of differential swing. A band runs 17 to 27 MHz faster at 125 C than at -40 C at mid control, so a band chosen cold locks at a higher vctrl when hot. The tuning flattens towards vdd - 0.30 V, and the narrowest case is ff at 1.26 V, where a band chosen at -40 C serves targets down to 5.101 GHz that lock at 0.957 V at 125 C, 3 mV inside the control range. The pair of benches costs 1,465 to 1,905 CPU s a corner, so it is a make target outside CI.

## 5. Loop

The loop figures are recomputed by bench model at each corner from schematic block runs at that corner. Each band's tuning and the varactors' control-line capacitance come from transistor runs of clockgen.sp with its product loads, the control held through lpf.sp and stepped over the three presets and two points between them. R1, C1, C2 and R3 are fitted to two .ac runs of lpf.sp. The pump's static current comes from .dc runs of cp.sp, and its charge per picosecond of phase offset from the PFD, pump and filter at 0 and +-40 ps. For every target from 5.00 to 5.20 GHz in 10 MHz steps the logic's band search, coverage check and gain set are run on these figures. The unity-gain frequency comes from the full third-order network, and the phase margin from the sampled loop, within 0.3 deg of the continuous figure.

The table gives the filter as measured at each corner (bench model).

| Corner | R1 | C1 | C2 + pump output | R3 | Pulsed/static pump |
|---|---|---|---|---|---|
| tt | 7.50 kOhm | 39.9 pF | 0.32 + 0.17 pF | 216 Ohm | 0.84 to 0.87 |
| ss | 8.40 kOhm | 43.9 pF | 0.35 + 0.18 pF | 235 Ohm | 0.79 to 0.84 |
| ff | 6.70 kOhm | 35.9 pF | 0.29 + 0.17 pF | 199 Ohm | 0.82 to 0.86 |

The table gives, for each band in use, the range over its targets (bench model, model figures from schematic block runs).

| Corner | Band | Targets (GHz) | vctrl (V) | Kvco (MHz/V) | Pump codes | C3 (fF) | Bandwidth (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | 5.14 to 5.20 | 0.470 to 0.687 | -311 to -249 | 9, 10 | 1895 to 2194 | 3.48 to 3.85 | 56.8 |
| tt | 3 | 5.07 to 5.13 | 0.459 to 0.686 | -299 to -239 | 9, 10 | 1883 to 2188 | 3.35 to 3.73 | 57.3 |
| tt | 4 | 5.00 to 5.06 | 0.462 to 0.684 | -305 to -243 | 9, 10 | 1880 to 2193 | 3.16 to 3.79 | 57.0 |
| ss | 0 | 5.19 to 5.20 | 0.699 to 0.741 | -245 to -232 | 13 | 2016 to 2070 | 2.95 to 3.07 | 59.7 |
| ss | 1 | 5.11 to 5.18 | 0.390 to 0.732 | -233 to -194 | 13, 14, 15 | 1746 to 2056 | 2.64 to 3.12 | 59.6 |
| ss | 2 | 5.03 to 5.10 | 0.402 to 0.748 | -234 to -193 | 13, 14, 15 | 1750 to 2078 | 2.59 to 3.13 | 59.4 |
| ss | 3 | 5.00 to 5.02 | 0.420 to 0.527 | -189 to -187 | 15 | 1757 to 1830 | 2.80 to 2.82 | 62.3 |
| ff | 3 | 5.17 to 5.20 | 0.635 to 0.726 | -344 to -301 | 12 | 2295 to 2455 | 4.60 to 5.19 | 52.4 |
| ff | 4 | 5.10 to 5.16 | 0.539 to 0.719 | -345 to -317 | 5, 6, 12, 13 | 2119 to 2460 | 3.72 to 5.36 | 51.5 |
| ff | 5 | 5.04 to 5.09 | 0.566 to 0.721 | -330 to -301 | 6, 13 | 2160 to 2454 | 3.85 to 5.18 | 52.2 |
| ff | 6 | 5.00 to 5.03 | 0.557 to 0.651 | -325 to -309 | 6, 13 | 2141 to 2330 | 3.78 to 5.13 | 52.5 |

Kvco is negative, because the varactors add capacitance as vctrl rises. UP (reference early) therefore makes the pump sink, and vctrl falls to raise the frequency. The preset ladder's outer taps sit at 0.275 and 0.725 vdd, because at 0.35 and 0.65 vdd no band bracketed 5.00 GHz at ss. The gain table of tools/gain_table.py holds Icp |Kvco| near 1.15 x 496 uA x 251 MHz/V, since the pump delivers about 0.8 of its static current under pulses. At ss it saturates at code 15, which leaves the lowest bandwidth 3.7% above 2.5 MHz. At ff the high preset's half range averages about 0.7 of the local slope where the varactors flatten, which gives the highest bandwidth and the lowest margin.

The whole transistor loop (bench loop) starts from the trim bias code, pump code 8 and the band nearest 5.12 GHz at mid control, found by two short probes. An open run with the PFD held in reset gives the lock voltage, the charge that the tanks' start-up hands to the filter, and the divided clock's phase. The PFD is released 48 ns into the run with the reference about 53 ps ahead of the divided clock, and the run ends 41 reference cycles (256 ns) later. The loop settles to a static offset of -5.7 ps at tt, found from the charge that each cycle leaves on the filter (loop_own_offset_ps in the CI run), which is the offset that cp_spur finds with the divided clock from a TSPC. bench model's pulsed run feeds the divided clock through a kit buffer and finds +9.3 ps, so the PFD's zero-charge point still follows the divided clock's edge despite the identical input stages. With the loop's own offset (-5.7, -7.4 and +5.4 ps at tt, ss and ff) the model's trajectory follows the transistors within 7.0, 11.9 and 10.5% of the step (loop_step_error_own_offset_pct), and with the block run's offset the difference is 46.9, 86.7 and 37.6%, so the row model_agreement is open. The last 20 cycles still lie on the loop's slow settling tail, so the frequency row of the whole loop is open although its phase rows are met.

## 6. Calibration logic

The calibration logic is SystemVerilog in rtl/, with quadra_logic at the top. It runs from the reference divided by two, which it brings out as logic_clk, and counts the divided clock in a second domain on div_clk. The 16-bit count crosses to the logic clock as a Gray code through a two-flop synchroniser. rst_n asserts reset in both domains at once, and each domain leaves reset on its own clock.

### 6.1 Ports

The ports are listed in the table below.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | Reference, 156.25 to 162.5 MHz |
| div_clk | in | 1 | Divided oscillator clock |
| rst_n | in | 1 | Asynchronous reset, active low |
| logic_clk | out | 1 | Logic clock, ref_clk / 2, against whose rising edge the register port is timed |
| reg_sel, reg_write | in | 1, 1 | Register select and write strobe |
| reg_addr, reg_wdata | in | 4, 8 | Address and write data |
| reg_rdata | out | 8 | Read data |
| osc_en, pump_en | out | 1, 1 | QVCO bias on, PFD released |
| band, vb | out | 3, 3 | Bank code (band 7 lowest frequency), bias code |
| icp | out | 4 | Pump code |
| preset | out | 2 | Filter released (0), held at the low (1), mid (2) or high (3) tap |
| lock, lol, cal_fail | out | 1 each | Status, lol held until the next lock |

reg_sel, reg_write, reg_addr and reg_wdata are sampled on the rising edge of logic_clk. A read puts the register on reg_rdata at the next rising edge, where it stays until the next read. Access is valid from the fourth logic_clk cycle after rst_n is released.

### 6.2 Registers

The register map is given in the table below. Addresses 0xB to 0xF read 0.

| Addr | Name | Access | Reset | Content |
|---|---|---|---|---|
| 0x0 | CONTROL | R/W | 0x01 | [0] run, [1] restart (write 1, reads 0) |
| 0x1 | STATUS | R | 0x00 | [0] lock, [1] lol, [2] cal_fail, [6:4] failing step (1 bias search, 3 coverage check, 5 lock) |
| 0x2 | STATE | R | 0x00 | 0 idle, 1 bias search, 2 band search, 3 coverage, 4 gain set, 5 loop close, 6 locked, 7 cal_fail |
| 0x3 | BAND | R | 0x07 | [2:0] band |
| 0x4 | BIAS | R | 0x00 | [2:0] vb, [6:4] start code found at band 7 |
| 0x5 | PUMP | R | 0x00 | [3:0] icp |
| 0x6, 0x7 | COUNT_LOW, COUNT_HIGH | R | 0x00 | Count of the last window |
| 0x8 | WINDOWS | R | 0x00 | Count windows since the last start, saturating |
| 0x9 | LOL_EVENTS | R | 0x00 | Loss-of-lock events since reset, saturating |
| 0xA | SCRATCH | R/W | 0x00 | Free |

### 6.3 Sequence

A window is 512 logic cycles with a target of 1024 divided-clock edges. Settling is 256 cycles after a preset change and 32 after a band or bias change. The steps are given in the table below.

| Step | Band, preset | Windows | Outcome |
|---|---|---|---|
| Bias search | 7 at mid, then 0 | One per code, and one at band 0 when band 7 counts 768 to 1280 | vb is the first code with band 0 at least 50 above band 7, plus 3, saturating at 7. cal_fail (step 1) after code 7 |
| Band search | Binary search, mid | 3 or 4 | Band whose count is nearest 1024 |
| Coverage check | Chosen band, low and high | 2 per band | Accepted if 1024 lies between the two counts in either order, else the neighbour is tried, then cal_fail (step 3) |
| Gain set | Mid, then the preset whose count moves towards the target | 2 of 2048 cycles | icp from the count difference by the pump table |
| Loop close | Released | Back to back, after 128 cycles | Lock when the summed error of four windows stays within 1 count. cal_fail (step 5) after 8 windows |
| Locked | Released | Back to back | lol when the sum since lock exceeds 2 counts, then a restart at the band search |

The watchdog runs on div_clk and watches a flop that toggles on every logic_clk cycle, through a two-flop synchroniser. lol rises within 64 divided-clock edges of the last reference edge (63 in the bench), lock is forced low at once and the open window is dropped. When the reference returns, the sequence restarts at the band search, or at the bias search if that had not finished with its margin applied.

### 6.4 Bench

The Icarus bench (bench logic, `make logic`) closes the loops around real-number models of the QVCO, the dividers and the pump with filter, fitted at tt, ss and ff by `make fit` from schematic transistor runs (tb/fit/, generated). Its 31 cases cover lock at 5.00, 5.12 and 5.20 GHz at every corner, no band covering the target, a core that never starts or starts only at code 6, a divider that free-runs with the core off, both slope signs, lock held for 1200 cycles with the divided clock 0 and 20 ps off, the output pinned 0.05% and 0.3% off, the reference removed and restored, a reference gap in every step, and register access through the ports. The last run gave failures = 0 and unknown_outputs = 0. The table gives the codes that the logic reaches at 5.12 GHz on the fitted models (bench logic).

| Corner | Start code | Bias | Band | Pump | Windows to lock |
|---|---|---|---|---|---|
| tt | 0 | 3 | 2 | 5 | 13 |
| ss | 1 | 4 | 1 | 10 | 14 |
| ff | 0 | 3 | 4 | 7 | 13 |

These codes come from the fits' short runs, whose start rule and 40 steps a cycle differ from the transistor bias search of Section 4 (start codes 1, 2 and 0). The two are not reconciled yet.

## 7. Noise estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient. The QVCO phase noise, the pump noise and the jitter are therefore estimates from simulated sensitivities and device noise, after A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators". They are made at each corner by bench model from schematic runs (model/noise.py), and the model integrates them through the closed loop from 10 kHz to 100 MHz.

The impulse sensitivity function comes from one transient of the QVCO with its product loads and the bias block, at the trim code and 200 steps a cycle. Twenty-four charge kicks of 4 fC go to the drain, source-tank and gate nodes and are read from the zero crossings of ip - in against a run with zero-amplitude kicks. Device noise comes from .noise at 16 points of one cycle, with the core's nodes forced to their transient voltages. Flicker of the core devices is upconverted by the ISF's dc term. Two runs with the bias DAC current raised 5% give the sensitivity to the bias, and .noise at a core gate gives the noise of vb. The pump noise is .noise of the pump and bias with both branches on, times the PFD's on-time share in lock. The reference floor of -150 dBc/Hz is assumed, not simulated.

The table gives the contributors at 1 MHz offset (bench noise, estimates from schematic runs).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, vctrl, bias code | 4, 0.600 V, 4 | 1, 0.570 V, 5 | 4, 0.630 V, 3 |
| df/dvb (MHz/V) | 354 | 144 | 564 |
| Core devices, thermal (dBc/Hz) | -105.9 | -113.7 | -113.1 |
| Core devices, flicker (dBc/Hz) | -111.2 | -119.4 | -132.3 |
| Coil loss (dBc/Hz) | -114.0 | -114.4 | -114.6 |
| Tank loss (dBc/Hz) | -119.7 | -121.0 | -119.9 |
| Bias path (dBc/Hz) | -101.2 | -106.9 | -92.5 |
| QVCO total (dBc/Hz) | -99.4 | -105.2 | -92.5 |

The bias path leads at every corner, because three fifths of the varactors sit on the device-source node, whose dc follows the core current. Most of the noise on vb is flicker of the replica and beta-multiplier devices. The QVCO therefore misses the stretch row of -110 dBc/Hz. Each kick also leaves a slow tail through the gate bias network (about 7 ns), whose fit is not trusted, and the estimate uses the fast steps only, so it may be optimistic.

## 8. Results

The table gives each row of the specification with the figure of the last run of its bench at each corner (`signoff sim` with the project's benches, schematic netlists, model figures from bench model). The same benches run in CI through `signoff run`.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| range_low | at most 5.00 GHz | 4.768 | 4.677 | 4.895 | qvco_tune | met |
| range_high | at least 5.20 GHz | 5.403 | 5.286 | 5.523 | qvco_tune | met |
| band_overlap | at least 30% | 102.3 | 39.3 | 128.6 | qvco_tune | met |
| core_stress | at most 1.65 V | 1.943 | 1.788 | 2.089 | qvco_tune | not met |
| lock_settle_phase | at most 25 ps | 8.91 | 13.63 | 15.32 | pll_settle | met |
| lock_settle_freq | at most 20 ppm | 3.62 | 7.64 | 1.43 | pll_settle | met |
| lock_ten_count (-40, +40 ps) | exactly 32 | 32, 32 | 32, 32 | 32, 32 | pll_ten | met |
| lock_ten_sign (-40, +40 ps) | 1 | 1, 1 | 1, 1 | 1, 1 | pll_ten | met |
| lock_transistor_typical, lock_transistor | at most 25 ps | 18.32 | 22.40 | 3.20 | loop | met |
| lock_transistor_freq | at most 20 ppm | 29.6 | 29.3 | 41.3 | loop | not met |
| power | at most 36 mW | 21.07 | | | loop | met |
| ref_spur (stretch -45 dBc) | at most -40 dBc | -72.1 | -67.0 | -72.4 | cp_spur | met |
| bandwidth_min, bandwidth_max | 2.5 to 6 MHz | 3.17 to 3.85 | 2.59 to 3.13 | 3.72 to 5.36 | model | met |
| phase_margin | at least 50 deg | 56.8 | 59.4 | 51.5 | model | met |
| jitter (estimate) | at most 1.5 ps | 0.333 | 0.352 | 0.568 | model | met |
| phase_noise_stretch (estimate) | at most -110 dBc/Hz | -99.0 | -100.4 | -91.9 | model | not met, stretch |
| model_agreement | at most 20% | 46.9 | 86.7 | 37.6 | loop | not met |
| quadrature_error, wrong_sense | 3 deg, 0 | | | | qvco_start | not measured |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic | met |

The reference spur comes from the PFD, pump and filter in lock with real edges (bench cp_spur). The QVCO is probed with its product loads at the trim code, the gain set picks the pump code, and a second probe at the lock voltage gives the local Kvco and the QVCO's control-line capacitance, which then loads the filter. The reference reaches the PFD through 100 Ohm and a kit buffer and the divided clock comes from a TSPC /16. The bench finds the offset of zero net pump charge (static_offset_ps: -5.7 ps at tt, -13.8 ps at ss, +5.1 ps at ff) and measures the control-line ripple there. A ripple A_k at harmonic k gives a sideband of 20 log10(|Kvco| A_k / (2 k f_ref)), and spur_dbc is the largest for k = 1 to 3.

The ten-cycle run (bench pll_ten) starts the whole transistor loop in lock, as the loop bench does, with the reference 40 ps early or late, and runs ten reference cycles. The row of the count sets no lead, and the bench then takes the reference 40 ps early. In the CI run of this version every divided period held 32 oscillator cycles at every corner and lead. With the reference 40 ps early vctrl fell 13.8, 14.3 and 6.8 mV at tt, ss and ff, which raises the frequency, and with it 40 ps late vctrl rose 6.2, 5.5 and 5.8 mV. The error fell from 43.9 to 6.7 ps at tt over the ten cycles.

The settling run (bench pll_settle) holds the Verilog-A QVCO fitted at each corner to a transistor probe at the trim code, a digital /32, and the transistor PFD, pump, filter and bias, and starts from the preset codes with the reference 105 ps ahead. In the CI run it settled to 8.9, 13.6 and 15.3 ps and 3.6, 7.6 and 1.4 ppm at tt, ss and ff.

## 9. Crossings

Each block's shortest bench ran once at the crossings of the ranges, outside CI (`make crossings`, record in bench/crossings.md, schematic). The divider chain, the pump with its PFD and filter, and the bias work at all four. qvco_tune keeps the range and overlap rows where it completes, but misses core_stress at every crossing (1.69 to 1.86 V), and at ss with the passives at bcs its code-4 stress run stops in the operating point. The crossings take the process corner's trim code. The table gives the key figures.

| Block | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | ff, R and C wcs | ss, R and C bcs |
|---|---|---|---|---|
| div_chain | ratio 32.004, /2 to 13 GHz | 32.001, 12 GHz | 32.001, 13 GHz | 32.003, 14 GHz |
| cp_check | 298/297 uA, 1.7%, reset 310 ps | 326/330 uA, 4.8%, 202 ps | 334/337 uA, 2.6%, 182 ps | 325/325 uA, 1.5%, 271 ps |
| bias_check | ibias 16.4 uA, iref 25.2 uA | 39.5, 32.0 uA | 22.8, 30.7 uA | 28.1, 31.5 uA |
| qvco_tune | 4.633 to 5.280 GHz, 91%, stress 1.686 V | 4.923 to 5.511 GHz, 78%, 1.862 V | 4.583 to 5.220 GHz, 97%, 1.847 V | stopped |

## 10. Simulation cost

ngspice's PSP devices cost about 8 to 14 us each per Newton iteration on this machine, at about three iterations a step, so the run time of the whole loop follows its device count. The table gives the CPU time of each bench at one corner, measured with the machine loaded by other runs (the benches' own cpu lines).

| Bench | Runs | CPU time a corner |
|---|---|---|
| loop | two probes, the open run, 304 ns closed (62,800 steps at 16 to 17 ms), the model's block runs | about 1,400 s |
| pll_ten | two probes, the open run, 112 ns closed | about 700 s a lead |
| model | five tuning runs, pump runs, the noise kicks and .noise | 1,100 to 1,140 s |
| pll_settle | probes and 900 ns with the Verilog-A QVCO | about 800 s |
| qvco_tune | 8 bands and the stress runs at codes 3 to 7 | about 400 s |
| cp_spur | two probes and the spur runs | about 160 s |
| logic | Icarus, every case once | 80 s |
| make fit | 8 bands at three presets, the bias search, the free-run count | 270 to 360 s |

The plan's 650 ns of whole loop at 50 steps a cycle would take about 45 minutes, so the loop runs 304 ns at 40 steps a cycle, which lowers every oscillator run by the same 0.2%. qvco_start, which needs 4 ps steps over the 300 ns that the bias takes to start, would take about 25 minutes a sample, so its 15 samples are not run yet.

## 11. Open items

Everything that the specification asks for and that is not met or not built is listed in signoff/pending, which CI prints. The main open parts are the quadrature start bench's samples, the whole loop's frequency row and the model's static offset, the stress of the tank's loads, the QVCO's bias-path noise, the drawn QVCO core and its layout fault, the logic's OpenROAD flow and the coupling sweep.
