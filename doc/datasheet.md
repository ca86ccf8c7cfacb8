# Lyntrim 1.40 V regulator macro

Lyntrim is a SKY130 hard macro that regulates the chip's 1.70 to 1.95 V supply down to a 1.40 V rail for an on-chip analog front end of up to 2 mA. It is a dual op amp regulator. A main regulator drives the rail, an auxiliary regulator drives a one-tenth replica of the known load, and a network of matched resistors subtracts the auxiliary loop's supply error from the main loop's. Two production trims act on the auxiliary error amplifier. TRIM (4 bits) picks one of sixteen tail transistors, which matches the two loops' supply gains in quadrature with the supply, and DCTRIM (5 bits) switches in 0 to 31 identical units of a current that follows the supply, which trims the in-phase error. Both amplifiers also carry a tail that follows the load, which lowers the rail's floor at 100 kHz. After trim the rail's power supply gain (PSG) at 100 kHz is -45 dB or lower at every corner.

The rail's 100 pF output capacitor is inside the macro, and the front end connects to VOUT directly. The stability rows below hold with that capacitor and a resistive load alone.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.70 to 1.95 V | input supply, may be shared with digital logic |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 1.40 V, 0 to 2 mA | regulated rail |
| VREF | input | 0.8 V | reference from the chip's bandgap, drives only gates |
| IBIAS | input | 10 uA into the pin | bias current, sunk by the macro's mirror tree |
| TRIM[3:0] | input | 0 or VDD | supply-gain trim code, static after test |
| DCTRIM[4:0] | input | 0 or VDD | in-phase trim code, static after test |

TRIM and DCTRIM must always be driven. The decoder asserts SEL0 whenever no other tail select is, so an input state that selects nothing still leaves the auxiliary amplifier a tail, but an undriven input leaves the selection undefined. DCTRIM code k switches in DC units 0 to k-1, and the main amplifier holds code 16. The chip's trim register should deliver TRIM 0 and DCTRIM 16 from reset until the trimmed codes are loaded.

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.70 to 1.95 V |
| Junction temperature | -40 to 125 C |
| Load current | 0 to 2 mA (the front end, about 700 ohm at 1.40 V) |
| VREF | 0.8 V through up to 10 kohm |
| IBIAS | 10 uA, within ±20% |

## Electrical characteristics

Worst case over the corners tt (1.80 V, 27 C), ss_cold (ss, 1.70 V, -40 C, res low) and ff_hot (ff, 1.95 V, 125 C, cap high), with 8 mismatch samples a corner where matching matters and the trimmed codes held. Full load is 2 mA. Every figure comes from the CI run of 2026-12-25 on a clean clone (`signoff run` on `signoff/lyntrim.toml`, commit 24e9bbd). "Extracted" is the drawn core with its extracted capacitance inside the schematic macro. The yield and the curves further down still hold the first generation's figures and have not been re-run.

| Parameter | Conditions | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| PSG at 100 kHz | trimmed, full load | -45 dB max | -58.5 dB | ff_hot, sample 7 | extracted |
| PSG at 100 kHz, whole circuit | no mismatch, DCTRIM 16 from the ramp, TRIM 10 written through the decoder after start-up | -45 dB max | -61.1 dB | ff_hot | extracted |
| PSG at DC | trimmed, full load | -60 dB max | -69.9 dB | ff_hot, sample 4 | extracted |
| PSG at zero load | DC and 100 kHz, held codes 0 and 16 | | -56.2 and -53.8 dB | ff_hot and ss_cold | extracted |
| Trim choice loss at 100 kHz | 27 C, 1.80 V | 3 dB max | 0.65 dB | ff_hot, sample 5 | extracted |
| Output voltage | 0 to 2 mA, any code, before trim | 1.358 to 1.442 V | 1.385 to 1.414 V | ss_cold and ff_hot | extracted |
| Output during code writes | full load, through the decoder | 1.358 to 1.442 V | 1.373 to 1.406 V | ff_hot | extracted |
| Line regulation | 2 mA, 1.70 V against 1.80 V, no mismatch | 1% max | 0.0001% | ss_cold | extracted |
| Load step | 0.2 to 2 mA and back, 1 us edges | 80 mV max | 15.5 mV | ff_hot | extracted |
| Phase margin, main loop | 0.2 to 2 mA | 45 deg min | 60.6 deg | ss_cold, 0.2 mA | extracted |
| Phase margin, auxiliary loop | 0.2 to 2 mA | 45 deg min | 65.5 deg | ss_cold, 0.2 mA | extracted |
| Phase margin at zero load, main and auxiliary | | 45 deg min | 54.3 and 62.6 deg | ss_cold | extracted |
| Quiescent current | zero load, tt | 600 uA max | 573 uA | tt | extracted |
| Start-up time | 10 us supply ramp, VREF and IBIAS 50 us late | 100 us max | 52.8 us | ff_hot | extracted |
| DCTRIM step | neighbouring codes, 27 C and at the corner | | 83 and 103 uV/V | ff_hot, sample 1 | extracted |
| DCTRIM range about code 16 | 27 C | | -652 to +728 uV/V at least | ff_hot, sample 4 | extracted |
| Output noise, 10 Hz to 100 kHz | full load, estimated from .noise | 60 uVrms (stretch) | 63.5 uVrms | ff_hot | extracted |
| Model against transistors, PSG at 100 kHz | 5 samples | 3 dB max | 0.27 dB | ss_cold, sample 1 | model |
| Stretch: PSG at 100 kHz | trimmed, full load | -60 dB | -58.5 dB, missed | ff_hot, sample 7 | extracted |

