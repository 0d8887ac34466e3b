* arntrack control: input flip-flops and the self-timed read and write sequence

* minimum inverter
.subckt control_inv a y vddp vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends control_inv

* clock inverter: eight flip-flops, about 17 fF on each phase
.subckt control_inv_clock a y vddp vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP y a vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends control_inv_clock

* buffer inverter for nets of 15 to 30 fF
.subckt control_inv2 a y vddp vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends control_inv2

* buffer inverter for nets of 50 to 100 fF
.subckt control_inv4 a y vddp vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP y a vddp vddp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends control_inv4

* NAND2: series nfets at 2x the minimum inverter
.subckt control_nand2 a b y vddp vss
XN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends control_nand2

* NAND2 of minimum devices, for an input that switches on every access
.subckt control_nand2_small a b y vddp vss
XN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends control_nand2_small

* NAND3: series nfets at 3x the minimum inverter
.subckt control_nand3 a b c y vddp vss
XN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1 y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 y c vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends control_nand3

* NOR2: series pfets at 2x the inverter pfet
.subckt control_nor2 a b y vddp vss
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 p1 a vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 y b p1 vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends control_nor2

* NOR2 whose rise has slack: series pfets at the inverter pfet
.subckt control_nor2_small a b y vddp vss
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 p1 a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 y b p1 vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends control_nor2_small

* NOR3: only moves a latch node, so minimum nfets and series pfets at the inverter pfet
.subckt control_nor3 a b c y vddp vss
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 p1 b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 p2 c p1 vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 y a p2 vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends control_nor3

* transmission gate: minimum size, it only moves a latch node
.subckt control_tgate a y on onb vddp vss
XN y on a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y onb a vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends control_tgate

* Master-slave flip-flop on the rising edge of ck. It takes the complement db, so that
* every external input meets a gate before any diffusion.
.subckt control_dff db ck ckb q vddp vss
xtm db m1 ckb ck vddp vss control_tgate
xim m1 m2 vddp vss control_inv
xfm m2 m1f vddp vss control_inv
xtf m1f m1 ck ckb vddp vss control_tgate
xts m2 s1 ck ckb vddp vss control_tgate
xis s1 s2 vddp vss control_inv
xfs s2 s1f vddp vss control_inv
xtg s1f s1 ckb ck vddp vss control_tgate
xout s2 q vddp vss control_inv
.ends control_dff

* The same flip-flop with an asynchronous clear of both latches (rst high, rstb its complement).
* qb is the slave node itself, and held and heldb are the master's nodes.
.subckt control_dffr db ck ckb rst rstb q qb held heldb vddp vss
xtm db m1 ckb ck vddp vss control_tgate
xim m1 rst held vddp vss control_nor2
xfm held heldb vddp vss control_inv
xtf heldb m1 ck ckb vddp vss control_tgate
xts held s1 ck ckb vddp vss control_tgate
xis s1 rstb qb vddp vss control_nand2
xfs qb s1f vddp vss control_inv
xtg s1f s1 ckb ck vddp vss control_tgate
xout qb q vddp vss control_inv
.ends control_dffr

* Flip-flop with two clears (rst or clr high, rstb and clrb their complements) and the
* complement output only.
.subckt control_dffc db ck ckb rst clr rstb clrb qb vddp vss
xtm db m1 ckb ck vddp vss control_tgate
xim m1 rst clr m2 vddp vss control_nor3
xfm m2 m1f vddp vss control_inv
xtf m1f m1 ck ckb vddp vss control_tgate
xts m2 s1 ck ckb vddp vss control_tgate
xis s1 rstb clrb qb vddp vss control_nand3
xfs qb s1f vddp vss control_inv
xtg s1f s1 ckb ck vddp vss control_tgate
.ends control_dffc

.subckt control clk cs we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 reset sae pdc0 pdc1 pdc2 pdc3
+ ca0 ca1 ra0 ra1 ra2 ra3 dq0 dq1 dq2 dq3 wl_en start pre_b pre_b0 pre_b1 pre_b2 pre_b3 wr_en
+ sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 capture vddp vss

* clock buffer
xck1 clk ckb vddp vss control_inv_clock
xck2 ckb ck vddp vss control_inv_clock

* input complements
xia0 a0 a0b vddp vss control_inv
xia1 a1 a1b vddp vss control_inv
xia2 a2 a2b vddp vss control_inv
xia3 a3 a3b vddp vss control_inv
xia4 a4 a4b vddp vss control_inv
xia5 a5 a5b vddp vss control_inv

xid0 din0 din0b vddp vss control_inv
xid1 din1 din1b vddp vss control_inv
xid2 din2 din2b vddp vss control_inv
xid3 din3 din3b vddp vss control_inv
xiwe we web vddp vss control_inv
xrdd cs web rddb vddp vss control_nand2
xwrd cs we wrdb vddp vss control_nand2

* address flip-flops
xfa0 a0b ck ckb ca0 vddp vss control_dff
xfa1 a1b ck ckb ca1 vddp vss control_dff
xfa2 a2b ck ckb ra0 vddp vss control_dff
xfa3 a3b ck ckb ra1 vddp vss control_dff
xfa4 a4b ck ckb ra2 vddp vss control_dff
xfa5 a5b ck ckb ra3 vddp vss control_dff

