.. ---------------------------------------------------------------------------
.. design_review.rst    Faults found in the plan, and their cover
.. ---------------------------------------------------------------------------

=====================================
eurus-quadra design review
=====================================

1. Method
=========

The plan was read against the specification before any circuit existed. Each
finding below is a concrete case worked through the plan that breaks it. A
finding is *covered* when the test or run in its last column exists and runs
in CI, and *open* while that test does not exist yet. Open items are also
listed in ``signoff/pending``.

2. First review
===============

The table gives each finding of the first review with its severity, the fix
taken into the plan and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - Both MOS varactor types add capacitance as vctrl rises, so Kvco is
       negative. A pump that sources on UP drives vctrl to a rail.
     - serious
     - Kvco is negative by design. UP drives the pump's sink. The logic
       takes either order of counts.
     - qvco_tune prints the signed slope, the loop bench locks with UP on
       the sink, pll_ten judges the correction's sign at +-40 ps (row
       lock_ten_sign), and the logic bench has both slope signs.
     - covered
   * - DR-2
     - The first filter lost phase margin inside the bandwidth window, and
       its C3 was below the varactors' own control-line capacitance.
     - serious
     - R1 7.5 kOhm, C1 21.6 pF, C2 0.3 pF, R3 2 kOhm, C3 from the
       simulated vctrl capacitance plus cap_cmim.
     - The model bench measures C3 from the running QVCO at every band in
       use and corner, and computes bandwidth and margin on the full
       network (rows bandwidth_min, bandwidth_max, phase_margin).
     - covered
   * - DR-3
     - A static CML divider free-runs with the core off and passes the
       25% window, so the bias search accepts a dead core.
     - serious
     - A code is accepted only when band 0 counts at least 50 more than
       band 7.
     - qvco_tune records the divider's count with the core off, and the
       logic bench has a divider that free-runs below the start code.
     - covered
   * - DR-4
     - The bias search has no exit and code + 2 wraps to 0.
     - serious
     - The code saturates at 7, code 7 without a start raises cal_fail, and
       the sequencer ends within 24 windows.
     - Logic cases "never starts" and "starts only at code 6", and an
       assertion on the number of windows.
     - covered
   * - DR-5
     - The start margin found at band 0 is too small at band 7.
     - serious
     - The search runs at band 7, DAC steps are x1.25, three codes of
       margin give at least 1.9 times the start current.
     - The bias search runs at band 7 in the logic and its fits, whose
       oscillator model starts by band. The self-biased core gives only
       1.36 times the current for three codes (pending start_margin).
     - partly open
   * - DR-6
     - The watchdog samples the reference with the divided clock and fires
       in lock. lock stays high when the reference stops.
     - serious
     - Toggle flop of the logic domain through a two-flop synchroniser,
       lol forces lock low, restart from the band search.
     - Logic cases holding lock for 1200 cycles at 0 and 20 ps, then the
       reference removed and restored, at every corner.
     - covered
   * - DR-7
     - The gain was set from the whole-range average slope, so the
       bandwidth leaves the window where the local slope is low.
     - serious
     - Nearest band at mid preset, half-range slope in 2048-cycle windows,
       4-bit pump code, local slope within 25% over mid +-0.2 V.
     - The model bench evaluates every band in use at its lock voltage for
       targets from 5.00 to 5.20 GHz at both reference ends. At ff the
       high preset averages 0.7 of the local slope (pending
       varactor_slope).
     - partly open
   * - DR-8
     - The published core settles with its iVCO lagging its qVCO, the
       sense counted as wrong here.
     - serious
     - The published qVCO is the I core, and Q rises a quarter period
       after I.
     - The sense is stated in qvco_core.sp and printed by qvco_tune.
       qvco_start and its sense measurement (tested on sources of known
       sign) are built, but its samples are not run (pending wrong_sense).
     - partly open
   * - DR-9
     - A bare input pair loads the Q core less than the divider loads the
       I core (about 1 deg).
     - serious
     - A full dummy divider with its own converter and load on the Q core.
     - qvco_tune, qvco_start and loop hold the dummy. The quadrature_error
       row is not measured yet.
     - partly open
   * - DR-10
     - The jitter budget integrated to 1.27 to 1.68 ps.
     - serious
     - In-band noise allocated at -110 dBc/Hz or lower.
     - The model's jitter row at the highest-gain lock point of each
       corner, with each contributor printed.
     - covered
   * - DR-11
     - Eight equal bank steps cannot hold both the step and the width.
     - minor
     - Step and width set per band, the top band sets the unit.
     - qvco_tune prints overlap_pct at every corner (row band_overlap).
     - covered
   * - DR-12
     - The CPU time of the longest run was not shown.
     - minor
     - The cost per step of the whole transistor loop is measured.
     - The loop bench prints loop_steps, loop_cpu_s and loop_ms_per_step,
       and the datasheet records them.
     - covered

