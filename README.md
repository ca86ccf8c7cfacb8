# Lyntrim

Lyntrim is a SKY130 hard macro that regulates a 1.70 to 1.95 V supply down to a 1.40 V rail for an on-chip analog front end. It is a dual op amp regulator: a main regulator drives the rail, an auxiliary regulator drives a one-tenth replica load, and a network of matched res_high_po resistors subtracts the auxiliary loop's supply error from the main loop's. Two production trims act on the auxiliary error amplifier. TRIM (4 bits) picks one of sixteen tail transistors, which moves the part of the rail's supply gain in quadrature with the supply. DCTRIM (5 bits, a thermometer decode) switches in 0 to 31 identical units of a current that follows the supply, which moves the part in phase with it. The main figure is a power supply gain of -45 dB or lower at 100 kHz after trim.

Both error amplifiers carry a second tail that follows the load. A sense unit on the main pass device's gate feeds it, net of the minimum-load sink and through a 1 kHz filter, so gm nearly doubles at full load while the zero-load crossover stays where it was and the gate's own AC stays out of the tails. This raises the auxiliary loop gain at 100 kHz, which sets the rail's floor of 1.85/T_A² in phase with the supply.

```
 VDD ─────┬──────────────────────────┬────────────────────────────┐
          │                          │                            │
      ┌───┴────┐ GM        ┌─────────┴──────┐                     │
VREF ─┤− OTA_M │──────┬────┤ MP_M, 10 units │── VOUT ──┬── C_OUT 100p ── front end
   X ─┤+ tail 0│   R_M+C_M to VOUT, sense   │          3Ru
      │  DC 16 │                                       X ──── 2Ru ── VSS
      └────────┘                                       3Ru
      ┌────────┐ GA                                    │
   X ─┤− OTA_A │──────┬────┤ MP_A, 1 unit   │── VA ────┼── C_A 10p ── R_A 7k
 FBA ─┤+ tail T│   R_M+C_M to VA, gate equaliser       └── 3Ru ── FBA ── 4Ru ── VSS
      │  DC D  │
      └────────┘
 TRIM[3:0], DCTRIM[4:0] ── decoder ── SEL[15:0], DSEL[30:0] ── OTA_A
 IBIAS ── bias tree ── NB, NC, PC, PB, sinks     sense ── NLS ── filter ── NL ── load-tracking tails
```

## Results

