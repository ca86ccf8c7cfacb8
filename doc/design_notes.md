# Design notes

## First cut

The first cut follows the plan block for block. Each OTA is a current-mirror OTA with an nfet_01v8_lvt input pair (20/1 um, 5 uA a side), pfet_01v8_lvt loads and mirrors (8/2 um, ratio 2), PMOS and NMOS cascodes at the output, and sixteen 8/2 um tail candidates of 10 uA behind 2/0.15 um switches. The main pass device is ten 36/0.15 um units, the auxiliary one a single unit. Each loop has 3 pF of Miller capacitance in series with 5 kohm. The network and the auxiliary divider use one 30 kohm res_high_po unit (0.69/62.6 um). The minimum-load sinks draw 203 uA on VOUT and 7.6 uA on VA, so that both pass devices carry 10:1 at full load.

The first-cut figures below come from `signoff run signoff/lyntrim.toml` of 2026-12-24 on schematic netlists, and from `signoff sim` runs of single benches named beside them.

## Measured at tt on the first cut

| Figure | Value | Run |
|---|---|---|
| One loop's PSG at 100 kHz, code 0, no mismatch | -33.4 dB | `signoff sim signoff/lyntrim.toml trim --corner tt --samples 0`, `loop_psg_100k_db` |
| Dual PSG at 100 kHz, no mismatch | -60.5 dB | same run, `psg_100k_db`; the rail bench gives -60.5 dB too |
| Auxiliary loop gain at 100 kHz, 2 mA | 44.3 | loop bench, `gain_100k_aux` |
| Floor 2·PSG/T_A predicted from the first and third lines | -60.4 dB | computed |
| One loop's DC supply gain, code 0 | -54.3 dB | trim bench, `loop_psg_dc_db` |

One loop's figures are taken as half of the auxiliary output's supply gain, because VA carries the sum of both loops' input-referred supply errors while VOUT carries their difference. That is a reading of the same run, not a separate single-loop circuit. The predicted floor of -60.4 dB and the measured -60.5 dB agree within 0.2 dB, so at 100 kHz the matched floor, not the match, sets the main figure, as the plan expected.

## Coupled crossover of the first cut