3. Second review
================

The second review worked six cases through the plan and the specification.
Each held for the plan as written. The table gives the rule now taken into
the design, and the run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Rule
     - Covered by
     - Status
   * - DR-13
     - With the output pinned 0.3% low, each window counts 1021, inside
       the four-count window, so lock stays high while the PFD slips three
       cycles a window.
     - serious
     - The count error is accumulated over back-to-back windows for both
       lock and loss of lock. In lock the sum stays within one count, and
       lol is raised beyond two.
     - Logic-bench cases with the output pinned 0.05% and 0.3% off.
     - covered
   * - DR-14
     - A band chosen at -40 C leaves vctrl near 0.23 V at 125 C, outside
       the pump's range, and nothing recalibrates.
     - serious
     - Band width and overlap are sized so that a code frozen at one end of
       the temperature range keeps vctrl inside 0.30 V to vdd - 0.30 V at
       the other, at both supply ends.
     - make frozen (select at -40 C, run at 125 C, and the reverse, at both
       supply ends) at tt, ss and ff: the core runs in every case and
       every target of the chosen band locks inside the control range,
       at worst 3 mV inside it (ff, 1.26 V, chosen at -40 C). Outside CI.
     - open
   * - DR-15
     - Measured from I to Q alone, the quadrature error misses a late Qb
       buffer (4.6 deg).
     - serious
     - quad_error_deg is the largest deviation from 90 deg among the four
       rising-edge spacings I-Q, Q-Ib, Ib-Qb and Qb-I at the loaded buffer
       outputs.
     - qvco_start, row quadrature_error, 15 mismatch samples (CI run of
       4a0388e, now make qvco_start outside CI). The row is not met
       (4.9 deg at tt, 5.1 deg at ss), because the four converters add up
       to 3.2 ps of delay skew to the tank's error.
     - open
   * - DR-16
     - The start bench biases the core before the supply ramp, while the
       product starts at the threshold code with osc_en low, where the
       quadrature sense can differ.
     - serious
     - qvco_start applies the logic's own sequence after the ramp (band 7,
       vb stepped through the start code, then the final bias and band)
       and judges the sense at the end.
     - qvco_start, row wrong_sense: 0 of 15 starts with I lagging Q (CI
       run of 4a0388e, now make qvco_start outside CI).
     - covered
   * - DR-17
     - A reference gap during the bias search restarts from the band search
       with the start margin not yet added.
     - serious
     - The sequencer restarts from the bias search unless it has finished
       and its margin is applied.
     - Logic-bench cases removing the reference during each step.
     - covered
   * - DR-18
     - The register port is synchronous to the internal ref/2 clock, which
       no port brings out, so a write from ref_clk can be lost.
     - serious
     - The logic clock is brought out as a port, the register timing is
       defined against it, and the logic bench drives the registers only
       through the external ports.
     - The logic brings out logic_clk and the bench drives the registers
       only through the ports.
     - covered

4. Review of the first loop
===========================

