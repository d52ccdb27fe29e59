.subckt rx_term padp padn vdd vss

* ESD
* The kit's default diode series resistance (under a nano-ohm) leaves tens of uA of rounding error
* in the pad currents, so rs_int is set to 0 here as the kit's own ESD diode wrapper does.
XDNP vss padp sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=64 rs_int=0 $ 30 x 2 um stripe, 55 fF at 1.2 V
XDPP padp vdd sky130_fd_pr__diode_pd2nw_05v5 area=124.5 perim=128.5 rs_int=0 $ 62.25 x 2 um stripe, 84 fF at 0.6 V reverse, sized last to reach 200 fF a side
XDNN vss padn sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=64 rs_int=0 $ as XDNP
XDPN padn vdd sky130_fd_pr__diode_pd2nw_05v5 area=124.5 perim=128.5 rs_int=0 $ as XDPP

* PAD METAL
Cpad_p padp vss 60f $ estimated wire load, pad metal and route to the termination
Cpad_n padn vss 60f $ estimated wire load, pad metal and route to the termination

* TERMINATION
XRTP padp ctap sky130_fd_pr__res_generic_po W=8 L=8.24 $ 50.0 Ohm by simulation, 8 um wide for the 4 mA signal current
XRTN ctap padn sky130_fd_pr__res_generic_po W=8 L=8.24 $ 50.0 Ohm by simulation
XCCT ctap vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 $ 3.2 pF, common-mode termination at 800 MHz

.ends rx_term
