# Trimmed yield

Sampled parts from the model bench on the schematic core (10 at ff_hot, 10 at tt). 10000 synthetic parts a corner (ff_hot, tt), seed 1. The tester records 3000 periods of 100 mV at 10 kHz a code, picks TRIM from the part in quadrature at DCTRIM 8, then DCTRIM from the part in phase at that TRIM, and rejects a part whose ripple there is above -65 dB. An escape is an accepted part that fails psg_100k (-45 dB), psg_dc (-60 dB) or the output window (1.358 to 1.442 V) at the corner. The choice loss is the held pair's PSG at 100 kHz at the tester's conditions over that of the best TRIM code at the held DCTRIM. A sampled part's DC steps are taken at its own held TRIM and applied at every TRIM code.

## Product procedure

| Figure | ff_hot | tt |
|---|---|---|
| samples | 10 | 10 |
| noise_10k_nv | 190.7 | 190.3 |
| reconstruction_db | 4.75e-05 | 0.0001497 |
| parts | 10000 | 10000 |
| trimmed_yield | 0.9999 | 0.9999 |
| rejected | 0 | 0 |
| escapes | 0.0001 | 0.0001 |
| escapes_psg_100k | 0 | 0 |
| escapes_psg_dc | 0 | 0 |
| escapes_window | 0.0001 | 0.0001 |
| rejected_passing | 0 | 0 |
| beats_random_pair_100k | 0.7245 | 0.7312 |
| beats_random_pair_dc | 0.9565 | 0.9596 |
| choice_loss_p99_db | 1.384 | 1.407 |
| choice_loss_over_limit | 0.0019 | 0.0011 |
| same_as_noiseless | 0.4385 | 0.4189 |
| vout_held_low_v | 1.357 | 1.357 |
| vout_held_high_v | 1.431 | 1.432 |
| vout_any_pair_low_v | 1.355 | 1.355 |
| vout_any_pair_high_v | 1.432 | 1.433 |

## Held pair's supply gain at the corner, accepted parts

| Corner | Row | p50 | p90 | p99 | p99.9 | worst |
|---|---|---|---|---|---|---|
| ff_hot | PSG at 100 kHz, dB | -65.70 | -63.01 | -61.11 | -59.92 | -57.86 |
| ff_hot | PSG at DC, dB | -84.47 | -76.68 | -72.57 | -70.51 | -68.90 |
| tt | PSG at 100 kHz, dB | -68.05 | -64.86 | -62.64 | -61.25 | -58.75 |
| tt | PSG at DC, dB | -84.25 | -77.55 | -73.73 | -70.71 | -67.07 |

## Reject limit

| Limit dB | ff_hot rejected | ff_hot escapes | ff_hot yield | tt rejected | tt escapes | tt yield |
|---|---|---|---|---|---|---|
| -74 | 0.0618 | 0.0001 | 0.9381 | 0.0023 | 0.0001 | 0.9976 |
| -72 | 0.0186 | 0.0001 | 0.9813 | 0.0001 | 0.0001 | 0.9998 |
| -70 | 0.0029 | 0.0001 | 0.9970 | 0.0000 | 0.0001 | 0.9999 |
| -68 | 0.0001 | 0.0001 | 0.9998 | 0.0000 | 0.0001 | 0.9999 |
| -66 | 0.0000 | 0.0001 | 0.9999 | 0.0000 | 0.0001 | 0.9999 |
| -65 | 0.0000 | 0.0001 | 0.9999 | 0.0000 | 0.0001 | 0.9999 |
| -64 | 0.0000 | 0.0001 | 0.9999 | 0.0000 | 0.0001 | 0.9999 |
| -63 | 0.0000 | 0.0001 | 0.9999 | 0.0000 | 0.0001 | 0.9999 |
| -62 | 0.0000 | 0.0001 | 0.9999 | 0.0000 | 0.0001 | 0.9999 |
| -61 | 0.0000 | 0.0001 | 0.9999 | 0.0000 | 0.0001 | 0.9999 |
| -60 | 0.0000 | 0.0001 | 0.9999 | 0.0000 | 0.0001 | 0.9999 |
| -58 | 0.0000 | 0.0001 | 0.9999 | 0.0000 | 0.0001 | 0.9999 |
| -56 | 0.0000 | 0.0001 | 0.9999 | 0.0000 | 0.0001 | 0.9999 |

## Tester record

| Corner | Periods | Same pair as noiseless | Rejected | Escapes | Trimmed yield |
|---|---|---|---|---|---|
| ff_hot | noiseless | 1.0000 | 0.0000 | 0.0001 | 0.9999 |
| ff_hot | 300 | 0.1563 | 0.0000 | 0.0001 | 0.9999 |
| ff_hot | 1000 | 0.2782 | 0.0000 | 0.0001 | 0.9999 |
| ff_hot | 3000 | 0.4385 | 0.0000 | 0.0001 | 0.9999 |
| ff_hot | 10000 | 0.6168 | 0.0000 | 0.0001 | 0.9999 |
| tt | noiseless | 1.0000 | 0.0000 | 0.0001 | 0.9999 |
| tt | 300 | 0.1429 | 0.0000 | 0.0001 | 0.9999 |
| tt | 1000 | 0.2586 | 0.0000 | 0.0001 | 0.9999 |
| tt | 3000 | 0.4189 | 0.0000 | 0.0001 | 0.9999 |
| tt | 10000 | 0.5958 | 0.0000 | 0.0001 | 0.9999 |

