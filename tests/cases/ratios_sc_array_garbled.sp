* letters O in place of zeros
.subckt sc_array vdd vss ve1 ve8 x inm vout vref ts b1 b2 b3 p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb cal calb preset presetb
X0 ts p1e vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 b1 p1 ve1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X2 b2 p2 ve8 vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X3 b3 p2 vout vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
C0 ts b1 5OO.64fF
C1 b1 ts 30fF
C2 ts b2 3984.012fF
C3 b2 ts 1.0p
C4 ts b3 1.078e-12
C5 ts vss 74.2fF
C6 b1 vss 5.9fF
C7 b2 b3 2.1fF
C8 b1 b2 1.3fF
.ends
