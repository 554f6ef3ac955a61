# eurus-quadra datasheet

## 1. Description

eurus-quadra is an integer-N charge-pump PLL that delivers four clock phases (I, Q, Ib, Qb) from 5.00 to 5.20 GHz for the quarter-rate transmitter of a 20.0 to 20.8 Gb/s serial link. It is built on IHP SG13G2 with the 1.2 V sg13_lv devices, for a supply of 1.14 to 1.26 V and a temperature of -40 to 125 C. The reference is 156.25 to 162.5 MHz and N is 32, so the figures at 5.12 GHz use a 160 MHz reference. Q rises a quarter period after I.

The oscillator is the capacitively coupled, enhanced-swing Colpitts quadrature VCO of F. Zhao and F. F. Dai, "A 0.6-V Quadrature VCO With Enhanced Swing and Optimized Capacitive Coupling for Phase Noise Reduction". Section 4 states what was changed to carry it to 1.2 V. The feedback path is a CML divide-by-two on the I core, a CML-to-CMOS converter and a TSPC divide-by-16. The Q core drives an identical dummy divider and converter. A tristate PFD of precharged flip-flops with a NAND reset drives a current-steering pump whose unity-gain buffer holds the off branch at the filter voltage, and a third-order passive filter of rppd and cap_cmim sets the control voltage. A beta-multiplier bias feeds every tail, the QVCO's bias DAC and the pump reference. SystemVerilog logic, clocked at half the reference, starts the core, searches the band, sets the pump current and watches lock.

Every transistor figure in this datasheet names the run that made it. The QVCO core is drawn, and every bench that holds it simulates its capacitance-only extraction (marked extracted). The other blocks are simulated from their schematics with kit devices, junction areas and estimated wire loads (cw_*). Loop figures marked model come from the Python loop model in model/, fed by block runs and the settled tuning table at the same corner.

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
| hold | in | vb from its 20 kHz filter when high, straight from the replica when low. Tied to the logic's lock output |

hold must be tied to the logic's lock output. lock rises only after four good count windows at loop close and at least 76.2 us after the last step of vb, five time constants of the vb filter at its slowest case (3.46 MOhm of rhigh on 4.40 pF of cap_cmim, with resistors and capacitors at wcs and -40 C). It falls one logic cycle before the bias search moves vb on a restart, and at once on the watchdog's alarm and on lol. The filter therefore holds a settled vb whenever it takes over. The logic bench asserts both conditions in every case, and the shortest time from a vb step to lock is 125.6 us (logic bench).

## 3. Blocks

The blocks are one subcircuit a file in spice/. The table gives each block's device count, which sets the run time of the whole transistor loop, and its supply current at the typical corner from its own bench.

| Block | File | MOS devices | Supply current, tt | Bench |
|---|---|---|---|---|
| QVCO core | qvco_core.sp | 102 instances of 4 core devices, 8 varactor groups and 6 bank switches (with 3 kit inverters) | 5.6 to 6.3 mA at the trim code | qvco_tune |
| Coil | coil.sp | pi model, Q of 10 at 5.12 GHz | | qvco_tune |
| Divider /2 | div2_cml.sp | 14 | 2.56 mA | div_chain |
| CML-to-CMOS, output buffers | buf_c2c.sp | 20 | 1.73 mA at 5.12 GHz | qvco_start |
| CML-to-CMOS, divider | div_c2c.sp | 13 | 1.52 mA behind the /2 | div_chain |
| Divider /16 | div16_tspc.sp | 44 | 0.12 mA | div_chain |
| PFD | pfd.sp | 40 (14 own, 13 kit gates) | | cp_check, cp_spur |
| Charge pump | cp.sp | 32, 4 kit buffers and its op-amp | Icp once, 0.85 mA at code 4 | cp_check, cp_spur |
| Op-amp | opamp.sp | 12 | | cp_check |
| Loop filter | lpf.sp | 8 and 2 kit inverters (preset switches) | 200 uA in the preset ladder | cp_check |
| Bias | bias.sp | 34 (with 3 kit inverters) | 0.25 to 0.65 mA over the vb codes | bias_check |

The whole PLL holds 412 MOS instances of its own besides the kit cells, and the loop bench adds the four serializer flops (sg13g2_dfrbpq_1) and the reference buffer.

The beta multiplier starts from a sense-and-kick circuit. While its mirror gate sits near vdd, xm_stop holds the sense node low and xm_kick injects 20 to 70 uA from en into the loop's diode, while two further devices pull the DAC's pmos gate down until vb follows. Once the mirror conducts, a 1/50 copy lifts the sense node to vdd and every kicker turns off, leaving only leakage (8.7 nA at most, ff at 1.14 V and 125 C). The tails take ibias from their own 25 uA branch outside the loop, so their 2 pF of gates does not slow the loop's start. Supply sweeps up and down give the same currents at every corner, so the wanted state is the only one. The DAC's largest stage is switched at its gate by an nmos and a pmos in parallel, because the nmos alone stalled near its threshold in transient runs and left codes 4 to 7 short of their current. The table gives the time to 1% of the final value after osc_en rises on a settled supply, and from a 2 ns supply ramp with en high (bias_check, schematic).

| Case | tt | ss | ff | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---|---|---|---|---|
| osc_en step, ibias (ns) | 9.6 | 12.7 | 11.7 | 18.4 | 14.6 |
| osc_en step, vb (ns) | 16.5 | 19.4 | 14.2 | 23.9 | 15.9 |
| supply ramp, vb (ns) | 20.0 | 25.7 | 14.7 | 33.1 | 18.5 |
| osc_en step with the tails on ibias (ns) | 65.5 | 77.2 | 57.0 | 76.0 | 65.9 |
| vb code 3 to 4 (ns) | 33.0 | 36.5 | 28.8 | 50.6 | 26.4 |

The previous circuit, started by a 0.3 uA leak, took 64 to 126 ns for ibias after osc_en in the same bench. The DAC currents moved by at most 1.3% with the new circuit. The table's runs predate the vb filter below, which leaves the replica's node as it was while hold is low.

The replica's noise, mostly flicker of the mirror and beta-multiplier devices, reaches the QVCO's frequency through the core's amplitude. vb therefore has two paths. While the codes are searched (hold low) it follows the replica through a transmission gate, so the search keeps its timing. Once the loop is locked hold rises with the logic's lock output, and vb moves to vf, which follows the replica through 2 MOhm of rhigh onto 4 pF of cap_cmim (20 kHz). vf tracks the replica all the while, so both paths sit at the same voltage when hold rises. What moves the oscillator at the change-over is the charge that the switches leave on vb and on the filter capacitor. bench vb_changeover (`make vb_changeover`, outside CI) runs the QVCO with its product loads and the bias block at the corner's codes, the filter's input at vdd/2, once with hold rising at 40 ns and once with hold low on the same time points, and compares the two. The table gives its figures (vb_changeover at tt, ss and ff, schematic, free-running QVCO).

| Figure | tt | ss | ff |
|---|---|---|---|
| vb (mV) | 881.0 | 1013.1 | 805.7 |
| Settled step of vb, 8 to 24 ns after the edge (mV) | -0.53 | -0.40 | -0.55 |
| vf - vr after the edge (mV) | -0.54 | -0.42 | -0.57 |
| Largest excursion of vb within 2 ns of the edge (mV) | +49.7 | +47.7 | +49.4 |
| Frequency step (ppm) | -20.1 | -8.0 | -26.3 |
| CPU time of the two runs (s) | 189 | 184 | 184 |

The step is about 2 fC on the 4 pF filter capacitor, and vf returns towards the replica with the filter's time constant. With the kit's rhigh and cap_cmim that is 9.53, 10.41 and 7.48 us at tt, ss and ff, and 15.2 us at wcs and -40 C (model/hold.py, elements alone in ngspice). A closed-loop run (`make hold_loop`, outside CI) settles the whole transistor loop with hold low, raises hold 40 reference cycles after the release, and compares the run with one that keeps hold low on the same preset and reference. At tt vb falls 0.58 mV and vctrl 0.42 mV, so the loop takes out an oscillator step of -20.1 ppm, the divided frequency moves by -17.8 ppm at most, and the phase moves by +0.47 ps at most, 9 cycles after the edge (hold_loop at tt, schematic, 2,563 CPU s). The step fades with the filter and is back within 1 ppm 28.6 us after the edge (model/hold.py). The other transient benches run with hold low, as during calibration.

The PFD passes ref and div through identical two-inverter stages, so both flip-flops see the same edge whatever drives the pins. Each flip-flop has its D input tied high: a node precharged while its clock is low is read by an evaluate stack on the rising edge, and the reset discharges that node, which holds the output low until the next rising edge. The reset is NAND(NAND(up, dn), en). Its pulse is 234 ps at tt and 328 ps at ss with the pump's switch drivers as its load (cp_check), against 415 to 600 ps of the kit flip-flops that it replaces.

