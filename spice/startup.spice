* ------------------------------------------------------------------------------
* startup.spice   Level-sensitive start-up of the core
* ------------------------------------------------------------------------------

.subckt startup vdd vss pgate

* ------------------------------------------------------------------------------
* Current sense
* ------------------------------------------------------------------------------

* a sixteenth of the branch current; a small sense keeps the flag high, and
* the pull-down on, until the core current is well on its way
xmps   sense pgate vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
* sense mirror, 1:1
xmnd   sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnm   flag  sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------

* A minimum-width PMOS stack with its gates on vss sets the trip point at
* about 16 to 60 % of the branch current over the corners, twice the share
* that a sense of twice the width gave. flag is high below it.
* weak pull-up, ten W/L 0.42/20 in series
xmpw_1  flag  vss w1    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpw_2  w1    vss w2    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpw_3  w2    vss w3    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpw_4  w3    vss w4    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpw_5  w4    vss w5    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpw_6  w5    vss w6    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpw_7  w6    vss w7    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpw_8  w7    vss w8    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpw_9  w8    vss w9    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpw_10 w9    vss vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------

* Kept weak on purpose. A strong pull-down slammed pgate to ground and set off
* a relaxation cycle with the amplifier at ss, -40 C.
xmnp   pgate flag  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends startup
