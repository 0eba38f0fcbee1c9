* comparator threshold of the active diode
vddc vddc 0 {vdd}
vinh inh 0 0
va a 0 0
vk k 0 pwl(0 20m 50m -30m 100m 20m)
xdut a k vddc 0 ph inh active_diode
bvf vf 0 v=v(a)-v(k)
.tran 10u 100m
.meas tran vf_on find v(vf) when v(ph)='vdd/2' rise=1
.meas tran vf_off find v(vf) when v(ph)='vdd/2' fall=1
.meas tran offset_mv param='1000*vf_off'
.meas tran threshold_on_mv param='1000*vf_on'
.meas tran supply_na avg par('-1e9*i(vddc)') from=0 to=10m
