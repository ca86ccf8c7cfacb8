# PSG at 100 kHz after trim against the -60 dB stretch row

The stretch row asks -60 dB at 100 kHz after trim at tt, ss_cold and ff_hot, with 8 mismatch samples a corner on the extracted core. These are the trimmed-sample runs made so far, each the trim bench inside `signoff run signoff/lyntrim.toml`.

| Attempt | Design | Worst | Where |
|---|---|---|---|
| 1 | First generation (CI run of the landed first generation) | -50.6 dB | ff_hot, sample 7 |
| 2 | Second generation: load-tracking tails, DC array, C_M 4.0 pF with 6.5 kohm and the Miller shunts (`.ci/run` on a clean clone, 2026-12-24, 17 of the 24 trim runs read from its run folder before the run ended) | -56.3 dB | ff_hot, sample 4 |

Only two attempts with trimmed samples are recorded. The no-mismatch runs that sized the second generation are in `runs/floor/README.md`.

What the figures show:

- With no mismatch the rail sits at -60.6 dB at ff_hot (T_A 47.4), so the floor alone leaves no room there. tt and ss_cold samples read -60.2 to -69.9 dB.
- At ff_hot the held pair's DC error is -66 to -75 dB after trim, in phase, and it adds to the floor. The DC array's steps are too irregular under mismatch (up to 800 uV/V between neighbouring codes in this run) to take it lower, and the DC trim drifts from 27 C to 125 C.
- Meeting the row at ff_hot needs T_A near 60 there, which the gain margin at full load does not allow with this compensation, or a DC array whose steps hold under mismatch.
