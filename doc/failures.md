# eurus-quadra design failures

Each entry gives the failure as it was seen in simulation, its cause and the fix. Entries are grouped by block.

## 1. QVCO

| Failure | Cause | Fix |
|---|---|---|
| The core ran to 1.3 to 1.8 V of drain swing and 16 to 19 mA at every bias code, with 2.1 to 2.6 V across the devices and sources at -0.8 V (qvco_tune, tt). | With the gates held at vb and the sources grounded through the coils, nothing limits the current, which rises with the swing. | Each device source sits on 330 Ohm of rppd to its coil node, bypassed by 1 pF, which gives a class-C self-bias. The sources now stay above +0.13 V. |
| A single wide varactor had a Q of about 5 in transient, and the core did not start. | The RF model puts a fixed gate resistance on every instance. | A small unit repeated with the kit's multiplier, for a Q of about 35. |
| The first cut oscillated at 9.1 GHz. | The source-node capacitance was too small for the source coil at 5 GHz. | The source-node capacitance was raised to about 0.9 pF. |
| The tuning slope collapsed above 0.7 V. | The varactors' C-V step sat at about 0.45 V. | Three fifths of the varactors moved to the device-source node (about 0.3 V). |
| Band 0 swung 2 to 3 times more than band 7. | The upper bands had less loss in the tank. | 5 kOhm bank bias resistors damp the upper bands through the off units. |
| Adjacent bands overlapped by 9% at ss. | The bank unit was too large for the top band's step. | A 21 fF unit, bits weighted for the switch residue, and a 2.07 nH load coil. |
| The first tuning point of each band was not settled. | A weak start kick. | 3 mA kicks on both tanks, a quarter period apart. |
| An ngspice error voided a whole bench run. | `$b0.txt` in a file name is read as a variable named b0.txt. | `{$b0}`. |
| For three runs the coupling factor was 0.29 instead of 0.4. | An edit meant for the centring capacitor also shrank the coupling capacitors. | Restored to m = 0.4. Every figure in the datasheet is from after the fix. |
| The drawn core's wiring lowered every band: f_max 5.097, 4.997 and 5.220 GHz and f_min 4.609, 4.539 and 4.744 GHz at tt, ss and ff, so range_high fails at ss, and the start code at band 7 rose by one or two (qvco_tune on the extracted core of layout/qvco_core.tcl, outside CI). | The drawn loads are 4 to 40 times the schematic's estimates: 30 fF on each drain, 88 fF on each device source and 81 fF on the coil side of its resistor, of which about 30 fF a node lies inside the varactor cells. The schematic with those loads gives the same bands within 1 MHz. | Open (DR-24). A 1.87 nH load coil, bank units of 26, 50 and 97 fF and no C2 meet the 2% margins on the extracted core with 0.26% to spare at the ss top and 0.06% at the ff bottom, but miss both by about 0.3% with the wiring at the cap corner and miss them on the schematic with the drawn loads (5.290 and 4.908 GHz, ss overlap 25.4%). stress_v grew by 7 to 8 mV. A second study (schematic with the drawn loads at ss, growth test at band 7) found no change that keeps 0.5% beyond the targets with the start code at 3: 1.5 times the varactors moves the ss start code to 5, a smaller C1 or narrower bank switches to 4 or more, and C1 at 20 um widens the bands at no start cost but needs a larger bank, which moves it to 5. Source coils of 2.5 nH and half the drawn s and t wiring each recover about a third of the start gain that the span needs, so the re-centring needs more core gain at band 7 as well. |
| With every varactor on the coil-side nodes (0 V through the source coil), the upper half of the control range was dead: the slope fell from 560 to 40 MHz/V across it (schematic, drawn loads, ss, outside CI). | One DC level puts the whole C-V step of the varactors at one control voltage. | The device-source varactors went behind a coupling capacitor (xcr, 2.6 pF, near 18 Cv) onto a node held at 0.3 vdd by an rhigh divider, which keeps the second DC level without following the core current. |
| Re-centring for the drawn loads, attempt with 1.5 times the varactors, 1.3 times the bank and a 1.83 nH load coil: the core did not grow at ss codes 1 to 3 at band 7 (schematic, drawn loads, ss, outside CI). | The larger tank capacitance at the same coil lowers the tank's impedance and the loop gain at band 7. | Not taken. |
| Attempt with 1.15 times the bank and a 1.92 nH coil: ss overlap 15.7% (schematic, drawn loads, ss, outside CI). | A larger bank step with the varactors' range unchanged leaves gaps between bands. | Not taken. |
| Attempt with 1.25 times the varactors, 1.12 times the bank and a 1.90 nH coil: f_max 5.224 GHz at ss, 0.46% over the row, and the ss start code at band 7 at 3 (schematic, drawn loads, ss, outside CI). | The wider span costs core gain at band 7, as in the studies above. | Not taken. |
| Attempt with the coil-side varactors also behind coupling capacitors from the device source: a large gain in core swing, but the bands' span collapsed and the ss overlap read -8.6% (schematic, drawn loads, ss, outside CI). | Behind Cc a varactor keeps (Cc / (Cc + Cv))^2 of its tuning, and both groups then share one DC level. | Not taken. The coil-side group stays at 0 V. |
| The re-centred core (no C2, the device-source varactors behind xcr at 0.3 vdd, off bank plates at 0.6 vdd, drawn-load wire estimates, 1.95 nH load coils) keeps 1.25% above 5.20 GHz at ss (f_max 5.265 GHz) and 0.78% below 5.00 GHz at ff (f_min 4.961 GHz), not the 2% margins (qvco_tune at ss and ff on the schematic, with the rebuilt codes). | Widening the span further costs the core gain at band 7 (the attempts above, and the 1.87 nH study of the drawn core). | Open (band_recentre). This is the third recorded attempt at the 2% margins, after the 1.87 nH study and the attempts above. |
| With the drawn core's loads in the schematic the ss overlap fell to 28.6% (qvco_tune, ss). | The gate, source and varactor nodes carried 13 to 43 fF more than the floorplan's estimates, which dilutes the varactors' share of the tank. | Bank units 7% smaller in area: 40.0% at ss (qvco_tune, ss). |
| The first vb filter, a bypassed 2 MOhm resistor with 4 pF on vb itself, left vb 41 mV from its final value at qvco_start's first code step (qvco_start, tt). | The bias DAC's 100 uA charged the 4 pF for some 30 ns. | vb takes one of two paths: straight from the replica while the codes are searched, and from the filtered node, which charges out of the way, once hold rises. |
| With 10 kOhm gate resistors and the vb filter in, the bias path still led the estimate at tt (-111.9 dBc/Hz, noise outside CI). | Each gate resistor's own noise reaches the frequency through df/dvb (559 MHz/V at that lock point). | 3.4 kOhm gate resistors: -121.3 dBc/Hz, under the coil loss (noise outside CI, tt). |
| With the varactor reference divider at 100 kOhm Thevenin the loop missed at ff: lock_transistor_freq 140.9 ppm, model_agreement 393%, bandwidth_min 2.198 MHz (the first clean-clone CI run of this core). At 10 kOhm it still missed: 72.4 ppm (loop outside CI, ff). | The device source steps up as the core starts, xcr carries the step onto r, and r returns with R x 2.9 pF. Near ff's lock point the r-node varactors carry most of the slope, so the frequency drifts through the release. The low bandwidth came from the gain set's reading of the bent C-V curve. | A 1.5 kOhm rppd divider and a gain-table product 1.25 times higher. The loop then met at ff (8.63 ppm) but missed at ss (20.01 ppm), lock_ten_sign failed at ff (both leads moved vctrl down) and the start codes rose by one at tt and ff (the second clean-clone CI run, acbf656). Open: the r-node varactors should be coupled from the coil-side node, whose DC is fixed. |
| On the extracted core band 7 at ff ran at 5.018 GHz at vdd - 0.30 V, so range_low missed by 0.37%, where the schematic with the extraction's totals as wire estimates gave 4.996 GHz; band 0 ran 5 MHz (ss) and 57 MHz (ff) lower and band 7 at ss 63 MHz higher than on the schematic (end-band runs of qvco_tune's deck on the extracted core, outside CI). | The schematic wrote each transistor as one multi-finger instance with the kit's pre-layout estimate (pre_layout=1), while the extraction gives every 2 um finger as its own instance with pre_layout=0. In the kit's models a one-finger rf varactor has more gate capacitance and a wider C-V range than a finger of a four-finger instance, pre_layout=0 drops the model's own fringe and overlap estimate, and the nmos fringe term is divided by the finger count. With the devices written finger by finger and the extraction's capacitors copied in, the schematic gave the extracted core's 5.4747 and 5.0184 GHz at ff to four digits (end bands, outside CI). The lumped estimates, which counted coupling between nodes that swing together (drain and device source, gate and source) as load to ground, were the smaller part. | qvco_core.sp writes every transistor as drawn: 2 um fingers repeated with the kit's multiplier, the drawn diffusion areas and pre_layout=0, and the wire estimates keep the coupling between tank nodes. The bands then had 122 to 177% of overlap, so the bank grew (below). |
| With the wire estimates as cparasitic, which the kit scales by 0.9 and 1.1 at the cap corners, the schematic ran 0.55% higher at ff and 0.67% lower at ss at the end bands than the extraction, whose capacitors do not follow the corner (end bands at 1.95 nH, outside CI). | Magic's extraction gives plain capacitors. | The estimates are plain capacitors, as the sign-off's extraction gives them. The wiring at its cap corners is not covered, and is listed in signoff/pending (wire_corner). |
| The quadrature error was set by one of five samples at every corner, whose tanks alone sat 5.4 to 6.1 deg from quadrature (qvco_start, clean-clone CI run of 382ab00). | The kit draws its length and width mismatch once an instance (dl 2 nm, dw 4 nm), so one varactor instance of 64 fingers carried one finger's length error on all 64. Over 20 seeds at tt and 0.6 V on the control node, one instance of 64 fingers gave 1.87% sigma of capacitance, 16 instances of four fingers 1.61%, and 64 separate fingers 0.18% (AC runs at 5 GHz, outside CI); the extraction has separate fingers. | The core devices and the varactors are written as eight instances each, for 0.66% at about twice the run time of one instance. |
| With the tanks within 1.5 deg of quadrature, the quadrature error still read 0.81 to 8.04 deg at tt, four of five samples over 3 deg (qvco_start at tt, outside CI). | The former converters' 75 to 81 ps of delay carried 0.2 to 3.6 ps of skew between the four outputs of a sample. | The converter with a slicer on each leg (the third attempt of DR-30, on its own branch until now) went in: 2.64, 2.41 and 2.02 deg at tt, ss and ff, with 0.31 to 0.83 ps of skew (qvco_start, clean-clone CI run of de01e19), for 78 more devices and 31.65 mW in all at tt against 25.05 mW. |
| Fourth attempt at the 2% range margins: with the devices written as drawn, a bank 1.6 times larger (31, 58 and 113 fF units, 8, 16 and 29 switch fingers) and 1.84 nH coils, the start codes at band 7 rose by two (4, 5 and 3 at tt, ss and ff), and with the bias DAC two code steps stronger the ss top fell to 5.234 GHz, because the ss trim code 7 then carried 1.56 times the current and the frequency falls with the core current (make fit and qvco_tune, schematic, outside CI). | The larger bank and the smaller coil lower the tank's impedance at band 7; the class-C core's frequency follows its current (99 ppm for 1% at ss). | The bias DAC's first stage is 1.5625 times wider (36 uA), which brought the start codes back to 2, 4 and 1 (3, 4 and 2 with the two-slicer converter), and 1.81 nH coils balance the ends: 1.27% above 5.20 GHz at ss and 1.54% below 5.00 GHz at ff (qvco_tune, clean-clone CI run of de01e19, schematic), and 1.63% and 1.47% on the extracted core (end bands, outside CI). Not 2%: band_recentre stays open with this fourth attempt. |
| Over 20 mismatch samples a corner the quadrature error exceeds 3 deg in 4 samples at tt (worst 4.43 deg, sample 15), 5 at ss (4.90 deg) and 2 at ff (3.48 deg), where the five samples of quadrature_error read at most 2.36 deg (make quadrature_tail at tt on 98e47bb, and at ss and ff the same bench of the sign-off configuration on 20 samples on af4b1de, the same circuit; extracted, outside CI). | Without mismatch the drawn tanks sit 90.71 deg apart at tt, against 90.00 on the schematic: adjacent I and Q band tracks carry 2.0 to 3.1 fF between them, and the source nodes' wiring differs (about -0.22 deg a fF on one source node). With mismatch, the 1 by 1 um source resistors (about 2% matching), the coil-node varactors in eight instances and the dividers' clock pairs lead the tanks' spread, and the converters add 0.35 ps sigma of skew (1 ps is 1.85 deg). Study runs of the same deck with the mismatch switched off group by group, outside the benches. | Attempt 1: vss shields between the I and Q band tracks with every track of one length (89.79 deg without mismatch at tt), source resistors of 5 by 6 um, the coil-node varactors in sixteen instances, and the converter's p slicer twice as large behind 150 fF (Section 2). It met the tail, at most 2.61, 2.62 and 2.03 deg over 20 samples at tt, ss and ff, none in the wrong sense (make quadrature_tail on 9ee93d2, extracted). Its make fit raised every pump code by one and set the bias at ff to 4, and its first clean-clone CI run failed lock_ten_sign at tt and model_agreement at ff (43.3%) and took 81 minutes, its fits partly beside another run: both failures came from the benches' lock estimates (Sections 5 and 6). With those mended the clean-clone CI run of 9ee93d2 passed every row, in 59.3 minutes (ci_time). |
| Trials to make the tanks' phase less sensitive to their mismatch: a series resistor in each coupling path, the coupling taken from the device source instead of the coil node, and m = 0.45 (study runs of the coupling sweep's deck at tt, extracted). | At m = 0.4 the coupling turns 1% of resonance offset into about 18 deg. | Not taken. The series resistor cut the error 2.5 times at 1% offset but only by about a fifth for the devices' mismatch, and at 60 Ohm or more the core did not start. The other tap gave 42 deg at 1% offset. m = 0.45 with Cq + Cc held gave 0.80 times the error and lowered the bands 0.23%; the specification names m near 0.4. |
| Splitting the dividers' clock pairs and the converters' input pairs into separate instances of fewer fingers lowered the tanks' frequency by 0.24% and 0.45% (study runs, tt, extracted). | Every kit instance adds its own overlap and junction capacitance, so more instances of the same width load the tank more. | Dropped. |

