.subckt pair inp inn outp outn ibias vdd vss
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=2 $ tail
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 $ input
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 $ input
XRL vdd outp sky130_fd_pr__res_generic_po W=2 L=20 $ load
XC outp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ no mismatch taken
.subckt pair_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends pair_inv
.ends pair
