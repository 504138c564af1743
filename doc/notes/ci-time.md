# Bench and sign-off run times

Each bench was run alone at slow_cold with `signoff sim signoff/tia.toml BENCH --corner slow_cold --samples 0` on an otherwise idle 8-core machine. The times are wall seconds of the whole command, kit loading included.

| Bench | Seconds |
|---|---|
| ac | 1.7 |
| stb | 2.8 |
| dc (one sample) | 1.7 |
| noise | 1.5 |
| settle | 3.4 |
| power | 2.2 |
| tran | 39.8 |
| startup | 6.7 |
| buf_stb | 1.8 |

The whole `signoff run signoff/tia.toml`, with the 90 mismatch samples of dc for the ratio row, took 65 s of wall time on the same machine. tran dominates, so the 30-minute aim leaves room for the drawn core, the model and the planted faults that later work adds.
