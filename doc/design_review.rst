Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults that they could show, and the plan was then fixed with no requirement eased.
F1 to F7 come from a later review of the first cut, which read its netlists and waveforms and ran single benches at crossings of the specification's ranges that the three locked corners leave out. F8 to F17 come from a review of the complete first generation, and F8 and F9 set the second generation. F18 to F24 come from a review of the second generation, and F19 to F23 set its third cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 20 12

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - R1
     - At ss, -40 C and 1.70 V the planned MP_M had exactly 300 mV across it at 2.06 mA with its gate at the OTA's 0.35 V floor. It is then in triode, each loop's P rises 4 to 8 dB, and the OTA's output resistance drops from 14 Mohm to about 1 Mohm. The AR sits at this edge at 1.70 V even when the main load is 0.2 mA.
     - serious
     - MP_M is 160 to 390 um wide at L 0.15 um and stays saturated (Vsd - Vdsat at least 50 mV, Vov at most 0.25 V) at ss_cold, 1.70 V and VOUT 1.442 V. GM and GA stay 0.2 V above the output stack's saturation edge.
     - The vout and line benches print Vsd - Vdsat of both pass units at every corner. On the extracted core its devices are renumbered, so they print the drain-source voltage of the OTA's NMOS output cascode instead of its margin. An extra ss_cold run at 0.2 mA main load, printing VA, VOUT and PSG at 100 kHz, is not yet written.
     - bench in place: pass-unit margins and stack voltages printed; the stack margin against the model's saturation voltage comes from operating points of the schematic (GA 0.27 V above the sink cascode's edge at ss_cold and full load)
   * - R2
     - A 700 ohm res_high_po load draws 1.8 mA at ss_cold with res high and 2.2 mA at ff_hot, so the headroom corner ran 10% below full load.
     - serious
     - Full load is a 700 ohm resistor that draws 2.0 mA at every corner. R_A stays the kit's resistor and does not track it, as on silicon. ss_cold takes res low so that the AR draws its highest current there, and ff_hot takes cap high, where the loop is slowest.
     - The locked corners.
     - in place: locked corners
   * - R3
     - With the other loop closed, each return ratio is (β/2)(s + βω0)/[s(s + βω0/2)]. It crosses near 0.4·ω0, where the pole-zero pair costs 19°. Two loops of 69.5° each gave 49.4° together, and 44.6° with the output pole at twice the crossover.
     - serious
     - The budget is taken from the coupled return ratio. The output pole is placed at 3 to 4 times the true crossover at 0.2 mA, R_M adds lead, and narrow low-value units keep the X and FBA poles above 20 MHz.
     - Loop bench at 0.2, 0.6 and 2 mA at every corner, printing the crossover. The design notes set it beside 0.4·gm_OTA/(2π·C_M).
     - bench in place: loop
   * - R4
     - The step error is about (dI/dt)/(gm_pass·2π·f_c), worst at the 0.2 mA start, and the coupled loops raise it 1.4 to 1.6 times. A pass device sized only for dropout gave 89 mV at tt and about 120 mV at ff_hot, against an 80 mV limit.
     - serious
     - MP_M has W/L of about 900 or more, and the crossover is set as in R13.
     - Step bench at every corner.
     - bench in place: step
   * - R5
     - Mismatch lands on devices by their order in the netlist, so a block deck run apart from the whole circuit draws other values. A first-order model also predicted -51.8 dB where the exact value was -35.5 dB.
     - serious
     - The model solves the exact network equations, with input admittances and the resistors' capacitance. It takes every loop's A, P and offset at every code from the same ngspice run and netlist as the whole-circuit figure, with the loops opened by probes switched by alterparam.
     - model_agreement with 5 samples at every corner. A test of the closed form against .ac of a linear netlist, and a test that scales one tail device by 5% and must predict the PSG change within 1 dB.
     - met: model_agreement at the three corners with 5 samples; the closed form matches .ac of a linear netlist, and a 5% wider tail is predicted within 0.03 dB (tests/test_model.py)
   * - R6
     - A good code, near -70 dB at 10 kHz, was expected to fall below what a transient resolves. Trial circuits showed otherwise. The transient agreed with .ac within 0.001 dB at -51.5 dB (0.2 us step, default tolerances) and within 0.02 dB at -71.3 dB (1 us step).
     - refuted
     - No fault was shown. The trim bench still runs the tester's procedure literally, with sixteen transients of 100 mV ripple demodulated by the product code, and stops when .ac at any code differs by more than 1 dB.
     - Trim bench.
     - bench in place: trim
   * - R7
     - A current error δ in the output mirror adds δ·I/gm_OTA of offset to OTA_A, which is 4 to 11 mV at VOUT for each 1% of supply-gain trim. The extreme codes then fell outside the ±42 mV window.
     - serious
     - The sixteen candidates are OTA_A's tail transistors. A tail error moves both branches alike and adds almost no offset.
     - Vout bench at all sixteen codes, 8 samples, every corner.
     - bench in place: vout at all sixteen codes
   * - R8
     - With the candidate spread equal to the pre-trim spread, about 4% of parts had no usable code, and in at least 20% of parts best of sixteen left no code within ±0.2σ. The procedure had no reject limit.
     - serious
     - σ_t is at most 1.5% of P, σ_c lies between σ_t and 2·σ_t, the systematic mismatch is well below σ_c, and the procedure has a guard-banded reject limit. A 200,000-part Monte Carlo shows that best of sixteen leaves about 2·σ_t at the 99th percentile for any candidate spread.
     - The model's yield over at least 1000 samples reports the fraction of parts with no code inside the window and the rejected fraction.
     - model in place: ``make yield`` over 10,000 parts a corner finds no part without a code inside the window, and rejects 2.6 to 11.7% at the -65 dB limit (runs/yield)
   * - R9
     - The plan took the rail's PSG as the match times one loop's PSG and allowed a 5% match for -45 dB. At 100 kHz the matched floor of R13, which does not depend on the match, is the larger term.
     - serious
     - The budget is set by T(100 kHz), and the match term is added in quadrature.
     - Trim bench at every corner with 8 samples.
     - bench in place: trim
   * - R10
     - Each of the four input gates couples VDD through its Cgd into X, FBA or VREF, and X reaches VOUT doubled. This is about -54 dB at 100 kHz for a 40 um pair with 100 kohm units. With two gates on X and one on FBA, the time constants match only while X sees half the resistance of FBA.
     - serious
     - The X and FBA time constants are matched, the units have a low value, X and FBA are routed away from VDD-side nets, and the model includes the input admittance.
     - Nominal PSG at 100 kHz without mismatch on the extracted core at every corner, the row judged on the core alone.
     - in place: rail_core on the extracted core, met at the three corners
   * - R11
     - X reaches VOUT with a gain of 3.5 and FBA with 1.75. With 100 kohm units the network alone gives 51 uVrms at 27 C and 60 uVrms at 125 C.
     - minor
     - Units are 25 to 40 kohm, traded against quiescent current because the noise row is a stretch row. The flicker noise of the selected tail is counted as well.
     - Noise bench at every corner, with the network's share printed.
     - bench in place: noise
   * - R12
     - If the AR starts last, X is 2/7 of VOUT and below the LVT threshold at ss_cold, so OTA_A conducts well under 1 uA. GA then takes 10 to 100 us to fall while VOUT sits near VDD, inside the ±3% window for part of that time, with no supply rejection.
     - serious
     - A start-up pull-down acts on GA while VA is below about 1 V, and an identical device is held off on GM. The start-up figure needs both VOUT and VA inside their windows.
     - Rail bench with VREF and IBIAS 50 us after VDD and TRIM at 0 through the ramp, at every corner, printing the peak of VOUT.
     - bench in place: rail
   * - R13
     - Solved exactly, the rail's PSG with P_A equal to P_M is about twice one loop's PSG divided by T_A, which is about 2/T². A transistor sketch without mismatch gave -34.8, -46.5 and -53.3 dB at single-loop crossovers of 1.0, 2.0 and 2.9 MHz, and -31 to -45 dB at ss_cold and 1.70 V. A 3 to 5% mismatch added only 0.4 to 1.1 dB.
     - serious
     - T(100 kHz) is at least 25 at every corner, and the true coupled crossover is at least 2.5 MHz at ff_hot with the margin of R3 held. The -60 dB stretch row needs T of 45 and is expected to stay out of reach.
     - Rail and trim benches at every corner, and the loop bench's crossover.
     - bench in place: loop
   * - R14
     - While the MR regulates, VOUT is 2.8 V - VA. With no tail selected (TRIM undriven or every select low), OTA_A has no current, GA rises, VA falls to 0 V and VOUT goes to VDD.
     - serious
     - The decoder asserts SEL0 whenever no other select is high, so OTA_A always has one tail. The datasheet states that TRIM must be driven.
     - The logic bench checks for exactly one select at every code. The rail bench holds TRIM at 0 through the ramp, and the trim bench checks every code.
     - in place: the logic bench checks exactly one select at every code on the RTL and the routed netlist; rail and trim benches as before
   * - R15
     - With IBIAS late or absent, the tails, sinks and cascodes are off and GM and GA float, so the rail is undefined. With VREF below about 0.6 V the input pair of OTA_M is off.
     - serious
     - Identical weak pull-ups on GM and GA hold both pass units off until NB is up.
     - Rail bench with late VREF and IBIAS.
     - bench in place: rail
   * - R16
     - An I_M of 60 uA puts the output pole near 1.4 MHz at tt, and a trial model gave 13 to 36° of phase margin at zero load. The vout row reads zero load from an operating point, which cannot show ringing.
     - serious
     - I_M is sized so that zero load behaves like the 10% point (about 0.2 mA), within the quiescent budget.
     - The quiescent bench steps the load by 20 uA at zero load and prints the ring ratio, a row at every corner. The loop bench's zero-load margins are rows in the models configuration and at the crossings.
     - in place: I_M of 262 uA, zero-load margin rows and the zero-load ringing row
   * - R17
     - A break at FBA leaves the AR's path through X closed and reads 5 to 10° less than a break at the output of OTA_A. Breaking both OTA outputs in one deck measures Aβ/2 and showed a false 88°.
     - serious
     - Each loop is broken on the wire from its OTA's output to its gate node, one loop at a time, and the bench prints which loop it broke.
     - Loop bench, cross-checked against ringing in the load step.
     - bench in place: loop
   * - R18
     - The choice loss (choice_loss_db) needs the 100 kHz PSG of every one of the sixteen codes at 27 C and 1.80 V, and the plan measured the held code only.
     - serious
     - The trim bench runs .ac at 10 kHz and 100 kHz at every code.
     - Trim bench.
     - bench in place: trim
   * - R19
     - With no constraints, OpenSTA finds no path through the 4 to 16 decoder and reports an infinite worst slack. Both slack rows would then pass with nothing timed.
     - serious
     - A virtual clock with input and output delays covers every TRIM to SEL path, and a report without paths fails.
     - Flow command bench.
     - met: the flow bench times all 64 TRIM to SEL pairs at the slow and fast libraries with a 5% derate and fails on an untimed pair
   * - R20
     - At 10 kHz the DC supply-gain term competes with the capacitive one. In a toy model the chosen code lost more than 3 dB at 100 kHz in 0 to 3% of parts at a single-loop DC supply gain of -65 dB, and in 26 to 42% of parts at -55 dB.
     - serious
     - One loop's DC supply gain is -65 dB or lower at 27 C and 1.80 V in every process.
     - trim_choice with 8 samples at every corner, and the model's choice-loss distribution.
     - open: one loop's DC supply gain stays -52 to -56 dB. The tester's rule now takes the least quadrature part of the 10 kHz ripple, which the in-phase DC term hardly moves, so the model's choice loss exceeds 3 dB in 0.4 to 0.7% of accepted parts against 2.2 to 8.6% for the least whole ripple (runs/yield)
   * - R21
     - With the kit's res_high_po capacitance, equal errors in both loops leave -46, -32 and -23 dB at 100 kHz for units 0.35, 1 and 2 um wide. This sits in quadrature with P, where the trim cannot remove it. 10 fF from X to VDD alone gives -54.5 dB.
     - serious
     - Units are narrow, the X and FBA time constants are matched with the resistors' own capacitance included, and X and FBA have equal capacitance to VDD.
     - An equal-error injection run on the network, and psg_100k.
     - met: the model carries the network's measured blocks with the resistors' capacitance and the gates' admittance, and psg_100k is met on the extracted core
   * - R22
     - A 10/1 um LVT pair with a 4/2 um tail at 20 uA put the tail node at 0.171 V against a saturation voltage of 0.209 V at ss and -40 C.
     - serious
     - VREF - Vgs (LVT, ss, -40 C) is at least the tail's Vdsat plus 50 mV.
     - The vout bench prints the tail node's voltage at every corner (tail_node_v). The margin against the tail's saturation voltage needs the device, which the extracted core renumbers.
     - bench in place: the tail node's voltage is printed; its margin against the saturation voltage is no longer printed, since the extracted core renumbers the device
   * - R23
     - gm/Id of a small tail device at 10 uA moves by +25% at ss and -40 C and by -22% at ff and 125 C. A correction for a mismatch that drifts differently keeps part of its error at the held code.
     - minor
     - The tail is biased at the inversion level of the dominant contributors, and the model carries the temperature dependence of each contributor.
     - psg_100k at ss_cold and ff_hot.
     - model in place: the model takes each code's blocks at the tester's conditions and at the corner in the same run, so the drift of the held code's correction is in its yield (runs/yield)
   * - R24
     - At zero load VOUT can only fall at about 0.6 V/us. A supply that collapses faster than that leaves VOUT above VDD.
     - minor
     - Guard rings are placed around the pass array and the core, and a ramp-down bench is added.
     - A ramp-down make target, with its result recorded.
     - run recorded in runs/ramp_down: VOUT follows VDD on falls of 1 us and slower, and a 100 ns fall leaves it 0.70 to 0.83 V above VDD at zero load with up to 2.2 mA back into the supply; the core has its VSS ring, the pass array is not drawn yet
   * - R25
     - The decoder netlist written from the routed netlist may order SEL differently from the ports of OTA_A, so a code could switch on another code's tail.
     - minor
     - The netlist script maps SEL by name.
     - The trim bench checks that code k switches on tail k.
     - in place: flow/write_spice.py maps SEL by name, and the trim bench's per-code check passes on the netlist written from the routed decoder
   * - R26
     - A pass unit at L 0.15 um must have its gate no more than 0.38 V below VDD at ff_hot and zero load.
     - minor
     - The OTA's high swing is checked, or a longer pass unit is used. At 390 um the budget puts the zero-load gate at VDD - 0.25 V.
     - The vout bench prints GM at zero load and the PMOS output cascode's source-drain voltage there.
     - open: recorded as F6
   * - R27
     - The plan had no area line. The capacitors (100 + 10 + 2·C_M pF at 2 fF/um²) take about 0.06 mm², more than ten times the core, and the kit's MIM rules keep them apart from it.
     - minor
     - The budgets carry an area line, with the core under 0.01 mm² and the macro about 0.07 mm².
     - The core's area figure, and the macro's area in the datasheet.
     - open: the core is 15541 um² (core.area_um2) against the 10000 um² budget, because each OTA's tails sit in one row
   * - R28
     - The planted faults run last on a few cores each, and a fault aimed at a sampled row reruns every corner and sample of it. The whole run came to 16 min with measured costs and 35 min with 90 s trim runs and a fault on a trim row, and more than twice that on 2 cores.
     - minor
     - Trim runs are held near 20 s, and faults are aimed at short benches.
     - The CI log prints the wall time and each bench's CPU time.
     - in place: CI log prints wall time and bench CPU time; the last CI run took 1027 s on 8 cores, 175 s of it for the three faults of the models configuration
   * - C1
     - The model switches its loop probes with alterparam, which needs a reset that parses the netlist again. If the reset draws every mismatch value anew, the whole-circuit PSG and each loop's parameters come from different draws, and the model's P_A - P_M belongs to no real part. The 3 dB model row would not catch this, because at T = 25 the matched floor is 0.0032 and a 4% mismatch adds 0.0016 in quadrature, giving 0.0036 (about 1 dB).
     - refuted by a trial run
     - One draw is kept across all probe settings. The sign-off tool keeps a run's mismatch across alterparam and reset, and the model bench also stops when the closed-loop operating point differs between probe settings.
     - model_agreement, with the operating-point comparison between probe settings. A trial run of the sign-off tool with 3 mismatch samples, an alterparam and a reset gave the same operating point before and after the reset in every sample, because the run's seed is read again on reset.
     - refuted: the model bench compares nine nodes between the closed and the cut settings and stops beyond 10 uV; every run so far moved 0 uV
   * - C2
     - The specification asks the model to cover output noise from .noise, but the planned model leaves noise out. The noise row could pass on the transistors while the model predicts no noise at all.
     - serious
     - The model takes the OTA, network and VREF noise spectra from .noise at each corner, passes them through its loop equations, and prints the integrated output noise beside the whole-circuit figure.
     - The model bench at every corner, printing its output noise beside the noise bench's figure.
     - met: the model bench prints model_noise_uvrms from the cut loops' .noise and the network's 4kT Re(Z) beside the transistor .noise of the same run (67.0 against 66.9 uVrms at tt)
   * - F1
     - At ss, 125 C, 1.95 V with res and cap low and 0.2 mA, the main loop kept 45.6° with no mismatch and 44.4° with IBIAS at 12 uA. The locked corners take cap low only at -40 C, where the margin was 51°.
     - serious
     - R_M is 7.9 kohm with C_M of 3.5 pF in both loops, so the Miller zero sits near 6 MHz, and I_M is 262 uA. A first try with 11.6 kohm and 3 pF had ample phase margin but only 2 dB of gain margin at ss, -40 C, res high and IBIAS 12 uA, which the phase margin row alone did not show.
     - The crossing stays as rows of ``signoff/crossings.toml`` (loop bench at 0.2 and 2 mA, nominal IBIAS and ±20%). ``make crossings`` runs the loop bench at all sixteen crossings with IBIAS ±20%.
     - met: 60.3 deg at worst over the sixteen crossings with IBIAS ±20%, 49.4 deg at zero load, 10.9 dB of gain margin
   * - F2
     - The main loop had 33° at zero load at the hot, low-capacitance crossing and 40° at ss_cold. A 20 uA step at zero load undershot by 3.9 mV against a settled drop of 35 uV and rang near 3 MHz. The quiescent bench read VOUT long after start-up with nothing exciting the loop, so its ringing figure could not fail.
     - serious
     - The quiescent bench steps the load by 20 uA at zero load and prints the ring ratio, bounded by 0.233, the ratio of a two-pole loop with exactly 45° of margin. I_M rose from 203 to 262 uA and I_A from 7.6 to 13.3 uA, which keeps the 10:1 current ratio and the quiescent current at 559 uA.
     - zero_load_ringing, pm_zero_main and pm_zero_aux in the models configuration and at the crossings. The planted shorted Miller resistor must fail zero_load_ringing.
     - met
   * - F3
     - The part's output noise near 240 nV/√Hz at 10 kHz hides the ripple differences between codes in three periods of 50 mV.
     - serious
     - The tester adds 100 mV of ripple and records 3000 periods a code, set from the part's .noise through the model's yield. The trim bench adds seeded noise of the part's own spectrum to each code's settled record, repeated to that length, before demodulation.
     - Trim bench with seeded noise, a known-answer test of the choice under noise, the model's yield with tester noise.
     - met: 100 mV of ripple and 3000 periods a code, set from the model's yield; the trim bench adds seeded noise of the part's own .noise spectrum, and a known-answer test checks the choice under noise
   * - F4
     - choice_loss_db is judged at 27 C and 1.80 V, and at 100 kHz the sixteen codes span only 0.1 to 3.3 dB, so the 3 dB row cannot tell a good choice from a random one.
     - serious
     - The trim bench prints, beside choice_loss_db, the loss at the corner's own temperature and supply (choice_loss_corner_db), the spread of the sixteen codes at 100 kHz there (code_spread_100k_db), and the trim's gain at 10 kHz (trim_gain_10k_db). The model then showed that the least whole ripple at 10 kHz follows the in-phase DC term, so the tester now writes the code with the least ripple in quadrature with the supply among the codes under the reject limit.
     - Trim bench at every corner with 8 samples.
     - met by a new rule: the tester takes the least quadrature ripple under the reject limit. In the model's yield the choice beats a random code in 60 to 76% of accepted parts, against 36 to 47% for the least whole ripple (runs/yield)
   * - F5
     - VOUT peaked at 1.52 to 1.58 V when VREF and IBIAS arrived after the supply, and near 1.63 V on a 1 us supply ramp with the bias present.
     - minor
     - With a late bias, the start-up pull-down let go of GA with VA near 0.8 V and chattered there, while the main loop drove VOUT towards 2.8 V - VA. The detector's NMOS is now 8 um long, so it lets go at 0.82 to 0.91 V, and the peak fell by 18 to 35 mV. A 16 um NMOS took 45 to 65 mV off, but its start-up NMOS then leaked from GA alone and cost 6 dB of DC supply gain at ff_hot. On a 1 us supply ramp with the bias present, both OTAs cannot slew their gates up with the supply, so both pass devices conduct hard until the ramp ends. No small change was found for that case.
     - Rail bench's peak_vout_v at every corner and crossing. The 1 us ramp was run once outside CI and is recorded in the design notes.
     - reduced for a late bias; the fast-ramp peak stays and is recorded
   * - F6
     - At ff and zero load the OTA's PMOS cascode was 81 to 131 mV into triode, with 29 to 38 mV left on the output mirror.
     - minor
     - Not fixed. At ff, 125 C and zero load the pass unit needs its gate only 0.39 V below VDD, while the PMOS mirror and cascode need about 0.5 V by the model's saturation voltage. Moving PC only shifts the shortfall between the two devices, and a longer or narrower pass unit takes the headroom that ss_cold needs at full load. The OTA's output resistance there falls to about 6 Mohm and its gain stays near 58 dB, and VOUT stays in its window.
     - Vout bench prints the PMOS cascode's source-drain voltage at zero load (gm_pmos_cascode_vsd_v) at every corner and crossing.
     - open: a 24/0.5 um cascode with 16/2 um loads and mirrors only reaches the edge, and a slower mirror costs PSG at 100 kHz, so the stack is kept
   * - F7
     - Because the codes move PSG at 100 kHz by a few dB at most, any systematic difference that layout adds between OTA_M and OTA_A lands on the main figure untrimmed.
     - serious
     - One OTA is drawn once and placed twice, mirrored, and X, FBA, GM and GA are routed alike and away from VDD. GM and GA each see 16.3 to 16.4 fF of wiring capacitance, and X 16.5 fF against FBA's 7.7 fF, close to the 2:1 that matches their time constants.
     - rail_core in ``signoff/core.toml`` at the three corners, and psg_100k with its samples on the extracted core.
     - met
   * - F8
     - With no mismatch the rail's PSG at 100 kHz is a floor of 1.85/T_A² in phase with the supply (-58.0, -59.8 and -51.8 dB at tt, ss_cold and ff_hot), while a trim code moves the rail's phasor at right angles to it, so the trim bought 0.40 dB on average at tt.
     - serious
     - Each OTA has a second tail that follows the load, fed from a sense unit on GM net of the minimum-load sink, with wider PMOS mirrors for the doubled current. C_M is 4.0 pF with 6.5 kohm, shunted by an LVT NMOS on the pass device's Vsg so that the gain margin holds at the cold, high-resistance crossings.
     - Loop bench at 0.2, 0.6 and 2 mA at every corner (T_A at 100 kHz, phase and gain margins); ``signoff/crossings.toml``; the model bench's floor figures; ``runs/floor/README.md``.
     - met on the extracted core: T_A at 100 kHz and 2 mA is 65.6, 76.6 and 47.4 (tt, ss_cold, ff_hot, loop bench run of 2026-12-24); see the pending list for the gain margin at the crossings
   * - F9
     - The in-phase DC error of the supply-gain match (sigma 258 to 300 uV/V) is untrimmed, adds linearly to the floor, and the -65 dB reject limit rejects 7 to 12% of parts that would pass.
     - serious
     - A second array in both OTAs, the main OTA held at its middle code and the auxiliary one on DCTRIM. The tester picks TRIM from the quadrature part at the matched DC code, then DCTRIM from the in-phase part. The third cut replaced the graded cascodes by 31 identical units on a 5-bit thermometer code (F21).
     - Trim bench (rows dc_step, dc_step_corner, dc_range_low, dc_range_high, dc_reversed at every corner), vout bench over both arrays.
     - built: see F21 for the array's figures
   * - F10
     - Output noise is dominated by the NMOS mirror's flicker noise.
     - serious
     - The NMOS mirror is now 16/2 um, 4 times the gate area. The noise bench gives 56.5, 51.9 and 65.2 uVrms (tt, ss_cold, ff_hot, ``signoff sim`` of 2026-12-24).
     - Noise bench at every corner.
     - open: the stretch row is missed at ff_hot
   * - F11
     - The minimum-load sink is half the quiescent current, and ss_cold draws 607 uA.
     - serious
     - Not addressed in this generation.
     - Quiescent bench at every corner.
     - open
   * - F12
     - A 1.70 to 1.95 V supply step with 100 ns edges moves VOUT out of its window.
     - serious
     - Not addressed in this generation.
     - A supply-step bench, not written yet.
     - open
   * - F13
     - The rail's PSG peaks above 0 dB near 18 MHz.
     - minor
     - Not addressed in this generation.
     - A PSG sweep to 100 MHz, not written yet.
     - open
   * - F14
     - At light load the cancellation is lost (-46.3 dB at zero load, ff_hot).
     - minor
     - The tracking auxiliary load is later work.
     - PSG against load, not written yet.
     - open
   * - F15
     - On a 1 us supply ramp with the bias present VOUT peaks at 1.66 V.
     - minor
     - Not addressed in this generation.
     - Rail bench with a 1 us ramp, not written yet.
     - open
   * - F16
     - A new user could not run the main job from a fresh clone, some tests skipped when a tool was missing, and unmet budgets were missing from the pending list.
     - serious
     - The README's two commands set up what they need; tests fail when a tool is missing; the pending list carries every budget still missed.
     - ``.ci/run`` on a clean clone with an empty HOME, and ``make rail`` in a fresh clone.
     - met for this generation's CI run
   * - F17
     - The core takes 15541 um2 against 10000 um2.
     - minor
     - The redrawn core takes 16583 um2 with the DC array. Compacting it is the next step.
     - core.area_um2.
     - open
   * - F18
     - In 7 of 24 trim runs the trim bench stopped on its own transient-against-.ac check, so trim_choice, psg_100k and psg_dc went unmeasured.
     - serious
     - The bench prints the gap as its own figure (tran_ac_gap_steps, in units of one DC step measured in the same run) and always prints the rows. The OTAs' headroom at the tester's 1.70 V trough is restored (F20).
     - Trim bench in every CI run; the three rows leave the pending list.
     - met: every trim run of the CI run of 2026-12-25 reads every row, and the gap is 0.05 steps at most
   * - F19
     - Both load-tracking tails took NLS, which carries the main gate's AC, so the two loops' supply gains matched to only 5.9% at 100 kHz.
     - serious
     - The tails see the sense current through a pole near 1 kHz, an NMOS held in weak inversion by a diode at 50 nA into a MOS capacitor. A large step turns the series device fully on, so the tails still follow a load step.
     - model_match at tt, ss_cold and ff_hot, its planted fault (auxiliary Miller capacitor one unit short), load_step at ss_cold.
     - met: 0.36, 0.13 and 0.13% at tt, ss_cold and ff_hot (CI run of 2026-12-25, extracted core); the fault reads 12.1% at tt on the schematic
   * - F20
     - The graded DC cascodes took the turn devices' headroom, and at the 1.65 V trough at ss_cold the rail read -48.1 dB.
     - serious
     - One fixed 48/0.5 um turn cascode, 24/1 um PMOS mirrors, a 192/1 um output cascode, and PC from a replica of the output stack.
     - make headroom (every OTA device at full load and 1.65 V), rail at ss_cold.
     - met: 58.5 mV least margin at ss_cold on the schematic (runs/headroom); rail -66.5 dB at ss_cold on the extracted core
   * - F21
     - A one-hot choice among graded cascodes cannot be monotonic, and sixteen codes cannot give the range in steps of 125 uV/V.
     - serious
     - 31 identical units, each a PMOS source against an equal NMOS sink, switched onto the mirror diode. Each adds a fixed in-phase supply gain, so the array is monotonic by construction. The range covers 3.3 sigma of the sampled in-phase error at 10 kHz (650 uV/V pooled over the processes) with a fifth DCTRIM bit.
     - Rows dc_step, dc_step_corner, dc_range_low, dc_range_high and dc_reversed of the trim bench, with 8 samples where given.
     - met in the CI run of 2026-12-25: largest step 83 uV/V at 27 C and 103 uV/V at the corner, range at least -652 and +728 uV/V (ff_hot, sample 4), no reversed step
   * - F22
     - A DCTRIM write left the mirror without a path between one select falling and the next rising, and a 50 ns gap moved VOUT by +98.6 mV.
     - serious
     - The turn cascode is no longer switched, and a DC unit carries no DC current into the mirror, so a write only adds or removes in-phase gain.
     - The write bench (rows write_min and write_max at tt, ss_cold and ff_hot), and a planted fault in the DC array's thermometer decode caught by the logic bench.
     - met: the worst write dips VOUT to 1.373 V at ff_hot (DCTRIM 0 to 31 at once, CI run of 2026-12-25)
   * - F23
     - At ff_hot and zero load the main OTA's output cascode was in triode, and the rail's DC supply gain there was -49.4 dB.
     - serious
     - PC from a replica of the output stack (a res_high_po for the mirrors' Vsd and a diode for the cascode), and a 192/1 um output cascode in weak inversion.
     - make headroom (cascode margin at zero load at ff_hot); the vout bench prints the cascode's Vsd and the rail's supply gain at DC and 100 kHz at zero load at every corner.
     - met on the schematic with 3.7 mV of margin (runs/headroom), which extraction may take; zero-load PSG -56.2 dB at DC (ff_hot) and -53.8 dB at 100 kHz (ss_cold) at worst in the CI run of 2026-12-25
   * - F24
     - With the bias late, VOUT overshoots to 1.48 V at tt and 1.54 V at ss_cold, because the start-up detector chatters.
     - serious
     - Not addressed in this cut; it goes with the start-up work of the plan's remaining budgets.
     - Rail bench's peak_vout_v at every corner.
     - open: 1.557 V at ss_cold on the extracted core
   * - F25
     - Four datasheet and README statements held under fewer conditions than stated: the unbiased rail, code-write figures, line regulation and whole-circuit PSG.
     - minor
     - Narrowed to their runs' conditions, or withdrawn.
     - None, documents only.
     - fixed
