# eurus-quadra datasheet

## 1. Description

eurus-quadra is an integer-N charge-pump PLL that delivers four clock phases (I, Q, Ib, Qb) from 5.00 to 5.20 GHz for the quarter-rate transmitter of a 20.0 to 20.8 Gb/s serial link. It is built on IHP SG13G2 with the 1.2 V sg13_lv devices, for a supply of 1.14 to 1.26 V and a temperature of -40 to 125 C. The reference is 156.25 to 162.5 MHz and N is 32, so the figures at 5.12 GHz use a 160 MHz reference. Q rises a quarter period after I.

The oscillator is the capacitively coupled, enhanced-swing Colpitts quadrature VCO of F. Zhao and F. F. Dai, "A 0.6-V Quadrature VCO With Enhanced Swing and Optimized Capacitive Coupling for Phase Noise Reduction". Section 4 states what was changed to carry it to 1.2 V. The feedback path is a CML divide-by-two on the I core, a CML-to-CMOS converter and a TSPC divide-by-16. The Q core drives an identical dummy divider and converter. A tristate PFD of precharged flip-flops with a NAND reset drives a current-steering pump whose unity-gain buffer holds the off branch at the filter voltage, and a third-order passive filter of rppd and cap_cmim sets the control voltage. A beta-multiplier bias feeds every tail, the QVCO's bias DAC and the pump reference. SystemVerilog logic, clocked at half the reference, starts the core, searches the band, sets the pump current and watches lock.

Every transistor figure in this datasheet comes from schematic simulation with kit devices, junction areas and estimated wire loads (cw_*), and names the run that made it. Loop figures marked model come from the Python loop model in model/, fed by schematic block runs at the same corner. The QVCO core is drawn, and its schematic carries the totals of the drawing's capacitance-only extraction as wire estimates, but no sign-off bench simulates the extracted core yet, so no figure of Section 8 comes from an extracted layout.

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
| icp0 to icp3 | in | Pump code, Icp = Iu x (8 + code), Iu about 72 uA at tt (0.85 mA at code 4) |
| p0, p1 | in | Filter preset: released (00), low (0.275 vdd), mid (0.50 vdd), high (0.725 vdd) tap |
| clk_i, clk_q, clk_ib, clk_qb | out | Four phases, CMOS, each to one serializer flip-flop |
| div_clk | out | Divided clock to the logic |
| vctrl | out | Control voltage, for test |
| hold | in | vb from its 20 kHz filter when high, straight from the replica when low. For the logic's lock output, which no bench ties to it yet |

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
| Charge pump | cp.sp | 32, 4 kit buffers and its op-amp | Icp once, 0.85 mA at code 4 | cp_check, cp_spur |
| Op-amp | opamp.sp | 12 | | cp_check |
| Loop filter | lpf.sp | 8 and 2 kit inverters (preset switches) | 200 uA in the preset ladder | cp_check |
| Bias | bias.sp | 34 (with 3 kit inverters) | 0.25 to 0.65 mA over the vb codes | bias_check |

The whole PLL holds 256 MOS devices of its own besides the kit cells, and the loop bench adds the four serializer flops (sg13g2_dfrbpq_1) and the reference buffer.

The beta multiplier starts from a sense-and-kick circuit. While its mirror gate sits near vdd, xm_stop holds the sense node low and xm_kick injects 20 to 70 uA from en into the loop's diode, while two further devices pull the DAC's pmos gate down until vb follows. Once the mirror conducts, a 1/50 copy lifts the sense node to vdd and every kicker turns off, leaving only leakage (8.7 nA at most, ff at 1.14 V and 125 C). The tails take ibias from their own 25 uA branch outside the loop, so their 2 pF of gates does not slow the loop's start. Supply sweeps up and down give the same currents at every corner, so the wanted state is the only one. The DAC's largest stage is switched at its gate by an nmos and a pmos in parallel, because the nmos alone stalled near its threshold in transient runs and left codes 4 to 7 short of their current. The table gives the time to 1% of the final value after osc_en rises on a settled supply, and from a 2 ns supply ramp with en high (bias_check, schematic).

| Case | tt | ss | ff | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---|---|---|---|---|
| osc_en step, ibias (ns) | 9.6 | 12.7 | 11.7 | 18.4 | 14.6 |
| osc_en step, vb (ns) | 16.5 | 19.4 | 14.2 | 23.9 | 15.9 |
| supply ramp, vb (ns) | 20.0 | 25.7 | 14.7 | 33.1 | 18.5 |
| osc_en step with the tails on ibias (ns) | 65.5 | 77.2 | 57.0 | 76.0 | 65.9 |
| vb code 3 to 4 (ns) | 33.0 | 36.5 | 28.8 | 50.6 | 26.4 |

The previous circuit, started by a 0.3 uA leak, took 64 to 126 ns for ibias after osc_en in the same bench. The DAC currents moved by at most 1.3% with the new circuit. The table's runs predate the vb filter below, which leaves the replica's node as it was while hold is low.

The replica's noise, mostly flicker of the mirror and beta-multiplier devices, reaches the QVCO's frequency through the core's amplitude. vb therefore has two paths. While the codes are searched (hold low) it follows the replica through a transmission gate, so the search keeps its timing. Once the loop is locked hold rises, meant for the logic's lock output, and vb moves to vf, which follows the replica through 2 MOhm of rhigh onto 4 pF of cap_cmim (20 kHz). vf tracks the replica all the while, so both paths sit at the same voltage when hold rises. What moves the oscillator at the change-over is the charge that the switches leave on vb and on the filter capacitor. bench vb_changeover (`make vb_changeover`, outside CI) runs the QVCO with its product loads and the bias block at the corner's codes, the filter's input at vdd/2, once with hold rising at 40 ns and once with hold low on the same time points, and compares the two. The table gives its figures (vb_changeover at tt, ss and ff, schematic, free-running QVCO).

