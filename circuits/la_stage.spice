.subckt la_stage inp inn outp outn ibias vdd vss

* TAIL MIRROR
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the 20 uA reference, L=0.5 to match the tail
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 W=38 L=0.5 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ 19 fingers of the diode's size give a 0.37 mA tail, saturated down to 1.0 V input common mode

* INPUT PAIR
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 24 um a side, gm/Id about 17 at 0.19 mA for 5 dB gain
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches XM1

* LOADS
* Each output sits on a poly divider instead of a single load resistor, so the common
* mode follows 0.82 vdd. A single resistor would have to drop about 0.45 V, and the
* poly spread with temperature (-18 % to +26 %) would then push the common mode out
* of 1.2 to 1.5 V at ss_hot and ff_cold.
XRUP vdd outp sky130_fd_pr__res_generic_po W=1 L=15.26 $ 780 Ohm, with XRDP a 640 Ohm load for 0.48 Vppd full swing
XRUN vdd outn sky130_fd_pr__res_generic_po W=1 L=15.26 $ matches XRUP
XRDP outp vss sky130_fd_pr__res_generic_po W=1 L=70.2 $ 3.6 kOhm, same width as XRUP so the divider ratio does not move
XRDN outn vss sky130_fd_pr__res_generic_po W=1 L=70.2 $ matches XRDP

.ends la_stage
