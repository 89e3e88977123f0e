# Loop cases

`ideal_loops.sp` holds three loops of ideal elements, each a transconductor `g` into `r1` with `c1`, fed back through `rs` into `c2`, so the loop gain is

T(s) = g r1 / (1 + s (r1 c1 + r1 c2 + rs c2) + s^2 r1 rs c1 c2)

Each loop is opened between its driver (x) and its load (y) with the same probe as the benches, and the deck writes the files that `measure/loop_post.py gmloop` reads. The Gm loop's sweep starts at 10 kHz, well above its 500 Hz dominant pole, so the deck also writes two DC points at 1 and 10 mHz.

| Loop | g | r1 | c1 | rs | c2 | Phase margin |
|---|---|---|---|---|---|---|
| `gm` | 1 mS | 1 Mohm | 159 pF | 1 kohm | 159 pF | 76.41 deg at 486 kHz |
| `regulator_2p` | 0.3 mS | 1 Mohm | 30 pF | 10 kohm | 10 pF | 63.55 deg at 1.07 MHz |
| `regulator_15p` | 1 mS | 1 Mohm | 100 pF | 20 kohm | 20 pF | 33.39 deg at 728 kHz |

The margins are exact, from the formula. `tests/test_loops.py` runs the deck as it is and with `.param sign=-1`, which turns the Gm loop into a latch with T(0) = -1000 that must fail. You can run it by hand with `ngspice -b ideal_loops.sp` in a scratch folder.