## 2. Dividers and converter

| Failure | Cause | Fix |
|---|---|---|
| The /2 never toggled. | The slave latch had no inversion, so the ring was non-inverting. | The slave's track-pair drains were swapped. |
| The /2 sat with outp = outn in a symmetric bench. | A symmetric circuit and stimulus never excite the differential mode. | Benches kick the divider once with a short current pulse. |
| The /2 failed at ss even at 2.5 GHz. | The latch source nodes were too low and the hold gain too small. | Wider track and hold pairs (24 and 16 um), loads near 420 Ohm. |
| The /2 needed about 0.5 V peak of clock. | Driven at the vdd common mode, the clock pair stayed in triode and the off side never turned off. | The clock is AC-coupled through 150 fF and the pair biased at 0.75 vdd, after which it divides from 0.2 V. |
| The first converter gave 43% duty at tt and no full swing at ss. | Its mirror and feedback resistor turned current imbalance into duty error and loaded the output. | A resistor-loaded pair and an AC-coupled slicer biased at its own threshold, then a driver. |
| The converter gave 55% duty at ss and -40 C. | The pair output clipped with about 0.9 V of swing. | A 710 Ohm load and a 2.5/5 um driver. |
| One result was read from a stale file. | A wrdata line named a net that no longer existed, so the run failed and an older output stayed. | The probe list was fixed and old outputs are deleted before a run. |
| At slow transistors, 1.14 V and -40 C the converter behind the /2 swung only 0.31 to 0.86 V at 5.0 to 6.0 GHz of input, and the /16 counted 2.60 GHz by 24 (div_chain with the bias block's 16 uA, exploration deck, schematic). | buf_c2c's slicer has a 3 kOhm feedback, chosen for phase lead at 5 GHz in the output buffers, which leaves a gain of about 1.4 at 2.6 to 3 GHz with the bias block's current. | The divider path and its Q dummy take their own converter, div_c2c.sp: the same input pair, a 6 kOhm feedback on slicers of 1 um and 2 um fingers and two restoring inverters of the same fingers. The chain now divides by 32 up to 6.19 GHz at that crossing. A TSPC with a first stage twice as wide did worse (ratio wrong from 7.0 GHz) and was not taken. |
| A converter from a 2 um and 4 um slicer with single-finger inverters did not switch at all (div_chain exploration, ss, 1.14 V, -40 C). | The first inverter's threshold sat 0.1 V off the slicer's bias point. | The inverters use the slicer's fingers, so each threshold sits at the slicer's bias point. |
| div_chain found no operating point at ss with fast passives (1.20 V, 27 C) for the bias block, chain, buffer and free-running /2, with source stepping, gmin stepping or a nodeset, while each part converged alone. | Not found. | A 1 GOhm shunt on every node of the chain's decks, 1.2 nA against the TSPC's nodes at 2.5 GHz. |

| The converters' rising edges spread by 0.35 ps sigma at tt, 0.38 at ss and 0.26 at ff (four converters on ideal quadrature sines of 0.55 V a side at 5.15 GHz, each loaded by a toggling sg13g2_dfrbpq_1, 16 seeds, a study deck outside the benches). | The p leg's slicer: 5 mV at its input moves the rising edge by 0.36 ps, and its devices carry 0.29 of the 0.35 ps. The input pair and the cross tie carry about 0.08 ps each, the loads, tail and feedback resistors about 0.05 each. | A slicer twice as large, its p leg as four nmos and sixteen pmos instances behind a 10 by 10 um coupling capacitor, gave 0.21, 0.23 and 0.17 ps, with 43 ps of delay at tt against 33, and the four converters with their flops drew 8.97 mA against 7.69 mA at tt; it is part of the change that met the 20-sample quadrature row (Section 1). Splitting the devices further, a 27% stronger tail with lower loads, or other n to p ratios gained under 0.02 ps; a small first slicer before a second inverter gave 1.1 ps or more. |

## 3. Charge pump and PFD

| Failure | Cause | Fix |
|---|---|---|
| A simple mirror pump mismatched source and sink by about 14% over 0.3 to 0.9 V (cp_check, tt). | The 2u/1u mirror devices have a low output resistance, so each current follows its own drain voltage. | The source gate is set by an amplifier that holds the off branch at out while both currents flow into it, so source and sink match at the actual output voltage. |
| The first PFD reset pulse was 560 ps (cp_check, tt). | The kit flop takes about 200 ps from RESET_B to Q, on top of the NAND and delay chain. | Gated outputs gave 210 ps but cost 34 devices more than the loop's CPU budget allows. The delay chain was removed, and the pulse is 300 to 580 ps over corners (open). |
| The charge at zero phase reached +-15 fC at the ends of the control range. | When a switch pair changed over, both switches were briefly off and the steered node was stranded. | The output switch now turns on before the off switch opens, using one more inverter on the up pair. |
| A five-transistor buffer had an offset of -48 mV at 0.9 V. | The input device entered triode, because the load diode's Vsg was large. | Replaced by a symmetrical OTA whose output reaches 0.3 V to vdd - 0.3 V. |
| The matching loop was unstable at the contract's 25 uA bias, and rang with 1 pF on the off branch. | Its crossover sat at or above the off-branch pole. | The amplifier runs from about 0.2 uA tails, and the off branch carries 0.5 pF. |
| The first pump and PFD had 71 and 114 devices. | Separate source DAC, replica loop and gated outputs. | One source device for every code, the sink DAC with series code switches, and no output gating (33 and 80 devices). |
| The matching loop of the first pump added a slow tail to the whole loop, which undershot a 60 ps step to -66 ps and recovered over hundreds of ns (loop, tt). | After an unbalanced pulse train the source gate took about 300 ns to settle, a slow pole and zero inside the PLL. | The pump was rebuilt as the specification has it: source and sink from fixed mirrors and a unity-gain buffer holding the off branch at out. |
| The rebuilt sink varied 13% with output voltage. | The unshielded 2u/1u finger changes its current strongly with drain voltage. | A cascode on the sink and on the copy that feeds the source. |
| Icp was 26% low at code 0. | The cascode bias came from the code-dependent source mirror, so at low codes the fingers went into triode. | The cascode bias comes from one fixed Iu finger. |
| The buffer had 10 to 20 mV of systematic offset. | The nmos input pair sees unequal drain voltages. | Wider loads helped in part. The off branch is still 27 to 44 mV off at the ends of the range (open). |
| 0.43 pF appeared on the pump output. | Large weak-inversion input devices add their gate capacitance to the filter node. | Smaller input devices, 0.16 pF. |
| The 1 ns pulse bench read the pump current 7% low. | A lone pulse drives the off branch beyond the buffer's current, and the buffer couples it into out. | Currents are read with static steering. |

## 4. Bias and settling run

| Failure | Cause | Fix |
|---|---|---|
| The bias DAC's steps were x1.08 to x1.10 at ss and 125 C (bias_check). | A series nmos switch after a pmos branch starved from body effect. | The pmos stage is switched at its gate, and the remaining series switch was widened. |
| iref was 14% low at ss (bias_check). | An nmos series switch dropped 140 mV. | A pmos switch driven by the inverted enable. |
| The bias block had 30 devices against a budget of 24. | Separate start-up and DAC feed branches. | The DAC is fed from the mirror gate and one leaker starts the beta multiplier. |
| The settling run's frequency error read 31 ppm from quantisation alone (pll_settle, tt). | The adc_bridge placed the divided edge only to one 3.9 ps step. | The Verilog-A model bounds the step near the crossing that the divider samples, for 4% more steps. |
| The settling run showed 51 ps, then 25 ps, of static phase error (pll_settle, tt). | First the 555 ps reset pulse of the early PFD with pump mismatch, then an 85 ps reference edge against a 25 ps divided edge, which moves the flops' clock delay by about 18 ps. | The PFD and pump were reworked, and both PFD inputs pass through a kit buffer. |
| The model ran 1413 ppm slow (pll_settle, tt). | Trap integration error of the state pair at 50 steps a cycle. | f0 is trimmed from a model-only run at the lock voltage. |
| The operating point failed at ff. | The TSPC stages leave nodes without a DC path. | `.option rshunt=1e12` in every command-bench deck. |
| A probe did not oscillate. | The tanks and dividers are symmetric. | Initial conditions or short current kicks break the symmetry. |
| The bias took 64 to 126 ns after osc_en to reach 1% of ibias (bias_check). | The only start-up aid was a 0.3 uA leak from en into the diode. | A sense-and-kick start-up that turns itself off once the mirror conducts (10 to 19 ns). |
| With trim code 4 the core grew at 3.4% a ns and vb fell from 0.69 to 0.67 V (qvco_start, tt). Codes 4 to 7 never reached their current inside a transient. | The nmos gate switch of the DAC's largest stage passed pc (0.7 to 0.8 V) below its threshold, so the stage stayed off. The dc benches found the gate at pc and hid it. | A pmos in parallel, driven from vb2 through a kit inverter. The bias search then moved the start and trim codes at tt from 1 and 4 to 0 and 3, and at ff kept 0 and 3. |
| The bias drew 1.7 to 10.6 uA with en low at codes 4 to 7 (bias_check). | The same switch parked the gate at vdd - Vt, so the stage leaked. | The pmos switch, and a pmos holding the gate at vdd while en is low. |
| vb still moved 15 to 132 mV before the first code step (qvco_start, ss and ff), while the bias alone settled in 20 ns. | About 2 pF of tail gates on ibias sat inside the beta multiplier's loop. | ibias comes from its own 25 uA branch outside the loop. |
| At 25 steps a cycle one trim left the settling run's Verilog-A QVCO 40 to 45 ppm slow at the lock voltage (pll_settle, tt, ss and ff). | Trap's frequency loss grows with f0, and the trim raised f0 by 0.55%. | f0 is trimmed again until it is within 5 ppm, which two passes reach. |
| At 20 steps a cycle the settling run cost more than at 25 (525 against 486 s) and read 14.41 against 14.76 ps (pll_settle loop, tt). | 10,260 rejected time points and 3.1 Newton iterations a point. | The model and loop runs take 25 steps a cycle. |

## 5. Loop bench

| Failure | Cause | Fix |
|---|---|---|
| The whole loop took 20 ms a step, so 500 ns would take 43 minutes (loop, tt, first assembly). | About 560 PSP devices at 7.6 to 14 us a device and Newton iteration, 3.3 iterations a step. | Device budgets per block (420 devices with the four load flops), 40 steps a cycle, and a shorter settling run. |
| The first comparison came 40 ps late instead of 60 ps (loop, tt). | The phase alignment took the reference's crossing from its 40 ps rise, not from the pulse's start. | The kit buffer's delay is measured from the pulse's start on a later edge. |
| The preset control voltage left the oscillator about 1400 ppm off (loop, tt). | When the tanks start, the varactors' mean charge changes and lifts vctrl for some 20 ns before it spreads into C1, so the probes measured frequency at a higher vctrl than their preset. | Each probe frequency is paired with the mean vctrl of its window. |
| The whole loop again undershot to -50 ps with the preset from held-vctrl probes (loop, tt). | The open run showed vctrl 20 to 28 mV above its preset for tens of ns while the tanks started, and the frequency at a held vctrl creeps up by about 370 ppm over 100 ns. | The preset is taken from an open run of the whole PLL with the PFD in reset, the start-up charge is taken off the filter's initial state, and the PFD is released at 48 ns. The loop still settles too slowly (40 ps at tt), and the cause is open. |
| The filter's phase margin fell to about 50 deg. | The varactors put about 2 pF on vctrl, where the plan had assumed 0.45 pF for C3. | C1 40 pF, R3 250 Ohm, no capacitor at vctrl, pump code 8. |
| loop_worst stopped on the bench's own end-time check after a complete simulation. | The deck writes its stop time with four digits, and the check compared it with the full-precision one. | The check allows for the deck's digits. |
| A bench whose cell was cp or pfd took the schematic core without its wiring, so its bands sat about 6% high, and pll_settle and cp_spur failed in an integration run of the drawn core. | signoff gives a bench the extracted view only of the cells that the bench names. | Every bench that holds the QVCO names qvco_core among its cells, and tools/spicerun.head refuses a deck that holds the core when the netlist lacks it or carries no wiring capacitors. |
| On the core with the shielded band tracks and refitted codes, model_agreement read 43.3% at ff, and the loop's frequency error 18.18 ppm (clean-clone CI run of that tree, extracted). | The open run sat at 0.801 V, 35 mV above ff's lock point, and the lock voltage came from the probe's slope at vdd/2 (-192.5 MHz/V) against some -224 MHz/V across that step, so the loop was released at 0.766 V, about 1.1 MHz (210 ppm) fast. The transistor loop undershot to -5.6 ps and crept back, while the model starts in lock. | The preset and the open-run correction move the band's curve from the settled tuning table through the frequency seen (pll_deck.lock_on_band): the open run then sat within 1.3 MHz of 5.12 GHz at every corner, and the agreement read 18.5, 14.4 and 15.2% at tt, ss and ff, the frequency error 11.16, 1.55 and 5.90 ppm (loop outside CI, extracted). |


## 6. Whole loop, second pass

| Failure | Cause | Fix |
|---|---|---|
| The whole loop locked about 40 ps off at tt, 48 ps at ss and 33 ps at ff, and the last 20 cycles of the 208 ns run could not meet 25 ps (loop). | The divided clock reached the kit flip-flop straight from the TSPC with a 60 ps edge, the reference through a kit buffer with 22 ps, and the flops' reset pulse was 415 ps. The per-cycle charge of the loop's own waveforms against the phase error put the zero-charge point at -23.7 ps, so a 54 ps step was a 77 ps step from equilibrium. | The PFD was rebuilt: identical two-inverter input stages and precharged flip-flops with a NAND reset, 40 devices against 80. The loop then settles at -5.7 ps (its own per-cycle filter charge) and met 18.3 ps at tt (loop, tt, 256 ns past the release). |
| The first precharged PFD gave a 320 ps reset and a zero-charge point 25 ps late (PFD, pump and filter run at tt, offsets of -42 to +18 ps). | The small inverter after each dynamic node drove an inv_4 and the reset gate, and two extra inverters sat in the reset path. | Those inverters were widened to 1.5/3 um and the delay pair was removed (reset 220 ps at tt, zero-charge point +6 ps in the same run). |
| The frequency at a held control voltage still moved after a 20 mV step of vctrl: 88% at once and 12% over about 25 ns (transistor QVCO with loads at tt). | A slow part of the core's amplitude and bias settling. | None needed: the lag adds about 3 deg of phase at the crossover. It is recorded here because it looked like a drift of the loop. |
| The whole loop missed 20 ppm over its last 20 cycles at every corner (29.6, 29.3 and 41.3 ppm, loop, 256 ns past the release; 58.4, 32.0 and 43.9 ppm after the bias change, CI run of 4a0388e). | The window of cycles 21 to 41 lies on the loop's step response, not on a fault. The error undershoots by about a fifth of the 50 ps step near cycle 17 and returns with a time constant that follows the filter's zero (R1 C1 = 300 ns), so it still moves 0.3 to 0.4 ps a cycle in the window. The linear model with the loop bench's own block figures draws the same trajectory (42.7, 71.6 and 51.5 ppm for tt, ss and ff). A sweep of the filter in that model (`python3 model/filter_sweep.py`: R1 at 0.8 to 1.2 times, C1 at 1 to 6 times and C2 at 0.3 to 1 times their values, 97 of 120 filters keeping 50 deg at all three corners) finds no filter under 35.7 ppm at its worst corner, because a faster zero makes the tail larger and a slower one leaves the main response in the window. | Not mended. The row has three recorded runs (the first loop, the rebuilt PFD and the bias change) and the sweep above. Settling to 20 ppm within the window needs about 80 cycles past the release, about 2000 CPU s for the closed run alone, over the 30 minutes that a run may take. |
| No band bracketed 5.00 GHz between the low and high presets at ss, so the logic bench's lock case at 5.00 GHz and ss ended in cal_fail (logic). | The ladder's outer taps sat at 0.35 and 0.65 vdd, well inside the 0.30 V to vdd - 0.30 V over which the bands overlap. | The taps moved to 0.275 and 0.725 vdd (5.5:4.5:4.5:5.5), the gain table's half range with them, and the fits were rebuilt. The logic bench then passed every case. |
| The held ten-cycle run released 70 to 90 ppm fast, which moved vctrl by +2.3 to +3.1 mV over the ten cycles against 6.6 to 10.3 mV of correction (pll_ten, tt, ss and ff). | The frequency climbs by about 40 ppm a ns for some ns after each step of the held vctrl, and the lock voltage came from the mean frequency of a window that ended 1.5 ns before the release. | The frequency is carried linearly to the release from the window's two halves. The run now releases within 20 ppm at tt and ff, and the shift is +1.0, -0.9 and +2.1 mV. |
| The filter sweep above found no filter under 35.7 ppm at its worst corner. | It held the pump current and moved R1 by 20% only. The varactors' 2.2 to 2.6 pF on vctrl lie in parallel with C2 below the R3 pole, so with R1 at 7.5 kOhm they made a pole near 7 MHz that held the margin at 55 to 60 deg for any C1, and the response rang into cycles 21 to 41. | R1 4.5 kOhm, C1 120 pF in fifteen 8 pF cmim units, a 6 kOhm ladder with wider preset switches, a pump unit 2.5 times larger with kit buffers on its switches, the off branch scaled with it, and a gain table for the 0.7 pulsed share. model/filter_sweep.py now sweeps the pump current with each corner's own R1 and C1. The whole loop meets 16.72, 8.68 and 4.05 ppm and 6.71, 21.91 and 2.41 ps at tt, ss and ff (loop, clean-clone CI run of ee21606). |
| With the rebuilt pump the ten-cycle run at ff with the reference 40 ps early moved vctrl by only -0.44 mV, against +3.63 mV 40 ps late (pll_ten, clean-clone CI run of ee21606). | The faster loop corrects the 40 ps within about five cycles (last error -2.6 ps), so the integral charge left on C1 is about 1 mV, while the held oscillator's drift shifts both leads by about +2 mV at ff. | Not mended. The sign is right at every corner and lead, but at ff with the reference early the margin is the drift's size. |
| On the re-centred core the whole loop missed lock_transistor_freq at ss by 0.01 ppm (20.01 ppm, loop, clean-clone CI run of acbf656), and the settling run stopped at ss with ngspice's "timestep too small" at 103 ns (pll_settle, same run; at tt in the run before it). | The loop at ss settles to a static offset of -22.7 ps, so the 50 ps step is one of 72 ps from equilibrium, and over cycles 21 to 41 the error still moved 2.5 ps, though its last six cycles held within 0.1 ps. The settling run stopped exactly at a reference edge, the pulse source's breakpoint, and again at another edge when the step or the reference phase was moved, but it ran with the same deck and a clipped-sine reference. | The loop now runs 47 cycles past the release: 6.07 ppm and 23.12 ps at ss (loop outside CI, schematic). The settling run's reference is a clipped sine with the pulse's 10-90% time, whose edges hold no breakpoint; ss then settled to 1.34 ps and 3.4 ppm (pll_settle outside CI). |
| At ff both leads of the ten-cycle run moved vctrl down (-2.99 and -13.90 mV), so lock_ten_sign failed with the reference late (pll_ten, clean-clone CI run of acbf656). | The held lock voltage came from the probe's slope at vdd/2 (-154 MHz/V), but near the lock voltage of 0.50 V the band's slope is about -215 MHz/V, so the loop was released some 1.9 MHz (370 ppm) off and pulled in that offset over the ten cycles on top of the correction. | The held run corrects the lock voltage a second time, from a second held level and the slope between the two (ff: held 0.470 and 0.513 V, -201 MHz/V, lock 0.491 V), and releases at 26.5 ns. Both leads then moved vctrl the right way at every corner (ff: +6.93 and -4.05 mV; pll_ten outside CI, schematic). |
| On the core with the shielded band tracks and refitted codes, both leads of the ten-cycle run at tt moved vctrl down (-0.33 mV with the reference late, -20.80 mV early), so lock_ten_sign failed (clean-clone CI run of that tree, extracted). | The slope between the two held levels, 0.808 and 0.799 V, read -103 MHz/V: the first level's window still held the settling of the 0.2 V step from the probe, and the band's settled slope there is about -200 MHz/V. The lock voltage came out 0.8185 V, where the loop ran 5118.4 MHz, 310 ppm low. | Each correction now moves the band's curve from the corner's settled tuning table through the frequency held and takes the voltage at which it reaches 5.12 GHz (pll_deck.lock_on_band). Lock 0.8085 V at tt; the leads moved vctrl +8.46 and -11.46 mV at tt, +3.25 and -7.60 mV at ss, +6.59 and -4.71 mV at ff (pll_ten outside CI, extracted). |

## 7. Calibration logic and its fits

| Failure | Cause | Fix |
|---|---|---|
| lol rose 65 divided-clock edges after the last reference edge, against 64 (logic). | The synchroniser and edge detector add 3 edges, and the toggle moves on every other reference edge. | 4 edges are taken off the quiet count, and lol now rises at 63. |
| The fit called the ss core started at code 0 (0.22 V at 6 to 8 ns). | The swing was still falling after the kick. | A code starts when the swing at 13 to 16 ns exceeds 0.15 V and lies within 10% of that at 8 to 11 ns. ss starts at code 1 in the fit. |
| The divider seemed to free-run at 10.26 GHz at tt with the core off. | The converter behind a still core swings 0.24 to 0.80 V, which a crossing count reads, while the TSPC chain does not toggle. | The fit counts div_clk itself. |
| Register reads returned 0 just after reset. | The logic domain leaves reset two cycles after the release. | Access is defined from the fourth logic_clk cycle, and the bench waits for it. |
| The logic on its fits left pump codes 8, 11 and 12 at tt, ss and ff while the lock benches ran 8, and ss started at code 1 against 2 in the transistor bias search (logic, make fit of 213e731). | The fits had their own start rule, drove vctrl from an ideal source and stepped the three presets inside one run, measuring 1.4 ns after each step. Through the filter's ladder and switches the tt band 2 runs at 5231 MHz at the low tap, not 5200. | make fit runs the bias search of tools/qvco_search.py and one run for each band and preset through the ladder, and writes the codes that the logic's rules leave (tb/fit/codes_CORNER.toml), which every bench reads. |
| In those runs vctrl sat 10 to 26 mV above its tap from 3 to 4.5 ns (make fit). | The varactors hand the filter their start-up charge, which bleeds through the ladder over tens of ns. | Each band's three points are carried to their taps on the parabola through them. Windows ending at 4.5 and 5 ns then agree within 0.4 MHz, and the gain set's count differences within 0.3. |
| The no-band case ended in lock at tt with the new fits (logic). | A 0.95 scale left band 0 at 5.1196 GHz at the low tap, within a count of the target. | The case scales the models 1% below the fastest band and preset of the corner. |
| The logic left band 3 at tt in the negative-slope case, where band 2 is nearest (logic). | The target lies 6.8 and 7.4 counts from the two bands, so the counters' readings can tie, and a tie keeps the band counted first. | The bench accepts a band whose count lies within two of the nearest band's distance, and the same for the file's codes. |
| The first make fit on settled tuning failed its check run at tt: band 3's 85 ns run read 1.80 MHz above the table's low preset, against a 1.25 MHz limit (make fit, schematic). | The windows read the buffer output clk_i, whose edges at 10 ps steps scatter 2 ns windows by about 0.5 MHz. | The windows read the I tank's differential zero crossings, which scatter by about 0.05 MHz. |
| In the clean-clone CI run of 112ccf1 the watchdog fault's logic bench ran past its 20 minutes, so the fault was not judged. | chain_slip_at_close waited on the pump enable's rising edge, which the faulted logic never gives. | The wait is bounded by the case's window limit and checked; the faulted bench ends in 103 s with 132 failures. |
| hold_loop's first version gave +0.96 ps of phase excursion at the change-over (tt, schematic, outside CI). | The loop still crept by 0.017 ps a cycle 40 cycles after the release, and the baseline was the eight cycles before hold, so the creep added about 0.5 ps. | A second closed run on the same preset and reference keeps hold low, and every change-over figure is the difference of the two runs: +0.47 ps. |


## 8. Loop model, noise estimate and spur bench

| Failure | Cause | Fix |
|---|---|---|
| With the first gain table the ss bandwidth came to about 2.45 MHz (model, ss). | At ss the pump unit is 21 uA rather than 29.5 uA, and the pump delivers 0.8 of its static current under pulses. | PRODUCT of tools/gain_table.py raised 1.15 times. ss now saturates at code 15 at 2.59 MHz (open as pump_range_ss). |
| At ff the gain set picks codes 12 and 13 where 5 and 6 suit the local slope (model, ff: 5.36 MHz, 51.5 deg). | The varactors flatten above 0.77 V, so the high preset's half range averages about 0.7 of the local slope. | Open (varactor_slope). |
| The pulsed pump run stopped with "timestep too small" at the reference's falling edge (model). | A 2 ps maximum step. | The loop bench's 4.9 ps step. |
| .noise at forced points of the cycle with the whole clock generator took 22 s a point (noise). | The divider latches, TSPC stages and flops had to find a DC state at every point. | The forced analysis holds only the QVCO, its bias and the filter (0.3 s a point). |
| The flicker output files held no per-device noise (noise). | A .noise sweep over several frequencies leaves the integrated-noise plot current. | `setplot previous` before each write. |
| Kick phase shifts kept moving after the next kick (noise, tt). | The gate bias network holds part of each kick's charge (about 6.7 ns). | A global fit of steps and tails, with the time constant from a bias-step run. The tail is still open (isf_slow_tail). |
| The QVCO phase-noise estimate is -99.4 dBc/Hz at tt and -92.5 at ff at 1 MHz (noise). | vb noise reaches the output through 144 to 564 MHz/V of sensitivity to vb. | Open (qvco_bias_noise). |
| cp_spur with the running QVCO on vctrl took 284 s for one 44 ns run at tt. | The 5 GHz oscillator set every spur run's time step. | A probe measures the QVCO's control-line capacitance and the spur runs load vctrl with it (18 to 30 s a run). |
| The planted pump fault (the code-0 sink switch's drain on the pump output) was no longer caught: ref_spur stayed at -69.7, -67.1 and -72.5 dBc (faults, CI run of 4a0388e). | It acts only at odd pump codes, and after the bias change the gain set picks codes 8, 14 and 12 at tt, ss and ff. With the code-2 switch's drain on the output instead, four units leak and cp_spur stops with no zero-charge point at ss and ff, which is no catch. | The planted switch is the code-1 one, set at ss (code 14): ref_spur reads -32.3 dBc there (cp_spur with the patch on a copy, ss). |
| Gross pump faults (buffer inputs swapped, source mirror 1:2) stopped cp_spur with an error at any offset (cp_spur). | The off-branch buffer cannot absorb a large source and sink difference, so no lock exists. | The planted pump fault is a one-unit leak that still locks. |
| With the rebuilt pump the planted code-1 switch fault acted only at ff (code 7), and there cp_spur stopped with the charge slope's wrong sign (zero charge near -4.2 ns), which is no catch (cp_spur with the patch on a copy, ff). | The gain set now picks pump codes 4, 8 and 7 at tt, ss and ff, and two units of the larger pump leak 13% of its current at ff. | The planted fault is the sink's one-unit mirror with its drain on the pump output, which leaks one unit at every code: ref_spur reads -25.8, -30.1 and -23.4 dBc at tt, ss and ff, with zero charge at -798, -613 and -632 ps (cp_spur with the patch on a copy). |
| Half R1 would leave the bandwidth near 2.5 MHz with the new filter and barely trip bandwidth_min. | The loop now sits near 4.5 MHz. | The R1 fault draws R1 at twice its length: bandwidth_max 6.435 MHz and phase margin 42.7 deg at tt, and 47.65 deg at ss (model with the patch on a copy). |
| The model's static offset was +9.3 ps at tt where the loop settles at -5.7 ps, which left model_agreement at 46.9% (loop, tt). | The pulsed run fed the divided clock through a kit buffer, and the PFD's zero-charge point follows the divided clock's edge. | The pulsed run takes div from a TSPC /16 with its product load and reads each cycle's lag at the PFD's inputs (3.6, 4.9 and 11.4% at tt, ss and ff, loop). |
| A loop run gave 16.2% with matching offsets of -5.7 ps (loop, tt), and two kick runs drifted 8.7 to 15 mrad apart before the first kick (noise, tt). | spice/bias.sp changed while the runs went on, and every ngspice run reads the block files when it starts. | Both were repeated from a copy of the tree. Runs that are compared must not span an edit of spice/. |
| At 150 and 100 steps a cycle the fast ISF's family rms moved 7 to 30%, and the core flicker at 1 MHz moved from -117.6 to -103 and -105 dBc/Hz (noise, tt). | About six mid-run kicks' shifts move by 1 to 2 mrad with the time step at 4 fC kicks. | The kicks stay at 200 steps a cycle. Open (isf_step_convergence). |
| A 10-cycle kick tail moved the last kick's shift by 41% (noise, tt). | Its 7.1 ns slow tail cannot be separated from the step in 10 cycles. | The tail stays at 16 cycles. |
| A 20 ps step in the pulsed pump run lost 5% of the pump gain (model, tt). | The step is too coarse for the pump pulses. | A 10 ps step, which moves the gain by 0.2% and the offset by 0.03 ps against 4.9 ps. |
| 30 steps a cycle in pll_ten gave 24,497 to 25,841 closed-run time points against 23,450 at 40 (pll_ten, tt). | The truncation error at the PFD's and dividers' edges, not the step limit, sets the step there. | Kept at 40 steps a cycle. |
| The kicks' fitted ISF moved between 200 and 100 steps a cycle even on one fixed time grid (drain cos2 0.42 against 0.91 rad/pC, core flicker at 1 MHz 7.3 dB apart), while each kick's own fast shift agreed within 0.05 rad/pC at the same phase (noise at 200 and 100 steps, tt). | Trap stretches the period by about (w h)^2 / 12, so kicks placed in absolute time fell 0.1 to 0.3 rad apart in the two runs, and eight kicks a family at scattered phases fit two harmonics differently. | Each kick run takes its own period, corrected for trap from the 40-step frequency run, and kicks each family at eight equally spaced phases. Between 200 and 100 steps the contributors then moved 0.01 to 0.18 dB and the core flicker 1.14 dB, and between 100 and 50 steps 0.14 to 0.70 dB and 0.85 dB (noise, tt). |
| At 50 steps a cycle against 100 the core thermal contributor moved 3.6 dB with the former kick plan (noise, tt). | As above. | The estimate runs at 100 steps a cycle with a check at 50 in every run, and the core flicker enters the estimate only when the two agree within 1 dB. |
| At ss the core flicker at 1 MHz read -120.6 dBc/Hz at 100 steps a cycle and -116.1 at 50, while every thermal contributor stayed within 0.4 dB (noise, ss). | The flicker rides on the ISF's dc term, a small difference of the drain and source families' fits. | Open. The flicker stays out of pn_1mhz_dbc and jitter_ps at ss, 24 dB under the bias path. |

## 9. QVCO benches

| Failure | Cause | Fix |
|---|---|---|
| core_stress, met at 1.25 V at tt with the core devices alone, reads 1.94 V once every terminal pair of every device on the tank nodes counts (qvco_tune, tt). | The converters' input gates and the core drains sit at vdd plus the drain swing against the substrate. | Open (row core_stress). The converters' inputs need AC coupling, or the swing at the upper trim codes must fall. |
| qvco_start's core never started in a 38 ns run (tt). | spice/bias.sp takes about 300 ns after osc_en to start. | Open (bias_startup). The bench holds code 0 until 400 ns. |
| At 20 ps steps the core settled at 0.35 V and 5.02 GHz, against 1.09 V and 5.10 GHz at 4 ps (qvco_start, tt). | Trap at 10 steps a cycle damps the class-C core. | 4 ps steps over the whole run. |
| The bias search counted 660 to 710 at code 0 (tt). | Near the start code the swing is too small for the divider and grows too slowly to count. | Growth is judged from a small kick and the count from a large-kick run. |
| Each qvco_tune run spent 11 of 16 s in its operating point. | Newton and gmin stepping fail on the clockgen netlist. | `.option noopiter gminsteps=0`. |
| At the start code the divided-clock count was wrong while the core ran: 1887 at tt, 1.14 V, 125 C, code 0, band 7 (0.41 V swing), 1965 to 2149 at ff, 125 C, code 0, and 722 to 922 at the cold ends (qvco_start frozen runs). | The /2 stops toggling and its output carries the tank's feedthrough at the tank rate, so the count about doubles, or it misses cycles at a small swing. Why this happens at code 0 was not found. | Open. The logic's count window and band-spread rule reject most of these. Code 0 was accepted with a wrong band-0 count at tt, 1.26 V, 125 C (1424) and ff, 1.26 V, -40 C (1167), and was right there only because band 7 counted correctly. |
| The frozen-code bias search stopped at ss, 1.14 V, -40 C with a failed operating point (trouble with node fin). | Source stepping alone does not find the operating point of that netlist there. | The run is repeated once with ngspice's default operating-point steps when the first attempt fails, and both CPU times count. |
| Quadrature error of 3.1 to 5.3 deg in 7 of 15 mismatch samples (qvco_start, CI run of 4a0388e). | Two parts add. The tanks alone are 0.3 to 3.2 deg off, most in sample 1, which loses most of its tank error when the varactors' mismatch is switched off (1 of 3 samples run, tt). The four converters add 1.4 to 3.2 ps of skew (75 to 82 ps of delay each, duty 47.8 to 50.2%, tt). A converter-only deck with the kit's mismatch switched off device by device puts 0.6 ps (one sigma) in the slicer and 0.56 ps in the driver, partly because the driver switches where its own threshold meets the slicer's output level, and under 0.1 ps in the pair, loads and tail. | Not mended. A driver AC coupled and biased at its own threshold, twice as wide, cut the skew to 0.75 to 1.65 ps and held the duty at 49.7 to 50.3%, but left 4.75 deg at tt and 4.52 at ss (3 of 5 tt samples over 3 deg), cost 5% more current and left the output 0.12 V short of the rails at ss, so it was not taken. A coupling of m = 0.5 in a copy of the core cut the tank error to about 0.7 times (3.72 deg worst at tt with the present converters) but lowered the band by 1.4%, leaving range_high at 5.203 GHz at ss. Both need the band plan re-centred first. |
| With the rebuilt loop filter the quadrature error read 7.58, 8.60 and 6.20 deg at tt, ss and ff, 12 of 15 samples over 3 deg, against 4.92, 5.11 and 4.75 deg and 7 of 15 before (qvco_start, clean-clone CI run of ee21606). | The kit draws each device's mismatch in the order in which the deck places the devices, and lpf.sp, which comes before the QVCO in the deck, changed its device count. The old lpf.sp on the same tree gave tt samples 1 and 2 their former 2.73 and 1.72 deg again, and the same file with one inert nmos added gave 5.42 and 3.03 deg (qvco_start, tt, two samples each). The tanks alone stay within 0.2 to 2.2 deg, and the converters add 0.7 to 3.9 ps of skew. | Not mended. Five fixed seeds a corner are a new draw of the population for every netlist change in front of the QVCO, so the worst sample moves by some degrees with no change to the QVCO. The re-centring of the bands must judge the quadrature on enough samples to hold its figure. |
| On the re-centred core the quadrature error read 0.76 to 6.92 deg at tt, 0.41 to 7.74 at ss and 1.07 to 5.89 at ff over five samples (qvco_start outside CI, schematic). A converter with an AC-coupled self-biased slicer on each leg (34 ps at tt, 0.27 ps of skew sigma over 20 samples in a study deck of four converters with ideal quadrature inputs) cut the converters' skew from 0.76 to 2.13 ps to 0.30 to 0.98 ps on the same samples and gave 0.91 to 6.35, 1.16 to 6.95 and 0.48 to 5.25 deg (qvco_start outside CI, schematic). | Sample 5 puts the tanks alone 5 to 6 deg from quadrature (tank I to Q 94.9 to 95.9 deg at every corner), which no converter removes. The other four samples are under 3 deg with the two-slicer converter at tt and ss. | Not taken. The two-slicer converter, the third recorded attempt at quadrature_error after the self-biased driver and m = 0.5 above, adds 78 devices to the loop, about 4 mW, and its output spans only 0.22 to 0.92 V at ss and 5.6 GHz, since its slicer drives the flop with no driver stage. The tanks' mismatch, mostly the varactors', must fall first (row quadrature_error). |
| With the first code step moved from 75 to 45 ns, qvco_start refused ss sample 1: vb lay 8.8 mV from its code-0 value at the step (short start run, ss). | At ss (1.14 V, 125 C) vb closes on its code-0 value with a time constant of about 9 ns, and 45 ns after the ramp it is still 8.6 mV short, against 2.4 to 3.3 mV at tt. | The first step is at 55 ns, where vb lies 0.6 to 1.0 mV from its final value at tt and 2.5 to 3.1 mV at ss. The check takes that distance from the decay of vb's last two 5 ns moves, which read within 0.4 mV of the long runs' vb at 74 ns for steps at 45 to 55 ns (five samples at tt and at ss), and refuses more than 5 mV. |
| The noise bench failed on the first reduced view of the extraction. | model/noise.py finds the gate and reference resistors by their schematic names (xrgip, xrhip, xrlip), and the extraction names them by position. | tools/core_reduce.py gives the kit's capacitors and resistors their schematic names and fails when a count differs. |
| With the Q core's load coils 2% larger (1% of resonance) the quadrature error read 30.1, 18.5, 12.4 and 8.6 deg at m = 0.3, 0.4, 0.5 and 0.6, and at m = 0.1 and 0.2 the cores did not settle in quadrature (make coupling_sweep at tt, extracted core with the coupling capacitors resized, run of 584134a). | Almost all of the error lies between the tanks, and at m = 0.4 it grows by about 18 deg for each 1% of resonance offset (0.84 deg with no offset, 9.87 deg at 0.5%), so the coupling pulls the two tanks far less than the plan's 1.0 deg at 1% assumes. | Open (tank_mismatch). quadrature_error is met because the coils are pi models with no mismatch. |
| The settled tuning table reads every band 37 to 38 MHz (0.72 to 0.73%) below the QVCO probes of cp_spur at the same band, bias and control voltage, so the model and noise benches put the lock point 0.14 V below the voltage at which the whole transistor loop locks (0.685, 0.494 and 0.658 V against 0.826, 0.634 and 0.804 V in pll_ten at tt, ss and ff, clean-clone CI run of 975efd3, extracted). | make fit reads its windows with the 10 ps steps of its settling, about 20 a cycle, and the trapezoidal rule lowers an oscillator's frequency by about 0.86% at that step against 0.2% at the 40 steps a cycle of the loop benches. | Open (tuning_step). Reading the windows at 40 steps a cycle would raise the table by about 0.65%. On the committed tables raised by that much, the logic's rules and the model's gain set both move to band 3 and pump 13 at tt, pump 11 at ss and band 5 and pump 12 at ff (tools/calibration.choose, outside CI), so every bench's codes would change. At 5 ps steps throughout, make fit would cost about twice its CPU time. |


## 10. Sign-off run time

| Failure | Cause | Fix |
|---|---|---|
| The clean-clone CI run of 61b1d89 took 139 minutes: 80 in the benches and 51 in the faults. For the last 24 minutes of the benches only the model bench's three corners ran, and the R1 fault's model runs took the whole 51 minutes of the faults, tt and ss side by side and ff after them. | signoff starts the benches in the order of the locked rows, so the model bench, whose rows come last, starts once the others end, and its 21 runs went one after another (1,632 s at tt). | The model bench runs its independent simulations two at a time (tools/spicerun.together): the first two bands, the pulsed pump codes, the two bias-step runs and the two kick runs. Its figures are unchanged at every corner, and in the clean-clone CI run of 8bdb278 it took 955 to 968 s, the R1 fault 28 minutes and the whole run 112 minutes. The 30-minute aim is still not met (ci_time). |
| The clean-clone CI run of 7d4a13a took 99 minutes (benches 59, faults 34) and that of 8bdb278 112 minutes. | The R1 fault reran the whole model bench, 700 s a corner of it in noise kicks that no bandwidth row needs, qvco_start spent 524 to 604 s on each of 15 samples, pll_ten ran a third, lead-free run at each corner, and signoff started the longest benches last. | The locked rows now run longest first, the noise estimate is its own bench (820 to 888 CPU s a corner), the model bench keeps the block runs and the gain set (377 to 461 s), qvco_start stops once its swing and spacings have settled (120 to 208 s a sample), and pll_ten runs six jobs. The clean-clone CI run of ee21606 took 54 minutes (tests and fits 6, benches 36, faults 11). |
| The clean-clone CI run of de01e19 failed with every row with a figure met but the flow's, and took 51 minutes against 30 for 520bceb. | signoff/pending still held quadrature_error, which the run met, and a pending row with nothing under it fails. The eight-instance core and the two-slicer converters about doubled the benches that hold the transistor QVCO (loop 887 to 1,008 CPU s for the closed run, against 575 to 632). | The row was removed. The time stays within the 70 minutes that leave room for the drawn core and the flow. |
| A frozen-code growth run at tt, 1.26 V and -40 C ran for over 58 minutes without ending (make frozen, before the bound). | ngspice's default transient operating point runs for 1 us of simulated time at full accuracy when the DC operating point fails. | tools/spicerun.run_stepped bounds the transient operating point to 1 ns and, when it is needed, reruns with Newton and gmin stepping; a rerun that also needs it fails with no DC operating point. In make frozen at tt five runs at 1.26 V took the rerun and none hung. |
| With cp_spur's lock point taken from the settled tuning table instead of its own band probe, ref_spur at ss moved from -59.41 to -60.86 dBc, with Kvco -231 against -292 MHz/V and 2.06 against 2.26 pF (make cp_spur at ss, extracted). | The table lies about 0.7% low (tuning_step), so the probe around the table's lock point sat 0.15 V below the loop's lock voltage. | Dropped: cp_spur keeps its own probes. |
| The flow's detailed routing took 542 of its CPU s, and at 30% utilisation instead of 45% it still took about 75% as long per iteration (flow outside CI, first three iterations). | The routing violations (869 after the first iteration at 30%) do not come from congestion. | Dropped: the flow keeps its settings. |
| make fit on settled tuning costs 1,345 to 1,487 CPU s a corner, against about 8.5 minutes of wall time for the three corners before. | Eight bands of five control levels, each held 22 ns at 10 ps steps, are 96,000 time points a corner. | Three runs a corner side by side. The whole CI run met its time in the clean-clone CI run of 162ee28 (10.3 minutes for make fit beside the core's sign-off). |
| The clean-clone CI run of fca4163 took 56 minutes, about 74 when sized from the slower machine (x 74/56), over the 70. | The core's sign-off ran core_tune on Magic's netlist, one device a finger (about 245 CPU s a corner); for the benches' last 4 minutes only qvco_tune ran, its 17 runs one after another; the faults got 2 of the 8 cores each, so each fault ran its three corners in two rounds. | The core signs off on the reduced view of the same extraction (Magic's own in bench/core_magic.toml, outside CI), qvco_tune runs its independent runs side by side, and the main run takes nine job slots. The clean-clone CI run of 975efd3 took 53 minutes (make fit and the core 12, benches 38, faults 3): with qvco_tune at four runs at a time, the qvco_start samples that ran beside it took up to 2.2 times as long as in the run of 112ccf1, so qvco_tune now runs two at a time. The clean-clone CI run of 162ee28 took 43.7 minutes (make fit and the core 10.3, benches 30.8, faults 2.5), about 58 when sized from the slower machine. |

## 11. Logic flow

| Failure | Cause | Fix |
|---|---|---|
| The clock tree skipped the logic clock, leaving its 306 sinks on a plain buffered net (flow, CTS-0105). | The flow's port buffering put a buffer on the logic clock's output port, and the tree builder then took the net as already buffered. | Only the inputs are buffered (BUFFER_PORTS_ARGS = -inputs). |
| Pin access took 219 s of the flow's run. | The routing tracks did not lie on the cells' 0.48 x 0.42 um grid. | flow/tracks.tcl puts the tracks on the grid, and pin access takes 43 s. |
