* ==============================================================================
* pixel.spice
* Photodiode pixel bench model
* ==============================================================================

* 375 um2 of pd2nw is 0.20 pF at 1.2 V of reverse bias (tt). The kit's
* 0.6 nohm series resistance is set to 0, as the kit's own ESD diode does,
* because at that conductance ngspice's node tolerance leaves about 14 uA of
* false current in the pixel node.
.subckt pixel PIN VPIX iph=100n
XD1 PIN VPIX sky130_fd_pr__diode_pd2nw_05v5 area=375 perim=77.5 rs_int=0
I1 VPIX PIN {iph}
.ends pixel
