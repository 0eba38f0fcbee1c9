* stand-in for the pump, with the storage on a ramp of slope V/s and every well node the deck writes

.subckt well a
rlow a w 1k
rhigh w 0 1k
.ends

.subckt switch a
xswitch a well
.ends

.subckt pump in1p in2p in1n in2n y1p y1n ref vstore vddc vss clkb clkt
bstorage vstore vss v={slope}*time
xd4n vss switch
xd3n vss switch
xd2n vss well
xd1n vss well
xd1p vss well

* a path to VSS from every port
rin1p in1p vss 1meg
rin2p in2p vss 1meg
rin1n in1n vss 1meg
rin2n in2n vss 1meg
ry1p y1p vss 1meg
ry1n y1n vss 1meg
rref ref vss 1meg
rvddc vddc vss 1meg
rclkb clkb vss 1meg
rclkt clkt vss 1meg
.ends

* 0.1 uF makes the window 2 cycles of 10 ms and the capacitance scale 1000
.param vpeak=0.35 cstart=0.1u