Each loop is broken on the wire from its OTA to its gate node, with the other loop closed (loop bench, Tian's method).

| Corner | Load | Main crossover | Auxiliary crossover | Main margin | Auxiliary margin |
|---|---|---|---|---|---|
| tt | 0.2 mA | 3.31 MHz | 3.26 MHz | 52.8 deg | 60.6 deg |
| tt | 2 mA | 3.44 MHz | 3.29 MHz | 66.8 deg | 66.1 deg |
| ss_cold | 0.2 mA | 4.37 MHz | 4.27 MHz | 51.1 deg | 58.9 deg |
| ss_cold | 2 mA | 4.48 MHz | 4.30 MHz | 64.3 deg | 64.2 deg |
| ff_hot | 0.2 mA | 2.27 MHz | 2.26 MHz | 55.4 deg | 62.3 deg |
| ff_hot | 2 mA | 2.44 MHz | 2.32 MHz | 68.8 deg | 67.4 deg |

At zero load the main loop keeps 40.0 deg (ss_cold) to 45.0 deg (ff_hot). Once settled the output is quiet, so ringing shows only when something excites the loop (see the next section). The crossover at ff_hot is 2.3 to 2.4 MHz, a little under the plan's 2.5 MHz budget, yet the trimmed PSG there is -53.1 dB in the worst of 8 samples. The measured crossover is about 0.7 of the plan's 0.4·gm_OTA/(2π·C_M) at tt.

## Corners closed at the crossings

The first cut met every locked row, but a review at crossings of the specification's ranges found too little margin at zero load and at the hot, low-capacitance crossing (F1 and F2 of the review table). We changed four sizes, all outside the drawn core:

| Item | First cut | Now | Reason |
|---|---|---|---|
| R_M, both loops | 5.0 kohm (1.41/20.5 um) | 7.9 kohm (1.41/33 um) | Miller zero near 6 MHz, lead at crossover |
| C_M, both loops | 3.0 pF (6 units) | 3.5 pF (7 units) | keeps the crossover out of the gate pole with the larger R_M |
| I_M | 203 uA (20.3 IBIAS) | 262 uA (26.2 IBIAS) | output pole at zero load |
| I_A | 7.6 uA | 13.3 uA | keeps both pass devices at 10:1 at full load (226.8 against 226.9 uA a unit at tt) |

A first try with 11.6 kohm and 3 pF gave 65 deg or more at 0.2 mA and 53 deg or more at zero load, but the sixteen-crossing run showed the main loop at only 48 deg at ss, -40 C, res high and IBIAS 12 uA, with a gain margin of 2 dB. With res high, R_M is larger, and with the cold process gm_OTA is larger, so the loop crossed over where the pole of R_M with the gate capacitance adds phase. The phase margin figure hid this, because above the Miller zero the phase first rises past 90 deg. We backed R_M off and took the lost lead from a larger C_M, at the cost of about 2.5 dB of matched floor at ff_hot (-51.8 dB on the rail bench in the CI run, against -54.1 dB before).

The sweep is `make crossings`, which writes `runs/crossings.toml` from `runs/crossings_config.py` and runs every bench once at the sixteen crossings, with the loop bench also at IBIAS 8 and 12 uA. Its table, failures included, is in `runs/crossings/`. The worst figures of its last run are below. The hot, low-capacitance crossing, with IBIAS nominal and ±20%, stays as rows of `signoff/crossings.toml`, which CI runs.

Worst figures of `make crossings` of 2026-12-24 on the extracted core (`runs/crossings/table.md`, SIGNOFF PASS). The loop rows take 50 deg, the plan's margin at the crossings, and every bench runs without mismatch.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Rail ripple at 100 kHz | -45 dB | -51.5 dB | ff, 125 C, 1.70 V, high |
| Start-up | 100 us | 52.8 us | ss, -40 C, 1.95 V, high |
| PSG at 100 kHz, trimmed | -45 dB | -51.6 dB | ff, 125 C, 1.70 V, high |
| PSG at DC, trimmed | -60 dB | -78.0 dB | ff, 125 C, 1.95 V, high |
| VOUT, any code, zero to full load | 1.358 to 1.442 V | 1.400 to 1.403 V | ff, 125 C |
| Line | 1 % | 0.0004 % | ff, 125 C, 1.70 V, high |
| Main loop margin, 0.2 and 2 mA, IBIAS 8 to 12 uA | 50 deg | 60.3 deg | ss, 125 C, 1.95 V, low, IBIAS 8 uA |
| Auxiliary loop margin, same points | 50 deg | 67.7 deg | ss, 125 C, 1.70 V, low, IBIAS 8 uA |
| Main loop margin at zero load | 45 deg | 49.4 deg | ss, 125 C, 1.95 V, low, IBIAS 8 uA |
| Auxiliary loop margin at zero load | 45 deg | 62.5 deg | same |
| Load step | 80 mV | 18.4 mV | ff, 125 C, 1.95 V, high |
| Ring ratio at zero load | 0.233 | 0.197 | ss, 125 C, 1.95 V, low |

The gain margin, read from the same run's return ratios (not a row), is 10.9 dB at worst, at ss, -40 C, 1.95 V, res high and IBIAS 12 uA.

## Schematic against extracted

The extracted column is the CI run on a clean clone. The schematic column is `signoff run signoff/lyntrim.toml --only spec` on a copy of the project with the core's layout key removed and the benches' probes set back to hierarchical names. That schematic core carries no wire loads, since the estimates were removed when the core was drawn. Both use 8 mismatch samples a corner with the same seeds.

| Row | Limit | Schematic | Extracted | Worst corner |
|---|---|---|---|---|
| Rail ripple at 100 kHz, tt | -45 dB | -58.2 dB | -58.0 dB | tt |
| Rail ripple at 100 kHz | -45 dB | -51.9 dB | -51.8 dB | ff_hot |
| Start-up | 100 us | 52.7 us | 52.7 us | ff_hot |
| Trim choice loss | 3 dB | 0.53 dB | 1.75 dB | ss_cold |
| PSG at 100 kHz, trimmed | -45 dB | -50.9 dB | -50.3 dB | ff_hot |
| PSG at DC, trimmed | -60 dB | -68.2 dB | -66.9 dB | ff_hot |
| VOUT minimum | 1.358 V | 1.387 V | 1.387 V | ff_hot |
| VOUT maximum | 1.442 V | 1.416 V | 1.420 V | ff_hot |
| Line | 1 % | 0.0004 % | 0.0004 % | ff_hot |
| Main loop margin | 45 deg | 69.8 deg | 67.5 deg | ss_cold, 0.2 mA |
| Auxiliary loop margin | 45 deg | 76.6 deg | 74.4 deg | ss_cold, 0.2 mA |
| Load step | 80 mV | 18.2 mV | 18.4 mV | ff_hot |
| Quiescent current | 600 uA | 559 uA | 559 uA | tt |
| Main loop margin at zero load | 45 deg | 61.4 deg | 59.2 deg | ss_cold |
| Auxiliary loop margin at zero load | 45 deg | 73.4 deg | 71.0 deg | ss_cold |
| Ring ratio at zero load | 0.233 | 0.103 | 0.115 | ss_cold |
| Output noise (stretch) | 60 uVrms | 77.3 uVrms | 77.3 uVrms | ff_hot |

Extraction costs about 2 deg of margin and 0.6 dB of trimmed PSG at 100 kHz. The sampled rows (choice loss, DC supply gain, VOUT) move by more than the wiring alone explains. Mismatch is drawn in netlist order, and the extracted core lists its devices in another order, so each sample's draws land on other devices.

## Ringing at zero load

The quiescent bench steps the load from 0 to 20 uA with a 10 ns edge at 200 us, once the supply current has been read, and records VOUT with a time step under about 5.3 ns for 10 us. The post script takes the settled level from the last 2 us and prints the first excursion from it, the settled change, and the ring ratio. The ring ratio is the largest excursion of opposite sign after the first excursion, divided by the first excursion.

The bound of 0.233 comes from a known case, not from this circuit. A two-pole loop (dominant pole at 1 kHz, output pole at 2 MHz) with its DC gain set for exactly 45 deg of phase margin has a closed-loop pair whose successive extrema fall by exp(-πσ/ω_d) = 0.2334. The test deck gives 45.00 deg from .ac and 0.2334 from the same measure on its load step.

On the first cut the ratio was 0.315 (tt), 0.327 (ss_cold) and 0.267 (ff_hot), with 40.8, 40.0 and 45.0 deg at zero load. The first excursion also holds the faster poles and the Miller zero, which the two-pole case lacks, so 45.0 deg at ff_hot still read above the bound. With the changes above the ratio is 0.095 to 0.115 over the three corners on the extracted core (CI run). With the main Miller resistor drawn 0.5 um long, the planted circuit fault, the ratio rose to 0.32 to 0.39 at the three corners in a schematic run of an earlier R_M.

## Start-up overshoot

With VREF and IBIAS arriving 50 us after the supply, the start-up pull-down turns GA on as soon as the bias is up, and VA jumps to the detector's threshold, near 0.8 V, where the detector chatters at about 20 MHz. The auxiliary loop regulates VA towards VOUT, which is still at 0 V, and holds it there. When VREF rises, the main loop regulates VOUT towards 2.8 V - VA, so VOUT overshoots until the auxiliary loop has pulled VA up.

A higher detector threshold lets VA start closer to its target. A DC sweep of the detector alone put its threshold at 0.71 to 0.81 V with the first cut's 4 um NMOS, 0.82 to 0.91 V at 8 um and 0.95 to 1.09 V at 16 um, over ss and ff at -40, 27 and 125 C, all well below the 1.40 V at which it must let go. The rail bench on copies of the project (schematic core, R_M of 11.6 kohm, before the final compensation) gave these peaks:

| Corner | 4 um (first cut) | 8 um | 16 um |
|---|---|---|---|
| tt | 1.485 V | 1.467 V | 1.439 V |
| ss_cold | 1.544 V | 1.509 V | 1.479 V |
| ff_hot | 1.467 V | 1.449 V | 1.424 V |

We first took 16 um, but the schematic run of all rows then read a trimmed DC supply gain of -62.7 dB at ff_hot, sample 4, against -68.1 dB on the first cut. With the weaker NMOS, valow rests at 0.18 V instead of 0.04 V once VA is up, and the start-up NMOS on GA leaks 0.84 nA, which its twin on GM, held off at 0 V, does not match. The nominal DC supply gain at ff_hot fell from -82.7 dB (4 um) to -76.9 dB (16 um), and 8 um gives -82.2 dB (operating points with .ac at 1 Hz). The detector is therefore 8 um long, which takes 18 to 35 mV off the peak. The final figures at the three corners are printed by the rail bench as peak_vout_v.

On a 1 us supply ramp with the bias present from the start, VOUT still peaked at 1.57 V (tt), 1.54 V (ss_cold) and 1.62 V (ff_hot), and VA at up to 1.70 V, with the 16 um detector. There the OTAs cannot slew GM and GA up as fast as the supply rises, so both pass devices conduct hard until the ramp ends. We found no small change for that case. The peak stays below the supply and lasts about 0.5 us.

## Output stack at zero load

At ff, 125 C and zero load the main pass unit needs its gate only 0.39 V below VDD (GM at 1.558 V at 1.95 V). The OTA's PMOS mirror and cascode in series need about 0.5 V there by the model's saturation voltage, so the cascode sits in triode, with an intrinsic gain of 1.3 against 11 at full load. The OTA's output resistance falls to about 6 Mohm and its gain stays near 58 dB, so VOUT only moves by a few millivolts. Moving PC only shifts the shortfall between mirror and cascode (operating points at ff_hot with the PC diode 0.42, 0.7 and 1 um wide), and a longer or narrower pass unit takes the headroom that the NMOS side needs at ss_cold and full load (GA 0.27 V above the sink cascode's edge there). The remaining lever is a wider PMOS output stack in the OTA. Operating points at ff_hot and zero load put the sum of both margins at -0.12 V with the 8/0.5 um cascodes and 8/2 um mirrors, -0.06 V with 24 um cascodes, and +0.01 V with 24 um cascodes and 16/2 um loads and mirrors, so even that only reaches the edge. Wider loads and mirrors also lower the mirror pole, and on the first cut a slower mirror (4/4 um) cost 5 to 7 dB of PSG at 100 kHz, where the trimmed figure now keeps 5 dB to the row at ff_hot. We therefore keep the stack, and the item stays open against the plan.

