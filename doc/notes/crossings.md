# Crossings of the specification's ranges

The locked corners cover ss at low supply both hot and cold, ff cold at high supply and sf cold. The block benches were also run once at the crossings that those corners leave out, with `make crossings` (`signoff run crossings/crossings.toml -j 5`) on 2026-12-24, on the schematic. The configuration holds the same limits as the specification's and the project's rows, with 10 offset samples a corner instead of 30.

| corner | process, supply, temperature, passives | offset sigma (mV) | write margin (mV) | read margin (mV) | bitline share, code 6 | T_SAE, code 6 (ns) |
|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 125 C | 7.22 | 288 | 400 | 75.6 % | 2.06 |
| sf_hot | sf, 1.62 V, 125 C | 7.22 | 346 | 353 | 78.6 % | 2.65 |
| fs_cold | fs, 1.62 V, -40 C | 6.14 | 379 | 484 | 76.9 % | 2.44 |
| fs_hot | fs, 1.62 V, 125 C | 7.01 | 215 | 517 | 77.3 % | 2.61 |
| ff_cap_high | ff, 1.98 V, -40 C, high R and C | 7.22 | 556 | 492 | 74.8 % | 1.39 |
| ss_cap_low | ss, 1.62 V, 125 C, low R and C | 6.71 | 316 | 455 | 79.2 % | 3.14 |

The margins are the worse of two samples. Every block works at every crossing. The one miss is the bitline share at ff_cap_high (74.8 % against 75 %), the same fast-corner shortfall as at ff_cold (the note on the replica at the fast corner), and it is listed in `signoff/pending` under the bitline share. The weakest static write is fs_hot (215 mV), still twice the project row. The offset staircase moves in 3 mV steps, so corners with nearly the same offset can give the same sigma to the last digit, as three corners do here.

## After the read-path change

The same command was run again on 2026-12-24 after the read-path change (doc/notes/read-access-slow-corners.md, attempt 7: dout latch on the sense outputs, sense amplifier tail 2 um, wider column select output, pc on the wordline NAND3's top nfet). It ends in SIGNOFF PASS: every row holds at every crossing. This configuration simulates the replica column from its schematic, so its share and T_SAE are the schematic's.

| corner | offset sigma (mV) | write margin (mV) | read margin (mV) | bitline share, code 6 | T_SAE, code 6 (ns) |
|---|---|---|---|---|---|
| ff_hot_low | 8.25 | 288 | 400 | 77.9 % | 1.86 |
| sf_hot | 7.62 | 346 | 353 | 80.6 % | 2.40 |
| fs_cold | 6.49 | 379 | 484 | 79.3 % | 2.17 |
| fs_hot | 7.32 | 215 | 517 | 79.3 % | 2.38 |
| ff_cap_high | 7.32 | 556 | 492 | 77.9 % | 1.21 |
| ss_cap_low | 7.32 | 316 | 455 | 80.8 % | 2.89 |

The bitline share at ff_cap_high, the one miss of the earlier run, is now met on the schematic.