## Trim on the tester

Each part is trimmed once, at 27 C and 1.80 V with full load. The tester adds a 100 mV, 10 kHz sine to VDD, which keeps the supply inside 1.70 to 1.90 V, and demodulates VDD and VOUT at 10 kHz. The trim takes two steps, once each:

1. With DCTRIM at 16, each TRIM code is recorded for 3000 periods (0.3 s). The code written is the one whose supply gain (the VOUT phasor over the VDD phasor) has the least part in quadrature with the supply.
2. At that TRIM code, a search on the sign of the in-phase part finds the DCTRIM code with the least part in phase with the supply, in four or five records of 2304 periods (0.23 s). A part whose whole ripple at that pair is above the reject limit is rejected.

The quadrature part is the capacitive mismatch of the two loops, and the in-phase part is their DC error as the tester sees it at 10 kHz. The procedure is `trim.choose_quadrature` and then `trim.search_in_phase` after `trim.supply_gain`, and both codes are then held at every corner.

## Area

| Part | Area | Source |
|---|---|---|
| Core (both amplifiers, both trim arrays and their switches) | 13414 um2 (155.35 x 86.35 um) | drawn, `make layout`; DRC of both sign-off decks clean and LVS matched (`signoff run signoff/core.toml --only drc,lvs,pex`, 2026-12-26); lvtn encloses every marked gate by 0.18 um or more (lvtn.4b, `layout/rules.py` in `make layout`, 2026-12-26) |
| Decoder | 4900 um2 (70 x 70 um die) | placed and routed by the stock OpenROAD flow, `make decoder` |
| MIM capacitors (100, 10, 2 x 4.0 pF) | 57900 um2 of capacitor | device areas, not drawn |
| Macro | about 0.08 mm2 | estimate from the device areas, not drawn |

![Core layout](core_layout.png)

## Yield

The Python model predicts the trimmed yield over 10,000 parts at each corner, with the mismatch statistics of 20 sampled parts of the transistor circuit, the tester's record, noise and reject limit (`make yield`, runs/yield). The model agrees with the transistors on PSG at 100 kHz within 0.055 dB over those samples.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trimmed yield (PSG at 100 kHz and DC, output window) | 93.1% | 97.4% | 88.3% |
| Rejected by the tester | 6.9% | 2.6% | 11.7% |
| Parts with no code inside the output window | 0 | 0 | 0 |
| PSG at 100 kHz, worst part | -48.3 dB | -49.8 dB | -45.7 dB |
| Choice within 3 dB of the best code (accepted parts) | 99.3% | 99.4% | 99.6% |
| VOUT at any code, extreme parts | 1.366 to 1.433 V | 1.366 to 1.433 V | 1.366 to 1.433 V |

Nearly every rejected part would pass its rows. The -65 dB reject limit reads the loops' DC supply gain, which is about 10 dB above its budget.

## Curves

All curves are simulated at 2 mA on the extracted core by `make plots`, which draws them from its own runs.

![PSG against frequency](psg.png)

PSG against frequency before (code 0) and after trim (code 8, which the tester's procedure picks for mismatch sample 2 at every corner).

![Load step](load_step.png)

![Start-up](startup.png)

![Phase margin against load](phase_margin.png)

![Output noise density](noise.png)

## Special conditions

- Start-up with VREF and IBIAS 50 us after the supply takes 52 to 53 us from VDD reaching 1.70 V, and VOUT then peaks at up to 1.56 V (ss_cold) for under a microsecond (CI run of 2026-12-25). On a 1 us supply ramp with the bias already present, VOUT peaked at 1.62 V on the first generation; that case has not been run since.
- With IBIAS absent, weak pull-ups hold both pass devices' gates near VDD. While the front end draws its load, the rail then stays near 0 V (at most 51 mV at ff_hot with 700 ohm before the bias arrives, rail bench, `signoff sim` of 2026-12-25). With no load at high temperature, the pass devices' leakage charges the rail most of the way to its regulated value, because the feedback network is then its only discharge. The rail must therefore not be taken as off while IBIAS is absent.
- When the supply falls in 1 us or more, VOUT follows it within 35 mV. A 100 ns fall leaves VOUT 0.70 to 0.83 V above VDD at zero load, with up to 2.2 mA flowing back into the supply (runs/ramp_down).
- The output noise from 10 Hz to 100 kHz is 51 to 64 uVrms (CI run of 2026-12-25), estimated from .noise, and flicker noise dominates below 1 kHz.
