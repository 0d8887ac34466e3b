# Control: clock and write path in a read

Every rising clock edge reached all twelve flip-flops, and the ck delay chain for writes toggled twice a cycle. On a read din still moved through its flip-flops to dq0 to dq3 and the write drivers' input inverters. The control took 1.33 pJ per read at tt and the dout latches and write drivers 0.23 pJ.

The din flip-flops and the write delay chain now run on a clock gated by the write request, which the write flip-flop's master holds while the clock is high: ckw = NOR(ckb, heldb) and ckwb = NAND(held, clk), so each phase is ended by a clock signal that changes before that master can open again, and neither can glitch. ckwb comes straight from the clk pin, because taking it two gates after ckb let din0b change 15 ps before ckwb fell at ss_cold. The clock buffer is two inverters for the eight flip-flops still on it. The read flip-flop gives its complement straight to the access gate and clears from the capture chain in its own latches, and the replica start is qualified by the write flip-flop's complement, which takes four gates out of the read path.

In the read bench at tt the control now takes 1.04 pJ and the dout latches and write drivers 0.20 pJ, and clock to start is 0.58 ns against 0.69 ns before (0.83 ns at ss_hot against 1.00 ns). pattern passes at tt, ss_hot and ff_cold on commit cd65b79 and at tt, ss_cold and sf_cold on commit 2a7eada. With the shorter read path the last predecode settles 0.13 ns before the column select rises at ff_cold, against 0.25 ns before.

The control's line stays above the plan's 0.5 pJ, because about 0.5 pJ sits on lines that it drives but cannot shrink: pre_b with 52 fF of drawn wire and about 20 fF of gates in the replica column, the position's precharge line with its cells and 20 fF of wire, wl_en, capture and start. capture drives only its 10 fF wire estimate in the macro, about 0.04 pJ a read, since the dout latch needs no strobe.