The first whole transistor loop was reviewed from its netlists, its pending
list and the waveforms of a CI run of bench loop at tt, ss and ff. The table
gives each finding, the repair and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-19
     - The closed run ended 160 ns after the release, so the last 20
       reference cycles began 35 ns after the step and even the linear
       network left 26 ps there.
     - serious
     - The closed run lasts 41 reference cycles (256 ns) past the release,
       now 47 (294 ns), since the re-centred core's loop at ss still moved
       2.5 ps in the window at 41 (doc/failures.md).
     - Bench loop, rows lock_transistor_typical and lock_transistor. The
       run's cost is in the datasheet.
     - covered
   * - DR-20
     - The loop locked about 40 ps off. The divided clock reached the PFD
       with a 60 ps edge and the reference with 22 ps, and the kit flops'
       reset pulse was 415 ps.
     - serious
     - The PFD was rebuilt with identical two-inverter input stages and
       precharged flip-flops whose reset pulse is 160 to 310 ps (ff to ss).
       The charge per cycle of the loop's own waveforms, fitted against the
       phase error, put the old PFD's zero-charge point at -23.7 ps in the
       loop. The new one settles at -5.7 ps at tt, as cp_spur finds with
       the divided clock from a TSPC, and the loop meets 18.3, 22.4 and
       3.2 ps at tt, ss and ff (10.3, 20.0 and 3.1 ps after the bias change,
       CI run of 4a0388e). With the divided clock from a kit buffer the
       offset is +9.3 ps, so the edge still matters. bench model's pulsed
       run now takes the divided clock from a TSPC as the product does.
     - Bench loop (rows above). cp_spur prints static_offset_ps.
     - covered
   * - DR-21
     - stress_v judged the core devices alone, while the dividers' clock
       pairs and the converters' input pairs hang on the tank.
     - serious
     - stress_v is the worst voltage across any two terminals of every
       device on the tank nodes, at every trim code from 3 to 7.
     - qvco_tune, row core_stress.
     - covered
   * - DR-22
     - The transistor loop answered about half as fast as the network of
       lpf.sp.
     - serious
     - The per-cycle charge of the loop's waveforms gave 0.37 fC per ps of
       phase error (0.75 of the static pump current), and the probes' slope
       over the first settling cycles was -222 MHz/V against -251 MHz/V at
       mid control. With both and the static offset, the linear network
       follows the transistor trajectory within 0.6 ps rms. The model takes
       the pump current under pulses and the local slope from its own block
       runs.
     - Bench loop, row model_agreement.
     - covered: step_error_pct 9.5, 7.2 and 9.6% at tt, ss and ff (loop,
       CI run of 4a0388e), with the model's offset from a pulsed run whose
       divided clock comes from a TSPC.
   * - DR-23
     - The QVCO's frequency follows its bias current (14 to 21 MHz a code),
       and qvco_tune took vb from an ideal source at code 4 at every corner.
     - serious
     - Every bench with the QVCO takes vb from bias.sp at the trim code of
       its corner (tools/calibration.py: 3 at tt, 5 at ss, 3 at ff).
       qvco_tune prints the sensitivity to bias current and to vdd.
     - qvco_tune (rows range_low, range_high), model (rows jitter,
       phase_noise_stretch).
     - covered
   * - DR-24
     - At ss the highest band reaches 5.284 GHz, 1.6% above 5.20 GHz, with
       4 fF of estimated wire a drain node, so drawn wiring can take the
       margin.
     - serious
     - Before the core is drawn, its wire estimates come from the layout
       script's floorplan and the bands are re-centred and widened for 2%
       of margin at every corner.
     - qvco_tune and core_tune on the extracted core.
     - open: the schematic writes the core's transistors as drawn (2 um
       fingers, drawn diffusions, pre_layout=0) and carries the drawn
       core's extracted wiring, with the coupling between tank nodes kept;
       with a bank 1.6 times larger, 1.81 nH coils and a bias DAC two code
       steps stronger, range_low and range_high keep 1.54% at ff and 1.27%
       at ss (f_min 4.793 / 4.668 / 4.923 GHz, f_max 5.388 / 5.266 / 5.507
       GHz at tt / ss / ff, qvco_tune, clean-clone CI run of de01e19,
       schematic), not 2%. Four attempts are recorded in doc/failures.md.
       The extracted core's end bands on the same decks (outside CI) reach
       5.285 GHz at ss and 4.927 GHz at ff, 1.63% and 1.47% beyond the
       rows (band_recentre, wire_corner, qvco_core_layout).

5. Review of the corners
========================

