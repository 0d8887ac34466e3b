# Replica: T_SAE at ss_hot is above its 2.7 ns budget

With the 6 x 6 um sub-bitline MIM, T_SAE at code 6 is 3.61 ns at ss_hot (fit 2.19 + 10.68/n ns), against 2.7 ns in the access budget for the slowest trimmed code. The bitline share at code 6 is 80.3%, so the bitline row has room, but the fixed part a is 2.19 ns.

## Cause

Two terms add up. The start path (column select and local wordline driver) and the SAE output do not scale with n, and each handover still lets the sub-bitline fall well past the tripping pfet's |Vtp| before the next wordline reaches 50%, because the pfet starts with almost no overdrive at the slow corner. The handover time shows in a, not in b.

## Fix

Not found within this change. A 4 x 4 um MIM brings code 6 to 2.80 ns at ss_hot with the share at 75.3%, but it fails the share row at tt (71.5%). A pfet_01v8_lvt tripping device shortens the handover but fails the share row at tt too (replica-lvt-trip.md). Both work against the share row, because the bench-defined share rewards a long bitline part. The next things to try are a 5 um MIM together with the lvt pfet, and a start path that skips a gate, each checked against the share row at every corner.

The ss_hot figures come from `signoff sim signoff/arntrack.toml replica --corner ss_hot` on 2026-12-24, and the 4 um figures from a scratch copy of that bench's deck with only the MIM changed, the same day.