## Trim figures

At 100 kHz the sixteen codes differ by little, because the matched floor sets the figure there. The trim bench therefore prints, beside choice_loss_db at 27 C and 1.80 V, the loss at the corner's own temperature and supply (choice_loss_corner_db), the spread of all codes there (code_spread_100k_db) and the trim's gain at 10 kHz, the ripple at code 0 less the ripple at the chosen code (trim_gain_10k_db).

## CPU time of the benches

Single-threaded ngspice runs, timed from the files each run wrote (`tools/bench_times.py`, printed by CI). The CI run of 2026-12-24 on a clean clone took 1027 s of wall time on 8 cores: 47 s for the decoder's flow, 901 s for `signoff/lyntrim.toml` with its three planted faults (175 s of them), 28 s for `signoff/crossings.toml` and 19 s for `signoff/core.toml`.

| Bench | Runs | Total | Slowest run |
|---|---|---|---|
| trim | 24 | 2548 s | 119 s |
| model | 18 | 1723 s | 108 s |
| vout | 24 | 827 s | 45 s |
| loop | 9 | 102 s | 13 s |
| quiescent | 3 | 79 s | 28 s |
| rail | 3 | 49 s | 18 s |
| step | 3 | 25 s | 9 s |
| noise | 3 | 15 s | 6 s |
| line | 3 | 8 s | 4 s |
| logic, flow | 1 each | 2 s | 1 s |

The runs share 8 cores, so each takes about twice its time on an idle machine (a trim run alone took 37 s at tt). The trim bench now also runs .noise at every code and demodulates sixteen records of 3000 periods with the part's noise added, and the model bench makes about a hundred AC runs, each with its own operating point. Together they hold 80% of the CPU time, against the plan's 20 s a trim run and 15 short model runs. On 2 cores the whole run would take about 45 min.

## Core layout

The core is drawn by `layout/core.py` (`make layout`), and `doc/core_layout.png` shows it. One OTA is drawn once as a subcell and placed twice, mirrored about the core's centre line, with the main OTA on the left. From the bottom, an OTA holds the sixteen tails in one row with a dummy at each end and their switches in a row just above, then the NMOS mirror, the input pair and the DC array side by side, and the PMOS row in its n-well. The input pair is four 10 um fingers in the order ABBA between dummy poly stripes. The PMOS row puts the mirror outputs on both sides of the two loads, with a turn cascode finger on each side of the loads and six output cascode fingers at each end of the row. Each row is strapped to one metal 2 track a net in the band beside it, and metal 3 risers join the bands. The sense, start-up and pull-up devices sit in one row under the OTAs, with the GM and GA parts mirrored. A p-tap ring on VSS encloses the core, and every n-well has an n-tap on VDD. The lvtn marker encloses every gate of the low-threshold rows and of the DC sources by 0.2 um or more on every side. Neither sign-off deck checks that enclosure (lvtn.4b, 0.18 um), so `layout/rules.py` checks it after every `make layout`.