* access flip-flops: cs and we are sampled as read and write requests. Both clear on reset,
* so after a wake only a new rising edge can start an access; the read also clears on capture.
xrst reset resetb vddp vss control_inv
xfrd rddb ck ckb reset capture resetb cap3 rdb vddp vss control_dffc
xfwr wrdb ck ckb reset resetb wr wrb wrheld wrheldb vddp vss control_dffr

* write clock: the master of the write flip-flop holds the request while the clock is high.
* Each phase is gated by a clock signal that ends the pulse before that master opens again (clk for
* ckwb, ckb for ckw), so neither can glitch. ckwb comes straight from the pin because the data
* masters close on it, and din changes 0.3 ns after the edge.
xwck wrheldb ckb ckw vddp vss control_nor2
xwckb wrheld clk ckwb vddp vss control_nand2

* data flip-flops, clocked on writes only, so dq0 to dq3 and the write drivers hold through reads
xfd0 din0b ckw ckwb dq0 vddp vss control_dff
xfd1 din1b ckw ckwb dq1 vddp vss control_dff
xfd2 din2b ckw ckwb dq2 vddp vss control_dff
xfd3 din3b ckw ckwb dq3 vddp vss control_dff

* access window: a read until capture, a write for the high phase of the clock.
* The write clock is delayed by about one clock-to-q, so a write in the cycle after a write opens
* late enough; it comes from the gated clock, so the chain stays still through reads.
xcd1 ckw ckd1 vddp vss control_inv
xcd2 ckd1 ckd2 vddp vss control_inv
xcd3 ckd2 ckd3 vddp vss control_inv
xcd4 ckd3 ckd vddp vss control_inv
xwa wr ckd wrwinb vddp vss control_nand2
xact rdb wrwinb act vddp vss control_nand2

* Wordline enable waits two inverters after act, so the predecoded row has settled before any
* row opens: at ff_cold the last predecode settles 0.13 ns before pc rises.
xad1 act actd1 vddp vss control_inv
xad2 actd1 actd vddp vss control_inv
xsaeb sae saeb vddp vss control_inv

* wordline enable to the four column selects, about 20 fF with wire
xwle act actd saeb wl_enb vddp vss control_nand3
xwlo wl_enb wl_en vddp vss control_inv2

* replica start on reads only (no write pending), a gate for gate copy of the wordline enable
xsta wrb actd saeb startb vddp vss control_nand3
xsto startb start vddp vss control_inv

* precharge off while an access or its wordline is active: pre_b to the replica column
xpr1 act wl_en prepb vddp vss control_nor2_small
xpr2 prepb pre_b vddp vss control_inv2

* Only the addressed mux position leaves precharge, since no other word's wordline opens.
* Each line carries four precharge cells and its wire, about 35 fF. The gates on pre_b are
* minimum size, because all four switch on every access. At tt the line reaches half swing
* 50 ps after the wordline (20 ps with the full-size gates); full-size gates and a pre_b driver
* twice as strong cost 0.035 pJ and saved nothing in the precharge or replica groups.
xpp0 pre_b pdc0 pre_b0b vddp vss control_nand2_small
xpp1 pre_b pdc1 pre_b1b vddp vss control_nand2_small
xpp2 pre_b pdc2 pre_b2b vddp vss control_nand2_small
xpp3 pre_b pdc3 pre_b3b vddp vss control_nand2_small
xpo0 pre_b0b pre_b0 vddp vss control_inv2
xpo1 pre_b1b pre_b1 vddp vss control_inv2
xpo2 pre_b2b pre_b2 vddp vss control_inv2
xpo3 pre_b3b pre_b3 vddp vss control_inv2

* write enable: the data lines and write pair follow the delayed window
xwe1 wr ckd actd wr_enb vddp vss control_nand3
xwe2 wr_enb wr_en vddp vss control_inv4

* column select: nfet write pair while writing, pfet read pair whenever no write is pending
xsl0 pdc0 wr_en sel0b vddp vss control_nand2
xsl1 pdc1 wr_en sel1b vddp vss control_nand2
xsl2 pdc2 wr_en sel2b vddp vss control_nand2
xsl3 pdc3 wr_en sel3b vddp vss control_nand2
xso0 sel0b sel0 vddp vss control_inv
xso1 sel1b sel1 vddp vss control_inv
xso2 sel2b sel2 vddp vss control_inv
xso3 sel3b sel3 vddp vss control_inv
xrs0 pdc0 wrb selb0 vddp vss control_nand2
xrs1 pdc1 wrb selb1 vddp vss control_nand2
xrs2 pdc2 wrb selb2 vddp vss control_nand2
xrs3 pdc3 wrb selb3 vddp vss control_nand2

* capture: four inverters after SAE cover the sense amplifier's resolve time. The read
* flip-flop's slave clears from cap3, so precharge starts five gates sooner than through a
* separate clear. At tt it still opens 0.14 ns after the wordline is off, and SAE stays high
* 1 ns past dout.
xcp1 sae cap1 vddp vss control_inv
xcp2 cap1 cap2 vddp vss control_inv
xcp3 cap2 cap3 vddp vss control_inv
xcp4 cap3 capture vddp vss control_inv
.ends control
