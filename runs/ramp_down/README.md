# Supply ramp-down

`make ramp-down` writes `build/ramp_down.toml` with `runs/ramp_down_config.py` and runs `benches/ramp_down.sp` through it at tt, ss_cold and ff_hot. The supply holds the corner's value for 20 us and then falls linearly to 0 V in 100 us, 10 us, 1 us or 100 ns, at zero load and with the 700 ohm front end. VREF, IBIAS and TRIM come from the shared reference and code-0 sources and stay on throughout, so the loops keep trying to regulate. The core is the extracted one. `cases.md` and `cases.csv` hold every case, and `table.md` and `values.csv` are signoff's own tables of the same run. Only the row on VOUT before the fall binds, and the others are records with 0.3 V as the level where the pass devices' drain junctions start to conduct. The waveforms stay in `build/signoff/ramp_down/spec/ramp_down/`.

The last run took 31 s of wall time on 2 cores and ended in SIGNOFF PASS.

## Results

- The output follows the supply down at falls of 10 us and slower. VOUT is never more than 1 mV above VDD, and it is at 0 V when the supply gets there.
- At a 1 us fall VOUT stays within 35 mV of VDD at zero load (tt and ff_hot) and within 20 mV at full load, and almost no current flows back into the supply. At zero load the main minimum-load sink of about 200 uA discharges the 100 pF at about 2 V/us, just faster than the supply falls, so this holds only while IBIAS is present.
- At a 100 ns fall VOUT is left above VDD. It is 0.70 to 0.83 V above it at zero load when VDD reaches 0 V, and 0.34 to 0.42 V at full load, where the 700 ohm front end helps. VOUT first rises 50 mV above VDD when the supply is near 1.2 V at zero load and near 0.5 V at full load. Up to 2.2 mA (ff_hot, zero load) then flows from VOUT back into the supply through the pass devices' channels and drain junctions, which are forward biased by up to 0.8 V. The guard rings of R24 are still needed around the pass array and the core.
- In every case VOUT is below 0.1 mV 10 us after the supply reaches 0 V.
- On slow falls at zero load VOUT rises a little before it follows the supply down, by 15 mV to 1.415 V at ss_cold (at VDD = 1.43 V, 100 us fall) and by 5 mV at tt. The auxiliary regulator drops out first because it carries its full-load current at every main load, and the main loop then drives VOUT towards 2.8 V - VA. The peak stays inside the output window.

## Not run

- VREF and IBIAS falling with the supply. The minimum-load sink then stops, so the zero-load cases at 1 us and slower are not covered by this run.
- Mismatch samples and the crossings of supply, temperature and passives.