The loads, the mirror sources and the turn devices are single 24 um fingers, as in the schematic, because the extracted netlist simulates every finger at its own width. The output cascode has the twelve 16 um fingers of its schematic line, and the turn cascode is two 24 um fingers.

The 31 DC units stand in one row of columns at a 1 um pitch, with a dummy column at each end. A column holds the source above the sink, both with their gates across the column, so all sources share one PB poly plate and all sinks one NB plate. The switches pair up on a shared md contact in a row below the sinks. Units are placed from the centre outwards, alternately right and left, so a linear gradient cancels in pairs along the thermometer code and the sixteen units that the main OTA holds are the middle columns. LVS drops a dummy only when its gate, source and drain are on one net, so the dummy sources and sinks have all three on their own gate plate, and the dummy switches have them on md.

The select lines leave each OTA at its bottom edge, SEL on metal 2 and DSEL on metal 3. Below the main OTA they land on VDD and VSS bars that hold its codes (tail 0, DC 16), and below the auxiliary OTA they carry the ports.

We kept GM and GA alike by giving them the same neighbours: NB risers on both sides of the channel between the OTAs, VDD brought down outside the OTAs, and the GM and GA track next to VSS. X and FBA leave the OTAs on the tracks farthest from VDD, and neither has any coupling capacitance to VDD in the extracted core.

| Figure | Value |
|---|---|
| Area | 13414 um2 (155.35 x 86.35 um) |
| Wiring capacitance on X | 19.4 fF |
| Wiring capacitance on FBA | 8.8 fF |
| Wiring capacitance on GM | 47.1 fF |
| Wiring capacitance on GA | 47.2 fF |
| Rail ripple at 100 kHz, extracted core, no mismatch, TRIM 10, DCTRIM 16 | -65.3 dB (tt), -66.5 dB (ss_cold), -61.1 dB (ff_hot) |

The wiring capacitances are the sums of the capacitors on each net in the extracted netlist, and the ripple is the rail row of `signoff run signoff/core.toml -j 2`.

## Model

The model (`model/lyntrim_model.py`) writes the dual loop as six linear equations at each frequency. Each regulator is a block whose outputs, VOUT and VA, depend on the voltages at the core's two inputs (u_X and u_F), on the supply, and on any current drawn from the network nodes. The network is a block that gives X and FBA from VOUT, VA and the currents drawn from it, so its resistors' own capacitance is in it. The core's input admittance gives the current that the gates draw from X and FBA, supply coupling through Cgd included. Closing both loops sets u_X = X, u_F = FBA and the drawn currents to the admittance currents. The plan's dual-loop formula is what these equations reduce to with an ideal network and no gate current, and the bench prints it beside the full solution as `psg_first_order_100k_db`.

The model bench (`benches/model_bench.py`) takes the blocks from the whole macro in the same ngspice run and netlist as the whole-circuit figure. It cuts the core's X and FBA ports from the network with a 1 nH inductor and a 1e-18 F capacitor to a drive source. alterparam turns these into 1 GH and 1 F, which keeps the DC path, so the operating point cannot move, and the bench stops if any of nine nodes moves by more than 10 uV between the two settings. Five AC runs (drive at u_X, at u_F, on the supply, and 1 uA into X and into FBA) give every block at TRIM code 0. The network and the response to the two currents do not depend on the code, so each other code needs three runs. This is done at the tester's conditions, where the tester's rules pick the held pair from the model's gains at 10 kHz, and again at the corner, where the closed-loop transistor figure at the held pair is taken in the same run. The two .noise runs with the loops cut give each regulator's own output noise (OTA, pass device, bias and VREF source), the network's thermal noise follows from its impedance as 4kT Re(Z), and the model passes both through its closed-loop solution.

The 31 DC units are identical, so the bench measures the DC array at the held TRIM only at codes 0 and 31 and takes code 16 from the TRIM sweep. Every other code lies on the straight line between its two measured neighbours, drawn in each loop's inverse gain and input-referred supply vector, the form in which the yield draws parts. The DC code is then picked by `trim.choose_in_phase`, applied to the two halves of the 32 codes and then to their two choices. As a check the bench also measures codes 8 and 24 and the held code at the tester's conditions, and the held code at the corner, and prints the largest in-phase error of the interpolation at 10 kHz (`dc_interpolation_error_uv`). The interpolation carries no spread of one unit against another within a part.

Every AC and .noise run solves its own operating point. From the kit's default start this took about 800 Newton iterations of gmin stepping, and all 32 DC codes measured that way would have cost about 190 AC runs of 1.5 to 2 s each. A start deck now finds the operating point once at each place, and the model deck holds 14 nets (VOUT, VA, X, FBA, GM, GA, NB, NL and each OTA's md, sn and tail) as nodesets, switched between the places by a parameter and one reset. A point then takes about 40 iterations, about 0.35 s. Each nodeset costs ngspice about 0.2 ms an iteration while it holds it, which is why the decoder, the tails, the DC units and the network's inner nodes get none. The bench stops if its first point at either place lies more than 1 mV from the start deck's, or if an analysis ran at another temperature than its place's. The reset must stay in the deck itself, because after a reset inside a sourced script ngspice ignored `option temp`.

Note that `SIGNOFF_TEMP` of -40 was read as +40 by the benches' number parser until the sign was kept (`benches/spice.py`). Every ss_cold figure of the model and trim benches' corner part from before that fix was taken at +40 C.

