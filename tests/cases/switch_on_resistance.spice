on-resistance of a bank switch at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param width=25.6 fingers=5
Vgate gate 0 3.3
Vdrain drain 0 0.01
XM drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={width} L=0.5 nf=1 mult={fingers} m={fingers}
.control
set num_threads=1
op
let resistance = 0.01/(-i(vdrain))
echo "resistance = $&resistance"
.endc
.end
