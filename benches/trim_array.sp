* pyrecv trim array alone: coupling from RX to A and load on A at every code
.include $ROOT/cells/trim_array.sp

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD    vdd   0  {vdd}
VRXC   rxc   0  dc 0.15 ac 1
VRXL   rxl   0  dc 0.15

* ----------------------------------------------------------------------------
* Coupling: RX driven, each A held at its own source
* ----------------------------------------------------------------------------
VAC0   ac0   0  dc 0.6
VAC1   ac1   0  dc 0.6
VAC2   ac2   0  dc 0.6
VAC3   ac3   0  dc 0.6
VAC4   ac4   0  dc 0.6
VAC5   ac5   0  dc 0.6
VAC6   ac6   0  dc 0.6
VAC7   ac7   0  dc 0.6
XC0    ac0   rxc  0   0   0   vdd  0  trim_array
XC1    ac1   rxc  0   0   vdd vdd  0  trim_array
XC2    ac2   rxc  0   vdd 0   vdd  0  trim_array
XC3    ac3   rxc  0   vdd vdd vdd  0  trim_array
XC4    ac4   rxc  vdd 0   0   vdd  0  trim_array
XC5    ac5   rxc  vdd 0   vdd vdd  0  trim_array
XC6    ac6   rxc  vdd vdd 0   vdd  0  trim_array
XC7    ac7   rxc  vdd vdd vdd vdd  0  trim_array

* ----------------------------------------------------------------------------
* Load: each A driven, RX quiet
* ----------------------------------------------------------------------------
VAL0   al0   0  dc 0.6 ac 1
VAL1   al1   0  dc 0.6 ac 1
VAL2   al2   0  dc 0.6 ac 1
VAL3   al3   0  dc 0.6 ac 1
VAL4   al4   0  dc 0.6 ac 1
VAL5   al5   0  dc 0.6 ac 1
VAL6   al6   0  dc 0.6 ac 1
VAL7   al7   0  dc 0.6 ac 1
XL0    al0   rxl  0   0   0   vdd  0  trim_array
XL1    al1   rxl  0   0   vdd vdd  0  trim_array
XL2    al2   rxl  0   vdd 0   vdd  0  trim_array
XL3    al3   rxl  0   vdd vdd vdd  0  trim_array
XL4    al4   rxl  vdd 0   0   vdd  0  trim_array
XL5    al5   rxl  vdd 0   vdd vdd  0  trim_array
XL6    al6   rxl  vdd vdd 0   vdd  0  trim_array
XL7    al7   rxl  vdd vdd vdd vdd  0  trim_array

.control
set num_threads=1
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let coupling = vector(8)
let load = vector(8)
let coupling[0] = mag(vac0#branch) / omega * 1e15
let coupling[1] = mag(vac1#branch) / omega * 1e15
let coupling[2] = mag(vac2#branch) / omega * 1e15
let coupling[3] = mag(vac3#branch) / omega * 1e15
let coupling[4] = mag(vac4#branch) / omega * 1e15
let coupling[5] = mag(vac5#branch) / omega * 1e15
let coupling[6] = mag(vac6#branch) / omega * 1e15
let coupling[7] = mag(vac7#branch) / omega * 1e15
let load[0] = mag(val0#branch) / omega * 1e15
let load[1] = mag(val1#branch) / omega * 1e15
let load[2] = mag(val2#branch) / omega * 1e15
let load[3] = mag(val3#branch) / omega * 1e15
let load[4] = mag(val4#branch) / omega * 1e15
let load[5] = mag(val5#branch) / omega * 1e15
let load[6] = mag(val6#branch) / omega * 1e15
let load[7] = mag(val7#branch) / omega * 1e15

* Figures
let step_ff = (coupling[7] - coupling[0]) / 7
let offset_ff = coupling[0]
let dnl_steps = 0
let code = 0
while code < 7
  let error = abs((coupling[code + 1] - coupling[code]) / step_ff - 1)
  if error > dnl_steps
    let dnl_steps = error
  end
  let code = code + 1
end
let load_ff = mean(load)
let load_spread_ff = vecmax(load) - vecmin(load)
print step_ff offset_ff dnl_steps load_ff load_spread_ff
.endc
.end
