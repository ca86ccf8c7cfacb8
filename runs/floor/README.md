# Loop gain at 100 kHz against the margins

Schematic runs of `benches/loop.py` (0.2 and 2 mA, each with its zero-load point) and of a 700 ohm AC deck (VDD to VOUT, code 0, DCTRIM 8, no mismatch) at tt, ss_cold and ff_hot, and of the loop bench at ss, 125 C, 1.95 V with res and cap low and IBIAS 8 uA, made on 2026-12-24 while the second generation was sized. The decks took the locked corners' model headers and `circuits/` with the sizes below substituted as parameters. Only the last row was then drawn and extracted. The ss_cold and crossing runs used a copy of the core with the start-up load (0.42/20 um) drawn 19.9 um long, because the schematic's 20 um bin stops ngspice at ss with 'Pclm is not positive'.

T_A is the auxiliary loop's gain at 100 kHz at 2 mA and ff_hot, GM the least gain margin at 2 mA over the three corners, and PM0 the main loop's zero-load margin at the hot crossing with IBIAS 8 uA.

| Run | Change against the row above | T_A | GM | PSG 100 kHz, ff_hot | PM0 |
|---|---|---|---|---|---|
| base | first generation | 26.8 | 17.2 (tt) | -51.8 dB | |
| t1 | load-tracking tail about 2.5 times the fixed tail | 29.8 | | -53.2 dB | |
| t2 | tail ratio 1, PC diode 2 um long, NMOS mirror 8/2 | 53.5 | 5.4 | -58.7 dB | |
| t5 | output cascode removed | 44.1 | 10.2 | -60.4 dB | |
| t6 | cascode kept, PMOS mirrors 16/1, cascodes 16/0.5 | 60.4 | 3.9 | -62.8 dB | |
| t8 | smaller tail ratio, PC diode 1.2 um, NMOS mirror 16/2 | 54.1 | 6.4 | -62.1 dB | |
| t9 | DC array in place of the turn cascode | 53.6 | 7.4 | -62.1 dB | |
| r1 | R_M 6.0 kohm | 53.6 | 12.4 | -62.0 dB | 41.7 (IBIAS 8 uA), 43.3 (10 uA) |
| r3 | R_M 6.9 kohm | 53.6 | 9.4 | -62.0 dB | 44.4 (8 uA), 46.4 (10 uA) |
| r7 | R_M 7.7 kohm, smaller tail ratio | 48.0 | 10.0 | -60.7 dB | 47.0 |
| r8 | sink net of the sense current at zero load | 47.6 | 10.2 | -60.6 dB | 48.7 |
| r9 | fixed tails 9 uA, more load-tracking tail | 47.1 | 10.4 | -60.5 dB | 49.7 |
| r10 | C_M 4.0 pF | 45.7 | 8.2 | -60.2 dB | 53.7 |
| r11 | C_M 4.0 pF, R_M 7.2 kohm, more load-tracking tail | 47.1 | 8.6 | -60.6 dB | 52.4 |
| r12 | C_M 3.5 pF, R_M 7.9 kohm | 48.3 | 9.4 | -60.8 dB | 49.2 |
| r13 | C_M 4.0 pF, R_M 6.5 kohm, more load-tracking tail (drawn) | 47.6 | 11.1 | -60.7 dB | 50.6 |

What the runs show:

- The loop gain at 100 kHz goes as gm/C_M, the gain margin at 2 mA as 1/(gm R_M), and the zero-load margin at the hot, low-capacitance crossing needs R_M C_M for lead. With T_A held at 47, R_M C_M is therefore bounded by the gain margin, and the zero-load margin is what is left.
- r8 drawn and extracted gave 10.7 dB of gain margin but 45.3 deg at zero load at the crossing, and its 20 uA step there rang (ratio 0.243 against 0.233). r13 drawn and extracted gives T_A 47.4 at ff_hot, a gain margin of 11.3 dB at 2 mA, and 47.6 deg and a ratio of 0.223 at the crossing (`signoff run signoff/crossings.toml`).
- At ff_hot, 1.95 V and full load the OTA's PMOS stack has only VDD - GM = 0.62 V. 8/2 um LVT mirrors with an 8/0.5 cascode were in triode at twice the tail current (t2), which put -64 dB of DC supply gain on the rail with no mismatch.
