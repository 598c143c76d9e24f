* Two-phase clock with early phases, calibration hold, comparator clock and preset
.subckt phases vdd vss clk cal calbuf calb p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb cmpclk preset presetb

* Every pfet_01v8 is 0.18 um long because at 0.15 um it leaks about 200 nA/um at ff, 125 C.

* clock and cal input buffers
xck1p clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ about 4 fF on the 1 kOhm source
xck1n clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pmos
xck2p clki clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ fans out to three gates
xck2n clki clkn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pmos
xca1p caln cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the calbuf driver
xca1n caln cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xca2p cali caln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the calb driver and three gates
xca2n cali caln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos

* phase requests
* req2 = not (clk or cal), which holds phase 1 while cal is high.
xrq1p rqm clki vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair, twice the nmos
xrq2p req2 cali rqm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xrq1n req2 clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xrq2n req2 cali vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xrq3p req1 req2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
xrq3n req1 req2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width

* non-overlap gates
* Each phase starts only once the other phase line itself is low, so the gap holds at the
* switch gates whatever the load.
xs1ap s1m req2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xs1bp start1 p2 s1m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xs1an start1 req2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xs1bn start1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xs2ap s2m req1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xs2bp start2 p1 s2m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xs2an start2 req1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xs2bn start2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width

* phase 1 delays, start1 to early1 to late1
* Each delay is an inverter with the resistor in its pull-down only, into a MIM cap, read by
* an LVT inverter. Only the falling RC edge is slow, and that edge alone is used because its
* delay holds within about 25% over the corners. A standard-Vt reader at ss, 1.4 V, -40 C
* doubled the delay.
xd1ap r1a start1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset of the RC node
xd1an d1a start1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well below r1a
xr1a d1a r1a vss sky130_fd_pr__res_high_po w=0.35 l=62 $ with c1a about 10 ns, most of the non-overlap
xc1a r1a vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF
xe1p early1 r1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ LVT for a firm threshold at 1.4 V, cold, long for leakage
xe1n early1 r1a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives three gates
xd1bp x1b early1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sets the polarity of the slow edge
xd1bn x1b early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xd1cp r1b x1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset of the RC node
xd1cn d1b x1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well below r1b
xr1b d1b r1b vss sky130_fd_pr__res_high_po w=0.35 l=63 $ with c1b about 7 ns, how far p1e runs ahead
xc1b r1b vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF
xl1p late1n r1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as early1
xl1n late1n r1b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as early1
xl1bp late1 late1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives three gates
xl1bn late1 late1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos

* phase 2 delays, start2 to early2 to late2
xd2ap r2a start2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as phase 1
xd2an d2a start2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as phase 1
xr2a d2a r2a vss sky130_fd_pr__res_high_po w=0.35 l=62 $ as phase 1
xc2a r2a vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ as phase 1
xe2p early2 r2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as phase 1
xe2n early2 r2a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xd2bp x2b early2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as phase 1
xd2bn x2b early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as phase 1
xd2cp r2b x2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as phase 1
xd2cn d2b x2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as phase 1
xr2b d2b r2b vss sky130_fd_pr__res_high_po w=0.35 l=63 $ as phase 1
xc2b r2b vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ as phase 1
xl2p late2n r2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as phase 1
xl2n late2n r2b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xl2bp late2 late2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xl2bn late2 late2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as phase 1

* p1 and p1b drivers
xp1ap late1m late1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver, fanout about 5
xp1an late1m late1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xp1bp late1d late1m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver of the complement
xp1bn late1d late1m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xp1cp p1 late1m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 pF in about 3 ns at ss, 1.4 V
xp1cn p1 late1m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos
xp1dp p1b late1d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p1
xp1dn p1b late1d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p1

* p1e and p1eb drivers, p1e = early1 and late1
xg1ap g1 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair
xg1bp g1 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair
xg1an g1 early1 g1m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, predriver
xg1bn g1m late1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, predriver
xg1cp g1n g1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver of the complement
xg1cn g1n g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xg1dp p1e g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p1
xg1dn p1e g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p1
xg1ep p1eb g1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p1
xg1en p1eb g1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p1

* p2 and p2b drivers
xp2ap late2m late2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xp2an late2m late2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as phase 1
xp2bp late2d late2m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xp2bn late2d late2m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as phase 1
xp2cp p2 late2m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as phase 1
xp2cn p2 late2m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xp2dp p2b late2d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as phase 1
xp2dn p2b late2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1

* p2e and p2eb drivers, p2e = early2 and late2
xg2ap g2 early2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as phase 1
xg2bp g2 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as phase 1
xg2an g2 early2 g2m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xg2bn g2m late2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xg2cp g2n g2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xg2cn g2n g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as phase 1
xg2dp p2e g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as phase 1
xg2dn p2e g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1
xg2ep p2eb g2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as phase 1
xg2en p2eb g2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase 1

* output sample switch, sh = (early1 and late1 and not cal) or preset
* While calibrating, sh follows preset, so vref and its load sit at ve1 with vout and the loop
* restarts from there.
xh1ap h1 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel trio
xh1bp h1 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel trio
xh1cp h1 caln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel trio
xh1an h1 early1 h1m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series trio
xh1bn h1m late1 h1l vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series trio
xh1cn h1l caln vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series trio
xh2ap h2 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair, h2 = not (h1 and t1)
xh2bp h2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair
xh2an h2 h1 h2m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, predriver
xh2bn h2m t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xh1dp h1n h2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver of sh
xh1dn h1n h2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xh1ep sh h1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p1
xh1en sh h1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p1
xh1fp shb h2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p1
xh1fn shb h2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p1

* comparator clock, cmpclk = cal and not clk
xk1ap k1m caln vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xk1bp k1 clki k1m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xk1an k1 caln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xk1bn k1 clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xk2p k1n k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ predriver
xk2n k1n k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xk3p cmpclk k1n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ comparator clock and wiring, about 50 fF
xk3n cmpclk k1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ half the pmos

* preset delay, a late copy of clkn
xd3p r3 clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset of the RC node
xd3n d3 clkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well below r3
xr3 d3 r3 vss sky130_fd_pr__res_high_po w=0.35 l=105 $ with c3 about 45 ns, after the comparator has decided
xc3 r3 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF
xd4p clkd r3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as early1
xd4n clkd r3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as early1

* preset and presetb drivers, preset = cal and clkn and clkd
* preset falls straight from clkn, within 2 ns of the rising edge of clk.
xt1ap t1 cali vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel trio
xt1bp t1 clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel trio
xt1cp t1 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel trio
xt1an t1 clkn t1m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series trio, fast input at the top
xt1bn t1m clkd t1l vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series trio
xt1cn t1l cali vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series trio
xt1dp t1n t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver of the complement
xt1dn t1n t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xt1ep preset t1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p1
xt1en preset t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p1
xt1fp presetb t1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p1
xt1fn presetb t1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p1

* calbuf and calb drivers
xcb1p calbuf caln vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p1
xcb1n calbuf caln vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p1
xcb2p calb cali vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p1
xcb2n calb cali vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p1
.ends
