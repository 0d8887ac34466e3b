# Sense amplifier: crowbar at reset

At the end of a read sae falls and the old amplifier's precharge pfets, on sae, opened about 0.14 ns before its tail, on a two-inverter delay of sae, turned off. For that time vddp drove through the precharge pfets, the latch, the pair and the tail, about 0.13 pJ of the amplifiers' 0.64 pJ per read at tt.

The tail is now two 1 um nfets in series, one on sae and one on fire (sae after two inverters), so it turns on two inverters after sae rises and turns off as soon as sae falls. q and qb precharge through a 0.42 um header on sae and then a pfet on fire each, so the header has cut the supply before the tail turns on, and the pfets on fire open only after the tail is off. di and dib have no precharge pfets of their own. They rise through the latch nfets to a threshold below q and qb, and both fall to 0 V on every read, so no decision carries into the next read.

The pair (2.2/0.4), the latch, the isolation pfets (1 um) and the hold capacitors are sized for an offset sigma just under 10 mV at the worst corner, against 15 mV in the specification: 9.64 mV at tt, 9.53 at ff_cold, 9.06 at sf_cold, 8.38 at ss_hot and 8.12 mV at ss_cold (offset bench at each corner on commit 255ca38). The gate on sae is 4.3 um per amplifier, half of the old 8.6 um. In the read bench at tt the amplifiers take 0.26 pJ, and SAE to dout is 0.62 ns at ss_hot against 0.63 ns before. In a scratch bench of the amplifier alone the inputs see 91.5 % of the bitline split at SAE at ss_cold and 89.8 % at ss_hot, against 92.5 and 91.2 % before, which was checked only there.

The planted fault sense_amp_late_tail moves the upper tail nfet's gate to fire, so the tail turns off only as fire falls, after the pfets on fire have opened. The amplifiers' line then rises to 0.31 pJ at tt (read bench on a patched copy of commit 2a7eada), above the row's 0.3 pJ, but only by 0.008 pJ, and about 40 % of the rise is the extra gate on fire rather than the crowbar itself.

The offset figures above came from the offset bench of that time, which lowered both bitlines by
200 mV. Applied as a read applies it, the split showed 14.8 to 19.7 mV on this amplifier, and the
latch nfets and the input pair were resized (design note: Sense amplifier, offset under a read's
input).
