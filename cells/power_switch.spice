* sleep header with its always-on gate drive, clamp and reset sequence
.subckt power_switch wake vddp clamp reset vdd vss
* Every pfet that is off in sleep is hvt, because a pfet_01v8 leaks about 30 nA per um at 125 C.
* The plain pfets below are all on in sleep, where they cost nothing.

* wake buffer
* minimum input load on the pin
XBP1 wb wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN1 wb wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives about 10 um of gates, off in sleep
XBP2 w wb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 w wb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp release delay
* 0.84 um pfet recharges d1 in under 3 ns, before the header turns off, so a short sleep
* still gets the whole release delay
XD1P d1 w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long nfet and 98 fF release the clamps 0.8 to 2.9 ns after vddp passes 95 %
XD1N d1 w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1C d1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* minimum restoring inverter
XD1P2 d1s d1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1N2 d1s d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset release delay
* pfet as in the clamp delay
XD2P d2 d1s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 18 fF puts the reset release about 1 ns after the clamps
XD2N d2 d1s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2C d2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* minimum restoring inverter
XD2P2 d2s d2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2N2 d2s d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* header turn-off delay
* Long nfet, 72 fF and two minimum inverters put the header gate rise 3 to 6 ns after wake
* falls, so the reset reaches the control while vddp is still up.
XD3P d3 wb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3N d3 wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3C d3 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD3P2 d3x d3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3N2 d3x d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P3 d3s d3x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3N3 d3s d3x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp NAND
* 2 um pfet raises 65 clamp gates, the discharge nfet and 20 fF of wire as wake falls
XCP1 clamp w vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* only holds the clamp, since w always falls first
XCP2 clamp d1s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked 1 um nfets release the clamps with a 0.3 ns edge
XCN1 clamp w nc vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN2 nc d1s vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset NAND
* same sizes as the clamp NAND, for about 50 fF of control gates and wire
XRP1 reset w vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2 reset d2s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN1 reset w nr vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2 nr d2s vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* header gate NOR
* stacked 2 um pfets take the header gate to 90 % in 3.7 to 5.3 ns, ample for sleep entry
XGP1 ng w vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP2 hg d3s ng vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The 1 um nfet brings the header gate to half swing within 0.9 ns of wake. We keep the edge
* at about 1 ns because a faster one raises the vdd inrush above the 15 to 21 mA seen now.
XGN1 hg w vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* only holds the gate low through the turn-off delay
XGN2 hg d3s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vddp discharge
* Pulls the gated rail to ground while the clamps hold, so every sleep ends from the same decayed
* state. Without it vddp floats at 0.4 V after power-up at tt and stays above 1 V through a short
* sleep. The header beats 1 um by a wide margin, so vddp still reaches 95 % before the clamps
* release on wake.
XDIS vddp clamp vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* header
* 30 fingers of 10 um, 17 ohm at ss_cold, so 34 mV at a 2 mA read peak and 6.5 nA off at 125 C
XH0 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH2 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH3 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH4 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH5 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH6 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH7 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH8 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH9 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH10 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH11 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH12 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH13 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH14 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH15 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH16 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH17 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH18 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH19 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH20 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH21 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH22 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH23 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH24 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH25 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH26 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH27 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH28 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH29 vddp hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends power_switch