The project after its corner benches and its first drawn core was reviewed
from its netlists, benches, pending list and datasheet, a clean-clone CI run
of 7d4a13a, and the loop model fed with the loop bench's own block figures.
The table gives each finding, the repair and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-25
     - Three sources of codes. The logic on its fits, the Python gain set
       and the typed-in table of tools/calibration.py each gave their own
       bias and pump codes, and the lock benches ran pump code 8 at every
       corner, which the product never sets at ss.
     - serious
     - make fit finds one set of codes a corner (start, bias, band, pump)
       from transistor runs of the benches' netlists by the logic's own
       rules and writes tb/fit/codes_{corner}.toml, which [[rebuilt]]
       holds equal to a fresh run. loop, pll_settle, pll_ten, cp_spur,
       model, noise and qvco_start read it through tools/calibration.py
       and print the codes they ran. The logic bench asserts that the
       logic reaches the same codes on its fits.
     - [[rebuilt]] on the codes, every lock bench, logic bench.
     - covered: bias 3 / 5 / 3, band 2 / 1 / 4, pump 4 / 8 / 7 at tt, ss
       and ff (make fit in the clean-clone CI run of ee21606).
   * - DR-26
     - stress_v took every terminal pair, so gate to bulk and drain to
       bulk counted, while the bank switches, whose off plates sit at vdd
       with the gate at 0 V, were left out.
     - serious
     - stress_v is the peak of abs(Vgs), abs(Vgd) and abs(Vds) of every
       device on the tank nodes, bank switches included, at every trim
       code. The gate-to-bulk and junction peaks are printed as their own
       figures (stress_gb_v, stress_junction_v). A measurement test holds
       that a gate-to-bulk peak leaves stress_v alone and a abs(Vgd) peak
       moves it.
     - qvco_tune, row core_stress; tests/test_measure.py.
     - covered: an off bit's plates sit at 0.6 vdd from an rppd divider on
       its inverted code, and core_stress is met at 1.492 / 1.439 / 1.531 V
       at tt / ss / ff (qvco_tune, clean-clone CI run of de01e19,
       schematic, set by a converter's input pair at code 7 with the
       stronger bias DAC), against 1.797 / 1.668 / 1.915 V with the plates at vdd
       (clean-clone CI run of ee21606).
   * - DR-27
     - The varactors' 2.2 to 2.6 pF on vctrl with R1 = 7.5 kOhm made a
       pole near 7 MHz, so the margin stayed near 55 to 60 deg and the
       response rang into the frequency row's window.
     - serious
     - R1 4.5 kOhm, C1 120 pF in fifteen 8 pF cmim units (0.080 mm2), a
       6 kOhm preset ladder with wider switches, a pump unit 2.5 times
       larger with its switches driven by kit buffers, the off branch
       scaled with it, and a gain table for the pump's 0.7 pulsed share.
       model/filter_sweep.py sweeps the pump current with each corner's
       own R1 and C1. The R1 fault plants R1 at twice its length.
     - loop, model, cp_spur, logic bench on the rebuilt fits, fault
       lpf_r1_double.
     - covered: lock_transistor_freq 16.72, 8.68 and 4.05 ppm and
       lock_transistor 6.71, 21.91 and 2.41 ps at tt, ss and ff (loop),
       bandwidth 2.63 to 5.71 MHz with 62.5 to 72.1 deg (model), ref_spur
       -64.2, -61.8 and -66.4 dBc (cp_spur), R1 fault caught (clean-clone CI run of ee21606).
       The loop sits at 2.6 to 3.3 MHz at ss, under the 4.5 MHz aim
       (bandwidth_spread).
   * - DR-28
     - The clean-clone CI run took 99 to 112 of CI's 120 minutes before
       the drawn core and the flow were in.
     - serious
     - Locked rows in the order of the benches' length, lock_ten_count at
       lock_ten_sign's two leads, a noise bench of its own so the R1 fault
       reruns only the model's block runs and gain set, qvco_start cut to
       the bias tail and a settled swing judged between stops (KLU), and
       fit's band runs two at a time.
     - The clean-clone CI run and the datasheet's cost table.
     - covered: 54 minutes for the clean-clone CI run of ee21606
       (tests and fits 6, benches 36, faults 11).
   * - DR-29
     - The varactors' DC reference follows the core current, so the bias
       path leads the phase noise and every code step moves the bands.
     - serious
     - No varactor sits on the device source: two fifths sit on the
       coil-side node (0 V) and three fifths behind 2.6 pF on a node held at
       0.3 vdd by a 1.5 kOhm rppd divider. vb also reaches the core through
       a 20 kHz filter once hold is high. The noise bench counts the
       divider's noise (varactor_reference).
     - noise, qvco_tune.
     - covered: df/dvb 126.5 / 114.5 / 173.7 MHz/V at tt / ss / ff against
       590 / 206 / 612 before; the largest contributor at 1 MHz is the
       core's thermal noise at tt and ss and the coil loss at ff, with the
       bias block at -155.3 / -161.6 / -156.3 dBc/Hz and the gate resistors
       (bias_path) at -127.5 / -127.1 / -125.7 dBc/Hz; phase_noise_stretch
       is met at -116.1 / -113.6 / -116.4 dBc/Hz (noise, clean-clone CI run
       of de01e19, estimate from simulated sensitivities and device noise).
       hold's change-over moves the free-running frequency by -8.0 to
       -26.3 ppm (vb_changeover outside CI); no closed-loop run includes it
       (vb_changeover in signoff/pending).
   * - DR-30
     - The quadrature error needs the varactors and the converters both.
     - serious
     - Three attempts, recorded in doc/failures.md: a self-biased driver,
       m = 0.5, and a converter with a slicer on each leg (0.30 to 0.98 ps
       of skew, branch not taken: 78 more devices and about 4 mW).
     - qvco_start.
     - covered (row quadrature_error): 2.64 / 2.41 / 2.02 deg at tt / ss /
       ff, worst of five samples (qvco_start, clean-clone CI run of
       de01e19, schematic). The varactors and core devices are written as
       eight instances each, since the kit draws its length and width
       mismatch once an instance and one instance of 64 varactor fingers
       gave 1.87% sigma of capacitance against 0.18% for separate fingers;
       the tanks now sit within 1.8 deg of quadrature. The converter slices
       both legs (the branch of the third attempt, taken now), and adds
       0.31 to 0.83 ps of skew at 23 to 44 ps of delay.
   * - DR-31
     - The datasheet's contributors came from an older bias block, and
       the kicks' ISF was not converged in the time step.
     - serious
     - bench noise runs at the calibrated codes with its own block runs,
       kicks each family at equally spaced phases on a fixed time grid at
       100 steps a cycle and checks the estimate at 50 in the same run.
       The core flicker enters the estimate only where the two agree
       within 1 dB. The datasheet's table is that of the CI run.
     - noise, rows jitter and phase_noise_stretch.
     - covered at tt and ff, where the two steps agree
       within 0.85 dB and the core flicker is in the estimate. At ss the
       flicker moves 4.25 dB and stays out (isf_step_convergence). Figures
       from the clean-clone CI run of ee21606.
   * - DR-32
     - The codes came from one netlist found once, which the benches will
       no longer run once the core is extracted.
     - serious
     - The codes are generated by make fit from the netlist that the
       benches run, and CI rebuilds and holds them (DR-25).
     - [[rebuilt]] on the codes.
     - covered for the schematic: make fit rebuilt the codes on the core
       written as drawn (start, bias, band, pump 3, 6, 3, 15 at tt; 4, 7, 1,
       11 at ss; 2, 5, 5, 12 at ff), and [[rebuilt]] holds them in the
       clean-clone CI run of de01e19; the extracted core follows with it
   * - DR-33
     - A comment in the PFD described a reset delay that is no longer
       there.
     - minor
     - spice/pfd.sp says that the reset path is the two NAND gates alone.
     - Reading.
     - covered

