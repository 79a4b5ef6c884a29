* STA_X_X_IN1_X2 input charge of A from small-signal capacitance over the swing, Y open, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/STA_X_X_IN1_X2.spice
.temp 25

Vvdd vdd 0 1.2
Vvss vss 0 0
Va a 0 dc 0 ac 1
Xdut a y vdd vss STA_X_X_IN1_X2

* Trapezoid sum of C(A) dA at 5 mV steps, C from the 1 MHz input current.
.control
let steps = 240
let swing = 1.2
let frequency = 1e6
let capacitance = vector(steps + 1) * 0
let index = 0
while index <= steps
  alter va dc = swing * index / steps
  ac lin 1 $&frequency $&frequency
  let capacitance[index] = real(-imag(i(va)) / (2 * pi * frequency))
  let index = index + 1
end
let input_charge = (mean(capacitance) * (steps + 1) - (capacitance[0] + capacitance[steps]) / 2) * swing / steps
print input_charge
.endc
.end