With five DCTRIM bits and the filtered NL, the model bench reads, with no mismatch on the schematic core (`signoff sim signoff/lyntrim.toml model --corner C --samples 0 --schematic`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Supply-gain match at 100 kHz, held pair (model_match, at most 1.5%) | 0.28% | 0.095% | 0.16% |
| Model against transistors, PSG at 100 kHz (model_agreement, at most 3 dB) | 0.026 dB | 0.074 dB | 0.076 dB |
| PSG at 100 kHz, transistors | -66.5 dB | -67.8 dB | -62.0 dB |
| Floor 1.85/T_A² | -66.6 dB | -68.6 dB | -61.8 dB |
| T_A and T_M at 100 kHz | 63.0 and 31.7 | 70.5 and 35.7 | 47.8 and 24.0 |
| DC unit step at the rail, tester's conditions | 55.3 uV/V | 60.9 uV/V | 51.5 uV/V |
| Interpolation against codes 8 and 24, largest in-phase error at 10 kHz | 1.2 uV/V | 1.2 uV/V | 0.75 uV/V |
| Model noise against transistor .noise, 10 Hz to 100 kHz | 56.6 and 55.4 uVrms | 52.4 and 51.5 uVrms | 92.1 and 63.6 uVrms |
| CPU time of the run | 65 s | 64 s | 59 s |

The NL filter removed the path of F19: the match was 5.9% at tt without it. At ff_hot the model's noise is 3.3 dB above the transistors'. The model takes the two regulators' own noises as uncorrelated, while the NL filter and the bias tree feed both OTAs from the same devices, so part of their noise probably cancels in the rail where the model adds it. This has not been checked by a run. In the four mismatch samples at tt of a `make yield` smoke run the interpolation missed the measured codes by 2.3 to 4.8 uV/V, under a tenth of a unit step. The CPU times were taken with one to three other simulations on the machine.

Results of the model bench in `make yield` (20 mismatch samples and the nominal part at each corner, extracted core, runs/yield/model_runs.log):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model against transistors, PSG at 100 kHz, worst sample | 0.055 dB | 0.027 dB | 0.017 dB |
| Plan's formula against the model, PSG at 100 kHz, worst sample | 1.37 dB | 1.78 dB | 0.61 dB |
| Model noise, 10 Hz to 100 kHz, nominal | 67.0 uVrms | 66.9 uVrms | 77.6 uVrms |
| Transistor .noise in the same run | 66.9 uVrms | 66.7 uVrms | 77.4 uVrms |
| Network's share in the model | 28.0 uVrms | 26.3 uVrms | 35.6 uVrms |
| Supply-gain match at 100 kHz, held code, nominal | 0.20% | 0.46% | 0.67% |
| The same, worst sample | 2.18% | 2.52% | 2.18% |
| VOUT from the offsets against the operating point | 5 uV | 6 uV | 6 uV |

The agreement is close because the equations are exact for the linearised circuit and every block comes from the same run. What the row tests is the cut, the operating point and the block split: a model without the gates' supply current misses a linear test circuit by more than 1 dB at 100 kHz (`tests/test_model.py`). The two regulators' own noises are taken as uncorrelated, which the difference of 0.24 uVrms or less to the transistor figure bears out. In a test run on the schematic at tt, a 5% wider tail 5 of the auxiliary OTA moved PSG by 1.6 dB at 100 kHz and 18.5 dB at 10 kHz, and the model predicted both within 0.03 dB, also when only the auxiliary regulator's block was taken from the changed part.

## Trim rule

The model showed that the least whole ripple at 10 kHz is a poor guide to the figure at 100 kHz. In the eight tt samples of the model bench, the code picked that way ranked 7, 0, 0, 13, 10, 14, 15 and 12 of 15 at 100 kHz. The supply-gain difference of the two loops has an in-phase part, which follows the loops' DC supply gain (R20, still -52 to -56 dB for one loop), and a part in quadrature with the supply, which is the capacitive mismatch that grows with frequency and sets the 100 kHz figure. Across the sixteen tails the two parts move against each other, because a tail with more current raises gm (less capacitive mismatch) and also shifts the DC term. The whole ripple at 10 kHz balances the two, so it often picks a code with more capacitive mismatch.

The tester therefore writes the code with the least quadrature part of the demodulated supply gain, among the codes whose whole ripple passes the reject limit (`trim.choose_matched`). On the same eight samples the matched rule lost at most 0.21 dB against the best code at 100 kHz. The lock-in already demodulates VDD and VOUT as phasors, so the tester needs nothing more. The reject limit stays at -65 dB on the whole ripple.

The tester adds 100 mV of ripple (1.70 to 1.90 V around 1.80 V) and records 3000 periods a code, 0.3 s. With about 235 nV/sqrt(Hz) at VOUT near 10 kHz this leaves 0.43 uVrms in each demodulated quadrature. The rule of the plan (noise ten times below the ripple difference between codes worth choosing) asks for 1100 to 17000 periods, because at ss_cold two codes 1 dB apart at 100 kHz can lie under 2 uV apart at 10 kHz. The model's yield (below) shows that 3000 periods keep the 99th percentile of the choice loss within 0.2 dB of a noiseless tester's at every corner, and that 300 periods add up to 1 dB. The trim bench adds seeded noise with the part's own .noise spectrum to each code's settled record, repeated to 3000 periods, and the held code is the noisy choice.

## Yield

`make yield` runs the model bench over 20 mismatch samples at each corner and then `model.trimmed_yield` over 10,000 synthetic parts a corner (runs/yield, with the command). Each sampled part's deviation from the corner's mean is fitted as a relative gain change of each loop and a complex step of its input-referred supply gain at 1 Hz, 10 kHz and 100 kHz, per code for the auxiliary loop and at both the tester's conditions and the corner. A synthetic part draws the main loop's terms, the auxiliary loop's mean terms, sixteen code deviations, both loops' offsets and the network and gate blocks from Gaussians with the samples' own covariance, each group apart from the others. A group is drawn as Gaussian weights of its centred samples, because the entries of the network's blocks span twenty decades and a factorised covariance lost the small ones (the first draw gave -3 dB parts). The fitted terms rebuild each sampled part's own PSG within 0.4 dB, except one code of ss_cold sample 15 that sits in a -70.3 dB null at 100 kHz and is rebuilt at -64.2 dB. The tester's rule and reject limit are the product code (`trim.choose_matched`), with the part's own noise at 10 kHz in each demodulated quadrature.

| Figure (matched rule, 3000 periods) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trimmed yield (psg_100k, psg_dc and the output window at the held code, not rejected) | 93.1% | 97.4% | 88.3% |
| Rejected at -65 dB | 6.9% | 2.6% | 11.7% |
| Parts with no code inside the window | 0 | 0 | 0 |
| PSG at 100 kHz, worst part | -48.3 dB | -49.8 dB | -45.7 dB |
| PSG at DC, parts over -60 dB | 0.09% | 0.06% | 0.06% |
| Choice loss over 3 dB (accepted parts) | 0.68% | 0.61% | 0.44% |
| The same with the least whole ripple | 6.7% | 8.6% | 2.2% |
| Choice beats a random code | 76% | 60% | 66% |
| VOUT at the extreme codes | 1.366 to 1.433 V | 1.366 to 1.433 V | 1.366 to 1.433 V |

Nearly every rejected part would pass its rows. The reject limit of -65 dB takes out 6.9, 2.6 and 11.7% of parts, and at most 0.09% of all parts are among them and would fail psg_100k or psg_dc at the corner. At -62 dB it would take 1.2, 0.1 and 3.3% with no accepted part failing, and at -60 dB 21 parts at tt and 11 at ss_cold would be accepted and fail psg_dc. We keep -65 dB. The loss of yield comes from one loop's DC supply gain (R20), which the limit on the whole ripple reads, and lowering that term is the way to recover it. The row trim_choice holds at every sampled part of the CI run, but the model puts 0.4 to 0.7% of accepted parts above 3 dB.

## Decoder

The decoder is `rtl/decoder.sv`, run through the kit's stock OpenROAD flow on sky130hd by `flow/run.py` (`make decoder`, about 50 s), which also writes `circuits/decoder.sp` from the routed netlist with `flow/write_spice.py`. SEL0 is the NOR of SEL[15:1] in a module of its own, which the flow keeps as a level of hierarchy so that synthesis cannot turn it back into a decode of code 0. The logic bench checks in the routed netlist that SEL[0] reads only SEL[15:1].

The decoder is timed with a 10 ns virtual clock, 3 ns input and output delays, a buf_1 driver, 20 fF on each SEL and a 5% derate, at ss_100C_1v60 and ff_n40C_1v95, one corner a session. These are the kit's nearest libraries to the regulator's 1.70 to 1.95 V and -40 to 125 C. Each of the 64 TRIM to SEL pairs must have a finite setup and hold slack, or the flow bench fails. The resizer's own port buffer was a delay cell (clkdlybuf4s15_1) that cost 0.7 ns of setup slack, so the port buffers are buf_2. The reset test uses the kit's power-aware cell models, whose outputs are unknown until VPWR is 1. From 5 ns after that exactly SEL0 is high, with no unknown output. A planted fault's copy holds `build/`, so the fault on the RTL rebuilds the flow (`build = "make decoder"`), or the logic bench would stop on the out-of-date run instead of failing.

## Second generation

The first generation's main figure was a floor of 1.85/T_A² in phase with the supply, which the sixteen tails could not reach, plus an untrimmed DC error. We changed three things.

- **Load-tracking tails.** Each OTA has a ninth 8/2 um tail (xtailload) on NL. A 0.9/0.15 um sense unit on GM feeds NL, and a sink from NB takes out its zero-load current, so the extra tail follows the front end's load and carries nothing at zero load. At 2 mA it adds about 10 uA to the fixed 10 uA. The sense unit runs at a higher Vsd than the pass units and carries 4.4 uA at zero load and 14.5 uA at 2 mA (tt), three times what its width alone gives. A twin on GA keeps the gate loads equal, and its current joins the auxiliary output.
- **Headroom for twice the current.** At ff_hot and 2 mA the pass gate sits 0.62 V below VDD. The 8/2 um LVT mirrors with an 8/0.5 um cascode were in triode at twice the current and put -64 dB of DC supply gain on the rail with no mismatch. The PMOS loads, mirrors and turn devices are now 16/1 um and the cascodes 16/0.5 um, with the PC diode 1.2 um long. The NMOS mirror is 16/2 um, which also lowers its flicker noise.
- **DC array (replaced in the third cut, below).** The turn cascode was sixteen candidates behind NMOS switches (DSEL), of widths 7.87 to 37.34 um at 0.5 um. The cascode's Vsg sets the turn devices' Vsd, and their output conductance sets the loop's DC supply gain. Schematic operating points at tt gave steps near 120 uV/V at the rail about candidate 8, which the main OTA holds, and the trim bench then read up to 144 uV/V with no mismatch and 299 to 550 uV/V in sampled parts. A cascode moves no current, so the extreme codes shift VOUT by -2.4 and +1.7 mV. The same steps are about 1.2 times larger at ff_hot.

Raising gm at full load raised the full-load crossover from 3 to 5-7 MHz, towards the gate pole that R_M forms with the pass gates, and the gain margin became the limit. The runs in `runs/floor/README.md` trade T_A at 100 kHz against the gain margin at 2 mA and the zero-load margin at the hot, low-capacitance crossing. The drawn design uses 4.0 pF and 6.5 kohm. On the extracted core (`signoff sim signoff/lyntrim.toml loop`, 2026-12-24, no mismatch) T_A at 100 kHz and 2 mA is 65.6, 76.6 and 47.4 at tt, ss_cold and ff_hot, the least gain margin is 11.3 dB (auxiliary loop, 2 mA, ff_hot), and `signoff run signoff/crossings.toml` gives 47.6 deg at zero load and a ring ratio of 0.223 at the hot crossing.

## Third cut of the second generation

A review of the second generation found that its DC array could not be monotonic, took the OTAs' headroom, left the mirror without a path during a write, and that the load-tracking tails carried the main gate's AC into both OTAs. We rebuilt the OTA around four changes.

- **DC array of VDD-proportional units.** Each of 31 identical units is a 0.42/2.6 um PMOS source on PB against a 0.42/10.4 um NMOS sink on NB, both about 100 nA, on a node that an NMOS switch connects to the mirror diode md. The two currents cancel at DC, so a unit adds almost no offset, while the source's current follows VDD through its output conductance and through PB. A unit therefore adds a fixed in-phase supply gain, and code k switches in units 0 to k-1 from a 5-bit thermometer decode. The array is monotonic whatever the mismatch, and a write between neighbouring codes moves one select. The turn cascode is one fixed 48/0.5 um device with no switch in series, so the mirror always has its path. The main OTA holds code 16.
- **Headroom.** The PMOS loads, mirrors and turn devices are 24/1 um, and the output cascode 192/1 um in weak inversion. PC comes from a replica of the output stack, a 90 kohm res_high_po (the mirror devices' Vsd) in series with a 20/1 um diode (the cascode). The single 0.42/1.2 um diode put PC 0.71 V below VDD at ff_hot, which left the output cascode in triode at zero load.
- **NL filter.** The sense current lands on NLS, and the tails see it through a pole near 1 kHz, an NMOS of 0.42/10 um held in weak inversion by a 16/0.5 um diode at 50 nA into a 10/10 um MOS capacitor. A large step turns the series device fully on, so the tails still follow a load step.
- **Decoder.** DCTRIM has five bits and DSEL 31 lines.

The sampled in-phase part at 10 kHz that the DC trim must null spread over 24 samples a process at 27 C with a sigma of 168 (tt), 197 (ss) and 221 uV/V (ff), from `.ac` runs on the schematic with the units driven directly (design runs, 2026-12-25). So ±3.3 sigma is ±650 uV/V pooled and ±730 uV/V at ff. Sixteen codes cannot cover that range in steps of 125 uV/V or less once the step spread over process and mismatch is counted, which is why the code has a fifth bit.

In the CI run of 2026-12-25 (trim bench, extracted core, 8 samples a corner) the largest step between neighbouring codes is 83 uV/V at 27 C and 103 uV/V at the corner (both ff_hot, sample 1), no step is reversed, and the range about code 16 is at least -652 and +728 uV/V (ff_hot, sample 4). The units were first 0.42 um wide, and the CI run on that width read a range of only +642 uV/V in the same sample. They are now 0.47 um wide, about 12% stronger.

Headroom on the schematic (`make headroom`, `runs/headroom/`): the least margin of any OTA device at full load and 1.65 V is 58.5 mV at ss_cold, and the main output cascode keeps 3.7 mV at zero load at ff_hot. One loop's supply gain at DC rose to about -50 dB at tt, because the sixteen units that each OTA holds add their in-phase gain to both loops alike (R20, open).

The figures of the whole design on the extracted core are in the README, from the CI run that made them.

### What did not work on the way

- **Graded cascodes with a base device.** A base cascode with units added in parallel is monotonic, but the lever is the turn devices' output conductance, which is strong only near triode. Kept 50 mV inside saturation at ss_cold, 31 graded units could not reach ±650 uV/V: the grading needed units growing to 53 um, and the steps at ss were twice those at ff while the sampled spread was largest at ff.
- **MOS resistors in the bias replicas.** A 0.42/2.5 um PMOS in triode in place of the poly resistor tracked the corners better, but its resistance follows VDD, so PC moved more than the supply and every cascode coupled it in. The sampled in-phase spread rose from about 200 to 700 to 1500 uV/V. The replica uses poly.
- **Short output cascode.** At 192/0.5 um one loop's DC supply gain was -40 dB, against -51 dB at 192/1 um, at the same bias.
- **Replica current that follows the load.** Feeding the PC replica a copy of the load-tracking current kept the mirror margins equal from zero to full load, but doubled the resistor's drop too, and the auxiliary output cascode went 49 to 87 mV into triode at ff_hot and full load. The replica runs at a fixed 2.5 uA.
- **Cascoded sense unit.** A PMOS cascode on NB under the sense unit was meant to hold its drain near VOUT, so that its current would not follow VDD. The cascode's finite gain still let the drain move 12% of the supply, and NLS moved 10.5 mV/V against 16 mV/V without it, so it was dropped.
- **Write across the DC range at ff_hot.** A switched-off unit's node floats to the stronger of its two devices, near VDD at ff_hot. Writing DCTRIM from 0 to 31 connects 31 such nodes to md at once, and VOUT dips 20.5 mV to 1.380 V (write bench, schematic). The write row holds with 22 mV to spare.

## Design failures

**Output voltage spread too wide.** With 4/1 um LVT PMOS loads and a 10/1 um pair, VOUT over 8 samples at tt spread with a sigma of 15.4 mV, so a larger sample would leave the 1.358 to 1.442 V window. The threshold spread of the small PMOS loads (10.9 mV·um for pfet_01v8_lvt) dominated the OTA offset. A second run with the network resistors made very large showed that the 0.35 um network units gave 9.8 mV of the sigma. We moved to 8/2 um loads and mirrors, a 20/1 um pair, and 0.69 um network units, and the sigma fell to 8.9 mV (vout bench, `signoff sim ... vout --corner tt`, 8 samples).

**Phase margin lost with the larger OTA devices.** The larger pair and mirrors raised the crossover from 2.7 to 3.2 MHz at tt, and the main loop fell to 35.7 deg at 0.2 mA (loop bench at tt). R_M was raised from 1 kohm to 5 kohm, which puts the Miller zero near 10 MHz and gives lead at crossover. The main loop then had 52.9 deg at 0.2 mA at tt and 51.2 deg at ss_cold, with the PSG unchanged.

**PMOS mirror length against PSG.** 4/4 um loads gave the same offset as 8/2 um but cost 5 to 7 dB of PSG at 100 kHz (-55.2 dB at tt and -47.7 dB at ff_hot on the rail bench, against -60.8 dB and -54.3 dB with 8/2 um). We did not isolate the cause. The longer mirror's slower pole is the likely one.

**Gate equaliser undersized.** The first equaliser used 16 um MOS capacitors on the guess of 20 fF of gate-source capacitance a pass unit. An operating-point reading at tt and full load gave 30 fF to source and bulk for a 36 um unit and 16.6 fF for a 16 um capacitor, so GA had about 45% less of that capacitance than GM. The capacitors are now 29 um. PSG at 100 kHz moved by 0.3 dB or less at every corner, and the phase margins by 0.4 deg or less.

**Gain margin lost with a large Miller resistor.** With R_M at 11.6 kohm the loop bench showed 60 deg or more at every crossing of the first sweep, yet at ss, -40 C, res high and IBIAS 12 uA the main loop read 48 deg at 2 mA and its return ratio crossed -180 deg only 2 dB below unity near 21 MHz. The high resistor corner and the cold process both raise gm_OTA·R_M, which pushed the crossover towards the gate pole. The fix was 7.9 kohm with 3.5 pF, which keeps 10.7 dB or more of gain margin at the same crossings (loop bench on copies of the project, return ratios read from its records).

**Trim code picked by the whole ripple.** The tester's first rule wrote the code with the least ripple at 10 kHz. The model bench showed that this code ranked 7, 0, 0, 13, 10, 14, 15 and 12 of 15 at 100 kHz in eight tt samples, and the first yield run put 2 to 9% of parts above the 3 dB choice row. The in-phase DC term of the supply-gain difference competes with the capacitive term at 10 kHz and moves against it from tail to tail. The fix is the matched rule of the trim section, with the reject limit unchanged.

**Yield parts drawn with a lost network.** The first yield draw took the network's and gates' blocks from a Gaussian factorised by numpy, and every synthetic part came out near -3 dB. The covariance entries span twenty decades, so the factorisation lost the divider ratios' small spread in rounding. Each group is now drawn as Gaussian weights of its centred samples, which needs no factorisation. An earlier fit with a single capacitive slope for each loop rebuilt the sampled parts only within 2.2 dB at 10 kHz, so each loop now carries a complex step of its supply gain at each point.

**Mirrors in triode at twice the tail current.** The first load-tracking tail, about 2.5 times the fixed tail, raised T_A at ff_hot from 26.8 to only 29.8. The 8/2 um PMOS mirrors had 0.2 V across them against 0.46 V of saturation voltage, so the extra current bought almost no gm and the OTA's offset moved VA by 25 mV. Wider and shorter PMOS devices (16/1 um), a lower PC and a 16/2 um NMOS mirror fixed it (`runs/floor/README.md`, runs t1 to t8).

**Zero-load ringing at the hot crossing.** With 3.5 pF and 7.7 kohm the schematic kept 48.7 deg at zero load at ss, 125 C, low capacitance and IBIAS 8 uA, but the extracted core kept 45.3 deg and its 20 uA step rang (ratio 0.243 against 0.233, `signoff run signoff/crossings.toml`). Extraction costs 3.4 deg there, more than the first generation's 2 deg, because the DC array adds wiring on the turn nodes. A larger R_M would buy the margin back but costs gain margin at full load. Going to 4.0 pF with 6.5 kohm and slightly more load-tracking tail gave 47.6 deg and a ratio of 0.223, with 11.3 dB of gain margin at 2 mA.

**lvtn short of the gates.** The lvtn marker of the pair and of the PMOS row ended 0.15 um past the gates on the tap side, under the 0.18 um of lvtn.4b, at 48 of the core's 114 marked gates. Neither sign-off deck checks that rule, so the core passed DRC with it. The marker now ends 0.2 um or more past the gates on every side, and `layout/rules.py` checks the rule after every `make layout` (0 of 114 short). The extracted netlist was byte for byte the same before and after the change (`signoff run signoff/core.toml --only pex`, 2026-12-26).

**Fingered devices in the extracted netlist.** A mirror drawn as four 4 um fingers and loads as two 8 um fingers pass LVS against single devices, but the extracted netlist simulates each finger at its own width, with other mismatch draws and edge effects. That layout gave -42.0 dB of rail ripple at ss_cold against -50.1 dB with the fingers merged. The matched mirrors and loads are now single 16 um fingers, and only the widest DC cascodes are split.

## Probing the extracted core

The extracted core is flat, so its inner nets take names such as `xotaa_t10`, and its devices are renumbered. signoff translates a probe name into the extracted one only when the deck instantiates the listed cell itself, and here the core sits inside the macro (`xdut.xcore`), which is not a listed cell. The rail and trim benches therefore probe the tails by their flat names, and the vout and line benches print the OTA's output-stack and tail voltages instead of margins against the model's saturation voltage, which needs the device. A run with `--schematic` of those benches would need the hierarchical names again. The margins quoted for F6 come from operating points of the schematic.

## Open against the plan

Every open item is a row of `signoff/pending`, with its best figure. In short:

- One loop's DC supply gain is about -51 dB against -65 dB, because the sixteen DC units that each OTA holds add their in-phase gain to both loops. The DC trim removes only the difference, so the rail does not see it, but the reject limit and the yield should be read again with the model.
- The auxiliary loop keeps 9.6 dB of gain margin at one crossing (ff, 125 C, 1.95 V, passives high, IBIAS 12 uA, 2 mA) against the plan's 10 dB.
- The quiescent current misses its budget, the start-up peak with the bias late is 1.56 V, and the supply-step, 100 MHz PSG and fast-ramp start-up benches are not written yet.
- The core takes 13414 um2 against 10000 um2, and the macro is not drawn.
- The model's trimmed yield has not been run on this circuit.