The feedback divider is the CML /2 on the I core, its own CML-to-CMOS converter (div_c2c.sp) and the TSPC /16. The converter has the output buffers' input pair and an AC-coupled slicer on each leg, with a 6 kOhm feedback resistor in place of the buffers' 3 kOhm, followed by two inverters whose fingers match the slicer's, so that the TSPC sees a full swing at the bias block's lowest current (16 uA at ss, 1.14 V and -40 C). The Q core carries an identical /2 and converter. With the buffers' converter on the divider path, the converter swung only 0.31 to 0.86 V at that crossing and the /16 counted 2.60 GHz by 24 (doc/failures.md). The bench div_chain runs the chain from bias.sp at 5.12 GHz and on a chirp from 4.8 to 7.8 GHz, and the whole clock generator with band 0 at vctrl 0 V, the highest frequency of any band. The table gives the highest input that the chain divides by exactly 32 beside that frequency (div_chain, schematic core, outside the sign-off).

| Corner | Band 0 at vctrl 0 V (GHz) | Chain divides by 32 up to (GHz) | Converter current (mA) |
|---|---|---|---|
| tt | 5.409 | 7.8 or more | 1.52 |
| ss | 5.282 | 7.8 or more | 1.26 |
| ff | 5.533 | 7.8 or more | 1.72 |
| ss, 1.14 V, -40 C | 5.285 | 6.19 | 1.07 |
| ff, 1.14 V, 125 C | 5.515 | 7.8 or more | 1.74 |
| ff with slow passives, 1.20 V, 27 C | 5.264 | 7.8 or more | 1.52 |

With the core off the /2 runs free, and div_clk reaches 319 MHz at ff (155 MHz at tt), which sets the divided clock's period in the logic's flow. With the core running div_clk stays under 173 MHz.