| Figure | tt | ss | ff |
|---|---|---|---|
| vb (mV) | 881.0 | 1013.1 | 805.7 |
| Settled step of vb, 8 to 24 ns after the edge (mV) | -0.53 | -0.40 | -0.55 |
| vf - vr after the edge (mV) | -0.54 | -0.42 | -0.57 |
| Largest excursion of vb within 2 ns of the edge (mV) | +49.7 | +47.7 | +49.4 |
| Frequency step (ppm) | -20.1 | -8.0 | -26.3 |
| CPU time of the two runs (s) | 189 | 184 | 184 |

The step is about 2 fC on the 4 pF filter capacitor, and vf returns towards the replica with the filter's 8 us. A frequency step of 26 ppm would move the locked loop's phase by about 1 ps (26 ppm over the loop's 1/(2 pi x 3.4 MHz), a hand estimate), but no closed-loop run includes the change-over. Every other transient bench runs with hold low, and the noise bench's .noise of the gate bias takes the filtered path.

The PFD passes ref and div through identical two-inverter stages, so both flip-flops see the same edge whatever drives the pins. Each flip-flop has its D input tied high: a node precharged while its clock is low is read by an evaluate stack on the rising edge, and the reset discharges that node, which holds the output low until the next rising edge. The reset is NAND(NAND(up, dn), en). Its pulse is 234 ps at tt and 328 ps at ss with the pump's switch drivers as its load (cp_check), against 415 to 600 ps of the kit flip-flops that it replaces.

## 4. The QVCO at 1.2 V

The core keeps the published structure: two differential Colpitts cores of sg13_lv_nmos devices (80u/0.13u, 40 fingers), a drain-to-source feedback capacitor and a source tank on each side, cross-coupled gm-enhancement capacitors from each source to the opposite gate, and four coupling capacitors from the sources of one core to the gates of the other at m = Cq/(Cq + Cc) = 0.4. The coils are pi models with a Q of 10 at 5.12 GHz, outside the core (1.95 nH a side to vdd, 3 nH a side to vss). The table lists what was changed to carry the design from the published 0.6 V to a 1.14 to 1.26 V supply, and why.

| Change | Reason |
|---|---|
| Each device source sits on 330 Ohm of rppd to its coil node, bypassed by 1 pF | With the gate held at vb and the source grounded through its coil, nothing limits the current. The first cut ran to 1.3 to 1.8 V of drain swing and 2.1 to 2.6 V across the devices, against the kit's 1.65 V. The rectified current across the resistor lifts the source and closes a class-C bias loop, which holds the drain swing near 0.5 V peak at the trim code. |
| The bottom tanks are kept, at about 0.5 of the lowest output frequency | At 1.2 V they are no longer needed for swing, but they set the Colpitts feedback, hold the sources near 0 V and raise the frequency. |
| The published qVCO is the I core | The published core settles with its iVCO lagging its qVCO when the coupling adds no phase shift, and here Q must rise a quarter period after I. |
| Varactors are sg13_lv pmos devices (rfmode = 1) in their own well, gate on the tank and well, source and drain on vctrl | The kit's svaricap stops a transient above 50 C. A pmos in its own well keeps its diffusion junctions off the tank. Each is a small unit repeated with the kit's multiplier, because the RF model adds a fixed gate resistance to every instance. |
| Two fifths of the varactors sit on the coil-side node (0 V through the source coil), three fifths behind a 2.6 pF cap_cmim from the device source on a node held at 0.3 vdd by an rppd divider (1.5 kOhm Thevenin) | Two DC levels spread the C-V step over the control range. The device source's DC is the rectified core current times the source resistor, so varactors on it moved a band 14 to 21 MHz a bias code and carried the bias noise into the frequency. Behind 2.6 pF, about 18 times their capacitance, they keep about 0.9 of their tuning. With every varactor on the coil-side node the upper half of the control range was dead. The divider is low, because the node follows the device source's DC step at start-up and returns with the divider's resistance times its 2.9 pF: at 100 kOhm the loop at ff missed its rows (doc/failures.md). |
| An off bank bit holds its plates at 0.6 vdd from an rppd divider on its inverted code | With the plates at vdd the off switches saw up to 1.9 V from gate to drain at ff. At 0.6 vdd the plates' junctions stay reverse biased over the swing. |
| No capacitor from the source node to vss, 1.95 nH load coils, and the drawn core's wiring in the schematic's estimates | The drawn wiring lowered the bands by 3 to 5.5%. Dropping the source capacitor gave the most core gain at band 7 of the changes tried, and the smaller coil and bank units re-centre the bands (doc/failures.md). |
| A 3-bit cap_cmim bank at the drains, a bias DAC and a pump code | The tuning must cover process and temperature at a fixed reference. |

The core draws 4.3 to 4.7 mA at its trim code at tt, 5.0 to 5.4 mA at ss and 4.0 to 4.5 mA at ff over the bands (qvco_tune in the clean-clone CI run of 382ab00), about half the plan's budget, because the self-bias sets the current and not the bias code alone. Three codes of the bias DAC give about 1.36 times the core current, not the 1.9 times that the start-margin rule assumes, and this is open.

`make fit` finds one set of codes a corner on transistors by the logic's own rules and writes it to tb/fit/codes_{corner}.toml, a generated file that CI rebuilds and compares with the committed one. The bias search runs at band 7 from a supply ramp with the bias from bias.sp, the band is the one whose count lies nearest 5.12 GHz at the mid preset, and the pump code comes from the counts at the mid and side presets through lpf.sp's ladder and the gain table. Every bench that holds the QVCO or the loop reads these codes through tools/calibration.py and prints the codes it ran, and the logic bench checks that the logic reaches them on its fitted models. The table gives the codes of the clean-clone CI run of 382ab00.

| Corner | Start code | Trim code | Lock band at 5.12 GHz | Pump code |
|---|---|---|---|---|
| tt | 2 | 5 | 3 | 13 |
| ss | 3 | 6 | 1 | 13 |
| ff | 1 | 4 | 6 | 12 |

qvco_tune runs the QVCO inside clockgen.sp, so its tanks carry both dividers, the TSPC chain, the dummy load and four buffers with their flip-flops. The table gives its figures for the record (qvco_tune in the clean-clone CI run of 382ab00, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Kvco at the 5.12 GHz lock point (MHz/V) | -195.2 | -203.1 | -199.0 |
| df/f for 1% of core current (ppm) | 144 | 99 | 163 |
| Supply sensitivity (MHz per 10 mV) | 0.99 | 1.07 | 0.95 |
| stress_v, worst of abs(Vgs), abs(Vgd), abs(Vds) on the tank nodes (V) | 1.368 | 1.355 | 1.411 |
| Gate to bulk and junctions, for the record (V) | 1.894 | 1.741 | 2.039 |

The bias sensitivity fell to about half of the former core's (274, 188 and 260 ppm for 1% in the clean-clone CI run of ee21606), since no varactor takes its DC from the device source any more.

stress_v is the peak of abs(Vgs), abs(Vgd) and abs(Vds) of every device on the tank nodes (the core, the varactors, the bank switches, both dividers' clock pairs and every converter input pair) at trim codes 3 to 7 and every band. With the off bank plates at 0.6 vdd it is set at every corner by the input pair of a CML-to-CMOS converter (xbuf_ib), at 1.355 to 1.411 V, and the row core_stress is met. With the plates at vdd the bank switch xswq2 had reached 1.915 V at ff. The gate-to-bulk and junction peaks are printed apart (stress_gb_v, stress_junction_v), since the row names the oxide's three pairs.

The calibration chooses the bias and band codes once and does not repeat the search when the temperature changes. The frozen-code benches (`make frozen`, benches frozen_low and frozen_high of bench/qvco_start.toml) run the logic's bias search and a nearest-count band search at one end of the temperature range, then hold those codes at the other end with the filter input at 0.30 V, vdd/2 and vdd - 0.30 V. The table gives the chosen codes, the frequencies at the other temperature and the lock point at 5.12 GHz (make frozen at tt, ss and ff on the re-centred core with the former converters, schematic). The last column covers every target that the band search gives to the band, interpolated on the same tuning run.

| Corner | vdd (V) | Chosen, run (C) | Start, trim, band | f at 0.30 V, vdd/2, vdd - 0.30 V (GHz) | vctrl at 5.12 GHz (V) | vctrl over the band's targets (V) |
|---|---|---|---|---|---|---|
| tt | 1.14 | -40, 125 | 2, 5, 3 | 5.1709, 5.1235, 5.0778 | 0.591 | 0.450 to 0.807 |
| tt | 1.14 | 125, -40 | 2, 5, 3 | 5.1742, 5.1150, 5.0734 | 0.547 | 0.400 to 0.713 |
| tt | 1.26 | -40, 125 | 1, 4, 3 | 5.1729, 5.1187, 5.0704 | 0.622 | 0.524 to 0.933 |
| tt | 1.26 | 125, -40 | 2, 5, 3 | 5.1834, 5.1163, 5.0685 | 0.612 | 0.454 to 0.791 |
| ss | 1.14 | -40, 125 | 3, 6, 1 | 5.1718, 5.1260, 5.0792 | 0.605 | 0.426 to 0.821 |
| ss | 1.14 | 125, -40 | 2, 5, 1 | 5.1650, 5.1083, 5.0677 | 0.514 | 0.350 to 0.714 |
| ss | 1.26 | -40, 125 | 2, 5, 1 | 5.1746, 5.1209, 5.0696 | 0.636 | 0.513 to 0.946 |
| ss | 1.26 | 125, -40 | 2, 5, 1 | 5.1759, 5.1067, 5.0614 | 0.567 | 0.402 to 0.781 |
| ff | 1.14 | -40, 125 | 1, 4, 5 | 5.2042, 5.1536, 5.1116 | 0.786 | 0.468 to 0.795 |
| ff | 1.14 | 125, -40 | 2, 5, 6 | 5.1581, 5.1021, 5.0583 | 0.484 | 0.456 to 0.744 |
| ff | 1.26 | -40, 125 | 0, 3, 5 | 5.2046, 5.1482, 5.1055 | 0.848 | 0.537 to 0.922 |
| ff | 1.26 | 125, -40 | 1, 4, 6 | 5.1604, 5.0958, 5.0466 | 0.506 | 0.488 to 0.794 |

The core runs in every case, with 0.68 to 1.32 V of differential swing, and every lock point and band target lies inside the control range. The narrowest case is ss at 1.26 V, where a band chosen at -40 C serves targets down to 0.946 V at 125 C, 14 mV inside vdd - 0.30 V, against 3 mV at ff before the re-centring. The benches cost 413 to 505 CPU s each, so the pair is a make target outside CI.

The core is drawn in Magic by layout/qvco_core.tcl (`make layout`) from the kit's device generators, with the kit's inverter for the bank's complements. The I core lies above and the Q core is its mirror below. The coupling and gm-enhancement capacitors lie in a band between them, placed so that every gate and source track is as long as its twin in the other core. Each row starts with the coil-node varactors at the left edge, next to the gate and source columns, and goes on through the bank switches, plate resistors and bank capacitors to the feedback capacitor and the device. The drain is a TopMetal1 strap over the bank capacitors, the feedback capacitor, the gate resistor and the device, and its left end is the coil port. The source resistor, the bypass capacitor and the 2.6 pF coupling capacitor follow the device, so that the device source stays short. The varactors on r and their rppd divider (xrh, xrl) sit at the right end of the row. The three plate dividers lie in the band below the varactors on r.

The cell is 236.5 by 239.4 um (56,611 um2), shown in doc/img/qvco_core_layout.png, which `make layout_png` draws from the GDS with tools/layout_png.py. It is clean in the kit's KLayout DRC deck and matches the schematic without its wire estimates in netgen, with 90 devices and 15 ports. Both results come from signoff's drc and lvs checks on a scratch configuration of kind analog (build/scratch/qvco_core.toml, not tracked), which includes the locked qvco_core.limits.toml. The benches still simulate the schematic.

The table compares the wiring capacitance of each node with the schematic's wire estimate, from a capacitance-only extraction (`signoff extract` on the same scratch configuration). The column "all" adds the coupling to every other net to the capacitance to vss. Every Q core node is within 0.8 fF of its I core twin. The floorplan's first estimates for t, r, g and pb fell short of the drawing, so the schematic now carries the rounded totals of this extraction, and the bands were re-centred with them (Section 4).

| Node | Floorplan estimate (fF) | Schematic estimate (fF) | I core, to vss (fF) | I core, all (fF) | Q core, all (fF) |
|---|---|---|---|---|---|
| Drain d | 30 | 30 | 7.2 | 28.9 | 28.9 |
| Coil side s | 70 | 72 | 24.8 to 26.0 | 70.8 to 73.2 | 70.1 to 73.0 |
| Device source t | 25 | 38 | 12.3 to 12.9 | 38.0 | 38.0 |
| Varactor node r | 45 | 60 | 22.1 to 22.4 | 60.0 to 60.1 | 60.0 to 60.1 |
| Gate g | 3 | 46 | 20.1 to 22.3 | 46.4 to 46.9 | 46.3 to 46.9 |
| Plate divider pb, one per bit | 2 | 110, 150, 145 | 15.1 to 19.2 | 109 to 151 | shared with the I core |

The drains and the coil-side nodes were on their floorplan estimates. Half of each drain's load, 14 fF, couples it to the device source, mostly inside the generated device's own fingers. Each coil-side node has 23 fF to vctrl inside its varactor cell. Magic's extraction of each capacitor cell alone gives 12.7 fF to the substrate from the bottom plates of the feedback and bypass capacitors (s), and for the coupling capacitor 6.0 fF from its top plate (t) and 18.1 fF from its bottom plate, which the schematic puts on r. The excess of t and r thus lies mostly in the kit's cells. Of the device source's 38 fF, 14 fF is the drain coupling, 12 to 13 fF goes to vss, of which 9.6 fF is the top plates of the bypass and coupling capacitors, and 4 fF goes to the gate. Each varactor node has 32.5 fF to vctrl inside its varactor cell, so less than 10 fF of its 60 fF is wiring. The gates carry about 9 fF more than in the former drawing, because the device now sits further from the gate column. Each pb net runs along all four channels to the columns at the right, and most of its load is coupling to the neighbouring pb and band-code tracks, which are quiet DC nets. It sits behind the 5 kOhm plate resistors. The range figures of Section 8 are those of the schematic with the extraction's totals as its estimates. The extracted core itself ran the end bands of qvco_tune outside CI (band 0 from qvco_tune with the scratch configuration's layout key, which signoff stopped after 25 minutes, and band 7 from the same deck with the band code changed, at the trim code, 0.30 V and vdd - 0.30 V): band 0 reaches 5.249 GHz at ss and 5.475 GHz at ff at 0.30 V, and band 7 falls to 4.789 GHz at ss and 5.018 GHz at ff at vdd - 0.30 V, against 5.254, 5.532, 4.726 and 4.996 GHz on the schematic. The extracted span is narrower at both ends, so range_high keeps 0.94% at ss but range_low misses by 0.37% at ff on the extracted core (doc/failures.md).

## 5. Loop

The filter is R1 = 4.5 kOhm with C1 = 120 pF in fifteen 8 pF cap_cmim units (0.080 mm2), C2 = 0.3 pF and R3 = 250 Ohm, and the varactors' own 2.2 to 2.6 pF on vctrl takes the place of C3. That load lies in parallel with C2 below the R3 pole, and with the former R1 of 7.5 kOhm it made a pole near 7 MHz that held the margin at 55 to 60 deg for any C1, so the step response rang into the window of the whole loop's frequency row. A low R1 and a large C1 need a larger pump. Its unit is 2.5 times the former one, with every finger, switch and cascode widened alike and the off branch's capacitor and buffer with them, and kit buffers drive the steering switches so that the charge follows the phase error linearly. The preset ladder is 6 kOhm (200 uA), which settles C1 through R1 and the preset switches with a time constant of about 0.8 us at tt and 1.0 us at ss (estimated from the fitted R1 and C1 of bench model and the 2 kOhm of the ladder's tap and switches that tb/pump_model.sv takes), inside the 256 logic cycles (3.2 us) that the logic waits after a preset change. The logic bench runs that settling in its pump model and passes.

The loop figures are recomputed by bench model at each corner from schematic block runs at that corner. Each band's tuning and the varactors' control-line capacitance come from transistor runs of clockgen.sp with its product loads, the control held through lpf.sp and stepped over the three presets and two points between them. R1, C1, C2 and R3 are fitted to two .ac runs of lpf.sp. The pump's static current comes from .dc runs of cp.sp, and its charge per picosecond of phase offset from the PFD, pump and filter at 0 and +-40 ps. In that run the divided clock comes from a TSPC /16 driven at its input, the reference through 100 Ohm and a kit buffer, and each cycle's lag is read at the PFD's inputs. For every target from 5.00 to 5.20 GHz in 10 MHz steps the logic's band search, coverage check and gain set are run on these figures. The unity-gain frequency comes from the full third-order network, and the phase margin from the sampled loop.

The table gives the filter and pump as measured at each corner (bench model in the clean-clone CI run of 382ab00).

| Corner | R1 | C1 | C2 + pump output | R3 | Pulsed/static pump |
|---|---|---|---|---|---|
| tt | 4.50 kOhm | 119.8 pF | 0.36 + 0.26 pF | 216 Ohm | 0.70 to 0.73 |
| ss | 5.04 kOhm | 131.8 pF | 0.39 + 0.27 pF | 235 Ohm | 0.67 to 0.71 |
| ff | 4.02 kOhm | 107.8 pF | 0.33 + 0.26 pF | 198 Ohm | 0.68 to 0.72 |

The table gives, for each band in use, the range over its targets (bench model in the clean-clone CI run of 382ab00, model figures from schematic block runs).

| Corner | Band | Targets (GHz) | vctrl (V) | Kvco (MHz/V) | Pump codes | C3 (fF) | Bandwidth (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | 5.16 to 5.20 | 0.535 to 0.735 | -204 to -196 | 10, 12, 13 | 1999 to 2231 | 3.72 to 4.29 | 66.3 |
| tt | 3 | 5.10 to 5.15 | 0.474 to 0.725 | -206 to -193 | 11, 13 | 1977 to 2219 | 3.83 to 4.29 | 66.5 |
| tt | 4 | 5.04 to 5.09 | 0.478 to 0.740 | -211 to -185 | 10, 13 | 1957 to 2236 | 3.55 to 4.04 | 67.1 |
| tt | 5 | 5.00 to 5.03 | 0.487 to 0.647 | -201 to -183 | 10, 11, 13, 14 | 1967 to 2113 | 3.50 to 4.12 | 67.6 |
| ss | 0 | 5.17 to 5.20 | 0.552 to 0.688 | -225 to -209 | 12, 13, 14 | 1970 to 2117 | 3.73 to 4.07 | 66.5 |
| ss | 1 | 5.10 to 5.16 | 0.397 to 0.690 | -220 to -191 | 13, 14, 15 | 1886 to 2120 | 3.55 to 4.00 | 66.8 |
| ss | 2 | 5.03 to 5.09 | 0.422 to 0.719 | -213 to -190 | 13, 14, 15 | 1888 to 2154 | 3.53 to 3.90 | 67.2 |
| ss | 3 | 5.00 to 5.02 | 0.447 to 0.554 | -195 to -184 | 15 | 1901 to 1974 | 3.48 to 3.67 | 68.7 |
| ff | 4 | 5.18 to 5.20 | 0.658 to 0.760 | -199 to -185 | 13, 14 | 2208 to 2352 | 4.25 to 4.68 | 65.7 |
| ff | 5 | 5.13 to 5.17 | 0.514 to 0.737 | -195 to -167 | 9, 10, 14, 15 | 2066 to 2318 | 3.43 to 4.78 | 65.5 |
| ff | 6 | 5.08 to 5.12 | 0.488 to 0.717 | -198 to -163 | 9, 10, 14, 15 | 2046 to 2286 | 3.36 to 4.70 | 66.0 |
| ff | 7 | 5.00 to 5.07 | 0.482 to 0.881 | -199 to -147 | 10, 14, 15 | 2050 to 2472 | 3.53 to 4.62 | 66.0 |

Kvco is negative, because the varactors add capacitance as vctrl rises. UP (reference early) therefore makes the pump sink, and vctrl falls to raise the frequency. The preset ladder's outer taps sit at 0.275 and 0.725 vdd, because at 0.35 and 0.65 vdd no band bracketed 5.00 GHz at ss. The gain table of tools/gain_table.py holds Icp |Kvco| near 1.294 mA x 250 MHz/V with one pump unit for every corner, while the unit is 72, 57 and 91 uA at tt, ss and ff. The product was raised 1.25 times for the re-centred core, whose lowest bandwidth at ff had fallen to 2.2 MHz. At ff the high preset's half range still reads a slope unlike the local one, so the gain set picks codes 9 or 10 for some targets of bands 5 and 6 and 14 or 15 for others. The loop sits at 3.4 to 4.8 MHz at every corner, 34% above bandwidth_min at its lowest.

The rebuilt pump was checked with cp_check (schematic). Source and sink agree within 2.0% at tt and within 1.4% at ss between 0.46 and 0.68 V, and differ by 4.1% at code 4 and 4.9% at code 15 with the output at 0.35 V at ss, where the sink's cascode runs out of headroom. The lowest lock voltage in use is 0.397 V, at ss (bench model). The off branch follows out within 35 mV at tt and 58 mV at ss.

The whole transistor loop (bench loop) starts from the corner's calibrated codes, found by make fit (Section 4). An open run with the PFD held in reset gives the lock voltage, the charge that the tanks' start-up hands to the filter, and the divided clock's phase. The PFD is released 48 ns into the run with the reference about 50 ps ahead of the divided clock (73 ps at ff), and the run ends 47 reference cycles (294 ns) later, because with 41 the loop at ss still moved 2.5 ps over the row's window (doc/failures.md). The closed run uses ngspice's KLU solver. bench model's pulsed run predicts static offsets of -9.4, -20.3 and -1.0 ps at tt, ss and ff (loop_model_offset_ps), against -9.6, -19.6 and -2.7 ps that the loop's own per-cycle filter charge gives (loop_own_offset_ps). The model's trajectory follows the transistors within 9.7, 9.1 and 14.1% of the step, so the row model_agreement is met. The table gives the whole loop's figures (loop in the clean-clone CI run of 382ab00, schematic).

| Corner | Codes (bias, band, pump) | Phase error, last 20 cycles | Frequency error, last 20 cycles | Model agreement | Closed run |
|---|---|---|---|---|---|
| tt | 5, 3, 13 | 12.71 ps | 6.75 ppm | 9.7% | 632 CPU s, 70,585 steps |
| ss | 6, 1, 13 | 23.12 ps | 6.07 ppm | 9.1% | 575 CPU s |
| ff | 4, 6, 12 | 3.64 ps | 11.68 ppm | 14.1% | 616 CPU s |

The phase error at ss is the PFD and pump's static offset at that corner, which the loop holds after it has settled.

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
| tt | 0 | 3 | 3 | 4 | 13 |
| ss | 2 | 5 | 1 | 8 | 15 |
| ff | 0 | 3 | 4 | 7 | 13 |

The logic reaches the codes of Section 4 at every corner, equal to the file's (logic in the clean-clone CI run of 382ab00). The bench accepts a band or pump code other than the file's only where a count reading within two counts of the model's would give it.

## 7. Noise estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient. The QVCO phase noise, the pump noise and the jitter are therefore estimates from simulated sensitivities and device noise, after A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators". bench noise makes them at each corner at the calibrated codes from its own schematic runs (model/noise.py), and integrates them through the closed loop from 10 kHz to 100 MHz.

The impulse sensitivity function comes from transients of the QVCO with its product loads and the bias block at the trim code. Twenty-four charge kicks of 4 fC go to the drain, source-tank and gate nodes, each family at eight equally spaced phases of the cycle, and are read from the zero crossings of ip - in against a run with zero-amplitude kicks on the same time points. The kick runs take each their own period, corrected for the integration's frequency loss. The estimate runs at 100 steps a cycle, and every run repeats the kicks at 50 steps a cycle as its check. Device noise comes from .noise at 16 points of one cycle, with the core's nodes forced to their transient voltages. Flicker of the core devices is upconverted by the ISF's dc term, a small difference of two families' fits, so it enters the estimate only where the two steps agree within 1 dB. Two runs with the bias DAC current raised 5% give the sensitivity to the bias, and .noise at a core gate gives the noise of vb. The pump noise is .noise of the pump and bias with both branches on, times the PFD's on-time share in lock. The reference floor of -150 dBc/Hz is assumed, not simulated.

The table gives the contributors at 1 MHz offset and the jitter (bench noise in the clean-clone CI run of 382ab00, estimates from simulated sensitivities and device noise on the schematic). The bench runs the core with hold high, so vb comes through its 20 kHz filter, and adds the varactor reference dividers' noise through df/dvref, from a run with a dc current into the four reference nodes.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, vctrl, bias code, pump code | 3, 0.626 V, 5, 13 | 1, 0.599 V, 6, 13 | 6, 0.489 V, 4, 12 |
| df/dvb, df/dvref (MHz/V) | 174.7, 96.5 | 92.3, 103.5 | 261.3, 13.1 |
| Core devices, thermal (dBc/Hz) | -118.9 | -117.0 | -119.4 |
| Core devices, flicker (dBc/Hz) | -124.0, left out | -130.3, left out | -119.6, left out |
| Coil loss (dBc/Hz) | -118.1 | -117.2 | -118.5 |
| Tank loss (dBc/Hz) | -124.5 | -123.2 | -124.5 |
| Bias block through vb (dBc/Hz) | -159.2 | -172.6 | -154.1 |
| Gate resistors and vb through df/dvb, bias_path (dBc/Hz) | -124.4 | -128.8 | -121.8 |
| Varactor reference dividers (dBc/Hz) | -134.6 | -132.6 | -153.1 |
| QVCO total, pn_1mhz_dbc (dBc/Hz) | -114.4 | -113.4 | -114.5 |
| Widest spread of a contributor between 100 and 50 steps (dB) | 2.64 (filter) | 0.95 (filter) | 2.56 (filter) |
| Loop bandwidth and margin in this bench | 4.30 MHz, 67.1 deg | 3.98 MHz, 67.3 deg | 4.57 MHz, 67.8 deg |
| Jitter from the QVCO, pump and reference (ps) | 0.057, 0.091, 0.124 | 0.067, 0.125, 0.118 | 0.054, 0.071, 0.128 |
| jitter_ps, 10 kHz to 100 MHz | 0.164 | 0.184 | 0.156 |

The coil loss leads at tt and ff and the core devices' thermal noise at ss, and the bias path lies 3.3 to 11.8 dB under the largest contributor, so the stretch row of -110 dBc/Hz is met at every corner. On the former core the bias path led at every corner (-90.6, -96.5 and -91.6 dBc/Hz, df/dvb 591, 206 and 612 MHz/V, clean-clone CI run of ee21606). The core flicker moved 4.95, 9.72 and 1.55 dB between the two steps, over the 1 dB that the estimate asks, so it is left out at every corner. With it the total reads -114.0, -113.3 and -113.3 dBc/Hz. Each kick also leaves a slow tail through the gate bias network (1.8 to 2.9 ns), whose fit is not trusted, and the estimate uses the fast steps only, so it may be optimistic (-107.5, -110.4 and -105.3 dBc/Hz with the settled steps). The bench costs 496 to 544 CPU s a corner.

## 8. Results

The table gives each row of the specification with its figure at each corner from the clean-clone CI run of 382ab00 (`bash .ci/run`, schematic netlists, model figures from bench model, noise figures from bench noise).

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| range_low | at most 5.00 GHz | 4.852 | 4.726 | 4.996 | qvco_tune | met |
| range_high | at least 5.20 GHz | 5.390 | 5.254 | 5.532 | qvco_tune | met |
| band_overlap | at least 30% | 85.0 | 52.9 | 112.2 | qvco_tune | met |
| core_stress | at most 1.65 V | 1.368 | 1.355 | 1.411 | qvco_tune | met |
| lock_settle_phase | at most 25 ps | 3.90 | 1.34 | 6.60 | pll_settle | met |
| lock_settle_freq | at most 20 ppm | 3.19 | 3.40 | 6.97 | pll_settle | met |
| lock_ten_count (-40, +40 ps) | exactly 32 | 32, 32 | 32, 32 | 32, 32 | pll_ten | met |
| lock_ten_sign (-40, +40 ps) | 1 | 1, 1 | 1, 1 | 1, 1 | pll_ten | met |
| lock_transistor_typical, lock_transistor | at most 25 ps | 12.71 | 23.12 | 3.64 | loop | met |
| lock_transistor_freq | at most 20 ppm | 6.75 | 6.07 | 11.68 | loop | met |
| quadrature_error (worst of 5 samples) | at most 3 deg | 7.19 | 7.96 | 6.57 | qvco_start | not met |
| wrong_sense (of 5 samples) | 0 | 0 | 0 | 0 | qvco_start | met |
| power | at most 36 mW | 25.05 | | | loop | met |
| ref_spur (stretch -45 dBc) | at most -40 dBc | -64.9 | -61.0 | -69.6 | cp_spur | met |
| bandwidth_min, bandwidth_max | 2.5 to 6 MHz | 3.50 to 4.30 | 3.48 to 4.07 | 3.36 to 4.78 | model | met |
| phase_margin | at least 50 deg | 66.4 | 66.5 | 65.6 | model | met |
| jitter (estimate) | at most 1.5 ps | 0.164 | 0.184 | 0.156 | noise | met |
| phase_noise_stretch (estimate) | at most -110 dBc/Hz | -114.4 | -113.4 | -114.5 | noise | met, stretch |
| model_agreement | at most 20% | 9.7 | 9.1 | 14.1 | loop | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic | met |
| logic_setup, logic_hold, logic_route | 0 ns, 0 ns, 0 | | | | flow | not built |

The quadrature start bench (qvco_start) runs the QVCO inside clockgen.sp, with four kit flip-flops on its buffers and the filter at the mid preset, from a 2 ns supply ramp with osc_en low. osc_en then rises, vb is held at code 0 for 55 ns and stepped through the codes up to the start code at band 7, and the trim code and the lock band follow. The bench refuses a run whose vb lies more than 5 mV from its code-0 value at the first step, judged from the decay of its last two 5 ns moves. From 25 ns after the trim step the run is stopped every 2.5 ns, and it ends once the swing has moved less than 2% over 10 ns and no spacing has moved more than 0.05 deg between the last two 5 ns spans (at most 80 ns). The four rising-edge spacings at the loaded buffer outputs are averaged over the last 5 ns. The run keeps 6 ps steps and uses ngspice's KLU solver. On the same 15 samples (the lpf.sp of that time) the former 160 ns run at 4 ps steps gave the same sense and a quadrature error within 0.061 deg of the short run's. Each of the five samples at a corner takes the kit's mismatch with its own fixed seed. The table gives the spacings of the worst sample at each corner (qvco_start in the clean-clone CI run of 382ab00, schematic).

| Corner | quad_error_deg | I to Q | Q to Ib | Ib to Qb | Qb to I | Tank I to Q |
|---|---|---|---|---|---|---|
| tt | 7.19 | 95.64 | 82.96 | 97.19 | 84.21 | 95.76 |
| ss | 7.96 | 95.14 | 82.63 | 97.96 | 84.27 | 96.07 |
| ff | 6.57 | 95.55 | 83.43 | 96.43 | 84.58 | 95.40 |

No start came up with I lagging Q. Sample 5 is the worst at every corner, and its tanks alone sit 5.4 to 6.1 deg from quadrature, while samples 1 to 4 read 0.47 to 3.62 deg with their converters. The four CML-to-CMOS converters add a skew of 0.60 to 2.10 ps between the fastest and the slowest of a sample (1 ps is 1.8 deg), and the buffers' duty cycle lies between 48.4% and 51.0%. The kit draws each device's mismatch in the order in which the deck places the devices, so any device added in front of the QVCO in the deck gives every seed a new draw: with the former lpf.sp on the same tree tt samples 1 and 2 gave their former 2.73 and 1.72 deg again, and the same file with one inert nmos added gave 5.42 and 3.03 deg. Five fixed seeds a corner are therefore too few to hold the row's figure from one netlist to the next (doc/failures.md).

The reference spur comes from the PFD, pump and filter in lock with real edges (bench cp_spur). The QVCO is probed with its product loads at the calibrated codes, and a second probe at the lock voltage gives the local Kvco and the QVCO's control-line capacitance, which then loads the filter. The reference reaches the PFD through 100 Ohm and a kit buffer and the divided clock comes from a TSPC /16. The bench finds the offset of zero net pump charge (static_offset_ps: -10.1 ps at tt, -21.2 ps at ss, -4.1 ps at ff in the clean-clone CI run of 382ab00) and measures the control-line ripple there. A ripple A_k at harmonic k gives a sideband of 20 log10(|Kvco| A_k / (2 k f_ref)), and spur_dbc is the largest for k = 1 to 3.

The ten-cycle run (bench pll_ten) starts the whole transistor loop in lock with the reference 40 ps early or late, and runs ten reference cycles. It is a single ngspice run, which the bench stops and resumes in ngspice's pipe mode. Up to the release at 26.5 ns the PFD is held in reset, and a bench source holds the pump output and C1 through a switch that opens at the release. The hold first sits at vdd/2 - 50 mV and vdd/2 + 50 mV, which give the band's frequency and slope, then moves to the lock voltage from that slope at 12 ns, is corrected at 18.5 ns from the frequency held from 14.5 ns, and is corrected again at 25 ns from the frequency held from 21 ns and the slope between the two held levels. Each held frequency is carried linearly to the release, because the frequency still climbs for some ns after each step of the hold. The second correction serves ff, whose lock voltage (0.49 V) lies far from vdd/2, where the band's slope is -201 MHz/V against the probe's -154 MHz/V; with one correction the loop was released some 370 ppm off at ff and both leads moved vctrl down. At the last stop the reference is moved so that its edge reaches the PFD 40 ps before or after the first divided edge more than 1 ns past the release. Both rows run at both leads. The table gives the results of the clean-clone CI run of 382ab00 (schematic).

| Corner | Band | Held levels, slope, lock | vctrl moved, reference late | vctrl moved, reference early | Error over ten cycles, reference late | Error over ten cycles, reference early |
|---|---|---|---|---|---|---|
| tt | 3 | 0.627, 0.626 V, -203 MHz/V (probe's), 0.625 V | +6.98 mV | -9.10 mV | -39.9 to -11.8 ps | 40.0 to -8.3 ps |
| ss | 1 | 0.598, 0.593 V, -218 MHz/V (probe's), 0.594 V | +4.15 mV | -12.47 mV | -40.0 to -22.1 ps | 40.0 to -16.1 ps |
| ff | 6 | 0.470, 0.513 V, -201 MHz/V, 0.491 V | +6.93 mV | -4.05 mV | -39.6 to +2.0 ps | 40.5 to +1.3 ps |

Every divided period held 32 oscillator cycles at every corner and lead, and a reference that leads lowers vctrl, which raises the frequency. At tt and ss the two held levels lie within 5 mV, so the probe's slope stands. A run costs 172 to 185 CPU s and 19,081 time points.

The settling run (bench pll_settle) holds the Verilog-A QVCO fitted at each corner to a transistor probe at the trim code, a digital /32, and the transistor PFD, pump, filter and bias, and starts from the preset codes with the reference 105 ps ahead. The reference source is a clipped sine, vdd/2 (1 + tanh(k sin(2 pi f t))), with the 10-90% time of a 40 ps pulse edge, behind 100 Ohm and a kit buffer: the pulse's corners are breakpoints, and one that fell within a step of a divider event stopped ngspice (timestep too small) at ss, and at tt in an earlier run. The transistor probe keeps 50 steps a cycle, while the model and loop runs take 25, and the model's f0 is trimmed at the lock voltage to within 5 ppm, because trap lowers the model's frequency by about 0.55% at that step. In the clean-clone CI run of 382ab00 it settled to 3.90, 1.34 and 6.60 ps and 3.19, 3.40 and 6.97 ppm at tt, ss and ff. The 900 ns run costs 263 to 271 CPU s.

## 9. Crossings

Each block's shortest bench ran once at the crossings of the ranges, outside CI (`make crossings`, record in bench/crossings.md, schematic). The divider chain, the pump with its PFD and filter, and the bias work at all four. qvco_tune keeps the range and overlap rows at every crossing, but misses core_stress at all four (1.69 to 2.02 V). The crossings take the process corner's trim code. Source stepping alone did not find the operating point of some qvco_tune runs at ss, 1.14 V and -40 C, and those runs were repeated with ngspice's default operating-point steps. The bias and QVCO rows are from runs with the present bias.sp, the divider and pump rows from the earlier runs of the same record. The rebuilt pump and filter have not been run at the crossings, so the cp_check row is that of the former pump. The table gives the key figures.

| Block | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | ff, R and C wcs | ss, R and C bcs |
|---|---|---|---|---|
| div_chain | ratio 32.004, /2 to 13 GHz | 32.001, 12 GHz | 32.001, 13 GHz | 32.003, 14 GHz |
| cp_check | 298/297 uA, 1.7%, reset 310 ps | 326/330 uA, 4.8%, 202 ps | 334/337 uA, 2.6%, 182 ps | 325/325 uA, 1.5%, 271 ps |
| bias_check | ibias 16.1 uA, iref 25.2 uA | 39.7, 32.0 uA | 22.5, 30.7 uA | 28.0, 31.5 uA |
| qvco_tune | 4.635 to 5.282 GHz, 90%, stress 1.687 V | 4.923 to 5.511 GHz, 78%, 1.862 V | 4.584 to 5.221 GHz, 97%, 1.849 V | 4.988 to 5.597 GHz, 78%, 2.016 V |

## 10. Simulation cost

ngspice's PSP devices cost about 8 to 14 us each per Newton iteration on this machine, at about three iterations a step, so the run time of the whole loop follows its device count. The table gives the CPU time of each bench at one corner in the clean-clone CI run of 382ab00, with up to eight runs on eight cores (the benches' own cpu lines).

| Bench | Runs | CPU time a corner, lead or sample |
|---|---|---|
| loop | two probes, the open run, 342 ns closed with KLU, the model's block runs | 575 to 632 s for the closed run, 763 to 835 s for the bench |
| noise | tuning, pump and filter runs, the kick runs at 100 and 50 steps a cycle, .noise, two at a time | 496 to 544 s, in 449 to 472 s of wall time |
| pll_settle | probes at 50 steps a cycle, then 900 ns of the Verilog-A QVCO at 25 | 263 to 271 s for the 900 ns, 301 to 308 s in all |
| model | five tuning runs and the TSPC pulsed pump runs, two at a time | 253 to 336 s |
| qvco_tune | 8 bands and the stress runs at codes 3 to 7 | 183 to 200 s |
| pll_ten | one run: the held probe and lock to 26.5 ns, then 65.6 ns closed, 19,081 time points | 172 to 185 s at each of 6 leads and corners |
| qvco_start | supply ramp to a settled swing at 6 ps steps with KLU, for each of 15 samples | 85 to 120 s, 1,506 s in all |
| cp_spur | two probes and the spur runs | 72 to 84 s |
| make fit | 8 bands at three presets two at a time, the bias search, the free-run count | 299 to 336 s, about 3 minutes of wall time for the three corners |
| logic | Icarus, every case once | about 90 s of wall time |

The whole CI run of 520bceb took 30 minutes (1,770 s): tests, build and fits 4, the sign-off's benches 20 and its faults 6, with the same figures as the run of 382ab00 (31 minutes), whose CPU times the table gives. signoff starts the benches in the order of the locked rows, which run longest first, so the three loop runs start at once and set the benches' end. The fault on R1 reruns only the model bench (block runs and gain set), and the pump fault only cp_spur. The run of ee21606 took 54 minutes, and the earlier runs 139 minutes (61b1d89) and 112 minutes (8bdb278), when the model bench held the noise kicks, qvco_start ran 161 ns at 4 ps steps from the ramp (524 to 604 s a sample) and pll_ten ran a third, lead-free run at each corner. The plan's 650 ns of whole loop at 50 steps a cycle would take about 45 minutes, so the loop runs 342 ns at 40 steps a cycle, which lowers every oscillator run by the same 0.2%.

## 11. Open items

Everything that the specification asks for and that is not met or not built is listed in signoff/pending, which CI prints. The main open parts are the quadrature error, which the tanks' mismatch sets, the 2% margins of the bands (DR-24), the drawn core's place in every bench, the layout fault, the logic's OpenROAD flow and the coupling sweep.