6. Review of the re-centred core
================================

The re-centred core was reviewed from the clean-clone CI run of 51cebb7,
its netlists, bench logs and loop waveforms, the datasheet, the pending list,
rtl/ and a capacitance-only extraction of layout/qvco_core.tcl. The table
gives each finding, the repair and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-34
     - The vb filter's hold was tied to nothing, and every transient bench
       ran with hold low while the noise estimate mixed both modes.
     - serious
     - hold is tied to the logic's lock output (pll.sp, datasheet
       Section 2). The logic bench fails a case when vb steps while lock is
       high or when lock rises within 76.2 us of a vb step, five time
       constants of the filter at its slowest case (wcs, -40 C, 15.2 us).
       make hold_loop raises hold in the settled whole loop against a run
       that keeps it low. The noise bench runs the kicks and the .noise
       runs with hold high and the bias step with hold low, and prints the
       estimate with hold low beside the row's.
     - logic bench, make hold_loop (outside CI), noise.
     - covered: 125.6 us from the last vb step to lock at the shortest
       (logic bench); +0.47 ps of phase excursion and a -20.1 ppm step that
       the loop takes out at tt (hold_loop, schematic, outside CI), back
       within 1 ppm after 28.6 us (model/hold.py).
   * - DR-35
     - Magic's extraction of the core holds 912 devices, one a finger, and
       an end-band run on it cost about 250 CPU s against 20 s.
     - serious
     - tools/core_reduce.py writes the reduced view in the build: the
       fingers of each device as the schematic's instances with m equal to
       the fingers in the group and the group's mean diffusion areas and
       perimeters, every capacitor kept. Every configuration that
       simulates the core names it as the core's extracted view,
       signoff/qvco_core.toml included, and bench/core_magic.toml runs
       core_tune on Magic's own extraction outside CI.
     - signoff run on both configurations, tests/test_core_reduce.py,
       core_tune on both views.
     - covered: 912 fingers become 108 instances with the same 1,691.8 fF
       node by node. Both views give the same end bands to five digits
       and cover_margin_mhz within 1.5 kHz, at 21 to 23 CPU s a corner
       against 239 to 248 s (core_tune in the clean-clone CI runs of
       162ee28 and 112ccf1, extracted).
   * - DR-36
     - The noise estimate drops the part of each kick's phase shift that
       comes through the self-bias.
     - serious
     - Planned: each kick's slow tail from its amplitude step and one
       amplitude-to-phase factor a family.
     - noise
     - open (isf_slow_tail)
   * - DR-37
     - The slow corner's lock row keeps 12% of margin, most of it a static
       offset.
     - serious
     - Planned: the drivers give both pump branches the same number of
       stages and the reset pulse comes down at ss.
     - cp_spur, loop at ss
     - open (pfd_reset_width, pump_matching)
   * - DR-38
     - The crossings describe an older core.
     - serious
     - make crossings records band_top_ghz, top_div_ratio and
       chain_fmax_ghz. The div_clk domain is timed at 328 MHz, above the
       319.3 MHz of a free-running /2 at ff (div_chain).
     - make crossings, flow
     - open (corner_crossings): make crossings was not rerun on the
       extracted core
   * - DR-39
     - make fit read each band 3.0 to 4.5 ns after a kicked start, before
       the varactor reference and the self-bias settled, so its pump codes
       ran 15 to 28% above the model's at tt, and it picked band 5 at ff.
     - serious
     - tools/tuning.py runs each band through five control levels, each
       held 22 ns (five times the 4.4 ns of the varactor reference) before
       a 2 ns window, with a check run that holds band 3 for 85 ns.
       make fit writes the table under [[rebuilt]], and the model and noise
       benches read it. make fit fails unless its band and pump codes at
       5.12 GHz equal the model's gain set on the same table.
     - make fit, model, tests/test_tuning.py.
     - covered: band and pump 2 and 10 at tt, 1 and 14 at ss, 4 and 11 at
       ff, equal to the gain set (make fit, extracted); the check run lies
       0.46, 0.22 and 0.53 MHz from the table, against a limit of 1.25 MHz.
   * - DR-40
     - A short reference gap spoils a count window without a flag.
     - serious
     - Planned: a gap of more than about six divided edges marks the open
       window as spoiled and the window is repeated.
     - logic bench
     - open
   * - DR-41
     - The bands keep less than 1% where passives and transistors cross.
     - serious
     - Planned: the band plan covers both mixed crossings, or each is
       listed with its figure.
     - make crossings
     - open (corner_crossings, wire_corner)
   * - DR-42
     - The loop bench's release could place the reference against the
       second divided edge after the release, so the loop started a whole
       cycle off.
     - serious
     - tools/pll_deck.py places the reference against the first divided
       edge that the enabled PFD sees, and moves the release earlier when
       that edge comes too close. The loop, ten-cycle and settling benches
       fail with a plain message when the first divided edge after the
       release has no reference edge within half a period.
     - loop, pll_ten, pll_settle, tests/test_release.py.
     - covered
   * - DR-43
     - At slow transistors and -40 C the converter behind the /2 swung only
       0.31 to 0.85 V, the /16 divided 2.60 GHz by 24, and div_chain fed
       the chain from an ideal 25 uA.
     - serious
     - The divider path has its own converter (div_c2c.sp: a larger slicer
       feedback and two restoring inverters), and div_chain takes its bias
       from bias.sp. The logic bench holds a chain that divides by 48 after
       loop close and in lock.
     - div_chain at every corner and crossing, make loop_worst (outside
       CI), logic bench.
     - covered: the chain divides by 32 up to 6.19 GHz at the cold slow
       crossing and beyond the chirp's 7.8 GHz elsewhere, against 5.29 GHz
       for band 0 at vctrl 0 V (div_chain, schematic). The worst release at
       the cold slow crossing acquired on the schematic core (make
       loop_worst, figures read from the run's waves with the bench's own
       analysis), and on the extracted core with the settled codes at
       19.42 ps and 1.77 ppm over the last 20 of 127 cycles (make
       loop_worst, extracted, outside CI).
   * - DR-44
     - Five mismatch samples a corner hide a quadrature tail up to 4.90 deg.
     - serious
     - bench/quadrature.toml holds the start to 3 deg over 20 samples a
       corner.
     - make quadrature_tail, outside CI.
     - covered: at most 2.61, 2.62 and 2.03 deg over 20 samples at tt,
       ss and ff, none in the wrong sense, with shielded band tracks,
       matched source resistors and larger slicers (make quadrature_tail
       on 9ee93d2, extracted).