These figures are from the third cut of the second generation, on the extracted core, from the CI run on a clean clone of 2026-12-25 (`.ci/run` on commit 24e9bbd), in which every one of the 31 rows of `signoff/lyntrim.toml` was met, `signoff/core.toml` and `signoff/crossings.toml` ended SIGNOFF PASS, and `signoff/lyntrim.toml` ended SIGNOFF FAIL on its planted faults alone: the DC-thermometer fault's build failed in the flow instead of reaching the logic bench. That fault is now judged by the flow's own refusal (`command` and `says`); in a later run of the faults alone its patched copy was refused by the flow as required and the clean copy passed, and the whole of CI has not been run again since. The worst corner is named, and every seed is fixed.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Whole circuit, 100 kHz ripple, no mismatch, TRIM 10, DCTRIM 16 | -45 dB | -61.1 dB (-65.3 at tt, -66.5 at ss_cold) | ff_hot |
| Start-up after the supply ramp (bias 50 us late) | 100 us | 52.8 us | ff_hot |
| PSG at 100 kHz, trimmed, full load | -45 dB | -58.5 dB | ff_hot, sample 7 |
| PSG at DC, trimmed, full load | -60 dB | -69.9 dB | ff_hot, sample 4 |
| Trim choice loss at 100 kHz (TRIM at DCTRIM 16) | 3 dB | 0.65 dB | ff_hot, sample 5 |
| Output voltage, zero to full load, any code | 1.358 to 1.442 V | 1.385 to 1.414 V | ss_cold and ff_hot, samples 5 and 7 |
| Line, 1.70 V against 1.80 V, no mismatch | 1% | 0.0001% | ss_cold |
| Phase margin, main and auxiliary, 0.2 to 2 mA | 45 deg | 60.6 and 65.5 deg | ss_cold, 0.2 mA |
| Phase margin at zero load, main and auxiliary | 45 deg | 54.3 and 62.6 deg | ss_cold |
| Gain margin at 2 mA (project row at the crossings) | 10 dB | 11.1 dB | ff_hot, auxiliary |
| Auxiliary loop gain at 100 kHz, 2 mA | 47 (plan) | 47.5 | ff_hot |
| Load step 0.2 to 2 mA | 80 mV | 15.5 mV | ff_hot |
| Quiescent current, zero load | 600 uA | 573 uA | tt |
| Model against transistors, PSG at 100 kHz, 5 samples | 3 dB | 0.27 dB | ss_cold, sample 1 |
| Supply-gain match of the two loops at 100 kHz, no mismatch (project row) | 1.5% | 0.36% (0.13% at ss_cold and ff_hot) | tt |
| Largest DCTRIM step, 27 C and at the corner (project rows) | 125 uV/V | 83 and 103 uV/V | ff_hot, sample 1 |
| DCTRIM range about code 16 (project rows) | -650 and +650 uV/V | -652 and +728 uV/V | ff_hot, sample 4 |
| Code writes through the decoder at full load (project rows) | 1.358 to 1.442 V | 1.373 to 1.406 V | ff_hot |
| Core DRC of both sign-off decks, LVS and area | clean | clean, 13414 um2 | |
| Stretch: PSG at 100 kHz | -60 dB | -58.5 dB (missed) | ff_hot, sample 7 |
| Stretch: output noise, 10 Hz to 100 kHz | 60 uVrms | 63.5 uVrms (missed) | ff_hot |

The planted faults are caught in the same run: the auxiliary Miller capacitor one unit short (model_match), the main Miller resistor drawn short (zero-load ringing), a slip in the tail NOR (logic bench), a slip in the DC thermometer (refused by the flow's check of the decode's paths) and SEL15 wired on SEL14 in the layout (LVS). Every open item, with its best figure, is in `signoff/pending`, which CI prints.

## Known issues

None is open. The one rule of the kit that this project checks outside the sign-off command, because neither of its decks does, is met on the core drawn by `make layout`:

| Rule | Checked by | Result |
|---|---|---|
| lvtn.4b: lvtn encloses each gate that it marks by 0.18 um | `layout/rules.py`, run by `make layout` | met: 0 of 114 marked gates short (`make layout`, 2026-12-26) |

