* a made-up netlist in the form of an extracted core: cp_core flat, devices renumbered, nets with
* flat names (xmup/d as xmup_d), M3 of each mirror drawn as two fingers, one of them with its
* channel ends the other way round, and a continuation line
.subckt cp_core VDD VSS IIN_UP IIN_DN VCASP VCASN IBS_N IBS_P UP DN OUT X
X0 xmup_d xmup_c VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=3
X1 pu IIN_UP xmup_d VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=1
X2 xmup_d IIN_UP pu VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1
+ w=10 l=1
X3 IIN_UP VCASP xmup_b VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=40 l=2
X4 pn IIN_DN xmdn_d VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=40 l=1
X5 IIN_UP VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
X6 OUT gpmain pu VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=0.35
X7 IIN_DN pn sky130_fd_pr__res_generic_po w=1 l=2
.ends
.subckt cp_follower VDD VSS VBN VCN VBP VCP OUT X
XMINVN n1 X tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1
.ends cp_follower
