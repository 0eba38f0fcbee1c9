* stand-in for the pump, resistors in the switches' places and the storage on a ramp from vstart at slope V/s

.subckt well a
rlow a w 1k
rhigh w 0 1k
.ends

.subckt switch a
xswitch a well
.ends

.subckt pump in1p in2p in1n in2n y1p y1n ref vstore vddc vss clkb clkt
bstorage vstore vss v={vstart}+{slope}*time
rd4n vss in2n 1k
rd3n in2n y1n 1k
rd2n y1n in1n 1k
rd1n in1n ref 1k
rd1p ref in1p 1k
rd2p in1p y1p 1k
rd3p y1p in2p 1k
rd4p in2p vstore 1k
xd4n vss switch
xd3n vss switch
xd2n vss well
xd1n vss well
xd1p vss well

* a path to VSS from the other ports
rvddc vddc vss 1meg
rclkb clkb vss 1meg
rclkt clkt vss 1meg
.ends

* 0.1 uF makes the window 2 cycles of 10 ms
.param vpeak=0.35 cstart=0.1u