`tests/test_layout_rules.py` plants a copy of the layout script whose marker ends 0.15 um past the gates, and the check refuses it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the SKY130 kit under `PDK_ROOT`. It runs every bench at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch runs where matching matters, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make rail` | the main job: the whole circuit at the typical corner (start-up, code write through the decoder, 100 kHz ripple) |
| `make test` | the tests: pytest, then `signoff run` whole on each configuration in `signoff/`, then the pending list |
| `make BENCH CORNER=ss_cold` | one bench at one corner (trim, vout, line, loop, step, write, quiescent, noise, model, logic, flow) |
| `make decoder` | runs the kit's stock OpenROAD flow (sky130hd) on `rtl/decoder.sv` in `build/decoder` (about 50 s) and writes `circuits/decoder.sp` from the routed netlist with `flow/write_spice.py`; `make signoff` does this first |
| `make yield` | the model bench over 20 mismatch samples at tt, ss_cold and ff_hot (`YIELD_SAMPLES`, `YIELD_CORNERS`, and `YIELD_FLAGS` for `signoff sim`, such as `--schematic -j 3`), then the trimmed yield of 10,000 synthetic parts a corner with both trim arrays; the tables and the command go to `runs/yield/` |
| `make layout` | draws the core into `build/gds/core.gds` with `layout/core.py`, then checks it with `layout/rules.py` for lvtn.4b, which neither sign-off deck checks |
| `make layout-png` | renders that GDS into `doc/core_layout.png`, which is committed with its generator `layout/picture.py` |
| `make headroom` | the saturation margin of every OTA device at full load 50 mV below the lowest supply, and of the main output cascode at zero load, on the schematic core at tt, ss_cold and ff_hot; the table goes to `runs/headroom/` |
| `make crossings` | every bench once at the sixteen crossings of process, temperature, supply and passives, the loop bench also at IBIAS ±20%; the table, failures included, goes to `runs/crossings/` |
| `make ramp-down` | the supply falls to 0 V in 100 us to 100 ns, at zero and full load, at tt, ss_cold and ff_hot; VOUT against VDD goes to `runs/ramp_down/` |
| `make plots` | the datasheet curves (supply gain before and after trim, load step, start-up, phase margin against load, output noise), simulated on the extracted core into `build/signoff/plots` and drawn into `doc/*.png`; matplotlib comes from a venv that the target makes in `build/plot-venv`, or from `PLOT_VENV` |

CI runs `.ci/run`, which installs the Python packages (numpy, scipy, pytest, and klayout for the layout script) and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `ota`, `core`, `bias`, `decoder`, `lyntrim` |
| `layout/` | the klayout.db script that draws the core, its own rule check and its picture script |
| `benches/` | ngspice decks, and the Python command benches for trim and loop stability |
| `rtl/` | the trim decoder in SystemVerilog |
| `flow/` | the decoder's flow script, its constraints and the netlist writer |
| `model/` | the Python model of the dual loop, its parameter files and the trimmed yield |
| `trim/` | the production trim procedure: lock-in demodulation, the tester's record and noise, and the code choice |
| `signoff/` | the sign-off configurations (`lyntrim`, `core` and `crossings`), the locked limits and the pending list |
| `runs/` | the generators of the private configurations, and the recorded results of `make crossings`, `make ramp-down` and `make yield` |
| `doc/` | the datasheet, design review, design notes and the datasheet curves, with their benches and drawing script in `doc/plots/` |
| `tests/` | pytest tests and the inputs they use |

## Trim on the tester

Each part is trimmed once, at 27 C and 1.80 V with full load. The tester adds 100 mV of 10 kHz ripple to VDD, which keeps the supply inside 1.70 to 1.95 V, and demodulates VDD and VOUT with `trim.supply_gain`. The trim takes two steps in this order, in one pass with no iteration:

1. With DCTRIM at the matched code 16, the tester records each TRIM code for 3000 periods (0.3 s). `trim.choose_quadrature` writes the code whose supply gain has the least part in quadrature with the supply.
2. At that TRIM code, `trim.search_in_phase` finds the DCTRIM code whose supply gain has the least part in phase with the supply. The DC array is monotonic by construction, so the search halves the code range on the sign of the in-phase part and then takes the better of the two codes beside the sign change. Its first trial, code 16, reuses the record of step 1, and each further code is recorded for 2304 periods (0.23 s). The part is rejected if the whole ripple at the written pair is above `trim.tester.REJECT_DB`.

A part takes 20 records, 21 at most (5.7 to 6.0 s of ripple). `trim.tester.record_periods` sizes a record from the noise density, the ripple amplitude and the smallest ripple difference worth resolving. The TRIM record comes from the model's yield (`runs/yield`), in which 3000 periods lose at most 0.2 dB more at the 99th percentile than a noiseless tester. A DCTRIM step moves the in-phase gain at the rail by about 50 uV/V, which is 5 uV of ripple, and 2304 periods at 240 nV/√Hz put the demodulated noise at a tenth of that.

In simulation the trim bench runs the procedure in one ngspice run. Between the records ngspice calls the bench's own Python, which makes the choice from the records so far, and loads it back, so both steps and the corner see one mismatch sample. The bench repeats each code's settled periods to the tester's length and adds seeded noise with the part's own .noise spectrum before demodulating. It prints the gap between each transient's in-phase gain and .ac in units of one DC step (tran_ac_gap_steps) beside the rows, and never withholds a row for it. TRIM and DCTRIM must always be driven, because an undriven input leaves the selected tail undefined.
