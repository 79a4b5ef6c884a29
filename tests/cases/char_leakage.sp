* STA_X_X_IN1_X2 leakage with A low and A high, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/STA_X_X_IN1_X2.spice
.temp 25

Vvdd vdd 0 1.2
Vvss vss 0 0
Va a 0 0
Xdut a y vdd vss STA_X_X_IN1_X2

.control
op
let power_low = -(v(vdd) * i(vvdd) + v(vss) * i(vvss) + v(a) * i(va))
print power_low
alter va dc=1.2
op
let power_high = -(v(vdd) * i(vvdd) + v(vss) * i(vvss) + v(a) * i(va))
print power_high
.endc
.end
