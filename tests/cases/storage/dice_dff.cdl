* Written for tests/test_storage.py: a storage structure for the CDL reading of
* siloop.verify.storage (not a cell of the library; device sizes are placeholders).
* a flip-flop of two DICE latches: two loops (what a D flip-flop needs), each node restored from two neighbours
.SUBCKT dice_dff Q D CLK VDD VSS
*.PININFO Q:O D:I CLK:I VDD:B VSS:B
MNC cb CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPC cb CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNI db D VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPI db D VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPM0 x1 x4 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNM0 x1 x2 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPM1 x2 x1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNM1 x2 x3 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPM2 x3 x2 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNM2 x3 x4 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPM3 x4 x3 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNM3 x4 x1 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNMw0a x1 db Mw0n VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNMw0b Mw0n cb VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPMw0a x1 db Mw0p VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPMw0b Mw0p CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNMw1a x2 D Mw1n VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNMw1b Mw1n cb VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPMw1a x2 D Mw1p VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPMw1b Mw1p CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNMw2a x3 db Mw2n VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNMw2b Mw2n cb VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPMw2a x3 db Mw2p VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPMw2b Mw2p CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNMw3a x4 D Mw3n VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNMw3b Mw3n cb VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPMw3a x4 D Mw3p VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPMw3b Mw3p CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPS0 y1 y4 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNS0 y1 y2 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPS1 y2 y1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNS1 y2 y3 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPS2 y3 y2 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNS2 y3 y4 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPS3 y4 y3 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNS3 y4 y1 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNSw0a y1 x2 Sw0n VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNSw0b Sw0n CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPSw0a y1 x2 Sw0p VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPSw0b Sw0p cb VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNSw1a y2 x1 Sw1n VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNSw1b Sw1n CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPSw1a y2 x1 Sw1p VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPSw1b Sw1p cb VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNSw2a y3 x2 Sw2n VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNSw2b Sw2n CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPSw2a y3 x2 Sw2p VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPSw2b Sw2p cb VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNSw3a y4 x1 Sw3n VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNSw3b Sw3n CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPSw3a y4 x1 Sw3p VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPSw3b Sw3p cb VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNO Q y2 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPO Q y2 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
.ENDS
