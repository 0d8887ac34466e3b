# Trim search in the trim bench

The trim bench runs the production search before it measures anything. At the corner's process and 1.62 V it writes one pass deck at -40 C and one at 125 C. Each holds the replica bench's columns at codes 3 to 7, a data column on the code-6 replica, an idle data column probed with a 20 uA bench current for C_BL, and eight bitcell copies whose read current is metered from the supply. From these the model takes T_SAE(n) = a + b/n (fitted over codes 3 to 7, since the slow codes cost most run time), the delay from start to the data wordline, the cell current and its sigma, C_BL and the share of the bitline split that reaches the sense amplifier's inputs. The split of the weakest of the 64 tested bits is then

split(n) = (I_cell - z sigma_cell) (T_SAE(n) - t_wl) / C_BL x share, with z = 2.30,

the median of the lowest of 64 normal draws (model/sense.py). A code passes when that split reaches 100 mV. Each pass steps from code 7 toward 0 and stops at the first passing code. The final code is the slower pass's code less one, and the die is flagged when a pass found nothing, when the slower code is 0, or when the final code is slower than the slowest code whose fitted T_SAE is within 4.27 ns at either temperature.

Two inputs are not yet from block benches. The required input is the specification's 100 mV split limit, where it should come from the sense amplifier's offset bench, and the 4.27 ns is 6 ns less the read path outside T_SAE (clock to start and SAE to dout, 1.73 ns at ss_cold and 1.71 ns at ss_hot in the read bench), typed in from the read bench's run rather than measured in the same run. Both are in `signoff/pending` under the model. The boundary was first 6 ns less the plan's 1.3 ns ahead of the replica and 0.8 ns after it (3.9 ns), which flagged both ss corners while the read path outside T_SAE took 2.07 ns.

At tt, ss_hot and ss_cold both passes found code 7, so the final code is 6 (`signoff sim signoff/arntrack.toml trim --corner C --samples 2`, 2026-12-24). The weakest-bit split at code 7 came to 351 mV cold and 228 mV hot at tt. The access boundary was code 3 at tt and code 6 at ss_hot hot, so the slow corner has no code to spare. The whole-circuit benches now run at code 6 (read and wake at the slowest code found, pattern at the fastest), and the project row trim_code holds the search there.

After the read-path change (doc/notes/read-access-slow-corners.md, attempt 7) the search at ss_hot and ss_cold found code 7 in both passes and a hot boundary of code 6, so both corners give code 6 unflagged. The split after trim was 300 mV at ss_hot and 463 mV at ss_cold, and the T_SAE spread 0.58 % and 0.57 % (`signoff sim signoff/arntrack.toml trim --corner ss_hot` and `--corner ss_cold`, 2026-12-24, two samples each).

## Search from the model's parts

The fit a + b/n over the pass decks' replica columns is gone. Each pass deck now holds the replica column's parts, each measured on its own (doc/model.md), and the search takes T_SAE from `model/tsae.py` for both the split and the access boundary. With the first trip-level limit of 1.0 V the search failed at ss_cold, where stage 1 trips at a drop of 1.00 V on the slowest ramp, so the ramps and the cell current now reach 1.25 V. The trip-level copies first started with their dynamic output node set high by the start-up transient, since nothing cleared it, and never switched. They are now precharged as in the column.

## Required input and access boundary from the same run

Both inputs that were typed in now come from the pass decks. At each pass temperature 16 copies of the sense amplifier, with the offset bench's mux, latch and bitline loads, find their own thresholds by successive approximation, and the required input is the median of the largest offset magnitude of a word's four amplifiers (doc/model.md). It came to 8.8 to 11.7 mV in the first samples, against 100 mV before, and the search still finds code 7 in both passes at every corner. The data column on the code-6 replica is now started by the control from a clock edge, wl_en through its column select as in the macro, and its sense amplifier drives a dout latch, so clock to start and SAE to dout are measured where T_SAE is. At the ss process they leave 4.34 ns for T_SAE cold and 4.39 ns hot, against the 4.27 ns typed in before, and the boundary is code 5 (`signoff run signoff/arntrack.toml` on commit 84f8405, 2026-12-25, first samples).