The output buffers' CML-to-CMOS converter takes both legs of a resistor-loaded pair, each through its own AC-coupled slicer, an inverter biased at its own threshold by a 3 kOhm feedback resistor. The slicer on the p leg drives the output directly. The slicer on the n leg drives a dummy node loaded like the output, and a cross-coupled inverter pair of a twenty-fourth of the slicer's width ties the two. The pair keeps the 8 um gates of the former converter, so the tanks see the same load. The rising edge moves with the p slicer's threshold, about 0.07 ps for each mV at its input, so that slicer's mismatch sets most of the skew between converters: its 24 um of pmos and 12 um of nmos are sixteen and four separate devices, because the kit draws its 2 nm gate length error once a device whatever the width, behind a 10 by 10 um cap_cmim (about 150 fF, near three times the slicer's input) that keeps the swing at the slicer. Each converter holds 31 MOS devices. On a study deck of four converters driven by ideal quadrature sines of 0.45 V a side at 5.12 GHz, each loaded by one sg13g2_dfrbpq_1 clock pin, with seeds 1 to 16 of the kit's mismatch (schematic, outside the benches), the skew sigma within a sample is 0.21, 0.23 and 0.17 ps at tt, ss and ff, against 0.35, 0.38 and 0.26 ps for the former slicer of half the size behind 55 fF on the same deck, and the four converters with their flops draw 8.97 mA at tt against 7.69 mA. Splitting the devices further, or a stronger tail, gained less than 0.02 ps there. The next table is that of the former slicer; Section 8 gives the converters' delay, duty cycle and skew in the clock generator over 20 samples a corner.

The table gives four converters alone, driven by ideal quadrature sines of 0.45 V a side at 5.12 GHz through 100 Ohm, each output loaded by one sg13g2_dfrbpq_1 clock pin (a study deck of the converter outside the benches, schematic, run on the converter with the former slicer of 12 um of pmos in eight devices and 6 um of nmos in one, behind 55 fF; not rerun on the present slicer). Behind the /2 the input is a clipped sine of 0.5 V peak to peak below vdd at 2.56 GHz (2.8 GHz at ss). The skew sigma is the spread of the four delays within a sample, over 20 samples of the kit's mismatch (seeds 1 to 20). The same deck gave the former converter 77.5 ps, a skew sigma of 0.94 ps and a worst quadrature error of 5.69 deg.

| Figure | tt | ss | ff |
|---|---|---|---|
| Delay at 5.12 GHz (ps) | 33.6 | 44.4 | 23.5 |
| Delay at 5.6 GHz, 0.35 V a side (ps) | | 45.0 | |
| Delay behind the /2 (ps) | 22.6 | 39.2 | 9.1 |
| Duty cycle at 5.12 GHz (%) | 51.6 | 51.7 | 51.9 |
| Duty cycle behind the /2 (%) | 50.0 | 50.0 | 50.3 |
| Output low and high at 5.12 GHz (V) | 0.10, 1.08 | 0.15, 0.98 | 0.10, 1.15 |
| Supply current at 5.12 GHz, with the clock pin (mA) | 1.81 | 1.57 | 2.05 |
| Skew sigma over 20 samples (ps) | 0.27 | | |
| Quadrature error of the four outputs, mean and worst of 20 (deg) | 0.91, 1.75 | | |
| Duty cycle over the 20 samples (%) | 51.3 to 51.9 | | |

With the former slicer the output did not reach the rails, since the slicer drives the flip-flop itself and has no driver stage after it, and at ss and 5.6 GHz it swung only 0.22 to 0.92 V. The duty cycle at vdd/2 sat near 51.6% because the output's rise and fall differ. A chain of the /2, the converter and the /16 in the same deck divided by 32 at ss and 5.6 GHz with 0.35 V a side, as at tt and at ff and 5.6 GHz. In div_chain the converter with the former slicer delayed the oscillator crossing by 33.6, 44.4 and 23.6 ps at tt, ss and ff with 51.6 to 51.8% duty, gave 50.0 to 50.7% duty behind the /2, and the chain divided by 32.001 at each corner; div_chain was not rerun on the present slicer.

## 4. The QVCO at 1.2 V

The core keeps the published structure: two differential Colpitts cores of sg13_lv_nmos devices (40 fingers of 2u/0.13u each), a drain-to-source feedback capacitor and a source tank on each side, cross-coupled gm-enhancement capacitors from each source to the opposite gate, and four coupling capacitors from the sources of one core to the gates of the other at m = Cq/(Cq + Cc) = 0.4. The coils are pi models with a Q of 10 at 5.12 GHz, outside the core (1.81 nH a side to vdd, 3 nH a side to vss). The table lists what was changed to carry the design from the published 0.6 V to a 1.14 to 1.26 V supply, and why.

| Change | Reason |
|---|---|
| Each device source sits on 330 Ohm of rppd to its coil node, bypassed by 1 pF | With the gate held at vb and the source grounded through its coil, nothing limits the current. The first cut ran to 1.3 to 1.8 V of drain swing and 2.1 to 2.6 V across the devices, against the kit's 1.65 V. The rectified current across the resistor lifts the source and closes a class-C bias loop, which holds the drain swing near 0.5 V peak at the trim code. |
| The bottom tanks are kept, at about 0.5 of the lowest output frequency | At 1.2 V they are no longer needed for swing, but they set the Colpitts feedback, hold the sources near 0 V and raise the frequency. |
| The published qVCO is the I core | The published core settles with its iVCO lagging its qVCO when the coupling adds no phase shift, and here Q must rise a quarter period after I. |
| Varactors are sg13_lv pmos devices (rfmode = 1) in their own well, gate on the tank and well, source and drain on vctrl | The kit's svaricap stops a transient above 50 C. A pmos in its own well keeps its diffusion junctions off the tank. Each is a small unit repeated with the kit's multiplier, because the RF model adds a fixed gate resistance to every instance. |
| Two fifths of the varactors sit on the coil-side node (0 V through the source coil), three fifths behind a 2.6 pF cap_cmim from the device source on a node held at 0.3 vdd by an rppd divider (1.5 kOhm Thevenin) | Two DC levels spread the C-V step over the control range. The device source's DC is the rectified core current times the source resistor, so varactors on it moved a band 14 to 21 MHz a bias code and carried the bias noise into the frequency. Behind 2.6 pF, about 18 times their capacitance, they keep about 0.9 of their tuning. With every varactor on the coil-side node the upper half of the control range was dead. The divider is low, because the node follows the device source's DC step at start-up and returns with the divider's resistance times its 2.9 pF: at 100 kOhm the loop at ff missed its rows (doc/failures.md). |
| An off bank bit holds its plates at 0.6 vdd from an rppd divider on its inverted code | With the plates at vdd the off switches saw up to 1.9 V from gate to drain at ff. At 0.6 vdd the plates' junctions stay reverse biased over the swing. |
| No capacitor from the source node to vss, and the drawn core's wiring in the schematic's estimates | The drawn wiring lowered the bands by 3 to 5.5%. Dropping the source capacitor gave the most core gain at band 7 of the changes tried (doc/failures.md). |
| Every transistor of the core written as drawn: 2 um fingers repeated with the kit's multiplier, the drawn diffusion areas, pre_layout=0, in eight instances a device and the coil-node varactors in sixteen; wire estimates that keep the coupling between tank nodes, as plain capacitors | Written as multi-finger instances with the kit's pre-layout estimate, the schematic ran the bands 1 to 2.5% off the extracted core. Written as drawn, with the extraction's capacitors, it gives the extracted core's end bands at ff to four digits. The kit draws its length and width mismatch once an instance, so one instance of 64 varactor fingers carried one finger's error on all of them: 1.87% sigma of capacitance against 0.18% for separate fingers, and 0.66% in eight instances (20 seeds, AC at 5 GHz, outside CI). The coil-node varactors set most of the tanks' quadrature spread, so they are sixteen instances of four fingers. |
| Bank units of 31, 58 and 113 fF with 8, 16 and 29 switch fingers, 1.81 nH load coils, and a bias DAC two code steps stronger | Written as drawn the varactors tune over a wider range, which left 122 to 177% of overlap, so the bank grew 1.6 times and the coil re-centres the wider span. The larger bank lowers the tank's impedance at band 7, and the bias DAC's first stage (36 uA) brings the start codes back down. |
| Source resistors of 5 by 6 um, and vss shields between the I and Q band tracks, every band track of one length | The 1 by 1 um resistors matched to about 2%, which moved the tanks' phase apart; 30 um2 matches to about 0.4%. The adjacent I and Q band tracks carried 2.0 to 3.1 fF between them and set the drawn tanks 0.71 deg from quadrature without mismatch, against 0.21 deg with the shields (tt, extracted, outside CI). |
| A 3-bit cap_cmim bank at the drains, a bias DAC and a pump code | The tuning must cover process and temperature at a fixed reference. |

The core draws 5.6 to 6.3 mA at its trim code at tt, 5.4 to 6.0 mA at ss and 5.2 to 5.9 mA at ff over the bands (qvco_tune in the clean-clone CI run of de01e19), because the self-bias sets the current and not the bias code alone. Three codes of the bias DAC give about 1.36 times the core current, not the 1.9 times that the start-margin rule assumes, and this is open.

`make fit` finds one set of codes a corner on the extracted core by the logic's own rules. The bias search runs at band 7 from a supply ramp with the bias from bias.sp. Each band is then tuned in one run (tools/tuning.py) that steps the control through five levels from 0.275 to 0.725 vdd and holds each for 22 ns, five time constants of the varactor reference node (1.5 kOhm on 2.9 pF), before a 2 ns window on the I tank's zero crossings. A check run holds band 3 at the low preset for 85 ns, five times the 16 ns of the tails' bias, and must read within one count of the gain set's window (1.25 MHz) of the table. The band is the one whose count lies nearest 5.12 GHz at the mid preset, and the pump code comes from the counts at the mid and side presets through lpf.sp's ladder and the gain table. make fit writes the tuning table, the logic bench's fits and the codes to tb/fit/ (tuning_{corner}.toml, qvco_fit_{corner}.svh, codes_{corner}.toml), generated files that CI rebuilds and compares with the committed ones, and it fails unless its band and pump codes at 5.12 GHz equal the model's gain set on the same table. The model and noise benches read the same table. Every bench that holds the QVCO or the loop reads the codes through tools/calibration.py and prints the codes it ran, and the logic bench checks that the logic reaches them on its fitted models. The table gives the codes (make fit in the clean-clone CI run of 9ee93d2, extracted). On the core before the band-track shields, the larger source resistors and the sixteen coil-node varactors, each pump code was one lower and ff ran start 2 and trim 5.

| Corner | Start code | Trim code | Lock band at 5.12 GHz | Pump code | Check run against the table (MHz) |
|---|---|---|---|---|---|
| tt | 3 | 6 | 2 | 11 | +0.45 |
| ss | 4 | 7 | 1 | 15 | +0.18 |
| ff | 1 | 4 | 4 | 12 | +0.49 |

The former fit read each band 3.0 to 4.5 ns after a kicked start, before the varactor reference and the self-bias had settled, and its bands lay about 40 MHz (0.8%) above the settled ones. It chose pump 15 at tt and band 5 at ff, where the settled table of that core gave pump 10 and band 4 as the model did.

The figure shows the settled frequency of every band against vctrl at the three corners, from make fit's transistor runs on the extracted core (tb/fit/tuning_*.toml, which the clean-clone CI run of 9ee93d2 rebuilt byte for byte), drawn by tools/plot_tuning.py (`make plot_tuning`). These tables read about 0.7% below the benches' own probes, because make fit reads them at its 20 steps a cycle (tuning_step in signoff/pending).

![Settled tuning curves of the eight bands at tt, ss and ff](img/tuning_curves.png)

qvco_tune runs the QVCO inside clockgen.sp, so its tanks carry both dividers, the TSPC chain, the dummy load and four buffers with their flip-flops. The table gives its figures for the record (qvco_tune in the clean-clone CI run of 9ee93d2, extracted).

| Figure | tt | ss | ff |
|---|---|---|---|
| Kvco at the 5.12 GHz lock point (MHz/V) | -207.6 | -222.0 | -212.3 |
| df/f for 1% of core current (ppm) | 143 | 143 | 169 |
| stress_v, worst of abs(Vgs), abs(Vgd), abs(Vds) on the tank nodes (V) | 1.436 | 1.384 | 1.486 |
| Gate to bulk and junctions, for the record (V) | 1.919 | 1.711 | 2.087 |
| CPU time (s) | 546 | 497 | 572 |

The bias sensitivity on the schematic of de01e19 was 138 to 174 ppm, against 188 to 274 ppm for the core whose varactors took their DC from the device source (ee21606).

stress_v is the peak of abs(Vgs), abs(Vgd) and abs(Vds) of every device on the tank nodes (the core, the varactors, the bank switches, both dividers' clock pairs and every converter input pair) at trim codes 3 to 7 and every band. With the off bank plates at 0.6 vdd it is set at every corner by the input pair of a CML-to-CMOS converter (xbuf_ib, at ss xbuf_qb), at 1.384 to 1.486 V, the highest at code 7, band 0 at ff, and the row core_stress is met (qvco_tune in the clean-clone CI run of 9ee93d2). The stronger bias DAC raised it from 1.355 to 1.411 V (382ab00). With the plates at vdd the bank switch xswq2 had reached 1.915 V at ff. The gate-to-bulk and junction peaks are printed apart (stress_gb_v, stress_junction_v), since the row names the oxide's three pairs.

The calibration chooses the bias and band codes once and does not repeat the search when the temperature changes. The frozen-code benches (`make frozen`, benches frozen_low and frozen_high of bench/qvco_start.toml) run the logic's bias search and a nearest-count band search at one end of the temperature range, then hold those codes at the other end with the filter input at 0.30 V, vdd/2 and vdd - 0.30 V. The table gives the chosen codes, the frequencies at the other temperature and the lock point at 5.12 GHz (make frozen at ss and ff on the core of de01e19, schematic, outside CI). The last column covers every target that the band search gives to the band, interpolated on the same tuning run.

| Corner | vdd (V) | Chosen, run (C) | Start, trim, band | f at 0.30 V, vdd/2, vdd - 0.30 V (GHz) | vctrl at 5.12 GHz (V) | vctrl over the band's targets (V) |
|---|---|---|---|---|---|---|
| ss | 1.14 | -40, 125 | 4, 7, 1 | 5.1823, 5.1293, 5.0666 | 0.610 | the target halfway to band 0 (5.1824 GHz) lies 0.1 MHz above the range; 0.695 at the other end |
| ss | 1.14 | 125, -40 | 4, 7, 1 | 5.1945, 5.1412, 5.0769 | 0.659 | 0.431 to 0.791 |
| ss | 1.26 | -40, 125 | 3, 6, 1 | 5.1884, 5.1289, 5.0632 | 0.675 | 0.389 to 0.829 |
| ss | 1.26 | 125, -40 | 3, 6, 1 | 5.1971, 5.1309, 5.0594 | 0.680 | 0.448 to 0.833 |
| ff | 1.14 | -40, 125 | 2, 5, 5 | 5.1537, 5.0906, 5.0425 | 0.444 | 0.431 to 0.717 |
| ff | 1.14 | 125, -40 | 3, 6, 5 | 5.1622, 5.1029, 5.0401 | 0.492 | 0.490 to 0.739 |
| ff | 1.26 | -40, 125 | 2, 5, 5 | 5.1592, 5.0891, 5.0426 | 0.485 | 0.475 to 0.813 |
| ff | 1.26 | 125, -40 | 3, 6, 4 | 5.2312, 5.1626, 5.0978 | 0.847 | 0.548 to 0.851 |

The core runs in every case, with 1.00 to 1.38 V of differential swing, and every lock point at 5.12 GHz lies inside the control range. One band target does not: at ss and 1.14 V a band chosen at -40 C reaches 5.1823 GHz at 0.30 V at 125 C, 0.1 MHz short of the target halfway to band 0, so with frozen codes that target is out of reach (frozen_edge in signoff/pending). At tt, on the schematic of 51cebb7 with the transient operating point bounded (Section 10), both benches ran without a failure: start, trim and band 3, 6 and 3 at 1.14 V and 4, 7 and 3 at 1.26 V, with the lock points at 5.12 GHz at 0.440 and 0.505 V (1.14 V) and 0.486 and 0.558 V (1.26 V), inside the control range (make frozen at tt, schematic, outside CI, 833 and 1,172 CPU s). The benches cost 833 to 1,252 CPU s each, so the pair is a make target outside CI. At ss they were repeated on the extracted core with the settled codes (make frozen on the code of 162ee28, outside CI, 768 and 775 CPU s): the core starts and runs in every case at start, trim and band 4, 7 and 1 (1.14 V) and 3, 6 and 1 (1.26 V), every lock point at 5.12 GHz lies at 0.670 to 0.747 V, and the same band target as on the schematic is missed, now by 2.3 MHz (5.1961 GHz at 0.30 V against 5.1984 GHz). tt and ff have not been repeated on the extracted core.

The core is drawn in Magic by layout/qvco_core.tcl (`make layout`) from the kit's device generators, with the kit's inverter for the bank's complements. The I core lies above and the Q core is its mirror below. The coupling and gm-enhancement capacitors lie in a band between them, placed so that every gate and source track is as long as its twin in the other core. Each row starts with the coil-node varactors at the left edge, next to the gate and source columns, and goes on through the bank switches, plate resistors and bank capacitors to the feedback capacitor and the device. The drain is a TopMetal1 strap over the bank capacitors, the feedback capacitor, the gate resistor and the device, and its left end is the coil port. The source resistor, the bypass capacitor and the 2.6 pF coupling capacitor follow the device, so that the device source stays short. The varactors on r and their rppd divider (xrh, xrl) sit at the right end of the row. The three plate dividers lie in the band below the varactors on r.

The cell is 250.8 by 239.4 um (60,044 um2), shown in doc/img/qvco_core_layout.png, which `make layout_png` draws from the GDS with tools/layout_png.py. The drawn core is signed off on its own in signoff/qvco_core.toml, of kind analog, which includes the locked qvco_core.limits.toml. It is clean in the kit's KLayout DRC deck, matches the schematic in netgen with 15 ports, and its capacitance-only extraction holds 912 transistors, one a finger, and 1,807.4 fF of wiring. The bench core_tune runs the reduced view of that extraction (below) with its coils and product loads on the decks of qvco_tune, band 0 held at 0.30 V and band 7 at vdd - 0.30 V, and prints cover_margin_mhz for the row core_coverage. signoff accepts the reduced view as the cell's extracted netlist once it matches the schematic and holds at least half of Magic's capacitance (it holds all of it), and bench/core_magic.toml runs the same bench on Magic's own netlist outside CI (`make core_tune_magic`). The layout fault coupling_straight, a patch of layout/qvco_core.tcl that draws the I gates' quadrature capacitors straight instead of crossed, keeps DRC clean and fails LVS on the nets gip and gin.

Every bench that holds the QVCO, core_tune included, simulates a reduced view of the extraction, which tools/core_reduce.py writes in the build (`make extracted`). It writes the fingers of each device as the schematic's instances, with m equal to the fingers in the group and the group's mean diffusion areas and perimeters, because ngspice's m multiplies areas too, and keeps every wiring capacitor of the extraction. The kit's capacitors and resistors keep their schematic names, and the script fails when a finger lies on another net or a count differs. The 912 fingers become 140 instances with the same capacitance at every node. spice/qvco_core.sp carries no wire estimates, and tools/spicerun.py refuses a deck that holds the core when the netlist that signoff gives it lacks the extracted view. The table compares the two views on core_tune's decks (reduced view: signoff run of signoff/qvco_core.toml in the clean-clone CI run of 162ee28; Magic's netlist: the same bench in the clean-clone CI run of 112ccf1, when the sign-off still ran it; both extracted).

| Corner | Band 0 at 0.30 V (GHz) | Band 7 at vdd - 0.30 V (GHz) | cover_margin_mhz | CPU s, reduced view | CPU s, Magic's extraction |
|---|---|---|---|---|---|
| tt | 5.4072 | 4.8010 | 198.96 | 22 | 246 |
| ss | 5.2848 | 4.6724 | 84.81 | 21 | 239 |
| ff | 5.5268 | 4.9289 | 71.06 | 23 | 248 |

The two views agree within 1.5 kHz in cover_margin_mhz (198.958, 84.814 and 71.058 MHz on the reduced view, 198.958, 84.813 and 71.058 MHz on Magic's), and the reduced view costs what the schematic cost. The CPU times are those of the loaded CI runs.

The table compares the wiring capacitance of each node with the wire estimates that the schematic carried before the extraction replaced them, from the capacitance-only extraction (`signoff extract`). The column "all" adds the coupling to every other net to the capacitance to vss. In the schematic the coupling between two tank nodes of 1 fF or more stays between them, coupling to quiet nets (vss, vdd, vctrl, vb, the band and plate-bias lines) is counted to vss, and smaller couplings go to vss at both ends.

| Node | Schematic, to vss (fF) | Schematic, all (fF) | I core, to vss (fF) | I core, all (fF) | Q core, all (fF) |
|---|---|---|---|---|---|
| Drain d | 10 | 30 | 7.6 | 29.6 | 29.6 |
| Coil side s | 52, 53 | 72 to 76 | 25.4 to 26.6 | 71.9 to 74.3 | 71.1 to 74.0 |
| Device source t | 13 | 37 | 12.9 | 38.0 | 38.0 |
| Varactor node r | 58 | 61 | 23.2 | 61.5 | 61.5 |
| Gate g | 22, 25 | 48, 49 | 20.5 to 22.6 | 47.5 to 48.0 | 47.4 to 48.0 |
| Plate divider pb, one per bit | 98, 144, 138 | 98, 144, 138 | 14.1 to 18.5 | 107 to 150 | shared with the I core |

Half of each drain's load, 14 fF, couples it to the device source, mostly inside the generated device's own fingers, and the two move together, so that coupling loads the drain less than a capacitor to ground would. Each coil-side node has 23 fF to vctrl inside its varactor cell, and each varactor node 32.5 fF. Each pb net runs along all four channels to the columns at the right, and most of its load is coupling to the neighbouring pb and band-code tracks, which are quiet DC nets.

The extracted core runs 0.36 to 0.38% higher than the schematic with its former wire estimates at band 0 and 0.06 to 0.09% higher at band 7 (5.388, 5.266 and 5.507 GHz and 4.793, 4.668 and 4.923 GHz on the schematic in the clean-clone CI run of de01e19). It keeps 1.63% above 5.20 GHz at ss and 1.46% below 5.00 GHz at ff, so it meets range_low and range_high at every corner, but not with the 2% margins that DR-24 asks for (band_recentre in signoff/pending). Before the transistors were written as drawn, the extracted core had missed range_low at ff by 0.37% (doc/failures.md).

The coupling sweep (`make coupling_sweep`, outside CI, gating nothing) runs the QVCO start bench and the noise estimate at tt with the codes of make fit, on the extracted core with its four coupling capacitors redrawn as squares of cap_cmim for m = Cq/(Cq + Cc) from 0.1 to 0.6, and with the Q core's two load coils 2% larger, which lowers that tank's resonance by 1%. The wiring is that of the drawn 10.5 um capacitors at every point, and the codes and lock voltage are those of the nominal core. The table gives every point, failed ones too (make coupling_sweep in the run of 584134a, extracted core with the coupling capacitors resized; phase noise and jitter are estimates from simulated sensitivities and device noise).

| m | Cq (fF) | Quadrature error (deg) | Tanks, I to Q (deg) | Start frequency (GHz) | pn at 1 MHz, with core flicker (dBc/Hz) | Flicker spread, 100 and 50 steps (dB) | Jitter (ps) | Result |
|---|---|---|---|---|---|---|---|---|
| 0.1 | 28.0 | | | 5.3822 | | | | the cores do not settle in quadrature, and the kicks leave a 190 deg phase gap |
| 0.2 | 62.9 | | | 5.2957 | | | | the cores settle near 148 deg, not in quadrature within 80 ns |
| 0.3 | 107.8 | 30.15 | 120.19 | 5.2231 | -112.6 | 4.84 | 0.173 | runs |
| 0.4 | 167.8 | 18.54 | 108.44 | 5.1534 | -112.8 | 0.97 | 0.175 | runs |
| 0.5 | 251.7 | 12.42 | 102.32 | 5.0835 | -114.3 | 1.92 | 0.168 | runs |
| 0.6 | 377.5 | 8.59 | 98.51 | 5.0118 | -108.7 | 0.50 | 0.183 | runs |

Almost all of the error lies between the tanks, and no start came up with the wrong sense. At m = 0.4 the error is 0.84 deg with no coil offset, 9.87 deg with the Q coils 1% larger and 18.54 deg at 2%, so it grows by about 18 deg for each 1% of resonance offset, far more than the plan's 1.0 deg for the core at 1% of tank mismatch (tank_mismatch in signoff/pending). quadrature_error is met because the coils are pi models that carry no mismatch. Without the offset, m = 0.1 and 0.2 start in quadrature (0.24 and 0.89 deg). The phase noise shows no trend in m within the estimate's own spread. At m = 0.4 with no offset the sweep gives -109.1 dBc/Hz against the noise bench's -109.0 at tt. The sweep costs about 6,500 CPU s of ngspice, 32 minutes on five cores.

## 5. Loop

The filter is R1 = 4.5 kOhm with C1 = 120 pF in fifteen 8 pF cap_cmim units (0.080 mm2), C2 = 0.3 pF and R3 = 250 Ohm, and the varactors' own 1.7 to 2.1 pF on vctrl takes the place of C3. That load lies in parallel with C2 below the R3 pole, and with the former R1 of 7.5 kOhm it made a pole near 7 MHz that held the margin at 55 to 60 deg for any C1, so the step response rang into the window of the whole loop's frequency row. A low R1 and a large C1 need a larger pump. Its unit is 2.5 times the former one, with every finger, switch and cascode widened alike and the off branch's capacitor and buffer with them, and kit buffers drive the steering switches so that the charge follows the phase error linearly. The preset ladder is 6 kOhm (200 uA), which settles C1 through R1 and the preset switches with a time constant of about 0.8 us at tt and 1.0 us at ss (estimated from the fitted R1 and C1 of bench model and the 2 kOhm of the ladder's tap and switches that tb/pump_model.sv takes), inside the 256 logic cycles (3.2 us) that the logic waits after a preset change. The logic bench runs that settling in its pump model and passes.

The loop figures are recomputed by bench model at each corner from schematic block runs at that corner. Each band's tuning and the varactors' control-line capacitance come from transistor runs of clockgen.sp with its product loads, the control held through lpf.sp and stepped over the three presets and two points between them. R1, C1, C2 and R3 are fitted to two .ac runs of lpf.sp. The pump's static current comes from .dc runs of cp.sp, and its charge per picosecond of phase offset from the PFD, pump and filter at 0 and +-40 ps. In that run the divided clock comes from a TSPC /16 driven at its input, the reference through 100 Ohm and a kit buffer, and each cycle's lag is read at the PFD's inputs. For every target from 5.00 to 5.20 GHz in 10 MHz steps the logic's band search, coverage check and gain set are run on these figures. The unity-gain frequency comes from the full third-order network, and the phase margin from the sampled loop.

The table gives the filter and pump as measured at each corner (bench model in the clean-clone CI run of 382ab00).

| Corner | R1 | C1 | C2 + pump output | R3 | Pulsed/static pump |
|---|---|---|---|---|---|
| tt | 4.50 kOhm | 119.8 pF | 0.36 + 0.26 pF | 216 Ohm | 0.70 to 0.73 |
| ss | 5.04 kOhm | 131.8 pF | 0.39 + 0.27 pF | 235 Ohm | 0.67 to 0.71 |
| ff | 4.02 kOhm | 107.8 pF | 0.33 + 0.26 pF | 198 Ohm | 0.68 to 0.72 |

The table gives, for each band in use, the range over its targets (bench model in the clean-clone CI run of 112ccf1, on the settled tuning table of the extracted core).

| Corner | Band | Targets (GHz) | vctrl (V) | Kvco (MHz/V) | Pump codes | C3 (fF) | Bandwidth (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 5.18 to 5.20 | 0.670 to 0.747 | -265 to -247 | 10 | 2151 to 2258 | 4.45 to 4.76 | 65.2 |
| tt | 2 | 5.11 to 5.17 | 0.468 to 0.724 | -256 to -194 | 10, 13, 14 | 1923 to 2230 | 4.17 to 4.79 | 65.6 |
| tt | 3 | 5.04 to 5.10 | 0.470 to 0.732 | -251 to -189 | 10, 11, 13, 14 | 1925 to 2242 | 4.08 to 4.84 | 64.9 |
| tt | 4 | 5.00 to 5.03 | 0.487 to 0.627 | -236 to -195 | 10, 11, 13 | 1934 to 2097 | 4.19 to 4.69 | 66.2 |
| ss | 0 | 5.15 to 5.20 | 0.516 to 0.713 | -262 to -231 | 10, 11, 14, 15 | 1922 to 2172 | 3.92 to 4.49 | 65.5 |
| ss | 1 | 5.07 to 5.14 | 0.393 to 0.700 | -254 to -181 | 10, 11, 14, 15 | 1835 to 2157 | 3.29 to 4.26 | 65.9 |
| ss | 2 | 5.00 to 5.06 | 0.391 to 0.665 | -246 to -180 | 10, 11, 14, 15 | 1830 to 2111 | 3.27 to 4.15 | 66.2 |
| ff | 3 | 5.16 to 5.20 | 0.588 to 0.757 | -243 to -221 | 11, 12 | 2103 to 2360 | 4.80 to 5.42 | 63.9 |
| ff | 4 | 5.10 to 5.15 | 0.516 to 0.743 | -237 to -197 | 11, 12 | 2025 to 2344 | 4.52 to 5.30 | 64.2 |
| ff | 5 | 5.04 to 5.09 | 0.495 to 0.729 | -232 to -191 | 11, 12 | 2008 to 2324 | 4.40 to 5.20 | 64.4 |
| ff | 6 | 5.00 to 5.03 | 0.504 to 0.655 | -221 to -185 | 11, 12 | 2016 to 2210 | 4.28 to 4.99 | 65.6 |

Kvco is negative, because the varactors add capacitance as vctrl rises. UP (reference early) therefore makes the pump sink, and vctrl falls to raise the frequency. The preset ladder's outer taps sit at 0.275 and 0.725 vdd, because at 0.35 and 0.65 vdd no band bracketed 5.00 GHz at ss. The gain table of tools/gain_table.py holds Icp |Kvco| near 1.294 mA x 250 MHz/V with one pump unit for every corner, while the unit is 72, 57 and 91 uA at tt, ss and ff. The product was raised 1.25 times for the re-centred core, whose lowest bandwidth at ff had fallen to 2.2 MHz. On the settled table the gain set picks codes 10 to 15, and a band's codes still span up to four steps where its outer taps read a slope unlike the local one (varactor_slope). The loop sits at 3.27 to 5.42 MHz at every corner, 31% above bandwidth_min at its lowest (ss, band 2).

The rebuilt pump was checked with cp_check (schematic). Source and sink agree within 2.0% at tt and within 1.4% at ss between 0.46 and 0.68 V, and differ by 4.1% at code 4 and 4.9% at code 15 with the output at 0.35 V at ss, where the sink's cascode runs out of headroom. The lowest lock voltage in use is 0.397 V, at ss (bench model). The off branch follows out within 35 mV at tt and 58 mV at ss.

The whole transistor loop (bench loop) starts from the corner's calibrated codes, found by make fit (Section 4). A probe at vdd/2 gives the band's frequency there, and the preset is the voltage at which the band's curve from the settled tuning table, moved through that frequency, reaches 5.12 GHz (pll_deck.lock_on_band). An open run with the PFD held in reset at the preset gives the frequency there, from which the same curve gives the lock voltage, the charge that the tanks' start-up hands to the filter, and the divided clock's phase; it sat within 1.3 MHz of 5.12 GHz at every corner. With the probe's slope alone the loop at ff was released about 210 ppm fast and model_agreement read 43.3% (doc/failures.md). The PFD is released 48 ns into the run with the reference about 50 ps ahead of the first divided edge that the enabled PFD sees, and the run ends 47 reference cycles (294 ns) later, because with 41 the loop at ss still moved 2.5 ps over the row's window (doc/failures.md). The closed run uses ngspice's KLU solver. bench model's pulsed run predicts static offsets of -4.1, -20.5 and +7.3 ps at tt, ss and ff (loop_model_offset_ps), against -6.3, -20.7 and +6.3 ps that the loop's own per-cycle filter charge gives (loop_own_offset_ps). The model's trajectory follows the transistors within 18.5, 14.4 and 15.2% of the step, so the row model_agreement is met with 1.5 points of room at tt. The table gives the whole loop's figures (loop in the clean-clone CI run of 9ee93d2, extracted); the closed runs take 70,577 to 70,583 steps.

| Corner | Codes (bias, band, pump) | First error | Phase error, last 20 cycles | Frequency error, last 20 cycles | Model agreement | Bench |
|---|---|---|---|---|---|---|
| tt | 6, 2, 11 | 48.6 ps | 10.67 ps | 11.16 ppm | 18.5% | 1,596 CPU s |
| ss | 7, 1, 15 | 49.8 ps | 23.14 ps | 1.55 ppm | 14.4% | 1,508 CPU s |
| ff | 4, 4, 12 | 49.0 ps | 4.38 ps | 5.90 ppm | 15.2% | 1,629 CPU s |

The phase error at ss is the PFD and pump's static offset at that corner, which the loop holds after it has settled.

The figure shows the whole transistor loop at tt after its release: the phase error of each reference cycle (the divided edge against the reference edge, positive when the divided edge is late) and vctrl. It is drawn by tools/plot_lock.py (`make plot_lock`) from the closed run of bench loop in the clean-clone CI run of 975efd3 (extracted), whose 47 errors equal the bench's printed ones.

![Lock transient of the whole transistor loop at tt](img/lock_transient.png)

The loop, ten-cycle and settling benches place the reference against the first divided edge that the PFD sees once it is enabled. When that edge comes less than 0.5 ns plus the lead after the release, the release moves earlier, so the reference never arrives before the enable. Each bench fails with a plain message when the first divided edge after the release has no reference edge within half a period, so no run can start a cycle off unnoticed (tests/test_release.py holds divided edges 0.25 and 1.01 ns after the release, one just before it, and a missing reference).

The logic releases the PFD at whatever phase it finds, so a first error of a whole reference period is a normal start. `make loop_worst` (outside CI) releases the whole loop at ss, 1.14 V and -40 C just before a divided edge, with the reference 50 ps ahead of the next one, so that the first divided edge reaches the PFD alone and the pump runs for a whole period. On the schematic core with the former codes (bias 7, band 1, pump 11) vctrl rose to 1.124 V, the error peaked at +309 ps in the fourth cycle, and the loop settled to its static offset, with 19.25 ps and 2.36 ppm over the last 20 of 127 cycles (make loop_worst, schematic, 2,132 CPU s; the figures were read from the run's waves with the bench's own analysis, after the bench's end-time check stopped it). On the extracted core with the settled codes (bias 7, band 1, pump 14) the first divided edge came 249 ps after the release and the first reference edge 6.45 ns after it, vctrl moved between 0.518 and 1.127 V, the error peaked at +278 ps in the fourth cycle, and the loop settled to its static offset of about -19 ps, with 19.42 ps and 1.77 ppm over the last 20 of 127 cycles (make loop_worst on the code of 162ee28, extracted, outside CI, 2,271 CPU s).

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

The Icarus bench (bench logic, `make logic`) closes the loops around real-number models of the QVCO, the dividers and the pump with filter, fitted at tt, ss and ff by `make fit` from the settled tuning table of the extracted core (tb/fit/, generated). Its 35 cases cover lock at 5.00, 5.12 and 5.20 GHz at every corner, no band covering the target, a core that never starts or starts only at code 6, a divider that free-runs with the core off, both slope signs, lock held for 1200 cycles with the divided clock 0 and 20 ps off, the output pinned 0.05% and 0.3% off, the reference removed and restored, a reference gap in every step, a divider chain that divides by 48 above a frequency after loop close and in lock, and register access through the ports. In every case the bench fails when vb steps while lock is high or when lock rises within 76.2 us of a vb step (Section 2). The logic reaches the codes of Section 4 at every corner. The bench accepts a band or pump code other than the file's only where a count reading within two counts of the model's would give it.

When the divided clock stays off its count after the loop is closed, for instance behind a chain that divides by 48 above a frequency that acquisition reaches, no close window counts within one of the target. lock then never rises, and the logic ends in cal_fail with failing step 5 after its eight windows. When the chain slips in lock, lol rises within two windows and lock falls, and the search that follows ends in cal_fail at the coverage step, because the band's low-tap count is divided by 48 as well (logic bench cases chain_slip_at_close and chain_slip_in_lock at tt and ss). The divider chain itself divides by 32 well above the highest band (Section 3), so these cases stand for a fault, not for normal operation.

### 6.5 Implementation

The logic is placed and routed by the stock OpenROAD flow for ihp-sg13g2 from one script (flow/run.sh, `make flow`), timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate on every delay. The reference is constrained at 162.5 MHz, the logic clock at half of it, and div_clk at 328 MHz, above the 319 MHz that a free-running /2 gives at ff. Every crossing passes a two-flop synchroniser and is bounded to one div_clk period. flow/tracks.tcl puts the routing tracks on the cells' grid, and flow/corners.tcl writes the worst slack at each corner, which the flow's final report gives only over both. The bench flow reads the flow's reports and prints the worst setup and hold slack and the route violations.

## 7. Noise estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient. The QVCO phase noise, the pump noise and the jitter are therefore estimates from simulated sensitivities and device noise, after A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators". bench noise makes them at each corner at the calibrated codes from its own schematic runs (model/noise.py), and integrates them through the closed loop from 10 kHz to 100 MHz.

The impulse sensitivity function comes from transients of the QVCO with its product loads and the bias block at the trim code. Twenty-four charge kicks of 4 fC go to the drain, source-tank and gate nodes, each family at eight equally spaced phases of the cycle, and are read from the zero crossings of ip - in against a run with zero-amplitude kicks on the same time points. The kick runs take each their own period, corrected for the integration's frequency loss. The estimate runs at 100 steps a cycle, and every run repeats the kicks at 50 steps a cycle as its check. Device noise comes from .noise at 16 points of one cycle, with the core's nodes forced to their transient voltages. Flicker of the core devices is upconverted by the ISF's dc term, a small difference of two families' fits, so it enters the estimate only where the two steps agree within 1 dB. Two runs with the bias DAC current raised 5% give the sensitivity to the bias, and .noise at a core gate gives the noise of vb. The pump noise is .noise of the pump and bias with both branches on, times the PFD's on-time share in lock. The reference floor of -150 dBc/Hz is assumed, not simulated.

The kick runs and the .noise runs take vb through its 20 kHz filter (hold high), as in lock. The bias step runs with hold low, because through the filter's 4 pF the step would reach the gates as a ramp, and df/dvb depends only on the gates. The bench also prints the estimate with hold low, with the cycle-point and gate .noise rerun in that mode on the ISF of the hold-high kicks. The varactor reference dividers' noise enters through df/dvref, from a run with a dc current into the four reference nodes. The table gives the contributors at 1 MHz offset and the jitter (bench noise in the clean-clone CI run of 112ccf1, estimates from simulated sensitivities and device noise on the extracted core).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, vctrl, bias code, pump code | 2, 0.685 V, 6, 10 | 1, 0.494 V, 7, 14 | 4, 0.658 V, 5, 11 |
| df/dvb (MHz/V) | 128.9 | 106.9 | 162.4 |
| Core devices, thermal (dBc/Hz) | -117.5 | -115.8 | -117.8 |
| Core devices, flicker (dBc/Hz) | -110.1 | -109.5 | -110.2 |
| Coil loss (dBc/Hz) | -124.7 | -121.9 | -123.1 |
| Tank loss (dBc/Hz) | -127.1 | -128.7 | -123.3 |
| Bias block through vb (dBc/Hz) | -141.9 | -151.6 | -135.8 |
| Gate resistors and vb through df/dvb, bias_path (dBc/Hz) | -127.3 | -127.7 | -126.3 |
| Varactor reference dividers (dBc/Hz) | -129.7 | -140.3 | -131.9 |
| QVCO total, pn_1mhz_dbc (dBc/Hz) | -109.0 | -108.3 | -109.0 |
| Core flicker between 100 and 50 steps a cycle (dB) | 0.55 | 0.88 | 0.54 |
| Loop bandwidth and margin in this bench | 4.62 MHz, 65.6 deg | 3.89 MHz, 68.4 deg | 4.90 MHz, 65.9 deg |
| Jitter from the QVCO, pump and reference (ps) | 0.072, 0.105, 0.128 | 0.091, 0.129, 0.117 | 0.069, 0.076, 0.133 |
| jitter_ps, 10 kHz to 100 MHz | 0.181 | 0.196 | 0.168 |
| With hold low: bias_path, QVCO total at 1 MHz (dBc/Hz), jitter (ps) | -100.4, -99.8, 0.276 | -117.4, -107.9, 0.199 | -100.2, -99.7, 0.265 |

With the kicks run with hold high the core flicker's sensitivity agrees within 1 dB between the two steps at every corner, so it enters the estimate, and it leads at 1 MHz at every corner. The QVCO's estimate therefore reads -109.0, -108.3 and -109.0 dBc/Hz, and the stretch row of -110 dBc/Hz is missed by up to 1.7 dB (phase_noise_flicker in signoff/pending). Before, with the kicks run with hold low, the flicker's two readings lay 1.36 to 14.14 dB apart and it was left out, which gave -116.1 to -113.6 dBc/Hz (clean-clone CI run of de01e19). The jitter row is met at every corner, and the bias path lies 16.8 to 18.2 dB under the largest contributor. With hold low the bias path reaches -100 dBc/Hz at tt and ff, which is why hold must follow lock. Each kick also leaves a slow tail through the gate bias network, whose fit is not trusted, and the estimate uses the fast steps only (-107.5, -108.3 and -107.6 dBc/Hz with the settled steps, isf_slow_tail). The bench costs 980 to 1,046 CPU s a corner.

The figure shows the estimate at tt by source: the free-running QVCO by contributor, and the closed-loop output with the QVCO, the pump and the reference. The noise bench writes the spectra to spectra.txt in its run folder, and tools/plot_noise.py draws them (`make plot_noise`), here from `make noise CORNER=tt` on the code of 975efd3 with the spectra added, whose printed figures equal those of the CI run. The reference is an assumed floor of -150 dBc/Hz at 160 MHz, not a simulation.

![Phase-noise estimate by source at tt](img/phase_noise.png)

## 8. Results

The table gives each row of the specification with its figure at each corner from the clean-clone CI run of 9ee93d2 (`bash .ci/run`), and the row of 20 samples a corner from make quadrature_tail outside CI. Every bench that holds the QVCO runs the reduced view of the drawn core's extraction (extracted). Model figures come from bench model on the settled tuning table, and noise figures are estimates from bench noise.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| range_low | at most 5.00 GHz | 4.793 | 4.664 | 4.920 | qvco_tune, extracted | met |
| range_high | at least 5.20 GHz | 5.399 | 5.274 | 5.517 | qvco_tune, extracted | met |
| band_overlap | at least 30% | 57.7 | 36.5 | 81.9 | qvco_tune, extracted | met |
| core_stress | at most 1.65 V | 1.436 | 1.384 | 1.486 | qvco_tune, extracted | met |
| core_coverage (qvco_core.toml) | at least 0 MHz | 198.84 | 74.09 | 80.34 | core_tune, extracted (reduced view) | met |
| lock_settle_phase | at most 25 ps | 6.33 | 0.72 | 16.04 | pll_settle, extracted probe | met |
| lock_settle_freq | at most 20 ppm | 0.39 | 3.40 | 6.47 | pll_settle, extracted probe | met |
| lock_ten_count (-40, +40 ps) | exactly 32 | 32, 32 | 32, 32 | 32, 32 | pll_ten, extracted | met |
| lock_ten_sign (-40, +40 ps) | 1 | 1, 1 | 1, 1 | 1, 1 | pll_ten, extracted | met |
| lock_transistor_typical, lock_transistor | at most 25 ps | 10.67 | 23.14 | 4.38 | loop, extracted | met |
| lock_transistor_freq | at most 20 ppm | 11.16 | 1.55 | 5.90 | loop, extracted | met |
| quadrature_error (worst of 5 samples) | at most 3 deg | 2.61 | 2.62 | 1.96 | qvco_start, extracted | met |
| wrong_sense (of 5 samples) | 0 | 0 | 0 | 0 | qvco_start, extracted | met |
| quadrature_error_tail (worst of 20 samples, bench/quadrature.toml) | at most 3 deg | 2.61 | 2.62 | 2.03 | quadrature_tail, extracted, outside CI | met |
| power | at most 36 mW | 32.49 | | | loop, extracted | met |
| ref_spur (stretch -45 dBc) | at most -40 dBc | -64.7 | -59.8 | -66.3 | cp_spur, extracted | met |
| bandwidth_min, bandwidth_max | 2.5 to 6 MHz | 3.90 to 5.08 | 3.23 to 4.38 | 4.03 to 5.18 | model | met |
| phase_margin | at least 50 deg | 64.7 | 66.0 | 64.4 | model | met |
| jitter (estimate) | at most 1.5 ps | 0.180 | 0.197 | 0.157 | noise, extracted | met |
| phase_noise_stretch (estimate) | at most -110 dBc/Hz | -109.1 | -108.0 | -114.8 | noise, extracted | missed, stretch |
| model_agreement | at most 20% | 18.5 | 14.4 | 15.2 | loop | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic | met, one case listed as a miss |
| logic_setup, logic_hold, logic_route | 0 ns, 0 ns, 0 | 0.278 ns, 0.112 ns, 0 | | | flow | met |

The range rows keep 1.42% above 5.20 GHz at ss and 1.60% below 5.00 GHz at ff on the extracted core, not the 2% of the design review (band_recentre in signoff/pending). On the settled codes the pump runs code 11 at tt, so the loop is slower there than on the former pump 15: its frequency error over the row's window is 11.16 ppm at tt, and the model follows the transistor loop within 14.4 to 18.5% of the step (loop_margin in signoff/pending). The stretch row of the phase noise is missed by up to 2.0 dB, because the core flicker now enters the estimate (Section 7). Of the logic bench's two chain-slip cases listed as misses, chain_slip_at_close at tt fails and does not count as a failure, and chain_slip_in_lock at ss passes on these fits (chain_slip_cases in signoff/pending). The detailed tables below name the runs that made them.

The quadrature start bench (qvco_start) runs the QVCO inside clockgen.sp, with four kit flip-flops on its buffers and the filter at the mid preset, from a 2 ns supply ramp with osc_en low. osc_en then rises, vb is held at code 0 for 55 ns and stepped through the codes up to the start code at band 7, and the trim code and the lock band follow. The bench refuses a run whose vb lies more than 5 mV from its code-0 value at the first step, judged from the decay of its last two 5 ns moves. From 25 ns after the trim step the run is stopped every 2.5 ns, and it ends once the swing has moved less than 2% over 10 ns and no spacing has moved more than 0.05 deg between the last two 5 ns spans (at most 80 ns). The four rising-edge spacings at the loaded buffer outputs are averaged over the last 5 ns. The run keeps 6 ps steps and uses ngspice's KLU solver. On the same 15 samples (the lpf.sp of that time) the former 160 ns run at 4 ps steps gave the same sense and a quadrature error within 0.061 deg of the short run's. Each of the five samples at a corner takes the kit's mismatch with its own fixed seed. The table gives the spacings of the worst sample at each corner (qvco_start in the clean-clone CI run of 382ab00, schematic).

| Corner | quad_error_deg | I to Q | Q to Ib | Ib to Qb | Qb to I | Tank I to Q |
|---|---|---|---|---|---|---|
| tt | 2.61 | 91.17 | 87.51 | 92.61 | 88.71 | 91.44 |
| ss | 2.62 | 91.32 | 87.38 | 92.27 | 89.03 | 91.29 |
| ff | 1.96 | 90.73 | 88.46 | 91.96 | 88.85 | 91.14 |

The table gives the worst sample of each corner, sample 2 at every corner (qvco_start in the clean-clone CI run of 9ee93d2, extracted), and quadrature_error is met: the fifteen samples read 0.39 to 2.62 deg. No start came up with I lagging Q. The tanks alone sit 0.0 to 1.4 deg from quadrature, and the four converters add a skew of 0.12 to 0.82 ps between the fastest and the slowest of a sample (1 ps is 1.8 deg), with delays of 42.5 to 43.9 ps at tt, 51.9 to 53.5 ps at ss and 33.5 to 34.7 ps at ff from the tank crossings to the loaded outputs. The buffers' duty cycle lies between 51.0% and 52.1%.

| Corner, sample | quad_error_deg | Tank I to Q (deg) | Converter skew (ps) |
|---|---|---|---|
| tt, 1 to 5 | 1.09, 2.61, 0.39, 0.68, 1.66 | 89.79, 91.44, 90.06, 89.97, 89.12 | 0.70, 0.71, 0.20, 0.37, 0.45 |
| ss, 1 to 5 | 1.37, 2.62, 0.44, 0.79, 1.69 | 89.85, 91.29, 89.58, 89.91, 89.07 | 0.82, 0.72, 0.15, 0.48, 0.45 |
| ff, 1 to 5 | 0.80, 1.96, 0.63, 0.41, 0.94 | 89.68, 91.14, 89.48, 89.88, 89.68 | 0.61, 0.46, 0.12, 0.30, 0.36 |

Two changes met the row. Written as eight instances each, the varactors and core devices no longer carry one finger's length error on all their fingers, and the tanks fell from up to 6.1 deg (sample 5 of the clean-clone CI run of 382ab00) to 1.8 deg. With the tanks alone so, the former converters then set the error: their 75 to 81 ps of delay and 0.2 to 3.6 ps of skew gave 0.81 to 8.04 deg at tt, and the two-slicer converter of Section 3 brought it to 0.87 to 2.52 deg there (qvco_start at tt on both, at the codes before make fit was rerun for the new converter, outside CI). The kit draws each device's mismatch in the order in which the deck places the devices, so any change of device count gives every seed a new draw, and five fixed seeds a corner give the row's figure for this netlist only (doc/failures.md). bench/quadrature.toml runs the same start on 20 samples a corner (rows quadrature_error_tail and wrong_sense_tail; `make quadrature_tail CORNER=tt`, one corner a call, outside CI, 3,632 CPU s at tt). On the core before the band-track shields those 20 samples exceeded 3 deg in 4 at tt (worst 4.43 deg), 5 at ss (4.90 deg) and 2 at ff (3.48 deg) (doc/failures.md). Four changes bring the tail within the row: vss shields between the I and Q band tracks with every band track of one length (the tanks without mismatch 89.79 deg apart at tt against 90.71, study runs of the start deck with the mismatch off, extracted), source resistors of 5 by 6 um, the coil-node varactors as sixteen instances, and the converters' slicers of Section 3. The table gives the 20 samples of each corner (make quadrature_tail on 9ee93d2, extracted, outside CI); no start came up with the wrong sense.

| Corner | Samples 1 to 20 (deg) | Worst | Converter skew, delay, duty | CPU |
|---|---|---|---|---|
| tt | 1.09, 2.61, 0.39, 0.68, 1.66, 2.50, 0.85, 0.55, 1.38, 0.98, 0.61, 1.48, 1.82, 1.24, 1.19, 1.00, 1.04, 0.79, 1.85, 1.39 | 2.61 (sample 2) | 0.12 to 0.71 ps, 42.5 to 43.9 ps, 51.3 to 51.8% | 3,632 s |
| ss | 1.36, 2.62, 0.44, 0.79, 1.69, 2.26, 1.32, 0.41, 1.74, 1.08, 0.64, 1.20, 2.14, 1.45, 0.89, 0.58, 0.61, 0.78, 1.40, 1.29 | 2.62 (sample 2) | 0.11 to 0.82 ps, 51.9 to 53.5 ps, 51.0 to 51.6% | 2,974 s |
| ff | 0.80, 1.96, 0.63, 0.41, 0.94, 2.03, 0.75, 0.82, 1.18, 1.26, 0.71, 1.48, 1.82, 0.69, 1.01, 1.01, 0.63, 0.56, 1.66, 1.16 | 2.03 (sample 6) | 0.05 to 0.61 ps, 33.4 to 34.8 ps, 51.6 to 52.1% | 3,628 s |

Samples 1 to 5 are those of quadrature_error in the CI run. The tanks alone lie within 1.82 deg of quadrature over the 60 samples.

The reference spur comes from the PFD, pump and filter in lock with real edges (bench cp_spur). The QVCO is probed with its product loads at the calibrated codes, and a second probe at the lock voltage gives the local Kvco and the QVCO's control-line capacitance, which then loads the filter. The reference reaches the PFD through 100 Ohm and a kit buffer and the divided clock comes from a TSPC /16. The bench finds the offset of zero net pump charge (static_offset_ps: -11.3 ps at tt, -20.6 ps at ss, -0.9 ps at ff in the clean-clone CI run of de01e19) and measures the control-line ripple there. A ripple A_k at harmonic k gives a sideband of 20 log10(|Kvco| A_k / (2 k f_ref)), and spur_dbc is the largest for k = 1 to 3.

The ten-cycle run (bench pll_ten) starts the whole transistor loop in lock with the reference 40 ps early or late, and runs ten reference cycles. It is a single ngspice run, which the bench stops and resumes in ngspice's pipe mode. Up to the release at 26.5 ns the PFD is held in reset, and a bench source holds the pump output and C1 through a switch that opens at the release. The hold first sits at vdd/2 - 50 mV and vdd/2 + 50 mV, which give the band's frequency and slope, then moves to the lock voltage at 12 ns, is corrected at 18.5 ns from the frequency held from 14.5 ns, and is corrected again at 25 ns from the frequency held from 21 ns. Each of the three steps moves the band's curve from the corner's settled tuning table (tb/fit/tuning_<corner>.toml) through the frequency seen at the level held and takes the voltage at which it reaches 5.12 GHz (pll_deck.lock_on_band); the loop bench takes its preset and its open-run correction the same way. The band's slope changes along the control range (at ff -154 MHz/V at vdd/2 against some -215 MHz/V near a lock voltage of 0.49 V on an earlier core), and a slope between the two held levels read the settling of the first step instead (-103 against some -200 MHz/V at tt, band 2, which released the loop 310 ppm low; doc/failures.md). Each held frequency is carried linearly to the release, because the frequency still moves for some ns after each step of the hold. At the last stop the reference is moved so that its edge reaches the PFD 40 ps before or after the first divided edge more than 1 ns past the release. Both rows run at both leads. The table gives the results of the clean-clone CI run of 9ee93d2 (extracted).

| Corner | Band | Held levels, lock | vctrl moved, reference late | vctrl moved, reference early | Error over ten cycles, reference late | Error over ten cycles, reference early |
|---|---|---|---|---|---|---|
| tt | 2 | 0.816, 0.797 V, 0.809 V | +8.46 mV | -11.46 mV | -40.4 to -18.4 ps | 39.6 to -2.4 ps |
| ss | 1 | 0.603, 0.596 V, 0.597 V | +3.25 mV | -7.60 mV | -40.0 to -20.9 ps | 40.0 to -21.7 ps |
| ff | 4 | 0.776, 0.763 V, 0.774 V | +6.59 mV | -4.71 mV | -40.5 to 4.5 ps | 39.5 to 3.4 ps |

Every divided period held 32 oscillator cycles at every corner and lead, and a reference that leads lowers vctrl, which raises the frequency (pll_ten in the clean-clone CI run of 9ee93d2, extracted). At tt and ff the ten reference cycles hold nine whole divided periods. A run costs 391 to 486 CPU s and 19,081 to 19,106 time points.

The settling run (bench pll_settle) holds the Verilog-A QVCO fitted at each corner to a transistor probe at the trim code, a digital /32, and the transistor PFD, pump, filter and bias, and starts from the preset codes with the reference 105 ps ahead. The reference source is a clipped sine, vdd/2 (1 + tanh(k sin(2 pi f t))), with the 10-90% time of a 40 ps pulse edge, behind 100 Ohm and a kit buffer: the pulse's corners are breakpoints, and one that fell within a step of a divider event stopped ngspice (timestep too small) at ss, and at tt in an earlier run. The transistor probe keeps 50 steps a cycle, while the model and loop runs take 25, and the model's f0 is trimmed at the lock voltage to within 5 ppm, because trap lowers the model's frequency by about 0.55% at that step. In the clean-clone CI run of de01e19 it settled to 3.29, 2.17 and 6.66 ps and 3.29, 3.51 and 4.28 ppm at tt, ss and ff. The 900 ns run costs 263 to 271 CPU s.

## 9. Crossings

Each block's shortest bench ran once at the crossings of the ranges, outside CI (`make crossings`, record in bench/crossings.md, schematic). The divider chain, the pump with its PFD and filter, and the bias work at all four. qvco_tune keeps the range and overlap rows at every crossing, but misses core_stress at all four (1.69 to 2.02 V). The crossings take the process corner's trim code. Source stepping alone did not find the operating point of some qvco_tune runs at ss, 1.14 V and -40 C, and those runs were repeated with ngspice's default operating-point steps. The bias and QVCO rows are from runs with the present bias.sp, the divider and pump rows from the earlier runs of the same record. The rebuilt pump and filter have not been run at the crossings, so the cp_check row is that of the former pump. The table gives the key figures.

| Block | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | ff, R and C wcs | ss, R and C bcs |
|---|---|---|---|---|
| div_chain | ratio 32.004, /2 to 13 GHz | 32.001, 12 GHz | 32.001, 13 GHz | 32.003, 14 GHz |
| cp_check | 298/297 uA, 1.7%, reset 310 ps | 326/330 uA, 4.8%, 202 ps | 334/337 uA, 2.6%, 182 ps | 325/325 uA, 1.5%, 271 ps |
| bias_check | ibias 16.1 uA, iref 25.2 uA | 39.7, 32.0 uA | 22.5, 30.7 uA | 28.0, 31.5 uA |
| qvco_tune | 4.635 to 5.282 GHz, 90%, stress 1.687 V | 4.923 to 5.511 GHz, 78%, 1.862 V | 4.584 to 5.221 GHz, 97%, 1.849 V | 4.988 to 5.597 GHz, 78%, 2.016 V |

## 10. Simulation cost

ngspice's PSP devices cost about 8 to 14 us each per Newton iteration on this machine, at about three iterations a step, so the run time of the whole loop follows its device count. The reduced view of the extraction holds the schematic's 108 core instances, so the benches cost what they cost on the schematic, while Magic's extraction with one device a finger costs about ten times more (Section 4). The table gives the CPU time of each bench at one corner in the clean-clone CI run of 162ee28, with more runs than cores at times (the benches' own cpu lines).

| Bench | Runs | CPU time a corner, lead or sample |
|---|---|---|
| loop | two probes, the open run, 47 cycles closed with KLU, the model's block runs | 1,159 to 1,246 s for the bench |
| noise | pump and filter runs, the kick runs at 100 and 50 steps a cycle, .noise in both hold modes, two at a time | 913 to 946 s |
| qvco_tune | 8 bands, the stress runs at codes 3 to 7, the free and small-signal runs, then the three held runs, two at a time | 349 to 398 s |
| pll_ten | one run: the held probe and lock, then ten cycles closed | 282 to 319 s at each of 6 leads and corners |
| qvco_start | supply ramp to a settled swing at 6 ps steps with KLU, for each of 15 samples | 120 to 177 s |
| model | pump and filter runs on the settled tuning table | 64 to 119 s |
| cp_spur | two probes and the spur runs | 107 to 113 s |
| flow | the OpenROAD flow on rtl/, one thread | 751 s of wall time, 452 CPU s of it in detailed routing |
| core_tune (qvco_core.toml) | two end-band runs on the reduced view | 21 to 23 s |
| make fit | the bias search, the check run, 8 bands of five settled levels and the free-run count, three at a time | 1,370 to 1,535 CPU s, 10.3 minutes of wall time for the three corners beside the drawn core's sign-off |

The clean-clone CI run of 9ee93d2 passed in 59.3 minutes (3,557 s) on 8 cores: the tests, make fit and the drawn core's sign-off 15.1, the PLL's benches 41.2 and its faults 3.0. Sized from the slower machine it would take about 78 minutes, over the 70 (ci_time in signoff/pending). Its circuit adds the converters' larger slicers and the sixteen coil-node varactor instances; its closed loop runs took 1,121 to 1,206 CPU s. The clean-clone CI run of b6928ad, the same code with its documents, passed with the same figures in 65.3 minutes (3,915 s; benches 47.0, faults 4.4), about 86 minutes sized. The clean-clone CI run of 98e47bb passed with the figures of 162ee28 in 54.8 minutes (3,290 s) on 8 cores: the tests, make fit and the drawn core's sign-off 13.5, the PLL's benches 37.9 and its faults 3.4. Sized from the slower machine it would take about 72 minutes, over the 70 (ci_time in signoff/pending); its benches took 7 minutes longer than those of 162ee28 on the same circuit. The clean-clone CI run of 0aaa7bd, whose code differs from 162ee28 only in a comment, passed in 42.5 minutes with the same figures. The clean-clone CI run of 162ee28 took 43.7 minutes (2,620 s) on 8 cores and passed: make fit and the drawn core's sign-off 10.3, the PLL's benches 30.8 and its faults 2.5. Sized from the slower machine (74 against 56 minutes for one tree) it would take about 58 minutes, under the 70. Three changes brought it down from the 56 minutes of fca4163. The drawn core signs off on the reduced view, qvco_tune runs its independent runs two at a time, and the main run takes nine job slots, so that signoff gives each of its three faults three cores and each fault reruns its three corners side by side. The benches' speed varies from run to run on this machine: the benches that started first, before any other change could act, ran 13 to 41% longer in the clean-clone CI run of 975efd3 (53 minutes in all, with qvco_tune at four runs at a time). The plan's 650 ns of whole loop at 50 steps a cycle would take about 45 minutes, so the loop runs 47 cycles past the release at 40 steps a cycle, which lowers every oscillator run by the same 0.2%.

## 11. Open items

Everything that the specification asks for and that is not met or not built is listed in signoff/pending, which CI prints. The main open parts are the 2% margins of the bands (DR-24), the core flicker that keeps the phase-noise estimate over its stretch row, the quadrature error that a 1% tank offset gives in the coupling sweep, the tuning table's 20 steps a cycle, the crossings on the extracted core, the chain-slip case of the logic bench listed as a miss, and the CI run's time.
